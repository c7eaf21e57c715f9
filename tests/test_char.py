import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from prism import cells as cell_table
from prism import spice
from prism.char import arcs, build, deck as decks, liberty, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
IDEAL = CASES / "ideal_and2.spice"
AND2 = cell_table.get("prism_dr_and2_1")
XOR2 = cell_table.get("prism_dr_xor2_1")
MAJ3 = cell_table.get("prism_dr_maj3_1")
S2D = cell_table.get("prism_s2d_2")
SILENT = (sys.executable, "-c", "pass")
TINY = ((0.05,), (5.0, 50.0))


def levels(cell=AND2, vdd=1.8):
    return decks.levels(build.read_config(), cell, vdd)


def characterise(tmp_path, netlist=IDEAL, ngspice=("ngspice",), grid=TINY, cell=AND2):
    return measure.characterise(cell, spice.TT, netlist, tmp_path / "run", levels(cell), ngspice, grid)


# events and arcs

def test_and2_has_two_events_per_rail():
    events = arcs.events(AND2)
    assert len(events) == 8
    assert {(event.related, event.direction) for event in events} == {
        (rail, direction) for rail in AND2.inputs for direction in (arcs.RISE, arcs.FALL)}


def test_a_rising_rail_leaves_the_spacer_and_a_falling_one_the_overlap():
    for event in arcs.events(XOR2):
        between = event.levels("between")
        both = between[event.pair[0]], between[event.pair[1]]
        assert both == ((0, 0) if event.direction == arcs.RISE else (1, 1))
        assert len(event.edges) == (2 if event.direction == arcs.RISE else 1)


def test_rails_of_the_other_network_give_rise_only_positive_arcs():
    found = {(group.related, group.output): group for group in arcs.groups(AND2)}
    assert found[("A", "Y")].sense == arcs.POSITIVE and found[("A", "Y")].timing_type == "combinational_rise"
    assert found[("A_N", "Y")].sense == arcs.NEGATIVE and found[("A_N", "Y")].timing_type == "combinational"
    assert found[("A", "Y")].when == "B&!B_N"


def test_xor2_has_both_senses_from_every_rail_with_their_side_states():
    groups = arcs.groups(XOR2)
    assert len(groups) == 16
    whens = {(group.related, group.output, group.sense): group.when for group in groups}
    assert whens[("A", "Y", arcs.POSITIVE)] == "!B&B_N"
    assert whens[("A", "Y", arcs.NEGATIVE)] == "B&!B_N"


def test_maj3_has_eight_events_per_pair_with_one_side_state_each():
    events = arcs.events(MAJ3)
    assert len(events) == 24
    for event in events:
        assert sorted(value for _, value in event.side) == [0, 1]
    whens = [group.when for group in arcs.groups(MAJ3)
             if (group.related, group.output, group.sense) == ("A", "Y", arcs.POSITIVE)]
    assert whens == ["!B&B_N&C&!C_N", "B&!B_N&!C&C_N"]


def test_each_side_state_has_a_group_of_its_own():
    for cell in (AND2, XOR2, MAJ3, S2D):
        groups = arcs.groups(cell)
        assert all(len(group.sides) == 1 for group in groups)
        keys = [(group.related, group.output, group.sense, group.sides) for group in groups]
        assert len(keys) == len(set(keys))
        for group in groups:
            for edge in group.edges:
                assert len(arcs.group_events(cell, group, edge)) == 1


def test_a_when_of_several_side_states_joins_their_terms():
    group = arcs.Group("A", "Y", arcs.POSITIVE, (arcs.RISE,), ((("B", 0), ("C", 1)), (("B", 1), ("C", 0))),
                       tuple(cell_table.input_pairs(MAJ3)))
    assert group.when == "(!B&B_N&C&!C_N)|(B&!B_N&!C&C_N)"


def test_a_single_rail_input_triggers_both_output_edges_on_either_edge():
    events = arcs.events(S2D)
    assert [(event.related, event.direction) for event in events] == [("A", arcs.RISE), ("A", arcs.FALL)]
    for event in events:
        assert event.other is None and event.side == ()
        assert event.levels("between") == event.levels("start") == {"A": event.old}
        assert sorted(edge for _, edge in event.edges) == [arcs.FALL, arcs.RISE]
    found = {(group.related, group.output): group for group in arcs.groups(S2D)}
    assert found[("A", "Y")].sense == arcs.POSITIVE and found[("A", "Y")].timing_type == "combinational"
    assert found[("A", "Y_N")].sense == arcs.NEGATIVE and found[("A", "Y_N")].when == ""


