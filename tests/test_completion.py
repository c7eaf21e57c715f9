import dataclasses
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

from prism import cells as cell_table
from prism import spice
from prism.char import build
from prism.checks import completion, contention, waves

from patching import apply_patch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "completion"
FAULTS = ROOT / "tests" / "faults"
FAKE = ROOT / "tests" / "cases" / "contention" / "fake_ngspice.py"
AND2, XOR2, S2D = "prism_dr_and2_1", "prism_dr_xor2_1", "prism_s2d_2"
SILENT = (sys.executable, "-c", "pass")
VDD = 1.8
STATED = {"Y": (0.25, VDD - 0.05), "Y_N": (0.25, VDD - 0.05)}
ANALYSIS = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


@pytest.fixture(scope="module")
def config():
    return build.read_config()


def cdl(name):
    return ROOT / "cells" / name / f"{name}.cdl"


def patched(tmp_path, patch, name=AND2):
    """The cell's schematic in a temporary copy with the patch applied."""
    copy = tmp_path / "patched" / "cells" / name / f"{name}.cdl"
    copy.parent.mkdir(parents=True)
    shutil.copy(cdl(name), copy)
    apply_patch(patch, tmp_path / "patched")
    return copy


# ideal rails

def pair(value, low, high):
    return (high, low) if value else (low, high)


def ideal(plan, value, meet=None, settle=None, path=None, vdd=VDD):
    """{time, out, out_n} of an output pair that follows value(state). At change k both rails are at
    meet[k] V 100 ps in (0.2 V by default where the value changes) and at settle[k] = (low, high) V
    200 ps in. path[k], a list of (out, out_n) in V, replaces the point at 100 ps by points spread
    evenly from 20 to 180 ps in."""
    meet, settle, path = meet or {}, settle or {}, path or {}
    times, rails = [0.0], [pair(value(plan.states[0]), 0.0, vdd)]
    for index in range(plan.changes):
        begin, before, after = plan.start(index), value(plan.states[index]), value(plan.states[index + 1])
        if index in path:
            middle = list(path[index])
        elif index in meet:
            middle = [(meet[index], meet[index])]
        else:
            middle = [rails[-1] if before == after else (0.2, 0.2)]
        spacing = 160e-12 / max(len(middle) - 1, 1)
        times += [begin] + [begin + (20e-12 + spacing * step if len(middle) > 1 else 100e-12)
                            for step in range(len(middle))] + [begin + 200e-12]
        rails += [rails[-1], *middle, pair(after, *settle.get(index, (0.0, vdd)))]
    times.append(plan.stop_s)
    rails.append(rails[-1])
    return {"time": times, "out": [rail for rail, _ in rails], "out_n": [rail_n for _, rail_n in rails]}


PLAN = waves.Schedule(("A",), ((0,), (1,), (0,)), 1e-9, 2e-9)
RAILS = completion.Rails("", ("out", "out_n"), ("Y", "Y_N"), lambda state: state[0])
# the output keeps its value, low, through A's changes
STEADY = completion.Rails("", ("out", "out_n"), ("Y", "Y_N"), lambda state: 0)


def judged(*sampled, pairs=(RAILS,), seed=1, stated=STATED, vdd=VDD):
    samples = len(sampled) if len(sampled) > 1 else 0
    return completion.judge(PLAN, list(sampled), list(pairs), vdd, stated, samples, seed, "test")


# limits

@pytest.mark.parametrize("meet, passed", [(0.51 * VDD, False), (0.49 * VDD, True)])
def test_both_rails_above_half_vdd_fails(meet, passed):
    result = judged(ideal(PLAN, RAILS.value, meet={1: meet}))
    assert (not result.failures) is passed
    assert result.worst_overlap == pytest.approx(meet / VDD)
    assert result.worst_overlap_at == "A=1->0"
    if not passed:
        assert result.failures == ["A=1->0: both rails above VDD/2, the lower at 0.510 VDD"]


def test_both_rails_low_for_a_moment_passes():
    assert judged(ideal(PLAN, RAILS.value, meet={0: 0.0, 1: 0.0})).failures == []


@pytest.mark.parametrize("settle, message", [
    ((0.251, VDD), "A=0->1: settled low rail Y_N at 0.251 V, above the stated 0.25 V"),
    ((0.0, VDD - 0.051), "A=0->1: settled high rail Y at 1.749 V, below the stated 1.75 V"),
    ((0.0, 0.8), "A=0->1: Y is low (0.800 V) where it should be high"),
    ((VDD, 0.0), "A=0->1: Y_N is high (1.800 V) where it should be low; Y is low (0.000 V) where it should be high; "
                 "Y turned back 0.111 VDD on its way; Y_N turned back 0.889 VDD on its way"),
])
def test_settled_rails_short_of_their_levels_fail(settle, message):
    assert judged(ideal(PLAN, RAILS.value, settle={0: settle})).failures == [message]


