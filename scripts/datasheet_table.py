#!/usr/bin/env python3
"""amroc datasheet figures: the generator of doc/datasheet_figures.rst.

Reads what `make signoff` leaves for each configuration (DATA/CONFIG/spec/table.md, values.csv,
report.json) and the recorded result of `make crossings` (review/crossings_table.md), and writes
one reStructuredText table a configuration: each row's text as in table.md, its limit, the worst
value, unit, the corner of the worst, the source (what the row's bench simulated) and the run.
A row that is not plainly met keeps its place and carries its status beside the worst value; a
row of the configuration that the run's table lacks is listed as not in this run.

Usage: datasheet_table.py [DATA] [OUT] [--crossings TABLE_MD] (defaults build/signoff,
doc/datasheet_figures.rst, review/crossings_table.md). Run from the project's root.
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

# name, configuration, the run that makes its data
CONFIGS = [("amroc", "signoff/amroc.toml", "make signoff (signoff run signoff/amroc.toml)"),
           ("amroc_core", "signoff/amroc_core.toml", "make signoff (signoff run signoff/amroc_core.toml)"),
           ("amroc_top", "signoff/amroc_top.toml", "make signoff (signoff run signoff/amroc_top.toml)")]
CROSSINGS = ("amroc-crossings", "review/crossings.toml", "make crossings (signoff run review/crossings.toml)")
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
HEADER = ["Row", "Limit", "Worst", "Unit", "Corner of the worst", "Source", "Run"]
WIDTHS = [40, 14, 12, 6, 12, 10, 16]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NETLIST_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")
RECORDED_NETLIST = re.compile(r"extracted layout of (\w+)")
NOT_IN_RUN = "not in this run"

# benches whose rows judge something other than the transistors
BENCH_SOURCES = {"model": "model", "trim_model": "model", "trim_reset": "logic (Icarus)", "flow": "flow"}
# the model bench's agreement figures, model against the transistors
AGREEMENT = re.compile(r"^err")
# rows whose bench simulates a part alone, not the cell's netlist
ROW_SOURCES = {"trim_switch_leak": "switch alone, schematic sizes"}


class TableError(Exception):
    """A table, values file or configuration that is missing or garbled."""


# readers

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None


def cells(line):
    """The cells of a Markdown table line."""
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def parse_table(path):
    """Comment lines and the rows of a signoff table.md, each {column: text}."""
    comments, rows, seen_header = [], [], False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not seen_header and line.startswith("<!--") and line.endswith("-->"):
            comments.append(line[4:-3].strip())
            continue
        found = cells(line)
        if not seen_header:
            if found != COLUMNS:
                raise TableError(f"{path}:{number}: not the table's header: {line!r}")
            seen_header = True
            continue
        if found is not None and all(re.fullmatch(r"-{3,}", cell) for cell in found) and not rows:
            if len(found) != len(COLUMNS):
                raise TableError(f"{path}:{number}: the rule has {len(found)} columns")
            continue
        if found is None or len(found) != len(COLUMNS):
            raise TableError(f"{path}:{number}: not a row of {len(COLUMNS)} cells: {line!r}")
        row = dict(zip(COLUMNS, found))
        if not row["Row"] or not row["Status"]:
            raise TableError(f"{path}:{number}: a row without its text or status")
        for column in ("Worst", "Least", "Greatest"):
            if row[column] and not NUMBER.match(row[column]):
                raise TableError(f"{path}:{number}: {column} {row[column]!r} is not a number")
        rows.append(row)
    if not seen_header:
        raise TableError(f"{path}: no table")
    if not rows:
        raise TableError(f"{path}: a table with no rows")
    return comments, rows


def parse_values(path):
    """{row name: [{where, value, unit, netlist}]} from a signoff values.csv."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise TableError(f"{path}: header {header}, expected {VALUES_HEADER}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not entry["row"] or not entry["netlist"]:
            raise TableError(f"{path}:{number}: a value without its row or netlist")
        values.setdefault(entry.pop("row"), []).append(entry)
    return values


