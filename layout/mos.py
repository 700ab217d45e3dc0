"""Thick-oxide MOS finger rows (floor plan, wiring and pins: doc/layout.rst)."""
import math
import os

import klayout.db as db

from tech import (DBU, DIFF, GDS_DIR, HVNTM, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, PIN, POLY,
                  PSDM, TAP, VIA, VIA2)

MODEL = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
         "nvt": "sky130_fd_pr__nfet_05v0_nvt"}
STRIP = 0.58     # source/drain strip between fingers: one licon column, 0.205 from each gate
GAP = 0.30       # MV diffusion spacing between islands
CUT = 0.17       # licon and mcon size
LICON_PITCH = 0.34
MCON_PITCH = 0.36
IMPLANT = 0.125  # PSDM/NSDM round diffusion
TAP_W = 0.41     # narrowest contacted tap strip: licon 0.17 and 0.12 each side


def um(value):
    return int(round(value / DBU))


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on layer (a (layer, datatype) pair), corners in um in any order."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def cuts(lo, hi, pitch, size=CUT):
    """Positions (lower edges) of as many cuts of size at pitch as fit in [lo, hi], centred."""
    n = max(1, int(math.floor((hi - lo - size) / pitch + 1e-9)) + 1)
    start = (lo + hi) / 2 - ((n - 1) * pitch + size) / 2
    return [round(start + i * pitch, 3) for i in range(n)]


def column(cell, xc, y0, y1, metal=True):
    """licon column on diffusion or tap from y0 to y1 (cut edges 0.12 inside), li over it, and mcon/met1.
    Returns (li, m1) boxes as (x0, y0, x1, y1); m1 is None without metal."""
    ys = cuts(y0 + 0.12, y1 - 0.12, LICON_PITCH)
    for cy in ys:
        box(cell, LICON, xc - CUT / 2, cy, xc + CUT / 2, cy + CUT)
    li = (xc - 0.165, ys[0] - 0.08, xc + 0.165, ys[-1] + CUT + 0.08)
    box(cell, LI, *li)
    if not metal:
        return li, None
    ms = cuts(ys[0], ys[-1] + CUT, MCON_PITCH)
    for cy in ms:
        box(cell, MCON, xc - CUT / 2, cy, xc + CUT / 2, cy + CUT)
    m1 = (xc - 0.145, ms[0] - 0.06, xc + 0.145, ms[-1] + CUT + 0.06)
    box(cell, MET1, *m1)
    return li, m1


class Row:
    def __init__(self, kind, y0, y1):
        self.kind, self.y0, self.y1 = kind, y0, y1
        self.gates, self.strips, self.li, self.m1, self.islands = [], [], [], [], []

    @property
    def x0(self):
        return self.strips[0][0]

    @property
    def x1(self):
        return self.strips[-1][1]


def row(cell, kind, x, y, w, gates, strip=STRIP, ext=(0.13, 0.13), metal=True, implant=IMPLANT):
    """Draw a row of fingers (see the module's docstring) and return its Row."""
    r = Row(kind, y, y + w)
    start, at = x, x
    items = list(gates) + ["|"]
    r.strips.append((at, at + strip))
    at += strip
    for n, item in enumerate(items):
        if item == "|":
            r.islands.append((start, at))
            if n == len(items) - 1:
                break
            at += GAP
            start = at
            r.strips.append((at, at + strip))
            at += strip
            continue
        r.gates.append((at, at + item))
        box(cell, POLY, at, y - ext[0], at + item, y + w + ext[1])
        at += item
        r.strips.append((at, at + strip))
        at += strip
    for x0, x1 in r.islands:
        box(cell, DIFF, x0, y, x1, y + w)
    for x0, x1 in r.strips:
        li, m1 = column(cell, (x0 + x1) / 2, y, y + w, metal)
        r.li.append(li)
        r.m1.append(m1)
    box(cell, PSDM if kind == "pfet" else NSDM, r.x0 - implant, y - implant, r.x1 + implant, y + w + implant)
    if kind in ("nfet", "nvt"):
        box(cell, HVNTM, r.x0 - 0.185, y - 0.185, r.x1 + 0.185, y + w + 0.185)
    if kind == "nvt":
        box(cell, LVTN, r.x0 - 0.18, y - 0.18, r.x1 + 0.18, y + w + 0.18)
    return r