@pytest.mark.parametrize("settle", [(0.249, VDD), (0.0, VDD - 0.049)])
def test_settled_rails_just_inside_their_levels_pass(settle):
    assert judged(ideal(PLAN, RAILS.value, settle={0: settle})).failures == []


# glitches: a rail that keeps its value, and one that turns back

@pytest.mark.parametrize("column, level, moved, passed", [
    ("out", 0.201, 0.201, False), ("out", 0.199, 0.199, True),
    ("out_n", 0.799, 0.201, False), ("out_n", 0.801, 0.199, True)])
def test_rail_that_keeps_its_value_moves_at_most_the_limit(column, level, moved, passed):
    point = (level * VDD, VDD) if column == "out" else (0.0, level * VDD)
    result = judged(ideal(PLAN, STEADY.value, path={0: [point]}), pairs=(STEADY,))
    assert result.worst_glitch == pytest.approx(moved)
    pin = "Y" if column == "out" else "Y_N"
    assert result.worst_glitch_at == f"A=0->1, {pin}"
    if passed:
        assert result.failures == []
    else:
        assert result.failures == [f"A=0->1: {pin} keeps its value but moved {moved:.3f} VDD toward the other level"]


def test_kick_away_from_the_other_level_is_no_glitch():
    result = judged(ideal(PLAN, STEADY.value, path={0: [(-0.3 * VDD, 1.1 * VDD)]}), pairs=(STEADY,))
    assert result.failures == []
    assert result.worst_glitch == pytest.approx(0.0)
    assert result.worst_kick == pytest.approx(0.3)
    assert result.worst_kick_at == "A=0->1, Y"


@pytest.mark.parametrize("back, passed", [(0.101, False), (0.099, True)])
def test_changing_rail_turns_back_at_most_the_limit(back, passed):
    path = {0: [(0.5 * VDD, 0.4 * VDD), ((0.5 - back) * VDD, 0.3 * VDD)]}
    result = judged(ideal(PLAN, RAILS.value, path=path))
    assert result.worst_turn_back == pytest.approx(back)
    assert result.worst_turn_back_at == "A=0->1, Y"
    assert result.failures == ([] if passed else [f"A=0->1: Y turned back {back:.3f} VDD on its way"])


@pytest.mark.parametrize("toward, counted", [(0.099, False), (0.101, True)])
def test_turn_back_counts_once_the_rail_has_moved_the_start(toward, counted):
    # Y rises a little, drops below ground and then rises; Y_N falls only after that
    path = {0: [(toward * VDD, VDD), (-0.05 * VDD, VDD)]}
    result = judged(ideal(PLAN, RAILS.value, path=path))
    assert result.worst_turn_back == pytest.approx(toward + 0.05 if counted else 0.0)
    assert bool(result.failures) is counted
    assert result.worst_kick == pytest.approx(0.05)


# the stated low level at a supply off the Liberty corners

@pytest.mark.parametrize("low, passed", [(0.140, False), (0.138, True)])
def test_settled_low_level_off_the_liberty_corners_is_a_share_of_vdd(config, low, passed):
    inputs, stated = completion.stated_levels(config, cell_table.get(AND2), 1.0)
    assert stated["Y_N"] == pytest.approx((0.25 / 1.8, 0.95))
    assert inputs.low("A") == pytest.approx(0.25 / 1.8) and inputs.high("A") == pytest.approx(1.0)
    wave = ideal(PLAN, RAILS.value, settle={0: (low, 1.0)}, vdd=1.0)
    result = judged(wave, stated=stated, vdd=1.0)
    assert (not result.failures) is passed


def test_stated_levels_at_the_liberty_corners_are_the_configuration_own(config):
    for vdd in (1.8, 1.6):
        inputs, stated = completion.stated_levels(config, cell_table.get(AND2), vdd)
        assert inputs.low("B_N") == 0.25 and stated["Y"] == pytest.approx((0.25, vdd - 0.05))
    inputs, _ = completion.stated_levels(config, cell_table.get(S2D), 1.0)
    assert inputs.low("A") == 0.0


# hold and time step

@pytest.mark.parametrize("vdd, hold", [(1.8, 10e-9), (1.5, 10e-9), (1.49, 20e-9), (1.0, 20e-9)])
def test_hold_grows_as_the_supply_falls(vdd, hold):
    plan = completion.every_change(cell_table.get(AND2), vdd)
    assert plan.hold_s == hold and plan.max_step_s == completion.MAX_STEP_S


