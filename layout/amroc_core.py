"""amroc_core layout: the blocks placed and wired (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mirror  # noqa: E402
import ota  # noqa: E402
import mos  # noqa: E402
import pnp_array  # noqa: E402
import rdy  # noqa: E402
import res_array  # noqa: E402
import startup  # noqa: E402
from mos import box, tap, via1, via2  # noqa: E402
from tech import DBU, HVI, LABEL, MET1, MET2, MET3, MET4, NWELL, PIN, VIA3  # noqa: E402

NAME = "amroc_core"
W, H = 404.0, 370.0          # core outline
RING = 2.0                   # VSSA ring width (met1)
TRUNK = (0.4, 2.4)           # VDDA trunk (met4), x range
M2W, M3W = 0.3, 0.4          # track widths
SHIELD = 1.0                 # N-well shield half-width under VG

# block origins (lower left after rotation)
AT = {"startup": (12.0, 4.0), "mirror": (12.0, 70.0), "ota": (232.0, 70.0),
      "pnp_array": (340.0, 150.0), "res_array": (255.0, 215.0), "pd_logic": (245.0, 4.0)}
# bottom channel tracks (met2), y
TRACK = {"LG": 54.5, "S": 55.5, "NB": 56.5, "PD": 57.5, "VREF": 58.5, "VG": 61.5,
         "VB": 64.5, "VA": 65.5, "VCAS": 66.5, "PDB": 67.5, "VTS": 69.0}
# risers (met3), x
LC = {"NB": 4.0, "S": 6.0, "VG": 8.0}
VC = {"VB": 218.0, "VREF": 220.0, "VA": 222.0, "VCAS": 224.0, "PDB": 226.0}
FIELD = {"S": 224.0, "LG": 226.0, "VCAS": 228.0, "VG": 230.0, "VREF": 232.0, "PD": 234.0,
         "PDB": 236.0, "NB": 238.0}
RC = {"LG": 392.0, "NB": 394.0, "PD": 396.0, "E2": 398.0, "VTS": 400.5}
Y_E1, Y_E2 = 146.0, 196.0    # pnp emitter runs between the OTA, the pnp and the resistor array
Y_VG_TOP = 366.0             # VG over the mirror's top edge
TRIM = ("TRIM3", "TRIM2", "TRIM1", "TRIM0")
TRIM_W = 0.26                # the trim lines' width (the array's tracks, at a 0.5 um pitch)
RDY_X = 254.0                # rdy's left edge
N2_JOG = 253.0               # N2's met3 jog, between the PDB riser and rdy


def hwire(cell, y, x0, x1, layer=MET2, width=M2W):
    box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, x, y0, y1, layer=MET3, width=M3W):
    box(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via3(cell, xc, yc):
    """2 x 2 via3 (0.2, pitch 0.4) with 1.0 um met3 and met4 pads."""
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            box(cell, VIA3, xc + dx - 0.1, yc + dy - 0.1, xc + dx + 0.1, yc + dy + 0.1)
    box(cell, MET3, xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5)
    box(cell, MET4, xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5)


def stack(cell, xc, yc):
    """met1 to met4 at one point: via1, via2 and via3 with their pads."""
    via1(cell, xc, yc)
    via2(cell, xc, yc)
    box(cell, MET2, xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    via3(cell, xc, yc)


class Placed:
    """A block instance and its pins in core coordinates."""

    def __init__(self, top, child, x, y, rot=0):
        layout = top.layout()
        turn = db.DCplxTrans(1.0, rot, False, 0, 0)
        bbox = child.dbbox().transformed(turn)
        self.trans = db.DCplxTrans(1.0, rot, False, x - bbox.left, y - bbox.bottom)
        top.insert(db.DCellInstArray(child.cell_index(), self.trans))
        self.box = child.dbbox().transformed(self.trans)
        self.pins = {}
        for layer in (MET1, MET2, MET3):
            for texts in (PIN[layer], LABEL[layer]):
                for shape in child.shapes(layout.layer(*texts)).each():
                    if shape.is_text():
                        p = self.trans * shape.dtext.position()
                        self.pins[shape.text_string] = (layer, p.x, p.y)
        # the block's own met2 and met3, to keep the supply stacks clear of them
        self.metal = {}
        for layer in (MET2, MET3):
            region = db.Region(child.begin_shapes_rec(layout.layer(*layer)))
            self.metal[layer] = region.transformed(self.trans.to_itrans(layout.dbu))

    def at(self, name):
        return self.pins[name][1], self.pins[name][2]

    def clear_spot(self, y, xs, halo=0.8):
        """First x of xs where a square of 2 x halo round (x, y) meets none of the block's met2 or met3."""
        for x in xs:
            probe = db.Region(db.Box(int((x - halo) / DBU), int((y - halo) / DBU),
                                     int((x + halo) / DBU), int((y + halo) / DBU)))
            if all((self.metal[layer] & probe).is_empty() for layer in (MET2, MET3)):
                return x
        raise RuntimeError(f"no spot free of met2 and met3 at y = {y}")


