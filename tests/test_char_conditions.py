import shutil
import sys
from pathlib import Path

import pytest

from prism import cells as cell_table
from prism import spice
from prism.char import arcs, build, conditions, deck as decks, liberty, measure

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "char" / "ideal_and2.spice"
AND2 = cell_table.get("prism_dr_and2_1")
MAJ3 = cell_table.get("prism_dr_maj3_1")
S2D = cell_table.get("prism_s2d_2")
CORNERS = {corner.name: corner for corner in build.corners(build.read_config())}
SILENT = (sys.executable, "-c", "pass")
# the check's two points on a grid of two slews by two loads
GRID = ((0.01, 1.5), (0.5, 50.0))
MAJ3_WHEN = "(!A&A_N&C&!C_N)|(A&!A_N&!C&C_N)"


# side states of a when

def test_a_when_of_two_terms_allows_two_side_states():
    assert sorted(conditions.states(MAJ3_WHEN, MAJ3, "B", "case")) == [(("A", 0), ("C", 1)), (("A", 1), ("C", 0))]


def test_a_term_that_leaves_a_pair_open_allows_both_its_values():
    assert conditions.states("!C&C_N", MAJ3, "B_N", "case") == [(("A", 0), ("C", 0)), (("A", 1), ("C", 0))]


def test_no_when_allows_every_side_state():
    assert conditions.states("", S2D, "A", "case") == [()]
    assert conditions.states("", AND2, "A_N", "case") == [(("B", 0),), (("B", 1),)]


@pytest.mark.parametrize("when, message", [
    ("B&B_N", "allows no legal side state"),
    ("(B&!B_N", "a bracket is not closed"),
    ("B&!Q", "Q is no input"),
    ("A&B&!B_N", "related pair's own rails"),
    ("A_N&B", "related pair's own rails"),
])
def test_a_when_that_allows_no_state_or_can_not_be_read_fails(when, message):
    with pytest.raises(conditions.ConditionError, match=message):
        conditions.states(when, AND2, "A", "case")


def test_a_related_pin_that_is_no_input_fails():
    with pytest.raises(conditions.ConditionError, match="Q is no input rail"):
        conditions.states("", AND2, "Q", "case")


def test_each_state_finds_the_characteriser_s_event():
    event = conditions.event_of(MAJ3, "B", "Y_N", arcs.FALL, arcs.NEGATIVE, (("A", 1), ("C", 0)), "case")
    assert (event.related, event.direction, event.side) == ("B", arcs.RISE, (("A", 1), ("C", 0)))


def test_a_state_in_which_the_cell_makes_no_such_edge_fails():
    # with B low, A does not move and2's output
    with pytest.raises(conditions.ConditionError, match="makes 0 events"):
        conditions.event_of(AND2, "A", "Y", arcs.RISE, arcs.POSITIVE, (("B", 0),), "case")


# the bar

def item(table_ps, simulated_ps, point="fast"):
    return conditions.Item("cell", "tt", "Y", "A", arcs.POSITIVE, "", "B=1", "delay", arcs.RISE, point, 0.01, 0.5,
                           table_ps, simulated_ps)


@pytest.mark.parametrize("table_ps, passed", [(105.01, False), (104.99, True), (94.99, False), (95.01, True)])
def test_an_entry_just_past_five_percent_misses(table_ps, passed):
    assert item(table_ps, 100.0).passed is passed


@pytest.mark.parametrize("table_ps, passed", [(22.01, False), (21.99, True), (17.99, False), (18.01, True)])
def test_an_entry_just_past_two_picoseconds_misses(table_ps, passed):
    assert item(table_ps, 20.0).passed is passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_furthest_past_its_allowance_in_both_orders(order):
    # 10 ps over 100 ps is twice its 5 ps allowance, 3.5 ps over 20 ps 1.75 times its 2 ps floor
    found = [item(110.0, 100.0), item(23.5, 20.0)]
    ordered = [found[index] for index in order]
    assert conditions.worst(ordered) is found[0]


def test_the_worst_of_nothing_fails():
    with pytest.raises(conditions.ConditionError):
        conditions.worst([])


# whole runs with the simulation replaced by figures per side state

def maj3_figure(event):
    """A delay and slew of 121 ps with A (or B) low on the side and 202 ps with it high, in s."""
    first = dict(event.side)
    return (202e-12 if first.get("A", first.get("B")) else 121e-12)