def test_deck_bounds_the_time_step(config):
    cell = cell_table.get(AND2)
    plan = completion.every_change(cell, 1.6)
    inputs, _ = completion.stated_levels(config, cell, 1.6)
    text = completion.transitions_deck(cell, "and2.spice", plan, completion.SS, inputs, 0.0)
    assert f"tran 8.333e-11 {plan.stop_s:.6g} 0 1e-11" in text


# second simulation: the same changes held 10 and 60 ns read the same overlap and glitches, because the
# time step is bounded and not a share of the hold
def test_figures_do_not_follow_the_hold(tmp_path, config):
    cell = cell_table.get(AND2)
    found = []
    for hold in (10e-9, 60e-9):
        every = completion.every_change(cell, 1.0)
        plan = waves.Schedule(every.names, every.states, every.settle_s, hold, max_step_s=completion.MAX_STEP_S)
        found.append(completion.transitions(AND2, cdl(AND2), tmp_path / f"{hold * 1e9:g}ns", completion.MISMATCH_FLOOR,
                                            "paired", config, samples=1, seed=7001, plan=plan))
    short, long = found
    assert (short.hold_s, long.hold_s) == (10e-9, 60e-9)
    assert short.failures == [] and long.failures == []
    assert short.worst_overlap > 0.02
    assert abs(short.worst_overlap - long.worst_overlap) < 0.005
    assert abs(short.worst_glitch - long.worst_glitch) < 0.005
    assert abs(short.worst_turn_back - long.worst_turn_back) < 0.005


def test_wrong_rail_high_at_the_start_fails():
    wave = ideal(PLAN, RAILS.value)
    wave["out"][0] = wave["out"][1] = VDD
    wave["out_n"][0] = wave["out_n"][1] = 0.0
    assert judged(wave).failures == ["A=0 at the start: Y is high (1.800 V) where it should be low; "
                                     "Y_N is low (0.000 V) where it should be high"]


# worst of, in both orders

@pytest.mark.parametrize("first, second, worst, where", [(0.4, 0.3, 0.4, "A=0->1"), (0.3, 0.4, 0.4, "A=1->0")])
def test_highest_overlap(first, second, worst, where):
    result = judged(ideal(PLAN, RAILS.value, meet={0: first * VDD, 1: second * VDD}))
    assert result.worst_overlap == pytest.approx(worst)
    assert result.worst_overlap_at == where


@pytest.mark.parametrize("first, second, worst, where", [
    (0.02, 0.03, 0.03, "A=1->0, Y"), (0.03, 0.02, 0.03, "A=0->1, Y_N")])
def test_highest_settled_low_rail(first, second, worst, where):
    result = judged(ideal(PLAN, RAILS.value, settle={0: (first, VDD), 1: (second, VDD)}))
    assert result.highest_low_v == pytest.approx(worst)
    assert result.highest_low_at == where


@pytest.mark.parametrize("first, second, worst, where", [
    (1.77, 1.76, 1.76, "A=1->0, Y_N"), (1.76, 1.77, 1.76, "A=0->1, Y")])
def test_lowest_settled_high_rail(first, second, worst, where):
    result = judged(ideal(PLAN, RAILS.value, settle={0: (0.0, first), 1: (0.0, second)}))
    assert result.lowest_high_v == pytest.approx(worst)
    assert result.lowest_high_at == where


# hand check: a changing rail of the ideal pair rises from 0.2 V at 100 ps to 1.8 V at 200 ps, so it
# reaches the stated 1.75 V at 100 + 100 * 1.55 / 1.6 = 196.875 ps; the falling one is below 0.25 V
# from 96.875 ps
def test_slowest_change_by_hand():
    result = judged(ideal(PLAN, RAILS.value))
    assert result.slowest_s == pytest.approx(196.875e-12, abs=1e-15)


# the slow change's rising rail is at 1.0 V 180 ps in and at 1.8 V 200 ps in: 1.75 V at 198.75 ps
@pytest.mark.parametrize("slow, where", [(0, "A=0->1"), (1, "A=1->0")])
def test_slowest_change(slow, where):
    rising = (1.0, 0.0) if slow == 0 else (0.0, 1.0)
    result = judged(ideal(PLAN, RAILS.value, path={slow: [(0.2, 0.2), (0.2, 0.2), rising]}))
    assert result.slowest_s == pytest.approx(198.75e-12, abs=1e-15)
    assert result.slowest_at == where


