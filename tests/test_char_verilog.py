import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from prism.char import reader

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_verilog"
SMALL = CASES / "small.lib"
MODELS = [ROOT / "cells" / name / f"{name}.v" for name in ("prism_dr_and2_1", "prism_dr_xor2_1")]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and this test needs it"
    return path


# reader

def test_small_library_is_read():
    library = reader.read(SMALL)
    assert library.kind == "library" and library.name == "small"
    assert library.simple["time_unit"] == "1ns"
    assert library.complex["voltage_map"] == [("VPWR", "1.8"), ("VGND", "0")]
    assert reader.time_unit_ns(library) == 1
    assert reader.load_unit_ff(library) == 1000

    cell = reader.cell(library, "prism_dr_and2_1")
    assert cell.simple["area"] == "10.0096"
    assert reader.pin(cell, "A_N").simple["direction"] == "input"
    timings = reader.timings(reader.pin(cell, "Y"))
    assert [timing.related_pin for timing in timings] == ["A", "B", "A_N", "B_N"]
    assert [timing.timing_type for timing in timings] == ["combinational_rise"] * 2 + ["combinational"] * 2

    # A_N's cell_rise has its own indices, and its values run over three lines
    a_n = timings[2]
    assert (a_n.timing_sense, a_n.when, a_n.line) == ("negative_unate", "", 36)
    assert set(a_n.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    rise = a_n.tables["cell_rise"]
    assert rise.variables == ("input_net_transition", "total_output_net_capacitance")
    assert rise.index_1.tolist() == [0.02, 0.06, 0.2]
    assert rise.index_2.tolist() == [0.002, 0.0045, 0.006]
    assert rise.values[2].tolist() == [3.2, 3.21, 3.22]
    fall = a_n.tables["fall_transition"]
    assert fall.index_1.tolist() == [0.01, 0.04, 0.2]
    assert np.allclose(fall.values, [[6.0, 6.01, 6.02], [6.1, 6.11, 6.12], [6.2, 6.21, 6.22]])


def test_when_is_read():
    library = reader.read(SMALL)
    timings = reader.timings(reader.pin(reader.cell(library, "prism_dr_xor2_1"), "Y"))
    assert [timing.when for timing in timings[:2]] == ["!B | B_N", "B"]


@pytest.mark.parametrize("case, line, message", [
    ("unclosed_group.lib", 1, "group library(garbled) is never closed"),
    ("extra_brace.lib", 7, "'}' closes no group"),
    ("no_semicolon.lib", 4, "missing ';' after area : 10.0096"),
    ("short_row.lib", 14, "row 2 of cell_fall values holds 1 number, index_2 has 2"),
    ("no_index.lib", 12, "cell_fall has no index_2, and its template bare gives none"),
])
def test_garbled_library_fails(case, line, message):
    with pytest.raises(reader.LibertyError) as error:
        reader.read(CASES / case)
    assert str(error.value) == f"{CASES / case}:{line}: {message}"


def test_a_missing_library_fails():
    with pytest.raises(reader.LibertyError, match="no Liberty file .*absent.lib"):
        reader.read(CASES / "absent.lib")


def test_a_missing_cell_or_pin_fails():
    library = reader.read(SMALL)
    with pytest.raises(reader.LibertyError, match="library small has no cell prism_dr_maj3_1"):
        reader.cell(library, "prism_dr_maj3_1")
    with pytest.raises(reader.LibertyError, match="cell prism_dr_and2_1 has no pin C"):
        reader.pin(reader.cell(library, "prism_dr_and2_1"), "C")


# models

HOLD = [
    ("a1_b1", "10 01"),
    ("a_spacer", "10 01"),
    ("b0_under_a_spacer", "10 01"),
    ("a0_b0", "01 01"),
    ("a_clash", "xx xx"),
    ("clash_to_spacer", "xx xx"),
    ("a1_b0", "01 10"),
    ("b_spacer", "01 10"),
    ("a0_under_b_spacer", "01 10"),
    ("a1_b1_again", "10 01"),
    ("b_clash", "xx xx"),
    ("a1_b1_after_clash", "10 01"),
    ("a_x", "xx xx"),
    ("a1_b0_after_x", "01 10"),
    ("b_spacer_again", "01 10"),
    ("a_x_under_b_spacer", "01 10"),
]


def simulate(models, folder, specify=False, step_ns=1):
    program = folder / "hold.vvp"
    flags = ["-gspecify"] if specify else []
    subprocess.run([tool("iverilog"), "-g2012", *flags, f"-Phold_tb.STEP={step_ns}", "-o", str(program),
                    str(CASES / "hold_tb.v"), *map(str, models)], check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(program)], check=True, capture_output=True, text=True)
    return [tuple(line.split(" ", 1)) for line in run.stdout.splitlines() if "$finish" not in line]


def test_models_hold_on_a_spacer_and_give_x_on_a_clash(tmp_path):
    assert simulate(MODELS, tmp_path) == HOLD


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_yosys_reads_the_models(defines):
    for model in MODELS:
        name = model.stem
        script = f"read_verilog {' '.join(defines)} {model}; hierarchy -top {name}; proc"
        run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