def test_a_cell_without_a_dual_rail_output_has_no_events():
    for name in ("prism_d2s_2", "prism_sa_1", "prism_eqinv_1"):
        with pytest.raises(cell_table.CellError):
            arcs.events(cell_table.get(name))


# worst of the side states

def test_slowest_takes_the_larger_in_both_orders():
    assert measure.slowest({"first": 1.0, "second": 2.0}) == (2.0, "second")
    assert measure.slowest({"first": 2.0, "second": 1.0}) == (2.0, "first")


def test_slowest_needs_an_event():
    with pytest.raises(measure.CharError):
        measure.slowest({})


def fake_figures(cell, values):
    """Figures of every event at one point, delay and slew from values {event name: s}."""
    points = []
    for index, event in enumerate(arcs.events(cell)):
        point = decks.Point(index, event, 0.05, 5.0, 1e-10, 1e-10, 1e-9, 3e-9)
        delay = values.get(event.name, 1e-12)
        outputs = {output: delay for output, _ in event.edges}
        points.append(measure.PointFigures(point, outputs, dict(outputs), 1e-15, 1e-15))
    return measure.CellFigures(cell, spice.TT, None, (0.05,), (5.0,), points, [])


@pytest.mark.parametrize("first, second", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_a_delay_takes_the_slowest_side_state_in_both_orders(first, second):
    # a group of two side states, as the characteriser no longer makes but the table step still takes
    group = arcs.Group("A", "Y", arcs.POSITIVE, (arcs.RISE,), ((("B", 0), ("C", 1)), (("B", 1), ("C", 0))),
                       tuple(cell_table.input_pairs(MAJ3)))
    names = [event.name for event in arcs.group_events(MAJ3, group, arcs.RISE)]
    assert len(names) == 2
    delay, slew = measure.timing_tables(fake_figures(MAJ3, dict(zip(names, (first, second)))), group, arcs.RISE)
    assert delay == [[300e-12]] and slew == [[300e-12]]


def test_a_table_with_a_point_missing_fails():
    figures = fake_figures(AND2, {})
    figures.points = figures.points[1:]
    group = next(group for group in arcs.groups(AND2) if (group.related, group.output) == ("A", "Y"))
    with pytest.raises(measure.CharError, match="0 of 1 events"):
        measure.timing_tables(figures, group, arcs.RISE)


# deck

def test_the_deck_loads_the_models_once_and_steps_every_point(tmp_path):
    text, points, vectors = decks.deck(AND2, IDEAL, spice.TT, levels(), TINY)
    includes = [line for line in text.split("\n") if line.startswith(".include")]
    assert len(includes) == len(set(includes))
    assert sum("models_fet.spice" in line for line in includes) == 1
    assert not any(line.lower().startswith(".lib") for line in text.split("\n"))
    assert text.count(".control") == 1
    assert len(re.findall(r"^tran ", text, re.MULTILINE)) == len(points) == 8 * 2
    assert len(re.findall(r"^op$", text, re.MULTILINE)) == len(vectors) == 4


def test_an_input_ramp_has_the_slope_of_a_slew_over_60_percent_of_vdd():
    point = next(point for point in decks.points(AND2, (0.05,), (5.0,)) if point.event.name == "A_rise_B1")
    times, volts = zip(*decks.waveform(point, "A", levels()))
    slope = (volts[2] - volts[1]) / (times[2] - times[1])
    assert slope == pytest.approx(0.6 * 1.8 / 50e-12)
    assert volts[1] == 0.25 and volts[2] == 1.8


def test_levels_read_vdd_and_an_offset():
    assert decks.read_level("vdd", 1.6, "A") == 1.6
    assert decks.read_level("vdd - 0.05", 1.6, "A") == pytest.approx(1.55)
    assert decks.read_level(0.25, 1.6, "A") == 0.25


@pytest.mark.parametrize("text", ["vss", "vdd + 0.1", "vdd - x", True])
def test_a_garbled_level_fails(text):
    with pytest.raises(decks.DeckError):
        decks.read_level(text, 1.8, "A")


def test_a_pin_without_levels_fails():
    config = build.read_config()
    del config["library"]["levels"]["B_N"]
    with pytest.raises(decks.DeckError, match="B_N"):
        decks.levels(config, AND2, 1.8)


# corners

def test_the_corners_are_the_specification_s():
    assert [(corner.name, corner.section, corner.vdd, corner.temp) for corner in build.corners(build.read_config())] == [
        ("tt_025C_1v80", "tt", 1.8, 25.0), ("ss_100C_1v60", "ss", 1.6, 100.0)]


def test_a_corner_defined_twice_fails():
    config = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}] * 2}
    with pytest.raises(build.BuildError, match="twice"):
        build.corners(config)


