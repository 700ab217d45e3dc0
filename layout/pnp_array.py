"""pnp array layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tech  # noqa: E402

BLOCK = "pnp_array"
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

N = 5              # units a side
CELL = 6.70        # kit cell outline
PITCH = 6.44       # N-well spacing 1.27 (nwell.2a), collector taps abut
X0 = 1.50          # array origin inside the block (room for guard ring and rail)
CTR = 3.35         # emitter centre inside the kit cell
EM = 1.525         # half width of the kit cell's emitter met1 (1.825 .. 4.875)
RAIL = 2.0         # VSSA met1 ring width
GUARD_OUT = 0.50   # guard tap outer edge, from the block edge
WIRE = 2.0         # emitter wire width (met1 dummy ties, met2 ring and exits, met3)

SIZE = 2 * X0 + (N - 1) * PITCH + CELL


def _um(v):
    return int(round(v / tech.DBU))


def _box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))


def _cuts(cell, layer, x1, y1, x2, y2, size, space, margin):
    """An array of square cuts centred in the box, each `margin` inside it."""
    pitch = size + space
    nx = int((x2 - x1 - 2 * margin - size) / pitch + 1e-9) + 1
    ny = int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1
    ox = (x1 + x2 - (nx - 1) * pitch - size) / 2
    oy = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, oy + j * pitch
            _box(cell, layer, x, y, x + size, y + size)


def _centre(k):
    return X0 + k * PITCH + CTR


def _kit_unit(layout):
    """Copy the kit's pnp cell, unchanged, into `layout` (once)."""
    if layout.has_cell(KIT_CELL):
        return layout.cell(KIT_CELL)
    kit = db.Layout()
    kit.read(tech.PR_GDS)
    src = kit.cell(KIT_CELL)
    unit = layout.create_cell(KIT_CELL)
    unit.copy_tree(src)
    return unit