def tap(cell, kind, x0, y0, x1, y1, reach=None, metal=True):
    """A contacted tap strip (kind "n": NSDM n-tap for an N-well, "p": PSDM substrate tap) over the box.
    Contacts run along its longer side, within reach = (lo, hi) along that side if given (to keep them off
    crossing strips).  Returns the met1 (or li) box."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    horizontal = (x1 - x0) >= (y1 - y0)
    lo, hi = reach or ((x0, x1) if horizontal else (y0, y1))
    along = cuts(lo + 0.12, hi - 0.12, LICON_PITCH)
    mid = ((y0 + y1) if horizontal else (x0 + x1)) / 2
    for a in along:
        if horizontal:
            box(cell, LICON, a, mid - CUT / 2, a + CUT, mid + CUT / 2)
        else:
            box(cell, LICON, mid - CUT / 2, a, mid + CUT / 2, a + CUT)
    half = (min(x1 - x0, y1 - y0)) / 2 - 0.04
    spread = (along[0] - 0.08, along[-1] + CUT + 0.08)
    li = (spread[0], mid - half, spread[1], mid + half) if horizontal else (mid - half, spread[0], mid + half, spread[1])
    box(cell, LI, *li)
    if not metal:
        return li
    ms = cuts(along[0], along[-1] + CUT, MCON_PITCH)
    for a in ms:
        if horizontal:
            box(cell, MCON, a, mid - CUT / 2, a + CUT, mid + CUT / 2)
        else:
            box(cell, MCON, mid - CUT / 2, a, mid + CUT / 2, a + CUT)
    spread = (ms[0] - 0.06, ms[-1] + CUT + 0.06)
    m1 = (spread[0], mid - 0.145, spread[1], mid + 0.145) if horizontal else (mid - 0.145, spread[0], mid + 0.145, spread[1])
    box(cell, MET1, *m1)
    return m1


def poly_contact(cell, xc, yc, metal=True):
    """A poly contact centred at (xc, yc): poly pad, licon, NPC, li pad, and (metal) mcon and met1 pad.
    Keep the licon 0.235 from p diffusion (0.19 from n).  Returns the li pad box."""
    box(cell, POLY, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    box(cell, LICON, xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    box(cell, NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    li = (xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    box(cell, LI, *li)
    if metal:
        box(cell, MCON, xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
        box(cell, MET1, xc - 0.145, yc - 0.175, xc + 0.145, yc + 0.175)
    return li


def via1(cell, xc, yc):
    """via 0.15 with met1 and met2 pads of 0.32 (0.085 round it)."""
    box(cell, VIA, xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
    box(cell, MET1, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
    box(cell, MET2, xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)


def via2(cell, xc, yc):
    """via2 0.2 with a met2 pad of 0.37 and a met3 pad of 0.5 (met3's minimum area)."""
    box(cell, VIA2, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    box(cell, MET2, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box(cell, MET3, xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)


def pin(cell, layer, text, x0, y0, x1, y1):
    """A port: drawing and pin shapes over the box, and the port's text on the pin layer."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, PIN[layer], x0, y0, x1, y1)
    index = cell.layout().layer(*PIN[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(um((x0 + x1) / 2), um((y0 + y1) / 2)))))


def write_gds(build, name):
    """Build one cell with build(layout) in a new layout, write GDS_DIR/name.gds and say its size."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = build(layout)
    os.makedirs(GDS_DIR, exist_ok=True)
    path = os.path.join(GDS_DIR, f"{name}.gds")
    layout.write(path)
    b = cell.dbbox()
    print(f"{path}: {cell.name} {b.width():.2f} x {b.height():.2f} um")
