"""Sizing study of the sense-amplifier registers: input pair, tap and offset."""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from prism import cells as cell_table, repository, spice

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "register"
REPORT = ROOT / "doc" / "results" / "register.rst"
COMMAND = "make register"
SADFE, SA = "prism_sadfe_1", "prism_sa_1"
REGISTERS = (SADFE, SA)
PFET, PFET_HVT, NFET = cell_table.PFET, cell_table.PFET_HVT, cell_table.NFET

# supplies: (name, model section, vdd, temp)
SIGNOFF_CORNERS = (("tt", "tt", 1.8, 25.0), ("ss", "ss", 1.6, 100.0))
STUDY_CORNERS = (("tt", "tt", 1.2, 25.0), ("ss", "ss", 1.2, 100.0), ("tt", "tt", 1.0, 25.0), ("ss", "ss", 1.0, 100.0))
STATED_V = 0.05
LOW_LEVEL_V = 0.25
# input common modes below mid-rail, where a gate's rails cross (design review, finding 11)
CROSSING_LEVELS_V = (0.05, 0.15, 0.25)

SAMPLES = 30
SEED = 1
PROCESSES = 6

# bisection of the differential input
SPAN_V = 0.3
RESOLUTION_V = 0.0005
# CLK high long enough for a decision within a millivolt of the threshold: at 1.0 and 1.2 V the
# amplifier regenerates several times slower than at 1.6 V
HIGH_NS = 4.0
LOW_SUPPLY_HIGH_NS = 12.0
LOW_SUPPLY_V = 1.5
# a decided register has its outputs this far apart, as a share of VDD
DECIDED = 0.8
NO_DECISION = "no decision"

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.I)


class StudyError(Exception):
    pass


class NoThreshold(StudyError):
    """Both ends of the span gave the same decision, or none."""


# netlists

@dataclass(frozen=True)
class Netlist:
    """One register's subcircuit text, as drawn (the extracted netlist) or as a variant of its schematic."""
    cell: str
    text: str
    label: str


def schematic(cell, edits=None):
    """The cell's schematic, with each device line named in `edits` rewritten by its function."""
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise StudyError(f"{cell}: no schematic at {path.relative_to(ROOT)}") from None
    edits = dict(edits or {})
    out = []
    for line in lines:
        match = DEVICE.match(line)
        if match and match[1] in edits:
            line = edits.pop(match[1])(line)
        out.append(line)
    if edits:
        raise StudyError(f"{cell}: the schematic has no device {', '.join(sorted(edits))}")
    return "\n".join(out) + "\n"


def extracted(cell, folder):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{cell}: no extracted netlist at {path} (run signoff extract first)")
    return path.read_text()


def devices(text):
    """{instance: (drain, gate, source, body, model, {parameter: value})} of a schematic."""
    found = {}
    for line in text.split("\n"):
        if match := DEVICE.match(line):
            parameters = dict(re.findall(r"(\w+)=(\S+)", match[7]))
            found[match[1]] = (*match.group(2, 3, 4, 5, 6), {k: float(v) for k, v in parameters.items()})
    return found


def with_model(model):
    return lambda line: re.sub(r"sky130_fd_pr__\w+", model, line, count=1)


# decision deck

def decision_deck(netlist, section, vdd, temp, common, differential, stored, seed=None, offset=0.0):
    """Two cycles: settled full-swing rails store `stored`, then `differential` at `common` is decided.

    `offset` is a source in series with D, for the hand check of the method.
    """
    high = HIGH_NS if vdd >= LOW_SUPPLY_V else LOW_SUPPLY_HIGH_NS
    period = 2 * high + 1
    first, second = 0.5, 0.5 + period
    d1, dn1 = (vdd, 0.0) if stored else (0.0, vdd)
    d2, dn2 = common + differential / 2, common - differential / 2
    clock = " ".join(f"{t:.4g}n {v:g}" for t, v in (
        (0, 0), (first, 0), (first + 0.05, vdd), (first + high, vdd), (first + high + 0.05, 0),
        (second, 0), (second + 0.05, vdd), (second + high, vdd), (second + high + 0.05, 0)))
    change = first + high + 0.5
    control = "\n".join(([f"setseed {seed}", "reset"] if seed is not None else []) + [
        f"tran 5p {second + high + 0.5:.4g}n",
        f"meas tran stored_q find v(q) at={second - 0.1:.4g}n",
        f"meas tran q find v(q) at={second + high - 0.05:.4g}n",
        f"meas tran q_n find v(q_n) at={second + high - 0.05:.4g}n"])
    return f"""register decision
{spice.section(section + ("_mm" if seed is not None else ""))}
{netlist.text}
.temp {temp}
vpwr vpwr 0 {vdd}
vclk clk 0 pwl({clock})
vd d0 0 pwl(0 {d1} {change}n {d1} {change + 0.05}n {d2})
vdn dn 0 pwl(0 {dn1} {change}n {dn1} {change + 0.05}n {dn2})
voffset d d0 {offset}
x1 clk d dn 0 0 vpwr vpwr q q_n {netlist.cell}
cq q 0 5f
cq_n q_n 0 5f
.control
{control}
.endc
.end
"""


