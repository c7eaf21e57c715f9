import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "levels"

spec = importlib.util.spec_from_file_location("levels", ROOT / "benches" / "levels.py")
levels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levels)

AND2 = levels.gate("prism_dr_and2_1")
TT = levels.CORNERS[0]
SILENT = (sys.executable, "-c", "pass")


def printed(rows):
    """ngspice's lines for the and2 vectors 00, 01, 10 and 11, each row (y, y_n, supply)."""
    lines = ["Circuit: * levels", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for index, (y, y_n, supply) in enumerate(rows):
        lines += [f"v{index}_y = {y:e}", f"v{index}_y_n = {y_n:e}", f"v{index}_supply = {supply:e}"]
    return "\n".join(lines) + "\n"


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def summary(text):
    return levels.summarize(AND2, levels.vectors(AND2), levels.figures(text))


# worst of the vectors

# Y is the low rail in 00 and the high rail in 11, so each pair of rows also checks the sense.
@pytest.mark.parametrize("first, last, worst, vector", [
    (0.02, 0.03, 0.03, "A=1 B=1"),
    (0.03, 0.02, 0.03, "A=0 B=0"),
])
def test_highest_low_rail(first, last, worst, vector):
    result = summary(printed([(first, 1.7, 1e-9), (0.01, 1.7, 1e-9), (0.01, 1.7, 1e-9), (1.7, last, 1e-9)]))
    assert result["low_max_v"] == worst
    assert result["low_vector"] == vector


@pytest.mark.parametrize("first, last, worst, vector", [
    (1.60, 1.65, 1.60, "A=0 B=0"),
    (1.65, 1.60, 1.60, "A=1 B=1"),
])
def test_lowest_high_rail(first, last, worst, vector):
    result = summary(printed([(0.01, first, 1e-9), (0.01, 1.7, 1e-9), (0.01, 1.7, 1e-9), (last, 0.01, 1e-9)]))
    assert result["high_min_v"] == worst
    assert result["high_vector"] == vector


@pytest.mark.parametrize("first, last, worst, vector", [
    (2e-9, 3e-9, 3e-9, "A=1 B=1"),
    (3e-9, 2e-9, 3e-9, "A=0 B=0"),
])
def test_largest_supply_current(first, last, worst, vector):
    result = summary(printed([(0.01, 1.7, first), (0.01, 1.7, 1e-9), (0.01, 1.7, 1e-9), (1.7, 0.01, last)]))
    assert result["supply_max_a"] == worst
    assert result["supply_vector"] == vector


# The contention check prints the three depths of the sizing rule as level_0 to level_2.
def test_contention_of_the_cell_depth(tmp_path):
    fake = (sys.executable, "-c", "print('level_0 = 0.05'); print('level_1 = 0.12'); print('level_2 = 0.2')")
    result = levels.contention_levels(TT, 2, tmp_path, fake)
    assert result["contention_v"] == 0.12
    assert result["contention_by_depth_v"] == {"1": 0.05, "2": 0.12, "3": 0.2}


# missing or garbled output

def test_no_measurement_fails():
    with pytest.raises(levels.LevelsError, match="no measurement"):
        summary("Circuit: * levels\nNote: Simulation executed from .control section\n")


def test_missing_figure_fails():
    text = replaced(printed([(0.01, 1.7, 1e-9)] * 4), "v2_supply", "v2_other")
    with pytest.raises(levels.LevelsError, match="no v2_supply"):
        summary(text)


def test_garbled_figure_fails():
    text = replaced(printed([(0.01, 1.7, 1e-9)] * 4), "v1_y = 1.000000e-02", "v1_y = 1.0.0e-02")
    with pytest.raises(levels.LevelsError, match="v1_y = 1.0.0e-02"):
        summary(text)


def test_nan_figure_fails():
    text = replaced(printed([(0.01, 1.7, 1e-9)] * 4), "v3_y = 1.000000e-02", "v3_y = nan")
    with pytest.raises(levels.LevelsError, match="no number"):
        summary(text)


def test_stack_deeper_than_the_sizing_rule_fails(tmp_path):
    with pytest.raises(levels.LevelsError, match="no stack 4 deep"):
        levels.contention_levels(TT, 4, tmp_path, SILENT)


def test_contention_run_that_prints_nothing_fails(tmp_path):
    with pytest.raises(levels.LevelsError, match="printed no figure"):
        levels.contention_levels(TT, 2, tmp_path, SILENT)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(y)",
    "op simulation(s) aborted",
    "Unable to open input file",
    "Transient op finished successfully",
])
def test_ngspice_errors_fail(line):
    with pytest.raises(levels.LevelsError):
        levels.check_log(printed([(0.01, 1.7, 1e-9)] * 4) + line + "\n", TT)


def test_other_temperature_fails():
    with pytest.raises(levels.LevelsError, match="not 25 C"):
        levels.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", TT)


# inputs