def riser(cell, x, y_from, y_to):
    """A met3 riser with a via2 at each end (met2 on both ends)."""
    vwire(cell, x, y_from, y_to)
    via2(cell, x, y_from)
    via2(cell, x, y_to)


def shielded(cell, x0, y0, x1, y1):
    """N-well under a stretch of the VG route (a horizontal or vertical run), in thick oxide (HVI) as
    every well at VDDA is here."""
    box(cell, NWELL, min(x0, x1) - SHIELD, min(y0, y1) - SHIELD, max(x0, x1) + SHIELD, max(y0, y1) + SHIELD)
    grow = SHIELD + 0.2
    box(cell, HVI, min(x0, x1) - grow, min(y0, y1) - grow, max(x0, x1) + grow, max(y0, y1) + grow)


def build(layout):
    top = layout.create_cell(NAME)
    cells = {"mirror": mirror.build(layout), "ota": ota.build(layout),
             "pnp_array": pnp_array.build(layout), "res_array": res_array.build(layout)}
    cells["startup"], cells["pd_logic"] = startup.build(layout)
    rot = {"pnp_array": 180}
    b = {name: Placed(top, cells[name], *AT[name], rot.get(name, 0)) for name in AT}
    mir, ota_, pnp, res, su, inv = (b[n] for n in ("mirror", "ota", "pnp_array", "res_array", "startup",
                                                   "pd_logic"))
    ready = rdy.build(layout)
    rd = Placed(top, ready, RDY_X, su.box.top - ready.dbbox().height())
    y0 = min(0.0, rd.box.bottom)             # the core's bottom edge

    # bottom channel tracks, each from its leftmost to its rightmost tap
    span = {"LG": (FIELD["LG"], RC["LG"]), "S": (LC["S"], FIELD["S"]), "NB": (LC["NB"], RC["NB"]),
            "PD": (FIELD["PD"], W - M2W / 2), "VREF": (mir.at("VREF")[0], W - M2W / 2),
            "VG": (LC["VG"], W - M2W / 2),
            "VB": (mir.at("VB")[0], VC["VB"]), "VA": (mir.at("VA")[0], VC["VA"]),
            "VCAS": (VC["VCAS"], FIELD["VCAS"]), "PDB": (VC["PDB"], inv.at("PDB")[0] + 2.0)}
    for net, (x0, x1) in span.items():
        hwire(top, TRACK[net], x0, x1)

    # mirror: VA, VB, VREF down from its bottom edge (met3 pins) to their tracks
    for net in ("VA", "VB", "VREF"):
        x, y = mir.at(net)
        vwire(top, x, y, TRACK[net], width=0.6)
        via2(top, x, TRACK[net])
    # NB and S from the mirror's left edge (met3) into the left channel
    for net in ("NB", "S"):
        x, y = mir.at(net)
        via2(top, x + 0.25, y)
        hwire(top, y, LC[net], x + 0.25)
        riser(top, LC[net], TRACK[net], y)
    # VCAS and PDB from the mirror's right edge (met2) into the channel VC
    for net in ("VCAS", "PDB"):
        x, y = mir.at(net)
        hwire(top, y, x - 0.3, VC[net])
        riser(top, VC[net], TRACK[net], y)

    # VA, VB, VREF up the channel VC to the OTA's inputs and the resistor array's pins
    top_y = {net: res.at(net)[1] for net in ("VA", "VB", "VREF")}
    for net in ("VA", "VB", "VREF"):
        riser(top, VC[net], TRACK[net], top_y[net])
        hwire(top, top_y[net], VC[net], res.at(net)[0] + 0.25, width=0.26)
    for net, port in (("VB", "INP"), ("VA", "INN")):
        x, y = ota_.at(port)
        via2(top, VC[net], y)
        hwire(top, y, VC[net], x + 0.5)

    # pnp: E1 (VA) down and across to VA's riser; E2 up, across and up the right channel to the array
    x, y = pnp.at("E1")
    vwire(top, x, Y_E1, y)      # onto the pnp's own E1 met3 over its pin
    via2(top, x, Y_E1)
    hwire(top, Y_E1, VC["VA"], x)
    via2(top, VC["VA"], Y_E1)
    x, y = pnp.at("E2")
    riser(top, x, y, Y_E2)
    hwire(top, Y_E2, x, RC["E2"])
    xr, yr = res.at("E2")
    riser(top, RC["E2"], Y_E2, yr)
    hwire(top, yr, xr - 0.25, RC["E2"], width=0.26)

    # VTS: on met4 over a VSSA shield on met2, above every signal track and riser, so that the
    # sampling capacitor's swing reaches VG, VA, VB and VCAS only through crossings: from the
    # mirror's bottom edge along y = TRACK["VTS"] to the right-hand channel, up it to the pnp's
    # VTS pin, and out to the port level with that pin
    x, y = mir.at("VTS")
    yv = TRACK["VTS"]
    vwire(top, x, y, yv, width=0.6)
    via3(top, x, yv)
    box(top, MET4, x, yv - 0.3, RC["VTS"] + 0.3, yv + 0.3)
    xp, yp = pnp.at("VTS")
    box(top, MET4, RC["VTS"] - 0.3, yv - 0.3, RC["VTS"] + 0.3, yp)
    via3(top, RC["VTS"], yp)
    via2(top, RC["VTS"], yp)
    hwire(top, yp, xp - 0.25, W - M2W / 2)
    box(top, MET2, x - 8.0, yv - 0.8, W - RING / 2, yv + 0.8)       # the shield
    # and a met3 plate on VSSA under VTS and over the OTA's bottom 6 um, where the pair's gate bars
    # (VA, VB) lie: without it VTS met VB's bar within 3 um (VREF moved 0.12 mV, extracted)
    box(top, MET3, ota_.box.left - 3.0, yv - 0.6, ota_.box.right + 1.0, ota_.box.bottom + 6.0)
    for xs in (ota_.box.left - 2.5, ota_.box.right + 0.5):
        via2(top, xs, yv)
    via1(top, W - RING / 2, yv)
    box(top, MET1, x - 7.5 - 0.2, yv, x - 7.5 + 0.2, mir.box.bottom + 0.8)
    via1(top, x - 7.5, yv)

    # start-up: each right-edge pin out on met2 to its riser in the pin field
    for net, x in FIELD.items():
        xp, yp = su.at(net)
        hwire(top, yp, xp - 0.3, x)
        riser(top, x, yp, TRACK[net])
    # PD inverter
    x, y = inv.at("PD")
    hwire(top, y, x + 0.25, x - 3.0)
    riser(top, x - 3.0, y, TRACK["PD"])
    x, y = inv.at("PDB")
    hwire(top, y, x - 0.25, x + 2.0)
    riser(top, x + 2.0, y, TRACK["PDB"])

    # OTA outputs: D1 (LG), NB and PD down the right channel; OUT straight to its port
    for net, port in (("LG", "D1"), ("NB", "NB"), ("PD", "PD")):
        x, y = ota_.at(port)
        hwire(top, y, x - 0.3, RC[net])
        riser(top, RC[net], TRACK[net], y)
    x, y = ota_.at("OUT")
    hwire(top, y, x - 0.3, W - M2W / 2)

    # VG: from the mirror's top edge over it, down the left channel, along its track to the
    # start-up and the port; an N-well tied to VDDA lies under all of it
    x, y = mir.at("VG")
    box(top, MET2, x - 0.5, y - 0.5, x + 0.5, Y_VG_TOP + 0.5)
    hwire(top, Y_VG_TOP, LC["VG"], x, width=1.0)
    riser(top, LC["VG"], TRACK["VG"], Y_VG_TOP)
    shielded(top, x, y + 3.0, x, Y_VG_TOP)
    tx = x + 4.0
    shielded(top, LC["VG"], Y_VG_TOP, tx, Y_VG_TOP)
    shielded(top, LC["VG"], TRACK["VG"], LC["VG"], Y_VG_TOP)
    shielded(top, LC["VG"], TRACK["VG"], W - RING - 1.5, TRACK["VG"])
    # taps along the shield, one each 40 um at most (Magic's well-tap check looks no further), clear
    # of the VSSA strap to the mirror
    for ty in range(80, 361, 40):
        tap(top, "n", LC["VG"] - 0.5, ty - 0.6, LC["VG"] + 0.5, ty + 0.6)
    for tx_ in range(20, 341, 40):
        tap(top, "n", tx_ - 0.6, TRACK["VG"] - 0.5, tx_ + 0.6, TRACK["VG"] + 0.5)
    # the shield's tap to VDDA, joined by met1 to the mirror's VDDA rail just below it
    tap(top, "n", tx - 1.5, Y_VG_TOP - 0.5, tx + 1.5, Y_VG_TOP + 0.5)
    box(top, NWELL, tx - 2.0, Y_VG_TOP - 1.0, tx + 2.0, Y_VG_TOP + 1.0)
    box(top, HVI, tx - 2.2, Y_VG_TOP - 1.2, tx + 2.2, Y_VG_TOP + 1.2)
    rail_top = mir.box.top - 1.0
    box(top, MET1, tx - 1.0, rail_top, tx + 1.0, Y_VG_TOP + 0.2)

    # VSSA: ring, and met1 from it to each block's VSSA
    # (under rdy its own VSSA rail is the ring's bottom side)
    box(top, MET1, 0, y0, rd.box.left, y0 + RING)
    box(top, MET1, rd.box.right, y0, W, y0 + RING)
    box(top, MET1, 0, H - RING, W, H)
    box(top, MET1, 0, y0, RING, H)
    box(top, MET1, W - RING, y0, W, H)
    box(top, MET1, su.box.left, y0, su.box.right, su.box.bottom + 1.0)
    box(top, MET1, inv.box.left, y0, inv.box.right, inv.box.bottom + 1.0)
    box(top, MET1, 0, mir.box.bottom + 0.2, mir.box.left + 2.0, mir.box.bottom + 1.1)
    box(top, MET1, ota_.box.right - 2.0, ota_.box.bottom + 0.2, W, ota_.box.bottom + 1.1)
    ry = (res.box.bottom + res.box.top) / 2
    box(top, MET1, res.box.right - 1.0, ry - 1.0, W, ry + 1.0)
    py = pnp.box.top - 4.0                   # clear of VTS, which leaves the pnp at its middle
    box(top, MET1, pnp.box.right - 1.0, py - 1.0, W, py + 1.0)

    # VDDA: met4 trunk on the left edge, a via stack on each block's VDDA rail, met4 across to the trunk
    box(top, MET4, TRUNK[0], y0 + RING, TRUNK[1], H - RING)
    for blk in (su, mir, ota_, inv):
        _, y = blk.at("VDDA")
        xs = [blk.box.left + 1.5 + 0.5 * k for k in range(int((blk.box.width() - 3.0) / 0.5))]
        x = blk.clear_spot(y, xs)
        stack(top, x, y)
        box(top, MET4, TRUNK[0], y - 0.5, x + 0.5, y + 0.5)

    # rdy: its inputs down from the bottom channel on met3 (VA, VCAS and PDB run on to them)
    for net in rdy.PORTS_TOP:
        x, y = rd.at(net)
        ends = {"VA": VC["VA"], "VCAS": FIELD["VCAS"], "PDB": inv.at("PDB")[0] + 2.0}
        if net in ends:
            hwire(top, TRACK[net], ends[net], x)
        vwire(top, x, y, TRACK[net])
        via2(top, x, TRACK[net])
    # N2 from the start-up's right edge, with a jog beside the PDB riser
    (xs, ys), (xr, yr) = su.at("N2"), rd.at("N2")
    hwire(top, ys, xs - 0.3, N2_JOG)
    riser(top, N2_JOG, ys, yr)
    hwire(top, yr, N2_JOG, xr + 0.3)
    # VDDA from the start-up's top rail to rdy's, level with it
    _, yv = su.at("VDDA")
    box(top, MET1, su.box.right - 1.0, yv - 0.75, rd.box.left + 1.0, yv + 0.75)
    # RDY out to the core's right edge
    x, y = rd.at("RDY")
    hwire(top, y, x - 0.3, W - M2W / 2)

    # ports
    mos.pin(top, MET1, "VSSA", W - RING, 20.0, W, 22.0)
    mos.pin(top, MET4, "VDDA", TRUNK[0], 20.0, TRUNK[1], 22.0)
    for net in ("PD", "VREF", "VG"):
        mos.pin(top, MET2, net, W - 0.6, TRACK[net] - M2W / 2, W, TRACK[net] + M2W / 2)
    y = ota_.at("OUT")[1]
    mos.pin(top, MET2, "OTA_OUT", W - 0.6, y - M2W / 2, W, y + M2W / 2)
    y = rd.at("RDY")[1]
    mos.pin(top, MET2, "RDY", W - 0.6, y - M2W / 2, W, y + M2W / 2)
    y = pnp.at("VTS")[1]
    mos.pin(top, MET2, "VTS", W - 0.6, y - M2W / 2, W, y + M2W / 2)
    # the trim bits, straight on from the resistor array's right edge (TRIM_W wide, as its tracks)
    for net in TRIM:
        x, y = res.at(net)
        hwire(top, y, x - 0.25, W - TRIM_W / 2, width=TRIM_W)
        mos.pin(top, MET2, net, W - 0.6, y - TRIM_W / 2, W, y + TRIM_W / 2)
    return top


def main():
    mos.write_gds(build, NAME)


if __name__ == "__main__":
    main()
