"""Ready-flag layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mos  # noqa: E402
from mos import box, poly_contact, tap, via1, via2  # noqa: E402
from startup import BAR, BAR_C, GAP, TRACK, TW, Channel, mid, via3  # noqa: E402
from tech import CAPM, HVI, HVNTM, LI, LVTN, MET1, MET2, MET3, MET4, NWELL, POLY, VIA3  # noqa: E402

NAME = "rdy"
TAPW = mos.TAP_W
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "rdy.spice")
WIDTH = 100.0
X0 = 3.0                  # rows start here
STRAP_PITCH = 1.0
M1_SPACE = 0.14

# channels, bottom to top
CH_N = ["TB", "B1", "DB", "CT", "K", "A1", "A2", "DL", "WAIT", "N2B", "SHORT", "RDY"]
# NMOS gates come up from below and PMOS gates down from above: their nets fill channel G from the bottom
# and from the top, the nets of both lie in the middle; the same in channel P1
CH_G = ["VA", "VREF", "NB", "K", "RDY", "A1", "A2", "WAIT", "SHORT", "PD", "N2", "VG", "CT", "VSSA", "VCAS", "DL", "PDB",
        "N2B", "B1"]
CH_P1 = ["VDDA", "CT", "SA", "A1", "A2", "DL", "WAIT", "DB", "B1", "SHORT", "PD", "VSSA"]
CH_P2 = ["DB", "B1", "SHORT", "N2B", "RDY"]
PORTS_TOP = ["VA", "VREF", "VG", "NB", "VCAS", "PDB", "PD"]

# rows: (devices, kind, w, [(L, gate net) a finger], [strip nets]); None marks a strip left unwired
NROWS = [
    ("XNB2/XNB1/XNB3", "nvt", 5, [(2, "VREF"), (2, "VG"), (2, "VG")], ["B1", "TB", "DB", "TB"]),
    ("XNB4", "nvt", 0.5, [(6.4, "VA")], ["B1", "TB"]),
    ("XDC/XRN/XRP/XRS/XRD", "nfet", 2, [(4, "CT"), (1, "N2"), (1, "PD"), (1, "SHORT"), (0.5, "K"), (0.5, "K")],
     ["VSSA", "CT", "VSSA", "CT", "VSSA", "CT", "VSSA"]),
    ("XNA1/XNA2/XKP/XKN/XKS", "nfet", 1, [(4, "A1"), (4, "A1"), (1, "PD"), (1, "N2"), (1, "SHORT")],
     ["A1", "VSSA", "A2", "VSSA", "A2", "VSSA"]),
    ("XNS", "nfet", 1, [(2, "A2")], ["WAIT", "VSSA"]),
    ("XNN", "nfet", 4, [(1, "N2")], ["VSSA", "N2B"]),
    ("XNL/XTB", "nfet", 0.5, [(8, "NB"), (2, "NB")], ["DL", "VSSA", "TB"]),
    ("XND/XNK/XNSB/XKSP/XKR", "nfet", 0.5, [(2, "K"), (8, "NB"), (2, "NB"), (1, "PD"), (1, "RDY")],
     ["VSSA", "K", "VSSA", "SHORT", "VSSA", "K"]),
    ("XGN1/XGN2/XGN3", "nfet", 1, [(1, "WAIT"), (1, "SHORT"), (1, "PD")], ["VSSA", "RDY", "VSSA", "RDY"]),
]
PROWS1 = [
    ("XCC/XMC/XMTA/XCTA", 8, [(4, "VCAS"), (16, "VG"), (4, "VG"), (4, "VCAS")],
     ["CT", None, "VDDA", None, "SA"]),
    ("XMA1..XMA8/XMA0", 8, [(4, "CT")] * 8 + [(4, "VSSA")],
     ["SA", "A1", "SA", "A1", "SA", "A1", "SA", "A1", "SA", "A2"]),
    ("XPL1/XPL2/XPP/XPW/XPWB/XPBP", 2, [(4, "DL"), (4, "DL"), (1, "PDB"), (1, "N2B"), (1, "B1"), (1, "PDB")],
     ["DL", "VDDA", "WAIT", "VDDA", "WAIT", "VDDA", "B1"]),
]
PROWS2 = [
    ("XPB1/XPB2", 2, [(4, "DB"), (4, "DB")], ["DB", "VDDA", "B1"]),
    ("XPS", 2, [(1, "B1")], ["SHORT", "VDDA"]),
    ("XGP1/XGP2/XGP3", 4, [(1, "WAIT"), (1, "SHORT"), (1, "PD")], ["VDDA", None, None, "RDY"]),
    ("XPN", 0.5, [(20, "VSSA")], ["N2B", "VDDA"]),
]


def mim_size(name):
    """(w, l) of a cap_mim_m3_1 instance in cells/rdy.spice."""
    with open(SCHEMATIC, encoding="ascii") as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == name:
                size = dict(re.findall(r"\b(w|l)=([0-9.]+)", line))
                return float(size["w"]), float(size["l"])
    raise RuntimeError(f"{SCHEMATIC}: no {name}")


class Verticals:
    """met1 verticals by net; a new one may not come within M1_SPACE of another net's."""

    def __init__(self):
        self.segs = []

    def free(self, net, x, y0, y1, half=0.16):
        lo, hi = min(y0, y1), max(y0, y1)
        for n, a, b, c, d in self.segs:
            if n != net and x + half + M1_SPACE > a and x - half - M1_SPACE < b and hi > c and lo < d:
                return False
        return True

    def add(self, cell, net, x, y0, y1, half=0.145):
        if not self.free(net, x, y0, y1):
            raise RuntimeError(f"met1 vertical of {net} at x = {x:.2f} meets another net's")
        lo, hi = min(y0, y1), max(y0, y1)
        box(cell, MET1, x - half, lo, x + half, hi)
        self.segs.append((net, x - half, x + half, lo, hi))


