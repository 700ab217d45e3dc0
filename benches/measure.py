"""amroc bench figures from ngspice wrdata files and ASCII raw files."""

import argparse
import math
import os
import re
import sys

import numpy as np

BAND = 0.005             # settling band, fraction of final VREF
FINAL_WINDOW = 2e-6      # final values: average over the last 2 us
MIN_AFTER_EVENT = 60e-6  # data needed after the event
RELEASE_RISE = 0.2       # n2 must rise above this for a discharge pulse
RDY_VDDA_MIN = 1.0       # RDY counts as high only above VDDA/2 with VDDA at least this
N2_HIGH = 0.4            # n2 above this arms the count of its next fall
N2_LOW = 0.2             # an armed n2 below this counts one fall
TEMP_LOW, TEMP_HIGH, TEMP_NOMINAL = -40.0, 105.0, 27.0
VDD_LOW, VDD_HIGH = 2.0, 3.6
COVER = 1e-6             # sweep end tolerance, fraction of the span
SAG_FLOOR = 2.0          # vref_sag: VDDA at or above this, V
SAG_TOLERANCE = 1e-3     # VDDA settled at the floor counts as at it
EDGE_STEP = 0.1          # least VDDA change over a supply edge, V
FLAT = 0.01              # most VDDA change between supply edges, V
# VTS, the temperature sensor: the datasheet's conversion VTS(T) = V27 + S (T - 27) + C g(T), with
# g(T) = (k/q) Tk ln(Tk / 300.15 K) and one curvature coefficient C for every part, fitted to the
# vts bench at tt on the extraction (-6.20 to -6.26 over the five corners); V27 and S come from a
# two-point calibration
VTS_CURVATURE = -6.23
VTS_CAL = (27.0, 105.0)  # calibration temperatures, C
VTS_SLOPE_TYP = -2.0e-3  # V/C, the datasheet's typical slope: sets 0.1 C in volts for acquisition
VTS_STEP = 0.1           # acquisition: settled within this many C of the sensor's own value
BOLTZMANN_Q = 8.617333e-5  # k/q, V/K
KELVIN = 273.15
T_REF_K = 300.15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$",
                    re.IGNORECASE)
VALUE_OPTIONS = ("--event", "--from", "--to", "--scale", "--edge", "--rdy-from", "--close", "--hold")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class MeasureError(Exception):
    """A figure that cannot be measured."""


# reading

def read_columns(path):
    """Columns of a wrdata file, or of an ngspice ASCII raw file, by name; the first is the scale."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if text.startswith("Title:"):
        return read_raw(path, text)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    for name in names:
        if _is_number(name):
            raise MeasureError(f"{path}: first line is not column names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {' '.join(names)} "
                           "(a complex vector? write real() and imag() parts)")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data lines, need at least 2")
    data = np.array(rows)
    finite = np.isfinite(data)
    if not finite.all():
        row, col = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}: line {lines[row + 1][0]}: {names[col]} is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path, text):
    """Columns of an ngspice ASCII raw file (real data, one plot), named as ngspice names the
    vectors, with v( ) taken off node voltages and in lower case."""
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise MeasureError(f"{path}: raw file without a Values section")
    fields = {}
    names = []
    lines = head.splitlines()
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split()[1] for entry in lines[index + 1:] if entry.strip()]
            break
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: raw file flags {fields.get('Flags')!r}, need real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: raw file without its variable and point counts") from None
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in names]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated variable in {' '.join(names)}")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points} points of "
                           f"{count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: values that are not numbers") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    data = table[:, 1:]
    if points < 2:
        raise MeasureError(f"{path}: {points} points, need at least 2")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def one_of(columns, names):
    """The one column among names that the file has: the same probe is named one way on the
    schematic (xsu.n2) and another on an extracted netlist (xsu_n2)."""
    found = [name for name in names if name in columns]
    if len(found) != 1:
        raise MeasureError(f"need exactly one of {' '.join(names)}; found "
                           f"{' '.join(found) or 'none'} (columns: {' '.join(columns)})")
    return columns[found[0]]


def column(columns, name):
    """One named column, or an error naming those there are."""
    if name not in columns:
        raise MeasureError(f"no column {name!r} (columns: {' '.join(columns)})")
    return columns[name]


def parse_value(text):
    """A number, with an optional SPICE scale suffix (10u, 2.5meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# scales

def increasing_time(t):
    """Check a time scale: non-decreasing with some span."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("scale is not increasing")
    return t


def sorted_sweep(x, *ys):
    """A strictly monotonic sweep, turned to increasing."""
    x = np.asarray(x, dtype=float)
    ys = [np.asarray(y) for y in ys]
    step = np.diff(x)
    if len(x) >= 2 and np.all(step < 0):
        return (x[::-1], *[y[::-1] for y in ys])
    if len(x) < 2 or not np.all(step > 0):
        raise MeasureError("sweep is not monotonic")
    return (x, *ys)


def _tolerance(x):
    return COVER * (x[-1] - x[0])


def _covers(x, low, high):
    return x[0] <= low + _tolerance(x) and x[-1] >= high - _tolerance(x)


# numeric core

def interpolate(x, y, x0):
    """y at x0, linear between samples."""
    return float(np.interp(x0, x, y))


def time_average(t, y, t1, t2):
    """Trapezoid average of y over [t1, t2] on any time grid."""
    t = increasing_time(t)
    y = np.asarray(y, dtype=float)
    tol = _tolerance(t)
    if not t2 > t1:
        raise MeasureError(f"empty window {t1:g} to {t2:g}")
    if t1 < t[0] - tol or t2 > t[-1] + tol:
        raise MeasureError(f"window {t1:g} to {t2:g} is outside the data "
                           f"({t[0]:g} to {t[-1]:g})")
    t1, t2 = max(t1, t[0]), min(t2, t[-1])
    if np.count_nonzero((t >= t1) & (t <= t2)) < 3:
        raise MeasureError(f"fewer than 3 points in window {t1:g} to {t2:g}")
    inside = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inside], [t2]))
    yy = np.concatenate(([interpolate(t, y, t1)], y[inside], [interpolate(t, y, t2)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t2 - t1))


def settle(t, v, t_event, final, band=BAND):
    """Time from t_event to the last exit from final +- band*final (s), never below 0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    width = band * final
    after = t >= t_event
    t, v = t[after], v[after]
    if len(t) == 0:
        raise MeasureError("no data after the event")
    outside = np.flatnonzero(np.abs(v - final) > width)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("still outside the settling band at the end of the data")
    # find the crossing into the band
    edge = final + width if v[last] > final else final - width
    crossing = t[last] + (edge - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])
    return max(float(crossing) - t_event, 0.0)


