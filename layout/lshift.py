# lshift layout

from kit import Abutted, Block


def lshift():
    block = Block("lshift")
    width = 24.4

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
    p_bottom, n_bottom, vss_low = 1.0, 5.15, 6.9
    p_pads, n_pads = 2.81, 4.84
    pull_bottom, upper_p = 8.2, 11.8
    comb_y, vddh_y = 14.58, 15.2
    row2_p, row2_n, vss_high = 16.75, 19.74, 21.2
    p_line, n_line = 18.31, 19.43

    # draw the VDD rail and the middle VSS rail
    block.rect("metal1", 0, 0, width, 0.6)
    block.tap(0.3, 0.24, 14.8, 0.54, "n")
    block.rect("metal1", 0, vss_low, width, vss_low + 0.6)
    block.tap(0.3, vss_low + 0.2, width - 0.3, vss_low + 0.5)
    block.label("VDD", 3.0, 0.3)

    # place the input buffer: A to AB, AB to AP, AP to AN
    xm1 = block.mos("pmos", 1.2, p_bottom, 2.6, 0.13, ng=2)
    xm2 = block.mos("nmos", 1.2, n_bottom, 1.1, 0.13)
    xm3 = block.mos("pmos", 2.9, p_bottom, 4.3, 0.13, ng=4)
    xm4 = block.mos("nmos", 2.9, n_bottom, 4.6, 0.13, ng=4)
    xm5 = block.mos("pmos", 5.5, p_bottom, 5.4, 0.13, ng=4)
    xm6 = block.mos("nmos", 5.5, n_bottom, 6.2, 0.13, ng=4)

    # place the OFF gate, the YLO pull-down and the CLEARN gate
    xm46 = block.mos("pmos", 8.4, p_bottom, 2, 0.13, ng=2)
    xm48 = block.mos("nmos", 8.4, n_bottom, 0.5, 0.13)
    xm45 = block.mos("pmos", 10.1, p_bottom, 2, 0.13, ng=2)
    xm47 = block.mos("nmos", 10.1, n_bottom, 0.5, 0.13)
    xm40 = block.mos("nmos", 11.8, n_bottom, 1, 0.13)
    xm41 = block.mos("pmos", 13.5, p_bottom, 2, 0.13, ng=2)
    xm43 = block.mos("nmos", 13.5, n_bottom, 1.3, 0.13, ng=2)

    # place the thick-oxide YBHI and Y inputs of the OFF gate
    xm42 = block.mos("pmosHV", 15.75, p_bottom, 0.3, 0.4)
    xm44 = block.mos("nmosHV", 15.75, n_bottom, 1.5, 0.45, ng=2)
    xm38 = block.mos("pmosHV", 18.0, p_bottom, 6, 0.4, ng=4)
    xm39 = block.mos("nmosHV", 18.0, n_bottom, 1.5, 0.45, ng=2)

    # draw the VDD well, the PMOS implant and the thick oxide of the OFF inputs
    block.rect("nwell", 0, 0, 22.04, 3.12)
    block.rect("psd", 1.02, 0.7, 14.99, 2.65)
    block.rect("psd", 15.35, 0.6, 21.82, 2.9)
    block.rect("tgo", 15.1, 0.38, 22.04, 6.42)

    # tie sources to the rails
    for device in (xm1, xm45, xm41):
        strap(device, (0, 2), 0.3, p_bottom + 0.1)
    for device in (xm3, xm5, xm38):
        strap(device, (0, 2, 4), 0.3, p_bottom + 0.1)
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
    y_x = column(xm38, xm39, xm38.strip_x(4), p_pads, n_pads)
    xm40_gate = gate_at(xm40, 11.6, n_pads)

    # join the drains across the gate zone
    drains(xm1, xm2, [(1, 1)], 3.8)
    drains(xm3, xm4, [(1, 1), (3, 3)], 3.25)
    drains(xm5, xm6, [(1, 1), (3, len(xm6.strips) - 2)], 4.4)
    drains(xm46, xm48, [(1, 1)], 3.8)
    drains(xm41, xm43, [(1, 1)], 3.8)
    drains(xm38, xm39, [(1, 1), (3, 1)], 4.4)

    # carry AB and AP to the next stage's gate
    block.hwire("metal1", xm1.strip_x(1) - 0.08, ab_x + 0.08, 3.8, 0.16)
    block.hwire("metal1", xm3.strip_x(3) - 0.08, ap_x + 0.08, 3.25, 0.16)

    # join NP between the OFF PMOS, OFF between the OFF NMOS and NS between the CLEARN NMOS
    for x in (xm46.strip_x(0), xm46.strip_x(2), xm45.strip_x(1)):
        block.via1(x, 1.3)
    block.hwire("metal2", xm46.strip_x(0), xm45.strip_x(1), 1.3, 0.29)
    block.vwire("metal1", xm47.strip_x(0), xm47.active[3] - 0.1, 6.1, 0.16)
    block.vwire("metal1", xm48.strip_x(1), xm48.active[3] - 0.1, 6.1, 0.16)
    block.hwire("metal1", xm48.strip_x(1) - 0.08, xm47.strip_x(0) + 0.08, 6.1, 0.2)
    strap(xm43, (0, 2), xm43.active[3] - 0.1, 6.2)
    block.hwire("metal1", xm43.strip_x(0) - 0.08, xm43.strip_x(2) + 0.08, 6.1, 0.2)
    block.vwire("metal1", xm44.strip_x(1), xm44.active[3] - 0.1, 6.2, 0.16)
    block.via1(xm43.strip_x(2), 6.1)
    block.via1(xm44.strip_x(1), 6.1)
    block.hwire("metal2", xm43.strip_x(2), xm44.strip_x(1), 6.1, 0.29)

    # bring A in from the bottom edge and give OFF a pad of its own
    block.via1(a_x, p_pads, 0)
    block.vwire("metal2", a_x, 0.3, p_pads, 0.29)
    block.label("A", a_x, 0.3, "metal2")
    off_x = (xm48.strip_x(1) + xm47.strip_x(0)) / 2
    block.via1(off_x, 6.1)
    block.rect("metal2", off_x - 0.145, 5.85, off_x + 0.145, 6.35)
    block.label("OFF", off_x, 6.1, "metal2")

    # route AP, AN, CLEARN, YLO, YBHI and Y across the gate zone
    ap_y, an_y, clearn_y, ylo_y = 3.95, 4.45, 3.45, 2.95
    ap_drain, an_drain = xm3.strip_x(3), xm5.strip_x(2)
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
    xm8 = block.mos("nmosHV", 4.43, pull_bottom, 12, 0.45, ng=6)
    xm7 = block.mos("nmosHV", 13.44, pull_bottom, 12, 0.45, ng=6)
    xm10 = block.mos("nmosHV", 10.0, 9.3, 0.3, 1)
    xm9 = block.mos("nmosHV", 11.38, 9.3, 0.3, 1)
    xm31 = block.mos("nmosHV", 19.05, pull_bottom, 4.6, 0.45, ng=2)
    xm29 = block.mos("nmosHV", 21.26, pull_bottom, 4.6, 0.45, ng=2)
    block.rect("tgo", 0, 7.68, width, 21.99)
    for device in (xm31, xm29):
        strap(device, (0, 2), vss_low + 0.3, pull_bottom + 0.1)

    # bring AP and AN up to the sources of the pull-downs
    for device, start, y in ((xm8, ap_drain, ap_y), (xm7, 13.1, an_y)):
        for index in (0, 2, 4, 6):
            block.via1(device.strip_x(index), 8.6)
    block.path("metal2", [(ap_drain, ap_y), (ap_drain, 8.6), (xm8.strip_x(6), 8.6)])
    block.path("metal2", [(an_drain, an_y), (13.1, an_y), (13.1, 8.6), (xm7.strip_x(6), 8.6)])

    # contact the pull-down gates below the row, the restores' gates above theirs
    gx = gate_at(xm8, 9.2, 7.89)
    gxb = gate_at(xm7, 14.0, 7.89)
    vddh_gate = gate_at([xm10, xm9], xm10.strip_x(1), 9.91)
    block.vwire("metal1", xm10.strip_x(0), gx[1], 9.4, 0.16)
    block.hwire("metal1", gx[0], xm10.strip_x(0) + 0.08, gx[1])
    block.vwire("metal1", xm9.strip_x(1), gxb[1], 9.4, 0.16)
    block.hwire("metal1", xm9.strip_x(1) - 0.08, gxb[0], gxb[1])
    block.label("GX", gx[0] + 0.5, gx[1])
    block.label("GXB", gxb[0] - 0.5, gxb[1])

    # feed the restores: VDD from the left edge to their shared source, VDDH down from XM13
    block.via1(0.8, 0.3)
    block.vwire("metal2", 0.8, 0.3, 16.42, 0.29)
    vdd_source = xm10.strip_x(1)
    block.rect("metal1", vdd_source - 0.18, 9.305, vdd_source + 0.18, 9.595)
    block.via1(vdd_source, 9.45)
    block.hwire("metal2", 0.8, vdd_source, 9.45)
    block.vwire("metal1", vddh_gate[0], vddh_gate[1], upper_p + 0.1, 0.16)

    # place the assist PMOS over their pull-downs and the output PMOS over their NMOS
    xm15 = block.mos("pmosHV", 0.81, upper_p, 10, 0.4, ng=4)
    xm16 = block.mos("pmosHV", 4.58, upper_p, 12, 0.4, ng=6)
    xm13 = block.mos("pmosHV", 9.82, upper_p, 10, 0.4, ng=4)
    xm14 = block.mos("pmosHV", 13.59, upper_p, 12, 0.4, ng=6)
    xm30 = block.mos("pmosHV", 19.1, upper_p, 4, 0.4, ng=2)
    xm28 = block.mos("pmosHV", 21.31, upper_p, 4, 0.4, ng=2)

    # join X and XB from the pull-down drains to the assist drains
    for lower, upper in ((xm8, xm16), (xm7, xm14)):
        for index in (1, 3, 5):
            x0, x1 = sorted((lower.strip_x(index), upper.strip_x(index)))
            block.rect("metal1", x0 - 0.08, pull_bottom + 1.9, x1 + 0.08, upper_p + 0.1)

    # contact the assist and output gates on one line below the PMOS
    pads = upper_p - 0.31
    xb_pad = gate_at(xm15, 3.3, pads)
    xd_pad = gate_at(xm16, xm16.strip_x(0), pads)
    x_pad = gate_at(xm13, 10.4, pads)
    xbd_pad = gate_at(xm14, xm14.strip_x(0), pads)
    out_links = []
    for nmos, pmos in ((xm31, xm30), (xm29, xm28)):
        out_links.append(column(pmos, nmos, pmos.strip_x(0), pads, 10.81))
        block.vwire("metal1", pmos.strip_x(1), nmos.active[3] - 0.1, upper_p + 0.1, 0.16)

    # route XB below X across the gate zone and let XB climb beside the output PMOS
    xb_y, x_y = 10.5, 11.0
    block.vwire("metal1", xb_pad[0], xb_y, xb_pad[1], 0.16)
    for x in (xb_pad[0], xm7.strip_x(1), xm7.strip_x(3), xm7.strip_x(5)):
        block.via1(x, xb_y)
    block.via1(out_links[1], pads, 0)
    block.path("metal2", [(xb_pad[0], xb_y), (out_links[1], xb_y), (out_links[1], 18.87)])
    block.vwire("metal1", x_pad[0], x_y, x_pad[1], 0.16)
    for x in (xm8.strip_x(1), xm8.strip_x(3), xm8.strip_x(5), x_pad[0], out_links[0]):
        block.via1(x, x_y)
    block.hwire("metal2", xm8.strip_x(1), out_links[0], x_y)
    block.label("X", 12.0, x_y, "metal2")
    block.label("XB", 12.0, xb_y, "metal2")

    # take Y down to the OFF gate's Y input
    yb_x, y_drain = xm30.strip_x(1), xm28.strip_x(1)
    block.via1(y_drain, x_y)
    block.path("metal2", [(y_x, n_pads), (y_drain, n_pads), (y_drain, x_y)])
    block.label("Y", y_drain, 6.0, "metal2")

    # join HX and HXB over the assists
    # The VDDH sources between the teeth of each comb hop it on Metal2.
    for source, series in ((xm15, xm16), (xm13, xm14)):
        strap(source, (1, 3), source.active[3] - 0.1, comb_y + 0.1)
        strap(series, (0, 2, 4, 6), series.active[3] - 0.1, comb_y + 0.1)
        block.hwire("metal1", source.strip_x(1) - 0.08, series.strip_x(6) + 0.08, comb_y)
        strap(source, (0,), source.active[3] - 0.1, vddh_y)
        for index in (2, 4):
            x = source.strip_x(index)
            block.via1(x, 14.05)
            block.via1(x, vddh_y)
            block.vwire("metal2", x, 14.05, vddh_y, 0.29)
    for device in (xm30, xm28):
        strap(device, (0, 2), device.active[3] - 0.1, vddh_y)

    # draw the VDDH rail, its well and the implant of both PMOS rows
    block.rect("metal1", 0, 14.9, width, 15.5)
    block.tap(0.81, 15.0, 23.17, 15.4, "n")
    block.rect("nwell", 0, 11.18, width, 18.62)
    block.rect("psd", 0.63, 11.4, 23.35, 14.7)
    block.rect("psd", 0.75, 15.5, 23.94, 18.4)
    block.label("VDDH", 23.8, vddh_y)

    # place the default pull-up above the rail, drain under the XB climb
    xm26 = block.mos("pmosHV", out_links[1] - 20.53, 15.9, 0.3, 20)
    strap(xm26, (0,), vddh_y, 16.1)
    block.via1(xm26.strip_x(1), 16.05, 0.17)
    vdd_gate = gate_at(xm26, 1.8, 16.42)
    block.via1(*vdd_gate, reach=0)
    block.hwire("metal2", 0.8, vdd_gate[0], vdd_gate[1], 0.29)

    # place the upper rows: delays of X and XB, the weak X inverter, the keeper and the YB sense
    xm17 = block.mos("pmosHV", 2.2, row2_p, 0.4, 0.4)
    xm18 = block.mos("nmosHV", 2.2, row2_n, 0.8, 0.45)
    xm19 = block.mos("pmosHV", 3.73, row2_p, 0.4, 0.4)
    xm20 = block.mos("nmosHV", 3.73, row2_n, 0.8, 0.45)
    xm12 = block.mos("pmosHV", 5.26, row2_p, 0.3, 1)
    xm25 = block.mos("nmosHV", 5.26, row2_n, 0.3, 4)
    xm11 = block.mos("pmosHV", 7.3, row2_p, 0.3, 1)
    xm21 = block.mos("pmosHV", 10.34, row2_p, 0.4, 0.4)
    xm22 = block.mos("nmosHV", 10.34, row2_n, 0.8, 0.45)
    xm23 = block.mos("pmosHV", 12.81, row2_p, 0.4, 0.4)
    xm24 = block.mos("nmosHV", 12.81, row2_n, 0.8, 0.45)
    xm34 = block.mos("nmosHV", 14.34, row2_n, 1.2, 0.45)
    xm33 = block.mos("nmosHV", 15.87, row2_n, 2.5, 0.45, ng=2)
    xm32 = block.mos("pmosHV", xm33.strip_x(1) - 0.93, row2_p, 1, 0.4)
    xm35 = block.mos("nmosHV", 18.23, row2_n, 4, 0.45, ng=4)
    xm36 = block.mos("pmosHV", 21.9, row2_p, 2.5, 0.4, ng=2)
    xm37 = block.mos("nmosHV", 22.25, row2_n, 0.5, 0.45)

    # tie sources to VDDH below and VSS above, and XM35's drains to VDDH as well
    for device, indices in ((xm17, (0,)), (xm19, (0,)), (xm12, (1,)), (xm11, (0,)), (xm21, (0,)),
                            (xm23, (0,)), (xm32, (0,)), (xm36, (0, 2))):
        strap(device, indices, vddh_y, row2_p + 0.1)
    strap(xm35, (1, 3), vddh_y, row2_n + 0.1)
    for device, indices in ((xm18, (0,)), (xm20, (0,)), (xm25, (1,)), (xm22, (0,)), (xm24, (0,)),
                            (xm34, (0,)), (xm37, (0,))):
        strap(device, indices, device.active[3] - 0.1, vss_high + 0.3)

    # contact the gates on two lines across the gate zone
    xi_gate = column(xm17, xm18, xm17.strip_x(0), p_line, n_line)
    xd_gate = column(xm19, xm20, xm19.strip_x(0), p_line, n_line)
    x_inv_gate = column(xm12, xm25, xm12.fingers[0][0] + 0.5, p_line, n_line)
    keeper_gate = gate_at(xm11, xm11.fingers[0][0] + 0.5, p_line)
    xbi_gate = column(xm21, xm22, xm21.strip_x(0), p_line, n_line)
    xbd_gate = column(xm23, xm24, xm23.strip_x(0), p_line, n_line)
    yb_gate = gate_at(xm32, xm32.strip_x(0), p_line)
    gate_at([xm34, xm33], yb_gate[0], n_line)
    block.vwire("metal1", yb_gate[0], p_line, n_line, 0.16)
    ybn_gate = gate_at(xm35, xm35.strip_x(2), n_line)
    ybhi_gate = column(xm36, xm37, xm36.strip_x(0), p_line, n_line)

    # join the drains across the gate zone: XI, XD, X, XBI, XBD, YBN, YBHI
    middle = (p_line + n_line) / 2
    xi = drains(xm17, xm18, [(1, 1)], middle)
    block.hwire("metal1", max(xi) - 0.08, xd_gate + 0.08, middle, 0.16)
    drains(xm19, xm20, [(1, 1)], middle)
    block.vwire("metal1", xm12.strip_x(0), xm12.active[3] - 0.1, xm25.active[1] + 0.1, 0.16)
    strap(xm11, (1,), xm11.active[3] - 0.1, 18.95)
    xbi = drains(xm21, xm22, [(1, 1)], middle)
    block.hwire("metal1", max(xbi) - 0.08, xbd_gate + 0.08, middle, 0.16)
    drains(xm23, xm24, [(1, 1)], middle)
    block.vwire("metal1", xm32.strip_x(1), xm32.active[3] - 0.1, xm33.active[1] + 0.1, 0.16)
    drains(xm36, xm37, [(1, 1)], middle)

    # take XD and XBD down to the assist gates
    for device, pad in ((xm19, xd_pad), (xm23, xbd_pad)):
        block.via1(device.strip_x(1), 16.95)
        block.vwire("metal2", device.strip_x(1), pad[1], 16.95, 0.29)
        block.via1(*pad, reach=0)

    # bring X up to its loads on the lower line and XB on the line above it
    x_rise = xm8.strip_x(1)
    block.via1(xi_gate, p_line, 0)
    block.via1(xm12.strip_x(0), p_line)
    block.via1(keeper_gate[0], p_line, 0)
    block.path("metal2", [(x_rise, x_y), (x_rise, p_line), (keeper_gate[0], p_line)])
    block.hwire("metal2", xi_gate, x_rise, p_line)
    xb_row = 18.87
    for x in (x_inv_gate, xm11.strip_x(1), xbi_gate):
        block.via1(x, xb_row)
    block.path("metal2", [(x_inv_gate, xb_row), (out_links[1], xb_row)])

    # take YB up to the sense, YBN across to its loads and YBM along under the top rail
    block.via1(yb_x, 11.3)
    block.via1(yb_gate[0], p_line, 0)
    block.path("metal2", [(yb_x, 11.3), (yb_x, p_line), (yb_gate[0], p_line)])
    block.label("YB", yb_x, 16.5, "metal2")
    block.via1(xm32.strip_x(1), n_line)
    block.via1(ybn_gate[0], n_line, 0)
    block.via1(ybhi_gate, n_line, 0)
    block.hwire("metal2", xm32.strip_x(1), ybhi_gate, n_line)
    ybm = [xm34.strip_x(1), xm33.strip_x(0), xm33.strip_x(2), xm35.strip_x(0), xm35.strip_x(2),
           xm35.strip_x(4)]
    for x in ybm:
        block.via1(x, 20.3)
    block.hwire("metal2", ybm[0], ybm[-1], 20.3)

    # run YBHI down the right edge to the OFF gate
    block.via1(xm37.strip_x(1), 20.0)
    block.path("metal2", [(xm37.strip_x(1), 20.0), (24.0, 20.0), (24.0, ap_y), (ybhi_x, ap_y)])

    # draw the top VSS rail and join the two VSS rails at the left edge
    block.rect("metal1", 0, vss_high, width, vss_high + 0.6)
    block.tap(0.5, vss_high + 0.22, width - 0.5, vss_high + 0.52)
    for y in (vss_low + 0.3, vss_high + 0.3):
        block.via1(0.3, y)
    block.vwire("metal2", 0.3, vss_low + 0.3, vss_high + 0.3, 0.29)
    block.label("VSS", 1.5, vss_high + 0.3)

    # place the kick capacitors below the pull-down row, bottom plates on AN and AP
    # Their four via stacks are the cell's only Metal3 and Metal4 shapes, kept small for the
    # pixel's straps. The top plates reach the gate contacts on TopMetal1.
    block.place("cmim", 3.6, 1.2, w="4.5u", l="4.5u")
    block.place("cmim", 10.2, 1.2, w="4.5u", l="4.5u")
    block.vwire("metal2", an_drain, an_y, 5.85, 0.29)
    block.place("via_stack", an_drain, 5.85, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    block.vwire("metal2", 10.0, 2.0, ap_y, 0.29)
    block.place("via_stack", 10.0, 2.0, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for pad in (gx, gxb):
        block.via1(*pad, reach=0)
        block.place("via_stack", *pad, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    block.rect("topmetal1", 6.1, 4.9, 7.74, 8.71)
    block.rect("topmetal1", 6.1, 7.07, gx[0] + 0.82, 8.71)
    block.rect("topmetal1", 12.7, 4.9, 14.34, 8.71)
    block.rect("topmetal1", 12.7, 7.07, gxb[0] + 0.82, 8.71)

    block.write()


if __name__ == "__main__":
    lshift()
