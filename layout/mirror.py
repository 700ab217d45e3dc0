"""Mirror layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mos  # noqa: E402
from mos import box, poly_contact, tap, via1, via2  # noqa: E402
from tech import HVI, LI, MET1, MET2, MET3, NWELL, POLY, PSDM  # noqa: E402

NAME = "mirror"
TAPW = mos.TAP_W
BELOW = 0.32            # n-tap strip to the diffusion above it
BAR = (0.30, 0.63)      # poly bar above the diffusion, from its top
ABOVE = 0.80            # diffusion top to the next tap strip
X0 = 2.52               # rows start here
PTAP = (0.30, 0.71)     # p-tap ring's left side
NTAP = (1.61, 2.02)     # n-tap ring's left side
# legs: nine drain-sharing pairs a row, B's three (L = 12) in the middle on the array's centre line,
# A, C, D either side, mirrored about it
SIDE = ["ACD", "CDA", "DAC", "ACD"]
LEGS = [t + "BBB" + t[::-1] for t in SIDE + SIDE[::-1]]
LEG_L = {"A": 8, "B": 12, "C": 8, "D": 8}
LEG_GATES = [8] + [LEG_L[d] for d in LEGS[0] for _ in (0, 1)] + [8]   # a dummy finger at each end
ROW_LEN = sum(LEG_GATES) + (len(LEG_GATES) + 1) * mos.STRIP
CASC = {"C1": "CDABBADC", "C2": "ABCDDCBA"}
DRAIN = {"A": "dA", "B": "dB", "C": "dO1", "D": "dO2"}
OUT = {"A": "VA", "B": "VB", "C": "VREF", "D": "VREF"}


def band_pitch(w):
    return TAPW + BELOW + w + ABOVE


def hbus(cell, x0, x1, y, width=0.5, layer=MET2):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vbus(cell, x, y0, y1, width=0.6, layer=MET3):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def mid(span):
    return (span[0] + span[1]) / 2


def to_tap_below(cell, r, j, tap_top):
    """Source strip j of row r joined to the n-tap strip below, in li and met1."""
    x0, x1 = r.strips[j]
    xc = (x0 + x1) / 2
    box(cell, LI, xc - 0.165, tap_top - 0.2, xc + 0.165, r.li[j][1] + 0.01)
    box(cell, MET1, xc - 0.145, tap_top - 0.2, xc + 0.145, r.m1[j][1] + 0.01)


def dummy_gate(cell, r, i, yc, tap_bottom):
    """Dummy finger i's gate tied to VDDA: a poly contact at bar height yc, li up to the n-tap strip above."""
    xc = mid(r.gates[i])
    poly_contact(cell, xc, yc, metal=False)
    box(cell, LI, xc - 0.165, yc, xc + 0.165, tap_bottom + 0.2)


def comb(cell, r, gates, bar_y, x_from=None, x_to=None, contacts=None):
    """Poly bar over gates (indices) at bar_y (centre), a contact on each, and a met1 strip along them.
    Returns the met1 strip's (x0, x1)."""
    g0, g1 = r.gates[gates[0]], r.gates[gates[-1]]
    box(cell, POLY, g0[0], bar_y - 0.165, g1[1], bar_y + 0.165)
    xs = [mid(r.gates[i]) for i in gates] if contacts is None else contacts
    for xc in xs:
        poly_contact(cell, xc, bar_y)
    a = min(xs) - 0.145 if x_from is None else x_from
    b = max(xs) + 0.145 if x_to is None else x_to
    box(cell, MET1, a, bar_y - 0.145, b, bar_y + 0.145)
    return a, b



