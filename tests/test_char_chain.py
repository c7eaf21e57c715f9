import json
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
LIBERTY_SS = CASES / "chain_ss.lib"
# report.txt of chain.run_sta on chain.lib at tt with OpenSTA 3.1.0, copied as written because the reader
# takes no comment line; capture it again when the cases change
REPORT = CASES / "sta_report.txt"
BY_INDEX = {case.index: case for case in chain.CASES}
CORNERS = {corner.name: corner for corner in chain.spec_corners(chain.read_config(chain.CONFIG))}
TT, SS = CORNERS["tt_025C_1v80"], CORNERS["ss_100C_1v60"]
LIBERTIES = {TT.name: LIBERTY, SS.name: LIBERTY_SS}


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


def measured(delays=None, skip=None, missing=None, corner=TT):
    """ngspice's echo lines for every case, each output at its stated level at the end; delays
    {(case index, port): seconds} default to 800 ps."""
    lines = [f"Doing analysis at TEMP = {corner.temp:f} and TNOM = 27.000000"]
    for case in chain.CASES:
        for port, edge in chain.outputs(case):
            rail = port.rsplit("_", 1)[0]
            end = corner.vdd if edge == chain.RISE else 0.0
            delay_s = (delays or {}).get((case.index, port), 800e-12)
            for name, value in ((f"delay_{case.index}_{rail}", delay_s), (f"slew_{case.index}_{rail}", 100e-12),
                                (f"end_{case.index}_{rail}", end)):
                if name == skip:
                    continue
                lines.append(f"{name} = {chain.decks.MISSING if name == missing else value:e}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def timed_at(tmp_path_factory):
    """OpenSTA's timing of each corner's test Liberty, {corner name: {(case index, port): Timed}}."""
    folder = tmp_path_factory.mktemp("sta")
    return {name: chain.run_sta(liberty, CORNERS[name], folder / name) for name, liberty in LIBERTIES.items()}


def printed_at(folder, timed_at, shares):
    """A folder of ngspice's echo lines for each corner, whose delays make OpenSTA's differ by the share given."""
    folder.mkdir(parents=True)
    for name, share in shares.items():
        delays = {key: value.delay_ps * 1e-12 / (1 + share) for key, value in timed_at[name].items()}
        (folder / f"{name}.txt").write_text(measured(delays, corner=CORNERS[name]))
    return folder


def arguments(tmp_path, *libraries, pending=None):
    if pending is None:
        pending = tmp_path / "pending"
        pending.write_text("")
    found = [word for library in libraries for word in ("--lib", str(library))]
    return found + ["--netlists", str(schematics(tmp_path / "netlists")), "--out", str(tmp_path / "out"),
                    "--report", str(tmp_path / "chain.rst"), "--pending", str(pending)]


# OpenSTA report

def test_captured_report_reads():
    paths = chain.read_report(REPORT.read_text())
    assert len(paths) == 20
    first, second = paths[:2]
    assert (first.startpoint, first.endpoint, first.edge, first.arrival) == ("a_1", "y_1", "rise", 1300.0)
    assert [point.pin for point in first.points] == [
        "a_1", "case_1/stage_1/Y", "case_1/stage_2/Y", "case_1/stage_3/Y", "y_1"]
    assert [point.edge for point in first.points] == ["rise", "rise", "rise", "rise", "rise"]
    assert first.points[-1].slew == 100.0
    assert (second.endpoint, second.edge, second.arrival) == ("y_n_1", "fall", 1000.0)
    assert [point.edge for point in second.points] == ["rise", "rise", "rise", "fall", "fall"]
    assert second.points[-1].slew == 50.0


def test_captured_report_times_every_edge_from_the_late_rail():
    timed = chain.timed(chain.read_report(REPORT.read_text()))
    assert len(timed) == 20
    # the rising rail 300 or 600 ps late: every arrival is that much later than with both rails together
    for index in (2, 4):
        assert timed[(index, f"y_{index}")].delay_ps == pytest.approx(timed[(1, "y_1")].delay_ps, abs=1e-9)
        assert timed[(index, f"y_{index}")].startpoint == f"a_{index}"
    for index in (3, 5):
        assert timed[(index, f"y_{index}")].startpoint == f"a_n_{index}"
    for index in (7, 9):
        assert timed[(index, f"y_n_{index}")].delay_ps == pytest.approx(timed[(6, "y_n_6")].delay_ps, abs=1e-9)
        assert timed[(index, f"y_n_{index}")].startpoint == f"a_n_{index}"
    for index in (8, 10):
        assert timed[(index, f"y_n_{index}")].startpoint == f"a_{index}"


def lines_of(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("1300.000   data arrival time", "1300.0x0   data arrival time", "cannot be read"),
    ("^ case_1/stage_1/Y (prism_dr_and2_1)", "^ case_1/stage_1/Y", "cannot be read"),
    ("Path Type: max", "Path Type: min", "no max path"),
    ("Endpoint: y_1 (output port)\n", "", "out of place"),
    ("Startpoint: a_1 (input port)\n", "No paths found.\nStartpoint: a_1 (input port)\n", "all OpenSTA found"),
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
    cut = "Startpoint:".join(block for block in blocks if "Endpoint: y_n_6 " not in block)
    with pytest.raises(chain.ChainError, match="no path to the rise of y_n_6"):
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
            chain.run_sta(LIBERTY, TT, tmp_path, sta=sta)
    else:
        assert len(chain.run_sta(LIBERTY, TT, tmp_path, sta=sta)) == 20


# OpenSTA on a Liberty of scalar delays (see chain.lib; chain_ss.lib has 1.5 times each delay)

@pytest.mark.parametrize("corner, index, start, y_ps, y_n_ps", [
    # a 300 ps late: 400 + 500 + 400 ps to y, 400 + 500 + 100 ps to y_n
    (TT, 2, "a_2", 1300.0, 1000.0),
    # a_n 300 ps late: 350 + 500 + 400 ps to y, 350 + 500 + 100 ps to y_n
    (TT, 3, "a_n_3", 1250.0, 950.0),
    # 600 ps late, the same delays from the late rail
    (TT, 4, "a_4", 1300.0, 1000.0),
    (TT, 5, "a_n_5", 1250.0, 950.0),
    # a falls with a_n late, the mirror of cases 2 and 4
    (TT, 7, "a_n_7", 1000.0, 1300.0),
    (TT, 9, "a_n_9", 1000.0, 1300.0),
    (SS, 2, "a_2", 1950.0, 1500.0),
    (SS, 3, "a_n_3", 1875.0, 1425.0),
    (SS, 5, "a_n_5", 1875.0, 1425.0),
    (SS, 7, "a_n_7", 1500.0, 1950.0),
    (SS, 10, "a_10", 1425.0, 1875.0),
])
def test_sta_times_each_edge_from_the_late_rail(tmp_path, corner, index, start, y_ps, y_n_ps):
    timed = chain.run_sta(LIBERTIES[corner.name], corner, tmp_path)
    assert timed[(index, f"y_{index}")].delay_ps == pytest.approx(y_ps, abs=0.01)
    assert timed[(index, f"y_n_{index}")].delay_ps == pytest.approx(y_n_ps, abs=0.01)
    assert {timed[(index, port)].startpoint for port in (f"y_{index}", f"y_n_{index}")} == {start}


def own_network(liberty, path):
    """The Liberty of finding 15: every output timed from the rails of its own network only."""
    path.write_text("".join(line for line in liberty.read_text().splitlines(keepends=True)
                            if "positive_unate" not in line))
    return path


# the edges that the Liberty of finding 15 times from the early rail, as (case, output, rail)
OWN_NETWORK_EARLY = [(2, "y", "a_n"), (3, "y_n", "a"), (4, "y", "a_n"), (5, "y_n", "a"),
                     (7, "y_n", "a"), (8, "y", "a_n"), (9, "y_n", "a"), (10, "y", "a_n")]


def test_liberty_without_arcs_from_the_other_network_fails(tmp_path, capsys, timed_at):
    liberty = own_network(LIBERTY, tmp_path / "own_network.lib")
    simulated = {key: chain.Simulated(1000.0, 100.0) for key in chain.run_sta(LIBERTY, TT, tmp_path / "full")}
    found = chain.rows(simulated, chain.run_sta(liberty, TT, tmp_path / "sta"))
    assert [(row.case, row.port, row.timed_from) for row in found if row.early] == OWN_NETWORK_EARLY

    printed = printed_at(tmp_path / "printed", timed_at, {TT.name: 0.0, SS.name: 0.0})
    assert chain.main(arguments(tmp_path, liberty, LIBERTY_SS), fake_ngspice(printed)) == 1
    err = capsys.readouterr().err
    assert "tt_025C_1v80: OpenSTA timed 8 edges from the early rail, not from the late one" in err
    assert "has no plan:check:chain_sta row for tt_025C_1v80" in err
    text = (tmp_path / "chain.rst").read_text()
    assert "y rise when a rises, a 300 ps late" in text
    assert "y rise when a rises, a 600 ps late" in text


# Early-rail edges at a corner fail as a share over the limit does, unless the pending list holds the
# chain check open there.
@pytest.mark.parametrize("listed, code", [
    ("", 1),
    ("plan:check:chain_sta:ss_100C_1v60  OpenSTA times y from a when a_n is late", 0),
    ("plan:check:chain_sta  OpenSTA times y from a when a_n is late", 0),
    ("plan:check:chain_sta:tt_025C_1v80  OpenSTA times y from a when a_n is late", 1),
])
def test_early_rail_at_ss_fails_unless_listed(tmp_path, capsys, timed_at, listed, code):
    liberty = own_network(LIBERTY_SS, tmp_path / "own_network_ss.lib")
    timed = {TT.name: timed_at[TT.name], SS.name: chain.run_sta(liberty, SS, tmp_path / "sta")}
    printed = printed_at(tmp_path / "printed", timed, {TT.name: 0.0, SS.name: 0.0})
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:prism_dr_maj3_1  not drawn yet\n" + (listed + "\n" if listed else ""))
    assert chain.main(arguments(tmp_path, LIBERTY, liberty, pending=pending), fake_ngspice(printed)) == code

    captured = capsys.readouterr()
    assert "ss_100C_1v60: OpenSTA timed 8 edges from the early rail, not from the late one" in captured.err
    assert "tt_025C_1v80: OpenSTA timed" not in captured.err
    assert "over the 10% limit" not in captured.out + captured.err
    if code:
        assert "has no plan:check:chain_sta row for ss_100C_1v60" in captured.err
        assert "chain: open at" not in captured.out
    else:
        assert f"chain: open at ss_100C_1v60, listed in {chain.shown(pending)}: {listed}" in captured.out
    report = json.loads((tmp_path / "out" / "report.json").read_text())
    by_corner = {item["corner"]: item for item in report["corners"]}
    assert len(by_corner[SS.name]["early_edges"]) == 8 and by_corner[TT.name]["early_edges"] == []


def test_liberty_warning_fails(tmp_path):
    liberty = tmp_path / "warning.lib"
    liberty.write_text(lines_of(LIBERTY.read_text(), 'related_pin : "B";', 'related_pin : "Q";'))
    with pytest.raises(chain.ChainError, match="reading the Liberty: Warning"):
        chain.run_sta(liberty, TT, tmp_path / "sta")


def test_liberty_of_another_corner_fails(tmp_path):
    liberty = tmp_path / "ss.lib"
    liberty.write_text(lines_of(LIBERTY.read_text(), "nom_voltage : 1.8;", "nom_voltage : 1.6;"))
    with pytest.raises(chain.ChainError, match="nom_voltage of 1.6 V"):
        chain.run_sta(liberty, TT, tmp_path / "sta")


def test_ss_liberty_at_tt_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="of corner ss_100C_1v60, which matches none of tt_025C_1v80"):
        chain.run_sta(LIBERTY_SS, TT, tmp_path / "sta")


def test_missing_liberty_fails(tmp_path, capsys):
    arguments = ["--lib", str(tmp_path / "absent.lib"), "--netlists", str(schematics(tmp_path / "netlists")),
                 "--out", str(tmp_path / "out"), "--report", str(tmp_path / "chain.rst")]
    assert chain.main(arguments, fake_ngspice(tmp_path / "none.txt")) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "chain.rst").exists()