def fake_characterise(cell, corner, netlist, folder, levels, ngspice=("ngspice",), grid=None, parts=(0, 1),
                      events=None):
    points = []
    for point in decks.points(cell, *grid, events=events):
        value = maj3_figure(point.event)
        outputs = {output: value for output, _ in point.event.edges}
        points.append(measure.PointFigures(point, outputs, dict(outputs), 0.0, 0.0))
    return measure.CellFigures(cell, corner, levels, tuple(grid[0]), tuple(grid[1]), points, [])


def maj3_library(corner, joined):
    """Liberty of maj3 at a corner with every group's tables at maj3_figure: one group per side state, or,
    with joined, one group of both side states holding the slower."""
    table = lambda value: liberty.Table(GRID[0], tuple(load / 1000 for load in GRID[1]),
                                        ((value, value), (value, value)))
    pins = []
    for output in MAJ3.outputs:
        groups = [arcs.Group(group.related, output, group.sense, group.edges, (side,), group.pairs)
                  for group in arcs.groups(MAJ3) if group.output == output for side in group.sides]
        if joined:
            merged = {}
            for group in groups:
                key = (group.related, group.sense, group.edges)
                merged[key] = merged.get(key, ()) + group.sides
            groups = [arcs.Group(related, output, sense, edges, sides, group.pairs)
                      for (related, sense, edges), sides in merged.items()]
        timings = []
        for group in groups:
            value = max(maj3_figure(event) for edge in group.edges
                        for event in arcs.group_events(MAJ3, group, edge)) * 1e9
            tables = {}
            for edge in group.edges:
                tables[f"cell_{edge}"] = tables[f"{edge}_transition"] = table(value)
            timings.append(liberty.Timing(group.related, group.sense, group.timing_type, when=group.when, **tables))
        pins.append(liberty.Pin(output, "output", timings=timings))
    cell = liberty.Cell(MAJ3.name, 1.0, pins, [])
    return liberty.write(liberty.Library(f"case__{corner.name}", corner.name, corner.section, corner.vdd,
                                         corner.temp, GRID[0], tuple(load / 1000 for load in GRID[1]), [cell]))


def run(tmp_path, monkeypatch, joined, capsys=None):
    monkeypatch.setattr(conditions.measure, "characterise", fake_characterise)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(ROOT / "cells" / MAJ3.name / f"{MAJ3.name}.cdl", netlists / f"{MAJ3.name}.spice")
    arguments = []
    for corner in CORNERS.values():
        path = tmp_path / f"{corner.name}.lib"
        path.write_text(maj3_library(corner, joined))
        arguments += ["--lib", str(path)]
    arguments += ["--netlists", str(netlists), "--out", str(tmp_path / "out"), "--report",
                  str(tmp_path / "conditions.rst"), MAJ3.name]
    return conditions.main(arguments)


def test_a_group_of_two_side_states_holding_the_slower_fails(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, joined=True) == 1
    printed = capsys.readouterr()
    # every table of every two-term group misses in its faster state, at both points and corners
    assert "conditions: 144 of 288 items miss" in printed.out
    assert "miss prism_dr_maj3_1/tt_025C_1v80/delay/B-Y_N@A=0 C=1/fall at fast" in printed.err
    assert "table 202.0 ps, simulated 121.0 ps" in printed.err


def test_a_group_for_each_side_state_passes(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, joined=False) == 0
    assert "conditions: 0 of 288 items miss" in capsys.readouterr().out
    assert "0 of 288 items miss the bar." in (tmp_path / "conditions.rst").read_text()


# missing and garbled inputs

def test_a_missing_liberty_fails(tmp_path, capsys):
    assert conditions.main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out"),
                            "--report", str(tmp_path / "conditions.rst")]) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "conditions.rst").exists()


