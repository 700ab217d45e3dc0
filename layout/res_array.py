#!/usr/bin/env python3
"""Resistor array layout (floor plan, wiring and pins: doc/layout.rst)."""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import gen_res_array  # noqa: E402  (the strings' units and the switches' widths, as the schematic has them)
import mos  # noqa: E402
import tech  # noqa: E402

NAME = "res_array"

# unit geometry (um), as the kit's generator draws res_high_po 1p41
W = 1.41            # poly width = resistor width
L = 14.67           # poly-resistor id (66/13) length = the model's l
HEAD = 2.08         # poly past the body at each end: a 2.0 um licon slot and 0.08 surround
DX = W + 0.48       # column pitch: 0.48 poly-resistor spacing (the generator's)
POLY_LEN = L + 2 * HEAD

# array
ROWS = 5
ACTIVE = 67         # active units a row: 5 x 67 = 141 + 137 + 13 + 40 + four spare places
COLS = ACTIVE + 2   # a dummy at each end
# spare places (row, column), dummies: the four places round R2's centre unit (two R1a places
# above and below it, two R1b places beside it), so the spares are mirrored about both axes
SPARES = [(1, 34), (3, 34), (2, 33), (2, 35)]
# places whose R1 string is exchanged (row, column): the interleave leaves 142 R1a and 140 R1b
# places, the spares take two of each, and these three set 141 and 137 with each string's centroid
# still at the array's centre
SWAPS = {(1, 33): "R1a", (3, 33): "R1a", (2, 32): "R1b"}

# wiring (um)
TW = 0.26           # met1 track / met2 stub width
TP = 0.50           # track pitch
MARGIN = 0.30       # head met1 to the nearest track
STUB_DX = 0.40      # stub offset from the column centre: up-stubs left, down-stubs right
RINGW = 1.50        # side ring met1 width
RAILH = 2.00        # bottom and top rail met1 height
GUTTER = 3.00       # ring to the first poly: jumper slots
SLOT0 = RINGW + 0.55
SLOTP = 0.60

STRINGS = ["R1a", "R1b", "R2", "R3"]
PORTS = {"R1a": ("VA", "VSSA"), "R1b": ("VB", "VSSA"), "R2": ("VB", "E2"), "R3": ("VREF", "r3_fixed")}
# units of each string, as the schematic's generator has them
COUNTS = {name: units for name, _first, _last, units, _why in gen_res_array.STRINGS}

# trim band: units left to right with their (bottom, top) nets; None is a dummy
TRIM_ROW = ROWS
SEGMENTS = [("R3t0", 8, "r3_b0", "VSSA"), ("R3t1", 4, "r3_b0", "r3_b1"), ("R3t2", 2, "r3_b2", "r3_b1"),
            ("R3t3", 1, "r3_b2", "r3_b3"), ("R3s", 8, "r3_fixed", "r3_b3")]
TRIM_UNITS = [None] + [(b, t) for _, n, b, t in SEGMENTS for _ in range(n)] + [None]
# switches left to right: name, gate, the two nets of its strips (outer first), width (um, from
# the schematic's generator). XSW0 nearest the units: its 457 ohm segment feels the wires most
WIDTH = {name: width for name, _drain, _gate, _source, width, _why in gen_res_array.SWITCHES}
SWITCHES = [("XSW0", "TRIM0", "VSSA", "r3_b0", WIDTH["XSW0"]),
            ("XSW1", "TRIM1", "r3_b1", "r3_b0", WIDTH["XSW1"]),
            ("XSW2", "TRIM2", "r3_b1", "r3_b2", WIDTH["XSW2"]),
            ("XSW3", "TRIM3", "r3_b3", "r3_b2", WIDTH["XSW3"])]
UP_NETS = ("r3_b3", "r3_b1")        # heads on top: the switch bus rises to the top channel
FINGER_W, FINGER_L = 12.5, 0.5      # the widest finger; every switch's fingers are equal
RES_TO_TAP = 0.80   # trim row's last poly to the switch ring (poly.9 asks 0.48)
TAP_TO_DIFF = 0.50
BAR = (0.30, 0.63)  # gate bar, off the diffusion's top edge
BUS_IN = 1.50       # switch buses, in from the diffusion's edges


