import dataclasses
import importlib.util
import json
import shutil
import sys
import types
from pathlib import Path

import pytest

from prism import cells as cell_table
from prism.checks import contention
from prism.checks.waves import at

from patching import apply_patch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "contention"
TOO_STRONG = ROOT / "tests" / "faults" / "pullup_too_strong.patch"
AND2, XOR2, MAJ3 = "prism_dr_and2_1", "prism_dr_xor2_1", "prism_dr_maj3_1"
GATES = (AND2, XOR2, MAJ3)
SILENT = (sys.executable, "-c", "pass")
VDD = 1.6
RAMP = 100e-12
HOLD = 2e-9


def cdl(name):
    return ROOT / "cells" / name / f"{name}.cdl"


def fake(folder):
    return (sys.executable, str(CASES / "fake_ngspice.py"), str(folder))


def plan_for(name=AND2):
    return contention.input_plan(contention.gate(name), contention.SETTLE_S, HOLD)


# ideal rails

# By default the falling rail ramps from 50 to 150 ps after a change and the rising rail from 90 to
# 190 ps, both over 100 ps. They cross at 120 ps at 0.3 VDD, and the change completes at 180 ps, where
# the rising rail passes 0.9 VDD. A rail that starts to fall at f and one that starts to rise at r
# cross at (100 ps + f - r) / 200 ps of VDD.
FALL, RISE = 50e-12, 90e-12


def waves(plan, vdd=VDD, edges=None, ends=None, stuck=()):
    """{column: values} of ideal rails for every change of plan.

    edges {change: (fall start, rise start)} and ends {change: (low end, high end), in VDD} alter one
    change of the checked gate; stage 1 does not switch at the changes in stuck.
    """
    edges, ends = edges or {}, ends or {}
    function = contention.logic(plan.cell)
    outputs = [function(dict(zip(plan.names, state))) for state in plan.states]
    firsts = [state[0] for state in plan.states]
    corners = {
        "out": [(0.0, vdd * outputs[0])], "out_n": [(0.0, vdd * (1 - outputs[0]))],
        "stage_1": [(0.0, vdd * firsts[0])], "stage_1_n": [(0.0, vdd * (1 - firsts[0]))],
    }

    def ramp(column, start, level):
        corners[column] += [(start, corners[column][-1][1]), (start + RAMP, level)]

    for index in range(plan.changes):
        begin = plan.start(index)
        if outputs[index + 1] != outputs[index]:
            fall, rise = edges.get(index, (FALL, RISE))
            low, high = ends.get(index, (0.0, 1.0))
            rising, falling = ("out", "out_n") if outputs[index + 1] else ("out_n", "out")
            ramp(falling, begin + fall, low * vdd)
            ramp(rising, begin + rise, high * vdd)
        if firsts[index + 1] != firsts[index] and index not in stuck:
            rising, falling = ("stage_1", "stage_1_n") if firsts[index + 1] else ("stage_1_n", "stage_1")
            ramp(falling, begin + FALL, 0.0)
            ramp(rising, begin + RISE, vdd)

    grid = [step * 1e-9 for step in range(int(plan.stop_s / 1e-9) + 1)]
    times = sorted({time for column in corners.values() for time, _ in column} | set(grid) | {plan.stop_s})

    def value(column, time):
        points = corners[column]
        if time >= points[-1][0]:
            return points[-1][1]
        return at([point[0] for point in points], [point[1] for point in points], time)

    return {"time": times} | {column: [value(column, time) for time in times] for column in contention.COLUMNS}


def write_waves(folder, *samples):
    folder.mkdir(parents=True, exist_ok=True)
    for index, wave in enumerate(samples):
        names = ["time"] + [f"v({column})" for column in contention.COLUMNS]
        rows = [" " + " ".join(f"{name:15}" for name in names)]
        rows += [" " + " ".join(f"{wave[column][row]:.8e}" for column in ["time", *contention.COLUMNS])
                 for row in range(len(wave["time"]))]
        (folder / contention.WAVES.format(sample=index)).write_text("\n".join(rows) + "\n")


def analysed(plan, *samples, seed=1):
    return contention.analyse(plan, list(samples), VDD, len(samples) if len(samples) > 1 else 0, seed, "test")


def change(plan, before, after):
    return next(index for index in range(plan.changes) if plan.states[index:index + 2] == (before, after))


# the bench's plan and deck