def test_a_garbled_liberty_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, joined=False)
    capsys.readouterr()
    tt = tmp_path / "tt_025C_1v80.lib"
    tt.write_text(tt.read_text().replace("cell_rise", "cell_rise {", 1))
    arguments = ["--lib", str(tt), "--lib", str(tmp_path / "ss_100C_1v60.lib"), "--netlists",
                 str(tmp_path / "netlists"), "--out", str(tmp_path / "again"), "--report", str(tmp_path / "again.rst"),
                 MAJ3.name]
    assert conditions.main(arguments) == 1
    assert "tt_025C_1v80.lib" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, joined=False)
    capsys.readouterr()
    (tmp_path / "netlists" / f"{MAJ3.name}.spice").unlink()
    arguments = ["--lib", str(tmp_path / "tt_025C_1v80.lib"), "--lib", str(tmp_path / "ss_100C_1v60.lib"),
                 "--netlists", str(tmp_path / "netlists"), "--out", str(tmp_path / "again"), "--report",
                 str(tmp_path / "again.rst"), MAJ3.name]
    assert conditions.main(arguments) == 1
    assert "no netlist" in capsys.readouterr().err


def test_a_clocked_cell_named_fails():
    with pytest.raises(conditions.ConditionError, match="clocked"):
        conditions.chosen_cells(["prism_sadfe_1"])


# the simulation itself, on the ideal and2

def ideal_libraries(tmp_path):
    """Liberty of the ideal and2 at each corner, characterised on the check's grid, as written and with the
    slow A to Y rise slew moved 6 % up."""
    found = {"written": [], "moved": []}
    for corner in CORNERS.values():
        levels = decks.levels(build.read_config(), AND2, corner.vdd)
        figures = measure.characterise(AND2, corner, IDEAL, tmp_path / f"char-{corner.name}", levels, grid=GRID)
        library = build.library(corner, [figures], {AND2.name: 1.0})
        path = tmp_path / f"written-{corner.name}.lib"
        path.write_text(liberty.write(library))
        found["written"].append(path)
        if corner.name == "tt_025C_1v80":
            timing = next(timing for pin in library.cells[0].pins for timing in pin.timings
                          if pin.name == "Y" and timing.related == "A")
            values = [list(row) for row in timing.rise_transition.values]
            values[-1][-1] *= 1.06
            timing.rise_transition = liberty.Table(timing.rise_transition.slews, timing.rise_transition.loads,
                                                   tuple(map(tuple, values)))
        path = tmp_path / f"moved-{corner.name}.lib"
        path.write_text(liberty.write(library))
        found["moved"].append(path)
    return found


def test_the_ideal_and2_meets_its_own_liberty_and_misses_an_entry_moved_6_percent(tmp_path):
    """The ideal rail's slew at the slow point is about 100 ps, so 6 % of it is past both 5 % and 2 ps."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(IDEAL, netlists / f"{AND2.name}.spice")
    liberties = ideal_libraries(tmp_path)
    found = conditions.check(liberties["written"], netlists, tmp_path / "written", names=[AND2.name])
    items = [entry for _, _, corner_items in found for entry in corner_items]
    # 8 groups of one side state, 4 of them rising only: 24 delay and slew tables at two points and two corners
    assert len(items) == 24 * 2 * 2
    assert all(entry.passed for entry in items), [entry.label for entry in items if not entry.passed]
    found = conditions.check(liberties["moved"], netlists, tmp_path / "moved", names=[AND2.name])
    missed = [entry for _, _, corner_items in found for entry in corner_items if not entry.passed]
    assert [entry.label for entry in missed] == [
        "prism_dr_and2_1/tt_025C_1v80/slew/A-Y@B=1/rise at slow (1.5 ns, 50 fF)"]
    assert missed[0].simulated_ps > 50
    assert missed[0].share == pytest.approx(0.06, abs=0.002)


def test_an_ngspice_that_prints_nothing_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(IDEAL, netlists / f"{AND2.name}.spice")
    library = tmp_path / "case.lib"
    corner = CORNERS["tt_025C_1v80"]
    figures = fake_and2(corner)
    library.write_text(liberty.write(build.library(corner, [figures], {AND2.name: 1.0})))
    with pytest.raises(conditions.ConditionError, match="printed no"):
        conditions.run_corner(corner, library, netlists, tmp_path / "out", build.read_config(), SILENT, [AND2.name])


def fake_and2(corner):
    points = []
    for point in decks.points(AND2, *GRID):
        outputs = {output: 100e-12 for output, _ in point.event.edges}
        points.append(measure.PointFigures(point, outputs, dict(outputs), 0.0, 1e-15))
    vectors = [(vector, 1e-9) for vector in cell_table.vectors(AND2)]
    return measure.CellFigures(AND2, corner, decks.levels(build.read_config(), AND2, corner.vdd), GRID[0],
                               GRID[1], points, vectors)
