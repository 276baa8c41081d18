"""Layout of pondwake's core leaf cells on IHP SG13G2: ladder (and later bias).

Run from the project's root:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
Writes build/layout/ladder.gds. Devices are IHP's PCells (library SG13_dev),
wires are plain boxes; units are um.

ladder (cells/ladder.spice): 42 equal rhigh units w=0.5u l=231.5u in one row,
R_H and R_L interleaved H L L H H L L H ... (centroids 20.48 and 20.52 pitches
from the row's first unit), a dummy unit at each end tied to VSS. Each string
is a serpentine: joints between neighbours on Metal1, joints that jump over two
units of the other string on Metal2. Segment nodes drop on Metal3 to one Metal2
track each under the row; the eight trim switches (each in its own n-well,
tapped to its segment end A) sit under the tracks with their gate-current
compensation (ladder_sw): the dummy PMOS 2.5/0.13 on a node sits in the well
of the switch whose A is that node, left of the switch (H0's and VL's, which
are no switch's A, in two lone wells right of the last switch); under the
switches run the dummies' TB lines (Metal1; H0's passes the others on Metal3),
then one row of the eight stacked inverters (code pin to TB: PMOS pair in one
VDD n-well strip with its rail and ntaps, NMOS pair under it), a ptap strip
(VSS) across the cell, and the base PMOS diode. The code pins and VDD leave on
Metal2 at the bottom edge. The cmim caps (VREF 2 x 50x50, VH and VL 36.5x36.5)
lie over the row on one Metal5 bottom plate (VSS); their top plates reach their
tracks on TopMetal1 at the right. A ptap ring (VSS) surrounds the cell.
"""
import os
import klayout.db as db

LY = db.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001

L = {n: (a, b) for n, a, b in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("NWell", 31, 0),
    ("Metal1", 8, 0), ("Metal2", 10, 0), ("Metal3", 30, 0), ("Metal4", 50, 0),
    ("Metal5", 67, 0), ("TopMetal1", 126, 0), ("pSD", 14, 0)]}
PIN = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67, "TopMetal1": 126}


def layer(name):
    return LY.layer(*L[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    """One IHP PCell variant; parameters as strings such as '2u'."""
    c = LY.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if c is None:
        raise SystemExit(f"PCell {name} not found: set KLAYOUT_PATH to the kit's klayout folder")
    return c


def place(cell, child, x, y, rot=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rot, False, x, y)))


