"""Tests of the datasheet's generators: the table of figures (scripts/datasheet_table.py) and the
plots' data readers (scripts/plot_datasheet.py); matplotlib's drawing is not tested."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402
import plot_datasheet  # noqa: E402

RUN = "make signoff (signoff run tests/cases/datasheet/demo.toml)"
CONFIG = "tests/cases/datasheet/demo.toml"


# the table

@pytest.fixture
def signoff(tmp_path):
    """A copy of the demo run's folder, to garble."""
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    return tmp_path / "signoff"


def demo(data):
    return datasheet_table.configuration("demo", CONFIG, RUN, data, ROOT)


def test_a_known_table_gives_its_rows_in_order():
    comments, rows = datasheet_table.parse_table(CASES / "signoff" / "demo" / "spec" / "table.md")
    print(f"{len(rows)} rows")
    assert comments == []
    assert len(rows) == 8
    assert rows[0] == {"Row": "wake-up to within 0.5% of final VREF after PD falls", "Limit": "at most 20",
                       "Worst": "14.513", "Unit": "us", "Where": "fs_hot", "Least": "9.4683",
                       "Greatest": "14.513", "Status": "met"}
    assert rows[5]["Status"] == "not measured" and rows[5]["Worst"] == ""
    assert rows[7]["Status"] == "met (stretch)"


def test_each_row_gets_its_source_and_run():
    title, rows = demo(CASES / "signoff")
    print(title)
    assert title == "demo (tests/cases/datasheet/demo.toml): verdict OPEN"
    sources = {row[0]: row[5] for row in rows}
    assert sources["wake-up to within 0.5% of final VREF after PD falls"] == "extracted layout"
    assert sources["Verilog-A model against the transistors"] == "model vs extracted layout"
    assert sources["the model's VREF at 27 C"] == "model"
    assert sources["VREF at code 1000 before the loader's write"] == "schematic"
    assert sources["failed checks of the trim register's reset test"] == "logic (Icarus)"
    assert sources["failed checks of the register driving the model"] == "model"
    assert sources["setup slack at the slow corner"] == "flow"
    assert sources["PSRR at 10 kHz"] == "extracted layout"
    assert all(row[6] == RUN for row in rows)
    assert rows[0][1:5] == ["at most 20", "14.513", "us", "fs_hot"]


def test_rows_not_plainly_met_are_kept_in_place_and_marked():
    _title, rows = demo(CASES / "signoff")
    worst = [row[2] for row in rows]
    assert worst[3] == "0.74877, met on the schematic"
    assert worst[5] == "not measured"
    assert worst[6] == "-0.12, not met (pending)"
    assert worst[7] == "55.182, met (stretch)"
    assert worst[0] == "14.513"
    # a configuration row missing from the run's table comes last, marked
    assert rows[-1][:3] == ["an off trim switch's leakage at 105 C", "at most 1", "not in this run"]
    assert rows[-1][5] == "switch alone, schematic sizes"
    assert len(rows) == 9


def test_a_missing_table_fails(signoff):
    (signoff / "demo" / "spec" / "table.md").unlink()
    with pytest.raises(datasheet_table.TableError, match="cannot read"):
        demo(signoff)


@pytest.mark.parametrize("old, new", [
    ("| PSRR at 10 kHz | at least 45 | 55.182 | dB | fs_hot | 55.182 | 61.229 | met (stretch) |",
     "| PSRR at 10 kHz | at least 45 | 55.182 | dB | fs_hot | 61.229 | met (stretch) |"),
    ("| PSRR at 10 kHz | at least 45 | 55.182 |", "PSRR at 10 kHz | at least 45 | 55.182 |"),
    ("| 14.513 | us | fs_hot |", "| 14.5.13 | us | fs_hot |"),
    ("| Row | Limit | Worst |", "| Row | Bound | Worst |"),
])
def test_a_garbled_table_line_fails(signoff, old, new):
    path = signoff / "demo" / "spec" / "table.md"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet_table.TableError):
        demo(signoff)


def test_a_table_with_no_rows_fails(signoff):
    path = signoff / "demo" / "spec" / "table.md"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(datasheet_table.TableError, match="no rows"):
        demo(signoff)


def test_a_row_in_no_spec_of_the_configuration_fails(signoff):
    path = signoff / "demo" / "spec" / "table.md"
    path.write_text(path.read_text().replace("PSRR at 10 kHz", "PSRR at 100 kHz"))
    with pytest.raises(datasheet_table.TableError, match="in no"):
        demo(signoff)