# corners of the Liberty files

@pytest.mark.parametrize("liberty, edits, message", [
    (LIBERTY, [('"tt_025C_1v80";', '"nokit_025C_1v80";')],
     "is of corner nokit_025C_1v80, which matches none of tt_025C_1v80, ss_100C_1v60"),
    (LIBERTY_SS, [("nom_temperature : 100;", "nom_temperature : 25;")],
     "names corner ss_100C_1v60 but has a nom_temperature of 25 C, not 100 C"),
    (LIBERTY_SS, [("nom_voltage : 1.6;", "nom_voltage : 1.8;")], "has a nom_voltage of 1.8 V, not 1.6 V"),
    (LIBERTY_SS, [("nom_voltage : 1.6;", "nom_voltage : 1.6x;")], "gives nom_voltage : 1.6x, which is no number"),
    (LIBERTY_SS, [('  default_operating_conditions : "ss_100C_1v60";\n', "")],
     "gives no default_operating_conditions"),
    (LIBERTY_SS, [("nom_temperature : 100;", "nom_temperature : 100;\n  nom_temperature : 25;")],
     "gives nom_temperature more than once"),
    (LIBERTY_SS, [("nom_voltage : 1.6;", "nom_voltage : 1.6")], "missing ';' after nom_voltage"),
])
def test_liberty_of_no_known_corner_fails(tmp_path, liberty, edits, message):
    text = liberty.read_text()
    for old, new in edits:
        text = lines_of(text, old, new)
    changed = tmp_path / liberty.name
    changed.write_text(text)
    libraries = [changed if path == liberty else path for path in (LIBERTY, LIBERTY_SS)]
    with pytest.raises(chain.ChainError, match=re.escape(message)):
        chain.liberty_corners(libraries, [TT, SS])