def peak_after(t, y, t_event):
    """Highest value of y at or after t_event (the sample at the event included)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    after = t >= t_event
    if not np.any(after):
        raise MeasureError("no data after the event")
    return float(np.max(y[after]))


def falling_crossings(t, y, level):
    """Interpolated times at which y falls through level."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    index = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    return [float(t[i] + (y[i] - level) / (y[i] - y[i + 1]) * (t[i + 1] - t[i]))
            for i in index]


def release_time(t, n2, t_event, rise=RELEASE_RISE):
    """Last fall of n2 through half its maximum after t_event; None with no pulse."""
    t = np.asarray(t, dtype=float)
    n2 = np.asarray(n2, dtype=float)
    after = t >= t_event
    t, n2 = t[after], n2[after]
    peak = float(np.max(n2))
    if peak <= rise:
        return None
    falls = falling_crossings(t, n2, peak / 2)
    if not falls:
        raise MeasureError(f"n2 rises to {peak:g} V but never falls through half of it")
    return falls[-1]


def fire_vdda(t, n2, vdda, high=N2_HIGH):
    """VDDA where n2 first rises through high (the start-up's first firing), interpolated."""
    t, n2, vdda = (np.asarray(x, dtype=float) for x in (t, n2, vdda))
    above = np.flatnonzero(n2 > high)
    if len(above) == 0:
        raise MeasureError(f"n2 never rises above {high:g} V: the start-up never fires")
    i = above[0]
    if i == 0:
        raise MeasureError("n2 is above its firing level at the start of the data")
    fraction = (high - n2[i - 1]) / (n2[i] - n2[i - 1])
    return float(vdda[i - 1] + fraction * (vdda[i] - vdda[i - 1]))


def wake(columns, t_event, need_release=False, rdy_from=None, with_fire=False):
    """Wake-up figures and notes from time, vref, n2 and s (node voltages only, so that the
    same bench runs on the schematic and on the extracted netlist). with_fire adds VDDA at the
    start-up's first firing (needs vdda)."""
    t = increasing_time(column(columns, "time"))
    vref, n2, s = (column(columns, name) for name in ("vref", "n2", "s"))
    if not t[0] <= t_event < t[-1]:
        raise MeasureError(f"event {t_event:g} s is outside the data ({t[0]:g} to {t[-1]:g})")
    if t[-1] < t_event + MIN_AFTER_EVENT - _tolerance(t):
        raise MeasureError(f"data ends {(t[-1] - t_event) * 1e6:g} us after the event, "
                           f"need {MIN_AFTER_EVENT * 1e6:g} us")
    start = t[-1] - FINAL_WINDOW
    final = time_average(t, vref, start, t[-1])
    figures = {"vref": final, "t_wake_us": settle(t, vref, t_event, final) * 1e6,
               "vref_peak": peak_after(t, vref, t_event)}
    notes = []
    release = release_time(t, n2, t_event)
    if release is None:
        if need_release:
            raise MeasureError("no discharge pulse: n2 never rises above "
                               f"{RELEASE_RISE:g} V after the event")
        notes.append("no discharge pulse")
    else:
        figures["release_us"] = (release - t_event) * 1e6
    figures["s_v"] = float(np.max(s[t >= t_event]))
    figures["n2_v"] = time_average(t, n2, start, t[-1])
    if with_fire:
        figures["vdda_fire_v"] = fire_vdda(t, n2, column(columns, "vdda"))
    if rdy_from is not None:
        if not t[0] <= rdy_from <= t_event:
            raise MeasureError(f"RDY search start {rdy_from:g} s is not between the data's start "
                               f"and the event")
        figures.update(ready(t, vref, column(columns, "rdy"), column(columns, "vdda"), t_event,
                             rdy_from, final))
    return figures, notes