def decide(netlist, point, common, differential, stored, folder, seed=None, offset=0.0, ngspice=("ngspice",)):
    """1 or 0, or None for no decision, at the end of the second cycle."""
    _, section, vdd, temp = point
    log = spice.run(decision_deck(netlist, section, vdd, temp, common, differential, stored, seed, offset), folder,
                    temp, ngspice, what=f"{netlist.cell} at {point[0]} {vdd:g} V")
    values = spice.figures(log, spice.MEASURE)
    q, q_n, before = (spice.figure(values, name, f"{netlist.cell} decision") for name in ("q", "q_n", "stored_q"))
    if (before > vdd / 2) != bool(stored):
        raise StudyError(f"{netlist.cell} at {point[0]} {vdd:g} V: the first cycle did not store {stored}")
    if abs(q - q_n) < DECIDED * vdd:
        return None
    return int(q > q_n)


def threshold(netlist, point, common, stored, folder, seed=None, offset=0.0, span=SPAN_V, resolution=RESOLUTION_V,
              ngspice=("ngspice",), decider=None):
    """The differential input at which the decision turns from 0 to 1, by bisection.

    A run with no decision counts as 0. Both ends of the span must decide, or there is no threshold.
    """
    decider = decider or (lambda differential: decide(netlist, point, common, differential, stored, folder, seed,
                                                      offset, ngspice))
    low, high = -span, span
    if decider(low) != 0 or decider(high) != 1:
        raise NoThreshold(f"{netlist.cell} at {point[0]} {point[2]:g} V, {common:.3g} V: no threshold within "
                         f"+-{span * 1e3:.0f} mV after a stored {stored}")
    while high - low > resolution:
        middle = (low + high) / 2
        if decider(middle) == 1:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@dataclass
class Tap:
    """Thresholds after each stored decision: half their difference is the tap, their mean the offset."""
    after_0: float
    after_1: float

    @property
    def decided(self):
        return self.after_0 is not None and self.after_1 is not None

    @property
    def tap(self):
        return (self.after_1 - self.after_0) / 2 if self.decided else None

    @property
    def offset(self):
        return (self.after_1 + self.after_0) / 2 if self.decided else None


def worst(values, key=abs):
    """The value of largest `key` and its index; the first of equals."""
    if not values:
        raise StudyError("no values to take the worst of")
    index = max(range(len(values)), key=lambda k: (key(values[k]), -k))
    return values[index], index


# runs

def pool_map(function, jobs, processes):
    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def threshold_or_none(*arguments):
    """The threshold, or None where the register makes no decision across the whole span."""
    try:
        return threshold(*arguments)
    except NoThreshold:
        return None


def tap_runs(netlist, points, commons, folder, processes, seed=None):
    """{(point name, vdd, common): Tap}; a stored decision with no threshold leaves None in the Tap."""
    jobs = []
    for point in points:
        for common in commons(point[2]):
            for stored in (0, 1):
                name = f"{netlist.label}_{point[0]}_{point[2]:g}_{common:.3f}_{stored}" + (f"_s{seed}" if seed else "")
                jobs.append((netlist, point, common, stored, Path(folder) / name, seed))
    found = pool_map(threshold_or_none, jobs, processes)
    taps = {}
    for (_, point, common, stored, _, _), value in zip(jobs, found):
        taps.setdefault((point[0], point[2], common), {})[stored] = value
    return {key: Tap(pair[0], pair[1]) for key, pair in taps.items()}


