# switch layout

from kit import Block


def switch():
    block = Block("switch")
    width = 23.3

    # place the reset NMOS in a p+ ring, gate contacted below
    reset = block.mos("nmosHV", 2.0, 2.2, 8, 0.6, ng=2)
    block.ring(1.0, 0.9, 5.25, 7.1, "p")
    for index in (0, 2):
        block.vwire("metal1", reset.strip_x(index), 1.3, 2.3, 0.16)
    r_h = block.gate(reset, "bottom")
    block.via1(*r_h, reach=0)
    block.hwire("metal2", 0, 6.7, r_h[1], 0.29)
    block.label("R_H", 0.2, r_h[1], "metal2")
    block.label("VSS", 1.2, 1.1)

    # place the quench PMOS in an n-well ring on VDDH, gate contacted above
    quench = block.mos("pmosHV", 2.1, 9.3, 9, 0.5, ng=2)
    block.ring(1.1, 8.4, 5.15, 14.9, "n")
    block.rect("nwell", 0.48, 7.78, 5.77, 15.52)
    for index in (0, 2):
        block.vwire("metal1", quench.strip_x(index), 8.8, 9.4, 0.16)
    qn_h = block.gate(quench)
    block.via1(*qn_h, reach=0)
    block.hwire("metal2", 0, qn_h[0], qn_h[1], 0.29)
    block.label("QN_H", 0.2, qn_h[1], "metal2")
    block.label("VDDH", 1.25, 10.0)
    block.rect("tgo", 0.43, 0.63, 5.67, 15.52)

    # strap ANODE from drain to drain over both rings
    anode_x = reset.strip_x(1)
    for y0, y1 in ((2.45, 6.05), (9.45, 13.45)):
        block.rect("metal1", anode_x - 0.145, y0 - 0.145, anode_x + 0.145, y1 + 0.145)
        count = int((y1 - y0) / 0.45)
        for i in range(count + 1):
            block.via1(anode_x, y0 + i * (y1 - y0) / count, reach=0)
    block.rect("metal2", anode_x - 0.5, 2.3, anode_x + 0.5, 13.6)
    block.label("ANODE", anode_x, 6.45, "metal2")

    # place the keeper beside the reset ring, gates to VDD
    keep = [block.mos("nmosHV", 5.6, y, 0.3, 10) for y in (1.5, 2.7)]
    block.rect("tgo", 5.33, 0.98, 16.55, 3.52)
    pads = [block.gate(device, x=15.6) for device in keep]
    block.vwire("metal1", 15.6, pads[0][1], pads[1][1], 0.16)
    block.vwire("metal1", keep[0].strip_x(1), 1.5, 3.0, 0.16)
    block.rect("metal1", 4.95, 1.5, keep[0].strips[0][2], 1.8)
    block.via1(keep[1].strip_x(0), 2.85, 0.17)
    block.hwire("metal2", anode_x, keep[1].strip_x(0), 2.85, 0.29)

    # draw the VSS rail of the replica and detector
    block.rect("metal1", 4.85, 4.0, width, 4.6)
    block.tap(5.94, 4.1, width - 0.3, 4.5)

    # place the replica and detector columns, VDDH pair first, then the VDD pair past the well gap
    n_bottom, p_bottom = 5.4, 7.9
    columns = [
        (block.mos("nmosHV", 7.2, n_bottom, 0.4, 0.6), block.mos("pmosHV", 7.2, p_bottom, 1.3, 0.5)),
        (block.mos("nmosHV", 8.9, n_bottom, 0.8, 0.6), block.mos("pmosHV", 8.9, p_bottom, 0.4, 0.5)),
        (block.mos("nmosHV", 13.15, n_bottom, 0.8, 0.6), block.mos("pmosHV", 13.15, p_bottom, 1.3, 0.5)),
        (block.mos("nmos", 15.45, n_bottom, 0.84, 0.13), block.mos("pmos", 15.45, p_bottom, 1.68, 0.13)),
    ]
    top = max(nmos.active[3] for nmos, _ in columns)
    links = []
    for nmos, pmos in columns:
        x = nmos.strip_x(0)
        lower = block.gate(nmos, x=x, lift=top - nmos.active[3])
        upper = block.gate(pmos, "bottom", x=x)
        block.vwire("metal1", x, lower[1], upper[1], 0.16)
        links.append(lower)
        drain = (min(nmos.strips[1][0], pmos.strips[1][0]), max(nmos.strips[1][2], pmos.strips[1][2]))
        block.rect("metal1", drain[0], nmos.active[3] - 0.1, drain[1], pmos.active[1] + 0.1)
        block.vwire("metal1", x, 4.6, n_bottom + 0.1, 0.16)
        block.vwire("metal1", x, pmos.active[3] - 0.1, 9.9, 0.16)

    # chain REPLICA, DONE, LATEB and RLATE across the gate zone
    for (nmos, _), (after, _) in zip(columns, columns[1:]):
        block.hwire("metal1", nmos.strip_x(1), after.strip_x(0), 7.07, 0.16)
    block.hwire("metal1", columns[-1][0].strip_x(1), width, 7.07, 0.16)
    block.label("RLATE", width - 0.3, 7.07)
    block.via1(*links[0], reach=0)
    block.vwire("metal2", 6.7, r_h[1], links[0][1], 0.29)
    block.hwire("metal2", 6.7, links[0][0], links[0][1], 0.29)

    # draw the wells and ties: VDDH for the replica and its inverter, VDD for the level-down
    block.rect("tgo", 6.58, 4.88, 15.0, 11.1)
    block.rect("nwell", 6.58, 7.28, 10.7, 11.02)
    # bridge the pSD of the VDDH pair, whose PCells leave 0.16 um between them (pSD.b wants 0.31)
    block.rect("psd", 8.4, 7.5, 8.8, 9.4)
    block.rect("nwell", 12.5, 6.9, 16.65, 11.02)
    block.rect("psd", 15.27, 7.6, 16.44, 9.88)
    block.rect("metal1", 4.7, 9.9, 10.4, 10.5)
    block.tap(7.2, 10.0, 9.9, 10.4, "n")
    block.rect("metal1", 12.5, 9.9, width, 10.5)
    block.tap(13.15, 10.0, 16.2, 10.4, "n")
    block.label("VDD", 20.0, 10.2)
    block.via1(15.6, pads[1][1], reach=0)
    block.vwire("metal2", 15.6, pads[1][1], 10.2, 0.29)
    block.via1(15.6, 10.2)

    # place the replica capacitor, top plate to REPLICA over the inverter gate, bottom plate to the rail
    block.place("cmim", 17.2, 4.3, w="5u", l="5u")
    replica_x = links[1][0]
    block.via1(replica_x, 7.07)
    block.place("via_stack", replica_x, 7.07, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    block.rect("topmetal1", replica_x, 6.25, 18.2, 7.89)
    block.place("via_stack", 22.6, 4.3, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    block.rect("metal5", 22.2, 3.7, 22.95, 4.65)

    block.write()


if __name__ == "__main__":
    switch()
