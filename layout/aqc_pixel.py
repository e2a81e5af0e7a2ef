# aqc_pixel layout

from kit import LAYERS, Block, Leaf

GAP = 0.6
CHANNEL = 3.2
STRAP = 0.6
TRUNK = 0.3


def aqc_pixel():
    block = Block("aqc_pixel")

    # place the anode row: the detector's anode faces the switch's anode strap
    column = Leaf("seq", 0, 0).width + GAP
    det = block.instance("det", column - GAP - Leaf("det", 0, 0).width, 0, mirror_x=True)
    switch = block.instance("switch", column, 0)

    # place the shifters above, outputs towards the switch; they abut so that their VDDH wells
    # and thick-oxide regions merge at the seam
    row2 = max(det.height, switch.height) + 1.0
    quench = block.instance("lshift", 0, row2, mirror_y=True)
    reset = block.instance("lshift", quench.width, row2, mirror_x=True, mirror_y=True)

    # place the sequencer, pins down towards the shifters, and the timer on the column side
    row3 = row2 + quench.height + CHANNEL
    seq = block.instance("seq", 0, row3, mirror_y=True)
    timer = block.instance("timer", column, row3)
    width = switch.box[2]
    top = row3 + max(seq.height, timer.height)

    # channel tracks between the shifters and the sequencer
    track_q, track_rlate, track_start, track_vias = (row3 - CHANNEL + offset for offset in (0.47, 1.07, 1.67, 2.62))

    # above the sequencer, beside the taller timer, DET runs above TEND's run from the timer
    over_det, over_roff = (row3 + seq.height + offset for offset in (1.17, 1.9))

    def stub(x, y0, y1):
        block.vwire("metal2", x, y0, y1, 0.2)

    # join the two anodes on Metal2 and bring the anode pin down to the SPAD edge
    anode = switch.pin("ANODE")
    pad = det.pin("ANODE")
    for x in (pad[0] - 0.4, pad[0] + 0.1):
        block.via1(x, pad[1])
    block.rect("metal2", pad[0] - 0.6, pad[1] - 0.25, anode[0], pad[1] + 0.25)
    spad_x = switch.box[0] + 1.2
    block.via("metal2", "metal4", spad_x, pad[1])
    block.vwire("metal4", spad_x, 0, pad[1], 0.3)
    block.label("ANODE", spad_x, 0.2, "metal4")

    # take the quench gate down from the quench shifter's YB
    yb = quench.pin("YB")
    qn_h = switch.pin("QN_H")
    block.via("metal2", "metal4", *yb)
    block.path("metal4", [yb, (yb[0], qn_h[1])])
    block.via("metal3", "metal4", yb[0], qn_h[1])
    block.path("metal3", [(yb[0], qn_h[1]), (qn_h[0] + 0.3, qn_h[1])])
    block.via("metal2", "metal3", qn_h[0] + 0.3, qn_h[1])

    # take the reset gate from the reset shifter's Y to the switch's R_H riser
    y = reset.pin("Y")
    r_h = switch.point(6.7, 4.63)
    block.via("metal2", "metal3", *y)
    block.path("metal3", [y, (r_h[0], y[1])])
    block.via("metal3", "metal4", r_h[0], y[1])
    block.path("metal4", [(r_h[0], y[1]), r_h])
    block.via("metal2", "metal4", *r_h)

    # drive both shifters from the sequencer across the channel
    for output, shifter in (("Q", quench), ("R", reset)):
        start, end = seq.pin(output), shifter.pin("A")
        stub(start[0], track_q, start[1])
        stub(end[0], end[1], track_q)
        block.via("metal2", "metal3", start[0], track_q)
        block.via("metal2", "metal3", end[0], track_q)
        block.hwire("metal3", min(start[0], end[0]), max(start[0], end[0]), track_q)

    # return QOFF up beside the quench shifter's outputs
    off = quench.pin("OFF")
    qoff = seq.pin("QOFF")
    block.via("metal2", "metal3", *off)
    block.path("metal3", [off, (qoff[0], off[1])])
    block.via("metal3", "metal4", qoff[0], off[1])
    block.path("metal4", [(qoff[0], off[1]), (qoff[0], track_vias)])
    block.via("metal2", "metal4", qoff[0], track_vias)
    stub(qoff[0], track_vias, qoff[1])

    # return ROFF over the timer to the sequencer's far edge
    off = reset.pin("OFF")
    roff = seq.pin("ROFF")
    riser = off[0] - 1.25
    block.via("metal2", "metal3", *off)
    block.path("metal3", [off, (riser, off[1])])
    block.via("metal3", "metal4", riser, off[1])
    block.path("metal4", [(riser, off[1]), (riser, over_roff)])
    block.via("metal3", "metal4", riser, over_roff)
    block.path("metal3", [(riser, over_roff), (roff[0], over_roff)])
    block.via("metal2", "metal3", roff[0], over_roff)
    stub(roff[0], roff[1], over_roff)

    # bring RLATE up the switch's far edge
    rlate_pin = switch.pin("RLATE")
    rlate = seq.pin("RLATE")
    block.via("metal1", "metal4", *rlate_pin)
    block.path("metal4", [rlate_pin, (rlate_pin[0], track_rlate)])
    block.via("metal3", "metal4", rlate_pin[0], track_rlate)
    block.hwire("metal3", rlate[0], rlate_pin[0], track_rlate)
    block.via("metal2", "metal3", rlate[0], track_rlate)
    stub(rlate[0], track_rlate, rlate[1])

    # run START along the channel and up the gap to the timer
    start = seq.pin("START")
    timer_start = timer.pin("START")
    gap = column - GAP / 2
    stub(start[0], track_start, start[1])
    block.via("metal2", "metal3", start[0], track_start)
    block.hwire("metal3", start[0], gap, track_start)
    block.via("metal3", "metal4", gap, track_start)
    block.path("metal4", [(gap, track_start), (gap, timer_start[1])])
    block.via("metal3", "metal4", gap, timer_start[1])
    block.path("metal3", [(gap, timer_start[1]), (timer_start[0] + 0.1, timer_start[1])])
    block.via("metal2", "metal3", timer_start[0] + 0.1, timer_start[1])

    # run TEND over the sequencer and down its near edge
    tend = seq.pin("TEND")
    timer_tend = timer.pin("TEND")
    descent = tend[0] + 0.7
    block.via("metal2", "metal3", timer_tend[0] + 0.1, timer_tend[1])
    block.path("metal3", [(timer_tend[0] + 0.1, timer_tend[1]), (descent, timer_tend[1])])
    block.via("metal3", "metal4", descent, timer_tend[1])
    block.path("metal4", [(descent, timer_tend[1]), (descent, track_vias)])
    block.via("metal3", "metal4", descent, track_vias)
    block.path("metal3", [(descent, track_vias), (tend[0], track_vias)])
    block.via("metal2", "metal3", tend[0], track_vias)
    stub(tend[0], track_vias, tend[1])

    # take DET up from the detector to the sequencer's far edge
    det_pin = det.point(7.98, 1.65)
    det_in = seq.pin("DET")
    block.via("metal1", "metal4", *det_pin)
    block.path("metal4", [det_pin, (det_pin[0], over_det)])
    block.via("metal3", "metal4", det_pin[0], over_det)
    block.path("metal3", [(det_pin[0], over_det), (det_in[0], over_det)])
    block.via("metal2", "metal3", det_in[0], over_det)
    stub(det_in[0], det_in[1], over_det)

    # bring GATE and OUT out at the column edge
    for name in ("GATE", "OUT"):
        pin = seq.pin(name)
        stub(pin[0], track_vias, pin[1])
        block.via("metal2", "metal4", pin[0], track_vias)
        block.vwire("metal4", pin[0], track_vias, top, 0.3)
        block.label(name, pin[0], top - 0.2, "metal4")

    # bring the bias pins out at the column edge
    vclamp = det.pin("VCLAMP")
    block.via("metal1", "metal4", *vclamp)
    block.vwire("metal4", vclamp[0], vclamp[1], top, 0.3)
    block.label("VCLAMP", vclamp[0], top - 0.2, "metal4")
    vdt = timer.pin("VDT")
    vdt = (vdt[0] + 3.0, vdt[1])
    block.via("metal1", "metal4", *vdt)
    block.vwire("metal4", vdt[0], vdt[1], top, 0.3)
    block.label("VDT", vdt[0], top - 0.2, "metal4")

    # draw the supply straps across the cell, each over its own rails
    straps = {
        "VSS": [0.35, quench.point(0, 22.0)[1], row3 + 0.3, row3 + timer.height - 0.3],
        "VDD": [det.pin("VDD")[1], quench.point(0, 0.3)[1], seq.point(0, 10.15)[1]],
        "VDDH": [quench.point(0, 15.5)[1]],
    }
    for net, levels in straps.items():
        for level in levels:
            right = det.box[2] if level == det.pin("VDD")[1] else width
            block.hwire("metal3", 0, right, level, STRAP)
        block.label(net, 2.0, levels[0], "metal3")

    # join each net's straps on a trunk at the near edge
    for net, x in (("VSS", 0.3), ("VDD", 0.9)):
        levels = straps[net]
        block.vwire("metal4", x, min(levels) - STRAP / 2, max(levels) + STRAP / 2, TRUNK)
        for level in levels:
            block.via("metal3", "metal4", x, level)

    # tie the switch's VDD and VDDH rails and the timer's VDD plate to their straps
    rail = switch.point(21.6, 10.2)
    block.via("metal1", "metal4", *rail)
    block.vwire("metal4", rail[0], rail[1], straps["VDD"][1], TRUNK)
    block.via("metal3", "metal4", rail[0], straps["VDD"][1])
    rail = switch.point(7.92, 10.2)
    block.via("metal1", "metal4", *rail)
    block.vwire("metal4", rail[0], rail[1], straps["VDDH"][0], TRUNK)
    block.via("metal3", "metal4", rail[0], straps["VDDH"][0])
    plate = timer.point(21.4, 17.5)
    block.vwire("metal4", plate[0], straps["VDD"][2], plate[1], TRUNK)
    block.via("metal3", "metal4", plate[0], straps["VDD"][2])

    # drop vias from each strap onto the rails under it, where no Metal2 is near
    shifters = (quench.box[0], reset.box[2])
    rails = [
        (straps["VSS"][0], det.box[0], det.box[2], 0.3),
        (straps["VSS"][0], switch.point(1.2, 0)[0], switch.point(4.75, 0)[0], 0.47),
        (straps["VSS"][1], *shifters, None), (straps["VSS"][2], seq.box[0], seq.box[2], None),
        (straps["VSS"][2], timer.box[0], timer.box[2], None), (straps["VSS"][3], timer.box[0], timer.box[2], None),
        (straps["VDD"][0], det.box[0], det.box[2], None), (straps["VDD"][1], *shifters, None),
        (straps["VDD"][2], seq.box[0], seq.box[2], None), (straps["VDDH"][0], *shifters, None),
    ]
    blocked = [box for leaf in block.leaves for box in leaf.shapes("metal2")]
    blocked += [(x0, y0, x1, y1) for polygon in block.top.polygons
                if (polygon.layer, polygon.datatype) == LAYERS["metal2"]
                for (x0, y0), (x1, y1) in [polygon.bounding_box()]]
    for level, left, right, at in rails:
        y = level if at is None else at
        x, last = left + 0.6, -10.0
        while x < right - 0.6:
            reach = 0.19 + 0.22
            clear = all(x + reach <= b[0] or x - reach >= b[2] or y + reach <= b[1] or y - reach >= b[3]
                        for b in blocked)
            if clear and x - last >= 2.0:
                block.via("metal1", "metal3", x, y)
                last = x
            x += 0.05

    block.write()


if __name__ == "__main__":
    aqc_pixel()
