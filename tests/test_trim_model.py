"""Tests of the trim model bench (benches/trim_model.py): its card reader, the loader's
waveforms, the code checks, and whole runs of the register and the model, with and without the
planted reset fault."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim_model"
VREF_1000 = 0.7485
STEP = 1 / 320


def table(step=STEP, vref_1000=VREF_1000):
    return {code: vref_1000 * (1 + (8 - code) * step) for code in range(16)}


# the card

def test_card_takes_the_typical_corner():
    name, line, parameters = trim_model.card((CASES / "parameters.md").read_text())
    assert name == "amroc_tt"
    assert line.startswith(".model amroc_tt amroc v0=0.748518 ")
    assert parameters["trim_step"] == 0.0031                     # not ss_cold's 0.0032
    assert parameters["tau"] == pytest.approx(1.10006e-06)


def test_card_without_trim_step_fails():
    text = (CASES / "parameters.md").read_text().replace(" trim_step=0.0031", "")
    with pytest.raises(trim_model.BenchError, match="trim_step"):
        trim_model.card(text)


def test_missing_card_fails():
    text = "\n".join(line for line in (CASES / "parameters.md").read_text().splitlines()
                     if "amroc_tt" not in line)
    with pytest.raises(trim_model.BenchError):
        trim_model.card(text)


def test_garbled_or_repeated_card_fails():
    text = (CASES / "parameters.md").read_text()
    with pytest.raises(trim_model.BenchError):
        trim_model.card(text.replace("trim_step=0.0031", "trim_step=0.0031x"))
    with pytest.raises(trim_model.BenchError):
        trim_model.card(text.replace("v0=0.748518", "v0 0.748518"))
    tt = next(line for line in text.splitlines() if line.startswith(".model amroc_tt"))
    with pytest.raises(trim_model.BenchError):
        trim_model.card(text + tt + "\n")


# the decks

def module_ports():
    """The Verilog-A module's ports, in order, with VSSA as the decks' ground."""
    text = (ROOT / "model" / "amroc.va").read_text()
    start = text.index("module amroc(") + len("module amroc(")
    ports = [name.strip() for name in text[start:text.index(")", start)].split(",")]
    return ["0" if name == "VSSA" else name for name in ports]


@pytest.mark.parametrize("deck", ["op.sp", "trim.sp"])
def test_deck_instantiates_the_model_in_its_port_order(deck):
    lines = [line.split() for line in (trim_model.DECKS / deck).read_text().splitlines()
             if line.startswith("NDUT ")]
    assert len(lines) == 1
    assert lines[0][1:-1] == module_ports()
    assert lines[0][1:-1] == ["VDDA", "0", "PD", "VREF", "RDY", "VTS",
                              "TRIM3", "TRIM2", "TRIM1", "TRIM0"]


# the loader's waveforms

def level_at(levels, time):
    return [level for start, level in levels if start <= time][-1]


def test_each_window_sees_its_code_loaded_after_its_data():
    signals = trim_model.stimulus()
    for label, (start, end, code) in trim_model.windows().items():
        if label == "reset":
            assert level_at(signals["RST_N"], start) == 1
            continue
        slot = trim_model.slot_start(code)
        data = sum(level_at(signals[f"DATA{bit}"], slot + trim_model.CLOCK_AT) << bit
                   for bit in range(4))
        assert data == code
        assert level_at(signals["LOAD"], slot + trim_model.CLOCK_AT) == 1
        assert level_at(signals["LOAD"], end) == 0
        assert start > slot + trim_model.CLOCK_AT + 10e-6      # settled since the edge


def test_pwl_has_real_edges_and_rejects_a_change_inside_an_edge():
    text = trim_model.pwl([(0.0, 0), (2e-6, 1), (3e-6, 1), (4e-6, 0)])
    assert text == "0 0 2e-06 0 2.005e-06 3.3 4e-06 3.3 4.005e-06 0"
    with pytest.raises(trim_model.BenchError):
        trim_model.pwl([(0.0, 0), (1e-6, 1), (1.002e-6, 0)])


def test_pin_code_reads_trim3_first():
    assert trim_model.pin_code([3.3, 0.0, 0.0, 0.0]) == 8
    assert trim_model.pin_code([0.0, 0.0, 0.0, 3.3]) == 1
    assert trim_model.pin_code([0.0, 3.3, 3.2, 1.6]) == 6      # 1.6 V is below VDDA/2
    assert trim_model.check_pins({"reset": (8, 8), 3: (3, 3)}) == []
    assert len(trim_model.check_pins({"reset": (8, 0), 3: (3, 12)})) == 2


# the code checks

def test_known_step_table_passes():
    failures, checks, low, high = trim_model.check_trim(VREF_1000, VREF_1000, table(), STEP)
    assert failures == []
    assert checks == 1 + 16 + 2 * 15
    assert low == pytest.approx(VREF_1000 * STEP)
    assert high == pytest.approx(VREF_1000 * STEP)


def test_step_of_twice_or_half_the_card_fails():
    for factor in (2.0, 0.5):
        failures, *_ = trim_model.check_trim(VREF_1000, VREF_1000, table(STEP * factor), STEP)
        assert len(failures) == 15 + 15                         # 15 codes off 1000, 15 steps


def test_swapped_sign_fails_every_code_and_step():
    rising = table(-STEP)                                       # a set bit raising VREF
    failures, _, low, high = trim_model.check_trim(VREF_1000, VREF_1000, rising, STEP)
    assert len(failures) == 15 + 15 + 15                        # codes, step sizes, signs
    assert high < 0 and low < 0


@pytest.mark.parametrize("first", [3, 11])
def test_non_monotonic_table_fails_and_sets_the_least_step(first):
    swapped = table()
    swapped[first], swapped[first + 1] = swapped[first + 1], swapped[first]
    failures, _, low, high = trim_model.check_trim(VREF_1000, VREF_1000, swapped, STEP)
    assert any(f"step {first:04b} to {first + 1:04b}: VREF does not fall" in text
               for text in failures)
    assert low == pytest.approx(-VREF_1000 * STEP)
    assert high == pytest.approx(2 * VREF_1000 * STEP)


@pytest.mark.parametrize("big, small", [(2, 12), (12, 2)])
def test_least_and_greatest_step_wherever_they_are(big, small):
    # one step 30% long and one 30% short, in both orders along the codes
    sizes = [VREF_1000 * STEP] * 15
    sizes[big] *= 1.3
    sizes[small] *= 0.7
    codes = {0: VREF_1000 * (1 + 8 * STEP)}
    for code, size in enumerate(sizes):
        codes[code + 1] = codes[code] - size
    _, _, low, high = trim_model.check_trim(codes[8], codes[8], codes, STEP)
    assert low == pytest.approx(0.7 * VREF_1000 * STEP)
    assert high == pytest.approx(1.3 * VREF_1000 * STEP)


def test_reset_code_is_checked_against_vref_1000():
    codes = table()
    # the planted fault: the register resets to 0000, 8 steps high
    failures, *_ = trim_model.check_trim(VREF_1000, codes[0], codes, STEP)
    assert len(failures) == 1 and failures[0].startswith("after reset")
    # within 2% of a step passes, 3% fails, on either side
    for sign in (1, -1):
        near = VREF_1000 * (1 + sign * 0.01 * STEP)
        assert trim_model.check_trim(VREF_1000, near, codes, STEP)[0] == []
        far = VREF_1000 * (1 + sign * 0.03 * STEP)
        assert len(trim_model.check_trim(VREF_1000, far, codes, STEP)[0]) == 1


def test_missing_code_fails():
    codes = table()
    del codes[13]
    with pytest.raises(trim_model.BenchError, match="1101"):
        trim_model.check_trim(VREF_1000, VREF_1000, codes, STEP)


def test_reference_outside_the_working_state_fails():
    with pytest.raises(trim_model.BenchError):
        trim_model.check_trim(0.0, 0.0, table(vref_1000=0.0), STEP)


# whole runs: the model and the register compiled here (openvaf, iverilog, ngspice must exist)

def compile_register(folder, rtl):
    vvp = folder / "amroc_trim_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "amroc_trim_cosim", "-o", str(vvp),
                    str(ROOT / "benches" / "logic" / "amroc_trim_cosim.sv"), str(rtl)],
                   check=True, capture_output=True)
    return vvp


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    path = folder / "amroc.osdi"
    print("compiling model/amroc.va")
    subprocess.run(["openvaf", str(ROOT / "model" / "amroc.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return path


def bench(monkeypatch, capsys, folder, osdi, vvp, sources):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(trim_model, "OSDI", osdi)
    monkeypatch.setattr(trim_model, "VVP", vvp)
    monkeypatch.setattr(trim_model, "VVP_SOURCES", sources)
    capsys.readouterr()
    assert trim_model.main(["--parameters", str(CASES / "parameters.md")]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_product_register_and_model_agree(tmp_path, monkeypatch, capsys, osdi):
    print("running the trim model bench on the product register")
    rtl = ROOT / "rtl" / "amroc_trim.sv"
    vvp = compile_register(tmp_path, rtl)
    figures = bench(monkeypatch, capsys, tmp_path / "run", osdi, vvp, [rtl])
    assert figures["failures"] == 0
    assert figures["codes"] == 16
    assert figures["trim_step"] == 0.0031
    assert figures["step_min_mv"] == pytest.approx(0.748518 * 0.0031e3, rel=0.02)
    assert figures["step_max_mv"] == pytest.approx(0.748518 * 0.0031e3, rel=0.02)
    assert figures["vref_reset_v"] == pytest.approx(figures["vref_1000_v"], abs=1e-5)


def test_planted_reset_fault_fails_the_bench(tmp_path, monkeypatch, capsys, osdi):
    print("running the trim model bench on a copy with tests/faults/trim_reset.patch")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "amroc_trim.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "trim_reset.patch")],
                   cwd=copy, check=True, capture_output=True)
    rtl = copy / "rtl" / "amroc_trim.sv"
    vvp = compile_register(tmp_path, rtl)
    figures = bench(monkeypatch, capsys, tmp_path / "run", osdi, vvp, [rtl])
    # the reset code on the pins and VREF after the reset, 8 steps high
    assert figures["failures"] == 2
    assert (figures["vref_reset_v"] / figures["vref_1000_v"] - 1) / 0.0031 == \
        pytest.approx(8, abs=0.05)


def test_stale_register_fails(tmp_path, monkeypatch, osdi):
    rtl = tmp_path / "amroc_trim.sv"
    vvp = compile_register(tmp_path, ROOT / "rtl" / "amroc_trim.sv")
    shutil.copy(ROOT / "rtl" / "amroc_trim.sv", rtl)           # a source newer than the .vvp
    later = vvp.stat().st_mtime + 10
    os.utime(rtl, (later, later))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(trim_model, "OSDI", osdi)
    monkeypatch.setattr(trim_model, "VVP", vvp)
    monkeypatch.setattr(trim_model, "VVP_SOURCES", [rtl])
    with pytest.raises(trim_model.BenchError, match="older"):
        trim_model.main(["--parameters", str(CASES / "parameters.md")])
    monkeypatch.setattr(trim_model, "VVP", tmp_path / "missing.vvp")
    with pytest.raises(trim_model.BenchError, match="missing"):
        trim_model.main(["--parameters", str(CASES / "parameters.md")])