def rdy_rise(t, rdy, vdda, t_from):
    """First time at or after t_from at which RDY is high (above VDDA/2, with VDDA at least
    RDY_VDDA_MIN), interpolated from the sample before it; None if it never is."""
    t = np.asarray(t, dtype=float)
    high = rdy_high(rdy, vdda)
    index = np.flatnonzero(high & (t >= t_from))
    if len(index) == 0:
        return None
    i = index[0]
    if i == 0 or t[i - 1] < t_from or high[i - 1]:
        return float(t[i])
    if rdy[i - 1] > vdda[i - 1] / 2:
        # RDY already above VDDA/2 goes high where VDDA passes RDY_VDDA_MIN: the crossing of
        # RDY - VDDA/2 lies outside the two samples
        fraction = (RDY_VDDA_MIN - vdda[i - 1]) / (vdda[i] - vdda[i - 1])
        return float(t[i - 1] + fraction * (t[i] - t[i - 1]))
    # the crossing of RDY - VDDA/2 between the two samples
    before = rdy[i - 1] - vdda[i - 1] / 2
    after = rdy[i] - vdda[i] / 2
    return float(t[i - 1] + before / (before - after) * (t[i] - t[i - 1]))


def ready(t, vref, rdy, vdda, t_event, t_from, final):
    """RDY's time from the event and VREF's largest error from RDY's first rise on, in % of final."""
    rise = rdy_rise(t, rdy, vdda, t_from)
    if rise is None:
        raise MeasureError(f"RDY never rises after {t_from:g} s")
    after = t >= rise
    error = float(np.max(np.abs(np.asarray(vref)[after] - final))) / final * 100
    start = interpolate(t, vref, rise)
    error = max(error, abs(start - final) / final * 100)
    return {"t_rdy_us": max(rise - t_event, 0.0) * 1e6, "rdy_early_pct": error}


def parse_edge(text):
    """A supply edge written START:END, in s (SPICE suffixes allowed)."""
    start, sep, end = text.partition(":")
    if not sep:
        raise MeasureError(f"edge {text!r} is not START:END")
    start, end = parse_value(start), parse_value(end)
    if not end > start:
        raise MeasureError(f"edge {text!r} ends before it starts")
    return start, end


def supply_edges(t, vdda, edges):
    """Direction of each edge (+1 rising, -1 falling), checked against VDDA: each edge must move
    it, and it must stay flat outside them, so that edges that do not match the deck fail."""
    if not edges:
        raise MeasureError("no supply edges given")
    for (_, end), (start, _) in zip(edges, edges[1:]):
        if start < end:
            raise MeasureError("supply edges overlap or are out of order")
    if edges[0][0] < t[0] or edges[-1][1] > t[-1]:
        raise MeasureError(f"supply edges {edges[0][0]:g} to {edges[-1][1]:g} s are outside "
                           f"the data ({t[0]:g} to {t[-1]:g})")
    directions = []
    for start, end in edges:
        step = interpolate(t, vdda, end) - interpolate(t, vdda, start)
        if abs(step) < EDGE_STEP:
            raise MeasureError(f"VDDA moves {step * 1e3:.1f} mV over the edge {start:g} to "
                               f"{end:g} s: not an edge of the supply")
        directions.append(1 if step > 0 else -1)
    # check VDDA between, before and after the edges
    bounds = [t[0]] + [time for edge in edges for time in edge] + [t[-1]]
    for low, high in zip(bounds[::2], bounds[1::2]):
        inside = (t >= low) & (t <= high)
        values = np.concatenate((vdda[inside], [interpolate(t, vdda, low),
                                                interpolate(t, vdda, high)]))
        if values.max() - values.min() > FLAT:
            raise MeasureError(f"VDDA moves by {(values.max() - values.min()) * 1e3:.1f} mV "
                               f"between {low:g} and {high:g} s, outside the given edges")
    return directions


def window_min(t, y, t1, t2):
    """Lowest y over [t1, t2], the ends interpolated."""
    inside = (t > t1) & (t < t2)
    values = np.concatenate(([interpolate(t, y, t1), interpolate(t, y, t2)], y[inside]))
    return float(values.min())


