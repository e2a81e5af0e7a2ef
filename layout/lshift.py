# lshift layout

from kit import Abutted, Block


def lshift():
    block = Block("lshift")
    width = 28.6

    def strap(device, indices, y0, y1):
        for index in indices:
            block.vwire("metal1", device.strip_x(index), y0, y1, 0.16)

    def gate_at(device, x, y):
        """Join the fingers with a poly bar and contact it at (x, y), outside the Activ."""
        if isinstance(device, (list, tuple)):
            device = Abutted(device)
        first = min(f[0] for f in device.fingers)
        last = max(f[2] for f in device.fingers)
        left, right = min(first, x - 0.15), max(last, x + 0.15)
        if len(device.fingers) == 1 and first <= x - 0.15 and x + 0.15 <= last:
            left, right = x - 0.15, x + 0.15
        if y > device.active[3]:
            block.rect("gatpoly", left, device.active[3] + 0.07, right, y + 0.15)
        else:
            block.rect("gatpoly", left, y - 0.15, right, device.active[1] - 0.07)
        block.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        block.rect("metal1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
        return x, y

    def column(pmos, nmos, x, p_line, n_line):
        """A PMOS and an NMOS on one gate, contacted on two lines and joined between them."""
        upper = gate_at(pmos, x, p_line)
        lower = gate_at(nmos, x, n_line)
        block.vwire("metal1", x, min(upper[1], lower[1]), max(upper[1], lower[1]), 0.16)
        return x

    def drains(pmos, nmos, pairs, y):
        """Join drain strips of a PMOS below an NMOS with a bar at y between them."""
        xs = []
        for p_index, n_index in pairs:
            x0, x1 = pmos.strip_x(p_index), nmos.strip_x(n_index)
            block.vwire("metal1", x0, pmos.active[3] - 0.1, y + 0.08, 0.16)
            block.vwire("metal1", x1, y - 0.08, nmos.active[1] + 0.1, 0.16)
            xs += [x0, x1]
        block.hwire("metal1", min(xs) - 0.08, max(xs) + 0.08, y, 0.16)
        return xs

    # rows, from the bottom: VDD rail, thin-oxide PMOS and NMOS with the thick-oxide OFF inputs,
    # middle VSS rail, pull-down row, assist PMOS row, VDDH rail with the default pull-up,
    # upper PMOS and NMOS rows, top VSS rail
    p_bottom, n_bottom, vss_low = 1.0, 5.45, 7.2
    p_pads, n_pads = 3.1, 5.14
    pull_bottom, upper_p = 8.5, 12.1
    comb_y, vddh_y = 14.88, 15.5
    row2_p, row2_n, vss_high = 17.25, 20.24, 21.7
    p_line, n_line = 18.81, 19.93

    # draw the VDD rail and the middle VSS rail
    block.rect("metal1", 0, 0, width, 0.6)
    block.tap(0.3, 0.24, 19.9, 0.54, "n")
    block.rect("metal1", 0, vss_low, width, vss_low + 0.6)
    block.tap(0.3, vss_low + 0.2, width - 0.3, vss_low + 0.5)
    block.label("VDD", 3.0, 0.3)

    # place the input buffer: A to AB, AB to AP, AP to AN
    xm1 = block.mos("pmos", 1.2, p_bottom, 3.2, 0.13, ng=4)
    xm2 = block.mos("nmos", 1.2, n_bottom, 1.5, 0.13)
    xm3 = block.mos("pmos", 3.9, p_bottom, 10, 0.13, ng=8)
    xm4 = block.mos("nmos", 3.9, n_bottom, 11, 0.13, ng=8)
    xm5 = block.mos("pmos", 8.54, p_bottom, 10, 0.13, ng=8)
    xm6 = block.mos("nmos", 8.54, n_bottom, 12, 0.13, ng=8)

    # place the OFF gate, the YLO pull-down and the CLEARN gate
    xm46 = block.mos("pmos", 13.48, p_bottom, 2, 0.13, ng=2)
    xm48 = block.mos("nmos", 13.48, n_bottom, 0.5, 0.13)
    xm45 = block.mos("pmos", 15.18, p_bottom, 2, 0.13, ng=2)
    xm47 = block.mos("nmos", 15.18, n_bottom, 0.5, 0.13)
    xm40 = block.mos("nmos", 16.88, n_bottom, 1, 0.13)
    xm41 = block.mos("pmos", 18.58, p_bottom, 2, 0.13, ng=2)
    xm43 = block.mos("nmos", 18.58, n_bottom, 1.3, 0.13, ng=2)

    # place the thick-oxide YBHI and Y inputs of the OFF gate
    xm42 = block.mos("pmosHV", 20.85, p_bottom, 0.3, 0.5)
    xm44 = block.mos("nmosHV", 20.85, n_bottom, 2, 0.6, ng=2)
    xm38 = block.mos("pmosHV", 23.4, p_bottom, 7.5, 0.5, ng=4)
    xm39 = block.mos("nmosHV", 23.4, n_bottom, 2, 0.6, ng=2)

    # draw the VDD well, the PMOS implant and the thick oxide of the OFF inputs
    block.rect("nwell", 0, 0, 27.66, 3.42)
    block.rect("psd", 1.02, 0.7, 19.99, 2.65)
    block.rect("psd", 20.45, 0.6, 27.44, 3.2)
    block.rect("tgo", 20.2, 0.38, 27.66, 6.72)

    # tie sources to the rails
    for device in (xm45, xm41):
        strap(device, (0, 2), 0.3, p_bottom + 0.1)
    strap(xm1, (0, 2, 4), 0.3, p_bottom + 0.1)
    for device in (xm3, xm5):
        strap(device, (0, 2, 4, 6, 8), 0.3, p_bottom + 0.1)
    strap(xm38, (0, 2, 4), 0.3, p_bottom + 0.1)
    strap(xm42, (0,), 0.3, p_bottom + 0.1)
    for device in (xm4, xm6):
        strap(device, range(0, len(device.strips), 2), device.active[3] - 0.1, vss_low + 0.3)
    for device, indices in ((xm2, (0,)), (xm48, (0,)), (xm47, (1,)), (xm40, (0,)), (xm44, (0, 2)),
                            (xm39, (0, 2))):
        strap(device, indices, device.active[3] - 0.1, vss_low + 0.3)

    # contact the gates on two lines across the gate zone
    a_x = column(xm1, xm2, xm1.strip_x(0), p_pads, n_pads)
    ab_x = column(xm3, xm4, xm3.strip_x(0), p_pads, n_pads)
    ap_x = column(xm5, xm6, xm5.strip_x(0), p_pads, n_pads)
    off_gate_x = column(xm46, xm48, xm46.strip_x(0), p_pads, n_pads)
    clearn_x = column(xm45, xm47, xm45.strip_x(1), p_pads, n_pads)
    ylo_x = column(xm41, xm43, xm41.strip_x(0), p_pads, n_pads)
    ybhi_x = column(xm42, xm44, xm42.strip_x(0), p_pads, n_pads)
    y_x = column(xm38, xm39, xm38.strip_x(4) + 0.45, p_pads, n_pads)
    xm40_gate = gate_at(xm40, 16.68, n_pads)

    # join the drains across the gate zone
    drains(xm1, xm2, [(1, 1), (3, 1)], 4.1)
    drains(xm3, xm4, [(1, 1), (3, 3), (5, 5), (7, 7)], 3.55)
    drains(xm5, xm6, [(1, 1), (3, 3), (5, 5), (7, 7)], 4.7)
    drains(xm46, xm48, [(1, 1)], 4.1)
    drains(xm41, xm43, [(1, 1)], 4.1)
    drains(xm38, xm39, [(1, 1), (3, 1)], 4.7)

    # carry AB and AP to the next stage's gate
    block.hwire("metal1", xm1.strip_x(3) - 0.08, ab_x + 0.08, 4.1, 0.16)
    block.hwire("metal1", xm3.strip_x(7) - 0.08, ap_x + 0.08, 3.55, 0.16)

    # join NP between the OFF PMOS, OFF between the OFF NMOS and NS between the CLEARN NMOS
    for x in (xm46.strip_x(0), xm46.strip_x(2), xm45.strip_x(1)):
        block.via1(x, 1.3)
    block.hwire("metal2", xm46.strip_x(0), xm45.strip_x(1), 1.3, 0.29)
    block.vwire("metal1", xm47.strip_x(0), xm47.active[3] - 0.1, 6.4, 0.16)
    block.vwire("metal1", xm48.strip_x(1), xm48.active[3] - 0.1, 6.4, 0.16)
    block.hwire("metal1", xm48.strip_x(1) - 0.08, xm47.strip_x(0) + 0.08, 6.4, 0.2)
    strap(xm43, (0, 2), xm43.active[3] - 0.1, 6.5)
    block.hwire("metal1", xm43.strip_x(0) - 0.08, xm43.strip_x(2) + 0.08, 6.4, 0.2)
    block.vwire("metal1", xm44.strip_x(1), xm44.active[3] - 0.1, 6.5, 0.16)
    block.via1(xm43.strip_x(2), 6.4)
    block.via1(xm44.strip_x(1), 6.4)
    block.hwire("metal2", xm43.strip_x(2), xm44.strip_x(1), 6.4, 0.29)

    # bring A in from the bottom edge and give OFF a pad of its own
    block.via1(a_x, p_pads, 0)
    block.vwire("metal2", a_x, 0.3, p_pads, 0.29)
    block.label("A", a_x, 0.3, "metal2")
    off_x = (xm48.strip_x(1) + xm47.strip_x(0)) / 2
    block.via1(off_x, 6.4)
    block.rect("metal2", off_x - 0.145, 6.15, off_x + 0.145, 6.65)
    block.label("OFF", off_x, 6.4, "metal2")

    # route AP, AN, CLEARN, YLO, YBHI and Y across the gate zone
    ap_y, an_y, clearn_y, ylo_y = 4.25, 4.9, 3.75, 3.25
    ap_drain, an_drain = xm3.strip_x(7), xm5.strip_x(6)
    block.vwire("metal1", xm40_gate[0], ap_y, n_pads, 0.16)
    for x in (ap_drain, off_gate_x, xm40_gate[0]):
        block.via1(x, ap_y)
    block.hwire("metal2", ap_drain, xm40_gate[0], ap_y)
    block.via1(an_drain, an_y)
    strap(xm42, (1,), p_bottom + 0.2, clearn_y + 0.08)
    for x in (clearn_x, xm41.strip_x(1), xm42.strip_x(1)):
        block.via1(x, clearn_y)
    block.hwire("metal2", clearn_x, xm42.strip_x(1), clearn_y)
    strap(xm40, (1,), ylo_y, xm40.active[1] + 0.1)
    for x in (xm40.strip_x(1), ylo_x, xm38.strip_x(1)):
        block.via1(x, ylo_y)
    block.hwire("metal2", xm40.strip_x(1), xm38.strip_x(1), ylo_y)
    block.via1(ybhi_x, ap_y)
    block.via1(y_x, n_pads, 0)

    # place the pull-down row: XM8 under XM16, XM7 under XM14, the gate restores between them
    xm8 = block.mos("nmosHV", 4.6, pull_bottom, 12, 0.6, ng=6)
    xm7 = block.mos("nmosHV", 14.54, pull_bottom, 12, 0.6, ng=6)
    xm10 = block.mos("nmosHV", 11.1, 9.5, 1, 1)
    xm9 = block.mos("nmosHV", 12.48, 9.5, 1, 1)
    xm31 = block.mos("nmosHV", 21.0, pull_bottom, 6, 0.6, ng=3)
    xm29 = block.mos("nmosHV", 24.5, pull_bottom, 6, 0.6, ng=3)
    block.rect("tgo", 0, 7.98, width, 22.49)
    for device in (xm31, xm29):
        strap(device, (0, 2), vss_low + 0.3, pull_bottom + 0.1)

    # bring AP and AN up to the sources of the pull-downs
    for device in (xm8, xm7):
        for index in (0, 2, 4, 6):
            block.via1(device.strip_x(index), 8.9)
    an_riser = 12.9
    block.path("metal2", [(ap_drain, ap_y), (ap_drain, 8.9)])
    block.path("metal2", [(xm8.strip_x(0), 8.9), (xm8.strip_x(6), 8.9)], 0.29)
    block.path("metal2", [(an_drain, an_y), (an_riser, an_y), (an_riser, 8.9)])
    block.path("metal2", [(an_riser, 8.9), (xm7.strip_x(6), 8.9)], 0.29)

    # contact the pull-down gates below the row, the restores' gates above theirs
    gx = gate_at(xm8, 9.8, 8.19)
    gxb = gate_at(xm7, 15.2, 8.19)
    vddh_gate = gate_at([xm10, xm9], xm10.strip_x(1), 10.81)
    block.vwire("metal1", xm10.strip_x(0), gx[1], 9.6, 0.16)
    block.hwire("metal1", gx[0], xm10.strip_x(0) + 0.08, gx[1])
    block.vwire("metal1", xm9.strip_x(1), gxb[1], 9.6, 0.16)
    block.hwire("metal1", xm9.strip_x(1) - 0.08, gxb[0], gxb[1])
    block.label("GX", gx[0] + 0.5, gx[1])
    block.label("GXB", gxb[0] - 0.5, gxb[1])

    # feed the restores: VDD from the left edge to their shared source, VDDH down from XM13
    block.via1(0.8, 0.3)
    block.vwire("metal2", 0.8, 0.3, 16.72, 0.29)
    vdd_source = xm10.strip_x(1)
    block.rect("metal1", vdd_source - 0.18, 9.855, vdd_source + 0.18, 10.145)
    block.via1(vdd_source, 10.0)
    block.hwire("metal2", 0.8, vdd_source, 10.0)
    block.vwire("metal1", vddh_gate[0], vddh_gate[1], upper_p + 0.1, 0.16)

    # place the assist PMOS over their pull-downs and the output PMOS over their NMOS
    xm15 = block.mos("pmosHV", 0.81, upper_p, 8, 0.5, ng=4)
    xm16 = block.mos("pmosHV", 4.9, upper_p, 12, 0.5, ng=6)
    xm13 = block.mos("pmosHV", 10.75, upper_p, 8, 0.5, ng=4)
    xm14 = block.mos("pmosHV", 14.84, upper_p, 12, 0.5, ng=6)
    xm30 = block.mos("pmosHV", 21.1, upper_p, 4, 0.5, ng=2)
    xm28 = block.mos("pmosHV", 24.6, upper_p, 4, 0.5, ng=2)

    # join X and XB from the pull-down drains to the assist drains
    for lower, upper in ((xm8, xm16), (xm7, xm14)):
        for index in (1, 3, 5):
            x0, x1 = sorted((lower.strip_x(index), upper.strip_x(index)))
            block.rect("metal1", x0 - 0.08, pull_bottom + 1.9, x1 + 0.08, upper_p + 0.1)

    # contact the assist and output gates on one line below the PMOS
    pads = upper_p - 0.31
    xb_pad = gate_at(xm15, 3.3, pads)
    xd_pad = gate_at(xm16, xm16.strip_x(0), pads)
    x_pad = gate_at(xm13, 11.35, pads)
    xbd_pad = gate_at(xm14, xm14.strip_x(0), pads)
    out_links = []
    for nmos, pmos in ((xm31, xm30), (xm29, xm28)):
        out_links.append(column(pmos, nmos, pmos.strip_x(0), pads, 11.11))
        block.vwire("metal1", pmos.strip_x(1), nmos.active[3] - 0.1, upper_p + 0.1, 0.16)
        strap(nmos, (3,), nmos.active[3] - 0.1, 10.8)
        block.hwire("metal1", nmos.strip_x(1) - 0.08, nmos.strip_x(3) + 0.08, 10.8, 0.2)

    # route XB below X across the gate zone and let XB climb beside the output PMOS
    xb_y, x_y = 10.8, 11.3
    block.vwire("metal1", xb_pad[0], xb_y, xb_pad[1], 0.16)
    for x in (xb_pad[0], xm7.strip_x(1), xm7.strip_x(3), xm7.strip_x(5)):
        block.via1(x, xb_y)
    block.via1(out_links[1], pads, 0)
    block.path("metal2", [(xb_pad[0], xb_y), (out_links[1], xb_y), (out_links[1], 19.37)])
    block.vwire("metal1", x_pad[0], x_y, x_pad[1], 0.16)
    for x in (xm8.strip_x(1), xm8.strip_x(3), xm8.strip_x(5), x_pad[0], out_links[0]):
        block.via1(x, x_y)
    block.hwire("metal2", xm8.strip_x(1), out_links[0], x_y)
    block.label("X", 12.0, x_y, "metal2")
    block.label("XB", 12.0, xb_y, "metal2")

    # take Y down to the OFF gate's Y input
    yb_x, y_drain = xm30.strip_x(1), xm28.strip_x(1)
    block.via1(y_drain, 11.6)
    block.path("metal2", [(y_x, n_pads), (y_x, 11.6), (y_drain, 11.6)])
    block.label("Y", y_x, 6.3, "metal2")

    # join HX and HXB over the assists
    # The VDDH sources between the teeth of each comb hop it on Metal2.
    for source, series in ((xm15, xm16), (xm13, xm14)):
        strap(source, (1, 3), source.active[3] - 0.1, comb_y + 0.1)
        strap(series, (0, 2, 4, 6), series.active[3] - 0.1, comb_y + 0.1)
        block.hwire("metal1", source.strip_x(1) - 0.08, series.strip_x(6) + 0.08, comb_y)
        strap(source, (0,), source.active[3] - 0.1, vddh_y)
        for index in (2, 4):
            x = source.strip_x(index)
            block.via1(x, 13.9)
            block.via1(x, vddh_y)
            block.vwire("metal2", x, 13.9, vddh_y, 0.29)
    for device in (xm30, xm28):
        strap(device, (0, 2), device.active[3] - 0.1, vddh_y)

    # draw the VDDH rail, its well and the implant of both PMOS rows
    block.rect("metal1", 0, 15.2, width, 15.8)
    block.tap(0.81, 15.3, width - 0.81, 15.7, "n")
    block.rect("nwell", 0, 11.48, width, 19.12)
    block.rect("psd", 0.63, 11.7, width - 0.63, 15.0)
    block.rect("psd", 0.75, 15.8, width - 0.4, 18.9)
    block.label("VDDH", width - 0.6, vddh_y)

    # place the default pull-up above the rail, drain under the XB climb
    xm26 = block.mos("pmosHV", out_links[1] - 20.53, 16.2, 0.3, 20)
    strap(xm26, (0,), vddh_y, 16.4)
    block.via1(xm26.strip_x(1), 16.35, 0.17)
    vdd_gate = gate_at(xm26, 1.8, 16.72)
    block.via1(*vdd_gate, reach=0)
    block.hwire("metal2", 0.8, vdd_gate[0], vdd_gate[1], 0.29)

    # place the upper rows: delays of X and XB, the weak X inverter, the keeper and the YB sense
    xm17 = block.mos("pmosHV", 2.2, row2_p, 0.5, 0.5)
    xm18 = block.mos("nmosHV", 2.2, row2_n, 1, 0.6)
    xm19 = block.mos("pmosHV", 4.02, row2_p, 0.5, 0.5)
    xm20 = block.mos("nmosHV", 4.02, row2_n, 1, 0.6)
    xm12 = block.mos("pmosHV", 5.6, row2_p, 0.3, 1)
    xm25 = block.mos("nmosHV", 5.6, row2_n, 0.3, 4)
    xm11 = block.mos("pmosHV", 7.6, row2_p, 0.3, 1)
    xm21 = block.mos("pmosHV", 10.6, row2_p, 0.5, 0.5)
    xm22 = block.mos("nmosHV", 10.6, row2_n, 1, 0.6)
    xm23 = block.mos("pmosHV", 13.96, row2_p, 0.5, 0.5)
    xm24 = block.mos("nmosHV", 13.96, row2_n, 1, 0.6)
    xm35 = block.mos("pmosHV", 15.6, row2_p, 0.3, 1)
    xm34 = block.mos("nmosHV", 15.6, row2_n, 0.3, 1)
    xm32 = block.mos("pmosHV", 17.6, row2_p, 1.2, 0.5)
    xm33 = block.mos("nmosHV", 17.6, row2_n, 0.5, 0.6)
    xm36 = block.mos("pmosHV", 19.2, row2_p, 3, 0.5, ng=4)
    xm37 = block.mos("nmosHV", 19.2, row2_n, 0.6, 0.6)

    # tie sources to VDDH below and VSS above
    for device, indices in ((xm17, (0,)), (xm19, (0,)), (xm12, (1,)), (xm11, (0,)), (xm21, (0,)),
                            (xm23, (0,)), (xm32, (0,)), (xm36, (0, 2, 4))):
        strap(device, indices, vddh_y, row2_p + 0.1)
    block.rect("metal1", xm19.strip_x(0) - 0.08, vddh_y, xm26.strip_x(0), xm26.active[3])
    for device, indices in ((xm18, (0,)), (xm20, (0,)), (xm25, (1,)), (xm22, (0,)), (xm24, (0,)),
                            (xm33, (0,)), (xm37, (0,))):
        strap(device, indices, device.active[3] - 0.1, vss_high + 0.3)

    # contact the gates on two lines across the gate zone
    xi_gate = column(xm17, xm18, xm17.strip_x(0), p_line, n_line)
    xd_gate = column(xm19, xm20, xm19.strip_x(0), p_line, n_line)
    x_inv_gate = column(xm12, xm25, xm12.fingers[0][0] + 0.5, p_line, n_line)
    keeper_gate = gate_at(xm11, xm11.fingers[0][0] + 0.5, p_line)
    xbi_gate = column(xm21, xm22, xm21.strip_x(0), p_line, n_line)
    xbd_gate = column(xm23, xm24, xm23.strip_x(0), p_line, n_line)
    ybs_gate = column(xm32, xm33, xm32.strip_x(0), p_line, n_line)
    ybhi_gate = column(xm36, xm37, xm36.strip_x(0), p_line, n_line)

    # tie the pass gate's PMOS gate up to VSS and its NMOS gate down to VDDH, on Metal1 under the XB row
    pass_p = gate_at(xm35, xm35.fingers[0][0] + 0.25, p_line)
    pass_n = gate_at(xm34, xm34.fingers[0][0] + 0.75, n_line)
    block.vwire("metal1", pass_p[0], p_line, vss_high + 0.1, 0.16)
    block.vwire("metal1", pass_n[0], vddh_y, n_line, 0.16)

    # join the drains across the gate zone: XI, XD, X, XBI, XBD, YBN, YBHI
    middle = (p_line + n_line) / 2
    xi = drains(xm17, xm18, [(1, 1)], middle)
    block.hwire("metal1", max(xi) - 0.08, xd_gate + 0.08, middle, 0.16)
    drains(xm19, xm20, [(1, 1)], middle)
    block.vwire("metal1", xm12.strip_x(0), xm12.active[3] - 0.1, xm25.active[1] + 0.1, 0.16)
    strap(xm11, (1,), xm11.active[3] - 0.1, 19.45)
    xbi = drains(xm21, xm22, [(1, 1)], middle)
    block.hwire("metal1", max(xbi) - 0.08, xbd_gate + 0.08, middle, 0.16)
    drains(xm23, xm24, [(1, 1)], middle)
    ybn = drains(xm32, xm33, [(1, 1)], middle)
    block.hwire("metal1", max(ybn) - 0.08, ybhi_gate + 0.08, middle, 0.16)
    drains(xm36, xm37, [(1, 1), (3, 1)], middle)

    # join YB and YBS across the pass gate's two devices, and YBS to the sense gates
    for index in (0, 1):
        block.vwire("metal1", xm35.strip_x(index), xm35.active[3] - 0.1, xm34.active[1] + 0.1, 0.16)
    block.hwire("metal1", xm35.strip_x(1) - 0.08, ybs_gate + 0.08, middle, 0.16)

    # take XD and XBD down to the assist gates
    for device, pad in ((xm19, xd_pad), (xm23, xbd_pad)):
        block.via1(device.strip_x(1), 17.45)
        block.vwire("metal2", device.strip_x(1), pad[1], 17.45, 0.29)
        block.via1(*pad, reach=0)

    # bring X up to its loads on the lower line and XB on the line above it
    x_rise = xm8.strip_x(1)
    block.via1(xi_gate, p_line, 0)
    block.via1(xm12.strip_x(0), p_line)
    block.via1(keeper_gate[0], p_line, 0)
    block.path("metal2", [(x_rise, x_y), (x_rise, p_line), (keeper_gate[0], p_line)])
    block.hwire("metal2", xi_gate, x_rise, p_line)
    xb_row = 19.37
    for x in (x_inv_gate, xm11.strip_x(1), xbi_gate):
        block.via1(x, xb_row)
    block.path("metal2", [(x_inv_gate, xb_row), (out_links[1], xb_row)])

    # take YB up to the pass gate
    yb_riser = yb_x
    block.via1(yb_x, 11.6)
    block.path("metal2", [(yb_x, 11.6), (yb_x, 17.1), (xm35.strip_x(0), 17.1), (xm35.strip_x(0), 17.4)], 0.29)
    block.via1(xm35.strip_x(0), 17.4)
    block.label("YB", yb_riser, 16.5, "metal2")

    # run YBHI down the right edge to the OFF gate
    block.via1(xm37.strip_x(1), 20.5)
    block.path("metal2", [(xm37.strip_x(1), 20.5), (28.1, 20.5), (28.1, ap_y), (ybhi_x, ap_y)])

    # draw the top VSS rail and join the two VSS rails at the left edge
    block.rect("metal1", 0, vss_high, width, vss_high + 0.6)
    block.tap(0.5, vss_high + 0.22, width - 0.5, vss_high + 0.52)
    for y in (vss_low + 0.3, vss_high + 0.3):
        block.via1(0.3, y)
    block.vwire("metal2", 0.3, vss_low + 0.3, vss_high + 0.3, 0.29)
    block.label("VSS", 1.5, vss_high + 0.3)

    # place the kick capacitors under the pull-down row, bottom plates on AN and AP
    # Their four via stacks are the cell's only Metal3 and Metal4 shapes, kept small for the
    # pixel's straps. The top plates reach the gate contacts on TopMetal1.
    block.place("cmim", 0.8, 1.0, w="11.4u", l="5.6u")
    block.place("cmim", 13.8, 1.0, w="11.4u", l="5.6u")
    block.place("via_stack", 12.5, an_y, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    block.place("via_stack", 13.5, ap_y, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for pad in (gx, gxb):
        block.via1(*pad, reach=0)
        block.place("via_stack", *pad, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    block.rect("topmetal1", 6.8, 5.0, gx[0] + 0.82, 9.01)
    block.rect("topmetal1", gxb[0] - 0.82, 5.0, 17.04, 9.01)

    block.write()


if __name__ == "__main__":
    lshift()
