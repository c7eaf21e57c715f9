import re
import shutil
import sys
from pathlib import Path

import pytest

from prism import spice
from prism.char import chain

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_chain"
LIBERTY = CASES / "chain.lib"
REPORT = CASES / "sta_report.txt"
BY_INDEX = {case.index: case for case in chain.CASES}


def fake_ngspice(printed):
    return (sys.executable, str(CASES / "fake_ngspice.py"), str(printed))


def fake_sta(report):
    return (sys.executable, str(CASES / "fake_sta.py"), str(report))


def schematics(folder):
    """The committed CDL of each chain cell, as the netlist folder of an extraction."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in (chain.AND2, chain.XOR2):
        shutil.copy(ROOT / "cells" / name / f"{name}.cdl", folder / f"{name}.spice")
    return folder


def measured(delays=None, skip=None, missing=None):
    """ngspice's echo lines for every case, each output at its stated level at the end; delays
    {(case index, port): seconds} default to 800 ps."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for case in chain.CASES:
        for port, edge in chain.outputs(case):
            rail = port.rsplit("_", 1)[0]
            end = 1.8 if edge == chain.RISE else 0.0
            delay_s = (delays or {}).get((case.index, port), 800e-12)
            for name, value in ((f"delay_{case.index}_{rail}", delay_s), (f"slew_{case.index}_{rail}", 100e-12),
                                (f"end_{case.index}_{rail}", end)):
                if name == skip:
                    continue
                lines.append(f"{name} = {chain.decks.MISSING if name == missing else value:e}")
    return "\n".join(lines) + "\n"


# OpenSTA report

def test_captured_report_reads():
    paths = chain.read_report(REPORT.read_text())
    assert len(paths) == 12
    first = paths[0]
    assert (first.startpoint, first.endpoint, first.edge, first.arrival) == ("a_n_1", "y_1", "rise", 1628.724)
    assert [point.pin for point in first.points] == [
        "a_n_1", "case_1/stage_1/Y", "case_1/stage_2/Y", "case_1/stage_3/Y", "y_1"]
    assert [point.edge for point in first.points] == ["fall", "rise", "rise", "rise", "rise"]
    assert first.points[-1].slew == 412.730


def test_captured_report_times_every_edge_from_the_late_rail():
    timed = chain.timed(chain.read_report(REPORT.read_text()))
    assert len(timed) == 12
    # the rising rail 300 ps late: every arrival is 300 ps later than with both rails together
    assert timed[(2, "y_2")].delay_ps == pytest.approx(timed[(1, "y_1")].delay_ps, abs=1e-9)
    assert timed[(2, "y_2")].startpoint == "a_2"
    assert timed[(3, "y_3")].startpoint == "a_n_3"


def lines_of(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("1628.724   data arrival time", "1628.7x4   data arrival time", "cannot be read"),
    ("^ case_1/stage_1/Y (prism_dr_and2_1)", "^ case_1/stage_1/Y", "cannot be read"),
    ("Path Type: max", "Path Type: min", "no max path"),
    ("Endpoint: y_1 (output port)\n", "", "out of place"),
    ("Startpoint: a_n_1 (input port)\n", "No paths found.\nStartpoint: a_n_1 (input port)\n", "all OpenSTA found"),
    ("    Slew    Delay     Time   Description", "   Delay     Time   Description", "cannot be read"),
])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.read_report(lines_of(REPORT.read_text(), old, new))


def test_report_cut_short_fails():
    text = REPORT.read_text()
    with pytest.raises(chain.ChainError, match="ends inside a path"):
        chain.read_report(text[:text.rindex("(Path is unconstrained)")])


def test_empty_report_fails():
    with pytest.raises(chain.ChainError, match="holds no path"):
        chain.read_report("\n")


def test_report_without_an_edge_fails():
    text = REPORT.read_text()
    blocks = text.split("Startpoint:")
    cut = "Startpoint:".join(block for block in blocks if "Endpoint: y_n_4 " not in block)
    with pytest.raises(chain.ChainError, match="no path to the rise of y_n_4"):
        chain.timed(chain.read_report(cut))


def test_path_through_an_edge_the_chain_does_not_make_fails():
    text = lines_of(REPORT.read_text(), "^ case_1/stage_2/Y (prism_dr_xor2_1)", "v case_1/stage_2/Y (prism_dr_xor2_1)")
    with pytest.raises(chain.ChainError, match="an edge the chain does not make"):
        chain.timed(chain.read_report(text))


@pytest.mark.parametrize("report, message", [
    ("absent.txt", "wrote no report.txt"),
    ("sta_report.txt", None),
])
def test_report_that_sta_did_not_write_fails(tmp_path, report, message):
    sta = fake_sta(CASES / report)
    if message:
        with pytest.raises(chain.ChainError, match=message):
            chain.run_sta(LIBERTY, tmp_path, sta=sta)
    else:
        assert len(chain.run_sta(LIBERTY, tmp_path, sta=sta)) == 12


