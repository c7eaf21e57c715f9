import itertools
import math
import re
import tomllib
from pathlib import Path

import pytest

from prism import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
IDEAL = CASES / "ideal_cells.spice"
VDD = 1.8
RC = 1e-9


# deck text

def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


def joined(text):
    return re.sub(r"\n\+", " ", text)


def printed(text):
    """Names that a deck prints as 'name = number'."""
    return set(re.findall(r'^\s*echo\s+"(\w+) = ', text, re.M))


def parameters(text):
    return re.findall(r"^\.param\s+(\w+)\s*=", text, re.M)


def targets(text):
    (line,) = re.findall(r"^compose targets values (.+)$", text, re.M)
    return [float(value) for value in line.split()]


def pattern(text):
    """Symbols of the dfe_reversal pattern, one for each launch, from the level after each ramp."""
    (source,) = re.findall(r"^vpattern pattern 0 pwl\((.*)\)$", joined(text), re.M)
    words = source.split()
    levels = [words[1]] + words[5::4]
    return [{"{vdd}": 1, "0": 0}[level] for level in levels]


def histories(symbols, length, first):
    return {tuple(symbols[index - length + 1:index + 1]) for index in range(max(first, length - 1), len(symbols))}


def with_cells(text, cells):
    """The deck with the stand-in cells and the supply that signoff would give it."""
    end = text.rindex(".end")
    return text[:end] + cells + f"\n.param vdd={VDD}\n.end\n"


def ideal(tap="200m", offset="0"):
    cells = IDEAL.read_text()
    cells = cells.replace("params: offset=0 tap=200m", f"params: offset={offset} tap={tap}")
    return cells.replace("params: offset=0 tap=0", f"params: offset={offset} tap=0")


def run(text, folder):
    return spice.figures(spice.run(text, folder))


# the configuration's rows

def rows():
    found = []
    for path in (ROOT / "signoff" / "prism.limits.toml", ROOT / "signoff" / "prism.toml"):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def bench_names():
    return {bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "prism.toml").read_text()).get("bench", [])}


REGISTER_ROWS = [row for row in rows() if row["figure"].split(".")[0] in
                 ("sa_resolve", "sadfe_resolve", "crossing_resolve", "dfe_reversal")]


def test_the_register_rows_are_there():
    assert len(REGISTER_ROWS) == 12


@pytest.mark.parametrize("row", REGISTER_ROWS, ids=lambda row: row["name"])
def test_every_row_figure_is_printed(row):
    bench, name = row["figure"].split(".")
    assert bench in bench_names()
    assert name in printed(deck(bench))


@pytest.mark.parametrize("name", ["sa_resolve", "sadfe_resolve", "crossing_resolve"])
def test_the_stated_input_is_one_parameter(name):
    text = deck(name)
    assert parameters(text).count("vin_mv") == 1
    sources = re.findall(r"^vd\w* d\w* 0 pwl\(.*$", text, re.M)
    assert sources and all("vin_mv/2000" in source for source in sources)


# pattern and targets of dfe_reversal

def test_the_pattern_holds_every_history():
    text = deck("dfe_reversal")
    symbols = pattern(text)
    first = int(re.search(r"^\.param first_checked=(\d+)", text, re.M)[1])
    assert len(symbols) == int(re.search(r"^\.param symbols=(\d+)", text, re.M)[1])
    assert histories(symbols, 3, first) == set(itertools.product((0, 1), repeat=3))
    assert histories(symbols, 4, first) == set(itertools.product((0, 1), repeat=4))


def test_a_pattern_without_a_history_is_found():
    symbols = [1, 1, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0]
    assert (0, 0, 0) not in histories(symbols, 3, 3)


def test_the_targets_span_the_crossing():
    found = targets(deck("dfe_reversal"))
    assert len(found) >= 5
    assert all(0 < target < 1 for target in found)
    assert any(target < 0.5 for target in found) and any(target > 0.5 for target in found)


# hand checks on ideal cells