def test_no_corner_fails():
    with pytest.raises(build.BuildError, match="no corners"):
        build.corners({"corner": [{"name": "tt", "lib": ["x.lib"]}]})


def test_the_model_section_of_a_kit_that_is_not_here_fails():
    with pytest.raises(spice.SpiceError, match="no section nokit"):
        spice.section("nokit")


def test_a_model_section_is_plain_includes_that_exist():
    text = spice.section("ss")
    includes = [line.split('"')[1] for line in text.split("\n") if line.startswith(".include")]
    assert includes and all(Path(path).is_file() for path in includes)
    assert "parameters_fet_ss.spice" in text


# runs that must fail

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.CharError, match="no netlist"):
        characterise(tmp_path, netlist=tmp_path / "missing.spice")


def test_a_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(measure.CharError, match="no subcircuit prism_dr_and2_1"):
        characterise(tmp_path, netlist=CASES / "no_cell.spice")


def test_an_ngspice_run_that_prints_nothing_fails(tmp_path):
    with pytest.raises(measure.CharError, match="printed no"):
        characterise(tmp_path, ngspice=SILENT)


def test_a_measurement_that_did_not_come_out_fails(tmp_path):
    edit = (sys.executable, str(CASES / "edit_ngspice.py"), "p0_delay_y=1E+99")
    with pytest.raises(measure.CharError, match="p0_delay_y did not come out"):
        characterise(tmp_path, ngspice=edit)


# A rail must end within 5 % of VDD (90 mV) of its rail, and be flat within 1 % (18 mV) before the
# related rail moves; the ideal cell's Y ends at 1.8 V in p1 and is at 0 V before p0.
@pytest.mark.parametrize("end, fails", [(0.9, True), (1.70, True), (1.72, False)])
def test_an_output_that_ends_short_of_its_rail_fails(tmp_path, end, fails):
    edit = (sys.executable, str(CASES / "edit_ngspice.py"), f"p1_end_y={end}")
    if fails:
        with pytest.raises(measure.CharError, match=f"Y ends at {end:.3f} V"):
            characterise(tmp_path, ngspice=edit)
    else:
        characterise(tmp_path, ngspice=edit)


@pytest.mark.parametrize("held, fails", [(0.3, True), (0.02, True), (0.016, False)])
def test_an_output_still_moving_when_the_related_rail_switches_fails(tmp_path, held, fails):
    edit = (sys.executable, str(CASES / "edit_ngspice.py"), f"p0_held_y={held}")
    if fails:
        with pytest.raises(measure.CharError, match="still moves"):
            characterise(tmp_path, ngspice=edit)
    else:
        characterise(tmp_path, ngspice=edit)


# hand checks

def test_a_bare_capacitor_takes_c_vdd_squared_from_the_supply(tmp_path):
    """The ideal cell charges each rising rail through a conductance, so its internal energy is zero and
    the supply gives C VDD^2; each event triggers one rise."""
    figures = characterise(tmp_path)
    for item in figures.points:
        load = item.point.load_ff * 1e-15
        assert abs(item.energy) < 0.03 * load * 1.8 ** 2, item.point.event.name
        supplied = item.energy + load * 1.8 * 1.8
        assert supplied == pytest.approx(load * 1.8 ** 2, rel=0.03)


