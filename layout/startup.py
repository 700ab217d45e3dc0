"""Start-up and PD inverter layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mos  # noqa: E402
from mos import box, poly_contact, tap, via1, via2  # noqa: E402
from tech import (CAPM, DBU, GDS_DIR, HVI, HVNTM, LI, LICON, LVTN, MCON, MET1, MET2, MET3,  # noqa: E402
                  MET4, NPC, NWELL, PIN, POLY, POLY_RES, PSDM, RPM, VIA3)

NAME = "startup"
INV = "pd_logic"
TAPW = mos.TAP_W
BAR = (0.30, 0.63)        # poly bar beside the diffusion: from 0.30 to 0.63 off its edge
BAR_C = sum(BAR) / 2
GAP = 1.20                # between rows (keeps HVNTM/LVTN and implants apart)
TRACK = 0.70              # met2 track pitch in the channels
TW = 0.30                 # met2 track width

# replica resistor unit (as the kit's generator draws res_high_po 0p35)
RW = 0.35
RL = 200.0
HEAD = 2.08
RPITCH = RW + 0.48
RUNITS = 16

# channels, bottom to top
CH_N = ["A", "Y", "C", "DN11", "N2", "B", "X", "S10", "S", "LG", "VCAS", "VG"]
CH_G = ["VREF", "PD", "PDB", "NB", "A", "B", "X", "N2"]
CH_P = ["N2", "X", "DN11", "B", "NB"]
PINS_N = ["S", "LG", "VCAS", "VG", "N2"]
PINS_G = ["VREF", "PD", "PDB", "NB"]

# NMOS rows, left to right: (device(s), kind, w, L, strip nets, gate net, diode strips)
NROWS = [
    ("MN11", "nvt", 4, 4, ["DN11", "A"], "B", ()),
    ("MN14/MN15", "nvt", 5, 4, ["X", "C", "Y", "C", "X"], "Y", (2,)),
    ("MN10", "nvt", 5, 1, ["S10", "S", "S10", "S", "S10"], "S", (1, 3)),
    ("MN10S", "nfet", 5, 1, ["VSSA", "S10", "VSSA", "S10", "VSSA"], "PDB", ()),
    ("MN9/MN18", "nfet", 1, 1, ["S", "VSSA", "A"], "PD", ()),
    ("MN16", "nfet", 4, 1, ["C", "VSSA"], "PDB", ()),
    ("MN12", "nfet", 2, 4, ["B", "C"], "A", ()),
    ("MN6/MN7/MN20", "nfet", 4, 2,
     ["S"] + ["VG", "S"] * 4 + ["VCAS", "S"] * 3 + ["LG", "S"], "N2", ()),
    ("MN17", "nfet", 1, 2, ["N2", "S"], "N2", (0,)),
    ("MN5", "nfet", 2.4, 2, ["N2", "VSSA"], "NB", ()),
    ("MN8", "nfet", 1, 1, ["N2", "VSSA"], "PD", ()),
    ("MN19", "nfet", 4, 1, ["N2", "VSSA"] * 3 + ["N2"], "VREF", ()),
]
# PMOS rows
PROWS = [
    ("MP15", 2, 1, ["DN11", "VDDA"], "PD", ()),
    ("MP14/MP13", 2, 1, ["B", "VDDA", "X"], "PDB", ()),
    ("MP12", 2, 8, ["B", "VDDA"], "X", ()),
    ("MP16/MP11/MPCHG", 4, 8, ["NB", "VDDA", "X", "VDDA", "N2", "VDDA", "N2", "VDDA"], "X", (2,)),
]
# met3 straps between channels: net -> the gap (after NMOS row i) it rises in
STRAPS = {"DN11": 0, "X": 1, "B": 5, "A": 6, "N2": 7, "NB": 8}


def mid(span):
    return (span[0] + span[1]) / 2



class Channel:
    """Horizontal met2 tracks, one a net; via1 and via2 points collected, buses drawn at the end."""

    def __init__(self, nets, y0):
        self.y = {n: y0 + i * TRACK for i, n in enumerate(nets)}
        self.xs = {n: [] for n in nets}
        self.top = y0 + (len(nets) - 1) * TRACK

    def hit(self, cell, net, x):
        via1(cell, x, self.y[net])
        self.xs[net].append(x)

    def draw(self, cell, right=None, pins=()):
        for net, xs in self.xs.items():
            if not xs:
                continue
            y = self.y[net]
            x1 = right if net in pins else max(xs) + 0.185
            box(cell, MET2, min(xs) - 0.185, y - TW / 2, x1, y + TW / 2)
            if net in pins:
                mos.pin(cell, MET2, net, right - 0.6, y - TW / 2, right, y + TW / 2)


def gate_bar(cell, r, yb):
    """Poly bar over all fingers of r at yb (centre), a contact on each finger, a met1 strip along them."""
    g0, g1 = r.gates[0], r.gates[-1]
    box(cell, POLY, g0[0], yb - 0.165, g1[1], yb + 0.165)
    xs = [mid(g) for g in r.gates]
    for xc in xs:
        poly_contact(cell, xc, yb)
    box(cell, MET1, xs[0] - 0.145, yb - 0.145, xs[-1] + 0.145, yb + 0.145)
    return xs


def resistor(cell, x0, y0):
    """R_rep: 16 units from y0 (poly bottom of unit 0) up, poly from x0.  Returns {net: (x, y)} of the A and Y
    stubs' lower ends, and the top of the resistor's implants."""
    plen = RL + 2 * HEAD
    x1 = x0 + plen
    for k in range(RUNITS):
        y = y0 + k * RPITCH
        yc = y + RW / 2
        box(cell, POLY, x0, y, x1, y + RW)
        box(cell, POLY_RES, x0 + HEAD, y, x1 - HEAD, y + RW)
        for hx0, hx1 in ((x0, x0 + HEAD), (x1 - HEAD, x1)):
            box(cell, LICON, hx0 + 0.08 if hx0 == x0 else hx0, yc - 0.095, hx1 if hx0 == x0 else hx1 - 0.08, yc + 0.095)
        box(cell, LI, x0, y, x0 + HEAD + 0.08, y + RW)
        box(cell, LI, x1 - HEAD - 0.08, y, x1, y + RW)
    # series links in li: right heads (0,1), (2,3) ...; left heads (1,2), (3,4) ...
    for k in range(RUNITS - 1):
        ya, yb = y0 + k * RPITCH, y0 + (k + 1) * RPITCH + RW
        if k % 2 == 0:
            box(cell, LI, x1 - HEAD - 0.08, ya, x1, yb)
        else:
            box(cell, LI, x0, ya, x0 + HEAD + 0.08, yb)
    top = y0 + (RUNITS - 1) * RPITCH + RW
    box(cell, RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, top + 0.2)
    box(cell, PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, top + 0.11)
    box(cell, NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, top + 0.095)
    # terminals: A on unit 0's left head (its outer part), Y on unit 15's left head (its inner part)
    ends = {}
    for net, k, (a, b) in (("A", 0, (0.10, 0.80)), ("Y", RUNITS - 1, (1.20, 2.00))):
        y = y0 + k * RPITCH
        yc = y + RW / 2
        for cx in mos.cuts(x0 + a, x0 + b, mos.MCON_PITCH):
            box(cell, MCON, cx, yc - 0.085, cx + 0.17, yc + 0.085)
        box(cell, MET1, x0 + a, y + 0.03, x0 + b, y + RW - 0.03)
        ends[net] = (x0 + a + 0.10 + 0.145, y + 0.03)
    return ends, top + 0.2


def mim(cell, x, y):
    """A 10 x 10 cap_mim_m3_1 with capm at (x, y): met3 bottom plate 0.2 round it, met4 top plate 0.2 inside,
    via3 on a 0.8 um grid between them.  Returns nothing; the caller extends the plates."""
    box(cell, CAPM, x, y, x + 10, y + 10)
    box(cell, MET3, x - 0.2, y - 0.2, x + 10.2, y + 10.2)
    box(cell, MET4, x + 0.2, y + 0.2, x + 9.8, y + 9.8)
    n = 12
    start = x + 5 - (n - 1) * 0.4 - 0.1
    for i in range(n):
        for j in range(n):
            vx, vy = start + i * 0.8, y + 5 - (n - 1) * 0.4 - 0.1 + j * 0.8
            box(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)


def via3(cell, xc, yc):
    """via3 0.2 with met3 and met4 pads (0.09 / 0.065 round it)."""
    box(cell, VIA3, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    box(cell, MET3, xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)
    box(cell, MET4, xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)


def build_startup(layout):
    cell = layout.create_cell(NAME)
    # ---- vertical plan (um)
    rail_lo = (0.0, 1.6)                      # VSSA rail met1
    r_y0 = 2.40                               # poly bottom of the first resistor unit
    rx0 = 2.20                                # resistor poly starts here
    width = round(rx0 + RL + 2 * HEAD + 0.2 + 1.0 + TAPW + 0.4, 2)
    col_l = (0.40, 0.40 + TAPW)               # left tap column
    col_r = (width - 0.40 - TAPW, width - 0.40)
    ends, rpm_top = resistor(cell, rx0, r_y0)
    ptap_mid = (rpm_top + 1.0, rpm_top + 1.0 + TAPW)   # p-tap strip above R
    chn = Channel(CH_N, ptap_mid[1] + 0.55)
    yn1 = chn.top + 0.5 + 5.0                 # NMOS diffusion tops
    ring_n_top = (yn1 + 1.0, yn1 + 1.0 + TAPW)
    chg = Channel(CH_G, ring_n_top[1] + 0.5)
    ring_p_bot = (chg.top + 0.9, chg.top + 0.9 + TAPW)
    nwell_y0 = ring_p_bot[0] - 0.33
    yp0 = ring_p_bot[1] + 0.30 + BAR[1] + 0.1  # PMOS diffusion bottoms
    chp = Channel(CH_P, yp0 + 4.0 + 0.6)
    rail_hi_tap = (chp.top + 0.75, chp.top + 0.75 + TAPW)
    height = round(rail_hi_tap[1] + 1.1, 2)
    rail_hi = (chp.top + 0.4, height)

    # ---- marker, wells, taps, rails
    box(cell, HVI, 0, 0, width, height)
    box(cell, NWELL, 0, nwell_y0, width, height)
    # p-tap ring: bottom rail, strip above R, li side over the NMOS band, columns
    tap(cell, "p", col_l[0], 0.55, col_r[1], 0.55 + TAPW, reach=(col_l[1] + 0.2, col_r[0] - 0.2))
    box(cell, MET1, 0, rail_lo[0], width, rail_lo[1])
    mos.pin(cell, MET1, "VSSA", width / 2 - 2, 0.1, width / 2 + 2, rail_lo[1] - 0.1)
    tap(cell, "p", col_l[0], ptap_mid[0], col_r[1], ptap_mid[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2), metal=False)
    box(cell, LI, col_l[0] + 0.04, ptap_mid[0] + 0.04, col_r[1] - 0.04, ptap_mid[1] - 0.04)
    m1_from = rx0 + HEAD + 0.4                # leave room for the A and Y stubs
    mx = mos.cuts(m1_from + 0.2, col_r[0] - 0.3, mos.MCON_PITCH)
    yc = mid(ptap_mid)
    for cx in mx:
        box(cell, MCON, cx, yc - 0.085, cx + 0.17, yc + 0.085)
    box(cell, MET1, m1_from, ptap_mid[0] - 0.1, width, ptap_mid[1] + 0.1)
    tap(cell, "p", col_l[0], ring_n_top[0], col_r[1], ring_n_top[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2), metal=False)
    box(cell, LI, col_l[0] + 0.04, ring_n_top[0] + 0.04, col_r[1] - 0.04, ring_n_top[1] - 0.04)
    for x0, x1 in (col_l, col_r):
        tap(cell, "p", x0, 0.55, x1, ring_n_top[1], reach=(0.55 + TAPW + 0.2, ring_n_top[0] - 0.2))
        box(cell, LI, x0 + 0.04, 0.59, x1 - 0.04, ring_n_top[1] - 0.04)
    box(cell, MET1, 0, 0, 1.2, ring_n_top[1] - 0.3)
    box(cell, MET1, width - 1.2, 0, width, ring_n_top[1] - 0.3)
    # n-tap ring: bottom side li, top side under the VDDA rail, columns
    tap(cell, "n", col_l[0], ring_p_bot[0], col_r[1], ring_p_bot[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2), metal=False)
    box(cell, LI, col_l[0] + 0.04, ring_p_bot[0] + 0.04, col_r[1] - 0.04, ring_p_bot[1] - 0.04)
    tap(cell, "n", col_l[0], rail_hi_tap[0], col_r[1], rail_hi_tap[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2))
    for x0, x1 in (col_l, col_r):
        tap(cell, "n", x0, ring_p_bot[0], x1, rail_hi_tap[1], reach=(ring_p_bot[1] + 0.2, rail_hi_tap[0] - 0.2))
        box(cell, LI, x0 + 0.04, ring_p_bot[0] + 0.04, x1 - 0.04, rail_hi_tap[1] - 0.04)
    box(cell, MET1, 0, ring_p_bot[0] + 0.3, 1.2, height)
    box(cell, MET1, width - 1.2, ring_p_bot[0] + 0.3, width, height)
    box(cell, MET1, 0, rail_hi[0], width, rail_hi[1])
    mos.pin(cell, MET1, "VDDA", width / 2 - 2, rail_hi[0] + 0.1, width / 2 + 2, height - 0.1)

    # ---- resistor terminals up to channel N
    for net, (sx, sy) in ends.items():
        box(cell, MET1, sx - 0.145, sy, sx + 0.145, chn.y[net] + 0.16)
        chn.hit(cell, net, sx)

    # ---- NMOS band
    x = 5.6
    nrows = []
    nat = []
    for name, kind, w, L, strips, gate, diode in NROWS:
        if nrows and kind != nrows[-1][1] and nrows[-1][1] == "nvt":
            # the natives' ring closes here: a p-tap column (li) from the strip under channel N to the top side
            tx = x - GAP + 1.0
            tap(cell, "p", tx, ptap_mid[0], tx + TAPW, ring_n_top[1], reach=(ptap_mid[1] + 0.2, ring_n_top[0] - 0.2),
                metal=False)
            box(cell, LI, tx + 0.04, ptap_mid[0] + 0.04, tx + TAPW - 0.04, ring_n_top[1] - 0.04)
            x += 1.2
            enh_x0 = x
        r = mos.row(cell, kind, x, yn1 - w, w, [L] * (len(strips) - 1), ext=(0.13, BAR[1]))
        nrows.append((name, kind, r))
        if kind == "nvt":
            nat.append(r)
        yb = yn1 + BAR_C
        gx = gate_bar(cell, r, yb)
        for j, net in enumerate(strips):
            xc = mid(r.strips[j])
            bottom = r.m1[j][1]
            if net == "VSSA":
                box(cell, MET1, xc - 0.145, ptap_mid[0], xc + 0.145, bottom + 0.01)
            else:
                box(cell, MET1, xc - 0.145, chn.y[net] - 0.16, xc + 0.145, bottom + 0.01)
                chn.hit(cell, net, xc)
            if j in diode:
                box(cell, MET1, xc - 0.145, r.m1[j][3] - 0.01, xc + 0.145, yb)
        if gate in CH_G:
            g = gx[-1] if gate == "N2" else gx[0]     # N2 leaves at the right, next to its strap
            box(cell, MET1, g - 0.145, yb, g + 0.145, chg.y[gate] + 0.16)
            chg.hit(cell, gate, g)
        x = r.x1 + GAP
    n_x1 = x - GAP
    ymin = min(r.y0 for _, _, r in nrows)
    box(cell, HVNTM, enh_x0 - 0.185, ymin - 0.185, n_x1 + 0.185, yn1 + 0.185)
    box(cell, LVTN, nat[0].x0 - 0.18, min(r.y0 for r in nat) - 0.18, nat[-1].x1 + 0.18, yn1 + 0.18)
    gaps = [(nrows[i][2].x1 + nrows[i + 1][2].x0) / 2 for i in range(len(nrows) - 1)]

    # ---- PMOS band
    x = 5.6
    gate_stubs = [xx for xx in chg.xs.values() for xx in xx]   # NMOS gate stubs in channel G
    for name, w, L, strips, gate, diode in PROWS:
        r = mos.row(cell, "pfet", x, yp0, w, [L] * (len(strips) - 1), ext=(BAR[1], 0.13))
        yb = yp0 - BAR_C
        gx = gate_bar(cell, r, yb)
        for j, net in enumerate(strips):
            xc = mid(r.strips[j])
            top = r.m1[j][3]
            if net == "VDDA":
                box(cell, MET1, xc - 0.145, top - 0.01, xc + 0.145, rail_hi[0] + 0.1)
            else:
                box(cell, MET1, xc - 0.145, top - 0.01, xc + 0.145, chp.y[net] + 0.16)
                chp.hit(cell, net, xc)
            if j in diode:
                box(cell, MET1, xc - 0.145, yb, xc + 0.145, r.m1[j][1] + 0.01)
        free = [g for g in gx if all(abs(g - s) > 0.8 for s in gate_stubs)]
        assert free, name
        box(cell, MET1, free[0] - 0.145, chg.y[gate] - 0.16, free[0] + 0.145, yb)
        chg.hit(cell, gate, free[0])
        x = r.x1 + GAP
    p_x1 = x - GAP

    # ---- straps between channels (met3)
    for net, gi in STRAPS.items():
        sx = gaps[gi]
        ys = []
        for ch in (chn, chg, chp):
            if net in ch.y:
                via2(cell, sx, ch.y[net])
                ch.xs[net].append(sx)
                ys.append(ch.y[net])
        box(cell, MET3, sx - 0.2, min(ys), sx + 0.2, max(ys))

    # ---- MIMs: XCK (VDDA over B) left, XCB (B over VSSA) right
    cy = rail_hi[1] - 2.6 - 10                # capm bottom; the VDDA contact sits above it on the rail
    xcb = width - 1.6 - 10.2                  # XCB capm left edge
    xck = xcb - 0.2 - 3.0 - 10.2              # XCK capm left edge
    assert xck - 0.2 > p_x1 + 1.0, (xck, p_x1)
    assert cy - 0.2 > chg.y[PINS_G[-1]] + 0.6
    mim(cell, xck, cy)
    mim(cell, xcb, cy)
    # XCA (A over B) left of XCK: its bottom plate joins XCK's (B) by a met3 bridge; its top plate (A) is
    # reached on met4 from A's strap between the NMOS rows
    xca = xck - 0.2 - 3.0 - 10.2
    assert xca - 0.2 > p_x1 + 1.0, (xca, p_x1)
    mim(cell, xca, cy)
    box(cell, MET3, xca + 10.2, cy + 2.0, xck - 0.2, cy + 8.0)
    ax, sx, ay = xca + 5.0, gaps[STRAPS["A"]], chg.y["A"]
    via3(cell, sx, ay)
    box(cell, MET4, sx - 0.2, ay - 0.2, ax + 0.2, ay + 0.2)
    box(cell, MET4, ax - 0.2, ay - 0.2, ax + 0.2, cy + 1.0)
    # B: XCK's bottom plate has a tab to the right; a via2 onto the B track of channel P under it, and a via3
    # that XCB's top plate reaches on met4
    tab_x = xck + 10.2
    box(cell, MET3, tab_x - 0.1, cy + 4.6, tab_x + 1.0, chp.y["B"] + 0.3)
    via2(cell, tab_x + 0.5, chp.y["B"])
    chp.xs["B"].append(tab_x + 0.5)
    via3(cell, tab_x + 0.5, cy + 5.0)
    box(cell, MET4, tab_x + 0.3, cy + 4.6, xcb + 1.0, cy + 5.4)
    # VDDA: XCK's top plate up to a met3 island over the rail, down to the rail
    vx, vy = xck + 5.0, cy + 10 + 0.14 + 1.2 + 0.35
    box(cell, MET4, vx - 0.3, cy + 9.0, vx + 0.3, vy + 0.3)
    via3(cell, vx, vy)
    via2(cell, vx, vy)
    via1(cell, vx, vy)
    assert vy - 0.3 > rail_hi[0] and vy + 0.3 < height
    # VSSA: XCB's bottom plate down the right side onto the p-tap column
    sx, sy = width - 0.65, yn1 - 1.5
    box(cell, MET3, xcb + 9.2, sy - 0.3, sx + 0.25, sy + 0.3)
    box(cell, MET3, xcb + 9.2, sy - 0.3, xcb + 10.2, cy)
    via2(cell, sx, sy)
    via1(cell, sx, sy)

    # ---- buses and pins
    chn.draw(cell, right=width, pins=PINS_N)
    chg.draw(cell, right=width, pins=PINS_G)
    chp.draw(cell)
    return cell


def build_inverter(layout):
    """pd_logic: MP1 2/1 over MN1 1/1, gate PD, drains PDB."""
    cell = layout.create_cell(INV)
    width, height = 4.6, 9.2
    box(cell, HVI, 0, 0, width, height)
    tap(cell, "p", 0.3, 0.45, width - 0.3, 0.45 + TAPW)
    box(cell, MET1, 0, 0, width, 1.3)
    mos.pin(cell, MET1, "VSSA", 0.5, 0.1, width - 0.5, 1.2)
    n = mos.row(cell, "nfet", 1.0, 2.2, 1, [1], ext=(0.13, 2.2))
    p = mos.row(cell, "pfet", 1.0, 5.2, 2, [1], ext=(0.5, 0.13))
    box(cell, NWELL, 0, 4.5, width, height)
    tap(cell, "n", 0.4, 8.1, width - 0.4, 8.1 + TAPW)
    box(cell, MET1, 0, 7.8, width, height)
    mos.pin(cell, MET1, "VDDA", 0.5, 7.9, width - 0.5, height - 0.1)
    # sources to the rails, drains joined
    box(cell, MET1, n.m1[0][0], 1.0, n.m1[0][2], n.m1[0][1] + 0.01)
    box(cell, MET1, p.m1[0][0], p.m1[0][3] - 0.01, p.m1[0][2], 8.0)
    box(cell, MET1, n.m1[1][0], n.m1[1][1], n.m1[1][2], p.m1[1][3])
    # gate contact between the devices, PD out to the left on met2
    gx, gy = mid(n.gates[0]), 4.0
    poly_contact(cell, gx, gy)
    via1(cell, gx, gy)
    box(cell, MET2, 0, gy - 0.16, gx + 0.16, gy + 0.16)
    mos.pin(cell, MET2, "PD", 0, gy - 0.16, 0.5, gy + 0.16)
    dx = mid(n.strips[1])
    via1(cell, dx, gy)
    box(cell, MET2, dx - 0.16, gy - 0.16, width, gy + 0.16)
    mos.pin(cell, MET2, "PDB", width - 0.5, gy - 0.16, width, gy + 0.16)
    return cell


def build(layout):
    """Draw both cells into layout; returns (startup_cell, pd_logic_cell)."""
    return build_startup(layout), build_inverter(layout)


def main():
    os.makedirs(GDS_DIR, exist_ok=True)
    for k, name in enumerate((NAME, INV)):
        layout = db.Layout()
        layout.dbu = DBU
        cell = build(layout)[k]
        for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
            layout.delete_cell(other.cell_index())
        path = os.path.join(GDS_DIR, f"{name}.gds")
        layout.write(path)
        b = cell.dbbox()
        print(f"{path}: {cell.name} {b.width():.2f} x {b.height():.2f} um at ({b.left:.2f}, {b.bottom:.2f})")
        for lay in (MET1, MET2):
            for s in cell.each_shape(layout.layer(*PIN[lay])):
                if s.is_text():
                    print(f"  pin {s.text_string} {'met1' if lay == MET1 else 'met2'} at "
                          f"({s.text_pos.x * DBU:.3f}, {s.text_pos.y * DBU:.3f})")


if __name__ == "__main__":
    main()
