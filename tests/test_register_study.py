import re
import sys
from pathlib import Path

import pytest

from prism import spice
from prism.studies import register

ROOT = Path(__file__).resolve().parents[1]
TT = register.SIGNOFF_CORNERS[0]
SS = register.SIGNOFF_CORNERS[1]
NETLIST = register.Netlist(register.SADFE, "", "case")


def step(at):
    return lambda differential: int(differential > at)


# bisection
def test_threshold_of_a_known_step():
    found = register.threshold(NETLIST, TT, 0.9, 0, None, decider=step(0.0123))
    assert abs(found - 0.0123) <= register.RESOLUTION_V


@pytest.mark.parametrize("decider", [lambda differential: 0, lambda differential: 1,
                                     lambda differential: int(differential < 0)])
def test_threshold_that_cannot_bracket_fails(decider):
    with pytest.raises(register.StudyError, match="no threshold"):
        register.threshold(NETLIST, TT, 0.9, 1, None, decider=decider)


def test_no_decision_counts_as_zero():
    decider = lambda differential: 1 if differential > 0.02 else (None if differential > -0.01 else 0)
    assert abs(register.threshold(NETLIST, TT, 0.9, 0, None, decider=decider) - 0.02) <= register.RESOLUTION_V


def test_threshold_just_inside_the_span_is_found():
    found = register.threshold(NETLIST, TT, 0.9, 0, None, decider=step(register.SPAN_V - 0.001))
    assert abs(found - (register.SPAN_V - 0.001)) <= register.RESOLUTION_V


def test_threshold_just_past_the_span_fails():
    with pytest.raises(register.StudyError):
        register.threshold(NETLIST, TT, 0.9, 0, None, decider=step(register.SPAN_V + 0.001))


# tap and offset by hand
def test_tap_and_offset():
    tap = register.Tap(after_0=-0.030, after_1=0.020)
    assert tap.tap == pytest.approx(0.025)
    assert tap.offset == pytest.approx(-0.005)


def test_tap_of_the_wrong_sense_is_negative():
    assert register.Tap(after_0=0.010, after_1=-0.010).tap < 0


# worst of
@pytest.mark.parametrize("values, expected", [([0.003, -0.012, 0.008], (-0.012, 1)),
                                              ([-0.012, 0.003, 0.008], (-0.012, 0)),
                                              ([0.008, 0.003, -0.012], (-0.012, 2))])
def test_worst_is_the_largest_magnitude_in_any_order(values, expected):
    assert register.worst(values) == expected


def test_worst_of_equals_is_the_first():
    assert register.worst([0.01, -0.01]) == (0.01, 0)


def test_worst_of_nothing_fails():
    with pytest.raises(register.StudyError):
        register.worst([])


# inputs
def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(register.StudyError, match="no extracted netlist"):
        register.extracted(register.SADFE, tmp_path)


def test_edit_of_a_missing_device_fails():
    with pytest.raises(register.StudyError, match="no device XM9"):
        register.schematic(register.SADFE, {"XM9": register.with_model(register.PFET_HVT)})


def test_model_edit_reaches_only_the_named_devices():
    text = register.schematic(register.SADFE, {"XPFRD": register.with_model(register.PFET_HVT)})
    found = register.devices(text)
    assert found["XPFRD"][4] == register.PFET_HVT
    assert found["XPFRN"][4] == register.PFET


def test_silent_ngspice_fails(tmp_path):
    silent = tmp_path / "silent.py"
    silent.write_text("import sys\n")
    netlist = register.Netlist(register.SADFE, register.schematic(register.SADFE), "silent")
    with pytest.raises(spice.SpiceError, match="printed no figure"):
        register.decide(netlist, TT, 0.9, 0.05, 0, tmp_path / "run", ngspice=(sys.executable, str(silent)))


def test_garbled_figure_fails(tmp_path):
    garbled = tmp_path / "garbled.py"
    garbled.write_text("print('stored_q = 0.0')\nprint('q = nan')\nprint('q_n = 1.8')\n")
    netlist = register.Netlist(register.SADFE, register.schematic(register.SADFE), "garbled")
    with pytest.raises(spice.SpiceError, match="no number"):
        register.decide(netlist, TT, 0.9, 0.05, 0, tmp_path / "run", ngspice=(sys.executable, str(garbled)))


def test_first_cycle_that_stored_nothing_fails(tmp_path):
    wrong = tmp_path / "wrong.py"
    wrong.write_text("print('stored_q = 0.0')\nprint('q = 1.8')\nprint('q_n = 0.0')\n")
    netlist = register.Netlist(register.SADFE, register.schematic(register.SADFE), "wrong")
    with pytest.raises(register.StudyError, match="did not store 1"):
        register.decide(netlist, TT, 0.9, 0.05, 1, tmp_path / "run", ngspice=(sys.executable, str(wrong)))


# hand check of the offset method: a 12 mV source in series with D moves the threshold by 12 mV
def test_series_source_moves_the_threshold_by_its_value(tmp_path):
    netlist = register.Netlist(register.SA, register.schematic(register.SA), "check")
    found = [register.threshold(netlist, TT, 0.9, 0, tmp_path / f"offset_{offset}", offset=offset, span=0.1)
             for offset in (0.0, 0.012)]
    assert found[0] - found[1] == pytest.approx(0.012, abs=0.001)


# second simulation of the pair current: one pair device alone, its source at the fixture's tail
def test_pair_current_against_one_device(tmp_path):
    current = register.pair_current(register.SADFE, SS, 0.8, tmp_path / "fixture")
    text = register.schematic(register.SADFE)
    deck = register.pair_current_deck(text, register.SADFE, SS[1], SS[2], SS[3], 0.8)
    deck = deck.replace("print abs(i(va)) abs(i(vb))", "print v(tail)")
    log = spice.run(deck, tmp_path / "tail", SS[3])
    tail = float(re.search(r"v\(tail\)\s*=\s*(" + spice.NUMBER + ")", log)[1])
    device = register.devices(text)["XPD"]
    single = f"""one device
{spice.section(SS[1])}
.temp {SS[3]}
vs s 0 {tail}
vg g 0 0.8
vd d 0 0
vb b 0 {SS[2]}
x1 d g s b {device[4]} w={device[5]['w']:g} l={device[5]['l']:g} mult={device[5]['m']:g} m={device[5]['m']:g}
.control
op
print abs(i(vd))
.endc
.end
"""
    log = spice.run(single, tmp_path / "single", SS[3])
    alone = float(re.search(r"abs\(i\(vd\)\)\s*=\s*(" + spice.NUMBER + ")", log)[1])
    assert current == pytest.approx(alone, rel=0.02)
    assert current > 1e-6


def test_no_threshold_is_reported_as_none(monkeypatch):
    def dead(*arguments):
        raise register.NoThreshold("no threshold")
    monkeypatch.setattr(register, "threshold", dead)
    assert register.threshold_or_none(NETLIST, TT, 0.9, 0, None) is None
    tap = register.Tap(None, 0.01)
    assert not tap.decided and tap.tap is None and tap.offset is None


def test_other_errors_are_not_swallowed(monkeypatch):
    def broken(*arguments):
        raise spice.SpiceError("ngspice crashed")
    monkeypatch.setattr(register, "threshold", broken)
    with pytest.raises(spice.SpiceError):
        register.threshold_or_none(NETLIST, TT, 0.9, 0, None)