@pytest.mark.parametrize("first, second, where", [(0.15, 0.1, "A=0->1, Y"), (0.1, 0.15, "A=1->0, Y")])
def test_largest_glitch(first, second, where):
    path = {0: [(first * VDD, VDD)], 1: [(second * VDD, VDD)]}
    result = judged(ideal(PLAN, STEADY.value, path=path), pairs=(STEADY,))
    assert result.worst_glitch == pytest.approx(0.15)
    assert result.worst_glitch_at == where


@pytest.mark.parametrize("first, second, where", [(0.05, 0.03, "A=0->1, Y"), (0.03, 0.05, "A=1->0, Y")])
def test_largest_turn_back(first, second, where):
    path = {0: [(0.5 * VDD, 0.4 * VDD), ((0.5 - first) * VDD, 0.3 * VDD)],
            1: [(0.5 * VDD, 0.3 * VDD), ((0.5 + second) * VDD, 0.4 * VDD)]}
    result = judged(ideal(PLAN, RAILS.value, path=path))
    assert result.failures == []
    assert result.worst_turn_back == pytest.approx(0.05)
    assert result.worst_turn_back_at == where


@pytest.mark.parametrize("first, second, where", [(0.3, 0.2, "A=0->1, Y"), (0.2, 0.3, "A=1->0, Y")])
def test_largest_kick(first, second, where):
    path = {0: [(-first * VDD, VDD)], 1: [(-second * VDD, VDD)]}
    result = judged(ideal(PLAN, STEADY.value, path=path), pairs=(STEADY,))
    assert result.failures == []
    assert result.worst_kick == pytest.approx(0.3)
    assert result.worst_kick_at == where


@pytest.mark.parametrize("worse, where", [(0, "sample 0 (seed 4) A=0->1"), (1, "sample 1 (seed 5) A=0->1")])
def test_worst_mismatch_sample(worse, where):
    sampled = [ideal(PLAN, RAILS.value, meet={0: (0.3 + 0.1 * (sample == worse)) * VDD}) for sample in range(2)]
    result = judged(*sampled, seed=4)
    assert result.worst_overlap == pytest.approx(0.4)
    assert result.worst_overlap_at == where
    assert result.samples == 2


def test_mismatch_that_is_off_fails():
    with pytest.raises(completion.CompletionError, match="mismatch is off"):
        judged(ideal(PLAN, RAILS.value), ideal(PLAN, RAILS.value))


@pytest.mark.parametrize("checked, driver, where", [(0.3, 0.2, "A=0->1"), (0.2, 0.3, "driver A=0->1")])
def test_worse_of_the_driver_and_the_checked_cell(checked, driver, where):
    wave = ideal(PLAN, RAILS.value, meet={0: checked * VDD})
    other = ideal(PLAN, RAILS.value, meet={0: driver * VDD})
    wave |= {"stage_1": other["out"], "stage_1_n": other["out_n"]}
    pairs = (RAILS, completion.Rails("driver ", ("stage_1", "stage_1_n"), ("Y", "Y_N"), RAILS.value))
    result = judged(wave, pairs=pairs)
    assert result.worst_overlap == pytest.approx(0.3)
    assert result.worst_overlap_at == where


@pytest.mark.parametrize("first, second, worst, vector", [(0.2, 0.3, 0.3, "AB=10"), (0.3, 0.2, 0.3, "AB=01")])
def test_worst_contention_vector(first, second, worst, vector):
    cell = cell_table.get(AND2)
    points = [completion.Stack("Y", (0, 1), 1.0), completion.Stack("Y", (1, 0), 1.0)]
    (level,) = completion.worst_levels(cell, points, [first, second])
    assert level.share == pytest.approx(worst)
    assert level.vector == vector and level.state == tuple(int(bit) for bit in vector[3:])


@pytest.mark.parametrize("share, passed", [(0.4, False), (0.3999, True)])
def test_contention_at_the_limit_fails(share, passed):
    (level,) = completion.worst_levels(cell_table.get(AND2), [completion.Stack("Y_N", (1, 1), 1.6)], [share * 1.6])
    assert level.passed is passed


# cells and schedules

def test_built_cells_by_default_and_others_when_named():
    names, left_out = completion.default_cells()
    assert AND2 in names and XOR2 in names
    assert all(cell_table.get(name).built for name in names)
    assert left_out == ["prism_sadfe_1", "prism_sa_1"] and not set(left_out) & set(names)
    assert completion.checked_cell(S2D).inputs == ("A",)
    assert completion.checked_cell("prism_dr_maj3_1")
    for name in ("prism_sa_1", "prism_d2s_2", "prism_eqinv_1", "nokit_cell"):
        with pytest.raises(completion.CompletionError):
            completion.checked_cell(name)