def test_a_delay_of_the_ideal_cell_against_its_rc(tmp_path):
    """An ideal rail moves as an RC of 1 kohm and the load once its input passes VDD/2, where the delay
    starts too, so it crosses VDD/2 after ln 2 R C: 3.5 ps at 5 fF and 34.7 ps at 50 fF."""
    figures = characterise(tmp_path)
    checked = 0
    for item in figures.points:
        if item.point.event.direction == arcs.RISE:
            for output in item.delays:
                assert item.delays[output] == pytest.approx(math.log(2) * 1e3 * item.point.load_ff * 1e-15, abs=2e-12)
                checked += 1
    assert checked == 16


def test_parts_of_a_cell_join_into_the_whole(tmp_path):
    whole = characterise(tmp_path / "whole")
    parts = [measure.characterise(AND2, spice.TT, IDEAL, tmp_path / f"part{index}", levels(), grid=TINY,
                                  parts=(index, 3)) for index in (2, 0, 1)]
    joined = measure.joined(parts)
    assert joined.leakage == parts[0].leakage
    found = {(item.point.event.name, item.point.load_ff): item.delays for item in joined.points}
    assert len(found) == len(whole.points)
    for item in whole.points:
        for output, delay in item.delays.items():
            assert found[(item.point.event.name, item.point.load_ff)][output] == pytest.approx(delay, rel=1e-6)


def test_parts_that_miss_or_repeat_an_event_fail(tmp_path):
    first = measure.characterise(AND2, spice.TT, IDEAL, tmp_path / "part0", levels(), grid=TINY, parts=(0, 2))
    with pytest.raises(measure.CharError, match="every event once"):
        measure.joined([first])
    with pytest.raises(measure.CharError, match="every event once"):
        measure.joined([first, first])
    with pytest.raises(measure.CharError, match="no part 2 of 2"):
        measure.part(AND2, 2, 2)


def test_a_cell_is_split_only_past_the_points_of_one_process():
    assert build.part_count(AND2) == 1
    assert build.part_count(AND2, points_per_process=len(arcs.events(AND2)) * 49) == 1
    assert build.part_count(AND2, points_per_process=len(arcs.events(AND2)) * 49 - 1) == 2


def test_a_delay_agrees_with_a_finer_time_step(tmp_path, monkeypatch):
    cdl = ROOT / "cells" / AND2.name / f"{AND2.name}.cdl"
    grid = ((0.05,), (5.0,))
    coarse = measure.characterise(AND2, spice.TT, cdl, tmp_path / "coarse", levels(), grid=grid)
    monkeypatch.setattr(decks, "STEPS_PER_RAMP", 80)
    monkeypatch.setattr(decks, "STEP_FLOOR_S", 0.1e-12)
    monkeypatch.setattr(decks, "STEP_CEILING_S", 1e-12)
    fine = measure.characterise(AND2, spice.TT, cdl, tmp_path / "fine", levels(), grid=grid)
    steps = [float(re.search(r"^tran (\S+)", (tmp_path / run / "run.sp").read_text(), re.MULTILINE)[1])
             for run in ("coarse", "fine")]
    assert steps[1] < steps[0] / 4
    for first, second in zip(coarse.points, fine.points):
        for output in first.delays:
            assert first.delays[output] == pytest.approx(second.delays[output], rel=0.02)
            assert first.slews[output] == pytest.approx(second.slews[output], rel=0.03)


# Liberty

def ideal_library(tmp_path):
    figures = characterise(tmp_path)
    return liberty.write(build.library(spice.TT, [figures], {AND2.name: 10.0096}))


def opensta(tmp_path, lib):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs read\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_opensta_reads_a_written_library_with_no_warning(tmp_path):
    lib = tmp_path / "ideal.lib"
    lib.write_text(ideal_library(tmp_path))
    code, text = opensta(tmp_path, lib)
    assert code == 0 and "read" in text
    assert not re.search(r"warning|error", text, re.IGNORECASE), text


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_opensta_reads_the_committed_library_with_no_warning(tmp_path, corner):
    lib = ROOT / "lib" / f"prism_rails__{corner}.lib"
    assert lib.is_file()
    code, text = opensta(tmp_path, lib)
    assert code == 0 and "read" in text
    assert not re.search(r"warning|error", text, re.IGNORECASE), text