# OpenSTA on a Liberty of scalar delays (see chain.lib)

@pytest.mark.parametrize("index, start, y_ps, y_n_ps", [
    # a 300 ps late: 400 + 500 + 400 ps to y, 400 + 500 + 100 ps to y_n
    (2, "a_2", 1300.0, 1000.0),
    # a_n 300 ps late: 350 + 500 + 400 ps to y, 350 + 500 + 100 ps to y_n
    (3, "a_n_3", 1250.0, 950.0),
    # a falls with a_n 300 ps late, the mirror of case 2
    (5, "a_n_5", 1000.0, 1300.0),
])
def test_sta_times_each_edge_from_the_late_rail(tmp_path, index, start, y_ps, y_n_ps):
    timed = chain.run_sta(LIBERTY, tmp_path)
    assert timed[(index, f"y_{index}")].delay_ps == pytest.approx(y_ps, abs=0.01)
    assert timed[(index, f"y_n_{index}")].delay_ps == pytest.approx(y_n_ps, abs=0.01)
    assert {timed[(index, port)].startpoint for port in (f"y_{index}", f"y_n_{index}")} == {start}


def test_liberty_without_arcs_from_the_other_network_fails(tmp_path):
    # the Liberty of finding 15: every output timed from the rails of its own network only
    text = "".join(line for line in LIBERTY.read_text().splitlines(keepends=True) if "positive_unate" not in line)
    liberty = tmp_path / "own_network.lib"
    liberty.write_text(text)
    with pytest.raises(chain.ChainError, match="not from the late rail"):
        chain.run_sta(liberty, tmp_path / "sta")


def test_liberty_warning_fails(tmp_path):
    liberty = tmp_path / "warning.lib"
    liberty.write_text(lines_of(LIBERTY.read_text(), 'related_pin : "B";', 'related_pin : "Q";'))
    with pytest.raises(chain.ChainError, match="reading the Liberty: Warning"):
        chain.run_sta(liberty, tmp_path / "sta")


def test_liberty_of_another_corner_fails(tmp_path):
    liberty = tmp_path / "ss.lib"
    liberty.write_text(lines_of(LIBERTY.read_text(), "nom_voltage : 1.8;", "nom_voltage : 1.6;"))
    with pytest.raises(chain.ChainError, match="nom_voltage of 1.6 V"):
        chain.run_sta(liberty, tmp_path / "sta")


def test_missing_liberty_fails(tmp_path, capsys):
    arguments = ["--lib", str(tmp_path / "absent.lib"), "--netlists", str(schematics(tmp_path / "netlists")),
                 "--out", str(tmp_path / "out"), "--report", str(tmp_path / "chain.rst")]
    assert chain.main(arguments, fake_ngspice(tmp_path / "none.txt")) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "chain.rst").exists()


# comparison

def row(share, port="y"):
    return chain.Row(1, "a rises, rails together", port, "rise", 1000.0, 1000.0 * (1 + share), 100.0, 100.0)


@pytest.mark.parametrize("first, second, worst", [(0.12, -0.25, -0.25), (-0.25, 0.12, -0.25), (0.08, 0.03, 0.08)])
def test_worst_difference(first, second, worst):
    found = chain.worst([row(first, "y"), row(second, "y_n")])
    assert found.share == pytest.approx(worst)
    assert ("over" in chain.verdict(found)) is (abs(worst) > chain.LIMIT)


# A share over the limit fails unless the pending list holds the chain check open with its figure.
@pytest.mark.parametrize("share, listed, code", [
    (0.12, "", 1), (0.105, "", 1), (0.095, "", 0), (-0.105, "", 1),
    (0.12, "plan:check:chain_sta  OpenSTA 12 % late on the xor2 chain", 0),
    (0.12, "plan:check:chain_sta:prism_dr_xor2_1  OpenSTA 12 % late", 0),
    (0.12, "plan:check:chain_stack  another key", 1), (0.08, "", 0), (-0.12, "", 1)])
def test_difference_over_the_limit_fails_unless_listed(tmp_path, capsys, share, listed, code):
    timed = chain.run_sta(LIBERTY, tmp_path / "sta")
    printed = tmp_path / "printed.txt"
    printed.write_text(measured({key: value.delay_ps * 1e-12 / (1 + share) for key, value in timed.items()}))
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:prism_dr_maj3_1  not drawn yet\n" + (listed + "\n" if listed else ""))
    report = tmp_path / "chain.rst"
    arguments = ["--lib", str(LIBERTY), "--netlists", str(schematics(tmp_path / "netlists")),
                 "--out", str(tmp_path / "out"), "--report", str(report), "--pending", str(pending)]
    assert chain.main(arguments, fake_ngspice(printed)) == code
    first = report.read_text().split("\n")[0]
    assert first.startswith(".. Generated by prism.char.chain with 'python -m prism.char.chain --lib ")
    assert re.search(r"at commit \w+", first)
    assert ("over the 10% limit" in capsys.readouterr().out) is (abs(share) > chain.LIMIT)