def test_deepest_stacks_are_reached_from_every_vector_with_the_rail_high():
    plan = completion.deepest_changes(cell_table.get(AND2), {"Y": (0, 1), "Y_N": (1, 1)}, 1.6)
    changes = set(zip(plan.states, plan.states[1:]))
    assert {((1, 1), (0, 1)), ((0, 0), (1, 1)), ((0, 1), (1, 1)), ((1, 0), (1, 1))} <= changes
    assert all(before != after for before, after in changes)


def test_single_rail_input_and_its_driver(config):
    cell = completion.checked_cell(S2D)
    plan = completion.every_change(cell, VDD)
    inputs, _ = completion.stated_levels(config, cell, VDD)
    text = completion.heavy_deck(cell, "s2d.spice", plan, spice.TT, inputs)
    assert "xdriver a 0 0 vpwr vpwr stage_1 stage_1_n prism_s2d_2" in text
    assert "xchecked stage_1 0 0 vpwr vpwr out out_n prism_s2d_2" in text
    assert "c_stage_1_n stage_1_n 0 20f" in text and "c_out_n out_n 0 4f" in text
    text = completion.transitions_deck(cell, "s2d.spice", plan, spice.TT, inputs, 0.0)
    assert "c_out out 0 10f" in text and "v_a_n" not in text


# hand check: an ideal and2 whose output rails are its input ramps, through the bench's deck and reader.
# Paired rails cross halfway between the stated levels, (1.8 + 0.25) / 2 = 1.025 V or 0.569 VDD. With
# the spacer the falling rails reach 0.25 V before the rising ones leave it, so the lower rail is never
# above 0.25 V, 0.139 VDD. Where A and B swap, Y = min(A, B) keeps its value: paired it follows the
# rising rail up to that crossing, 0.569 VDD; with the spacer Y_N = max(A_N, B_N) drops to 0.25 V,
# 1 - 0.139 = 0.861 VDD. The ramps never turn back and never leave the stated levels.
@pytest.mark.parametrize("form, level, glitch", [("paired", 1.025 / 1.8, 1.025 / 1.8),
                                                 ("spacer", 0.25 / 1.8, 1 - 0.25 / 1.8)])
def test_overlap_by_hand(tmp_path, config, form, level, glitch):
    result = completion.transitions(AND2, CASES / "ideal_and2.spice", tmp_path, spice.TT, form, config)
    assert result.worst_overlap == pytest.approx(level, abs=1e-4)
    assert result.worst_glitch == pytest.approx(glitch, abs=1e-4)
    assert result.worst_turn_back == pytest.approx(0.0, abs=1e-6)
    assert result.worst_kick == pytest.approx(0.0, abs=1e-6)
    assert result.highest_low_v == pytest.approx(0.25, abs=1e-6)
    assert result.lowest_high_v == pytest.approx(VDD, abs=1e-6)
    assert result.changes == 12


# second simulation: the and2 schematic's Y_N network is a two-deep stack against the rule's pull-up
def test_contention_level_against_the_sizing_rule_bench(tmp_path):
    found = completion.contention_levels(AND2, cdl(AND2), tmp_path / "cell", spice.SKEWED)
    rule = contention.levels([contention.Point("fs", vdd, 100.0, cell_table.PULLUP, cell_table.STACK[2], 2,
                                               cell_table.PULLUP_SERIES)
                              for vdd in completion.SUPPLIES], tmp_path / "rule")
    for vdd, volts in zip(completion.SUPPLIES, rule):
        (level,) = [level for level in found if level.rail == "Y_N" and level.vdd == vdd]
        assert level.vector == "AB=11"
        assert level.share == pytest.approx(volts / vdd, abs=1e-3)


# planted faults

def test_both_rails_high_on_one_transition_fails(tmp_path, config):
    clean = completion.transitions(AND2, cdl(AND2), tmp_path / "clean", spice.TT, "paired", config)
    assert clean.failures == []
    netlist = patched(tmp_path, FAULTS / "both_rails_high.patch")
    planted = completion.transitions(AND2, netlist, tmp_path / "planted", spice.TT, "paired", config)
    assert [failure.partition(":")[0] for failure in planted.failures] == ["AB=10->11"]
    assert planted.worst_overlap > 0.5 and planted.worst_overlap_at == "AB=10->11"