def test_every_change_once_and_the_first_input_from_stage_1():
    plan = plan_for()
    changes = [plan.states[index:index + 2] for index in range(plan.changes)]
    assert len(changes) == len(set(changes)) == 12 and all(before != after for before, after in changes)
    deck = contention.chain_deck(plan, cdl(AND2), "fs_mm", VDD, 100, 2, 8, "models")
    assert "x2 stage_1 stage_1_n b_2 b_n_2 0 0 vpwr vpwr out out_n prism_dr_and2_1" in deck
    assert sum(line.startswith("xload_") and line.split()[1:3] == ["out", "out_n"] for line in deck.split("\n")) == 4
    assert [line for line in deck.split("\n") if line.startswith("setseed")] == ["setseed 8", "setseed 9"]
    assert "setseed" not in contention.chain_deck(plan, cdl(AND2), "fs", VDD, 100, 0, 8, "models")


# hand checks

def test_overlap_and_completion_by_hand(tmp_path):
    write_waves(tmp_path / "outputs" / AND2, waves(plan_for()))
    result = contention.chain(cdl(AND2), AND2, tmp_path / "run", "fs", VDD, 100, ngspice=fake(tmp_path / "outputs"),
                              hold=HOLD)
    assert result.completed and result.failures == []
    assert result.transitions == 12
    assert result.worst_overlap == pytest.approx(0.3, abs=1e-6)
    assert result.slowest_s == pytest.approx(180e-12, abs=1e-15)
    assert result.worst_low == pytest.approx(0.0, abs=1e-9)
    assert result.worst_high == pytest.approx(1.0, abs=1e-9)


# limits

@pytest.mark.parametrize("fall, passed, level", [(92e-12, False, 0.51), (88e-12, True, 0.49)])
def test_both_rails_above_half_vdd_fails(fall, passed, level):
    plan = plan_for()
    index = change(plan, (1, 0), (1, 1))
    result = analysed(plan, waves(plan, edges={index: (fall, RISE)}))
    assert result.completed is passed
    assert result.worst_overlap == pytest.approx(level, abs=1e-6)
    assert result.worst_overlap_at == "AB=10->11"
    if not passed:
        assert result.failures == ["AB=10->11: both rails above VDD/2, the lower at 0.510 VDD"]


@pytest.mark.parametrize("ends, passed", [
    ((0.0, 0.899), False), ((0.0, 0.901), True),
    ((0.101, 1.0), False), ((0.099, 1.0), True),
])
def test_rail_short_of_its_level_fails(ends, passed):
    plan = plan_for()
    result = analysed(plan, waves(plan, ends={change(plan, (0, 1), (1, 1)): ends}))
    assert result.completed is passed
    if not passed:
        assert result.failures[0].startswith("AB=01->11: did not complete in 2 ns")


def test_stage_1_that_hangs_fails():
    plan = plan_for()
    index = change(plan, (0, 0), (1, 0))
    result = analysed(plan, waves(plan, stuck={index}))
    assert not result.completed
    assert any(failure.startswith("AB=00->10: stage 1 did not complete") for failure in result.failures)


# worst of the changes, in both orders

@pytest.mark.parametrize("first, second, worst, where", [
    (0.35, 0.25, 0.35, "AB=10->11"),
    (0.25, 0.35, 0.35, "AB=11->00"),
])
def test_highest_overlap(first, second, worst, where):
    plan = plan_for()

    def edge(level):
        return (RISE + 200e-12 * level - 100e-12, RISE)

    edges = {change(plan, (1, 0), (1, 1)): edge(first), change(plan, (1, 1), (0, 0)): edge(second)}
    result = analysed(plan, waves(plan, edges=edges))
    assert result.worst_overlap == pytest.approx(worst, abs=1e-6)
    assert result.worst_overlap_at == where


@pytest.mark.parametrize("first, second, worst", [(0.02, 0.03, 0.03), (0.03, 0.02, 0.03)])
def test_highest_low_rail(first, second, worst):
    plan = plan_for()
    ends = {change(plan, (1, 0), (1, 1)): (first, 1.0), change(plan, (1, 1), (0, 0)): (second, 1.0)}
    assert analysed(plan, waves(plan, ends=ends)).worst_low == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.97, 0.95, 0.95), (0.95, 0.97, 0.95)])