def offset_runs(netlist, point, common, folder, processes, samples=SAMPLES, seed=SEED):
    jobs = [(netlist, point, common, stored, Path(folder) / f"{netlist.label}_mc_{seed + k}_{stored}", seed + k)
            for k in range(samples) for stored in (0, 1)]
    found = pool_map(threshold, jobs, processes)
    return [Tap(found[2 * k], found[2 * k + 1]) for k in range(samples)]


def pair_current_deck(text, cell, section, vdd, temp, common, model=None):
    """The tail and the main pair of the schematic with the arms held at their reset level; prints each
    device's current at the start of evaluation. `model` swaps in another device type, drawn as its mirror."""
    found = devices(text)
    try:
        tail, d_side, d_n_side = found["XPT"], found["XPD"], found["XPDN"]
    except KeyError as missing:
        raise StudyError(f"{cell}: the schematic has no device {missing.args[0]}") from None

    def size(device):
        parameters = device[5]
        return f"w={parameters['w']:g} l={parameters['l']:g} mult={parameters.get('m', 1):g} m={parameters.get('m', 1):g}"

    if model is None or model.startswith("sky130_fd_pr__pfet"):
        pair_model = model or d_side[4]
        body = f"""xt tail 0 vpwr vpwr {tail[4]} {size(tail)}
xd arm_r d tail vpwr {pair_model} {size(d_side)}
xdn arm_s d_n tail vpwr {pair_model} {size(d_n_side)}
va arm_r 0 0
vb arm_s 0 0"""
    else:
        body = f"""xt tail vpwr 0 0 {NFET} {size(tail)}
xd arm_r d tail 0 {model} {size(d_side)}
xdn arm_s d_n tail 0 {model} {size(d_n_side)}
va vpwr arm_r 0
vb vpwr arm_s 0"""
    return f"""pair current
{spice.section(section)}
.temp {temp}
vpwr vpwr 0 {vdd}
vd d 0 {common}
vdn d_n 0 {common}
{body}
.control
op
print abs(i(va)) abs(i(vb))
.endc
.end
"""


def pair_current(cell, point, common, folder, model=None, ngspice=("ngspice",)):
    """Current of one side of the input pair, in A."""
    _, section, vdd, temp = point
    log = spice.run(pair_current_deck(schematic(cell), cell, section, vdd, temp, common, model), folder, temp, ngspice,
                    what=f"{cell} pair current")
    match = re.search(r"abs\(i\(va\)\)\s*=\s*(" + spice.NUMBER + r")", log)
    if not match:
        raise StudyError(f"{cell} pair current: ngspice printed no current (see {folder}/run.log)")
    return float(match[1])


# report

