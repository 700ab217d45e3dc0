"""amroc (cells/amroc.spice), the macro top: amroc_core with its loop closed in metal.

amroc_core brings OTA_OUT and VG out side by side on met2 at its right edge; here both run on to a
met3 strap beside the core, so the drawn macro cannot ship with its loop open. The user's four ports
are labelled on the core's own pins: VDDA (met4), VSSA (met1), PD and VREF (met2).
"""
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
    y_out = None
    for shape in core.shapes(layout.layer(*amroc_core.PIN[MET2])).each():
        if shape.is_text() and shape.text_string == "OTA_OUT":
            y_out = shape.dtext.position().y
    if y_out is None:
        raise RuntimeError("amroc_core has no OTA_OUT pin")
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
    return top


def main():
    mos.write_gds(build, NAME)


if __name__ == "__main__":
    main()