def gate_groups(fingers):
    """Runs of consecutive fingers with one gate net: [(net, [finger indices])]."""
    groups = []
    for i, (_, net) in enumerate(fingers):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(i)
        else:
            groups.append((net, [i]))
    return groups


def gate_bars(cell, r, fingers, yb):
    """A poly bar, contacts and a met1 strip for each run of fingers on one gate; {net: [contact xs]}."""
    found = []
    for net, idx in gate_groups(fingers):
        g0, g1 = r.gates[idx[0]], r.gates[idx[-1]]
        box(cell, POLY, g0[0], yb - 0.165, g1[1], yb + 0.165)
        xs = [mid(r.gates[i]) for i in idx]
        for xc in xs:
            poly_contact(cell, xc, yb)
        box(cell, MET1, xs[0] - 0.145, yb - 0.145, xs[-1] + 0.145, yb + 0.145)
        found.append((net, xs))
    return found


def build(layout):
    cell = layout.create_cell(NAME)
    vert = Verticals()
    # ---- vertical plan
    rail_lo = (0.0, 1.6)
    tap_lo = (0.55, 0.55 + TAPW)
    chn = Channel(CH_N, 2.3)
    wn = max(w for _, _, w, _, _ in NROWS)
    yn1 = chn.top + 0.5 + wn                      # NMOS diffusion tops
    ring_n_top = (yn1 + 1.0, yn1 + 1.0 + TAPW)
    chg = Channel(CH_G, ring_n_top[1] + 0.5)
    ring_p_bot = (chg.top + 0.9, chg.top + 0.9 + TAPW)
    nwell_y0 = ring_p_bot[0] - 0.33
    yp0 = ring_p_bot[1] + 0.30 + BAR[1] + 0.1   # band 1 diffusion bottoms
    wp1 = max(w for _, w, _, _ in PROWS1)
    chp1 = Channel(CH_P1, yp0 + wp1 + 0.6)
    yp2 = chp1.top + 1.1 + BAR[1]                 # band 2 diffusion bottoms
    wp2 = max(w for _, w, _, _ in PROWS2)
    chp2 = Channel(CH_P2, yp2 + wp2 + 0.6)
    tap_hi = (chp2.top + 0.75, chp2.top + 0.75 + TAPW)
    height = round(tap_hi[1] + 1.1, 2)
    rail_hi = (chp2.top + 0.4, height)
    width = WIDTH
    col_l = (0.40, 0.40 + TAPW)
    col_r = (width - 0.40 - TAPW, width - 0.40)

    # ---- marker, wells, taps, rails
    box(cell, HVI, 0, 0, width, height)
    box(cell, NWELL, 0, nwell_y0, width, height)
    tap(cell, "p", col_l[0], tap_lo[0], col_r[1], tap_lo[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2))
    box(cell, MET1, 0, rail_lo[0], width, rail_lo[1])
    mos.pin(cell, MET1, "VSSA", width / 2 - 2, 0.1, width / 2 + 2, rail_lo[1] - 0.1)
    tap(cell, "p", col_l[0], ring_n_top[0], col_r[1], ring_n_top[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2),
        metal=False)
    box(cell, LI, col_l[0] + 0.04, ring_n_top[0] + 0.04, col_r[1] - 0.04, ring_n_top[1] - 0.04)
    for x0, x1 in (col_l, col_r):
        tap(cell, "p", x0, tap_lo[0], x1, ring_n_top[1], reach=(tap_lo[1] + 0.2, ring_n_top[0] - 0.2))
        box(cell, LI, x0 + 0.04, tap_lo[0] + 0.04, x1 - 0.04, ring_n_top[1] - 0.04)
    # VSSA side columns in met1, the left one up through channel G for its VSSA track
    box(cell, MET1, 0, 0, 1.2, chg.y["VSSA"] + 0.3)
    box(cell, MET1, width - 1.2, 0, width, ring_n_top[1] - 0.3)
    tap(cell, "n", col_l[0], ring_p_bot[0], col_r[1], ring_p_bot[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2),
        metal=False)
    box(cell, LI, col_l[0] + 0.04, ring_p_bot[0] + 0.04, col_r[1] - 0.04, ring_p_bot[1] - 0.04)
    tap(cell, "n", col_l[0], tap_hi[0], col_r[1], tap_hi[1], reach=(col_l[1] + 0.2, col_r[0] - 0.2))
    for x0, x1 in (col_l, col_r):
        tap(cell, "n", x0, ring_p_bot[0], x1, tap_hi[1], reach=(ring_p_bot[1] + 0.2, tap_hi[0] - 0.2))
        box(cell, LI, x0 + 0.04, ring_p_bot[0] + 0.04, x1 - 0.04, tap_hi[1] - 0.04)
    # VDDA side columns in met1; channel P1's VDDA track ends on the right one
    box(cell, MET1, 0, ring_p_bot[0] + 0.3, 1.2, height)
    box(cell, MET1, width - 1.2, ring_p_bot[0] + 0.3, width, height)
    box(cell, MET1, 0, rail_hi[0], width, rail_hi[1])
    mos.pin(cell, MET1, "VDDA", width / 2 - 2, rail_hi[0] + 0.1, width / 2 + 2, height - 0.1)
    vert.segs += [("VSSA", 0, 1.2, 0, chg.y["VSSA"] + 0.3), ("VSSA", width - 1.2, width, 0, ring_n_top[1]),
                  ("VDDA", 0, 1.2, ring_p_bot[0], height), ("VDDA", width - 1.2, width, ring_p_bot[0], height)]

    # ---- NMOS band: sources and drains down to channel N (VSSA to the rail), gates up to channel G
    x = X0
    nat, enh_x0, nrows = [], None, []
    for name, kind, w, fingers, strips in NROWS:
        if nrows and kind != nrows[-1][1] and nrows[-1][1] == "nvt":
            # the natives' ring closes here: a p-tap column (li) from the bottom strip to the top side
            tx = x - GAP + 1.0
            tap(cell, "p", tx, tap_lo[0], tx + TAPW, ring_n_top[1], reach=(tap_lo[1] + 0.2, ring_n_top[0] - 0.2),
                metal=False)
            box(cell, LI, tx + 0.04, tap_lo[0] + 0.04, tx + TAPW - 0.04, ring_n_top[1] - 0.04)
            x += 1.2
            enh_x0 = x
        r = mos.row(cell, kind, x, yn1 - w, w, [L for L, _ in fingers], ext=(0.13, BAR[1]))
        nrows.append((name, kind, r))
        if kind == "nvt":
            nat.append(r)
        for j, net in enumerate(strips):
            xc = mid(r.strips[j])
            bottom = r.m1[j][1] + 0.01
            if net == "VSSA":
                vert.add(cell, net, xc, rail_lo[1] - 0.1, bottom)
            elif net:
                vert.add(cell, net, xc, chn.y[net] - 0.16, bottom)
                chn.hit(cell, net, xc)
        yb = yn1 + BAR_C
        for net, xs in gate_bars(cell, r, fingers, yb):
            gx = next(g for g in xs if vert.free(net, g, yb, chg.y[net]))
            vert.add(cell, net, gx, yb, chg.y[net] + 0.16)
            chg.hit(cell, net, gx)
        x = r.x1 + GAP
    n_x1 = x - GAP
    ymin = min(r.y0 for _, _, r in nrows)
    box(cell, HVNTM, enh_x0 - 0.185, ymin - 0.185, n_x1 + 0.185, yn1 + 0.185)
    box(cell, LVTN, nat[0].x0 - 0.18, min(r.y0 for r in nat) - 0.18, nat[-1].x1 + 0.18, yn1 + 0.18)
    assert n_x1 < col_r[0] - 1.0, (n_x1, col_r)

    # ---- PMOS bands: drains up to the channel above, gates down to the channel below
    def pmos_band(rows, y0, ch_up, ch_gate, to_rail):
        x = X0
        placed = []
        for name, w, fingers, strips in rows:
            r = mos.row(cell, "pfet", x, y0, w, [L for L, _ in fingers], ext=(BAR[1], 0.13))
            placed.append(r)
            for j, net in enumerate(strips):
                xc = mid(r.strips[j])
                top = r.m1[j][3] - 0.01
                if net == "VDDA" and to_rail:
                    vert.add(cell, net, xc, top, rail_hi[0] + 0.1)
                elif net:
                    vert.add(cell, net, xc, top, ch_up.y[net] + 0.16)
                    ch_up.hit(cell, net, xc)
            x = r.x1 + GAP
        return placed, x - GAP

    band1, p1_x1 = pmos_band(PROWS1, yp0, chp1, chg, False)
    band2, p2_x1 = pmos_band(PROWS2, yp2, chp2, chp1, True)
    assert p1_x1 < col_r[0] - 1.0 and p2_x1 < col_r[0] - 1.0, (p1_x1, p2_x1)
    # gates after every drain is down, so that each finds a free column
    for rows, placed, y0, ch in ((PROWS1, band1, yp0, chg), (PROWS2, band2, yp2, chp1)):
        yb = y0 - BAR_C
        for (_, _, fingers, _), r in zip(rows, placed):
            for net, xs in gate_bars(cell, r, fingers, yb):
                gx = next((g for g in xs if vert.free(net, g, ch.y[net], yb)), None)
                if gx is None:
                    raise RuntimeError(f"no free column for the gate {net} of a PMOS row")
                vert.add(cell, net, gx, ch.y[net] - 0.16, yb)
                ch.hit(cell, net, gx)
    # VDDA in channel P1: on to the right side column
    via1(cell, width - 0.6, chp1.y["VDDA"])
    chp1.xs["VDDA"].append(width - 0.6)

    # ---- MIMs at the right, right to left: XCT (CT over VSSA), XCW (WAIT over VDDA), XCB (B1 over VSSA)
    cy = chp1.y["VDDA"] - 1.0                 # bottom plates over channel P1's VSSA and VDDA tracks
    mims, mx = [], width - 1.8
    for name, top_net, bottom_net in (("XCT", "CT", "VSSA"), ("XCW", "WAIT", "VDDA"), ("XCB", "B1", "VSSA"),
                                      ("XCD", "K", "VDDA")):
        mw, ml = mim_size(name)
        mx -= mw
        mims.append((mx, mw, ml, top_net, bottom_net))
        assert cy + ml + 0.2 < height - 0.2, (name, cy, height)
        mx -= 2.6                          # the next bottom-plate tab stays 1.34 um from this capm
    mim_x0 = mims[-1][0] - 1.2
    for (mx, mw, ml, top_net, bottom_net) in mims:
        box(cell, CAPM, mx, cy, mx + mw, cy + ml)
        box(cell, MET3, mx - 0.2, cy - 0.2, mx + mw + 0.2, cy + ml + 0.2)
        box(cell, MET4, mx + 0.2, cy + 0.2, mx + mw - 0.2, cy + ml - 0.2)
        nx, ny = int((mw - 1.0) / 0.8) + 1, int((ml - 1.0) / 0.8) + 1
        for i in range(nx):
            for j in range(ny):
                vx = mx + mw / 2 - (nx - 1) * 0.4 - 0.1 + i * 0.8
                vy = cy + ml / 2 - (ny - 1) * 0.4 - 0.1 + j * 0.8
                box(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
        # bottom plate onto its track in channel P1, by a tab left of the capacitor (no via2 under capm)
        bx, by = mx - 0.6, chp1.y[bottom_net]
        box(cell, MET3, bx - 0.25, min(by - 0.25, cy), mx, max(by + 0.25, cy + 0.5))
        via2(cell, bx, by)
        chp1.xs[bottom_net].append(bx)
        # top plate: met4 down to the net's track in channel G, below the bottom plate
        tx = mx + mw / 2
        ty = chg.y[top_net]
        box(cell, MET4, tx - 0.3, ty - 0.2, tx + 0.3, cy + 1.0)
        via3(cell, tx, ty)
        via2(cell, tx, ty)
        chg.xs[top_net].append(tx)

    # ---- straps (met3) for nets in several channels, and the ports up to the top edge
    channels = (chn, chg, chp1, chp2)
    sx = 2.0
    straps = {}
    for net in sorted({n for ch in channels for n in ch.y}):
        ys = [ch.y[net] for ch in channels if net in ch.y and net not in ("VDDA",)]
        if net == "VSSA":
            ys = [chg.y["VSSA"], chp1.y["VSSA"]]
        top = height if net in PORTS_TOP else None
        if len(ys) < 2 and top is None:
            continue
        # keep the via2 clear of the net's own via1 pads on its tracks (a pad step within 0.14 is a notch)
        hits = [x for ch in channels if net in ch.y and ch.y[net] in ys for x in ch.xs[net]]
        while any(abs(sx - h) < 0.6 for h in hits):
            sx += 0.1
        straps[net] = sx
        for ch in channels:
            if net in ch.y and ch.y[net] in ys:
                via2(cell, sx, ch.y[net])
                ch.xs[net].append(sx)
        y1 = top if top is not None else max(ys)
        box(cell, MET3, sx - 0.2, min(ys), sx + 0.2, y1)
        if top is not None:
            mos.pin(cell, MET3, net, sx - 0.2, height - 0.6, sx + 0.2, height)
        sx += STRAP_PITCH
    assert sx < mim_x0 - 0.5, (sx, mim_x0)

    # ---- buses and side pins
    chn.draw(cell, right=width, pins=["RDY"])
    chp1.draw(cell)
    chp2.draw(cell)
    # N2 from the left edge; chG's VSSA track onto the left side column
    chg.xs["N2"].append(0.185)
    via1(cell, 0.6, chg.y["VSSA"])
    chg.xs["VSSA"].append(0.6)
    chg.draw(cell)
    y = chg.y["N2"]
    mos.pin(cell, MET2, "N2", 0, y - TW / 2, 0.6, y + TW / 2)
    return cell


def main():
    mos.write_gds(build, NAME)


if __name__ == "__main__":
    main()
