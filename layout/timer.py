# timer layout

from kit import Block


def timer():
    block = Block("timer")
    width = 22.5

    # rows, from the bottom: starving NMOS, minimum-current device, lower logic, upper logic
    n_bottom, n_top, p_bottom = 7.1, 10.1, 12.7
    vdd_y = 17.5
    upper_p, upper_top, upper_n = 18.4, 19.4, 22.0
    rails = (0.0, 5.8, 23.1)

    # draw the substrate rails, joined on Metal2 at the right edge
    for y in rails:
        block.rect("metal1", 0, y, width, y + 0.6)
        block.tap(0.3, y + 0.1, width - 0.3, y + 0.5)
        block.via1(width - 0.3, y + 0.3)
    block.vwire("metal2", width - 0.3, 0.3, rails[-1] + 0.3, 0.29)
    block.label("VSS", 1.0, 0.3)

    # place the starving NMOS in two fingers, a shorted dummy abutting each end
    dummies = [block.mos("nmos", 0.8, 1.4, 2.2, 4.5), block.mos("nmos", 15.44, 1.4, 2.2, 4.5)]
    starve = block.mos("nmos", 5.68, 1.4, 4.4, 4.5, ng=2)
    for x in (dummies[0].strip_x(0), starve.strip_x(0), starve.strip_x(2), dummies[1].strip_x(1)):
        block.vwire("metal1", x, 0.6, 1.5, 0.16)
    for dummy in dummies:
        pad = block.gate(dummy, "bottom")
        block.vwire("metal1", pad[0], 0.6, pad[1], 0.16)
    vdt = block.gate(starve, x=starve.fingers[0][0] + 2.25, lift=0.1)
    block.hwire("metal1", 0, vdt[0], vdt[1], 0.26)
    block.label("VDT", 0.3, vdt[1])

    # place the minimum-current device above the starving NMOS, gate to VDD
    minimum = block.mos("nmosHV", 8.56, 4.7, 0.32, 12)
    block.rect("tgo", 8.29, 4.18, 21.51, 5.54)
    hold = block.gate(minimum, x=20.0)
    block.via1(*hold, reach=0)
    block.vwire("metal2", hold[0], hold[1], vdd_y, 0.29)
    block.via1(hold[0], vdd_y)
    block.vwire("metal1", minimum.strip_x(1), 0.6, 4.8, 0.16)

    # jog the starving drain over to the minimum-current drain
    sink_x, drain_x = starve.strip_x(1), minimum.strip_x(0)
    block.vwire("metal1", sink_x, 3.6, 4.4, 0.16)
    block.hwire("metal1", drain_x - 0.08, sink_x + 0.08, 4.4)
    block.vwire("metal1", drain_x, 4.4, 4.8, 0.16)
    block.via1(drain_x, 4.86)

    # place the lower row: start buffer, enable driver, trip clear, ramp switches, sink clear
    c1 = (block.mos("nmos", 0.6, n_bottom, 0.5, 0.13), block.mos("pmos", 0.6, p_bottom, 1, 0.13))
    c2 = (block.mos("nmos", 1.8, n_bottom, 1, 0.13), block.mos("pmos", 1.8, p_bottom, 2, 0.13))
    clear = block.mos("nmos", 3.1, n_bottom, 0.3, 0.13)
    c3 = (block.mos("nmos", 4.4, n_bottom, 3, 0.13), block.mos("pmos", 4.4, p_bottom, 4, 0.13))
    c9 = (block.mos("nmos", 5.6, n_bottom, 0.5, 0.13), block.mos("pmos", 5.6, p_bottom, 1, 0.13))

    # contact the gates in line above the tallest NMOS
    links = {}
    for name, (nmos, pmos) in {"c1": c1, "c2": c2, "c3": c3, "c9": c9}.items():
        x = nmos.strip_x(0)
        lower = block.gate(nmos, x=x, lift=n_top - nmos.active[3])
        upper = block.gate(pmos, "bottom", x=x)
        block.vwire("metal1", x, lower[1], upper[1], 0.16)
        links[name] = (x, upper[1])
    for nmos, pmos in (c1, c2, c3):
        block.vwire("metal1", nmos.strip_x(1), nmos.active[3] - 0.1, pmos.active[1] + 0.1, 0.16)
    clear_gate = block.gate(clear, x=clear.strip_x(0), lift=n_top - clear.active[3])

    # tie the lower row to its rails
    for device in (c1[0], c2[0], clear):
        block.vwire("metal1", device.strip_x(0), rails[1] + 0.6, n_bottom + 0.1, 0.16)
    block.vwire("metal1", c9[0].strip_x(1), rails[1] + 0.6, n_bottom + 0.1, 0.16)
    for device in (c1[1], c2[1], c3[1], c9[1]):
        block.vwire("metal1", device.strip_x(0), device.active[3] - 0.1, vdd_y - 0.3, 0.16)

    # join the sink node under the row and take it down to the starving drain
    sink = (c3[0].strip_x(0), c9[0].strip_x(0))
    for x in sink:
        block.vwire("metal1", x, 6.75, n_bottom + 0.1, 0.16)
    block.hwire("metal1", sink[0] - 0.08, sink[1] + 0.08, 6.75)
    drop_x = c3[0].strip_x(1)
    block.via1(drop_x, 6.75)
    block.vwire("metal2", drop_x, 5.45, 6.75, 0.29)
    block.hwire("metal2", drop_x - 0.145, drain_x + 0.145, 5.45, 0.29)
    block.vwire("metal2", drain_x, 4.86, 5.45, 0.29)

    # route START, start_inv and enable on Metal2 tracks over the gate zone
    tracks = (n_top + 0.78, n_top + 1.28, n_top + 1.78)
    block.hwire("metal2", 0, links["c1"][0], tracks[0], 0.29)
    block.via1(links["c1"][0], tracks[0])
    block.label("START", 0.2, tracks[0], "metal2")
    block.vwire("metal1", clear_gate[0], clear_gate[1], tracks[1], 0.16)
    for x in (c1[0].strip_x(1), links["c2"][0], clear_gate[0], links["c9"][0]):
        block.via1(x, tracks[1])
    block.hwire("metal2", c1[0].strip_x(1), links["c9"][0], tracks[1], 0.29)
    for x in (c2[0].strip_x(1), links["c3"][0]):
        block.via1(x, tracks[2])
    block.hwire("metal2", c2[0].strip_x(1), links["c3"][0], tracks[2], 0.29)

    # draw the well, the PMOS implant and the VDD rail
    block.rect("nwell", 0.29, p_bottom - 0.31, 9.3, upper_top + 0.31)
    block.rect("psd", 0.42, p_bottom - 0.3, 6.59, vdd_y - 0.5)
    block.rect("psd", 0.42, upper_p - 0.3, 9.14, upper_top + 0.3)
    block.rect("metal1", 0, vdd_y - 0.3, width, vdd_y + 0.3)
    block.tap(0.6, vdd_y - 0.2, 9.0, vdd_y + 0.2, "n")
    block.label("VDD", 1.0, vdd_y)

    # place the upper row: output inverter, NAND, hysteresis device and Schmitt stacks
    out = (block.mos("nmos", 0.6, upper_n, 0.5, 0.13), block.mos("pmos", 0.6, upper_p, 1, 0.13))
    nand_p = (block.mos("pmos", 2.2, upper_p, 0.5, 0.13), block.mos("pmos", 2.71, upper_p, 0.5, 0.13))
    nand_n = (block.mos("nmos", 2.2, upper_n, 0.5, 0.13), block.mos("nmos", 2.71, upper_n, 0.5, 0.13))
    feedback = block.mos("nmos", 4.0, upper_n, 0.15, 0.5)
    schmitt_p = (block.mos("pmos", 5.9, upper_p, 1, 1), block.mos("pmos", 7.28, upper_p, 1, 1))
    schmitt_n = (block.mos("nmos", 5.9, upper_n, 0.15, 2), block.mos("nmos", 8.34, upper_n, 0.15, 2))
    tracks = (upper_top + 0.77, upper_top + 1.27, upper_top + 1.77)

    # wire the output inverter and bring TEND out
    x = out[0].strip_x(0)
    lower = block.gate(out[1], x=x)
    upper = block.gate(out[0], "bottom", x=x)
    block.vwire("metal1", x, lower[1], upper[1], 0.16)
    tend_x = out[0].strip_x(1)
    block.vwire("metal1", tend_x, upper_top - 0.1, upper_n + 0.1, 0.16)
    block.via1(tend_x, tracks[0])
    block.hwire("metal2", 0, tend_x, tracks[0], 0.29)
    block.label("TEND", 0.2, tracks[0], "metal2")

    # contact the NAND gates: START on the first finger, trip on the second
    start_p = block.gate(nand_p[0], x=nand_p[0].strip_x(0), lift=upper_top - nand_p[0].active[3])
    start_n = block.gate(nand_n[0], "bottom", x=nand_n[0].strip_x(0) - 0.45)
    jog = tracks[0] - 0.05
    block.vwire("metal1", start_p[0], start_p[1], jog, 0.16)
    block.hwire("metal1", start_n[0] - 0.08, start_p[0] + 0.08, jog, 0.16)
    block.vwire("metal1", start_n[0], jog, start_n[1], 0.16)
    trip_x = nand_p[1].strip_x(1)
    trip_p = block.gate(nand_p[1], x=trip_x, lift=upper_top - nand_p[1].active[3])
    trip_n = block.gate(nand_n[1], "bottom", x=trip_x)
    block.vwire("metal1", trip_x, trip_p[1], trip_n[1], 0.16)

    # route tend_inv from the NAND drains to the output inverter
    block.vwire("metal1", nand_p[0].strip_x(1), nand_p[0].active[3] - 0.1, tracks[1], 0.16)
    block.vwire("metal1", nand_n[0].strip_x(0), tracks[1], upper_n + 0.1, 0.16)
    for x in (out[0].strip_x(0), nand_n[0].strip_x(0), nand_p[0].strip_x(1)):
        block.via1(x, tracks[1])
    block.hwire("metal2", out[0].strip_x(0), nand_p[0].strip_x(1), tracks[1], 0.29)
    nand = nand_n[0].strips[1]
    block.rect("metal1", nand[0] - 0.06, upper_n, nand[2] + 0.06, upper_n + 0.5)

    # contact the Schmitt gates on the ramp and route trip
    ramp = block.gate(list(schmitt_p), x=schmitt_p[1].strip_x(0), lift=upper_top - schmitt_p[0].active[3])
    ramp_n = block.gate(list(schmitt_n), "bottom", x=ramp[0])
    block.vwire("metal1", ramp[0], ramp[1], ramp_n[1], 0.16)
    feedback_gate = block.gate(feedback, "bottom", x=feedback.strip_x(1))
    schmitt_trip = schmitt_p[0].strip_x(0)
    block.vwire("metal1", schmitt_trip, schmitt_p[0].active[3] - 0.1, upper_n + 0.1, 0.16)
    block.vwire("metal1", feedback_gate[0], upper_top + 0.3, feedback_gate[1], 0.16)
    for x in (trip_x, feedback_gate[0], schmitt_trip):
        block.via1(x, tracks[2])
    block.hwire("metal2", trip_x, schmitt_trip, tracks[2], 0.29)

    # label the nets that the timer testbench probes, so that they keep their names under a layout fault
    block.label("ramp", *ramp)
    block.label("trip", schmitt_trip, tracks[2], "metal2")

    # join the pulldown node above the NMOS
    pulldown = (feedback.strip_x(1), schmitt_n[0].strip_x(1))
    for x in pulldown:
        block.vwire("metal1", x, upper_n + 0.2, upper_n + 0.75, 0.16)
    block.hwire("metal1", pulldown[0] - 0.08, pulldown[1] + 0.08, upper_n + 0.65)

    # tie the upper row to its rails
    for x in (out[0].strip_x(0), nand_n[1].strip_x(1), schmitt_n[1].strip_x(1)):
        block.vwire("metal1", x, upper_n + 0.2, rails[2], 0.16)
    for x in (out[1].strip_x(0), nand_p[0].strip_x(0), nand_p[1].strip_x(1)):
        block.vwire("metal1", x, vdd_y + 0.3, upper_p + 0.1, 0.16)
    vdd_x = feedback.strip_x(0)
    block.vwire("metal1", vdd_x, upper_top + 0.3, upper_n + 0.1, 0.16)
    block.via1(vdd_x, upper_top + 0.3)
    block.vwire("metal2", vdd_x, vdd_y, upper_top + 0.3, 0.29)
    block.via1(vdd_x, vdd_y)

    # climb between the rows on Metal2; the net furthest right jogs lowest so none cross
    supply_x = schmitt_p[1].strip_x(1)
    block.via1(c9[1].strip_x(1), p_bottom + 0.2)
    block.vwire("metal2", c9[1].strip_x(1), p_bottom + 0.2, p_bottom + 0.4, 0.29)
    block.hwire("metal2", c9[1].strip_x(1), supply_x, p_bottom + 0.4, 0.29)
    block.vwire("metal2", supply_x, p_bottom + 0.4, upper_p + 0.15, 0.29)
    block.via1(supply_x, upper_p + 0.15, 0.17)

    block.via1(c3[1].strip_x(1), p_bottom + 0.3)
    block.vwire("metal2", c3[1].strip_x(1), p_bottom + 0.3, p_bottom + 1.0, 0.29)
    block.hwire("metal2", c3[1].strip_x(1), ramp[0], p_bottom + 1.0, 0.29)
    block.vwire("metal2", ramp[0], p_bottom + 1.0, ramp[1], 0.29)
    block.via1(*ramp, reach=0)

    clear_x = clear.strip_x(1)
    block.vwire("metal1", clear_x, clear.active[3] - 0.1, p_bottom + 0.25, 0.16)
    block.via1(clear_x, p_bottom + 0.25)
    block.vwire("metal2", clear_x, p_bottom + 0.25, p_bottom + 1.6, 0.29)
    block.hwire("metal2", clear_x, feedback_gate[0], p_bottom + 1.6, 0.29)
    block.vwire("metal2", feedback_gate[0], p_bottom + 1.6, upper_top + 0.3, 0.29)
    block.via1(feedback_gate[0], upper_top + 0.3)

    block.via1(*links["c1"], reach=0)
    block.vwire("metal2", links["c1"][0], links["c1"][1], p_bottom + 0.4, 0.29)
    block.hwire("metal2", links["c1"][0], start_p[0], p_bottom + 0.4, 0.29)
    block.vwire("metal2", start_p[0], p_bottom + 0.4, start_p[1], 0.29)
    block.via1(*start_p, reach=0)

    # place the ramp capacitor and bring its top plate over to the ramp line
    block.place("cmim", 10.5, 9.0, w="10u", l="10u")
    block.place("via_stack", ramp[0], 16.0, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    block.rect("topmetal1", ramp[0], 15.18, 10.7, 16.82)
    block.place("via_stack", 21.4, vdd_y, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    block.rect("metal5", 21.0, vdd_y - 0.4, 21.75, vdd_y + 0.4)

    block.write()


if __name__ == "__main__":
    timer()
