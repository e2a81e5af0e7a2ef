# seq layout

from kit import Block

PITCH = 0.51
X0 = 0.35

# pieces of shared diffusion: first strip slot, width, strips and gates in turn (_p, _n: stack nodes)
PMOS_A = [
    (6, 0.84, "VDD ZQ QD"),
    (8, 1.2, "VDD QI F_p FB F"),
    (11, 0.6, "VDD QD ARM FB VDD"),
    (14, 1.2, "VDD FSET FB_p F FB"),
    (17, 3.6, "FSET_p1 QD FSET_p2 ROFF FSET_p1"),
    (20, 3.6, "FSET DET FSET_p2"),
    (22, 3.6, "FSET_p1 QI VDD"),
    (24, 0.6, "VDD QOFF FB"),
]
NMOS_A = [
    (2, 0.84, "VSS QI ZQ"),
    (6, 0.42, "VSS ZQ QD"),
    (8, 0.42, "VSS QI F FB VSS"),
    (11, 0.6, "ARM QD ARM_n1 FB VSS"),
    (14, 0.6, "FB_n FSET FB F FB_n"),
    (17, 0.6, "VSS QD FSET_n1 ROFF FSET"),
    (20, 0.42, "VSS DET FSET"),
    (22, 0.42, "FSET QI VSS"),
    (24, 0.6, "VSS QOFF FB_n QOFF VSS"),
]
PMOS_B = [
    (0, 0.84, "VDD TEND TENDB"),
    (2, 0.84, "VDD GATE GATEB"),
    (4, 0.6, "VDD DET SETB GATEB VDD"),
    (7, 1.2, "SETB ARM SETB_p RLATE VDD"),
    (10, 0.6, "VDD TENDB SETB"),
    (12, 1.68, "VDD SETB H"),
    (14, 1.2, "H HB VDD"),
    (16, 0.42, "VDD H HB"),
    (18, 0.84, "HB CLEARB VDD"),
    (20, 1.2, "VDD TEND CLEARB_p GATE CLEARB"),
    (24, 0.84, "VDD H HN"),
    (26, 1.68, "VDD HN OUT"),
    (30, 1.2, "START HN VDD"),
    (32, 1.68, "VDD H QIB_p GATE QIB"),
    (35, 0.84, "VDD QIB QI"),
    (37, 0.84, "VDD ROFF ROFFB"),
    (39, 1.68, "Q ROFFB Q_p QIB VDD"),
    (42, 0.6, "VDD QOFF RB FB VDD QIB RB QD VDD"),
    (47, 3.0, "R RB R_p1 FSET R_p2 RLATE VDD"),
]
NMOS_B = [
    (0, 0.42, "VSS TEND TENDB"),
    (2, 0.42, "VSS GATE GATEB"),
    (4, 1.2, "SETB DET SETB_n1 GATEB SETB_n2"),
    (7, 1.2, "SETB_n2 ARM SETB_n3 RLATE SETB_n2"),
    (10, 1.2, "VSS TENDB SETB_n3"),
    (12, 1.2, "H SETB H_n1 HB VSS"),
    (16, 0.42, "HB H HB_n1 CLEARB VSS"),
    (20, 0.84, "VSS TEND CLEARB"),
    (22, 0.42, "CLEARB GATE VSS"),
    (24, 0.84, "VSS H HN"),
    (26, 0.84, "VSS HN OUT GATE VSS"),
    (30, 0.6, "START HN VSS"),
    (32, 0.6, "VSS H QIB GATE VSS"),
    (35, 0.42, "VSS QIB QI"),
    (37, 0.42, "VSS ROFF ROFFB"),
    (39, 0.6, "VSS ROFFB Q QIB VSS"),
    (42, 0.84, "VSS QOFF RB_n3 FB RB_n2 QIB RB_n1 QD RB"),
    (47, 0.6, "R RB VSS FSET R RLATE VSS"),
]

# track of each net, counted from the NMOS side of its channel
TRACK_A = {
    "FB_n": 0,
    "DET": 1, "QOFF": 1,
    "QI": 2,
    "ZQ": 3, "F": 3, "ROFF": 3,
    "QD": 4,
    "FB": 5,
    "ARM": 6, "FSET": 6,
}
TRACK_B = {
    "DET": 0, "RLATE": 0,
    "TEND": 1, "FB": 1, "R": 1,
    "TENDB": 2, "H": 2, "ROFF": 2, "Q": 2, "QOFF": 2, "FSET": 2,
    "GATE": 3, "QI": 3, "ROFFB": 3, "RB": 3,
    "GATEB": 4, "ARM": 4, "HB": 4, "HN": 4, "QD": 4,
    "SETB": 5, "CLEARB": 5, "QIB": 5,
}