def port(cell, metal, name, x1, y1, x2, y2):
    """A port: pin shape and text on the metal's pin layer (datatype 2), label on 25."""
    n = PIN[metal]
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(LY.layer(n, 2)).insert(b)
    cell.shapes(LY.layer(n, 25)).insert(db.DText(name, db.DTrans(b.center().x, b.center().y)))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(cell, x, y, bottom, top, **kw):
    """The kit's via_stack; the middle metals get a pad of the minimum area (M2.d)."""
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=kw.get("n", 1),
                      vn_rows=kw.get("n", 1)), x, y)
    if kw.get("n", 1) == 1 and bottom in METALS:
        upto = METALS.index(top) if top in METALS else len(METALS)
        for m in METALS[METALS.index(bottom) + 1:upto]:
            box(cell, m, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def ring(cell, x1, y1, x2, y2, w=1.0):
    """Substrate ring (VSS) of four abutting ptap1 bars; inner edge x1..x2, y1..y2."""
    def bar(x, y, bw, bl):
        place(cell, pcell("ptap1", w=f"{bw:.3f}u", l=f"{bl:.3f}u"), x, y)
    bar(x1 - w, y1 - w, w, y2 - y1 + 2 * w)       # left, full height
    bar(x2, y1 - w, w, y2 - y1 + 2 * w)           # right
    bar(x1, y1 - w, x2 - x1, w)                   # bottom, between
    bar(x1, y2, x2 - x1, w)                       # top


# ----------------------------------------------------------------------------
# ladder
RW, RL = 0.5, 231.5        # rhigh unit (cells/ladder.spice)
P = 2.0                    # column pitch
N = 42                     # active units; columns 0 and N+1 are dummies
# Metal3 risers in a column: bottom taps at +0.25, top taps at +0.85, switches at +1.45
SLOT_BOT, SLOT_TOP, SLOT_SW = 0.25, 0.85, 1.45
YB, YT = -0.28, RL + 0.28  # centres of the bottom and top head pads (PCell's Metal1)
STRAP_B, STRAP_T = -1.6, RL + 1.6   # centre of the Metal2 straps of the long joints
TRACK0, TRACK_PITCH = -3.2, 0.8     # Metal2 tracks under the row
NODES = ["VH", "H3", "H2", "H1", "H0", "VREF", "L0", "L1", "L2", "L3", "VL"]
# switch (name, A, B, gate): A is the bulk side, as in ladder_sw
SWITCHES = [("SH3", "VH", "H3", "TH3"), ("SH2", "H3", "H2", "TH2"), ("SH1", "H2", "H1", "TH1"),
            ("SH0", "H1", "H0", "TH0"), ("SL0", "L0", "L1", "TL0"), ("SL1", "L1", "L2", "TL1"),
            ("SL2", "L2", "L3", "TL2"), ("SL3", "L3", "VL", "TL3")]
# nodes after k units of each string (from its start)
H_TAPS = {0: "VH", 8: "H3", 12: "H2", 14: "H1", 15: "H0", 21: "VREF"}
L_TAPS = {0: "VREF", 6: "L0", 7: "L1", 9: "L2", 13: "L3", 21: "VL"}


def ladder_order():
    """Row positions 0..41: H at p % 4 in (0, 3), L at (1, 2). R_H runs VH..VREF
    left to right; R_L runs VREF..VL right to left, so VREF joins positions 40 and 41."""
    h = [p for p in range(N) if p % 4 in (0, 3)]
    lo = [p for p in range(N) if p % 4 in (1, 2)][::-1]
    return h, lo


def col_x(p):
    """Left edge of the rhigh body at row position p (column p + 1)."""
    return (p + 1) * P


def draw_ladder():
    top = LY.create_cell("ladder")
    res = pcell("rhigh", w="0.5u", l="231.5u")
    h, lo = ladder_order()
    for p in range(-1, N + 1):
        place(top, res, col_x(p), 0)
    riser = {}       # node -> list of (x, y_top) Metal3 risers down to its track
    x_right = col_x(N + 1) + RW

    def head_y(end):
        return YB if end == "b" else YT

    def tap(p, end, node):
        x = col_x(p) + RW / 2
        y = head_y(end)
        via(top, x, y, "Metal1", "Metal3")
        if end == "b":
            xr = col_x(p) + SLOT_BOT
            box(top, "Metal3", xr - 0.1, y, x + 0.145, y + 0.1)
        else:
            xr = col_x(p) + SLOT_TOP
            box(top, "Metal3", x - 0.145, y - 0.1, xr + 0.1, y + 0.1)
        riser.setdefault(node, []).append((xr, y))

    for string, taps in ((h, H_TAPS), (lo, L_TAPS)):
        # unit k runs from its entry end to its exit end; unit 0 enters at the top
        # for R_H (VH at the top of position 0) and at the bottom for R_L (VREF)
        first = "t" if string is h else "b"
        for k in range(len(string)):
            entry = first if k % 2 == 0 else ("b" if first == "t" else "t")
            exit_ = "b" if entry == "t" else "t"
            if k == 0 and string is h:
                tap(string[k], entry, taps[k])
            if k + 1 in taps and not (string is h and k + 1 == 21):
                tap(string[k], exit_, taps[k + 1])
            if k + 1 < len(string):
                a, b = sorted((string[k], string[k + 1]))
                ya = head_y(exit_)
                if b - a == 1:         # neighbours: Metal1 across the two head pads
                    box(top, "Metal1", col_x(a) + 0.02, ya - 0.13, col_x(b) + 0.48, ya + 0.13)
                else:                  # over two units of the other string: Metal2
                    ys = STRAP_B if exit_ == "b" else STRAP_T
                    for q in (a, b):
                        box(top, "Metal1", col_x(q) + 0.02, ya, col_x(q) + 0.48, ys)
                        via(top, col_x(q) + RW / 2, ys, "Metal1", "Metal2")
                    box(top, "Metal2", col_x(a) + 0.105, ys - 0.15, col_x(b) + 0.395, ys + 0.15)
    # VREF: R_H's last unit (position 40) and R_L's first (41) meet at the bottom
    tap(40, "b", "VREF")
    box(top, "Metal1", col_x(40) + 0.02, YB - 0.13, col_x(41) + 0.48, YB + 0.13)

    # dummies (positions -1 and N): both heads to the ring's sides on Metal1
    ring_x1, ring_x2 = -3.0, x_right + 18.0
    for p, xe in ((-1, ring_x1), (N, None)):
        for y in (YB, YT):
            if p == -1:
                box(top, "Metal1", ring_x1 - 0.5, y - 0.13, col_x(p) + 0.48, y + 0.13)
    # right dummy: Metal1 to the right ring side (nothing else on Metal1 there)

    # --- tracks
    track_y = {n: TRACK0 - i * TRACK_PITCH for i, n in enumerate(NODES)}

    # --- trim switches under the tracks, each in its own n-well (bulk A), and
    # their gate-current compensation (cells/ladder.spice, ladder_sw): the dummy
    # PMOS 2.5/0.13 on A sits in the switch's own well left of it; the dummy on
    # B in the next switch's well (whose A is this B), or for H0 and VL in a
    # lone well right of the last switch, tapped and raised to B's track (the
    # wells of 3 um and more grow an nBuLay, and the ntaps have one: NBL.c
    # keeps those of other nets 3.2 um apart, which the 10 um switch pitch
    # has no room for). A dummy's source and drain cross its well's tap strap
    # (Metal1); its gate is contacted under it and drops on Metal1 to its TB
    # line under the switches.
    sw_top = track_y[NODES[-1]] - 1.6          # top of the switch's pads
    y_sw = sw_top - 6.9                         # origin of the PCell (active 0..5)
    pm = pcell("pmos", w="5u", l="0.13u")
    dm = pcell("pmos", w="2.5u", l="0.13u")
    ntap = pcell("ntap1", w="1u", l="1u")
    y_dum = y_sw + 1.25                         # dummies' active, 2.5 high
    y_tb = y_sw - 2.0                           # centre of the TB lines (Metal1)
    gate_x, tb_a, tb_b, lone = {}, {}, {}, []

    def dummy(xd):
        """A dummy PMOS 2.5/0.13 at (xd, y_dum), its gate poly pad and contact
        under it, Metal1 down to the TB lines. Returns the gate's x."""
        place(top, dm, xd, y_dum)
        g = xd + 0.405
        box(top, "GatPoly", xd + 0.34, y_dum - 0.9, xd + 0.47, y_dum - 0.18)
        box(top, "GatPoly", g - 0.18, y_dum - 0.9, g + 0.18, y_dum - 0.54)
        box(top, "Cont", g - 0.08, y_dum - 0.8, g + 0.08, y_dum - 0.64)
        box(top, "Metal1", g - 0.13, y_tb, g + 0.13, y_dum - 0.59)
        return g

    for i, (name, a, b, t) in enumerate(SWITCHES):
        c = 3 + 5 * i                           # column of A's riser
        x0 = c * P + SLOT_SW - 0.15             # A strip centre on the slot
        place(top, pm, x0, y_sw)
        # the previous switch's B dummy shares this well when its B is this A
        two = i > 0 and SWITCHES[i - 1][2] == a
        xt = x0 - (3.5 if two else 2.4)         # well tap, left of the dummies
        place(top, ntap, xt, y_sw + 2.0)
        box(top, "NWell", xt - 0.3, y_sw - 0.31, x0 + 1.12, y_sw + 5.31)
        box(top, "Metal1", xt + 0.08, y_sw + 2.03, x0 + 0.23, y_sw + 2.97)   # tap, dummies to A
        tb_a[t] = dummy(x0 - 1.1)
        if two:
            tb_b[SWITCHES[i - 1][3]] = dummy(x0 - 2.2)
        # A: Metal1 up to a via stack, Metal3 riser on the slot
        box(top, "Metal1", x0 + 0.07, y_sw + 5.0, x0 + 0.23, y_sw + 5.9)
        via(top, x0 + 0.15, y_sw + 6.0, "Metal1", "Metal3")
        riser.setdefault(a, []).append((x0 + 0.15, y_sw + 6.0))
        # B: Metal1 up higher, Metal2 jog right to the next column's slot
        yb = y_sw + 6.9
        box(top, "Metal1", x0 + 0.58, y_sw + 5.0, x0 + 0.74, yb)
        via(top, x0 + 0.66, yb, "Metal1", "Metal2")
        xb = (c + 1) * P + SLOT_SW
        box(top, "Metal2", x0 + 0.66 - 0.145, yb - 0.15, xb + 0.145, yb + 0.15)
        via(top, xb, yb, "Metal2", "Metal3")
        riser.setdefault(b, []).append((xb, yb))
        if not (i + 1 < len(SWITCHES) and SWITCHES[i + 1][1] == b):
            lone.append((b, t))
        # gate: poly pad under the channel, contact, Metal1, Metal2 down to the edge
        gx = x0 + 0.405
        box(top, "GatPoly", x0 + 0.34, y_sw - 0.18, x0 + 0.47, y_sw - 0.5)
        box(top, "GatPoly", gx - 0.18, y_sw - 0.9, gx + 0.18, y_sw - 0.5)
        box(top, "Cont", gx - 0.08, y_sw - 0.78, gx + 0.08, y_sw - 0.62)
        box(top, "Metal1", gx - 0.13, y_sw - 1.6, gx + 0.13, y_sw - 0.57)
        via(top, gx, y_sw - 1.5, "Metal1", "Metal2")
        gate_x[t] = gx
    # the lone wells (B dummies of H0 and VL), right of the last switch, the
    # one nearest (VL's) 2.28 um from its well (NBL.c, NBL.d), tap above the
    # dummy, riser in the well's middle
    x_lone = x0 + 3.4
    for b, t in sorted(lone, key=lambda e: e[1] != SWITCHES[-1][3]):
        xl = x_lone + 0.31
        tb_b[t] = dummy(xl)
        place(top, ntap, x_lone + 0.3, y_sw + 4.15)
        box(top, "NWell", x_lone, y_sw + 0.9, x_lone + 1.6, y_sw + 5.45)
        box(top, "Metal1", xl + 0.07, y_dum + 2.25, xl + 0.74, y_sw + 4.3)   # dummy to the tap
        box(top, "Metal1", x_lone + 0.62, y_sw + 5.0, x_lone + 0.88, y_sw + 6.0)
        via(top, x_lone + 0.75, y_sw + 6.0, "Metal1", "Metal3")
        riser.setdefault(b, []).append((x_lone + 0.75, y_sw + 6.0))
        x_lone += 5.7
    # TB lines: from the A dummy's gate to the B dummy's on Metal1 (the gates'
    # Metal2 lines cross them); a line that would pass other switches' (H0's)
    # goes on Metal3 past them
    for t, gx in gate_x.items():
        xa, xb = tb_a[t], tb_b[t]
        if any(xa < tb_a[u] < xb for u in gate_x):
            xj = gx + 3.6                       # past this switch's inverter
            box(top, "Metal1", xa - 0.13, y_tb - 0.13, xj + 0.13, y_tb + 0.13)
            via(top, xj, y_tb, "Metal1", "Metal3")
            box(top, "Metal3", xj - 0.1, y_tb - 0.1, xb + 0.1, y_tb + 0.1)
            via(top, xb, y_tb, "Metal1", "Metal3")
        else:
            box(top, "Metal1", xa - 0.13, y_tb - 0.13, xb + 0.13, y_tb + 0.13)

    # --- inverters T -> TB (ladder_sw's 2 + 2 stacked 0.15/0.13), one right of
    # each gate line: PMOS pair on top in one VDD n-well strip (rail and ntaps
    # above it), NMOS pair under it, a ptap strip (VSS) across the cell below.
    # Each pair is two PCells abutted on their shared head (IP, IN); the gates
    # run down from the PMOS to the NMOS and join at a poly contact between
    # them, fed on Metal1 from the gate line; TB rises on Metal2 to its line.
    # The VDD ntaps' nBuLay keeps 2.35 um from the switch wells (NBL.d) and
    # 3.35 um from their grown nBuLay (NBL.c).
    y_p, y_n, y_c = y_sw - 3.9, y_sw - 5.4, y_sw - 4.6   # PMOS, NMOS origins; gate contact
    y_vdd = y_sw - 2.9                          # VDD rail centre (Metal1, 0.3 wide)
    y_vss = y_sw - 6.8                          # ptap strip's bottom
    pinv = pcell("pmos", w="0.15u", l="0.13u")
    ninv = pcell("nmos", w="0.15u", l="0.13u")
    x_vdd = 5.8                                 # VDD's Metal2 line down to the bottom edge
    xi_all = []
    for t, gx in gate_x.items():
        xi = gx + 1.195
        xi_all.append(xi)
        for dx in (0.0, 0.57):                  # heads VDD|IP|TB over VSS|IN|TB
            place(top, pinv, xi + dx, y_p)
            place(top, ninv, xi + dx, y_n)
        for xg in (xi + 0.37, xi + 0.94):       # gates from the NMOS up to the PMOS
            box(top, "GatPoly", xg, y_n + 0.3, xg + 0.13, y_p)
        box(top, "GatPoly", xi + 0.37, y_c - 0.18, xi + 1.07, y_c + 0.18)
        box(top, "Cont", xi + 0.64, y_c - 0.08, xi + 0.8, y_c + 0.08)
        via(top, gx, y_c, "Metal1", "Metal2")   # T from its gate line
        box(top, "Metal1", gx - 0.13, y_c - 0.13, xi + 0.85, y_c + 0.13)
        # the shared heads' Metal1 grown to the minimum area (M1.d)
        box(top, "Metal1", xi + 0.6, y_p + 0.02, xi + 0.84, y_p + 0.45)
        box(top, "Metal1", xi + 0.6, y_n - 0.15, xi + 0.84, y_n + 0.28)
        box(top, "Metal1", xi + 0.07, y_p + 0.02, xi + 0.23, y_vdd)        # VDD head
        box(top, "Metal1", xi + 0.07, y_vss + 0.95, xi + 0.23, y_n + 0.28)  # VSS head
        box(top, "Metal1", xi + 1.21, y_n + 0.02, xi + 1.37, y_p + 0.28)    # TB heads
        via(top, xi + 1.29, y_c, "Metal1", "Metal2")
        box(top, "Metal2", xi + 1.14, y_c, xi + 1.44, y_tb)
        via(top, xi + 1.29, y_tb, "Metal1", "Metal2")
        place(top, ntap, xi - 1.25, y_sw - 3.9)  # VDD well tap under the rail
    box(top, "NWell", min(xi_all) - 1.5, y_sw - 4.25, max(xi_all) + 1.8, y_sw - 2.2)
    box(top, "Metal1", x_vdd - 0.2, y_vdd - 0.15, max(xi_all) + 0.3, y_vdd + 0.15)
    via(top, x_vdd, y_vdd, "Metal1", "Metal2")
    place(top, pcell("ptap1", w=f"{ring_x2 - ring_x1:.3f}u", l="1u"), ring_x1, y_vss)

    # --- base PMOS diode 0.15/100 (source and bulk VL; drain and gate VSS)
    y_base = y_sw - 8.8                         # under the inverters' ptap strip
    xb0 = 1 * P + SLOT_SW - 0.15                # VL strip on column 1's slot
    place(top, pcell("pmos", w="0.15u", l="100u"), xb0, y_base)
    place(top, ntap, xb0 - 2.3, y_base - 0.35)
    box(top, "NWell", xb0 - 2.6, y_base - 0.6, xb0 + 101.05, y_base + 0.9)
    box(top, "Metal1", xb0 - 1.8, y_base + 0.03, xb0 + 0.23, y_base + 0.27)
    # more well taps under the 100 um channel (LU.a: P+ within 20 um of a tie)
    box(top, "NWell", xb0 - 2.6, y_base - 1.95, xb0 + 101.05, y_base + 0.9)
    for xt in (15.0, 35.0, 55.0, 75.0, 92.0):
        place(top, ntap, xb0 + xt, y_base - 1.7)
    box(top, "Metal1", xb0 - 1.8, y_base - 1.67, xb0 + 93.0, y_base - 0.73)
    box(top, "Metal1", xb0 - 1.8, y_base - 1.0, xb0 - 1.4, y_base + 0.27)
    box(top, "Metal1", xb0 + 0.07, y_base + 0.02, xb0 + 0.23, y_base + 1.1)
    via(top, xb0 + 0.15, y_base + 1.2, "Metal1", "Metal3")
    riser.setdefault("VL", []).append((xb0 + 0.15, y_base + 1.2))
    # gate contact above the channel near the right end, joined to the drain
    gx = xb0 + 99.8
    box(top, "GatPoly", gx - 0.18, y_base + 0.405, gx + 0.18, y_base + 1.0)
    box(top, "Cont", gx - 0.08, y_base + 0.62, gx + 0.08, y_base + 0.78)
    box(top, "Metal1", gx - 0.13, y_base + 0.57, xb0 + 100.67, y_base + 0.83)
    box(top, "Metal1", xb0 + 100.51, y_base + 0.02, xb0 + 100.67, y_base + 0.83)

    # --- ring
    ring_y1 = y_base - 3.0
    ring_y2 = RL + 3.0
    box(top, "Metal1", xb0 + 100.51, y_base + 0.02, xb0 + 100.67, ring_y1 - 0.5)  # drain to ring
    for y in (YB, YT):
        box(top, "Metal1", col_x(N), y - 0.13, ring_x2 + 0.5, y + 0.13)
    ring(top, ring_x1, ring_y1, ring_x2, ring_y2)

    # --- caps over the row: one Metal5 bottom plate (VSS)
    caps = [("VREF", 50.0, 4.0), ("VREF", 50.0, 57.0), ("VH", 36.5, 110.0), ("VL", 36.5, 149.5)]
    cx = col_x(1)
    plate_x2 = cx + 51.0
    for net, s, y in caps:
        place(top, pcell("cmim", w=f"{s}u", l=f"{s}u"), cx, y)
    box(top, "Metal5", cx - 0.6, 2.0, plate_x2, 188.0)
    box(top, "Metal5", cx + 20.0, 188.0, cx + 22.0, ring_y2 + 0.5)
    via(top, cx + 21.0, ring_y2 + 0.5, "Metal1", "Metal5", n=2)
    # VREF's two top plates joined; top plates to TopMetal1 lines at the right
    box(top, "TopMetal1", cx + 10.0, 50.0, cx + 40.0, 62.0)
    tm_x = {"VREF": x_right + 3.0, "VH": x_right + 7.0, "VL": x_right + 11.0}
    for net, s, y in caps:
        if net == "VREF" and y > 10:
            continue
        ym = y + s / 2
        box(top, "TopMetal1", cx + s - 2.0, ym - 1.0, tm_x[net] + 1.0, ym + 1.0)
        box(top, "TopMetal1", tm_x[net] - 1.0, -0.82, tm_x[net] + 1.0, ym + 1.0)
        via(top, tm_x[net], 0.0, "Metal3", "TopMetal1", n=2)
        riser.setdefault(net, []).append((tm_x[net], 0.0))

    # --- risers and tracks
    for node, pts in riser.items():
        yt = track_y[node]
        xs = [x for x, _ in pts]
        for x, y in pts:
            box(top, "Metal3", x - 0.1, y, x + 0.1, yt)
            via(top, x, yt, "Metal2", "Metal3")
        x1 = min(xs) - 0.145
        if node in ("VH", "VREF", "VL"):
            x1 = ring_x1 - 2.0              # out over the ring to the left edge
            port(top, "Metal2", node, x1, yt - 0.15, x1 + 1.0, yt + 0.15)
        box(top, "Metal2", x1, yt - 0.15, max(xs) + 0.145, yt + 0.15)
    # gates: Metal2 down over the ring to the bottom edge
    for t, gx in gate_x.items():
        ye = ring_y1 - 3.0
        box(top, "Metal2", gx - 0.15, y_sw - 1.5, gx + 0.15, ye)
        port(top, "Metal2", t, gx - 0.15, ye, gx + 0.15, ye + 1.0)
    port(top, "Metal1", "VSS", ring_x1 - 0.9, ring_y1, ring_x1 - 0.1, ring_y1 + 1.0)
    # VDD (the inverters): Metal2 from the rail down to the bottom edge
    box(top, "Metal2", x_vdd - 0.15, y_vdd, x_vdd + 0.15, ring_y1 - 3.0)
    port(top, "Metal2", "VDD", x_vdd - 0.15, ring_y1 - 3.0, x_vdd + 0.15, ring_y1 - 2.0)
    return top


# ----------------------------------------------------------------------------
# bias (cells/bias.spice): devices are read from the netlist, placed by hand-made
# groups. Resistors: the bias_r8 strings (R_B 72 units, R_X 192, GS 8, PRESET 16)
# are rows of the ladder's rhigh unit, serpentines joined on Metal1, a dummy
# unit at each row end tied to VSS. MOS: one row under a channel of Metal2
# tracks (one a net), each device turned upright (length down), its near
# terminal, far terminal and gate brought on Metal1 to three Metal3 risers of
# its own beside it; the matched groups (the 1:K pair as M2 x4, M1, M2 x4; its
# cascodes alike; the PMOS mirror copies side by side, same orientation) sit
# together. PMOS share one n-well (VDD) but those whose bulk is another net
# (own wells); well and substrate tie strips every <= 25 um. Caps lie over the
# resistor rows and drop on Metal3 in lanes between the units.
BIAS_PORTS = ["VDD", "VSS", "IDET", "IOTA", "ITRIG", "VH", "PORB", "PRESET"]
# placement order of the MOS row (names from cells/bias.spice); others follow
# matched groups: a tie strip on each side, none inside unless the group is wider than ~36 um
MATCHED = [["XM2_0", "XM2_1", "XM2_2", "XM2_3", "XM1", "XM2_4", "XM2_5", "XM2_6", "XM2_7"],
           ["XMC2_0", "XMC2_1", "XMC2_2", "XMC2_3", "XMCR", "XMC2_4", "XMC2_5", "XMC2_6", "XMC2_7"],
           ["XMPA_Z", "XMPA_GD", "XMPA_DET", "XMPA_L1", "XMPA_D", "XMPA_LAD", "XMPA_OTA", "XMPA_TRG", "XMPA_DL"],
           ["XMPC_DET", "XMPC_L1", "XMPC_D", "XMPC_LAD", "XMPC_OTA", "XMPC_TRG"]]
BIAS_ORDER = ["XM2_0", "XM2_1", "XM2_2", "XM2_3", "XM1", "XM2_4", "XM2_5", "XM2_6", "XM2_7",
              "XMC2_0", "XMC2_1", "XMC2_2", "XMC2_3", "XMCR", "XMC2_4", "XMC2_5", "XMC2_6", "XMC2_7",
              "XMPA_Z", "XMPA_GD", "XMPA_DET", "XMPA_L1", "XMPA_D", "XMPA_LAD", "XMPA_OTA",
              "XMPA_TRG", "XMPA_DL",
              "XMPC_DET", "XMPC_L1", "XMPC_D", "XMPC_LAD", "XMPC_OTA", "XMPC_TRG"]


def read_subckt(path, name):
    """{subckt: (ports, [(instance, nodes, model, params)])} of one file."""
    subs, cur = {}, None
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "Xx":
            nodes = [w for w in t[1:] if "=" not in w]
            params = dict(w.split("=") for w in t[1:] if "=" in w)
            subs[cur][1].append((t[0], nodes[:-1], nodes[-1], params))
    return subs


def um(v):
    return float(v.rstrip("u"))


def draw_bias(path="cells/bias.spice"):
    subs = read_subckt(path, "bias")
    ports, elems = subs["bias"]
    unit = [e for e in subs["bias_r8"][1] if e[2] == "rhigh"]
    assert len(unit) == 8 and all(e[3]["w"] == "0.5u" and e[3]["l"] == "231.5u" for e in unit)
    top = LY.create_cell("bias")
    res = pcell("rhigh", w="0.5u", l="231.5u")
    # --- resistor strings: consecutive bias_r8 instances whose ends meet
    strings = []
    for name, nodes, model, params in elems:
        if model != "bias_r8":
            continue
        a, b = nodes[0], nodes[1]
        if strings and strings[-1][-1][1] == a:
            strings[-1].append((a, b))
        else:
            strings.append([(a, b)])
    strings = [(s[0][0], s[-1][1], 8 * len(s)) for s in strings]
    longest = max(strings, key=lambda s: s[2])
    others = [s for s in strings if s is not longest]
    # row 0: the short strings, then the longest one's first k units (k odd: it
    # leaves row 0 at the top); row 1: the rest of it, right to left from the
    # column above, so the two rows are about equally long
    k = (sum(s[2] for s in strings) + 1) // 2 - sum(s[2] for s in others)
    k += 1 - k % 2
    assert 0 < k < longest[2]
    units, c = [], 1
    for a, b, n in others:
        units.append([(0, c + i) for i in range(n)])
        c += n
    c_last = c + k - 1
    units.append([(0, c + i) for i in range(k)] + [(1, c_last - i) for i in range(longest[2] - k)])
    row1_min = c_last - (longest[2] - k) + 1
    ROW_GAP = 8.0
    upper = []                                   # x of the Metal3 risers coming down
    riser = {}                                   # net -> [(x, y)] risers to its track
    col = lambda c: c * P                        # left edge of column c
    row_y = [0.0, RL + ROW_GAP]
    end_y = lambda r, e: row_y[r] + (YB if e == "b" else YT)

    def rtap(r, c, e, net):
        x, y = col(c) + RW / 2, end_y(r, e)
        via(top, x, y, "Metal1", "Metal3")
        xr = col(c) + (0.25 if (r, e) == (0, "b") else 0.85)
        if xr != col(c) + 0.25:
            box(top, "Metal3", x - 0.145, y - 0.1, xr + 0.1, y + 0.1)
        riser.setdefault(net, []).append((xr, y))
        upper.append(xr)

    for (a, b, n), cells_ in zip(others + [longest], units):
        entry = "b"
        rtap(cells_[0][0], cells_[0][1], entry, a)
        for i, (r, c) in enumerate(cells_):
            place(top, res, col(c), row_y[r])
            exit_ = "t" if entry == "b" else "b"
            if i + 1 == len(cells_):
                rtap(r, c, exit_, b)
                break
            r2, c2 = cells_[i + 1]
            if r2 == r:                          # neighbour in the row: Metal1 across the heads
                y = end_y(r, exit_)
                box(top, "Metal1", col(min(c, c2)) + 0.02, y - 0.13, col(max(c, c2)) + 0.48, y + 0.13)
                entry = exit_
            else:                                # up to the row above, same column
                assert exit_ == "t" and c2 == c and r2 == r + 1
                box(top, "Metal1", col(c) + 0.02, end_y(r, "t") - 0.13, col(c) + 0.48, end_y(r2, "b") + 0.13)
                entry = "b"
    dummies = [(0, 0), (0, c_last + 1), (1, row1_min - 1), (1, c_last + 1)]
    for r, c in dummies:
        place(top, res, col(c), row_y[r])
    width = (c_last + 2) * P
    ring_x1, ring_x2 = -3.0, width + 3.0

    # --- caps over resistor row 0, stacks under each in lanes +1.45
    caps = [(n, nodes, p) for n, nodes, m, p in elems if m == "cap_cmim"]
    cx_col, cap_y = 2, 12.0
    for name, (tnet, bnet), p in caps:
        w_, l_ = um(p["w"]), um(p["l"])
        x0 = col(cx_col) + 0.6
        place(top, pcell("cmim", w=p["w"], l=p["l"]), x0, cap_y)
        xs_b = col(cx_col) + 1.45                # bottom plate (Metal5) stack
        cols_needed = int((w_ + 1.2) / P) + 1
        xs_t = col(cx_col + max(2, cols_needed - 1)) + 1.45   # top plate (TopMetal1) stack
        ys = cap_y - 3.0
        box(top, "Metal5", xs_b - 0.3, ys - 0.3, xs_b + 0.3, cap_y)
        via(top, xs_b, ys, "Metal3", "Metal5")
        tx = min(max(xs_t, x0 + 0.43 + 0.82), x0 + w_ - 0.43 - 0.82)
        box(top, "TopMetal1", xs_t - 0.82, ys - 0.82, xs_t + 0.82, ys + 0.82)
        box(top, "TopMetal1", min(tx, xs_t) - 0.82, ys - 0.82, max(tx, xs_t) + 0.82, ys + 0.82)
        box(top, "TopMetal1", tx - 0.82, ys - 0.82, tx + 0.82, cap_y + 1.5)
        via(top, xs_t, ys, "Metal3", "TopMetal1")
        for xs, net in ((xs_b, bnet), (xs_t, tnet)):
            riser.setdefault(net, []).append((xs, ys))
            upper.append(xs)
        cx_col += max(cols_needed + 1, 4) + 2

    # --- channel
    mos = [(n, nodes, m, p) for n, nodes, m, p in elems if m.startswith("sg13_lv_")]
    nets = []
    for n, nodes, m, p in mos + [(n, nodes, "c", p) for n, nodes, p in caps]:
        for x in nodes:
            if x not in nets:
                nets.append(x)
    for s in strings:
        for x in s[:2]:
            if x not in nets:
                nets.append(x)
    nets = [x for x in BIAS_PORTS if x in nets] + [x for x in nets if x not in BIAS_PORTS]
    track_y = {x: TRACK0 - i * TRACK_PITCH for i, x in enumerate(nets)}
    y_top = TRACK0 - len(nets) * TRACK_PITCH - 1.5

    # --- MOS: sub-row A (all but the mirror) under the channel, sub-row B (the
    # PMOS mirror: 120 um mains and their cascodes) under A; B's risers pass A
    order = {n: i for i, n in enumerate(BIAS_ORDER)}
    rank = lambda e: (0 if e[2] == "sg13_lv_nmos" else 1 if e[1][3] == "VDD" else 2,
                      order.get(e[0], 999), e[1][3])
    mos.sort(key=rank)
    mirror = lambda e: e[0].startswith(("XMPA_", "XMPC_"))

    def stub_to(x1, y, xs):
        box(top, "Metal1", x1, y - 0.13, xs + 0.145, y + 0.13)
        via(top, xs, y, "Metal1", "Metal3")

    def place_row(devs, y_top, forbid, x0):
        """Devices turned upright, hanging from y_top, left to right from x0.
        Returns the right end, the bottom and the riser slots used."""
        used = []

        def slot(start):
            x = start
            while any(abs(x - u) < 0.65 for u in forbid):
                x += 0.1
            used.append(round(x, 3))
            return used[-1]

        placed, depth = [], 0.0
        for name, (d, g, s_, b), model, p in devs:
            kind = "nmos" if model.endswith("nmos") else "pmos"
            c = pcell(kind, w=p["w"], l=p["l"])
            bb = c.dbbox().transformed(db.DCplxTrans(1, 270, False, 0, 0))
            blk = next((i for i, m in enumerate(MATCHED) if name in m), None)
            placed.append((kind, c, bb, p, (d, g, s_, b), blk))
            depth = max(depth, bb.height())
        y_bot = y_top - depth
        def tie_strip(kind, bulk, cursor):
            tie = pcell("ntap1" if kind == "pmos" else "ptap1", w="1u", l=f"{depth:.2f}u")
            tb = tie.dbbox()
            tx, ty = cursor - tb.left + 0.3, y_top - tb.top
            place(top, tie, tx, ty)
            xs = slot(tx + 1.6)
            stub_to(tx + 0.08, y_top - 0.4, xs)
            riser.setdefault(bulk, []).append((xs, y_top - 0.4))
            return max(xs, tx + tb.width()) + 0.9, tx + 0.5

        groups, cursor, last_tie, last_blk = [], x0, None, None
        for kind, c, bb0, p, (d, g, s_, bulk), blk in placed:
            key = [kind, bulk]
            if not groups or groups[-1][:2] != key:
                if groups:
                    cursor += 3.0
                groups.append([kind, bulk, cursor, cursor])
                last_tie = None
            # a tie strip (ntap in a well, ptap in the substrate) every <= 25 um
            # (36 um inside a matched group) and on each side of a matched group
            reach = 25.0 if blk is None else 36.0
            if last_tie is None or blk != last_blk or cursor + bb0.width() + 2.5 - last_tie > reach:
                cursor, last_tie = tie_strip(kind, bulk, cursor)
            t = db.DCplxTrans(1, 270, False, cursor - bb0.left, y_top - bb0.top)
            place(top, c, t.disp.x, t.disp.y, 270)
            m1 = [q.bbox().to_dtype(LY.dbu).transformed(t) for q in
                  db.Region(c.begin_shapes_rec(layer("Metal1"))).merged().each()]
            m1.sort(key=lambda q: -q.center().y)     # near terminal first
            near, far = m1[0], m1[-1]
            poly = db.Region(c.begin_shapes_rec(layer("GatPoly"))).merged().bbox().to_dtype(LY.dbu).transformed(t)
            bb = c.dbbox().transformed(t)
            # the PCell's left strip turns to the top: it is taken as the source
            near_net, far_net = s_, d
            pr = poly.right
            yc = poly.top - min(0.55, um(p["l"]) / 2)
            box(top, "GatPoly", pr - 0.01, yc - 0.18, pr + 0.45, yc + 0.18)
            box(top, "Cont", pr + 0.17, yc - 0.08, pr + 0.33, yc + 0.08)
            xg = slot(max(bb.right, pr + 0.45) + 0.5)
            box(top, "Metal1", pr + 0.12, yc - 0.13, xg, yc + 0.13)
            via(top, xg, yc, "Metal1", "Metal3")
            xn = slot(xg + 0.6)
            stub_to(near.right - 0.1, near.center().y, xn)
            xf = slot(xn + 0.6)
            stub_to(far.right - 0.1, far.center().y, xf)
            for xs, ys, net in ((xg, yc, g), (xn, near.center().y, near_net), (xf, far.center().y, far_net)):
                riser.setdefault(net, []).append((xs, ys))
            cursor = xf + 0.8
            groups[-1][3] = cursor
            last_blk = blk
        if last_blk is not None:                 # close the last matched group
            cursor, last_tie = tie_strip(kind, bulk, cursor)
            groups[-1][3] = cursor
        for kind, bulk, x1, x2 in groups:
            if kind == "pmos":
                box(top, "NWell", x1, y_bot - 0.6, x2, y_top + 0.6)
        return cursor, y_bot, used

    xa, ya_bot, used_a = place_row([e for e in mos if not mirror(e)], y_top, upper, 0.5)
    xb, y_bot, used_b = place_row([e for e in mos if mirror(e)], ya_bot - 3.0, upper + used_a, 0.5)
    width = max(width, xa, xb)
    ring_x2 = max(ring_x2, width + 3.0)
    for r, c in dummies:                         # dummies: both heads to the ring's sides
        for y in (end_y(r, "b"), end_y(r, "t")):
            if c < 3:
                box(top, "Metal1", ring_x1 - 0.5, y - 0.13, col(c) + 0.48, y + 0.13)
            else:
                box(top, "Metal1", col(c) + 0.02, y - 0.13, ring_x2 + 0.5, y + 0.13)
    ring_y1, ring_y2 = y_bot - 3.0, row_y[1] + RL + 3.0

    # --- risers and tracks
    for net, pts in riser.items():
        yt = track_y[net]
        xs = [x for x, _ in pts]
        for x, y in pts:
            box(top, "Metal3", x - 0.1, min(y, yt), x + 0.1, max(y, yt))
            via(top, x, yt, "Metal2", "Metal3")
        x1 = min(xs) - 0.145
        if net in BIAS_PORTS:
            x1 = ring_x1 - 2.0
            port(top, "Metal2", net, x1, yt - 0.15, x1 + 1.0, yt + 0.15)
        box(top, "Metal2", x1, yt - 0.15, max(xs) + 0.145, yt + 0.15)
    via(top, ring_x1 - 0.5, track_y["VSS"], "Metal1", "Metal2")
    ring(top, ring_x1, ring_y1, ring_x2, ring_y2)
    port(top, "Metal1", "VSS", ring_x1 - 0.9, ring_y1, ring_x1 - 0.1, ring_y1 + 1.0)
    return top


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    opt.write_context_info = False
    LY.write(path, opt)
    print("wrote", path, cell.dbbox())


if __name__ == "__main__" or True:
    lad = draw_ladder()
    write(lad, "build/layout/ladder.gds")
    if os.path.exists("cells/bias.spice"):
        write(draw_bias(), "build/layout/bias.gds")