def test_the_written_library_names_its_generator_first(tmp_path):
    assert ideal_library(tmp_path).startswith("/* Generated by prism/char/build.py")


def test_a_timing_group_without_the_tables_of_its_type_fails():
    table = liberty.Table((0.05,), (0.005,), ((0.1,),))
    with pytest.raises(liberty.LibertyError, match="do not fit"):
        liberty.Timing("A", "positive_unate", "combinational", cell_rise=table, rise_transition=table)


def test_a_table_of_the_wrong_shape_fails():
    with pytest.raises(liberty.LibertyError, match="rows"):
        liberty.Table((0.05, 0.1), (0.005,), ((0.1,),))


def test_a_lef_without_a_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO prism_dr_and2_1\nEND prism_dr_and2_1\n")
    with pytest.raises(build.BuildError, match="no SIZE"):
        build.area(lef)


# clocked cells

def test_clocked_cells_are_left_out_by_default():
    names, left_out = build.cell_names()
    assert names == [cell.name for cell in cell_table.built() if not cell.clock]
    assert {AND2.name, XOR2.name, MAJ3.name, S2D.name} <= set(names)
    assert left_out == ["prism_sadfe_1", "prism_sa_1"]
    assert all(cell_table.get(name).clock == "CLK" for name in left_out)


def test_the_committed_libraries_hold_the_cells_without_a_clock():
    names, _ = build.cell_names()
    for path in sorted((ROOT / "lib").glob("*.lib")):
        assert re.findall(r'^\s*cell \("(\w+)"\)', path.read_text(), re.M) == names, path.name


@pytest.mark.parametrize("names, message", [
    (["prism_sa_1"], "prism_sa_1 is clocked, and the characteriser measures no clock to Q"),
    (["prism_dr_and2_1", "prism_sadfe_1", "prism_sa_1"], "prism_sadfe_1 prism_sa_1 are clocked, and"),
])
def test_a_clocked_cell_named_fails(names, message, capsys):
    with pytest.raises(build.BuildError, match=message):
        build.cell_names(names)
    assert build.main(names) == 1
    assert message in capsys.readouterr().err


def test_the_area_is_the_lef_size():
    assert build.area(ROOT / "cells" / AND2.name / f"{AND2.name}.lef") == pytest.approx(2.30 * 5.44)


# An edge that the related rail triggers must start on its own side of VDD/2 (0.9 V).
@pytest.mark.parametrize("before, fails", [(0.91, True), (0.89, False)])
def test_an_edge_already_past_vdd_half_before_the_related_rail_fails(tmp_path, before, fails):
    edit = (sys.executable, str(CASES / "edit_ngspice.py"), f"p0_held_y={before}", f"p0_before_y={before}")
    if fails:
        with pytest.raises(measure.CharError, match="does not trigger this edge"):
            characterise(tmp_path, ngspice=edit)
    else:
        characterise(tmp_path, ngspice=edit)


# one library, cells of two drives

def test_a_library_takes_cells_whose_loads_scale_with_their_drive(tmp_path, monkeypatch):
    import dataclasses
    figures = characterise(tmp_path)
    monkeypatch.setattr(build, "liberty_cell", lambda result, area: liberty.Cell(result.cell.name, area, [], []))
    stronger = dataclasses.replace(figures, cell=dataclasses.replace(AND2, name="prism_dr_and2_2", drive=2),
                                   loads_ff=tuple(load * 2 for load in figures.loads_ff))
    areas = {AND2.name: 12.5, "prism_dr_and2_2": 25.0}
    for order in ([figures, stronger], [stronger, figures]):
        found = build.library(spice.TT, order, areas)
        assert found.loads == tuple(load / 1000 for load in figures.loads_ff)
    skewed = dataclasses.replace(stronger, loads_ff=tuple(load * 3 for load in figures.loads_ff))
    for order in ([figures, skewed], [skewed, figures]):
        with pytest.raises(build.BuildError, match="not on the library's grid"):
            build.library(spice.TT, order, areas)
    with pytest.raises(build.BuildError, match="at least one cell"):
        build.library(spice.TT, [], areas)