def test_each_corner_takes_its_own_liberty_in_either_order():
    assert chain.liberty_corners([LIBERTY_SS, LIBERTY], [TT, SS]) == [(TT, LIBERTY), (SS, LIBERTY_SS)]


def test_missing_ss_liberty_fails(tmp_path, capsys, timed_at):
    printed = printed_at(tmp_path / "printed", timed_at, {TT.name: 0.0, SS.name: 0.0})
    assert chain.main(arguments(tmp_path, LIBERTY), fake_ngspice(printed)) == 1
    assert "no Liberty of corner ss_100C_1v60" in capsys.readouterr().err
    assert not (tmp_path / "chain.rst").exists()
    assert not (tmp_path / "out" / "report.json").exists()


def test_two_liberty_files_of_one_corner_fail(tmp_path, capsys, timed_at):
    copy = tmp_path / "copy.lib"
    shutil.copy(LIBERTY, copy)
    printed = printed_at(tmp_path / "printed", timed_at, {TT.name: 0.0, SS.name: 0.0})
    assert chain.main(arguments(tmp_path, LIBERTY, copy, LIBERTY_SS), fake_ngspice(printed)) == 1
    assert "are both of corner tt_025C_1v80" in capsys.readouterr().err


# comparison

def row(share, port="y"):
    return chain.Row(1, "a rises, rails together", port, "rise", 1000.0, 1000.0 * (1 + share), 100.0, 100.0, "a", "")