def reversal_model(symbols, omega, tap, first):
    """Errors of a sampler with and without a tap, and the mean omega after three equal symbols,
    from equation 7 of the E-PTL paper at one sample a period."""
    a = VDD
    levels = [a if symbol else -a for symbol in symbols]
    seen = [levels[0]]
    for level in levels[1:]:
        seen.append((1 - omega) * level + omega * seen[-1])
    errors = errors_sa = 0
    stored = 1
    omegas = []
    for index in range(1, len(levels)):
        decided = 1 if seen[index] - tap * stored > 0 else -1
        if index >= first:
            errors += decided != (1 if symbols[index] else -1)
            errors_sa += (seen[index] > 0) != bool(symbols[index])
            if symbols[index] != symbols[index - 1] and len(set(symbols[index - 3:index])) == 1:
                omegas.append((1 - seen[index] * (1 if symbols[index] else -1) / a) / 2)
        stored = decided
    return errors, errors_sa, sum(omegas) / len(omegas)


def test_the_model_counts_by_hand():
    # a settled fall at omega 0.6 leaves -0.2 a, which a tap of 0.4 a turns right
    assert reversal_model([1, 1, 1, 1, 0], 0.6, 0.72, 4)[:2] == (0, 1)
    assert reversal_model([1, 1, 1, 1, 0], 0.6, 0.0, 4)[:2] == (1, 1)


# Every margin of the model at these targets is at least 65 mV, while the ideal register samples
# about 3 ps before the clock's midpoint, where the RC chain moves at most 2.5 mV/ps.
HAND_TARGETS = [0.3, 0.4, 0.45, 0.52, 0.65]


def test_reversals_by_hand(tmp_path):
    text = deck("dfe_reversal")
    text = re.sub(r"^compose targets values .*$", "compose targets values " + " ".join(map(str, HAND_TARGETS)),
                  text, flags=re.M)
    figures = run(with_cells(text, ideal(tap="200m")), tmp_path)
    symbols = pattern(text)
    first = int(re.search(r"^\.param first_checked=(\d+)", text, re.M)[1])
    expected = [reversal_model(symbols, omega, 0.2, first) for omega in HAND_TARGETS]
    for index, (omega, (errors, errors_sa, measured)) in enumerate(zip(HAND_TARGETS, expected), 1):
        assert figures[f"period_{index}_ps"] == pytest.approx(-RC * math.log(omega) * 1e12, rel=2e-3)
        assert figures[f"omega_{index}"] == pytest.approx(measured, abs=5e-3)
        assert figures[f"errors_{index}"] == errors
        assert figures[f"errors_sa_{index}"] == errors_sa
    assert figures["errors"] == sum(item[0] for item in expected) == 1
    assert figures["errors_sa"] == sum(item[1] for item in expected) == 4
    assert figures["settled_mv"] == pytest.approx(VDD * 1000, rel=1e-3)


@pytest.mark.parametrize("offset, wrong", [("0", 0), ("60m", 2), ("-60m", 2)])
def test_sa_resolve_by_hand(tmp_path, offset, wrong):
    figures = run(with_cells(deck("sa_resolve"), ideal(offset=offset)), tmp_path)
    assert figures["vin_mv"] == 50
    assert figures["wrong"] == wrong
    window = 2300
    assert 0 < figures["decide_ps"] < 100 if wrong == 0 else figures["decide_ps"] == window


@pytest.mark.parametrize("tap, wrong", [("30m", 0), ("60m", 4)])
def test_sadfe_resolve_by_hand(tmp_path, tap, wrong):
    # a tap above the stated input turns every repeat
    figures = run(with_cells(deck("sadfe_resolve"), ideal(tap=tap)), tmp_path)
    assert figures["wrong"] == wrong
    assert 0 < figures["decide_ps"] < 100
    assert 0 < figures["sense_ps"] < 100 if wrong == 0 else figures["sense_ps"] == 2300


@pytest.mark.parametrize("tap, repeats", [("30m", 0), ("60m", 2)])
def test_crossing_resolve_by_hand(tmp_path, tap, repeats):
    # complementary rails of the ideal gates cross at VDD/2
    figures = run(with_cells(deck("crossing_resolve"), ideal(tap=tap)), tmp_path)
    assert figures["cross_rise_mv"] == pytest.approx(VDD / 2 * 1000, abs=1)
    assert figures["cross_fall_mv"] == pytest.approx(VDD / 2 * 1000, abs=1)
    assert figures["sa_wrong"] == 0 and figures["sadfe_wrong"] == 0
    assert figures["repeat_wrong"] == repeats