def test_a_missing_pending_list_fails_an_over_limit_result(tmp_path, capsys):
    timed = chain.run_sta(LIBERTY, tmp_path / "sta")
    printed = tmp_path / "printed.txt"
    printed.write_text(measured({key: value.delay_ps * 1e-12 / 1.2 for key, value in timed.items()}))
    arguments = ["--lib", str(LIBERTY), "--netlists", str(schematics(tmp_path / "netlists")),
                 "--out", str(tmp_path / "out"), "--report", str(tmp_path / "chain.rst"),
                 "--pending", str(tmp_path / "absent")]
    assert chain.main(arguments, fake_ngspice(printed)) == 1
    assert "can't read" in capsys.readouterr().err


# ngspice

def test_missing_netlist_fails(tmp_path):
    folder = schematics(tmp_path / "netlists")
    (folder / f"{chain.XOR2}.spice").unlink()
    with pytest.raises(chain.ChainError, match="no netlist .*prism_dr_xor2_1.spice"):
        chain.simulate(folder, tmp_path / "run", ngspice=fake_ngspice(tmp_path / "none.txt"))


@pytest.mark.parametrize("skip, missing, message", [
    ("everything", None, "printed no measurement"),
    ("delay_1_y", None, "printed no delay_1_y"),
    ("slew_4_y_n", None, "printed no slew_4_y_n"),
    (None, "delay_6_y", "delay_6_y did not come out"),
])
def test_run_without_a_measurement_fails(tmp_path, skip, missing, message):
    printed = tmp_path / "printed.txt"
    printed.write_text("Doing analysis at TEMP = 25.000000\n" if skip == "everything" else measured(skip=skip,
                                                                                                    missing=missing))
    with pytest.raises(chain.ChainError, match=message):
        chain.simulate(schematics(tmp_path / "netlists"), tmp_path / "run", ngspice=fake_ngspice(printed))


def test_output_short_of_its_level_fails(tmp_path):
    printed = tmp_path / "printed.txt"
    printed.write_text(lines_of(measured(), "end_1_y = 1.800000e+00", "end_1_y = 1.700000e+00"))
    with pytest.raises(chain.ChainError, match="y_1 ends at 1.700 V"):
        chain.simulate(schematics(tmp_path / "netlists"), tmp_path / "run", ngspice=fake_ngspice(printed))


def crossing(times, volts, level, rising, after):
    """Time of the last crossing of level in one direction after `after`, interpolated."""
    found = None
    for index in range(1, len(times)):
        before, now = volts[index - 1] - level, volts[index] - level
        if times[index] > after and (before < 0 <= now if rising else before > 0 >= now):
            found = times[index - 1] + before / (before - now) * (times[index] - times[index - 1])
    assert found is not None
    return found


def test_delay_holds_at_a_finer_time_step(tmp_path):
    # a_n arrives last, so the delay runs from the falling rail
    case = BY_INDEX[3]
    netlists = schematics(tmp_path / "netlists")
    coarse = chain.simulate(netlists, tmp_path / "coarse", cases=[case])

    # the same chain at a quarter of the step, measured from its waveforms here
    paths = chain.netlist_paths(netlists)
    pins = chain.stage_levels(chain.read_config(chain.CONFIG), chain.CORNER.vdd)
    deck = chain.deck(paths, chain.CORNER.vdd, pins, [case], step_ps=chain.STEP_PS / 4)
    tran = next(line for line in deck.split("\n") if line.startswith("tran "))
    waves = "set wr_singlescale\n" + tran + "\nwrdata waves.txt v(a_n_3) v(y_3) v(y_n_3)"
    spice.run(deck.replace(tran, waves), tmp_path / "fine", chain.CORNER.temp)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "fine" / "waves.txt").read_text().split("\n")
            if line.strip() and not line.lstrip().startswith(("t", "v"))]
    times, late, y, y_n = zip(*rows)
    low, high = pins[0]["A_N"]
    start = crossing(times, late, (low + high) / 2, False, 0.0)
    vdd = chain.CORNER.vdd
    for port, volts, rising in (("y_3", y, True), ("y_n_3", y_n, False)):
        fine = (crossing(times, volts, vdd / 2, rising, start) - start) * 1e12
        assert coarse[(3, port)].delay_ps == pytest.approx(fine, rel=0.02)
        assert 100 < fine < 3000


def test_ngspice_error_fails(tmp_path):
    printed = tmp_path / "printed.txt"
    printed.write_text("Error: unknown subckt: xstage_1 a a_n side_1_b prism_dr_and2_1\n" + measured())
    with pytest.raises(chain.ChainError, match="unknown subckt"):
        chain.simulate(schematics(tmp_path / "netlists"), tmp_path / "run", ngspice=fake_ngspice(printed))