def test_output_that_flips_and_back_below_half_vdd_fails(tmp_path, config):
    netlist = patched(tmp_path, FAULTS / "and2_flip_and_back.patch")
    folder = tmp_path / "planted"
    planted = completion.transitions(AND2, netlist, folder, spice.TT, "paired", config)
    assert [failure.partition(":")[0] for failure in planted.failures] == ["AB=00->10", "AB=01->10"]
    assert all("Y_N keeps its value but moved" in failure for failure in planted.failures)
    assert planted.worst_overlap < 0.5 and planted.highest_low_v < 0.01

    # Y over Y_N during those changes, so the rails crossed, and below VDD/2
    plan = completion.every_change(cell_table.get(AND2), VDD)
    wave = waves.read(folder / "sample_0.txt", plan.stop_s, ("out", "out_n"))
    for index, begin, end, _ in plan.windows():
        if plan.label(index) in ("AB=00->10", "AB=01->10"):
            points = waves.window(wave["time"], wave["out"], wave["out_n"], begin, end)
            assert max(rail - rail_n for _, rail, rail_n in points) > 0.2
            assert waves.overlap(points) < VDD / 2


@pytest.mark.parametrize("resistor, passed, low, high", [("22k", False, 0.25, 0.26), ("22.5k", True, 0.24, 0.25)])
def test_settled_low_rail_just_past_the_stated_level_fails(tmp_path, config, resistor, passed, low, high):
    netlist = patched(tmp_path, FAULTS / "low_rail_leak.patch")
    netlist.write_text(netlist.read_text().replace("RLEAK VPWR Y_N 22k", f"RLEAK VPWR Y_N {resistor}"))
    result = completion.transitions(AND2, netlist, tmp_path / "run", spice.TT, "paired", config)
    assert low < result.highest_low_v < high
    assert result.highest_low_at.endswith("Y_N")
    assert (not result.failures) is passed
    assert all("settled low rail Y_N" in failure for failure in result.failures)


@pytest.mark.parametrize("width, passed", [("0.585", False), ("0.58", True)])
def test_pullup_just_too_strong_fails(tmp_path, width, passed):
    netlist = patched(tmp_path, FAULTS / "and2_pullup_too_strong.patch")
    netlist.write_text(netlist.read_text().replace("w=0.585", f"w={width}"))
    found = completion.contention_levels(AND2, netlist, tmp_path / "run", spice.SKEWED)
    worst = max(found, key=lambda level: level.share)
    assert (worst.rail, worst.vdd, worst.vector) == ("Y_N", 1.0, "AB=11")
    assert worst.passed is passed
    assert all(level.passed for level in found if level is not worst)
    # both sit within 0.02 VDD of the limit, so a re-size that moves them away fails here
    assert (0.40 <= worst.share < 0.42) if not passed else (0.38 < worst.share < 0.40)


# missing or garbled input

def test_missing_netlist_fails(tmp_path, config):
    with pytest.raises(completion.CompletionError, match="no netlist"):
        completion.transitions(AND2, tmp_path / "absent.spice", tmp_path, spice.TT, "paired", config, SILENT)


@pytest.mark.parametrize("netlist, message", [
    (cdl(XOR2), "has no subcircuit prism_dr_and2_1"),
    (ROOT / "tests" / "cases" / "levels" / "and2_ports_swapped.spice", "the cell table A A_N"),
])
def test_wrong_port_list_fails(tmp_path, config, netlist, message):
    with pytest.raises(completion.CompletionError, match=message):
        completion.transitions(AND2, netlist, tmp_path, spice.TT, "paired", config, SILENT)


def prepared_outputs(tmp_path, printed=ANALYSIS, rows=None):
    """A folder for the fake ngspice: what it prints, and the waveforms of and2's every change at tt."""
    cell = cell_table.get(AND2)
    plan = completion.every_change(cell, VDD)
    wave = ideal(plan, completion.function_of(cell))
    folder = tmp_path / "outputs" / AND2
    folder.mkdir(parents=True)
    lines = ["time v(out) v(out_n)"] + [f"{time:.9e} {out:.9e} {out_n:.9e}"
                                       for time, out, out_n in zip(wave["time"], wave["out"], wave["out_n"])]
    if rows is not None:
        lines = rows(lines)
    if lines:
        (folder / "sample_0.txt").write_text("\n".join(lines) + "\n")
    if printed:
        (folder / "printed.txt").write_text(printed)
    return (sys.executable, str(FAKE), str(tmp_path / "outputs"))


def test_fake_outputs_pass(tmp_path, config):
    result = completion.transitions(AND2, cdl(AND2), tmp_path / "run", spice.TT, "paired", config,
                                    prepared_outputs(tmp_path))
    assert result.failures == [] and result.changes == 12