def supply_sag(t, vref, vdda, edges, directions, floor=SAG_FLOOR - SAG_TOLERANCE):
    """Lowest VREF on any falling edge while VDDA stays at or above floor: from the edge's start
    to VDDA's first fall below floor, the next edge's start or the end of the data."""
    lowest = None
    for index, ((start, _), direction) in enumerate(zip(edges, directions)):
        if direction > 0 or interpolate(t, vdda, start) < floor:
            continue
        stop = edges[index + 1][0] if index + 1 < len(edges) else t[-1]
        below = np.flatnonzero((t > start) & (t <= stop) & (vdda < floor))
        if len(below):
            i = below[0]
            fraction = (vdda[i - 1] - floor) / (vdda[i - 1] - vdda[i])
            crossing = t[i - 1] + fraction * (t[i] - t[i - 1])
            stop = max(float(crossing), start)
        value = window_min(t, vref, start, stop) if stop > start else interpolate(t, vref, start)
        lowest = value if lowest is None else min(lowest, value)
    if lowest is None:
        raise MeasureError(f"no falling edge starts with VDDA at or above {SAG_FLOOR:g} V")
    return lowest


def rdy_high(rdy, vdda):
    """RDY high: above VDDA/2, with VDDA at least RDY_VDDA_MIN."""
    return (np.asarray(rdy) > np.asarray(vdda) / 2) & (np.asarray(vdda) >= RDY_VDDA_MIN)


def supply_ready(t, vref, rdy, vdda, first, last, final):
    """RDY through supply edges. RDY watches the start-up, so it may stay high through an
    event that leaves the core running; once it has fallen, its rise again must wait for VREF.
    rdy_low_us: time low from the first edge's start on. t_rdy_us: from the last edge's end to
    RDY's last rise (0 when it is high from there on). rdy_rerise_pct: VREF's largest distance
    from final, in %, from RDY's first rise after the first edge's start on; 0 when RDY does not
    fall, as then it does not rise again. RDY low at the end of the data is an error."""
    t = np.asarray(t, dtype=float)
    high = rdy_high(rdy, vdda)
    if not high[-1]:
        raise MeasureError("RDY is low at the end of the data")
    after = t >= first
    # time low: each interval counts by its starting sample
    low_time = float(np.sum(np.diff(t)[(~high[:-1]) & after[:-1]]))
    rises = np.flatnonzero(~high[:-1] & high[1:] & after[1:])
    figures = {"rdy_low_us": low_time * 1e6}
    if len(rises) == 0:
        if not np.all(high[after]):
            raise MeasureError("RDY falls after the first edge and never rises again")
        figures.update({"t_rdy_us": 0.0, "rdy_rerise_pct": 0.0})
        return figures, ["RDY stays high through the supply edges"]
    first_rise = rdy_rise(t, rdy, vdda, float(t[rises[0]]))
    last_rise = rdy_rise(t, rdy, vdda, float(t[rises[-1]]))
    error = float(np.max(np.abs(np.asarray(vref)[t >= first_rise] - final)))
    error = max(error, abs(interpolate(t, vref, first_rise) - final))
    figures.update({"t_rdy_us": max(last_rise - last, 0.0) * 1e6,
                    "rdy_rerise_pct": error / final * 100})
    return figures, []


def supply(columns, edges, with_rdy=False):
    """Figures of VREF and N2 through supply edges on a running core (node voltages only);
    with_rdy adds RDY's (needs rdy and vdda)."""
    t = increasing_time(column(columns, "time"))
    vdda, vref, n2 = (column(columns, name) for name in ("vdda", "vref", "n2"))
    edges = list(edges)
    directions = supply_edges(t, vdda, edges)
    first, last = edges[0][0], edges[-1][1]
    if t[-1] < last + MIN_AFTER_EVENT - _tolerance(t):
        raise MeasureError(f"data ends {(t[-1] - last) * 1e6:g} us after the last edge, "
                           f"need {MIN_AFTER_EVENT * 1e6:g} us")
    start = t[-1] - FINAL_WINDOW
    final = time_average(t, vref, start, t[-1])
    figures = {"vref": final,
               "vref_peak": peak_after(t, vref, first),
               "vref_sag": supply_sag(t, vref, vdda, edges, directions),
               "t_settle_us": settle(t, vref, last, final) * 1e6,
               "n2_v": time_average(t, n2, start, t[-1]),
               "n2_max_v": peak_after(t, n2, first)}
    notes = []
    if with_rdy:
        extra, notes = supply_ready(t, vref, column(columns, "rdy"), vdda, first, last, final)
        figures.update(extra)
    return figures, notes


def n2_falls(n2, high=N2_HIGH, low=N2_LOW):
    """Falls of n2 counted with hysteresis: each must rise above high before its fall below low
    counts."""
    count, armed = 0, False
    for value in n2:
        if value > high:
            armed = True
        elif armed and value < low:
            count += 1
            armed = False
    return count


