import math
import subprocess
import sys
from pathlib import Path

import pytest

from prism import cells
from prism.studies import compare, gatebench
from prism.studies.gatebench import ArcFigures, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gatebench"
AND2_CDL = ROOT / "cells" / "prism_dr_and2_1" / "prism_dr_and2_1.cdl"
KIT_AND2 = "sky130_fd_sc_hd__and2_1"
SILENT = (sys.executable, "-c", "pass")
VDD = gatebench.TT.vdd


def fake(log):
    return (sys.executable, str(CASES / "fake_ngspice.py"), str(CASES / log))


def printed(gate, override=None):
    """Figures as ngspice would print them for every arc and state of the gate, with settled supplies."""
    found = {}
    for index, _ in enumerate(gatebench.arcs(gate)):
        for prefix in (f"f{index}", f"e{index}"):
            found[f"{prefix}_tin"] = 0.525e-9
            found |= {f"{prefix}_t{rail.lower()}": 0.725e-9 for rail in gate.outputs}
        found |= {f"e{index}_q": -20e-15, f"e{index}_qtail": 0.0, f"e{index}_istart": 0.0, f"e{index}_iend": 0.0,
                  f"e{index}_qin": -1e-15}
    found |= {f"s{index}_i": -1e-11 for index, _ in enumerate(gatebench.states(gate))}
    return found | (override or {})


@pytest.fixture
def and2():
    return gatebench.gate(AND2_CDL, "prism_dr_and2_1")


# arcs

def test_arcs_of_the_dual_rail_and2(and2):
    labels = [(arc.label, arc.output) for arc in gatebench.arcs(and2)]
    assert labels == [("A rise, B=1", "rise"), ("A fall, B=1", "fall"), ("B rise, A=1", "rise"), ("B fall, A=1", "fall")]
    assert gatebench.load_side(and2) == {"B": 1}