@pytest.mark.parametrize("old, new", [("wake_pd,fs_hot,14.5132,us", "wake_pd,fs_hot,fast,us"),
                                      ("wake_pd,fs_hot,14.5132,us,configured", "wake_pd,fs_hot,14.5132"),
                                      ("psrr_10k,", "psrr,"),
                                      ("row,where", "name,where")])
def test_garbled_values_fail(signoff, old, new):
    path = signoff / "demo" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet_table.TableError):
        demo(signoff)


def test_a_missing_verdict_or_netlist_fails(signoff):
    (signoff / "demo" / "report.json").write_text('{"checks": {}}')
    with pytest.raises(datasheet_table.TableError, match="verdict"):
        demo(signoff)
    (signoff / "demo" / "report.json").write_text('{"verdict": "PASS"}')
    (signoff / "demo" / "netlists" / "amroc_core.spice").unlink()
    with pytest.raises(datasheet_table.TableError, match="no netlist"):
        demo(signoff)


def test_the_crossings_table_takes_its_netlist_from_its_first_line(tmp_path):
    title, rows = datasheet_table.crossings(CASES / "crossings_table.md", "demo-crossings", CONFIG,
                                            "make crossings", ROOT)
    assert title.startswith("demo-crossings (tests/cases/datasheet/demo.toml): recorded in")
    assert rows[0][5] == "extracted layout" and rows[1][5] == "model vs extracted layout"
    assert rows[0][6] == "make crossings"
    assert [row[2] for row in rows[2:]] == ["not in this run"] * 7
    bare = tmp_path / "crossings_table.md"
    bare.write_text("".join((CASES / "crossings_table.md").read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(datasheet_table.TableError, match="extracted layout"):
        datasheet_table.crossings(bare, "demo-crossings", CONFIG, "make crossings", ROOT)


def test_the_document_is_generated_restructuredtext():
    text = datasheet_table.document([demo(CASES / "signoff")], "demo")
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by make datasheet from demo")
    assert lines[0].endswith("; do not edit.")
    assert lines[2] == ".. list-table:: demo (tests/cases/datasheet/demo.toml): verdict OPEN"
    assert "   * - wake-up to within 0.5% of final VREF after PD falls" in lines
    assert datasheet_table.rst_text("a*b `c` x_ |d| - e") == "a\\*b \\`c\\` x\\_ \\|d\\| - e"
    assert datasheet_table.rst_text("- 1") == "\\- 1"
    assert datasheet_table.rst_text("sf_cold -0.12") == "sf_cold -0.12"


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert datasheet_table.main([str(tmp_path), str(tmp_path / "figures.rst")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "figures.rst").exists()


# the plots' readers

PLOT = CASES / "plot"


def test_tempco_data_reads_sorted_with_known_values():
    temp, vref = plot_datasheet.read_tempco(PLOT / "amroc" / "spec" / "tempco" / "tt")
    assert list(temp) == [-40.0, 27.0, 105.0]
    assert list(vref) == [0.745, 0.750, 0.748]
    tc, vref27 = plot_datasheet.measure.box_tempco(temp, vref)
    assert tc == pytest.approx(0.005 / (0.750 * 145) * 1e6)
    assert vref27 == 0.750


def test_trim_codes_read_every_code_with_vref_falling():
    codes, vrefs = plot_datasheet.read_trim_codes(PLOT / "amroc" / "spec" / "trim" / "tt")
    assert list(codes) == list(range(16))
    assert vrefs[0] == 0.7675 and vrefs[8] == 0.7475 and vrefs[15] == 0.73
    assert np.allclose(np.diff(vrefs), -0.0025)


@pytest.mark.parametrize("change", ["drop", "twice", "garble"])
def test_a_trim_log_without_every_code_once_fails(tmp_path, change):
    folder = tmp_path / "tt"
    folder.mkdir()
    lines = (PLOT / "amroc" / "spec" / "trim" / "tt" / "trim.log").read_text().splitlines()
    codes = next(line for line in lines if line.startswith('"codes '))
    if change == "drop":
        lines = [line if line != codes else codes.replace(" 0.75 ", " ") for line in lines]
    elif change == "twice":
        lines.append(codes)
    else:
        lines = [line if line != codes else codes.replace(" 0.75 ", " x0.75 ") for line in lines]
    (folder / "trim.log").write_text("\n".join(lines) + "\n")
    with pytest.raises((plot_datasheet.PlotError, plot_datasheet.bench.BenchError)):
        plot_datasheet.read_trim_codes(folder)


def test_a_missing_corner_or_bench_fails():
    folders = plot_datasheet.bench_folders(PLOT, "tempco", ["tt"])
    assert folders == {"tt": PLOT / "amroc" / "spec" / "tempco" / "tt"}
    with pytest.raises(plot_datasheet.PlotError, match="no run at corner ss_cold"):
        plot_datasheet.bench_folders(PLOT, "tempco", ["tt", "ss_cold"])
    with pytest.raises(plot_datasheet.PlotError, match="--no-trim"):
        plot_datasheet.bench_folders(PLOT, "trim_load", ["tt"], plot_datasheet.NO_TRIM)


def test_the_source_names_the_netlist_that_ran(tmp_path):
    spec = PLOT / "amroc" / "spec"
    assert plot_datasheet.source({"tt": spec / "tempco" / "tt"}) == \
        "extracted layout of amroc_core, signoff run signoff/amroc.toml"
    assert plot_datasheet.netlist({"tt": spec / "trim" / "tt"}) == "schematic of amroc_core"
    with pytest.raises(plot_datasheet.PlotError, match="different netlists"):
        plot_datasheet.netlist({"tt": spec / "tempco" / "tt", "ss_cold": spec / "trim" / "tt"})
    with pytest.raises(plot_datasheet.PlotError, match="cannot read"):
        plot_datasheet.netlist({"tt": tmp_path})


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_wake_data_is_taken_from_its_event(tmp_path):
    # a first-order wake from 10 us with a 2 us time constant: in 0.5% after 2 us ln 200
    t = np.arange(0, 100e-6 + 1e-9, 0.05e-6)
    vref = np.where(t < 10e-6, 0.0, 0.75 * (1 - np.exp(-(t - 10e-6) / 2e-6)))
    write_columns(tmp_path / "wake_pd.raw", ["time", "vref", "n2", "s"],
                  [t, vref, np.zeros_like(t), np.zeros_like(t)])
    (tmp_path / "post.log.cmd").write_text(
        "cd /x && bash -e -o pipefail -c 'python3 benches/measure.py wake wake_pd.raw --event 10u'\n")
    since, values, final, t_settle = plot_datasheet.read_wake(tmp_path, "wake_pd")
    assert since[0] == pytest.approx(-10e-6)
    assert final == pytest.approx(0.75, rel=1e-6)
    assert t_settle == pytest.approx(2e-6 * np.log(200), rel=0.01)
    (tmp_path / "post.log.cmd").write_text("python3 benches/measure.py wake wake_pd.raw\n")
    with pytest.raises(plot_datasheet.PlotError, match="no --event"):
        plot_datasheet.read_wake(tmp_path, "wake_pd")


def test_loop_data_gives_its_margins(tmp_path):
    # one pole at 1 kHz, gain 100: unity near 100 kHz, phase margin about 90.6 deg
    f = np.logspace(0, 8, 321)
    t = 100 / (1 + 1j * f / 1e3)
    write_columns(tmp_path / "loop.dat", ["frequency", "tre", "tim"], [f, t.real, t.imag])
    frequency, loop, margins = plot_datasheet.read_loop(tmp_path)
    assert np.allclose(loop, t)
    assert margins["ugf_hz"] == pytest.approx(1e3 * np.sqrt(100 ** 2 - 1), rel=0.01)
    assert margins["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100 ** 2 - 1))), abs=0.1)


def test_trim_load_data_gives_the_code_and_the_write(tmp_path):
    # reset at the second point (1000), written at the fourth (1111); VDDA 3.3 V
    t = np.array([0, 1, 2, 3, 4]) * 1e-6
    high = np.array([0, 1, 1, 1, 1]) * 3.3
    low_bits = np.array([0, 0, 0, 1, 1]) * 3.3
    write_columns(tmp_path / "load.dat", ["time", "vref", "vdda", "trim3", "trim2", "trim1", "trim0"],
                  [t, np.full(5, 0.74), np.full(5, 3.3), high, low_bits, low_bits, low_bits])
    _t, _vref, _vdda, codes, t_write = plot_datasheet.read_trim_load(tmp_path)
    assert list(codes) == [0, 8, 8, 15, 15]
    assert t_write == pytest.approx(3e-6)


def test_a_missing_matplotlib_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(plot_datasheet.PlotError, match="matplotlib is missing"):
        plot_datasheet.pyplot()
    assert plot_datasheet.main([str(PLOT), str(tmp_path / "png")]) == 1
    assert "matplotlib is missing" in capsys.readouterr().err