def row_pattern(row):
    """Names of the 69 units of a row, left to right ('D' is a dummy)."""
    if row % 2 == 0:
        r3 = {5, 13, 21, 29, 37, 45, 53, 61}
        r2 = {17, 33, 49}
    else:
        r3 = {3, 11, 19, 27, 39, 47, 55, 63}
        r2 = {31, 35}
    free = [p for p in range(ACTIVE) if p not in r3 and p not in r2]
    n = len(free)
    ab = []
    for i in range(n):
        if row == 0:                      # A B ... A B; row 4 mirrors it
            ab.append("R1a" if i % 2 == 0 else "R1b")
        elif row == ROWS - 1:
            ab.append("R1b" if i % 2 == 0 else "R1a")
        else:                             # mirrored about the centre: A at both ends
            j = i if i < (n + 1) // 2 else n - 1 - i
            ab.append("R1a" if j % 2 == 0 else "R1b")
    names = []
    k = 0
    for p in range(ACTIVE):
        if p in r3:
            names.append("R3")
        elif p in r2:
            names.append("R2")
        else:
            names.append(SWAPS.get((row, p + 1), ab[k]))
            k += 1
        if (row, p + 1) in SPARES:        # a spare keeps its neighbours' order
            names[-1] = "D"
    return ["D"] + names + ["D"]


def runs(items):
    """(first, last, value) of each run of equal neighbours in items."""
    out = []
    for i, item in enumerate(items):
        if out and out[-1][2] == item:
            out[-1] = (out[-1][0], i, item)
        else:
            out.append((i, i, item))
    return out


def um(v):
    return int(round(v * 1000 / 5)) * 5