def rdy_rises(t, rdy, vdda):
    """Times of each low-to-high change of RDY, interpolated by rdy_rise."""
    t = np.asarray(t, dtype=float)
    high = rdy_high(rdy, vdda)
    return [rdy_rise(t, rdy, vdda, float(t[i])) for i in np.flatnonzero(~high[:-1] & high[1:])]


def supply_last_rise(t, vdda, edge):
    """Check the supply's last edge against VDDA: a rise of at least EDGE_STEP, flat from its end
    to the end of the data."""
    start, end = edge
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"supply edge {start:g} to {end:g} s is outside the data "
                           f"({t[0]:g} to {t[-1]:g})")
    step = interpolate(t, vdda, end) - interpolate(t, vdda, start)
    if step < EDGE_STEP:
        raise MeasureError(f"VDDA moves {step * 1e3:.1f} mV over the edge {start:g} to {end:g} s: "
                           "not the supply's rise")
    values = np.concatenate((vdda[t >= end], [interpolate(t, vdda, end)]))
    if values.max() - values.min() > FLAT:
        raise MeasureError(f"VDDA moves by {(values.max() - values.min()) * 1e3:.1f} mV after "
                           f"the edge's end at {end:g} s")


def stall(columns, edge):
    """Start-up through a supply that stalls below its range and then rises to it at edge
    (node voltages and RDY). RDY's error is VREF's largest distance from final, in %, wherever
    RDY is high; its time runs from the edge's end to RDY's last rise. RDY low at the end of the
    data is an error."""
    t = increasing_time(column(columns, "time"))
    vdda, vref, n2, rdy = (column(columns, name) for name in ("vdda", "vref", "n2", "rdy"))
    start, end = edge
    supply_last_rise(t, vdda, edge)
    if t[-1] < end + MIN_AFTER_EVENT - _tolerance(t):
        raise MeasureError(f"data ends {(t[-1] - end) * 1e6:g} us after the edge, "
                           f"need {MIN_AFTER_EVENT * 1e6:g} us")
    final = time_average(t, vref, t[-1] - FINAL_WINDOW, t[-1])
    t_wake = settle(t, vref, end, final)

    # RDY
    high = rdy_high(rdy, vdda)
    if not high[-1]:
        raise MeasureError("RDY is low at the end of the data")
    rises = rdy_rises(t, rdy, vdda)
    errors = np.abs(np.concatenate((vref[high], [interpolate(t, vref, rise) for rise in rises]))
                    - final)
    t_rdy = max(rises[-1] - end, 0.0) if rises else 0.0

    return {"vref": final,
            "n2_falls": float(n2_falls(n2)),
            "n2_falls_stall": float(n2_falls(n2[t < start])),
            "rdy_err_pct": float(errors.max()) / final * 100,
            "t_wake_us": t_wake * 1e6,
            "t_rdy_us": t_rdy * 1e6}, []


def temperature_sweep(temperature, values):
    """A temperature sweep sorted, with at least 3 points covering -40 to 105 C."""
    temperature, values = sorted_sweep(temperature, values)
    if len(temperature) < 3:
        raise MeasureError(f"{len(temperature)} points in the temperature sweep, need 3")
    if not _covers(temperature, TEMP_LOW, TEMP_HIGH):
        raise MeasureError(f"sweep {temperature[0]:g} to {temperature[-1]:g} C "
                           f"does not cover {TEMP_LOW:g} to {TEMP_HIGH:g} C")
    return temperature, values


def box_tempco(temperature, vref):
    """Box-method tempco (ppm/C) and VREF at 27 C."""
    temperature, vref = temperature_sweep(temperature, vref)
    vref27 = interpolate(temperature, vref, TEMP_NOMINAL)
    if vref27 <= 0:
        raise MeasureError(f"vref at 27 C is {vref27:g} V")
    span = temperature[-1] - temperature[0]
    return float((vref.max() - vref.min()) / (vref27 * span) * 1e6), vref27


def line_sensitivity(vdd, vref, low=VDD_LOW, high=VDD_HIGH):
    """Line sensitivity (mV/V) over [low, high] and VREF at both ends."""
    vdd, vref = sorted_sweep(vdd, vref)
    if not _covers(vdd, low, high):
        raise MeasureError(f"sweep {vdd[0]:g} to {vdd[-1]:g} V does not cover "
                           f"{low:g} to {high:g} V")
    inside = (vdd > low) & (vdd < high)
    if np.count_nonzero(inside) + 2 < 3:
        raise MeasureError(f"fewer than 3 points in {low:g} to {high:g} V")
    at_low, at_high = interpolate(vdd, vref, low), interpolate(vdd, vref, high)
    values = np.concatenate(([at_low], vref[inside], [at_high]))
    return float((values.max() - values.min()) / (high - low) * 1000), at_low, at_high


