# det layout

from kit import Block


def det():
    block = Block("det")
    width = 12.8

    # draw the substrate rails, joined at the right edge
    block.rect("metal1", 0, 0, width, 0.6)
    block.tap(0.3, 0.1, width - 0.3, 0.5)
    block.rect("metal1", 0, 12.2, width, 12.8)
    block.tap(0.3, 12.3, width - 0.3, 12.7)
    block.vwire("metal2", 12.55, 0.1, 12.7, 0.4)
    for y in (0.3, 12.5):
        block.via1(12.55, y)
    block.label("VSS", 6.4, 0.3)

    # place the clamp beside the anode port
    clamp = block.mos("nmosHV", 1.1, 1.4, 4, 0.45)
    block.rect("tgo", 0.83, 0.88, 2.5, 6.2)
    block.rect("metal1", 0, 1.6, clamp.strips[0][2], 5.2)
    block.label("ANODE", 0.4, 3.4)
    vclamp = block.gate(clamp, lift=0.1)
    block.hwire("metal1", 0, vclamp[0], vclamp[1], 0.26)
    block.label("VCLAMP", 0.3, vclamp[1])

    # place the skewed first inverter
    pull_down = block.mos("nmos", 3.2, 1.4, 3.4, 0.3, ng=2)
    upper = block.mos("pmos", 3.37, 4.3, 1.2, 0.13, ng=2)
    lower = block.mos("pmos", 5.1, 4.3, 1.2, 0.13)
    sense_n = block.gate(pull_down)
    sense_p = block.gate(upper, "bottom")
    sense_q = block.gate(lower, "bottom")
    block.vwire("metal1", sense_n[0], sense_n[1], sense_p[1], 0.16)
    block.hwire("metal1", sense_p[0], sense_q[0], sense_p[1], 0.26)
    block.hwire("metal1", clamp.strips[1][0], sense_n[0], sense_n[1], 0.26)
    for index in (0, 2):
        block.vwire("metal1", pull_down.strip_x(index), 0.6, 1.5, 0.16)

    # join the stack node over the PMOS
    for index in (0, 2):
        block.vwire("metal1", upper.strip_x(index), 4.5, 5.3, 0.16)
    block.rect("metal1", upper.strips[0][0], 5.1, lower.strips[0][2], 5.3)
    block.vwire("metal1", lower.strip_x(1), 5.3, 6.4, 0.16)

    # join the SENSEB drains on Metal2
    drain_x = pull_down.strip_x(1)
    block.via1(drain_x, 2.2)
    block.via1(upper.strip_x(1), 4.6)
    block.vwire("metal2", drain_x, 2.2, 4.6, 0.29)
    block.hwire("metal2", drain_x, 5.2, 3.4, 0.29)
    block.via1(5.2, 3.4)

    # place the output inverter and bring DET out
    out_n = block.mos("nmos", 6.4, 1.4, 0.8, 0.13)
    out_p = block.mos("pmos", 6.4, 4.3, 0.5, 0.13)
    senseb_n = block.gate(out_n)
    senseb_p = block.gate(out_p, "bottom")
    block.vwire("metal1", senseb_n[0], senseb_n[1], senseb_p[1], 0.16)
    block.hwire("metal1", 5.2, senseb_n[0], 3.4, 0.2)
    block.vwire("metal1", out_n.strip_x(0), 0.6, 1.5, 0.16)
    block.vwire("metal1", out_p.strip_x(0), 4.5, 6.4, 0.16)
    block.via1(out_n.strip_x(1), 1.8)
    block.via1(out_p.strip_x(1), 4.55)
    block.vwire("metal2", out_n.strip_x(1), 1.8, 4.55, 0.29)
    block.rect("metal1", out_n.strips[1][0], 1.5, width, 1.8)
    block.label("DET", width - 0.3, 1.65)

    # draw the well, the PMOS implant and the VDD rail
    block.rect("psd", 3.19, 4.0, 7.39, 5.8)
    block.rect("nwell", 3.0, 3.95, 7.6, 7.05)
    block.rect("metal1", 0, 6.3, width, 6.9)
    block.tap(3.3, 6.4, 7.3, 6.8, "n")
    block.label("VDD", 5.3, 6.6)

    # fold the sense bleed into four rows
    bleed = [block.mos("nmosHV", 1.1, 7.8 + 1.1 * i, 0.3, 10) for i in range(4)]
    block.rect("tgo", 0.83, 7.28, 12.05, 11.92)
    pads = [block.gate(device, x=10.0) for device in bleed]
    block.vwire("metal1", 10.0, 6.9, pads[-1][1], 0.16)
    for i in range(3):
        side = 1 if i % 2 == 0 else 0
        x = bleed[i].strip_x(side)
        block.vwire("metal1", x, bleed[i].active[1], bleed[i + 1].active[3], 0.16)
    block.vwire("metal1", bleed[3].strip_x(0), bleed[3].active[1], 12.2, 0.16)

    # take SENSE from the clamp up to the bleed
    sense_x = clamp.strip_x(1)
    block.via1(sense_x, 5.0)
    block.via1(bleed[0].strip_x(0), 7.95, 0.17)
    block.vwire("metal2", sense_x, 5.0, 7.95, 0.29)
    block.hwire("metal2", bleed[0].strip_x(0), sense_x, 7.95, 0.29)

    # label the net that the gate-hold testbench probes
    block.label("sense", sense_x, 6.5, "metal2")

    block.write()


if __name__ == "__main__":
    det()
