"""pnp array layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tech  # noqa: E402

BLOCK = "pnp_array"
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

NX, NY = 8, 5      # units across (columns) and up (rows)
MID = NY // 2      # the centre row
Q1 = ((3, MID), (4, MID))   # Q1's two units (column, row), the centre of the 3 x 6 block
QTS = (0, MID)              # the sensor unit: left end of the centre row
CELL = 6.70        # kit cell outline
PITCH = 6.44       # N-well spacing 1.27 (nwell.2a), collector taps abut
X0 = 1.50          # array origin inside the block (room for guard ring and rail)
CTR = 3.35         # emitter centre inside the kit cell
EM = 1.525         # half width of the kit cell's emitter met1 (1.825 .. 4.875)
RAIL = 2.0         # VSSA met1 ring width
GUARD_OUT = 0.50   # guard tap outer edge, from the block edge
WIRE = 2.0         # emitter wire width (met1 dummy ties, met2 ring and exits, met3)

SX = 2 * X0 + (NX - 1) * PITCH + CELL
SY = 2 * X0 + (NY - 1) * PITCH + CELL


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


def _role(i, j):
    """The net on the emitter of the unit in column i, row j."""
    if (i, j) in Q1:
        return "E1"
    if (i, j) == QTS:
        return "VTS"
    if 0 < i < NX - 1 and 0 < j < NY - 1:
        return "E2"
    return "VSSA"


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
    for i in range(NX):
        for j in range(NY):
            role[i, j] = _role(i, j)
            t = db.Trans(_um(X0 + i * PITCH), _um(X0 + j * PITCH))
            top.insert(db.CellInstArray(unit.cell_index(), t))
            top.insert(db.CellInstArray(strap.cell_index(), t))

    # guard ring: p+ tap from GUARD_OUT to just inside the units' outer collector rings
    gi = X0 + 0.40
    go = GUARD_OUT
    for (x1, y1, x2, y2) in ((go, go, SX - go, gi), (go, SY - gi, SX - go, SY - go),
                             (go, go, gi, SY - go), (SX - gi, go, SX - go, SY - go)):
        _box(top, L["tap"], x1, y1, x2, y2)
        _box(top, L["psdm"], x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    # contacts along the guard ring centre line, li and mcon stacked
    c1, c2 = go + 0.25, go + 0.85          # contact band inside the tap
    bands = ((c1, c1, SX - c1, c2), (c1, SY - c2, SX - c1, SY - c1),
             (c1, c2 + 0.30, c2, SY - c2 - 0.30), (SX - c2, c2 + 0.30, SX - c1, SY - c2 - 0.30))
    for (x1, y1, x2, y2) in bands:
        _box(top, L["li"], x1, y1, x2, y2)
        _cuts(top, L["licon"], x1, y1, x2, y2, 0.17, 0.33, 0.08)
        _cuts(top, L["mcon"], x1, y1, x2, y2, 0.17, 0.33, 0.08)
    # the VSSA rail: met1 ring on the four edges
    for (x1, y1, x2, y2) in ((0, 0, SX, RAIL), (0, SY - RAIL, SX, SY),
                             (0, 0, RAIL, SY), (SX - RAIL, 0, SX, SY)):
        _box(top, L["met1"], x1, y1, x2, y2)

    w = WIRE / 2
    # dummy emitters: met1 from the emitter straight out to the nearest rail
    for (i, j), r in role.items():
        if r != "VSSA":
            continue
        cx, cy = _centre(i), _centre(j)
        if j == 0:
            _box(top, L["met1"], cx - w, 0, cx + w, cy)
        elif j == NY - 1:
            _box(top, L["met1"], cx - w, cy, cx + w, SY)
        elif i == 0:
            _box(top, L["met1"], 0, cy - w, cx, cy + w)
        elif i == NX - 1:
            _box(top, L["met1"], cx, cy - w, SX, cy + w)

    # active emitters: via1 array on the kit's emitter met1, met2 pad
    for (i, j), r in role.items():
        if r == "VSSA":
            continue
        cx, cy = _centre(i), _centre(j)
        _box(top, L["met2"], cx - EM, cy - EM, cx + EM, cy + EM)
        _cuts(top, L["via"], cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0, 0.15, 0.25, 0.0)

    # E2: met2 ring through the fourteen Q2 emitters on the 3 x 6 block's edge, and a
    # stub from each end of it to the Q2 unit beside Q1 in the centre row
    a, b = _centre(1), _centre(NX - 2)          # ring's left and right sides
    c, d = _centre(1), _centre(NY - 2)          # ring's bottom and top sides
    for (x1, y1, x2, y2) in ((a - w, c - w, b + w, c + w), (a - w, d - w, b + w, d + w),
                             (a - w, c - w, a + w, d + w), (b - w, c - w, b + w, d + w)):
        _box(top, L["met2"], x1, y1, x2, y2)
    m = _centre(MID)
    _box(top, L["met2"], a, m - w, _centre(2), m + w)
    _box(top, L["met2"], _centre(NX - 3), m - w, b, m + w)
    xm = SX / 2                                  # the block's vertical centre line, between Q1's units
    _box(top, L["met2"], xm - w, 0, xm + w, c)                    # exit to the bottom edge
    _box(top, pin["met2"], xm - w, 0, xm + w, RAIL)
    top.shapes(pin["met2"]).insert(db.Text("E2", db.Trans(_um(xm), _um(RAIL / 2))))

    # E1: met2 across Q1's two pads, via2 in its middle, met3 up to the top edge, via2 to a met2 pin
    _box(top, L["met2"], _centre(Q1[0][0]), m - w, _centre(Q1[1][0]), m + w)
    _cuts(top, L["via2"], xm - 1.0, m - 1.0, xm + 1.0, m + 1.0, 0.20, 0.30, 0.0)
    _box(top, L["met3"], xm - w, m - w, xm + w, SY)
    _box(top, L["met2"], xm - w, SY - RAIL, xm + w, SY)
    _cuts(top, L["via2"], xm - 1.0 + 0.1, SY - RAIL + 0.1, xm + 1.0 - 0.1, SY - 0.1, 0.20, 0.30, 0.0)
    _box(top, pin["met2"], xm - w, SY - RAIL, xm + w, SY)
    top.shapes(pin["met2"]).insert(db.Text("E1", db.Trans(_um(xm), _um(SY - RAIL / 2))))

    # VTS: met2 from QTS's pad straight out to a pin on the left edge
    tx, ty = _centre(QTS[0]), _centre(QTS[1])
    _box(top, L["met2"], 0, ty - w, tx, ty + w)
    _box(top, pin["met2"], 0, ty - w, RAIL, ty + w)
    top.shapes(pin["met2"]).insert(db.Text("VTS", db.Trans(_um(RAIL / 2), _um(ty))))

    # VSSA pin on the right rail
    _box(top, pin["met1"], SX - RAIL, SY / 2 - w, SX, SY / 2 + w)
    top.shapes(pin["met1"]).insert(db.Text("VSSA", db.Trans(_um(SX - RAIL / 2), _um(SY / 2))))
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