@pytest.mark.parametrize("printed, rows, message", [
    ("", None, "printed no analysis"),
    (ANALYSIS, lambda lines: [], "wrote no sample_0.txt"),
    (ANALYSIS + "Error: unknown subckt: xcell prism_dr_and2_1\n", None, "unknown subckt"),
    (ANALYSIS.replace("25.0", "27.0"), None, "not 25 C"),
    (ANALYSIS, lambda lines: lines[:5] + [lines[5] + "x"] + lines[6:], "is not 3 numbers"),
    (ANALYSIS, lambda lines: ["time v(y) v(y_n)"] + lines[1:], "does not begin with the columns"),
    (ANALYSIS, lambda lines: lines[:-1], "does not cover"),
])
def test_garbled_run_fails(tmp_path, config, printed, rows, message):
    ngspice = prepared_outputs(tmp_path, printed, rows)
    with pytest.raises(completion.CompletionError, match=message):
        completion.transitions(AND2, cdl(AND2), tmp_path / "run", spice.TT, "paired", config, ngspice)


def test_run_that_prints_nothing_fails(tmp_path, config):
    with pytest.raises(completion.CompletionError, match="printed no analysis"):
        completion.transitions(AND2, cdl(AND2), tmp_path, spice.TT, "paired", config, SILENT)


@pytest.mark.parametrize("text, message", [
    ("", "printed no figure"),
    ("level_0 = 1.0e-01\n", "printed no level_1"),
    ("".join(f"level_{index} = 1.0e-01\n" for index in range(7)) + "level_7 = nan\n", "no number"),
    ("".join(f"level_{index} = 2.0e+00\n" for index in range(8)), "outside the supply range"),
])
def test_garbled_contention_levels_fail(tmp_path, text, message):
    (tmp_path / "outputs").mkdir()
    (tmp_path / "outputs" / "levels.txt").write_text(ANALYSIS.replace("25.0", "100.0") + text)
    with pytest.raises(completion.CompletionError, match=message):
        completion.contention_levels(AND2, cdl(AND2), tmp_path / "run", spice.SKEWED,
                                     (sys.executable, str(FAKE), str(tmp_path / "outputs")))


def test_missing_ngspice_fails(tmp_path, config):
    with pytest.raises(completion.CompletionError, match="no nokit-ngspice on the PATH"):
        completion.transitions(AND2, cdl(AND2), tmp_path, spice.TT, "paired", config, ("nokit-ngspice",))