def loop_margins(f, t_complex):
    """UGF (Hz), phase margin (deg), DC gain (dB) and the count of unity crossings of T."""
    f, t_complex = sorted_sweep(f, t_complex)
    t_complex = np.asarray(t_complex, dtype=complex)
    if len(f) < 3:
        raise MeasureError(f"{len(f)} points in the frequency sweep, need 3")
    if f[0] <= 0:
        raise MeasureError("frequency is not positive")
    magnitude = np.abs(t_complex)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if t_complex[0].real <= 0:
        raise MeasureError(f"loop gain at {f[0]:g} Hz is {t_complex[0]:.4g}: not positive, "
                           "wrong sign (positive feedback)")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| at {f[0]:g} Hz is {magnitude[0]:g}, not above 1")
    above = magnitude >= 1
    down = np.flatnonzero(above[:-1] & ~above[1:])
    up = np.flatnonzero(~above[:-1] & above[1:])
    if len(down) == 0:
        raise MeasureError("|T| never falls through 1")
    if above[-1]:
        raise MeasureError(f"|T| is above 1 again at {f[-1]:g} Hz, the end of the sweep")
    phase = np.degrees(np.unwrap(np.angle(t_complex)))
    # log-log interpolation at the last downward crossing
    i = down[-1]
    log_f, log_m = np.log(f[i:i + 2]), np.log(magnitude[i:i + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    ugf = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    pm = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
    return {"ugf_hz": ugf, "pm_deg": float(pm),
            "dc_gain_db": float(20 * np.log10(magnitude[0]))}, len(down) + len(up)


def vts_curvature_term(temperature):
    """g(T) = (k/q) Tk ln(Tk / 300.15 K), V: zero at 27 C."""
    kelvin = np.asarray(temperature, dtype=float) + KELVIN
    return BOLTZMANN_Q * kelvin * np.log(kelvin / T_REF_K)


def vts_calibration(v_low, v_high, curvature=VTS_CURVATURE, cal=VTS_CAL):
    """(V27, S) of the datasheet's conversion from VTS at the two calibration temperatures."""
    low, high = cal
    slope = (v_high - v_low - curvature * (vts_curvature_term(high) - vts_curvature_term(low))) \
        / (high - low)
    if slope >= 0:
        raise MeasureError(f"VTS rises with temperature between {low:g} and {high:g} C "
                           f"(slope {slope * 1e3:.4g} mV/C)")
    v27 = v_low - slope * (low - TEMP_NOMINAL) - curvature * vts_curvature_term(low)
    return float(v27), float(slope)


def quadratic_at(x, y, x0):
    """y at x0 from the parabola through the three sweep points nearest to it (a calibration
    reads the sensor between the sweep's points; a straight line there would miss its bow)."""
    if len(x) < 3:
        raise MeasureError(f"{len(x)} points, need 3")
    if not x[0] - _tolerance(x) <= x0 <= x[-1] + _tolerance(x):
        raise MeasureError(f"{x0:g} is outside the sweep {x[0]:g} to {x[-1]:g}")
    nearest = np.sort(np.argsort(np.abs(x - x0), kind="stable")[:3])
    xs, ys = x[nearest], y[nearest]
    total = 0.0
    for i in range(3):
        others = [j for j in range(3) if j != i]
        total += ys[i] * np.prod([(x0 - xs[j]) / (xs[i] - xs[j]) for j in others])
    return float(total)


def vts_temperature(vts, v27, slope, curvature=VTS_CURVATURE):
    """Temperature (C) that the datasheet's conversion gives for each VTS."""
    vts = np.atleast_1d(np.asarray(vts, dtype=float))
    estimate = TEMP_NOMINAL + (vts - v27) / slope
    for _ in range(30):          # Newton: the line dominates, the curvature is a few %
        model = v27 + slope * (estimate - TEMP_NOMINAL) + curvature * vts_curvature_term(estimate)
        derivative = slope + curvature * BOLTZMANN_Q * (np.log((estimate + KELVIN) / T_REF_K) + 1)
        step = (model - vts) / derivative
        estimate = estimate - step
        if np.all(np.abs(step) < 1e-9):
            return estimate
    raise MeasureError("the VTS conversion did not converge")


def vts_sensor(temperature, vts, curvature=VTS_CURVATURE):
    """Figures of a VTS temperature sweep: the fitted slope (mV/C), VTS at 27 C and the largest
    temperature error (C) over -40 to 105 C after the two-point calibration."""
    temperature, vts = temperature_sweep(temperature, vts)
    if np.any(np.diff(vts) >= 0):
        raise MeasureError("VTS does not fall monotonically with temperature")
    v_low, v_high = (quadratic_at(temperature, vts, t) for t in VTS_CAL)
    v27, slope = vts_calibration(v_low, v_high, curvature)
    inside = (temperature >= TEMP_LOW - _tolerance(temperature)) & \
        (temperature <= TEMP_HIGH + _tolerance(temperature))
    error = vts_temperature(vts[inside], v27, slope, curvature) - temperature[inside]
    fitted = np.polyfit(temperature[inside], vts[inside], 1)[0]
    return {"vts27": quadratic_at(temperature, vts, TEMP_NOMINAL),
            "slope_mv_per_c": float(fitted * 1e3),
            "err_c": float(np.max(np.abs(error)))}


def vts_acquisition(t, vts, sampled, vref, closes, hold):
    """Per sample (switch closure times `closes`, each held `hold` s): the time (us) until the
    sampled node stays within VTS_STEP C of the sensor's own value before the closure, and VREF's
    largest move (mV) from its value before the closure while the switch is closed."""
    t = increasing_time(t)
    band = abs(VTS_STEP * VTS_SLOPE_TYP)
    figures = {}
    for index, close in enumerate(closes, 1):
        end = close + hold
        if close - FINAL_WINDOW < t[0] or end > t[-1] + _tolerance(t):
            raise MeasureError(f"sample {index} at {close * 1e6:g} us: the run does not cover "
                               f"{(close - FINAL_WINDOW) * 1e6:g} to {end * 1e6:g} us")
        own = time_average(t, vts, close - FINAL_WINDOW, close)
        vref_before = time_average(t, vref, close - FINAL_WINDOW, close)
        window = (t >= close) & (t <= end)
        outside = window & (np.abs(sampled - own) > band)
        if not np.any(window):
            raise MeasureError(f"sample {index}: no points while the switch is closed")
        if outside[np.flatnonzero(window)[-1]]:
            raise MeasureError(f"sample {index}: the sampled node is not within {VTS_STEP:g} C "
                               f"of VTS after {hold * 1e6:g} us")
        last = t[np.flatnonzero(outside)[-1]] if np.any(outside) else close
        figures[f"t_acq{index}_us"] = (last - close) * 1e6
        figures[f"vref_move{index}_mv"] = float(np.max(np.abs(vref[window] - vref_before)) * 1e3)
    figures["t_acq_us"] = max(figures[f"t_acq{i}_us"] for i in range(1, len(closes) + 1))
    figures["vref_move_mv"] = max(figures[f"vref_move{i}_mv"] for i in range(1, len(closes) + 1))
    return figures


# figures by kind

# a wake bench's probes, as the raw file names them on the schematic or on the extraction
WAKE_PROBES = {"vref": ["vref"],
               "n2": ["xdut.xcore.xsu.n2", "xdut.xcore.xsu_n2", "xdut.xcore_xsu_n2"],
               "s": ["xdut.xcore.s", "xdut.xcore_s"]}


def wake_probes(columns):
    """The wake columns by their short names, from a wrdata file (already short) or a raw file."""
    if "n2" in columns:
        return columns
    named = {"time": column(columns, "time")}
    named.update({short: one_of(columns, names) for short, names in WAKE_PROBES.items()})
    for name in ("rdy", "vdda"):
        if name in columns:
            named[name] = columns[name]
    return named


def figures_wake(columns, args):
    rdy_from = None if args.rdy_from is None else parse_value(args.rdy_from)
    return wake(wake_probes(columns), parse_value(args.event), args.need_release, rdy_from,
                args.fire_vdda)


def supply_probes(columns):
    """The supply columns by their short names, from a wrdata file or a raw file."""
    if "n2" in columns:
        return columns
    named = {name: column(columns, name) for name in ("time", "vdda", "vref")}
    named["n2"] = one_of(columns, WAKE_PROBES["n2"])
    if "rdy" in columns:
        named["rdy"] = columns["rdy"]
    return named


def figures_supply(columns, args):
    return supply(supply_probes(columns), [parse_edge(edge) for edge in args.edge], args.rdy)


def figures_stall(columns, args):
    return stall(supply_probes(columns), parse_edge(args.edge))


def figures_tempco(columns, args):
    tc, vref27 = box_tempco(column(columns, "temp-sweep"), column(columns, "vref"))
    return {"tc_ppm": tc, "vref27": vref27}, []


def figures_line(columns, args):
    mv_per_v, at_low, at_high = line_sensitivity(column(columns, "v-sweep"),
                                                 column(columns, "vref"))
    return {"line_mv_per_v": mv_per_v, "vref_2v0": at_low, "vref_3v6": at_high}, []


def figures_loop(columns, args):
    t_complex = column(columns, "tre") + 1j * column(columns, "tim")
    figures, crossings = loop_margins(column(columns, "frequency"), t_complex)
    notes = []
    if crossings > 1:
        notes.append(f"|T| crosses 1 {crossings} times; margins at the last downward crossing")
    return figures, notes


def figures_window(columns, args):
    if not NAME.match(args.name):
        raise MeasureError(f"figure name {args.name!r} is not a word")
    scale = next(iter(columns))
    if args.column == scale:
        raise MeasureError(f"column {args.column!r} is the scale")
    average = time_average(columns[scale], column(columns, args.column),
                           parse_value(args.start), parse_value(args.stop))
    return {args.name: parse_value(args.scale) * average}, []


def figures_vts(columns, args):
    return vts_sensor(column(columns, "temp-sweep"), column(columns, "vts")), []


VTS_LOAD_PROBES = {"vts": ["vts", "xdut.vts"], "vtsc": ["vtsc"], "vref": ["vref"]}


def figures_vts_load(columns, args):
    probes = {short: one_of(columns, names) for short, names in VTS_LOAD_PROBES.items()}
    closes = [parse_value(text) for text in args.close]
    if sorted(closes) != closes:
        raise MeasureError("sample times are not in order")
    return vts_acquisition(column(columns, "time"), probes["vts"], probes["vtsc"], probes["vref"],
                           closes, parse_value(args.hold)), []


KINDS = {"wake": figures_wake, "supply": figures_supply, "stall": figures_stall,
         "tempco": figures_tempco, "line": figures_line, "loop": figures_loop,
         "window": figures_window, "vts": figures_vts, "vts_load": figures_vts_load}


# output

def format_number(value):
    """Six significant digits, plain decimal."""
    if not math.isfinite(value):
        raise MeasureError(f"figure is not finite: {value}")
    if value == 0:
        return "0"
    decimals = max(5 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def data_path(name):
    """FILE as given, or under SIGNOFF_DIR when relative."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)


def parser():
    top = argparse.ArgumentParser(prog="measure.py",
                                  description="amroc bench figures from an ngspice wrdata file")
    kinds = top.add_subparsers(dest="kind", required=True)
    wake_kind = kinds.add_parser("wake", help="settling, release and start-up node")
    wake_kind.add_argument("file")
    wake_kind.add_argument("--event", required=True, help="event time, s (SPICE suffixes allowed)")
    wake_kind.add_argument("--need-release", action="store_true",
                           help="fail when n2 shows no discharge pulse")
    wake_kind.add_argument("--rdy-from", help="time from which RDY's first rise is sought, s; "
                           "prints t_rdy_us and rdy_early_pct (needs rdy and vdda)")
    wake_kind.add_argument("--fire-vdda", action="store_true",
                           help="prints vdda_fire_v, VDDA at the start-up's first firing (needs vdda)")
    supply_kind = kinds.add_parser("supply", help="VREF and N2 through supply edges")
    supply_kind.add_argument("file")
    supply_kind.add_argument("--edge", action="append", required=True,
                             help="a VDDA edge START:END, s, in time order (repeat for each)")
    supply_kind.add_argument("--rdy", action="store_true",
                             help="prints rdy_low_us, t_rdy_us and rdy_rerise_pct (needs rdy)")
    stall_kind = kinds.add_parser("stall", help="start-up through a supply that stalls below "
                                  "its range")
    stall_kind.add_argument("file")
    stall_kind.add_argument("--edge", required=True,
                            help="the supply's last rise START:END, s")
    for kind, text in (("tempco", "box-method tempco"), ("line", "line sensitivity"),
                       ("loop", "loop gain margins"),
                       ("vts", "temperature sensor: slope and calibrated error")):
        kinds.add_parser(kind, help=text).add_argument("file")
    load = kinds.add_parser("vts_load", help="VTS sampled: acquisition time and VREF's move")
    load.add_argument("file")
    load.add_argument("--close", action="append", required=True,
                      help="a closure of the sampling switch, s, in time order (repeat for each)")
    load.add_argument("--hold", required=True, help="time the switch stays closed, s")
    window = kinds.add_parser("window", help="time average of a column")
    window.add_argument("file")
    window.add_argument("--name", required=True)
    window.add_argument("--column", required=True)
    window.add_argument("--from", dest="start", required=True)
    window.add_argument("--to", dest="stop", required=True)
    window.add_argument("--scale", default="1")
    return top


def joined(argv):
    """Options joined to their values, so that --scale -1e6 reads as a value."""
    out = []
    for word in argv:
        if out and out[-1] in VALUE_OPTIONS:
            out[-1] += "=" + word
        else:
            out.append(word)
    return out


def main(argv=None):
    args = parser().parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        columns = read_columns(data_path(args.file))
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            figures, notes = KINDS[args.kind](columns, args)
        lines = [f"{name} = {format_number(value)}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"measure.py {args.kind}: error: {error}", file=sys.stderr, flush=True)
        return 1
    except (ArithmeticError, FloatingPointError, ValueError) as error:
        print(f"measure.py {args.kind}: error: {type(error).__name__}: {error}",
              file=sys.stderr, flush=True)
        return 1
    for note in notes:
        print(f"note: {note}", file=sys.stderr, flush=True)
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
