import shutil
import subprocess
from pathlib import Path

import pytest

from patching import apply_patch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "registers"
FAULTS = ROOT / "tests" / "faults"
REGISTERS = ("prism_sa_1", "prism_sadfe_1")
# one at power-up, four for each of 205 legal edges, four illegal edges and two clocks at x
CHECKS = 827


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and this test needs it"
    return path


def simulate(root, folder):
    """(failed checks, summary line) of the testbench on the register models under root."""
    program = folder / "registers.vvp"
    models = [root / "cells" / name / f"{name}.v" for name in REGISTERS]
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), str(CASES / "register_tb.v"), *map(str, models)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(program)], check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if "$finish" not in line]
    return lines[:-1], lines[-1]


def planted(tmp_path, patch):
    root = tmp_path / "planted"
    for name in REGISTERS:
        (root / "cells" / name).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / name / f"{name}.v", root / "cells" / name)
    apply_patch(patch, root)
    return root


def test_models_store_the_pair_at_the_rising_edge(tmp_path):
    failures, summary = simulate(ROOT, tmp_path)
    assert failures == []
    assert summary == f"checks {CHECKS} failures 0"


def test_a_model_that_samples_on_the_falling_edge_fails(tmp_path):
    failures, summary = simulate(planted(tmp_path, FAULTS / "register_falling_edge.patch"), tmp_path)
    for name in REGISTERS:
        assert any(line.startswith(f"FAIL {name} random pair, at the rising edge") for line in failures)
        assert any(line.startswith(f"FAIL {name} random pair, at the falling edge") for line in failures)
    assert summary.startswith(f"checks {CHECKS} failures ") and summary != f"checks {CHECKS} failures 0"


def test_a_model_that_ignores_the_complement_rail_fails(tmp_path):
    failures, _ = simulate(planted(tmp_path, FAULTS / "register_pair_ignored.patch"), tmp_path)
    for name in REGISTERS:
        for what in ("both rails low", "both rails high", "D_N floating"):
            assert any(line.startswith(f"FAIL {name} {what}: Q Q_N") for line in failures), (name, what)
    assert not any(" random pair" in line for line in failures)


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_yosys_reads_the_models(defines):
    for name in REGISTERS:
        model = ROOT / "cells" / name / f"{name}.v"
        script = f"read_verilog {' '.join(defines)} {model}; hierarchy -top {name}; proc"
        run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
