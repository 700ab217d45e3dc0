"""OTA layout (floor plan, wiring and pins: doc/layout.rst)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mos  # noqa: E402
from mos import box, poly_contact, tap, via1, via2  # noqa: E402
from tech import HVI, LI, MET1, MET2, MET3, NWELL, POLY  # noqa: E402

NAME = "ota"
TAPW = mos.TAP_W
BAR = (0.30, 0.63)           # gate contact bar: from 0.30 to 0.63 off the diffusion's edge
BAR_C = sum(BAR) / 2         # the bar's centre, off the diffusion's edge

# pair band
PAIR_X0, PAIR_Y0, PAIR_W, PAIR_L = 2.0, 2.4, 20, 20
PAIR = "DABBAD"              # M1 = A (INP, D1), M2 = B (INN, OUT); D = dummy
RING_IN = 0.30               # p-tap ring: left side from x = RING_IN
PAIR_BUS = {"T": 2.5, "OUT": 8.6, "D1": 14.6}       # met2 buses, above the row's bottom
PIN_X = 1.2                  # INP and INN go to met2 here, between the ring's left side and the row

# load band
LOAD_W, LOAD_L = 20, 8
LOADS = ("ABBABAAB", "BAABABBA")   # M3 = A (D1), M4 = B (OUT), two rows of pairs of fingers sharing a drain
NTAP = (0.63, 0.63 + TAPW)   # n-tap ring's left side
LOAD_GAP = 0.5               # n-tap to the row's first strip
LOAD_BUS = {"D1": 6.0, "OUT": 14.0}

EXIT_Y = {"OUT": 15.0, "D1": 21.0}    # met2 pins of D1 and OUT on the right edge


def mid(span):
    return (span[0] + span[1]) / 2



def hbus(cell, x0, x1, y, width=0.5, layer=MET2):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vbus(cell, x, y0, y1, width=0.6, layer=MET3):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def strip_to(cell, r, j, y, metal=True):
    """Strip j of row r carried in li (and met1) from its column to height y (a tap strip's inside)."""
    xc = mid(r.strips[j])
    li, m1 = r.li[j], r.m1[j]
    box(cell, LI, xc - 0.165, min(y, li[1] + 0.01), xc + 0.165, max(y, li[3] - 0.01))
    if metal:
        box(cell, MET1, xc - 0.145, min(y, m1[1] + 0.01), xc + 0.145, max(y, m1[3] - 0.01))


def gate_ext(cell, r, i, down):
    """Finger i's poly carried past the diffusion to the contact bar, below (down) or above the row."""
    x0, x1 = r.gates[i]
    if down:
        box(cell, POLY, x0, r.y0 - BAR[1], x1, r.y0)
    else:
        box(cell, POLY, x0, r.y1, x1, r.y1 + BAR[1])


def tied_gate(cell, r, i, down, y_tap):
    """Dummy finger i's gate: a poly contact at bar height and li to the tap strip at y_tap."""
    gate_ext(cell, r, i, down)
    xc = mid(r.gates[i])
    yc = r.y0 - BAR_C if down else r.y1 + BAR_C
    poly_contact(cell, xc, yc, metal=False)
    box(cell, LI, xc - 0.165, min(yc, y_tap), xc + 0.165, max(yc, y_tap))


def build(layout):
    """Draw the OTA into layout and return its top cell."""
    cell = layout.create_cell(NAME)

    # ---- plan
    pair_gates = [PAIR_L, "|"] + [PAIR_L] * (len(PAIR) - 2) + ["|", PAIR_L]
    pair_len = len(PAIR) * PAIR_L + (len(PAIR) + 3) * mos.STRIP + 2 * mos.GAP
    load_n = len(LOADS[0]) * 2 + 2
    load_len = load_n * LOAD_L + (load_n + 1) * mos.STRIP
    load_x0 = NTAP[1] + LOAD_GAP
    ntap_r = (load_x0 + load_len + LOAD_GAP, load_x0 + load_len + LOAD_GAP + TAPW)
    width = ntap_r[1] + 0.33 + 0.30
    vss_tap = (0.30, 1.00)                                  # bottom p-tap strip
    ring_top = (PAIR_Y0 + PAIR_W + 1.2, PAIR_Y0 + PAIR_W + 1.2 + TAPW)
    ring_r = (PAIR_X0 + pair_len + 0.6, PAIR_X0 + pair_len + 0.6 + TAPW)
    nwell_y0 = ring_top[1] + 1.0
    trunk = {"D1": ring_r[1] + 1.5, "OUT": ring_r[1] + 3.1}   # met3, from the pair's buses to the loads'
    tail_x0 = ring_r[1] + 5.6
    ntaps = [(nwell_y0 + 0.33, nwell_y0 + 0.33 + TAPW)]      # n-tap strips: no p diffusion 15 um from one
    load_y = []
    for _ in LOADS:
        load_y.append(ntaps[-1][1] + 1.0)
        ntaps.append((load_y[-1] + LOAD_W + 0.80, load_y[-1] + LOAD_W + 0.80 + TAPW))
    ntap_b, ntap_t = ntaps[0], ntaps[-1]
    nwell_y1 = ntap_t[1] + 0.33
    height = nwell_y1 + 0.72

    box(cell, HVI, 0, 0, width, height)

    # ---- VSSA: bottom p-tap strip and rail; the natives' guard ring on it
    tap(cell, "p", RING_IN, vss_tap[0], width - RING_IN, vss_tap[1])
    box(cell, LI, RING_IN + 0.04, vss_tap[0] + 0.04, width - RING_IN - 0.04, vss_tap[1] - 0.04)
    mos.pin(cell, MET1, "VSSA", 0.1, 0.1, width - 0.1, 1.2)
    ring_l = (RING_IN, RING_IN + TAPW)
    for x0, x1 in (ring_l, ring_r):
        tap(cell, "p", x0, vss_tap[0], x1, ring_top[1], reach=(vss_tap[1] + 0.2, ring_top[0] - 0.2), metal=False)
        box(cell, LI, x0 + 0.04, vss_tap[0] + 0.04, x1 - 0.04, ring_top[1] - 0.04)
    tap(cell, "p", ring_l[0], ring_top[0], ring_r[1], ring_top[1], reach=(ring_l[1] + 0.2, ring_r[0] - 0.2),
        metal=False)
    box(cell, LI, ring_l[0] + 0.04, ring_top[0] + 0.04, ring_r[1] - 0.04, ring_top[1] - 0.04)

    # ---- the native pair
    p = mos.row(cell, "nvt", PAIR_X0, PAIR_Y0, PAIR_W, pair_gates)
    bar_lo, bar_hi = p.y0 - BAR_C, p.y1 + BAR_C
    for i, dev in enumerate(PAIR):
        if dev == "D":
            tied_gate(cell, p, i, True, vss_tap[1] - 0.2)
        else:
            gate_ext(cell, p, i, dev == "A")
            poly_contact(cell, mid(p.gates[i]), bar_lo if dev == "A" else bar_hi)
    for net, y, dev in (("INP", bar_lo, "A"), ("INN", bar_hi, "B")):
        xs = [mid(p.gates[i]) for i, d in enumerate(PAIR) if d == dev]
        box(cell, MET1, PIN_X - 0.16, y - 0.145, max(xs) + 0.145, y + 0.145)
        via1(cell, PIN_X, y)
        mos.pin(cell, MET2, net, 0.0, y - 0.2, PIN_X + 0.16, y + 0.2)
    # strips: sources T between A and B, drains OUT between the Bs, D1 outside the As; the dummies stand
    # on islands of their own, strips and gate on VSSA (in li, under the INP bar), so each is shorted
    pair_strip = {}
    for j, (x0, x1) in enumerate(p.strips):
        near = {PAIR[i] for i, g in enumerate(p.gates) if abs(g[1] - x0) < 1e-6 or abs(g[0] - x1) < 1e-6}
        pair_strip[j] = ("VSSA" if near == {"D"} else "T" if near == {"A", "B"} else "OUT" if near == {"B"}
                         else "D1")
        if pair_strip[j] == "VSSA":
            strip_to(cell, p, j, vss_tap[1] - 0.2, metal=False)
    for net, dy in PAIR_BUS.items():
        y = p.y0 + dy
        xs = [mid(p.strips[j]) for j, n in pair_strip.items() if n == net]
        for x in xs:
            via1(cell, x, y)
        if net in trunk:
            hbus(cell, min(xs) - 0.16, trunk[net] + 0.3, y)
            via2(cell, trunk[net], y)

    # ---- tail M5 | M6 (strips: T, VSSA, NB) and the park switch M7 (strips: NB, VSSA)
    t = mos.row(cell, "nfet", tail_x0, PAIR_Y0, 5, [2, 2], ext=(0.13, BAR[1]))
    strip_to(cell, t, 1, vss_tap[1] - 0.2)
    y_t = p.y0 + PAIR_BUS["T"]
    via1(cell, mid(t.strips[0]), y_t)
    ts = [mid(p.strips[j]) for j, n in pair_strip.items() if n == "T"]
    hbus(cell, min(ts) - 0.16, mid(t.strips[0]) + 0.16, y_t)
    nb_y = t.y1 + BAR_C
    box(cell, POLY, t.gates[0][0], nb_y - 0.165, t.gates[1][1], nb_y + 0.165)
    for g in t.gates:
        poly_contact(cell, mid(g), nb_y)
    nb_x = mid(t.strips[2])
    box(cell, MET1, mid(t.gates[0]) - 0.145, nb_y - 0.145, nb_x + 0.145, nb_y + 0.145)
    box(cell, MET1, nb_x - 0.145, t.m1[2][1] + 0.01, nb_x + 0.145, nb_y)
    via1(cell, nb_x, nb_y)
    s = mos.row(cell, "nfet", tail_x0 + 7.5, PAIR_Y0, 1, [1], ext=(0.13, BAR[1]))
    strip_to(cell, s, 1, vss_tap[1] - 0.2)
    sw_x = mid(s.strips[0])
    via1(cell, sw_x, mid((s.y0, s.y1)))
    box(cell, MET2, sw_x - 0.16, mid((s.y0, s.y1)) - 0.16, sw_x + 0.16, nb_y + 0.25)
    hbus(cell, nb_x - 0.16, width, nb_y)
    mos.pin(cell, MET2, "NB", width - 0.6, nb_y - 0.25, width, nb_y + 0.25)
    pd_x, pd_y = mid(s.gates[0]), s.y1 + BAR_C
    poly_contact(cell, pd_x, pd_y)
    via1(cell, pd_x, pd_y)
    hbus(cell, pd_x - 0.16, width, pd_y, width=0.4)
    mos.pin(cell, MET2, "PD", width - 0.6, pd_y - 0.2, width, pd_y + 0.2)

    # ---- N-well, n-tap ring, VDDA rail
    box(cell, NWELL, NTAP[0] - 0.33, nwell_y0, ntap_r[1] + 0.33, nwell_y1)
    inner = (NTAP[1] + 0.2, ntap_r[0] - 0.2)
    for y0, y1 in ntaps:
        tap(cell, "n", NTAP[0], y0, ntap_r[1], y1, reach=inner)
        box(cell, LI, NTAP[0] + 0.04, y0 + 0.04, ntap_r[1] - 0.04, y1 - 0.04)
        box(cell, MET1, NTAP[0] + 0.06, y0 + 0.06, ntap_r[1] - 0.06, y1 - 0.06)
    for x0, x1 in (NTAP, ntap_r):
        tap(cell, "n", x0, ntap_b[0], x1, ntap_t[1], reach=(ntap_b[1] + 0.2, ntap_t[0] - 0.2))
        box(cell, LI, x0 + 0.04, ntap_b[0] + 0.04, x1 - 0.04, ntap_t[1] - 0.04)
        box(cell, MET1, x0 + 0.06, ntap_b[0] + 0.06, x1 - 0.06, ntap_t[1] - 0.06)
    mos.pin(cell, MET1, "VDDA", 0.1, ntap_t[0] + 0.06, width - 0.1, height - 0.1)

    # ---- the loads: in each row the sources and the dummies go up to the n-tap strip above, the gates
    # join in a poly bar below; D1 comes to each bar from its trunk
    last = load_n - 1
    for k, pattern in enumerate(LOADS):
        q = mos.row(cell, "pfet", load_x0, load_y[k], LOAD_W, [LOAD_L] * load_n)
        above = ntaps[k + 1][0] + 0.2
        for i in (0, last):
            tied_gate(cell, q, i, False, above)
        for i in range(1, last):
            gate_ext(cell, q, i, True)
        g_lo = q.y0 - BAR_C
        box(cell, POLY, q.gates[1][0], g_lo - 0.165, q.gates[last - 1][1], g_lo + 0.165)
        gxs = [mid(q.gates[i]) for i in range(1, last)]
        for x in gxs:
            poly_contact(cell, x, g_lo)
        box(cell, MET1, gxs[0] - 0.145, g_lo - 0.145, gxs[-1] + 0.145, g_lo + 0.145)
        via1(cell, trunk["D1"], g_lo)
        via2(cell, trunk["D1"], g_lo)
        load_strip = {}
        for j in range(load_n + 1):
            if j % 2 == 1 or j in (0, load_n):
                load_strip[j] = "VDDA"
                strip_to(cell, q, j, above)
            else:
                load_strip[j] = {"A": "D1", "B": "OUT"}[pattern[j // 2 - 1]]
        for net, dy in LOAD_BUS.items():
            y = q.y0 + dy
            xs = [mid(q.strips[j]) for j, n in load_strip.items() if n == net]
            for x in xs:
                via1(cell, x, y)
            hbus(cell, min(xs + [trunk[net]]) - 0.16, max(xs + [trunk[net]]) + 0.16, y)
            via2(cell, trunk[net], y)

    # ---- trunks and the right-edge pins of D1 and OUT
    for net, x in trunk.items():
        vbus(cell, x, p.y0 + PAIR_BUS[net] - 0.3, q.y0 + LOAD_BUS[net] + 0.3)
        via2(cell, x, EXIT_Y[net])
        hbus(cell, x - 0.16, width, EXIT_Y[net])
        mos.pin(cell, MET2, net, width - 0.6, EXIT_Y[net] - 0.25, width, EXIT_Y[net] + 0.25)
    return cell


def main():
    mos.write_gds(build, NAME)


if __name__ == "__main__":
    main()
