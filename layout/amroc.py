"""amroc macro top layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amroc_core  # noqa: E402
import mos  # noqa: E402
from amroc_core import M2W, hwire, vwire  # noqa: E402
from mos import via2  # noqa: E402
from tech import MET1, MET2, MET4  # noqa: E402

NAME = "amroc"
JOIN = 3.0      # the loop strap's distance outside the core's right edge


def build(layout):
    top = layout.create_cell(NAME)
    core = amroc_core.build(layout)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(0, 0)))
    w = amroc_core.W
    y_vg = amroc_core.TRACK["VG"]
    pin_y = {}
    for shape in core.shapes(layout.layer(*amroc_core.PIN[MET2])).each():
        if shape.is_text():
            pin_y[shape.text_string] = shape.dtext.position().y
    missing = [net for net in ("OTA_OUT", "RDY", "VTS") + amroc_core.TRIM if net not in pin_y]
    if missing:
        raise RuntimeError(f"amroc_core has no pin {', '.join(missing)}")
    y_out = pin_y["OTA_OUT"]
    # the loop: OTA_OUT and VG on to a met3 strap beside the core
    x = w + JOIN
    for y in (y_vg, y_out):
        hwire(top, y, w - 0.3, x)
        via2(top, x, y)
    vwire(top, x, y_vg, y_out)
    # the user's ports, on the core's pins
    mos.pin(top, MET4, "VDDA", amroc_core.TRUNK[0], 20.0, amroc_core.TRUNK[1], 22.0)
    mos.pin(top, MET1, "VSSA", w - amroc_core.RING, 20.0, w, 22.0)
    for net in ("PD", "VREF"):
        y = amroc_core.TRACK[net]
        mos.pin(top, MET2, net, w - 0.6, y - M2W / 2, w, y + M2W / 2)
    for net in ("RDY", "VTS"):
        y = pin_y[net]
        mos.pin(top, MET2, net, w - 0.6, y - M2W / 2, w, y + M2W / 2)
    for net in amroc_core.TRIM:
        y = pin_y[net]
        half = amroc_core.TRIM_W / 2
        mos.pin(top, MET2, net, w - 0.6, y - half, w, y + half)
    return top


def main():
    mos.write_gds(build, NAME)


if __name__ == "__main__":
    main()