def test_lowest_high_rail(first, second, worst):
    plan = plan_for()
    ends = {change(plan, (1, 0), (1, 1)): (0.0, first), change(plan, (1, 1), (0, 0)): (0.0, second)}
    assert analysed(plan, waves(plan, ends=ends)).worst_high == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("first, second, worst, where", [
    (300e-12, 200e-12, 390e-12, "AB=10->11"),
    (200e-12, 300e-12, 390e-12, "AB=11->00"),
])
def test_slowest_change(first, second, worst, where):
    plan = plan_for()
    edges = {change(plan, (1, 0), (1, 1)): (FALL, first), change(plan, (1, 1), (0, 0)): (FALL, second)}
    result = analysed(plan, waves(plan, edges=edges))
    assert result.slowest_s == pytest.approx(worst, abs=1e-15)
    assert result.slowest_at == where


@pytest.mark.parametrize("worse, where", [(0, "sample 0 (seed 7) AB=10->11"), (1, "sample 1 (seed 8) AB=10->11")])
def test_worst_mismatch_sample(worse, where):
    plan = plan_for()
    index = change(plan, (1, 0), (1, 1))
    samples = [waves(plan, edges={index: (FALL + 20e-12 * (sample == worse), RISE)}) for sample in range(2)]
    result = analysed(plan, *samples, seed=7)
    assert result.worst_overlap == pytest.approx(0.4, abs=1e-6)
    assert result.worst_overlap_at == where
    assert result.transitions == 24


def test_mismatch_that_is_off_fails():
    plan = plan_for()
    with pytest.raises(contention.ContentionError, match="mismatch is off"):
        analysed(plan, waves(plan), waves(plan))


# missing or garbled input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(contention.ContentionError, match="no netlist"):
        contention.chain(tmp_path / "absent.spice", AND2, tmp_path, "fs", VDD, 100, ngspice=SILENT)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(contention.ContentionError, match="no subcircuit prism_dr_and2_1"):
        contention.chain(cdl(XOR2), AND2, tmp_path, "fs", VDD, 100, ngspice=SILENT)


def test_cell_that_is_no_gate_fails(tmp_path):
    with pytest.raises(contention.ContentionError, match="not a dual-rail gate"):
        contention.chain(cdl(AND2), "prism_sa_1", tmp_path, "fs", VDD, 100, ngspice=SILENT)


def test_chain_run_that_writes_nothing_fails(tmp_path):
    with pytest.raises(contention.ContentionError, match="wrote no sample_0.txt"):
        contention.chain(cdl(AND2), AND2, tmp_path, "fs", VDD, 100, ngspice=SILENT, hold=HOLD)


def test_missing_mismatch_sample_fails(tmp_path):
    write_waves(tmp_path / "outputs" / AND2, waves(plan_for()))
    with pytest.raises(contention.ContentionError, match="wrote no sample_1.txt"):
        contention.chain(cdl(AND2), AND2, tmp_path / "run", "fs_mm", VDD, 100, samples=2,
                         ngspice=fake(tmp_path / "outputs"), hold=HOLD)


@pytest.mark.parametrize("old, new, message", [
    ("e-09 ", "e-09x ", "is not 5 numbers"),
    (" time ", " when ", "does not begin with the columns"),
])
def test_garbled_waveform_fails(tmp_path, old, new, message):
    folder = tmp_path / "outputs" / AND2
    write_waves(folder, waves(plan_for()))
    wave = folder / "sample_0.txt"
    wave.write_text(wave.read_text().replace(old, new, 1))
    with pytest.raises(contention.ContentionError, match=message):
        contention.chain(cdl(AND2), AND2, tmp_path / "run", "fs", VDD, 100, ngspice=fake(tmp_path / "outputs"),
                         hold=HOLD)


def test_waveform_cut_short_fails(tmp_path):
    folder = tmp_path / "outputs" / AND2
    write_waves(folder, waves(plan_for()))
    wave = folder / "sample_0.txt"
    wave.write_text("\n".join(wave.read_text().split("\n")[:-20]) + "\n")
    with pytest.raises(contention.ContentionError, match="does not cover"):
        contention.chain(cdl(AND2), AND2, tmp_path / "run", "fs", VDD, 100, ngspice=fake(tmp_path / "outputs"),
                         hold=HOLD)


def test_ngspice_error_fails(tmp_path):
    folder = tmp_path / "outputs" / AND2
    write_waves(folder, waves(plan_for()))
    (folder / "printed.txt").write_text("Error: unknown subckt: x2 prism_dr_and2_1\n")
    with pytest.raises(contention.ContentionError, match="unknown subckt"):
        contention.chain(cdl(AND2), AND2, tmp_path / "run", "fs", VDD, 100, ngspice=fake(tmp_path / "outputs"),
                         hold=HOLD)


def point(depth=3, vdd=VDD):
    return contention.Point("fs", vdd, 100.0, cell_table.PULLUP, cell_table.STACK[depth], depth)