def box(cell, layer_idx, x1, y1, x2, y2):
    cell.shapes(layer_idx).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def build(layout):
    layout.dbu = tech.DBU
    li = {k: layout.layer(*v) for k, v in {
        "poly": tech.POLY, "polyres": tech.POLY_RES, "licon": tech.LICON, "li": tech.LI,
        "mcon": tech.MCON, "met1": tech.MET1, "via": tech.VIA, "met2": tech.MET2,
        "rpm": tech.RPM, "psdm": tech.PSDM, "npc": tech.NPC, "tap": tech.TAP,
        "m1lbl": tech.LABEL[tech.MET1], "m1pin": tech.PIN[tech.MET1],
        "m2lbl": tech.LABEL[tech.MET2], "m2pin": tech.PIN[tech.MET2]}.items()}

    # ---- the unit: poly, id layer, two heads up to met1; origin at the poly's lower left
    unit = layout.create_cell(NAME + "_unit")
    box(unit, li["poly"], 0, 0, W, POLY_LEN)
    box(unit, li["polyres"], 0, HEAD, W, HEAD + L)
    cx = W / 2
    for y0, sgn in ((0.0, 1), (POLY_LEN, -1)):         # bottom head grows up, top head down
        def yy(d):
            return y0 + sgn * d
        for xs in (0.255, W - 0.445):                     # two 0.19 x 2.0 slots, 0.52 apart
            box(unit, li["licon"], xs, yy(0.08), xs + 0.19, yy(2.08))
        box(unit, li["li"], 0, yy(0), W, yy(2.16))
        box(unit, li["met1"], cx - 0.655, yy(0.03), cx + 0.655, yy(2.135))
        for i in range(6):                                 # 4 x 6 mcons, 0.36 pitch
            for xo in (-0.625, -0.265, 0.095, 0.455):
                box(unit, li["mcon"], cx + xo, yy(0.10 + 0.36 * i), cx + xo + 0.17, yy(0.27 + 0.36 * i))

    top = layout.create_cell(NAME)

    # ---- placement: channel heights from the track count, found by a first pass
    pattern = [row_pattern(r) for r in range(ROWS)]
    for s in STRINGS:                   # check: every string's centroid at the array's centre
        places = [(r, c) for r in range(ROWS) for c in range(COLS) if pattern[r][c] == s]
        assert sum(2 * r - ROWS + 1 for r, _ in places) == 0, s
        assert sum(2 * c - COLS + 1 for _, c in places) == 0, s
    x_poly0 = RINGW + GUTTER

    def xc(col):
        return x_poly0 + col * DX + W / 2

    # series links: per channel, net -> via points (x, kind); kind: "up" (stub to the head of the
    # row below), "down" (stub to the head of the row above), "gutter" (jumper or pin), "ring",
    # "bus" (stub to a switch's bus or gate line, whose end is in bus_end)
    chan = [dict() for _ in range(ROWS + 2)]
    jumpers = []                                        # (x, net, lower channel)
    bus_end = {}                                        # (channel, net, x) -> (y, via1 there)
    slot = {s: k for k, s in enumerate(STRINGS)}
    width = x_poly0 + (COLS - 1) * DX + W + GUTTER + RINGW
    left_gutter = [SLOT0 + k * SLOTP for k in range(4)]
    right_gutter = [width - SLOT0 - k * SLOTP for k in range(4)]
    pin_nets = {}                                       # net -> (channel, side)

    def add(ch, net, x, kind):
        pts = chan[ch].setdefault(net, [])
        if (x, kind) not in pts:
            pts.append((x, kind))

    def head(row, col, end, net):
        """join a unit's head to net in its channel; returns the channel"""
        if end == "top":
            add(row + 1, net, xc(col) - STUB_DX, "up")
            return row + 1
        add(row, net, xc(col) + STUB_DX, "down")
        return row

    for s in STRINGS:
        units = []
        for r in range(ROWS):
            cols = [c for c in range(COLS) if pattern[r][c] == s]
            units += [(r, c) for c in (cols if r % 2 == 0 else cols[::-1])]
        assert len(units) == COUNTS[s], (s, len(units))
        first, last = PORTS[s]
        add(0, first, left_gutter[0], "gutter")
        pin_nets[first] = (0, "left")
        prev_ch = 0
        for k, (r, c) in enumerate(units):
            node = first if k == 0 else f"{s}_{k}"
            if prev_ch == r - 1:                          # left the last row at its bottom head
                gx = (right_gutter if (r - 1) % 2 == 0 else left_gutter)[slot[s]]
                add(r - 1, node, gx, "gutter")
                jumpers.append((gx, node, r - 1))
                add(r, node, gx, "gutter")
                prev_ch = r
            entry = "bot" if prev_ch == r else "top"
            head(r, c, entry, node)
            nxt = last if k == len(units) - 1 else f"{s}_{k + 1}"
            prev_ch = head(r, c, "top" if entry == "bot" else "bot", nxt)
        if last == "VSSA":
            add(prev_ch, "VSSA", width - RINGW / 2, "ring")   # run into the right ring
        elif last == "r3_fixed":
            if prev_ch == ROWS - 1:                       # left row 4 at its bottom: up the gutter
                gx = right_gutter[slot[s]]
                add(prev_ch, last, gx, "gutter")
                jumpers.append((gx, last, prev_ch))
                add(ROWS, last, gx, "gutter")
        else:
            add(prev_ch, last, right_gutter[0], "gutter")
            pin_nets[last] = (prev_ch, "right")

    # spare places: both heads to VSSA
    for r, c in SPARES:
        for end in ("bot", "top"):
            add(head(r, c, end, "VSSA"), "VSSA", width - RINGW / 2, "ring")

    # trim heads: one stub a run, at its switch end (the top VSSA run meets the rail)
    trim_cols = len(TRIM_UNITS)
    for side, end in ((0, "bot"), (1, "top")):
        for i0, i1, net in runs([u[side] if u else None for u in TRIM_UNITS]):
            if net is None or net == "VSSA":
                continue
            head(TRIM_ROW, i1, end, net)

    # switch islands and their stub columns
    ring_x0 = xc(trim_cols - 1) + W / 2 + RES_TO_TAP           # the switch ring's left tap strip
    x = ring_x0 + mos.TAP_W + TAP_TO_DIFF
    plan = []
    for name, gate, outer, inner, width_um in SWITCHES:
        fingers = math.ceil(width_um / FINGER_W - 1e-9)
        span = (fingers + 1) * mos.STRIP + fingers * FINGER_L
        cols = [c for c in range(COLS) if x + 0.6 < xc(c) + STUB_DX < x + span - 0.6]
        plan.append((name, gate, outer, inner, fingers, width_um / fingers, x, cols))
        x += span + mos.GAP
    ring_x1 = x - mos.GAP + TAP_TO_DIFF + mos.TAP_W
    # keep the HVI 0.3 off the array's right ring tap
    assert ring_x1 + 0.2 + 0.3 < width - 1.05, "switches overrun the right ring"
    stub = {}                                           # (switch, net) -> (channel, x)
    for name, gate, outer, inner, fingers, finger_w, x0, cols in plan:
        assert len(cols) >= 2, name
        middle = cols[(len(cols) - 1) // 2]           # the up bus's stub and the down bus's share it
        for net, col in ((gate, cols[-1]), (outer, middle), (inner, middle)):
            if net == "VSSA":
                continue
            ch = TRIM_ROW + 1 if net in UP_NETS or net == gate else TRIM_ROW
            stub[(name, net)] = (ch, xc(col) + STUB_DX)
            add(ch, net, xc(col) + STUB_DX, "bus")
        add(TRIM_ROW + 1, gate, right_gutter[0], "gutter")
        pin_nets[gate] = (TRIM_ROW + 1, "right")

    # track assignment in each channel (greedy on intervals; the trim bits last, in order)
    gates = sorted(sw[1] for sw in SWITCHES)
    tracks = []
    for ch in range(ROWS + 2):
        segs = sorted((min(x for x, _ in pts) - 0.35, max(x for x, _ in pts) + 0.35, net)
                      for net, pts in chan[ch].items())
        segs.sort(key=lambda seg: gates.index(seg[2]) if seg[2] in gates else -1)
        ends_at = []
        assign = {}
        for lo, hi, net in segs:
            free = [] if net in gates else [t for t, e in enumerate(ends_at) if lo - e >= 0.4]
            if free:
                assign[net] = free[0]
                ends_at[free[0]] = hi
            else:
                assign[net] = len(ends_at)
                ends_at.append(hi)
        tracks.append((segs, assign, len(ends_at)))
    ntr = max(n for _, _, n in tracks)
    chan_h = 2 * MARGIN + ntr * TW + (ntr - 1) * (TP - TW)     # head met1 to head met1
    poly_gap = chan_h - 0.06                                    # head met1 is 0.03 inside the poly
    row_pitch = POLY_LEN + poly_gap
    y_row0 = RAILH + chan_h + 0.03                              # the bottom rail stands for a head

    def y_row(r):
        return y_row0 + r * row_pitch

    def y_track(ch, t):
        """centre of track t in channel ch (channel ch lies below row ch)"""
        base = y_row(ch) + 0.03 - chan_h                        # top of the head met1 (or rail) below
        return base + MARGIN + TW / 2 + t * TP

    height = y_row(TRIM_ROW + 1) + 0.03 + RAILH                 # the top rail stands for a head

    # ---- units and implants
    for r in range(TRIM_ROW + 1):
        ncols = COLS if r < TRIM_ROW else trim_cols
        for c in range(ncols):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(um(x_poly0 + c * DX), um(y_row(r)))))
        x1, x2 = x_poly0, x_poly0 + (ncols - 1) * DX + W
        y1, y2 = y_row(r), y_row(r) + POLY_LEN
        box(top, li["rpm"], x1 - 0.20, y1 - 0.20, x2 + 0.20, y2 + 0.20)
        box(top, li["psdm"], x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        box(top, li["npc"], x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
        # dummies: both heads to the side rings on met1 (the trim row's right one to the switch ring)
        right = width if r < TRIM_ROW else ring_x0 + mos.TAP_W / 2
        for c, xr in ((0, 0.0), (ncols - 1, right)):
            for yh in (y1 + 0.03, y2 - 2.135):
                box(top, li["met1"], xr, yh, xc(c), yh + 2.105)

    # ---- trim heads: met1 across each run of one net; the top VSSA run up to the rail
    y_trim = y_row(TRIM_ROW)
    for side, (ylo, yhi) in ((0, (y_trim + 0.03, y_trim + 2.135)),
                             (1, (y_trim + POLY_LEN - 2.135, y_trim + POLY_LEN - 0.03))):
        for i0, i1, net in runs([u[side] if u else None for u in TRIM_UNITS]):
            if net is None:
                continue
            if net == "VSSA":
                box(top, li["met1"], 0, ylo, xc(i1) + 0.655, height)
            else:
                box(top, li["met1"], xc(i0) - 0.655, ylo, xc(i1) + 0.655, yhi)

    def via(x, y):
        box(top, li["via"], x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via_pair(x, y, along_x):
        """two vias side by side, with a met2 pad that encloses them (0.065 / 0.085)"""
        d = 0.16
        if along_x:
            via(x - d, y)
            via(x + d, y)
            box(top, li["met2"], x - d - 0.14, y - 0.16, x + d + 0.14, y + 0.16)
        else:
            via(x, y - d)
            via(x, y + d)

    # ---- switches: HVI, the p+ tap ring, fingers, buses and gate lines
    sy0 = y_trim + 0.10                                         # bottom tap strip
    dy0 = sy0 + mos.TAP_W + TAP_TO_DIFF                         # diffusion
    dy1 = dy0 + FINGER_W                                        # the top of the widest fingers
    sy1 = y_trim + POLY_LEN - 0.20                              # top of the top tap strip
    mos.box(top, tech.HVI, ring_x0 - 0.2, sy0 - 0.2, ring_x1 + 0.2, sy1 + 0.2)
    inner_y = (sy0 + mos.TAP_W + 0.2, sy1 - mos.TAP_W - 0.2)
    for x0, x1 in ((ring_x0, ring_x0 + mos.TAP_W), (ring_x1 - mos.TAP_W, ring_x1)):
        mos.tap(top, "p", x0, sy0, x1, sy1, reach=inner_y)
    for y0, y1 in ((sy0, sy0 + mos.TAP_W), (sy1 - mos.TAP_W, sy1)):
        mos.tap(top, "p", ring_x0, y0, ring_x1, y1)
        ym = (y0 + y1) / 2
        mos.box(top, tech.LI, ring_x0 + 0.04, y0 + 0.04, ring_x1 - 0.04, y1 - 0.04)
        mos.box(top, tech.MET1, ring_x0 + 0.06, ym - 0.145, width - RINGW / 2, ym + 0.145)   # to the ring
    for x0 in (ring_x0, ring_x1 - mos.TAP_W):
        mos.box(top, tech.LI, x0 + 0.04, sy0 + 0.04, x0 + mos.TAP_W - 0.04, sy1 - 0.04)
        xm = x0 + mos.TAP_W / 2
        mos.box(top, tech.MET1, xm - 0.145, sy0 + 0.06, xm + 0.145, sy1 - 0.06)
    y_bus = {"up": dy1 - BUS_IN, "down": dy0 + BUS_IN}
    y_gate = dy1 + (BAR[0] + BAR[1]) / 2
    for name, gate, outer, inner, fingers, finger_w, x0, cols in plan:
        r = mos.row(top, "nfet", x0, dy1 - finger_w, finger_w, [FINGER_L] * fingers, ext=(0.13, BAR[1]))
        for net, strips in ((outer, range(0, fingers + 1, 2)), (inner, range(1, fingers + 1, 2))):
            xs = [(r.strips[j][0] + r.strips[j][1]) / 2 for j in strips]
            if net == "VSSA":                                   # down to the ring in li and met1
                ym = sy0 + mos.TAP_W / 2
                for j, xm in zip(strips, xs):
                    mos.box(top, tech.LI, xm - 0.165, ym, xm + 0.165, r.li[j][1] + 0.01)
                    mos.box(top, tech.MET1, xm - 0.145, ym, xm + 0.145, r.m1[j][1] + 0.01)
                continue
            yb = y_bus["up" if net in UP_NETS else "down"]
            for xm in xs:
                mos.via1(top, xm, yb)
            mos.box(top, tech.MET2, xs[0] - 0.16, yb - 0.25, xs[-1] + 0.16, yb + 0.25)
            ch, xs_ = stub[(name, net)]
            bus_end[(ch, net, xs_)] = (yb, False)
        # gate bar, contacts and the gate line; its stub to the top channel
        box(top, li["poly"], r.gates[0][0], dy1 + BAR[0], r.gates[-1][1], dy1 + BAR[1])
        gx = [(g0 + g1) / 2 for g0, g1 in r.gates]
        for xm in gx:
            mos.poly_contact(top, xm, y_gate)
        ch, xs_ = stub[(name, gate)]
        mos.box(top, tech.MET1, gx[0] - 0.145, y_gate - 0.175, max(gx[-1], xs_) + 0.16, y_gate + 0.175)
        bus_end[(ch, gate, xs_)] = (y_gate, True)

    # one n+ implant over the four islands (nsdm.1)
    mos.box(top, tech.NSDM, plan[0][6] - mos.IMPLANT, dy0 - mos.IMPLANT, ring_x1 - mos.TAP_W - TAP_TO_DIFF
            + mos.IMPLANT, dy1 + mos.IMPLANT)

    # ---- tracks (met1) and stubs (met2)
    for ch in range(ROWS + 2):
        segs, assign, _ = tracks[ch]
        for lo, hi, net in segs:
            yt = y_track(ch, assign[net])
            box(top, li["met1"], lo, yt - TW / 2, hi, yt + TW / 2)
            for x, kind in chan[ch][net]:
                if kind == "ring":
                    continue
                if kind == "gutter":
                    via(x, yt)
                    continue
                via_pair(x, yt, True)
                if kind == "bus":
                    yh, at_via = bus_end[(ch, net, x)]
                    if at_via:
                        mos.via1(top, x, yh)
                    lo_, hi_ = (yt - 0.16, yh) if yh > yt else (yh, yt + 0.16)
                    box(top, li["met2"], x - TW / 2, lo_, x + TW / 2, hi_)
                    continue
                if kind == "down":
                    yh = y_row(ch) + 0.46                          # vias on the bottom head of row ch
                else:
                    yh = y_row(ch - 1) + POLY_LEN - 0.46           # vias on the top head of row ch - 1
                via_pair(x, yh, False)
                lo_, hi_ = (yh - 0.32, yt + 0.16) if yh < yt else (yt - 0.16, yh + 0.32)
                box(top, li["met2"], x - TW / 2, lo_, x + TW / 2, hi_)

    # ---- jumpers (met2) in the side gutters
    for gx, net, ch in jumpers:
        y1 = y_track(ch, tracks[ch][1][net])
        y2 = y_track(ch + 1, tracks[ch + 1][1][net])
        box(top, li["met2"], gx - TW / 2, y1 - 0.16, gx + TW / 2, y2 + 0.16)

    # ---- pins on met2 at the edges
    for net, (ch, side) in pin_nets.items():
        yt = y_track(ch, tracks[ch][1][net])
        if side == "left":
            gx = left_gutter[0]
            box(top, li["met2"], 0, yt - TW / 2, gx + 0.16, yt + TW / 2)
            box(top, li["m2pin"], 0, yt - TW / 2, 0.5, yt + TW / 2)
            top.shapes(li["m2lbl"]).insert(db.Text(net, db.Trans(um(0.25), um(yt))))
        else:
            gx = right_gutter[0]
            box(top, li["met2"], gx - 0.16, yt - TW / 2, width, yt + TW / 2)
            box(top, li["m2pin"], width - 0.5, yt - TW / 2, width, yt + TW / 2)
            top.shapes(li["m2lbl"]).insert(db.Text(net, db.Trans(um(width - 0.25), um(yt))))

    # ---- VSSA ring: p+ tap under met1 (rails top and bottom, sides)
    def tap_strip(x1, y1, x2, y2):
        """p+ tap x1..x2, y1..y2 with licons, li and mcons along it at a 0.5 um pitch"""
        box(top, li["tap"], x1, y1, x2, y2)
        box(top, li["psdm"], x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        box(top, li["li"], x1, y1, x2, y2)
        horiz = (x2 - x1) > (y2 - y1)
        a1, a2 = (x1, x2) if horiz else (y1, y2)
        n = int(((a2 - a1) - 0.6) / 0.5) + 1
        start = (a1 + a2) / 2 - (n - 1) * 0.25
        cx_, cy_ = (x1 + x2) / 2, (y1 + y2) / 2
        for i in range(n):
            a = start + i * 0.5
            px, py = (a, cy_) if horiz else (cx_, a)
            box(top, li["licon"], px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            box(top, li["mcon"], px - 0.085, py - 0.085, px + 0.085, py + 0.085)

    box(top, li["met1"], 0, 0, width, RAILH)
    box(top, li["met1"], 0, height - RAILH, width, height)
    box(top, li["met1"], 0, 0, RINGW, height)
    box(top, li["met1"], width - RINGW, 0, width, height)
    tap_strip(0.45, 0.7, width - 0.45, 1.3)
    tap_strip(0.45, height - 1.3, width - 0.45, height - 0.7)
    tap_strip(0.45, 1.3, 1.05, height - 1.3)
    tap_strip(width - 1.05, 1.3, width - 0.45, height - 1.3)
    box(top, li["m1pin"], width / 2 - 1.0, 0, width / 2 + 1.0, RAILH)
    top.shapes(li["m1lbl"]).insert(db.Text("VSSA", db.Trans(um(width / 2), um(RAILH / 2))))
    return top


def main():
    layout = db.Layout()
    top = build(layout)
    out = os.path.join(tech.GDS_DIR, NAME + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    bb = top.dbbox()
    print(f"wrote {out}: {bb.width():.2f} x {bb.height():.2f} um")
    for text in top.each_shape(layout.layer(*tech.LABEL[tech.MET2])):
        print(f"  pin {text.text_string} met2 at ({text.text_pos.x * tech.DBU:.3f}, {text.text_pos.y * tech.DBU:.3f})")
    for text in top.each_shape(layout.layer(*tech.LABEL[tech.MET1])):
        print(f"  pin {text.text_string} met1 at ({text.text_pos.x * tech.DBU:.3f}, {text.text_pos.y * tech.DBU:.3f})")


if __name__ == "__main__":
    main()