def test_missing_kit_fails(tmp_path, config, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(completion.CompletionError, match="no kit models"):
        completion.transitions(AND2, cdl(AND2), tmp_path, spice.TT, "paired", config, SILENT)


# the whole check

def extracted(tmp_path, *names, source=None):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in names:
        shutil.copy(source or cdl(name), folder / f"{name}.spice")
    return folder


def run_main(tmp_path, folder, *cells, ngspice=("ngspice",)):
    arguments = [*cells, "--out", str(tmp_path / "out"), "--extracted", str(folder), "--jobs", "2", "--samples", "3",
                 "--seed", "5"]
    status = completion.main(arguments, ngspice)
    return status, json.loads((tmp_path / "out" / "report.json").read_text())


def test_single_rail_converter_passes(tmp_path, capsys):
    folder = extracted(tmp_path, S2D, source=CASES / "prism_s2d_2.cdl")
    status, report = run_main(tmp_path, folder, S2D, "--report", str(tmp_path / "completion.rst"))
    printed = capsys.readouterr().out
    assert status == 0 and report["passed"] and report["errors"] == []
    assert list(report)[:3] == ["generator", "commit", "seconds"]
    assert report["cells"] == [S2D] and report["left_out"] == [] and "clocked" not in printed
    kinds = sorted((run["corner"], run["kind"]) for run in report["runs"])
    assert len(kinds) == 11
    assert ("fs_mm_100C_1v60", "mismatch") in kinds and ("fs_mm_100C_1v00", "mismatch") in kinds
    mismatch = [run for run in report["runs"] if run["kind"] == "mismatch"]
    assert {(run["vdd"], run["hold_ns"], run["samples"], run["first_seed"], run["last_seed"]) for run in mismatch} == {
        (1.6, 10.0, 3, 5, 7), (1.0, 20.0, 3, 5, 7)}
    assert len(report["levels"]) == 12
    assert "completion: PASS" in printed

    text = (tmp_path / "completion.rst").read_text()
    assert text.startswith(".. Generated by prism.checks.completion with 'python -m prism.checks.completion ")
    assert "Supplies: 1.8 V (held 10 ns), 1.6 V (held 10 ns), 1.0 V (held 20 ns)." in text
    assert "Mismatch samples: 3 (seeds 5 to 7)." in text and "at most 10 ps" in text


def test_check_without_a_netlist_fails(tmp_path, capsys):
    status, report = run_main(tmp_path, extracted(tmp_path), AND2, ngspice=SILENT)
    assert status == 1 and report["passed"] is False
    assert report["errors"] and all("no netlist" in error or "did not come out" in error
                                    for error in report["errors"])
    assert "completion: FAIL" in capsys.readouterr().out


def test_check_with_a_silent_ngspice_fails(tmp_path, capsys):
    status, report = run_main(tmp_path, extracted(tmp_path, AND2), AND2, ngspice=SILENT)
    assert status == 1 and report["passed"] is False and report["runs"] == []
    assert any("printed no analysis" in error for error in report["errors"])
    assert "completion: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["prism_d2s_2", "prism_sa_1"])
def test_cell_without_an_output_pair_or_with_a_clock_fails(tmp_path, capsys, name):
    assert completion.main([name, "--out", str(tmp_path / "out")], SILENT) == 1
    assert "not a clock-free cell with one output pair" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.json").exists()


def test_sweep_writes_its_report(tmp_path):
    folder = extracted(tmp_path, S2D, source=CASES / "prism_s2d_2.cdl")
    status, report = run_main(tmp_path, folder, S2D, "--sweep", "--report", str(tmp_path / "sweep.rst"))
    assert status == 0
    assert sorted((run["kind"], run["vdd"], run["changes"], run["samples"]) for run in report["runs"]) == [
        ("sweep", 1.0, 2, 3), ("sweep", 1.6, 2, 3)]
    assert report["levels"] == []
    text = (tmp_path / "sweep.rst").read_text()
    first = text.split("\n")[0]
    assert first.startswith(".. Generated by prism.checks.completion with 'python -m prism.checks.completion ")
    assert f"--sweep --report {tmp_path / 'sweep.rst'}" in first and " at commit " in first
    assert "Supplies: 1.6 V (held 10 ns), 1.0 V (held 20 ns). Mismatch samples: 3 (seeds 5 to 7)." in text


def report_run(cell, overlap, slowest_s):
    figures = completion.Figures(2, 3, overlap, "A=0->1", 0.01, "A=0->1, Y", 0.0, "A=0->1, Y", 0.05, "A=1->0, Y",
                                 slowest_s, "A=1->0", 0.0, "A=0->1, Y_N", 1.6, "A=0->1, Y", [])
    return {"cell": cell, "corner": "fs_mm_100C_1v60", "vdd": 1.6, "temp": 100.0, "kind": "sweep", "vectors": 2,
            "first_seed": 1, "last_seed": 3, "hold_ns": 10.0, "max_step_ps": 10.0} | dataclasses.asdict(figures)


@pytest.mark.parametrize("first, second, worst_cell", [
    ((0.12, 2e-9), (0.10, 3e-9), ("one", "two")), ((0.10, 3e-9), (0.12, 2e-9), ("two", "one"))])
def test_report_names_the_worst_run_in_either_order(first, second, worst_cell):
    runs = [report_run("one", *first), report_run("two", *second)]
    text = completion.rst({"runs": runs, "levels": [], "errors": [], "passed": True}, "make it", "abc1234", 1.0, 2,
                          True)
    assert f"- overlap: 0.120 VDD, {worst_cell[0]} sweep at fs_mm_100C_1v60, A=0->1" in text
    assert f"- slowest change: 3.00 ns, {worst_cell[1]} sweep at fs_mm_100C_1v60, A=1->0" in text
    assert "Supplies: 1.6 V (held 10 ns). Mismatch samples: 3 (seeds 1 to 3)." in text


@pytest.mark.parametrize("left_out, sentence", [
    ([], None),
    (["prism_sa_1"], "prism_sa_1 is clocked and left out, because the check steps through input vectors and drives "
                     "no clock."),
    (["prism_sadfe_1", "prism_sa_1"], "prism_sadfe_1 and prism_sa_1 are clocked and left out, because"),
])
def test_report_states_the_clocked_cells_left_out(left_out, sentence):
    runs = [report_run("one", 0.1, 2e-9)]
    text = completion.rst({"runs": runs, "levels": [], "errors": [], "passed": True}, "make it", "abc1234", 1.0, 2,
                          False, left_out)
    if sentence:
        assert sentence in text
    else:
        assert "clocked" not in text


def test_report_of_runs_that_never_settled():
    runs = [report_run("one", 0.1, math.nan)]
    text = completion.rst({"runs": runs, "levels": [], "errors": [], "passed": False}, "make it", "abc1234", 1.0, 2,
                          True)
    assert "- slowest change: none reached its stated levels" in text and "not every one passed" in text


@pytest.mark.parametrize("samples", ["1", "0"])
def test_too_few_samples_fail(tmp_path, samples):
    with pytest.raises(SystemExit):
        completion.main([S2D, "--out", str(tmp_path / "out"), "--samples", samples], SILENT)