# Metal2 columns: nets that climb from channel A to channel B, ports at the bottom and top edges, VSS strap
CROSSINGS = {"FB": 23, "QD": 32, "ARM": 12, "DET": 0, "FSET": 44, "ROFF": 35, "QI": 36, "QOFF": 41}
PORTS_BOTTOM = {"DET": 2, "ROFF": 23}
PORTS_TOP = {"RLATE": 14, "GATE": 18, "R": 47, "TEND": 2, "QOFF": 42, "Q": 39, "OUT": 27, "START": 30}
STRAP = 24


# rows, from the bottom: VSS rail, NMOS A, tracks A, PMOS A, VDD rail, PMOS B, tracks B, NMOS B, VSS rail
TRACK_PITCH = 0.5
N_A = 1.75
TRACKS_A = [N_A + 0.5 + TRACK_PITCH * t for t in range(max(TRACK_A.values()) + 1)]
P_A = TRACKS_A[-1] + 0.5
VDD_RAIL = (P_A + 4.1, P_A + 4.7)
P_B = VDD_RAIL[1] + 3.5
N_B = P_B + 0.5 + TRACK_PITCH * max(TRACK_B.values()) + 0.5
TRACKS_B = [N_B - 0.5 - TRACK_PITCH * t for t in range(max(TRACK_B.values()) + 1)]
TOP_RAIL = (N_B + 1.55, N_B + 2.15)
HEIGHT = TOP_RAIL[1]
END = max(slot + len(tokens.split()) // 2 for slot, _, tokens in PMOS_A + NMOS_A + PMOS_B + NMOS_B)
WIDTH = round(X0 + PITCH * END + 0.65, 2)


def slot_x(slot):
    return X0 + 0.15 + PITCH * slot


def row(block, kind, pieces, edge, below):
    """Place pieces against a channel edge; return (x, net, kind, near edge, far edge) of strips and gates."""
    pins = []
    for slot, w, tokens in pieces:
        names = tokens.split()
        y = edge - w if below else edge
        for i in range(len(names) // 2):
            block.mos(kind, X0 + PITCH * (slot + i), y, w, 0.13)
        far = y if below else y + w
        for i, net in enumerate(names):
            pins.append((slot_x(slot + i / 2), net, "gate" if i % 2 else "strip", edge, far))
    return pins


def supplies(block, pins, net, rail_y):
    for x, name, kind, _, far in pins:
        if name == net and kind == "strip":
            block.vwire("metal1", x, far, rail_y, 0.16)


def channel(block, pins, tracks, track_of, labels=()):
    """Take every pin to its net's Metal1 track: drains by Metal2, gates by poly."""
    ends = {}
    for x, net, kind, edge, _ in pins:
        if net not in track_of:
            continue
        y = tracks[track_of[net]]
        ends.setdefault(net, []).append(x)
        inward = 1 if y > edge else -1
        if kind == "strip":
            block.via1(x, edge - inward * 0.145)
            block.vwire("metal2", x, edge - inward * 0.145, y)
            block.via1(x, y, reach=0)
        elif kind == "gate":
            block.rect("gatpoly", x - 0.065, edge, x + 0.065, y)
            block.rect("gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            block.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        else:
            block.via1(x, y, reach=0)
    for net, xs in ends.items():
        y = tracks[track_of[net]]
        left, right = min(xs) - 0.15, max(xs) + 0.15
        if right - left < 0.4:
            left, right = left - 0.05, right + 0.05
        block.hwire("metal1", left, right, y, 0.24)
        if net in labels:
            block.label(net, left + 0.1, y)


def seq():
    block = Block("seq")

    # draw the rails: VSS at both edges with substrate ties, VDD in the middle with well ties
    for y0, y1 in ((0.0, 0.6), TOP_RAIL):
        block.rect("metal1", 0, y0, WIDTH, y1)
        block.tap(0.3, y0 + 0.1, WIDTH - 0.3, y1 - 0.1)
    block.rect("metal1", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    block.tap(0.4, VDD_RAIL[0] + 0.1, WIDTH - 0.4, VDD_RAIL[1] - 0.1, "n")
    block.rect("nwell", 0.04, P_A - 0.31, WIDTH - 0.04, P_B + 0.31)
    for pieces, y0, y1 in ((PMOS_A, P_A - 0.18, P_A + 3.78), (PMOS_B, P_B - 3.18, P_B + 0.18)):
        end = max(slot + len(tokens.split()) // 2 for slot, _, tokens in pieces)
        block.rect("psd", X0 - 0.18, y0, X0 + PITCH * end + 0.48, y1)

    # join the two VSS rails on Metal2 over a slot that is free in every row, and give VDD a Metal2 pad
    strap = slot_x(STRAP)
    block.via1(strap, 0.3)
    block.via1(strap, sum(TOP_RAIL) / 2)
    block.vwire("metal2", strap, 0.3, sum(TOP_RAIL) / 2, 0.29)
    block.label("VSS", strap, 0.3, "metal2")
    vdd = (WIDTH - 0.3, sum(VDD_RAIL) / 2)
    block.via1(*vdd)
    block.rect("metal2", vdd[0] - 0.19, vdd[1] - 0.19, vdd[0] + 0.19, vdd[1] + 0.19)
    block.label("VDD", *vdd, "metal2")

    # place the four rows
    nmos_a = row(block, "nmos", NMOS_A, N_A, below=True)
    pmos_a = row(block, "pmos", PMOS_A, P_A, below=False)
    pmos_b = row(block, "pmos", PMOS_B, P_B, below=True)
    nmos_b = row(block, "nmos", NMOS_B, N_B, below=False)

    # place the long pull-up of ZQ in the corner of PMOS row A, under the capacitor's ZQ stack
    block.mos("pmos", X0, P_A, 0.15, 2)
    zq_x = X0 + 2.59
    pmos_a += [(slot_x(0), "VDD", "strip", P_A, P_A + 0.28), (slot_x(2.5), "QI", "gate", P_A, P_A),
               (zq_x, "ZQ", "strip", P_A, P_A)]

    # tie sources to the rails
    supplies(block, nmos_a, "VSS", 0.6)
    supplies(block, pmos_a, "VDD", VDD_RAIL[0])
    supplies(block, pmos_b, "VDD", VDD_RAIL[1])
    supplies(block, nmos_b, "VSS", TOP_RAIL[0])

    # lengthen the stack node of HB and the drain of the slow pull-up, too short for the Metal1 area
    hb_n1 = next(x for x, net, *_ in nmos_b if net == "HB_n1")
    block.vwire("metal1", hb_n1, N_B + 0.3, N_B + 0.7, 0.16)
    block.rect("metal1", zq_x - 0.145, P_A - 0.05, zq_x + 0.145, P_A + 0.34)

    # bring the ports and the climbing nets to their tracks
    wires_a, wires_b = [], []
    for net, slot in CROSSINGS.items():
        x = slot_x(slot)
        block.vwire("metal2", x, TRACKS_A[TRACK_A[net]], TRACKS_B[TRACK_B[net]])
        wires_a.append((x, net, "wire", 0, 0))
        wires_b.append((x, net, "wire", 0, 0))
    for net, slot in PORTS_BOTTOM.items():
        x = slot_x(slot)
        block.vwire("metal2", x, 0.15, TRACKS_A[TRACK_A[net]])
        block.label(net, x, 0.3, "metal2")
        wires_a.append((x, net, "wire", 0, 0))
    for net, slot in PORTS_TOP.items():
        x = slot_x(slot)
        bottom = TRACKS_B[TRACK_B[net]] if net in TRACK_B else P_B - 0.145
        block.vwire("metal2", x, bottom, HEIGHT - 0.15)
        block.label(net, x, HEIGHT - 0.3, "metal2")
        if net in TRACK_B:
            wires_b.append((x, net, "wire", 0, 0))
    for slot in (PORTS_TOP["OUT"], PORTS_TOP["START"]):
        block.via1(slot_x(slot), P_B - 0.145)
        block.via1(slot_x(slot), N_B + 0.145)

    # route both channels
    channel(block, nmos_a + pmos_a + wires_a, TRACKS_A, TRACK_A, labels=("F", "QI", "QD", "ZQ", "FSET"))
    channel(block, pmos_b + nmos_b + wires_b, TRACKS_B, TRACK_B, labels=("H",))

    # join the split stack nodes on Metal2: FSET_p1 and FSET_p2 above PMOS A, SETB_n2 and SETB_n3 in NMOS B
    for net, y, pins in (("FSET_p1", P_A + 3.15, pmos_a), ("FSET_p2", P_A + 2.55, pmos_a),
                         ("SETB_n3", N_B + 0.5, nmos_b), ("SETB_n2", N_B + 1.0, nmos_b)):
        xs = sorted({x for x, name, kind, _, _ in pins if name == net and kind == "strip"})
        for x in xs:
            block.via1(x, y)
        block.hwire("metal2", xs[0], xs[-1], y)

    # place the Qd capacitor over PMOS A: top plate to ZQ beside the slow pull-up, bottom plate to VSS
    block.place("cmim", 4.6, P_A + 0.95, w="4u", l="4u")
    block.vwire("metal2", zq_x, P_A + 0.15, P_A + 2.15)
    stacks = ((zq_x, P_A + 2.15, "Metal2", "TopMetal1"), (6.0, 0.3, "Metal1", "Metal5"))
    for x, y, bottom, top in stacks:
        block.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
    block.rect("topmetal1", zq_x - 0.82, P_A + 1.33, 5.2, P_A + 2.97)
    block.rect("metal5", 5.65, 0.0, 6.35, P_A + 0.45)

    # pad the single vias of both stacks out to the minimum area, the least Metal3 and Metal4 they allow
    for x, y, bottom, _ in stacks:
        for layer in ("metal2", "metal3", "metal4") if bottom == "Metal1" else ("metal3", "metal4"):
            block.rect(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    block.write()


if __name__ == "__main__":
    seq()