def build(layout):
    """Draw the mirror into layout and return its top cell."""
    cell = layout.create_cell(NAME)
    # vertical plan
    ptap_bottom = (0.30, 1.00)
    ncb_y = 1.38
    nwell_y0 = 3.00
    tap_y = [3.33]                            # n-tap strips, bottom of each
    bands = [("X", 20)] + [("C1", 25), ("C2", 25)] + [(f"L{i}", 25) for i in range(8)]
    band_y = {}
    for name, w in bands:
        yb = tap_y[-1] + TAPW + BELOW
        band_y[name] = (yb, w)
        tap_y.append(yb + w + ABOVE)
    ntap_top = tap_y[-1] + TAPW
    ptap_top = (ntap_top + 0.9, ntap_top + 1.31)
    height = ptap_top[1] + 0.30
    xr_row = X0 + ROW_LEN                     # rows end
    ntap_r = (xr_row + 0.5, xr_row + 0.5 + TAPW)
    ptap_r = (ntap_r[1] + 0.9, ntap_r[1] + 1.31)
    width = ptap_r[1] + 0.30

    # wells, marker, rings
    box(cell, HVI, 0, 0, width, height)
    box(cell, NWELL, NTAP[0] - 0.33, nwell_y0, ntap_r[1] + 0.33, ntap_top + 0.33)
    inner = (NTAP[1] + 0.2, ntap_r[0] - 0.2)
    for y in tap_y:                           # n-tap strips, the ring's bottom and top among them
        tap(cell, "n", NTAP[0], y, ntap_r[1], y + TAPW, reach=inner)
        box(cell, LI, NTAP[0] + 0.04, y + 0.04, ntap_r[1] - 0.04, y + TAPW - 0.04)
        box(cell, MET1, NTAP[0] + 0.06, y + 0.06, ntap_r[1] - 0.06, y + TAPW - 0.06)
    for x0, x1 in (NTAP, ntap_r):
        tap(cell, "n", x0, tap_y[0], x1, ntap_top)
    # p-tap ring: met1 on the bottom side (the VSSA rail), li elsewhere
    pinner = (PTAP[1] + 0.2, ptap_r[0] - 0.2)
    tap(cell, "p", PTAP[0], ptap_bottom[0], ptap_r[1], ptap_bottom[1], reach=pinner)
    tap(cell, "p", PTAP[0], ptap_top[0], ptap_r[1], ptap_top[1], reach=pinner, metal=False)
    for x0, x1 in (PTAP, ptap_r):
        tap(cell, "p", x0, ptap_bottom[0], x1, ptap_top[1], reach=(ptap_bottom[1] + 0.2, ptap_top[0] - 0.2), metal=False)
        # li of the sides down onto the bottom side's li
        box(cell, LI, x0 + 0.04, ptap_bottom[0] + 0.04, x1 - 0.04, ptap_top[1] - 0.04)
    box(cell, LI, PTAP[0] + 0.04, ptap_top[0] + 0.04, ptap_r[1] - 0.04, ptap_top[1] - 0.04)
    mos.pin(cell, MET1, "VSSA", 0.1, 0.1, width - 0.1, 1.2)
    # VDDA rail: the n-tap ring's top side, widened to the block's top edge (over the p-tap ring's li)
    mos.pin(cell, MET1, "VDDA", 0.1, ntap_top - 0.35, width - 0.1, height - 0.1)
    for x0, x1 in (NTAP, ntap_r):             # the ring's sides carry met1 to the rail
        box(cell, MET1, x0 + 0.06, tap_y[0] + 0.06, x1 - 0.06, ntap_top - 0.06)

    vg_x = 5.0                                # VG trunk (met2) over the left dummies
    trunk_x = {"dA": xr_row - 7.6, "dB": xr_row - 6.1, "dO1": xr_row - 4.6, "dO2": xr_row - 3.1}
    vcas_x, out_x = 58.2, {"VA": 60.0, "VB": 61.6, "VREF": 63.2}
    ds_x = 41.0

    def tops(name):
        """A band's diffusion bottom and top, the top of the tap strip below it, the bottom of the one above."""
        yb, w = band_y[name]
        k = [n for n, _ in bands].index(name)
        return yb, yb + w, tap_y[k] + TAPW, tap_y[k + 1]

    # legs bands
    leg_bus = {"dA": 4.0, "dB": 9.0, "dO1": 14.0, "dO2": 19.0}
    for k in range(8):
        name = f"L{k}"
        yb, yt, below_top, above_bottom = tops(name)
        bar_y = yt + sum(BAR) / 2
        ng = len(LEG_GATES)
        r = mos.row(cell, "pfet", X0, yb, 25, LEG_GATES, ext=(0.13, BAR[1]))
        for j in [0, ng] + list(range(1, ng, 2)):
            to_tap_below(cell, r, j, below_top)
        for i in (0, ng - 1):
            dummy_gate(cell, r, i, bar_y, above_bottom)
        comb(cell, r, list(range(1, ng - 1)), bar_y, x_from=vg_x - 0.2)
        via1(cell, vg_x, bar_y)
        first = {}
        for p, dev in enumerate(LEGS[k]):
            j = 2 * p + 2
            net = DRAIN[dev]
            via1(cell, mid(r.strips[j]), yb + leg_bus[net])
            first.setdefault(net, mid(r.strips[j]))
        for net, y in leg_bus.items():
            hbus(cell, first[net] - 0.16, trunk_x[net] + 0.3, yb + y)
            via2(cell, trunk_x[net], yb + y)

    # cascode bands, with MS on the left
    casc_bus = {"dA": 21.0, "dB": 18.0, "dO1": 15.0, "dO2": 12.0, "VA": 3.0, "VB": 6.0, "VREF": 9.0}
    casc_x = xr_row - (10 * (3 * mos.STRIP + 8) + 9 * mos.GAP)
    low_bus = {}
    for name in ("C1", "C2"):
        yb, yt, below_top, above_bottom = tops(name)
        bar_y = yt + sum(BAR) / 2
        # MS half: 4 x 20/8 between dummies, diffusion on the band's floor
        m = mos.row(cell, "pfet", X0, yb, 20, [8] * 6, ext=(0.13, 5 + BAR[1]))
        for j in (0, 1, 3, 5, 6):
            to_tap_below(cell, m, j, below_top)
        for i in (0, 5):
            dummy_gate(cell, m, i, bar_y, above_bottom)
        comb(cell, m, [1, 2, 3, 4], bar_y, x_from=vg_x - 0.2)
        via1(cell, vg_x, bar_y)
        for j in (2, 4):
            via1(cell, mid(m.strips[j]), yb + 10)
        hbus(cell, mid(m.strips[2]) - 0.16, ds_x + 0.3, yb + 10)
        via2(cell, ds_x, yb + 10)
        # cascodes
        c = mos.row(cell, "pfet", casc_x, yb, 25, ([4, 4, "|"] * 10)[:-1], ext=(0.13, BAR[1]))
        for j in (0, 1, 2, 27, 28, 29):
            to_tap_below(cell, c, j, below_top)
        for i in (0, 1, 18, 19):
            dummy_gate(cell, c, i, bar_y, above_bottom)
        comb(cell, c, list(range(2, 18)), bar_y, x_from=vcas_x - 0.3)
        via1(cell, vcas_x, bar_y)
        via2(cell, vcas_x + 0.5, bar_y)
        box(cell, MET2, vcas_x - 0.16, bar_y - 0.16, vcas_x + 0.7, bar_y + 0.16)
        first, last = {}, {}
        for isl, dev in enumerate(CASC[name], start=1):
            s0, d, s1 = 3 * isl, 3 * isl + 1, 3 * isl + 2
            for j, net in ((s0, DRAIN[dev]), (s1, DRAIN[dev]), (d, OUT[dev])):
                via1(cell, mid(c.strips[j]), yb + casc_bus[net])
                first.setdefault(net, mid(c.strips[j]))
                last[net] = mid(c.strips[j])
        for net in DRAIN.values():
            y = yb + casc_bus[net]
            hbus(cell, first[net] - 0.16, trunk_x[net] + 0.3, y)
            via2(cell, trunk_x[net], y)
            low_bus.setdefault(net, y)
        for net in ("VA", "VB", "VREF"):
            y = yb + casc_bus[net]
            hbus(cell, out_x[net] - 0.3, last[net] + 0.16, y)
            via2(cell, out_x[net], y)
        if name == "C2":
            top_c2_bar = bar_y
            top_out = {net: yb + casc_bus[net] for net in ("VA", "VB", "VREF")}
            top_ds = yb + 10
    # leg trunks, down to the lower cascode band's buses
    for net, x in trunk_x.items():
        vbus(cell, x, low_bus[net] - 0.3, band_y["L7"][0] + leg_bus[net] + 0.3)
    # VA, VB, VREF down to the bottom edge
    for net, x in out_x.items():
        vbus(cell, x, 0.0, top_out[net] + 0.3)
        mos.pin(cell, MET3, net, x - 0.3, 0.0, x + 0.3, 0.6)

    # band X
    yb, yt, below_top, above_bottom = tops("X")
    bar_y = yt + sum(BAR) / 2
    mt = mos.row(cell, "pfet", X0, yb, 20, [2] * 6, ext=(0.13, BAR[1]))
    for j in (0, 1, 3, 5, 6):
        to_tap_below(cell, mt, j, below_top)
    for i in (0, 5):
        dummy_gate(cell, mt, i, bar_y, above_bottom)
    comb(cell, mt, [1, 2, 3, 4], bar_y, x_from=vg_x - 0.2)
    via1(cell, vg_x, bar_y)
    ct = mos.row(cell, "pfet", 20.0, yb, 20, [4] * 4, ext=(0.13, BAR[1]))
    cs = mos.row(cell, "pfet", ct.x1 + mos.GAP, yb, 20, [2, 2], ext=(0.13, BAR[1]))
    mcb = mos.row(cell, "pfet", cs.x1 + mos.GAP, yb, 8, [16], ext=(0.13, 12 + BAR[1]))
    sw = mos.row(cell, "pfet", mcb.x1 + 1.2, yb, 2, [1, 1], ext=(0.13, 18 + BAR[1]))
    to_tap_below(cell, mcb, 0, below_top)
    box(cell, PSDM, ct.x0 - mos.IMPLANT, yb - mos.IMPLANT, mcb.x1 + mos.IMPLANT, yt + mos.IMPLANT)  # one implant
    to_tap_below(cell, sw, 1, below_top)
    # MV (8 x 20/8 between dummies) and its cascode CV (2 x 2/2, gate on VSSA), the temperature
    # sensor's leg
    mv = mos.row(cell, "pfet", sw.x1 + 1.5, yb, 20, [8] * 10, ext=(0.13, BAR[1]))
    cv = mos.row(cell, "pfet", mv.x1 + mos.GAP, yb, 2, [2, 2], ext=(0.13, 18 + BAR[1]))
    box(cell, PSDM, mv.x0 - mos.IMPLANT, yb - mos.IMPLANT, cv.x1 + mos.IMPLANT, yt + mos.IMPLANT)
    for j in (0, 1, 3, 5, 7, 9, 10):
        to_tap_below(cell, mv, j, below_top)
    for i in (0, 9):
        dummy_gate(cell, mv, i, bar_y, above_bottom)
    # VCAS bar over CT, CS and MCB
    box(cell, POLY, ct.gates[0][0], bar_y - 0.165, mcb.gates[0][1], bar_y + 0.165)
    xs = [mid(g) for g in ct.gates + cs.gates + mcb.gates]
    for xc in xs:
        poly_contact(cell, xc, bar_y)
    vcas_drain = mid(mcb.strips[1])
    box(cell, MET1, xs[0] - 0.145, bar_y - 0.145, vcas_drain + 0.145, bar_y + 0.145)
    box(cell, MET1, vcas_drain - 0.145, mcb.m1[1][1], vcas_drain + 0.145, bar_y)
    # PDB bar over the two switches
    box(cell, POLY, sw.gates[0][0], bar_y - 0.165, sw.gates[1][1], bar_y + 0.165)
    for g in sw.gates:
        poly_contact(cell, mid(g), bar_y)
    box(cell, MET1, mid(sw.gates[0]) - 0.145, bar_y - 0.145, mid(sw.gates[1]) + 0.145, bar_y + 0.145)
    via1(cell, mid(sw.gates[1]), bar_y)
    hbus(cell, mid(sw.gates[1]) - 0.16, width, bar_y, width=0.4)
    mos.pin(cell, MET2, "PDB", width - 0.6, bar_y - 0.2, width, bar_y + 0.2)
    # band X buses
    xb = {"VCAS": yb + 0.6, "VG": yb + 1.4, "dT": yb + 4.0, "NB": yb + 7.0, "S": yb + 10.0, "dS": yb + 13.0}
    for j in (2, 4):
        via1(cell, mid(mt.strips[j]), xb["dT"])
    for j in (0, 2, 4):
        via1(cell, mid(ct.strips[j]), xb["dT"])
    hbus(cell, mid(mt.strips[2]) - 0.16, mid(ct.strips[4]) + 0.16, xb["dT"])
    for j in (1, 3):
        via1(cell, mid(ct.strips[j]), xb["NB"])
    for j in (0, 2):
        via1(cell, mid(cs.strips[j]), xb["dS"])
    hbus(cell, mid(cs.strips[0]) - 0.16, mid(cs.strips[2]) + 0.16, xb["dS"])
    via2(cell, ds_x, xb["dS"])
    vbus(cell, ds_x, xb["dS"] - 0.3, top_ds + 0.3)
    via1(cell, mid(cs.strips[1]), xb["S"])
    # S and NB leave on the left in met3
    s_x = 19.2
    hbus(cell, s_x - 0.3, mid(cs.strips[1]) + 0.16, xb["S"])
    via2(cell, s_x, xb["S"])
    box(cell, MET3, 0.0, xb["S"] - 0.3, s_x + 0.25, xb["S"] + 0.3)
    mos.pin(cell, MET3, "S", 0.0, xb["S"] - 0.3, 0.6, xb["S"] + 0.3)
    # VCAS bus: MCB's drain, MPC's drain, NCB's drain, the cascode bars, out on the right
    via1(cell, vcas_drain, xb["VCAS"])
    via1(cell, mid(sw.strips[0]), xb["VCAS"])
    via1(cell, mid(sw.strips[2]), xb["VG"])
    hbus(cell, 45.0, width, xb["VCAS"], width=0.4)
    mos.pin(cell, MET2, "VCAS", width - 0.6, xb["VCAS"] - 0.2, width, xb["VCAS"] + 0.2)
    via2(cell, vcas_x + 0.5, xb["VCAS"])
    vbus(cell, vcas_x + 0.5, xb["VCAS"] - 0.3, top_c2_bar + 0.3)
    # VG bus from the trunk to MPG's drain and on to MV, up to MV's bar in met1 over its left dummy
    vg_r = mid(mv.gates[0])
    hbus(cell, vg_x - 0.5, vg_r + 0.16, xb["VG"], width=0.4)
    via1(cell, vg_r, xb["VG"])
    comb(cell, mv, list(range(1, 9)), bar_y, x_from=vg_r - 0.145)
    box(cell, MET1, vg_r - 0.145, xb["VG"], vg_r + 0.145, bar_y)
    # CV's bar to VSSA: met3 down to the bottom rail, beside VTS's trunk
    vc_r = cv.x1 + 0.6
    comb(cell, cv, [0, 1], bar_y, x_to=vc_r + 0.145)
    y_cv = yb + 16.5                         # under PDB's bus, over dS's
    box(cell, MET1, vc_r - 0.145, y_cv, vc_r + 0.145, bar_y)
    via1(cell, vc_r, y_cv)
    via2(cell, vc_r, y_cv)
    vbus(cell, vc_r, 0.4, y_cv + 0.25)
    via2(cell, vc_r, 0.65)
    via1(cell, vc_r, 0.65)
    # dV: MV's drains to CV's sources, at the S bus's height (that bus ends left of MV)
    for j in (2, 4, 6, 8):
        via1(cell, mid(mv.strips[j]), xb["S"])
    for j in (0, 2):
        box(cell, MET1, mid(cv.strips[j]) - 0.145, cv.m1[j][3] - 0.01, mid(cv.strips[j]) + 0.145,
            xb["S"] + 0.2)
        via1(cell, mid(cv.strips[j]), xb["S"])
    hbus(cell, mid(mv.strips[2]) - 0.16, mid(cv.strips[2]) + 0.16, xb["S"])
    # VTS: CV's drain, at the dS bus's height, down to the bottom edge in met3
    vts_x = mid(cv.strips[1]) + 0.55
    box(cell, MET1, mid(cv.strips[1]) - 0.145, cv.m1[1][3] - 0.01, mid(cv.strips[1]) + 0.145,
        xb["dS"] + 0.2)
    via1(cell, mid(cv.strips[1]), xb["dS"])
    hbus(cell, mid(cv.strips[1]) - 0.16, vts_x + 0.185, xb["dS"], width=0.37)
    via2(cell, vts_x, xb["dS"])
    vbus(cell, vts_x, 0.0, xb["dS"] + 0.25)
    mos.pin(cell, MET3, "VTS", vts_x - 0.3, 0.0, vts_x + 0.3, 0.6)
    # VG trunk, out at the top edge
    box(cell, MET2, vg_x - 0.5, xb["VG"] - 0.2, vg_x + 0.5, height)
    mos.pin(cell, MET2, "VG", vg_x - 0.5, height - 1.0, vg_x + 0.5, height)

    # NCB under the N-well: 4 x 1.25/2, sources on the p-tap, drains up to the VCAS bus, gates (NB) up in met3
    n = mos.row(cell, "nfet", 43.0, ncb_y, 1.25, [2] * 4, ext=(0.13, 0.465))
    for j in (0, 2, 4):
        box(cell, LI, n.li[j][0], ptap_bottom[1] - 0.2, n.li[j][2], n.li[j][1] + 0.01)
        box(cell, MET1, n.m1[j][0], 1.0, n.m1[j][2], n.m1[j][1] + 0.01)
    gx, gy = mid(n.gates[0]), n.y1 + 0.3
    box(cell, POLY, n.gates[0][0], gy - 0.165, n.gates[-1][1], gy + 0.165)
    poly_contact(cell, gx, gy)
    via1(cell, gx, gy)
    box(cell, MET2, gx - 0.16, gy - 0.16, gx + 0.185, gy + 0.7)
    via2(cell, gx, gy + 0.55)
    vbus(cell, gx, gy + 0.3, xb["NB"] + 0.3)
    via2(cell, gx, xb["NB"])
    ym = (n.y0 + n.y1) / 2
    for j in (1, 3):
        via1(cell, mid(n.strips[j]), ym)
    hbus(cell, mid(n.strips[1]) - 0.16, mid(n.strips[3]) + 0.16, ym, width=0.32)
    dx = mid(n.strips[1])
    box(cell, MET2, dx - 0.2, ym - 0.16, dx + 0.2, xb["VCAS"] + 0.2)  # meets the VCAS bus
    # NB bus: CT's drains to NCB's gate, out on the left in met3
    nb_x = 20.2
    hbus(cell, nb_x - 0.3, gx + 0.3, xb["NB"])
    via2(cell, nb_x, xb["NB"])
    box(cell, MET3, 0.0, xb["NB"] - 0.3, nb_x + 0.25, xb["NB"] + 0.3)
    mos.pin(cell, MET3, "NB", 0.0, xb["NB"] - 0.3, 0.6, xb["NB"] + 0.3)
    return cell


def main():
    mos.write_gds(build, NAME)


if __name__ == "__main__":
    main()