def build(layout):
    L = {k: layout.layer(*v) for k, v in {
        "tap": tech.TAP, "psdm": tech.PSDM, "licon": tech.LICON, "li": tech.LI,
        "mcon": tech.MCON, "met1": tech.MET1, "via": tech.VIA, "met2": tech.MET2,
        "via2": tech.VIA2, "met3": tech.MET3}.items()}
    pin = {"met1": layout.layer(*tech.PIN[tech.MET1]), "met2": layout.layer(*tech.PIN[tech.MET2])}

    top = layout.create_cell(BLOCK)
    unit = _kit_unit(layout)
    # the base strap: li from the unit's base ring (n-tap, 0.945..1.305) to its
    # collector ring (p-tap, 0.13..0.625), once on each side of the unit
    strap = layout.create_cell(BLOCK + "_strap")
    for (x1, y1, x2, y2) in ((0.40, 3.10, 1.20, 3.60), (5.50, 3.10, 6.30, 3.60),
                             (3.10, 0.40, 3.60, 1.20), (3.10, 5.50, 3.60, 6.30)):
        _box(strap, L["li"], x1, y1, x2, y2)

    role = {}
    for i in range(N):
        for j in range(N):
            ring = max(abs(i - 2), abs(j - 2))
            role[i, j] = ("E1", "E2", "VSSA")[ring]
            t = db.Trans(_um(X0 + i * PITCH), _um(X0 + j * PITCH))
            top.insert(db.CellInstArray(unit.cell_index(), t))
            top.insert(db.CellInstArray(strap.cell_index(), t))

    S = SIZE
    # guard ring: p+ tap from GUARD_OUT to just inside the units' outer collector rings
    gi = X0 + 0.40
    go = GUARD_OUT
    for (x1, y1, x2, y2) in ((go, go, S - go, gi), (go, S - gi, S - go, S - go),
                             (go, go, gi, S - go), (S - gi, go, S - go, S - go)):
        _box(top, L["tap"], x1, y1, x2, y2)
        _box(top, L["psdm"], x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    # contacts along the guard ring centre line, li and mcon stacked
    c1, c2 = go + 0.25, go + 0.85          # contact band inside the tap
    bands = ((c1, c1, S - c1, c2), (c1, S - c2, S - c1, S - c1),
             (c1, c2 + 0.30, c2, S - c2 - 0.30), (S - c2, c2 + 0.30, S - c1, S - c2 - 0.30))
    for (x1, y1, x2, y2) in bands:
        _box(top, L["li"], x1, y1, x2, y2)
        _cuts(top, L["licon"], x1, y1, x2, y2, 0.17, 0.33, 0.08)
        _cuts(top, L["mcon"], x1, y1, x2, y2, 0.17, 0.33, 0.08)
    # the VSSA rail: met1 ring on the four edges
    for (x1, y1, x2, y2) in ((0, 0, S, RAIL), (0, S - RAIL, S, S),
                             (0, 0, RAIL, S), (S - RAIL, 0, S, S)):
        _box(top, L["met1"], x1, y1, x2, y2)

    w = WIRE / 2
    # dummy emitters: met1 from the emitter straight out to the rail
    for (i, j), r in role.items():
        if r != "VSSA":
            continue
        cx, cy = _centre(i), _centre(j)
        if j == 0:
            _box(top, L["met1"], cx - w, 0, cx + w, cy)
        elif j == N - 1:
            _box(top, L["met1"], cx - w, cy, cx + w, S)
        elif i == 0:
            _box(top, L["met1"], 0, cy - w, cx, cy + w)
        else:
            _box(top, L["met1"], cx, cy - w, S, cy + w)

    # active emitters: via1 array on the kit's emitter met1, met2 pad
    for (i, j), r in role.items():
        if r == "VSSA":
            continue
        cx, cy = _centre(i), _centre(j)
        _box(top, L["met2"], cx - EM, cy - EM, cx + EM, cy + EM)
        _cuts(top, L["via"], cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0, 0.15, 0.25, 0.0)

    # E2: met2 square ring through the eight Q2 emitters
    a, b = _centre(1), _centre(3)
    for (x1, y1, x2, y2) in ((a - w, a - w, b + w, a + w), (a - w, b - w, b + w, b + w),
                             (a - w, a - w, a + w, b + w), (b - w, a - w, b + w, b + w)):
        _box(top, L["met2"], x1, y1, x2, y2)
    m = _centre(2)
    _box(top, L["met2"], m - w, 0, m + w, a)                      # exit to the bottom edge
    _box(top, pin["met2"], m - w, 0, m + w, RAIL)
    top.shapes(pin["met2"]).insert(db.Text("E2", db.Trans(_um(m), _um(RAIL / 2))))

    # E1: via2 on Q1's met2 pad, met3 up to the top edge, via2 to a met2 pin
    _cuts(top, L["via2"], m - 1.0, m - 1.0, m + 1.0, m + 1.0, 0.20, 0.30, 0.0)
    _box(top, L["met3"], m - w, m - w, m + w, S)
    _box(top, L["met2"], m - w, S - RAIL, m + w, S)
    _cuts(top, L["via2"], m - 1.0 + 0.1, S - RAIL + 0.1, m + 1.0 - 0.1, S - 0.1, 0.20, 0.30, 0.0)
    _box(top, pin["met2"], m - w, S - RAIL, m + w, S)
    top.shapes(pin["met2"]).insert(db.Text("E1", db.Trans(_um(m), _um(S - RAIL / 2))))

    # VSSA pin on the left rail
    _box(top, pin["met1"], 0, S / 2 - w, RAIL, S / 2 + w)
    top.shapes(pin["met1"]).insert(db.Text("VSSA", db.Trans(_um(RAIL / 2), _um(S / 2))))
    return top


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = build(layout)
    os.makedirs(tech.GDS_DIR, exist_ok=True)
    path = os.path.join(tech.GDS_DIR, BLOCK + ".gds")
    layout.write(path)
    bb = top.dbbox()
    print(f"{path}: {bb.width():.2f} x {bb.height():.2f} um")


if __name__ == "__main__":
    main()