def printed_levels(tmp_path, text, temp=100.0):
    (tmp_path / "outputs").mkdir(exist_ok=True)
    heading = f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" if temp is not None else ""
    (tmp_path / "outputs" / "levels.txt").write_text(heading + text)
    return fake(tmp_path / "outputs")


@pytest.mark.parametrize("first, second", [(0.5, 0.6), (0.6, 0.5)])
def test_levels_keep_the_order_of_the_points(tmp_path, first, second):
    ngspice = printed_levels(tmp_path, f"level_0 = {first:e}\nlevel_1 = {second:e}\n")
    assert contention.levels([point(3), point(2)], tmp_path / "run", ngspice) == [first, second]


@pytest.mark.parametrize("text, message", [
    ("", "printed no figure"),
    ("level_0 = 5.0e-01\n", "printed no level_1"),
    ("level_0 = 5.0e-01\nlevel_1 = nan\n", "no number"),
    ("level_0 = 5.0e-01\nlevel_1 = 1.9e+00\n", "outside the supply range"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nlevel_0 = 0.5\nlevel_1 = 0.5\n", "not 100 C"),
])
def test_garbled_levels_fail(tmp_path, text, message):
    with pytest.raises(contention.ContentionError, match=message):
        contention.levels([point(3), point(2)], tmp_path / "run", printed_levels(tmp_path, text))


def test_levels_run_that_prints_nothing_fails(tmp_path):
    with pytest.raises(contention.ContentionError, match="printed no figure"):
        contention.level("fs", VDD, 100.0, cell_table.PULLUP, cell_table.STACK[3], 3, tmp_path, SILENT)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(contention.ContentionError, match="no nokit-ngspice on the PATH"):
        contention.levels([point()], tmp_path, ("nokit-ngspice",))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(contention.ContentionError, match="no kit models"):
        contention.levels([point()], tmp_path, SILENT)


@pytest.mark.parametrize("share, passed", [(0.4, False), (0.3999, True)])
def test_deepest_stack_at_the_limit_fails(share, passed):
    points = [point(2), point(3)]
    rows = contention.judge_rule(points, [0.2 * VDD, share * VDD])
    assert [row["passed"] for row in rows] == [True, passed]


# a shallow stack of narrower devices can be the weaker one
@pytest.mark.parametrize("shares, passed", [((0.41, 0.2), [False, True]), ((0.2, 0.41), [True, False])])
def test_every_depth_is_held_to_the_limit(shares, passed):
    points = [point(2), point(3)]
    rows = contention.judge_rule(points, [share * VDD for share in shares])
    assert [row["passed"] for row in rows] == passed


# the bench

def outputs_for_bench(tmp_path, failing=None):
    """A fake run folder for check(): rule levels well inside the limit, ideal rails for each gate."""
    outputs = tmp_path / "outputs"
    count = len(contention.rule_points("fs", 100.0))
    printed_levels(tmp_path, "".join(f"level_{index} = 1.0e-01\n" for index in range(count)), temp=None)
    for name in GATES:
        plan = contention.input_plan(contention.gate(name), contention.SETTLE_S, contention.hold_s(1.8))
        edges = {change(plan, (1, 0), (1, 1)): (92e-12, RISE)} if name == failing else {}
        write_waves(outputs / name, waves(plan, 1.8, edges=edges))
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in GATES:
        shutil.copy(cdl(name), extracted / f"{name}.spice")
    return fake(outputs), extracted


@pytest.mark.parametrize("failing", [None, XOR2])
def test_bench_report(tmp_path, failing, capsys):
    ngspice, extracted = outputs_for_bench(tmp_path, failing)
    arguments = ["--out", str(tmp_path / "out"), "--extracted", str(extracted), "--jobs", "2"]
    status = contention.main(arguments, ngspice, corners=[contention.Corner("tt", 1.8, 25.0)])
    report = json.loads((tmp_path / "out" / "report.json").read_text())
    assert list(report)[0] == "generator"
    assert status == (1 if failing else 0)
    assert report["passed"] is (failing is None)
    assert [item["cell"] for item in report["chains"] if not item["completed"]] == ([failing] if failing else [])
    assert report["left_out"] == ["prism_sadfe_1", "prism_sa_1"]
    printed = capsys.readouterr().out
    assert ("contention: PASS" in printed) is (failing is None)
    assert "contention: prism_sadfe_1 and prism_sa_1 are clocked and left out, because the sizing rule" in printed


def test_bench_without_a_netlist_fails(tmp_path, capsys):
    ngspice, extracted = outputs_for_bench(tmp_path)
    (extracted / f"{XOR2}.spice").unlink()
    arguments = ["--out", str(tmp_path / "out"), "--extracted", str(extracted), "--jobs", "2"]
    assert contention.main(arguments, ngspice, corners=[contention.Corner("tt", 1.8, 25.0)]) == 1
    report = json.loads((tmp_path / "out" / "report.json").read_text())
    assert report["passed"] is False and "no netlist" in report["errors"][0]
    assert "no netlist" in capsys.readouterr().err


# ngspice runs

def patched_rule(tmp_path, patch):
    """prism/cells.py of a temporary copy with the patch applied, loaded as its own module."""
    copy = tmp_path / "patched" / "prism" / "cells.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "prism" / "cells.py", copy)
    apply_patch(patch, tmp_path / "patched")
    spec = importlib.util.spec_from_file_location("patched_cells", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sizing_rule_just_past_the_limit_fails(tmp_path):
    too_strong = patched_rule(tmp_path, TOO_STRONG)
    passing = types.SimpleNamespace(**vars(too_strong))
    passing.PULLUP = dataclasses.replace(too_strong.PULLUP, w=too_strong.PULLUP.w - 5)

    # Finding 16 of the design review: three 0.65 by 0.15 um nfets against a 0.42 by 0.15 um pull-up
    # held on sit at 0.495 VDD at 1.6 V and 0.858 VDD at 1.0 V on the skewed corner.
    review = [contention.Point("fs", vdd, 100.0, cell_table.Device(cell_table.PFET, 420, 150),
                               cell_table.Device(cell_table.NFET, 650, 150), 3) for vdd in (1.6, 1.0)]
    rules = [(rule, [point for section, temp in contention.RULE_SECTIONS
                     for point in contention.rule_points(section, temp, rule)]) for rule in (too_strong, passing)]
    volts = contention.levels(review + [point for _, points in rules for point in points], tmp_path / "run")

    assert volts[0] / 1.6 == pytest.approx(0.495, abs=0.01)
    assert volts[1] / 1.0 == pytest.approx(0.858, abs=0.01)
    volts = volts[len(review):]
    judged = []
    for rule, points in rules:
        judged.append(contention.judge_rule(points, volts[:len(points)], rule))
        volts = volts[len(points):]
    failed, passed = judged

    # Both pull-ups sit within 0.02 VDD of the limit, so a re-size that moves them away fails here too.
    worst = max(failed, key=lambda row: row["share"])
    assert [(row["section"], row["vdd"]) for row in failed if not row["passed"]] == [("fs", 1.0)]
    assert 0.40 <= worst["share"] < 0.42
    assert all(row["passed"] for row in passed)
    assert 0.38 < max(row["share"] for row in passed) < 0.40


def test_mismatch_samples_differ(tmp_path):
    result = contention.chain(cdl(AND2), AND2, tmp_path, "fs_mm", VDD, 100.0, samples=2, seed=1, hold=HOLD)
    assert result.transitions == 24
    first, second = (contention.read_waves(tmp_path / contention.WAVES.format(sample=sample), plan_for().stop_s)
                     for sample in range(2))
    plan = plan_for()
    index = change(plan, (1, 0), (1, 1))
    moment = plan.start(index) + 150e-12
    difference = abs(at(first["time"], first["out_n"], moment)
                     - at(second["time"], second["out_n"], moment))
    assert difference > 1e-3


# series pull-ups

def test_a_series_pull_up_chains_its_devices_from_the_rail_to_the_supply():
    deck = contention.levels_deck([dataclasses.replace(point(2), series=2)], "fs", 100.0, "models.spice")
    pullups = [line.split() for line in deck.split("\n") if line.startswith("xpullup_")]
    assert [words[1:5] for words in pullups] == [["rail_0", "0", "pullup_0_1", "supply_0"],
                                                 ["pullup_0_1", "0", "supply_0", "supply_0"]]


def test_a_series_pull_up_is_weaker_than_one_device(tmp_path):
    single, double = contention.levels([point(2), dataclasses.replace(point(2), series=2)], tmp_path)
    assert double < 0.75 * single


@pytest.mark.parametrize("series", [0, -1, 1.5])
def test_a_pull_up_of_no_device_fails(tmp_path, series):
    with pytest.raises(contention.ContentionError, match="in series"):
        contention.levels([dataclasses.replace(point(2), series=series)], tmp_path, ngspice=SILENT)