def commons_at(vdd):
    return (*CROSSING_LEVELS_V, vdd / 2, (vdd + LOW_LEVEL_V) / 2)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/extracted", help="extracted netlists of the registers")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=PROCESSES)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        return run(Path(args.netlists), out, Path(args.report), args.samples, args.jobs)
    except (StudyError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def run(netlists, out, report, samples, jobs):
    commit = repository.commit()
    drawn = {cell: Netlist(cell, extracted(cell, netlists), cell) for cell in REGISTERS}
    sections = []

    # pair type and length
    rows = []
    for point in SIGNOFF_CORNERS[1:] + STUDY_CORNERS:
        for common in (CROSSING_LEVELS_V[0], CROSSING_LEVELS_V[1], point[2] / 2):
            currents = [pair_current(SADFE, point, common, out / f"pair_{point[0]}_{point[2]:g}_{common:.3f}_{tag}", model)
                        for tag, model in (("p", None), ("n", NFET))]
            rows.append([f"{point[0]}, {point[2]:g} V", f"{common:.3f}", f"{currents[0] * 1e6:.1f}", f"{currents[1] * 1e6:.3g}"])
    sections.append(("Input pair type", "Current of one side of the drawn input pair at the start of evaluation, "
                     "with its arm at the reset level, against an nfet_01v8 pair of the same size mirrored "
                     "(schematic, nominal models).",
                     table(["corner and supply", "input common mode (V)", "pfet_01v8 pair (uA)", "nfet_01v8 pair (uA)"],
                           rows)))

    rows = []
    for length in (0.15, 0.25, 0.5):
        # one device of the same total gate area, since a finger of a third of the width has no model bin
        widen = lambda line, length=length: re.sub(
            r"w=(\S+) l=(\S+) m=(\S+)",
            lambda m: f"w={float(m[1]) * float(m[3]) * float(m[2]) / length:.3g} l={length:g} m=1", line)
        for point in (SIGNOFF_CORNERS[1], STUDY_CORNERS[1]):
            text = schematic(SADFE, {"XPD": widen, "XPDN": widen})
            deck_text = pair_current_deck(text, SADFE, point[1], point[2], point[3], point[2] / 2)
            log = spice.run(deck_text, out / f"length_{length:g}_{point[2]:g}", point[3], what="pair length")
            match = re.search(r"abs\(i\(va\)\)\s*=\s*(" + spice.NUMBER + r")", log)
            if not match:
                raise StudyError("pair length: ngspice printed no current")
            rows.append([f"{length:g}", f"{point[0]}, {point[2]:g} V", f"{float(match[1]) * 1e6:.1f}"])
    sections.append(("Input pair length", "Current of one side of the input pair at VDD/2 for the same gate area "
                     "at three lengths (schematic, nominal models).",
                     table(["L (um)", "corner and supply", "current (uA)"], rows)))

    # taps
    variants = [drawn[SADFE],
                Netlist(SADFE, schematic(SADFE, {name: with_model(PFET_HVT) for name in ("XPFRD", "XPFRN", "XPFSD", "XPFSN")}),
                        "hvt_feedback")]
    rows = []
    for netlist in variants:
        taps = tap_runs(netlist, SIGNOFF_CORNERS + STUDY_CORNERS, commons_at, out / "taps", jobs)
        for (name, vdd, common), tap in taps.items():
            millivolts = [NO_DECISION if value is None else f"{value * 1e3:+.1f}"
                          for value in (tap.after_0, tap.after_1, tap.tap)]
            rows.append([netlist.label, f"{name}, {vdd:g} V", f"{common:.3f}", *millivolts])
    sections.append(("Tap", "Threshold after each stored decision and the tap (half their difference), by bisection "
                     f"to {RESOLUTION_V * 1e3:g} mV, nominal models. {SADFE} is the extracted cell; hvt_feedback is its "
                     "schematic with pfet_01v8_hvt feedback pairs. 'no decision' marks a stored decision after which "
                     f"the register took the same decision, or none, at both ends of +-{SPAN_V * 1e3:.0f} mV.",
                     table(["netlist", "corner and supply", "common mode (V)", "after 0 (mV)", "after 1 (mV)", "tap (mV)"],
                           rows)))

    # offset over mismatch
    rows = []
    point = SIGNOFF_CORNERS[0]
    for cell in REGISTERS:
        for common in (point[2] / 2, CROSSING_LEVELS_V[1]):
            found = offset_runs(drawn[cell], (point[0], point[1], point[2], point[3]), common, out / "mc", jobs, samples)
            offsets = [tap.offset for tap in found]
            taps = [tap.tap for tap in found]
            biggest, index = worst(offsets)
            reach, reach_index = worst([abs(tap.offset) + abs(tap.tap) for tap in found])
            rows.append([cell, f"{common:.3f}", f"{statistics.mean(offsets) * 1e3:+.2f}",
                         f"{statistics.stdev(offsets) * 1e3:.2f}", f"{biggest * 1e3:+.1f} (seed {SEED + index})",
                         f"{min(taps) * 1e3:.1f} to {max(taps) * 1e3:.1f}",
                         f"{reach * 1e3:.1f} (seed {SEED + reach_index})"])
    sections.append(("Offset", f"{samples} mismatch samples (seeds {SEED} to {SEED + samples - 1}, tt_mm, 1.8 V, 25 C) "
                     "of each extracted register. The offset is the mean of the thresholds after each stored decision, "
                     "the tap half their difference. The last column is what the stated input must overcome.",
                     table(["cell", "common mode (V)", "mean offset (mV)", "sigma (mV)", "worst offset (mV)",
                            "tap (mV)", "worst offset plus tap (mV)"], rows)))

    text = [f".. generated by {COMMAND} (prism.studies.register); edit the study, not this file", "",
            "Register sizing study", "=====================", "",
            f"Run: ``{COMMAND}`` at {commit}.", ""]
    for title, words, body in sections:
        text += [title, "-" * len(title), "", words, "", body]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(text))
    print(f"wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