def read_verdict(path):
    """The verdict of a signoff run's report.json."""
    try:
        verdict = json.loads(read_text(path))["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise TableError(f"{path}: no verdict") from None
    if not isinstance(verdict, str) or not verdict:
        raise TableError(f"{path}: no verdict")
    return verdict


def spec_rows(config, root="."):
    """[{name, bench, about, cell}] of a configuration's [[spec]] rows, included files first."""
    path = Path(root) / config
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(include, root)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a [[spec]] row without its name or figure")
        bench, _, figure = spec["figure"].partition(".")
        rows.append({"name": spec["name"], "bench": bench, "figure": figure,
                     "about": spec.get("about", spec["name"]), "cell": spec.get("cell"),
                     "limit": limit_text(spec)})
    return rows


def limit_text(spec):
    """A row's bounds in table.md's words."""
    bounds = [f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
              if key in spec]
    return ", ".join(bounds) or "no limit"


def run_netlists(folder):
    """{cell: "extracted layout" or "schematic"} from the netlists that a run simulated."""
    found = {}
    for path in sorted((Path(folder) / "netlists").glob("*.spice")):
        match = NETLIST_LINE.match(read_text(path).splitlines()[0] if read_text(path) else "")
        if not match:
            raise TableError(f"{path}: line 1 does not name the cell")
        found[match.group(1)] = "extracted layout" if match.group(2) else "schematic"
    if not found:
        raise TableError(f"{folder}/netlists holds no netlist")
    return found


# the table

def source(spec, status, netlist, cells_run):
    """What a row's figure comes from. netlist is values.csv's (None when not measured);
    cells_run is {cell: "extracted layout" or "schematic"} of the run."""
    if spec["name"] in ROW_SOURCES:
        return ROW_SOURCES[spec["name"]]
    if "schematic" in status or netlist == "schematic":
        transistors = "schematic"
    elif spec["cell"] in cells_run:
        transistors = cells_run[spec["cell"]]
    elif spec["bench"] in BENCH_SOURCES:
        transistors = None
    else:
        raise TableError(f"row {spec['name']}: no netlist of cell {spec['cell']} in the run")
    if spec["bench"] == "model" and AGREEMENT.match(spec["figure"]):
        return f"model vs {transistors}"
    if spec["bench"] in BENCH_SOURCES:
        return BENCH_SOURCES[spec["bench"]]
    return transistors


def worst_cell(row):
    """The worst value, with the row's status beside it unless plainly met."""
    if row["Status"] == "met":
        return row["Worst"]
    return f"{row['Worst']}, {row['Status']}" if row["Worst"] else row["Status"]


def table_rows(table, specs, values, cells_run, run, label):
    """The datasheet's rows: table.md's in its order, then the configuration's rows it lacks."""
    by_about = {}
    for spec in specs:
        by_about.setdefault(spec["about"], []).append(spec)
    out, used = [], set()
    for row in table:
        matches = [spec for spec in by_about.get(row["Row"], []) if spec["name"] not in used]
        if not matches:
            raise TableError(f"{label}: row {row['Row']!r} is in no [[spec]] of the configuration")
        spec = matches[0]
        used.add(spec["name"])
        netlist = None
        if values is not None and row["Worst"]:
            entries = values.get(spec["name"])
            if not entries:
                raise TableError(f"{label}: row {spec['name']} has a worst value and no values")
            netlists = {entry["netlist"] for entry in entries}
            if len(netlists) != 1:
                raise TableError(f"{label}: row {spec['name']} ran on netlists {sorted(netlists)}")
            netlist = netlists.pop()
        out.append([row["Row"], row["Limit"], worst_cell(row), row["Unit"], row["Where"],
                     source(spec, row["Status"], netlist, cells_run), run])
    if values is not None:
        strays = sorted(set(values) - used)
        if strays:
            raise TableError(f"{label}: values.csv has rows that table.md lacks: {', '.join(strays)}")
    for spec in specs:
        if spec["name"] not in used:
            print(f"datasheet_table: note: {label}: row {spec['name']} is not in the run's table",
                  flush=True)
            out.append([spec["about"], spec["limit"], NOT_IN_RUN, "", "", source(spec, "", None, cells_run), run])
    return out


def configuration(name, config, run, data, root="."):
    """Title and rows of one configuration's table, from its run's folder."""
    folder = Path(data) / name
    _comments, table = parse_table(folder / "spec" / "table.md")
    values = parse_values(folder / "spec" / "values.csv")
    verdict = read_verdict(folder / "report.json")
    rows = table_rows(table, spec_rows(config, root), values, run_netlists(folder), run, name)
    print(f"datasheet_table: {name}: {len(rows)} rows, verdict {verdict}", flush=True)
    return f"{name} ({config}): verdict {verdict}", rows


def crossings(path, name, config, run, root="."):
    """Title and rows of the recorded crossings run, whose netlist its first line names."""
    comments, table = parse_table(path)
    recorded = [match for comment in comments for match in RECORDED_NETLIST.findall(comment)]
    if not recorded:
        raise TableError(f"{path}: no line names the extracted layout that ran")
    rows = table_rows(table, spec_rows(config, root), None,
                      {cell: "extracted layout" for cell in recorded}, run, name)
    print(f"datasheet_table: {name}: {len(rows)} rows, recorded in {path}", flush=True)
    return f"{name} ({config}): recorded in {path}", rows


# reStructuredText

def rst_text(text):
    """A table cell's text with reStructuredText's inline marks escaped."""
    text = text.replace("\\", "\\\\")
    text = re.sub(r"([*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    if re.match(r"^([-+*]|\d+[.)]|#[.)]|\.\.)(\s|$)", text):
        text = "\\" + text
    return text


def list_table(title, rows):
    lines = [f".. list-table:: {rst_text(title)}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in WIDTHS)}", ""]
    for row in [HEADER] + rows:
        for index, cell in enumerate(row):
            mark = "   * -" if index == 0 else "     -"
            lines.append(f"{mark} {rst_text(cell)}".rstrip())
    return lines + [""]


def document(tables, sources):
    lines = [f".. Generated by make datasheet from {sources} (scripts/datasheet_table.py); do not edit.", ""]
    for title, rows in tables:
        lines += list_table(title, rows)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", nargs="?", default="build/signoff", help="signoff's data folder")
    parser.add_argument("out", nargs="?", default="doc/datasheet_figures.rst")
    parser.add_argument("--crossings", default="review/crossings_table.md")
    args = parser.parse_args(argv)
    try:
        tables = [configuration(name, config, run, args.data) for name, config, run in CONFIGS]
        tables.append(crossings(args.crossings, *CROSSINGS))
    except TableError as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1
    names = ",".join(name for name, _config, _run in CONFIGS)
    text = document(tables, f"{args.data}/{{{names}}}/spec/table.md, values.csv, report.json "
                            f"and {args.crossings}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"datasheet_table: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