def test_arcs_of_the_kit_nand2_invert():
    nand2 = gatebench.kit_gate("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    assert [(arc.label, arc.output) for arc in gatebench.arcs(nand2)][:2] == [("A rise, B=1", "fall"), ("A fall, B=1", "rise")]


def test_xor2_has_both_side_states():
    xor2 = gatebench.gate(ROOT / "cells" / "prism_dr_xor2_1" / "prism_dr_xor2_1.cdl", "prism_dr_xor2_1")
    assert len(gatebench.arcs(xor2)) == 8
    assert gatebench.load_side(xor2) == {"B": 0}


# worst of the arcs

@pytest.mark.parametrize("first, second, label", [(300.0, 310.0, "B rise, A=1"), (310.0, 300.0, "A rise, B=1")])
def test_worst_rise_in_either_order(first, second, label):
    found = [ArcFigures("A rise, B=1", "rise", first, 0, 0), ArcFigures("A fall, B=1", "fall", 900, 0, 0),
             ArcFigures("B rise, A=1", "rise", second, 0, 0)]
    slowest = gatebench.worst(found, "fo4_ps", "rise")
    assert (slowest.fo4_ps, slowest.label) == (310.0, label)


@pytest.mark.parametrize("first, second, label", [(52.0, 60.0, "B fall, A=1"), (60.0, 52.0, "A fall, B=1")])
def test_worst_fall_in_either_order(first, second, label):
    found = [ArcFigures("A fall, B=1", "fall", 0, first, 0), ArcFigures("A rise, B=1", "rise", 0, 900, 0),
             ArcFigures("B fall, A=1", "fall", 0, second, 0)]
    slowest = gatebench.worst(found, "load5_ps", "fall")
    assert (slowest.load5_ps, slowest.label) == (60.0, label)


@pytest.mark.parametrize("y, y_n, expected", [(0.9e-9, 0.6e-9, 375.0), (0.6e-9, 0.9e-9, 375.0)])
def test_dual_rail_delay_waits_for_the_later_rail(and2, y, y_n, expected):
    figures = gatebench.summarize(and2, printed(and2, {"f2_ty": y, "f2_ty_n": y_n}), gatebench.TT)
    assert figures.fo4_rise_ps == pytest.approx(expected)
    assert figures.fo4_rise_arc == "B rise, A=1"
    assert figures.fo4_fall_ps == pytest.approx(200.0)


def test_energy_less_leakage(and2):
    # 20 fC in 2 ns with 1 uA of leakage at both ends leaves 18 fC
    figures = gatebench.summarize(and2, printed(and2, {"e0_istart": -1e-6, "e0_iend": -1e-6}), gatebench.TT)
    assert figures.arcs[0].energy_fj == pytest.approx(18e-15 * VDD * 1e15)
    assert figures.arcs[1].energy_fj == pytest.approx(20e-15 * VDD * 1e15)


@pytest.mark.parametrize("tail, settled", [(-0.198e-15, True), (-0.202e-15, False)])
def test_supply_settled_within_the_window(and2, tail, settled):
    found = printed(and2, {"e1_qtail": tail})
    if settled:
        gatebench.summarize(and2, found, gatebench.TT)
    else:
        with pytest.raises(BenchError, match="A fall, B=1: the supply current has not settled"):
            gatebench.summarize(and2, found, gatebench.TT)


# bad netlists

def test_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        gatebench.measure(CASES / "absent.spice", KIT_AND2, tmp_path)


def test_netlist_without_the_subckt(tmp_path):
    with pytest.raises(BenchError, match="has no subcircuit sky130_fd_sc_hd__and2_1"):
        gatebench.measure(CASES / "other_subckt.spice", KIT_AND2, tmp_path)


def test_kit_cell_without_well_pins(tmp_path):
    with pytest.raises(BenchError, match="has the ports A B VGND VPWR X"):
        gatebench.measure(CASES / "and2_no_wells.spice", KIT_AND2, tmp_path)


def test_prism_cell_with_rails_swapped(tmp_path):
    with pytest.raises(BenchError, match="has the ports A_N A B"):
        gatebench.measure(CASES / "prism_and2_rails_swapped.spice", "prism_dr_and2_1", tmp_path)


def test_kit_cell_the_bench_does_not_know(tmp_path):
    with pytest.raises(BenchError, match="no function for sky130_fd_sc_hd__inv_1"):
        gatebench.measure(CASES / "other_subckt.spice", "sky130_fd_sc_hd__inv_1", tmp_path)


# bad ngspice output

def test_silent_ngspice(tmp_path):
    with pytest.raises(BenchError, match="printed no measurement"):
        gatebench.measure(AND2_CDL, "prism_dr_and2_1", tmp_path, ngspice=SILENT)


def test_failed_measure(tmp_path):
    with pytest.raises(BenchError, match="the measure e1_ty of 'A fall, B=1' failed"):
        gatebench.measure(AND2_CDL, "prism_dr_and2_1", tmp_path, ngspice=fake("failed_measure.out"))


def test_figure_that_is_no_number(tmp_path):
    with pytest.raises(BenchError, match="e0_q = nan, which is no number"):
        gatebench.measure(AND2_CDL, "prism_dr_and2_1", tmp_path, ngspice=fake("not_a_number.out"))


def test_missing_figure(tmp_path):
    with pytest.raises(BenchError, match="printed no f0_ty"):
        gatebench.measure(AND2_CDL, "prism_dr_and2_1", tmp_path, ngspice=fake("one_figure.out"))


# hand checks on ideal switches

def test_switched_capacitor_against_hand_figures(tmp_path):
    """X charges through 2 kohm and discharges through 1 kohm; FO4 adds four 2 fF inputs to the 100 fF."""
    figures = gatebench.measure(CASES / "and2_switches.spice", KIT_AND2, tmp_path)
    load5, fo4 = 105e-15, 108e-15
    assert figures.load5_rise_ps == pytest.approx(math.log(2) * 2e3 * load5 * 1e12, rel=0.03)
    assert figures.load5_fall_ps == pytest.approx(math.log(2) * 1e3 * load5 * 1e12, rel=0.03)
    assert figures.fo4_rise_ps == pytest.approx(math.log(2) * 2e3 * fo4 * 1e12, rel=0.03)
    assert figures.fo4_fall_ps == pytest.approx(math.log(2) * 1e3 * fo4 * 1e12, rel=0.03)

    # a rise draws C V squared from VPWR and a fall nothing; the 10 uA leak is taken off
    assert figures.energy_rise_fj == pytest.approx(load5 * VDD**2 * 1e15, rel=0.02)
    assert abs(figures.energy_fall_fj) < 0.01 * figures.energy_rise_fj
    assert figures.energy_fj == pytest.approx(load5 * VDD**2 * 1e15 / 2, rel=0.02)

    assert figures.leakage_nw == pytest.approx(VDD**2 / 180e3 * 1e9, rel=0.01)
    assert figures.leakage_max_nw == pytest.approx(VDD**2 / 180e3 * 1e9, rel=0.01)
    assert figures.input_cap_ff == pytest.approx({"A": 2.0, "B": 3.0}, rel=0.02)


# make compare

def test_area_from_the_lef_size():
    assert compare.lef_area(CASES / "two_macros.lef", "second_cell") == pytest.approx(2.76 * 5.44)
    assert compare.lef_area(CASES / "two_macros.lef", "first_cell") == pytest.approx(1.38 * 2.72)


@pytest.mark.parametrize("macro, message", [("garbled_cell", "can't read 'SIZE 2.760 BY ;'"), ("absent_cell", "no SIZE")])
def test_area_of_a_garbled_or_missing_macro(macro, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.lef_area(CASES / "two_macros.lef", macro)


@pytest.mark.parametrize("prism, limit, met", [
    (150.0, 1.5, "met"), (151.0, 1.5, "not met"), (100.0, 1.0, "met"), (101.0, 1.0, "not met"),
])
def test_target_just_inside_and_past_its_limit(prism, limit, met):
    assert compare.Row("FO4 delay, output rise (ps)", prism, 100.0, limit).met == met


def test_row_without_target_is_never_a_miss():
    row = compare.Row("leakage, mean (nW)", 5.0, 1.0)
    assert (row.target, row.met) == ("", "")


def test_failed_extraction_stops_the_comparison(tmp_path):
    def failing(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "error: no layout of prism_dr_and2_1\n")
    with pytest.raises(compare.CompareError, match="signoff extract exited with 1"):
        compare.extract(["prism_dr_and2_1"], tmp_path, run=failing)


def test_extraction_that_writes_no_netlist(tmp_path):
    def silent(command, **options):
        return subprocess.CompletedProcess(command, 0, "", "")
    with pytest.raises(compare.CompareError, match="wrote no netlist of prism_dr_and2_1"):
        compare.extract(["prism_dr_and2_1"], tmp_path, run=silent)


def test_failed_measurement_stops_the_comparison(tmp_path):
    cell = cells.get("prism_dr_and2_1")
    jobs = [(cell, "prism", AND2_CDL, cell.name, tmp_path / "prism"),
            (cell, "kit", CASES / "and2_no_wells.spice", KIT_AND2, tmp_path / "kit")]
    with pytest.raises(compare.CompareError, match="printed no measurement(.|\n)*has the ports A B VGND VPWR X"):
        compare.measure_all(jobs, gatebench.TT, ngspice=SILENT)


# the converter: a single-rail input on a dual-rail output

def test_the_converter_loads_each_output_rail_with_four_copies():
    s2d = cells.get("prism_s2d_2")
    gate = gatebench.prism_gate(s2d, s2d.ports)
    assert gate.inputs == ("A",) and gate.rails("A") == ("A",) and gate.outputs == ("Y", "Y_N")
    assert [(arc.input, arc.output) for arc in gatebench.arcs(gate)] == [("rise", "rise"), ("fall", "fall")]
    lines = gatebench.fo4_copy(gate, gatebench.arcs(gate)[0], "f0", VDD / 2)
    loads = [line.split() for line in lines if line.startswith("xf0_load")]
    assert len(loads) == 2 * gatebench.FANOUT
    driven = sorted(words[1 + s2d.ports.index("A")] for words in loads)
    assert driven == ["f0_y"] * 4 + ["f0_y_n"] * 4


def test_the_converter_has_no_targets_and_the_gates_keep_theirs():
    figures = gatebench.GateFigures(100, 100, "", "", 50, 50, 10, 10, 10, 1, 1, {"A": 1.0})
    areas = {"prism": 10.0, "kit": 5.0, "pair": 8.76}
    for name, limited in (("prism_s2d_2", False), ("prism_dr_maj3_1", True)):
        found = compare.rows(cells.get(name), figures, figures, areas)
        assert any(row.limit is not None for row in found) == limited


# clocked cells

def test_clocked_cells_are_left_out_and_the_report_says_so():
    assert [cell.name for cell in compare.gates()] == [cell.name for cell in cells.built() if not cell.clock]
    assert compare.left_out() == ["prism_sadfe_1", "prism_sa_1"]
    assert compare.left_out(["prism_dr_and2_1"]) == []
    with pytest.raises(compare.CompareError, match="not a built cell with a dual-rail output: prism_sa_1"):
        compare.gates(["prism_sa_1"])
    text = " ".join(compare.document({}, gatebench.TT, compare.left_out()).split())
    assert ("prism_sadfe_1 and prism_sa_1 are clocked and left out, because the bench times a change of the "
            "inputs and drives no clock.") in text
    assert "clocked" not in compare.document({}, gatebench.TT)