def test_missing_netlist_fails(tmp_path, capsys):
    absent = tmp_path / "absent.spice"
    with pytest.raises(levels.LevelsError, match="no netlist"):
        levels.measure(["prism_dr_and2_1"], absent, out=tmp_path)
    assert levels.main(["prism_dr_and2_1", "--netlist", str(absent), "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_netlist_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(levels.LevelsError, match="no subcircuit prism_dr_and2_1"):
        levels.measure(["prism_dr_and2_1"], ROOT / "cells/prism_dr_xor2_1/prism_dr_xor2_1.cdl", out=tmp_path)


def test_ports_in_another_order_fail(tmp_path):
    with pytest.raises(levels.LevelsError, match="ports"):
        levels.measure(["prism_dr_and2_1"], CASES / "and2_ports_swapped.spice", out=tmp_path)


def test_run_that_prints_nothing_fails(tmp_path):
    with pytest.raises(levels.LevelsError, match="no measurement"):
        levels.measure(["prism_dr_and2_1"], CASES / "and2_switches.spice", out=tmp_path, ngspice=SILENT)
    assert not (tmp_path / "prism_dr_and2_1.json").exists()


def test_run_that_prints_an_error_fails(tmp_path):
    failing = (sys.executable, "-c", "print('Error: unknown subckt: xdut')")
    with pytest.raises(levels.LevelsError, match="unknown subckt"):
        levels.measure(["prism_dr_and2_1"], CASES / "and2_switches.spice", out=tmp_path, ngspice=failing)


def test_register_is_not_a_gate():
    with pytest.raises(levels.LevelsError, match="not a dual-rail gate"):
        levels.gate("prism_sadfe_1")


# cell logic and deck

@pytest.mark.parametrize("name, depth", [
    ("prism_dr_and2_1", 2),
    ("prism_dr_xor2_1", 2),
    ("prism_dr_maj3_1", 2),
    ("prism_dr_mux2_1", 2),
    ("prism_dr_ao21_1", 2),
    ("prism_dr_sum3_1", 3),
])
def test_stack_depth(name, depth):
    assert levels.stack_depth(levels.gate(name)) == depth


def test_deck_loads_models_once_and_steps_every_vector():
    every = levels.vectors(AND2)
    text = levels.deck(AND2, Path("and2.spice"), TT, every, "$PDK_ROOT")
    assert text.count(".lib ") == 1
    assert [line for line in text.split("\n") if line == "op"] == ["op"] * len(every)
    assert "alter v_a dc = 1.8" in text and "alter v_a_n dc = 0.25" in text


# hand check: 30k pull-ups and 10k switches, so the low level of Y_N in 11 is
# 20k / 50k of vdd and the largest current flows in 00, vdd / 35k
def test_levels_of_a_resistor_divider(tmp_path):
    results = levels.measure(["prism_dr_and2_1"], CASES / "and2_switches.spice", out=tmp_path)
    for corner in levels.CORNERS:
        result = results["prism_dr_and2_1"]["corners"][corner.name]
        assert result["low_max_v"] == pytest.approx(0.4 * corner.vdd, rel=0.02)
        assert result["low_vector"] == "A=1 B=1"
        assert result["supply_max_a"] == pytest.approx(corner.vdd / 35e3, rel=0.02)
        assert result["supply_vector"] == "A=0 B=0"
        assert result["high_min_v"] == pytest.approx(corner.vdd, rel=0.02)
    assert (tmp_path / "prism_dr_and2_1.json").exists()


# second simulation of the contention level: the cell itself, with Y held at 0 V so that the
# pull-up of Y_N stays fully on while A & B conduct
def test_contention_against_the_cell_with_its_output_held(tmp_path):
    import os
    import subprocess

    corner = levels.CORNERS[1]
    cdl = levels.ROOT / "cells" / "prism_dr_and2_1" / "prism_dr_and2_1.cdl"
    deck = tmp_path / "held.sp"
    deck.write_text(f"""and2 with Y held low
.lib "{os.environ['PDK_ROOT']}/{levels.MODELS}" {corner.section}
.include "{cdl}"
.option temp={corner.temp}
vpwr vpwr 0 {corner.vdd}
va a 0 {corner.vdd}
vb b 0 {corner.vdd}
van a_n 0 {levels.LOW_INPUT}
vbn b_n 0 {levels.LOW_INPUT}
vy y 0 0
x1 a a_n b b_n 0 0 vpwr vpwr y y_n prism_dr_and2_1
.control
set num_threads=1
op
print v(y_n)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"v\(y_n\)\s*=\s*(\S+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout[-2000:]
    held = float(found.group(1))

    results = levels.measure(["prism_dr_and2_1"], cdl, corners=(corner,), out=tmp_path / "levels")
    bench = results["prism_dr_and2_1"]["corners"][corner.name]["contention_v"]
    assert 0.1 < held < 0.16
    assert bench == pytest.approx(held, rel=0.03)


def test_clocked_cells_are_left_out_by_default():
    names, left_out = levels.default_cells()
    assert names == [cell.name for cell in levels.cell_table.built() if levels.is_gate(cell.name)]
    assert "prism_dr_and2_1" in names and "prism_s2d_2" not in names
    assert left_out == ["prism_sadfe_1", "prism_sa_1"]