@pytest.mark.parametrize("first, second, worst", [(0.12, -0.25, -0.25), (-0.25, 0.12, -0.25), (0.08, 0.03, 0.08)])
def test_worst_difference(first, second, worst):
    found = chain.worst([row(first, "y"), row(second, "y_n")])
    assert found.share == pytest.approx(worst)
    assert ("over" in chain.verdict(found)) is (abs(worst) > chain.LIMIT)


def corner_result(corner, *shares):
    return chain.CornerResult(corner, LIBERTIES[corner.name], 0.25, corner.vdd,
                              [row(share, port) for share, port in zip(shares, ("y", "y_n"))])


@pytest.mark.parametrize("tt_shares, ss_shares, corner, worst", [
    ((0.03, -0.02), (-0.07, 0.01), SS, -0.07),
    ((-0.07, 0.01), (0.03, -0.02), TT, -0.07),
    ((0.02, 0.12), (-0.105, 0.01), TT, 0.12),
    ((0.02, 0.105), (-0.12, 0.01), SS, -0.12),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_share_over_both_corners(tt_shares, ss_shares, corner, worst, reverse):
    results = [corner_result(TT, *tt_shares), corner_result(SS, *ss_shares)]
    if reverse:
        results.reverse()
    result, found = chain.worst_of(results)
    assert (result.corner, found.share) == (corner, pytest.approx(worst))


# A share over the limit at a corner fails unless the pending list holds the chain check open there.
@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
@pytest.mark.parametrize("share, listed, code", [
    (0.12, "", 1), (0.105, "", 1), (0.095, "", 0), (-0.105, "", 1), (-0.095, "", 0),
    (0.12, "plan:check:chain_sta  OpenSTA 12 % late on the xor2 chain", 0),
    (0.12, "plan:check:chain_sta:{corner}  OpenSTA 12 % late", 0),
    (0.12, "plan:check:chain_sta:{other}  OpenSTA 12 % late", 1),
    (0.12, "plan:check:chain_sta:prism_dr_xor2_1  OpenSTA 12 % late", 1),
    (0.12, "plan:check:chain_stack  another key", 1), (0.08, "", 0), (-0.12, "", 1)])
def test_difference_over_the_limit_fails_unless_listed(tmp_path, capsys, timed_at, corner, share, listed, code):
    other = SS if corner == TT else TT
    printed = printed_at(tmp_path / "printed", timed_at, {corner.name: share, other.name: 0.02})
    pending = tmp_path / "pending"
    row_text = listed.format(corner=corner.name, other=other.name)
    pending.write_text("plan:cell:prism_dr_maj3_1  not drawn yet\n" + (row_text + "\n" if row_text else ""))
    assert chain.main(arguments(tmp_path, LIBERTY, LIBERTY_SS, pending=pending), fake_ngspice(printed)) == code

    first = (tmp_path / "chain.rst").read_text().split("\n")[0]
    assert first.startswith(".. Generated by prism.char.chain with 'python -m prism.char.chain --lib ")
    assert re.search(r"at commit \w+", first)
    verdicts = [line for line in capsys.readouterr().out.split("\n") if "worst difference" in line]
    assert [line.split(":")[1].strip() for line in verdicts] == [TT.name, SS.name]
    assert [name for name in (TT.name, SS.name) if any(name in line and "over the 10% limit" in line
                                                       for line in verdicts)] == (
        [corner.name] if abs(share) > chain.LIMIT else [])
    report = json.loads((tmp_path / "out" / "report.json").read_text())
    by_corner = {item["corner"]: item for item in report["corners"]}
    assert by_corner[corner.name]["worst_share"] == pytest.approx(share, abs=1e-5)
    assert by_corner[other.name]["worst_share"] == pytest.approx(0.02, abs=1e-5)


def test_a_missing_pending_list_fails_an_over_limit_result(tmp_path, capsys, timed_at):
    printed = printed_at(tmp_path / "printed", timed_at, {TT.name: 0.0, SS.name: 0.2})
    assert chain.main(arguments(tmp_path, LIBERTY, LIBERTY_SS, pending=tmp_path / "absent"),
                      fake_ngspice(printed)) == 1
    assert "can't read" in capsys.readouterr().err


def test_report_gives_each_corner(tmp_path, timed_at):
    printed = printed_at(tmp_path / "printed", timed_at, {TT.name: 0.03, SS.name: -0.06})
    assert chain.main(arguments(tmp_path, LIBERTY_SS, LIBERTY), fake_ngspice(printed)) == 0

    report = json.loads((tmp_path / "out" / "report.json").read_text())
    assert (report["worst_corner"], report["worst_share"]) == (SS.name, pytest.approx(-0.06, abs=1e-5))
    found = [(item["corner"], item["section"], item["vdd"], item["temp"], Path(item["liberty"]).name,
              item["input_levels"], len(item["rows"])) for item in report["corners"]]
    assert found == [(TT.name, "tt", 1.8, 25.0, "chain.lib", [0.25, 1.8], 20),
                     (SS.name, "ss", 1.6, 100.0, "chain_ss.lib", [0.25, 1.6], 20)]
    # the ss Liberty's delays are 1.5 times tt's, so each corner was timed from its own file
    tt_rows, ss_rows = (item["rows"] for item in report["corners"])
    assert [ss["sta_ps"] / tt["sta_ps"] for tt, ss in zip(tt_rows, ss_rows)] == pytest.approx([1.5] * 20)

    text = (tmp_path / "chain.rst").read_text()
    assert "Results at tt_025C_1v80\n" in text and "Results at ss_100C_1v60\n" in text
    assert "reported but does not fail" not in text
    assert ("A share above 10% at a corner, or an output edge that OpenSTA times from the earlier rail, fails the "
            "check unless ``signoff/pending`` lists") in " ".join(text.split())
    assert "by 300 and 600 ps" in text


@pytest.mark.parametrize("old, new, message", [
    ("delay_2_y = ", "delay_2_y = x", "chain at ss_100C_1v60: the measurement delay_2_y did not come out"),
    ("TEMP = 100.000000", "TEMP = 25.000000", "chain at ss_100C_1v60 ran at 25.000000 C, not 100 C"),
    ("slew_7_y_n = ", "slew_7_y_nn = ", "chain at ss_100C_1v60: ngspice printed no slew_7_y_n"),
    ("delay_10_y = ", "delay_10_y = x", "chain at ss_100C_1v60: the measurement delay_10_y did not come out"),
])
def test_garbled_ss_run_fails(tmp_path, capsys, timed_at, old, new, message):
    printed = printed_at(tmp_path / "printed", timed_at, {TT.name: 0.0, SS.name: 0.0})
    ss = printed / f"{SS.name}.txt"
    ss.write_text(lines_of(ss.read_text(), old, new))
    assert chain.main(arguments(tmp_path, LIBERTY, LIBERTY_SS), fake_ngspice(printed)) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "chain.rst").exists()


# ngspice

def test_missing_netlist_fails(tmp_path):
    folder = schematics(tmp_path / "netlists")
    (folder / f"{chain.XOR2}.spice").unlink()
    with pytest.raises(chain.ChainError, match="no netlist .*prism_dr_xor2_1.spice"):
        chain.simulate(folder, tmp_path / "run", TT, ngspice=fake_ngspice(tmp_path / "none.txt"))


@pytest.mark.parametrize("skip, missing, message", [
    ("everything", None, "printed no measurement"),
    ("delay_1_y", None, "printed no delay_1_y"),
    ("slew_6_y_n", None, "printed no slew_6_y_n"),
    (None, "delay_8_y", "delay_8_y did not come out"),
    (None, "slew_9_y_n", "slew_9_y_n did not come out"),
])
def test_run_without_a_measurement_fails(tmp_path, skip, missing, message):
    printed = tmp_path / "printed.txt"
    printed.write_text("Doing analysis at TEMP = 25.000000\n" if skip == "everything" else measured(skip=skip,
                                                                                                    missing=missing))
    with pytest.raises(chain.ChainError, match=message):
        chain.simulate(schematics(tmp_path / "netlists"), tmp_path / "run", TT, ngspice=fake_ngspice(printed))


# the stated high level of an output is VDD less 50 mV
@pytest.mark.parametrize("corner, end, message", [
    (TT, "1.700000e+00", "y_1 ends at 1.700 V"), (TT, "1.760000e+00", None),
    (SS, "1.540000e+00", "y_1 ends at 1.540 V"), (SS, "1.560000e+00", None)])
def test_output_short_of_its_level_fails(tmp_path, corner, end, message):
    printed = tmp_path / "printed.txt"
    printed.write_text(lines_of(measured(corner=corner), f"end_1_y = {corner.vdd:e}", f"end_1_y = {end}"))
    run = (schematics(tmp_path / "netlists"), tmp_path / "run", corner)
    if message:
        with pytest.raises(chain.ChainError, match=message):
            chain.simulate(*run, ngspice=fake_ngspice(printed))
    else:
        assert len(chain.simulate(*run, ngspice=fake_ngspice(printed))) == 20


def test_ss_deck_takes_its_section_temperature_supply_and_levels(tmp_path):
    paths = chain.netlist_paths(schematics(tmp_path / "netlists"))
    pins = chain.stage_levels(chain.read_config(chain.CONFIG), SS.vdd)
    assert pins[0]["A"] == (0.25, 1.6)
    deck = chain.deck(paths, SS, pins, [BY_INDEX[1]])
    lines = deck.split("\n")
    assert lines[0].endswith(" at ss_100C_1v60")
    assert any(line.endswith('parameters_fet_ss.spice"') for line in lines)
    assert not any("_tt.spice" in line for line in lines)
    assert {".temp 100", "vpwr vpwr 0 1.6", "vside_1_b side_1_b 0 1.6", "vside_1_b_n side_1_b_n 0 0.25"} <= set(lines)
    assert "va_1 a_1 0 pwl(0 0.25 5e-10 0.25 5.70312e-10 1.6)" in lines
    # delays run from VDD/2
    assert any("trig v(a_1) val=0.8 rise=1" in line for line in lines)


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
    coarse = chain.simulate(netlists, tmp_path / "coarse", TT, cases=[case])

    # the same chain at a quarter of the step, measured from its waveforms here
    paths = chain.netlist_paths(netlists)
    pins = chain.stage_levels(chain.read_config(chain.CONFIG), TT.vdd)
    deck = chain.deck(paths, TT, pins, [case], step_ps=chain.STEP_PS / 4)
    tran = next(line for line in deck.split("\n") if line.startswith("tran "))
    waves = "set wr_singlescale\n" + tran + "\nwrdata waves.txt v(a_n_3) v(y_3) v(y_n_3)"
    spice.run(deck.replace(tran, waves), tmp_path / "fine", TT.temp)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "fine" / "waves.txt").read_text().split("\n")
            if line.strip() and not line.lstrip().startswith(("t", "v"))]
    times, late, y, y_n = zip(*rows)
    low, high = pins[0]["A_N"]
    start = crossing(times, late, (low + high) / 2, False, 0.0)
    vdd = TT.vdd
    for port, volts, rising in (("y_3", y, True), ("y_n_3", y_n, False)):
        fine = (crossing(times, volts, vdd / 2, rising, start) - start) * 1e12
        assert coarse[(3, port)].delay_ps == pytest.approx(fine, rel=0.02)
        assert 100 < fine < 3000


def test_ngspice_error_fails(tmp_path):
    printed = tmp_path / "printed.txt"
    printed.write_text("Error: unknown subckt: xstage_1 a a_n side_1_b prism_dr_and2_1\n" + measured())
    with pytest.raises(chain.ChainError, match="unknown subckt"):
        chain.simulate(schematics(tmp_path / "netlists"), tmp_path / "run", TT, ngspice=fake_ngspice(printed))
