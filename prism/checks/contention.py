"""Contention of the gate sizing rule, and completion of every transition of the dual-rail gates in a chain."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import sys
import time
from pathlib import Path

from prism import cells as cell_table
from prism import repository, spice
from prism.cells import Device
from prism.checks import waves
from prism.checks.waves import WAVES, cores, overlap, tour, window

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "contention"
EXTRACTED = ROOT / "build" / "extracted"

# The error study's lowest supply, until that study sets it
FLOOR_V = 1.0
NOMINAL_V = 1.6


class ContentionError(Exception):
    pass


# sizing rule

@dataclasses.dataclass(frozen=True)
class Point:
    section: str
    vdd: float
    temp: float
    pullup: Device
    stack: Device
    depth: int
    # pull-up devices in series, gates joined
    series: int = 1


def _check_point(point):
    if not isinstance(point.depth, int) or point.depth < 1:
        raise ContentionError(f"a stack needs a depth of 1 or more, not {point.depth!r}")
    if not point.vdd > 0:
        raise ContentionError(f"the supply must be above 0 V, not {point.vdd!r}")
    if not isinstance(point.series, int) or point.series < 1:
        raise ContentionError(f"a pull-up needs one device or more in series, not {point.series!r}")
    for device in (point.pullup, point.stack):
        if device.w <= 0 or device.l <= 0 or device.fingers < 1:
            raise ContentionError(f"no device of that size: {device}")


def levels_deck(points, section, temp, models):
    lines = [
        f"* contention levels at {section} {temp:g} C, written by prism.checks.contention",
        f'.lib "{models}" {section}',
        f".temp {temp:g}",
    ]
    for index, point in enumerate(points):
        supply, rail = f"supply_{index}", f"rail_{index}"
        lines += [
            "",
            f"* {point.depth} deep at {point.vdd:g} V",
            f"v_{index} {supply} 0 {point.vdd:g}",
        ]
        sources = [rail] + [f"pullup_{index}_{position}" for position in range(1, point.series)] + [supply]
        for position in range(point.series):
            lines.append(f"xpullup_{index}_{position} {sources[position]} 0 {sources[position + 1]} {supply} "
                         f"{point.pullup.spice()}")
        drains = [rail] + [f"stack_{index}_{position}" for position in range(1, point.depth)] + ["0"]
        for position in range(point.depth):
            lines.append(f"xstack_{index}_{position} {drains[position]} {supply} {drains[position + 1]} 0 "
                         f"{point.stack.spice()}")
    lines += ["", ".control", "op"]
    lines += [f"let level_{index} = v(rail_{index})" for index in range(len(points))]
    lines += [f"print level_{index}" for index in range(len(points))]
    return "\n".join(lines + [".endc", ".end", ""])


def levels(points, folder, ngspice=("ngspice",)):
    """Rail volts of each Point, in order; one deck and one ngspice run for each section and temperature."""
    points = list(points)
    if not points:
        raise ContentionError("no point to simulate")
    for point in points:
        _check_point(point)
    models = _models()
    found = [None] * len(points)
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.section, float(point.temp)), []).append(index)
    for (section, temp), indices in groups.items():
        where = Path(folder) / f"{section}_{temp:g}C"
        what = f"contention levels at {section} {temp:g} C"
        try:
            text = spice.run(levels_deck([points[index] for index in indices], section, temp, models), where, temp,
                             ngspice, what)
        except spice.SpiceError as error:
            raise ContentionError(str(error)) from None
        values = spice.figures(text)
        for position, index in enumerate(indices):
            value = _number(values, f"level_{position}", f"{what} (see {where / 'run.log'})")
            if not -0.05 * points[index].vdd <= value <= 1.05 * points[index].vdd:
                raise ContentionError(f"{what}: level_{position} = {value:g} V lies outside the supply range")
            found[index] = value
    return found


def level(section, vdd, temp, pullup, stack, depth, folder, ngspice=("ngspice",)):
    """Rail volts of `depth` copies of `stack` in series, gates at vdd, against `pullup` with its gate at 0 V."""
    return levels([Point(section, vdd, temp, pullup, stack, depth)], folder, ngspice)[0]


def _models():
    try:
        return spice.models()
    except spice.SpiceError as error:
        raise ContentionError(str(error)) from None


def _number(values, name, what):
    try:
        return spice.figure(values, name, what)
    except spice.SpiceError as error:
        raise ContentionError(str(error)) from None


# chain

FANOUT = 4
COMPLETE_HIGH = 0.9
COMPLETE_LOW = 0.1
OVERLAP_LIMIT = 0.5


@dataclasses.dataclass
class ChainResult:
    completed: bool
    transitions: int
    worst_overlap: float
    worst_low: float
    worst_high: float
    failures: list
    worst_overlap_at: str = ""
    slowest_s: float = math.nan
    slowest_at: str = ""


@dataclasses.dataclass(frozen=True, kw_only=True)
class Plan(waves.Schedule):
    """The checked gate's input states in visiting order, and its timing."""
    cell: object
    held: dict
    inverting: bool


def gate(name):
    try:
        cell = cell_table.dual_rail_gate(name)
    except cell_table.CellError as error:
        raise ContentionError(error.args[0]) from None
    if len(cell.inputs) < 2:
        raise ContentionError(f"{name} is not a dual-rail gate of two or more inputs")
    return cell


def is_gate(name):
    try:
        return bool(gate(name))
    except ContentionError:
        return False


input_pairs = cell_table.input_pairs
output_pair = cell_table.output_pair


def logic(cell):
    try:
        return cell_table.logic(cell)
    except cell_table.CellError as error:
        raise ContentionError(error.args[0]) from None


def input_plan(cell, settle_s, hold_s):
    names = tuple(true for true, _ in input_pairs(cell))
    vectors = list(itertools.product((0, 1), repeat=len(names)))
    states = tuple(vectors[index] for index in tour(len(vectors)))

    # The first input of the checked gate comes from stage 1, which the other inputs hold sensitive to its
    # first input. The four loads are held the same way, so that they switch with the checked gate.
    try:
        held, inverting = cell_table.sensitised(cell)
    except cell_table.CellError as error:
        raise ContentionError(error.args[0]) from None
    return Plan(names, states, settle_s, hold_s, cell=cell, held=held, inverting=inverting)


def chain_deck(plan, netlist, section, vdd, temp, samples, seed, models):
    cell = plan.cell
    (first, first_n), *others = input_pairs(cell)
    out, out_n = output_pair(cell)

    def instance(name, nodes):
        nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"} | nodes
        return f"{name} {' '.join(nodes[pin] for pin in cell.ports)} {cell.name}"

    def held(true, complement, value):
        return {true: "vpwr" if value else "0", complement: "0" if value else "vpwr"}

    lines = [
        f"* {cell.name} fanout-of-four chain at {section} {vdd:g} V {temp:g} C, written by prism.checks.contention",
        f'.lib "{models}" {section}',
        f".temp {temp:g}",
        f'.include "{netlist}"',
        "",
        f"vpwr vpwr 0 {vdd:g}",
        "",
        "* stage 1, driven by paired ramps",
    ]
    driven = [state[0] ^ plan.inverting for state in plan.states]
    inverse = [1 - value for value in driven]
    lines += [f"v_{first.lower()}_1 {first.lower()}_1 0 {waves.pwl(driven, plan, vdd)}",
              f"v_{first_n.lower()}_1 {first_n.lower()}_1 0 {waves.pwl(inverse, plan, vdd)}"]
    nodes = {first: f"{first.lower()}_1", first_n: f"{first_n.lower()}_1", out: "stage_1", out_n: "stage_1_n"}
    for true, complement in others:
        nodes |= held(true, complement, plan.held[true])
    lines += [instance("x1", nodes), "", "* checked gate"]

    nodes = {first: "stage_1", first_n: "stage_1_n", out: "out", out_n: "out_n"}
    for position, (true, complement) in enumerate(others, 1):
        values = [state[position] for state in plan.states]
        inverse = [1 - value for value in values]
        lines += [f"v_{true.lower()}_2 {true.lower()}_2 0 {waves.pwl(values, plan, vdd)}",
                  f"v_{complement.lower()}_2 {complement.lower()}_2 0 {waves.pwl(inverse, plan, vdd)}"]
        nodes |= {true: f"{true.lower()}_2", complement: f"{complement.lower()}_2"}
    lines += [instance("x2", nodes), "", "* fanout of four"]

    for copy in range(1, FANOUT + 1):
        nodes = {first: "out", first_n: "out_n", out: f"load_{copy}", out_n: f"load_{copy}_n"}
        for true, complement in others:
            nodes |= held(true, complement, plan.held[true])
        lines.append(instance(f"xload_{copy}", nodes))

    saved = " ".join(f"v({column})" for column in COLUMNS)
    lines += ["", f".save {saved}", "", ".control", *waves.sample_lines(plan, saved, samples, seed)]
    return "\n".join(lines + [".endc", ".end", ""])


# waveforms

# The checked gate's rails, then stage 1's
COLUMNS = ("out", "out_n", "stage_1", "stage_1_n")


def read_waves(path, stop_s):
    """{"time" and each of COLUMNS: volts} of one wrdata file, checked to be numbers from 0 to stop_s."""
    try:
        return waves.read(path, stop_s, COLUMNS)
    except waves.WaveError as error:
        raise ContentionError(str(error)) from None


def completion(points, value, vdd, levels=None):
    """Seconds from the window's start until the rail that ends high stays above COMPLETE_HIGH and the
    other below COMPLETE_LOW, or above and below levels = (low, high) in volts, or None if they are not
    there at its end."""
    high, low = (1, 2) if value else (2, 1)
    low_v, high_v = levels or (COMPLETE_LOW * vdd, COMPLETE_HIGH * vdd)
    latest = begin = points[0][0]
    for position, threshold, above in ((high, high_v, True), (low, low_v, False)):
        done = [(point[position] > threshold) == above for point in points]
        if not done[-1]:
            return None
        if all(done):
            continue
        last = len(done) - 1 - done[::-1].index(False)
        (time, level), (next_time, next_level) = ((point[0], point[position]) for point in points[last:last + 2])
        share = (threshold - level) / (next_level - level) if next_level != level else 1.0
        latest = max(latest, time + share * (next_time - time))
    return latest - begin


def analyse(plan, sampled, vdd, samples, seed, what):
    """ChainResult of each sample's waveforms, in volts."""
    function = logic(plan.cell)
    out, out_n = output_pair(plan.cell)
    failures, worst, lows, highs, slowest, draws = [], [], [], [], [], []

    def output(state):
        return function(dict(zip(plan.names, state)))

    def levels_text(value, rail, rail_n):
        (high, high_v), (low, low_v) = ((out, rail), (out_n, rail_n))[::1 if value else -1]
        return f"{high} at {high_v / vdd:.3f} VDD and {low} at {low_v / vdd:.3f} VDD"

    for sample, wave in enumerate(sampled):
        named = f"sample {sample} (seed {seed + sample}) " if samples else ""
        times, draw = wave["time"], []
        for index, begin, end, state in plan.windows():
            label = f"{named}{plan.label(index)}"
            points = window(times, wave["out"], wave["out_n"], begin, end)
            value, (_, rail, rail_n) = output(state), points[-1]
            highs.append((rail if value else rail_n) / vdd)
            lows.append((rail_n if value else rail) / vdd)
            reasons = []
            took = completion(points, value, vdd)
            if took is None:
                reasons.append(f"did not complete in {(end - begin) * 1e9:g} ns, {levels_text(value, rail, rail_n)}")
            elif index >= 0:
                slowest.append((took, label))
            if index >= 0:
                level = overlap(points) / vdd
                draw.append(level)
                worst.append((level, label))
                if level > OVERLAP_LIMIT:
                    reasons.append(f"both rails above VDD/2, the lower at {level:.3f} VDD")

            # stage 1 drives the first input, so a stage 1 that hangs explains a checked gate that hangs
            stage = window(times, wave["stage_1"], wave["stage_1_n"], begin, end)
            if completion(stage, state[0], vdd) is None:
                reasons.append(f"stage 1 did not complete, {levels_text(state[0], *stage[-1][1:])}")
            if reasons:
                failures.append(f"{label}: " + "; ".join(reasons))
        draws.append(tuple(draw))

    if samples > 1 and len(set(draws)) == 1:
        raise ContentionError(f"{what}: every mismatch sample gave the same waveforms, so mismatch is off")
    level, level_at = max(worst)
    took, took_at = max(slowest, default=(math.nan, ""))
    return ChainResult(completed=not failures, transitions=len(worst), worst_overlap=level, worst_low=max(lows),
                       worst_high=min(highs), failures=failures, worst_overlap_at=level_at, slowest_s=took,
                       slowest_at=took_at)


SETTLE_S = 1e-9
# Hold of each input state, by lowest supply: about three times the slowest change over 30 mismatch
# samples on the skewed corner (1.1 ns at 1.6 V and 3.8 ns at 1.0 V for the sizes of commit 521ad40).
# The first gates, with 0.42 by 0.32 um pull-ups, took up to 34 ns at 1.0 V and fail here.
HOLD_S = ((1.5, 4e-9), (0.0, 12e-9))


def hold_s(vdd):
    return next(hold for supply, hold in HOLD_S if vdd >= supply)


def chain(netlist, cell, folder, section, vdd, temp, samples=0, seed=1, ngspice=("ngspice",), hold=None):
    """Every change of the input vector of the cell's second stage in a fanout-of-four chain."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise ContentionError(f"no netlist {netlist}")
    if not isinstance(samples, int) or samples < 0:
        raise ContentionError(f"samples must be a count, not {samples!r}")
    cell = gate(cell)
    try:
        spice.check_ports(netlist, cell)
    except spice.SpiceError as error:
        raise ContentionError(str(error)) from None
    plan = input_plan(cell, SETTLE_S, hold or hold_s(vdd))
    what = f"{cell.name} chain at {section} {vdd:g} V {temp:g} C"
    deck = chain_deck(plan, netlist.resolve(), section, vdd, temp, samples, seed, _models())
    for old in folder.glob(WAVES.format(sample="*")):
        old.unlink()
    try:
        spice.run(deck, folder, temp, ngspice, what)
        waves = [read_waves(folder / WAVES.format(sample=sample), plan.stop_s) for sample in range(max(samples, 1))]
    except (spice.SpiceError, ContentionError) as error:
        raise ContentionError(f"{what}: {error}") from None
    return analyse(plan, waves, vdd, samples, seed, what)


# bench

MISMATCH_SAMPLES = 30
SEED = 1
RULE_SECTIONS = (("tt", 25.0), ("fs", 100.0))


@dataclasses.dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float
    samples: int = 0

    @property
    def folder(self):
        return f"{self.section}_{self.vdd:.2f}v_{self.temp:g}c"


CHAIN_CORNERS = (
    Corner("fs_mm", NOMINAL_V, 100.0, MISMATCH_SAMPLES),
    Corner("fs_mm", FLOOR_V, 100.0, MISMATCH_SAMPLES),
    Corner("tt", 1.8, 25.0),
    Corner("fs", NOMINAL_V, 100.0),
    Corner("fs", FLOOR_V, 100.0),
)


def supplies(top=NOMINAL_V, floor=FLOOR_V):
    """From top down to floor in 0.1 V steps, both included."""
    steps = round((top - floor) / 0.1)
    return [round(top - step * 0.1, 3) for step in range(steps)] + [floor]


def rule_points(section, temp, rule=cell_table):
    return [Point(section, vdd, temp, rule.PULLUP, rule.STACK[depth], depth, rule.PULLUP_SERIES)
            for vdd in supplies() for depth in range(1, rule.DEEPEST_STACK + 1)]


def judge_rule(points, volts, rule=cell_table):
    """Rows of the rule table. Every depth is held to the limit, because a shallow stack of narrower
    devices can be weaker than the deepest one."""
    rows = []
    for point, value in zip(points, volts):
        rows.append({"section": point.section, "temp": point.temp, "vdd": point.vdd, "depth": point.depth,
                     "level_v": value, "share": value / point.vdd,
                     "passed": value < rule.CONTENTION_LIMIT * point.vdd})
    return rows


LEFT_OUT = "the sizing rule and the chains are those of the dual-rail gates"


def gates():
    """(every built dual-rail gate, names of the built clocked cells left out)."""
    cells, clocked = cell_table.without_clock(cell_table.built())
    found = [cell.name for cell in cells if cell.pairs and is_gate(cell.name)]
    if not found:
        raise ContentionError("the cell table has no built dual-rail gate")
    return found, clocked


def check(out=BUILD, extracted=EXTRACTED, jobs=None, ngspice=("ngspice",), corners=CHAIN_CORNERS, seed=SEED):
    """{passed, rule, chains, errors, left_out} of the whole bench, one ngspice process per section and per cell
    and corner."""
    out = Path(out)
    names, left_out = gates()
    points = {section: rule_points(section, temp) for section, temp in RULE_SECTIONS}

    # mismatch runs first, because they take longest
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        chains = {}
        for corner in sorted(corners, key=lambda corner: -corner.samples):
            for name in names:
                chains[(name, corner)] = pool.submit(
                    chain, Path(extracted) / f"{name}.spice", name, out / name / corner.folder, corner.section,
                    corner.vdd, corner.temp, corner.samples, seed, ngspice)
        rule = {section: pool.submit(levels, section_points, out / "rule", ngspice)
                for section, section_points in points.items()}

    def failed(future):
        error = future.exception()
        if error is not None:
            errors.append(str(error) if isinstance(error, ContentionError) else f"{type(error).__name__}: {error}")
        return error is not None

    errors, rows, items = [], [], []
    for section, future in rule.items():
        if not failed(future):
            rows += judge_rule(points[section], future.result())
    for (name, corner), future in chains.items():
        if failed(future):
            continue
        items.append({"cell": name, "section": corner.section, "vdd": corner.vdd, "temp": corner.temp,
                      "samples": corner.samples, "first_seed": seed if corner.samples else None,
                      "hold_ns": hold_s(corner.vdd) * 1e9} | dataclasses.asdict(future.result()))
    passed = not errors and all(row["passed"] for row in rows) and all(item["completed"] for item in items)
    return {"passed": passed, "rule": rows, "chains": items, "errors": errors, "left_out": left_out}


def size(device):
    return f"{device.model.split('__')[-1]} {device.total_w / 1000:g}/{device.l / 1000:g}"


def rule_table(rows, rule=cell_table):
    stacks = ", ".join(f"{depth} deep {size(device)}" for depth, device in sorted(rule.STACK.items()))
    depths = sorted({row["depth"] for row in rows})
    columns = " ".join(f"{f'{depth} deep':>8}" for depth in depths)
    lines = [f"Sizing rule: pull-up {rule.PULLUP_SERIES} x {size(rule.PULLUP)} um in series, stacks {stacks} um; "
             f"every stack up to {rule.DEEPEST_STACK} deep must stay below {rule.CONTENTION_LIMIT:g} VDD",
             f"{'section':8} {'temp':>6} {'VDD':>5} {columns}  result"]
    for key in dict.fromkeys((row["section"], row["temp"], row["vdd"]) for row in rows):
        group = {row["depth"]: row for row in rows if (row["section"], row["temp"], row["vdd"]) == key}
        shares = " ".join(f"{group[depth]['share']:8.3f}" for depth in depths)
        result = "pass" if all(row["passed"] for row in group.values()) else "FAIL"
        lines.append(f"{key[0]:8} {key[1]:4g} C {key[2]:5.2f} {shares}  {result}")
    return "\n".join(lines)


def chain_table(items):
    lines = ["Fanout-of-four chains, levels as shares of VDD",
             f"{'cell':16} {'corner':18} {'samples':>7} {'changes':>7} {'overlap':>7} {'low max':>7} {'high min':>8} "
             f"{'slowest ns':>10} {'hold ns':>7}  result"]
    for item in items:
        corner = f"{item['section']} {item['vdd']:.1f} V {item['temp']:g} C"
        lines.append(f"{item['cell']:16} {corner:18} {item['samples']:7d} {item['transitions']:7d} "
                     f"{item['worst_overlap']:7.3f} {item['worst_low']:7.3f} {item['worst_high']:8.4f} "
                     f"{item['slowest_s'] * 1e9:10.2f} {item['hold_ns']:7g}  {'pass' if item['completed'] else 'FAIL'}")
    for item in items:
        if item["failures"]:
            lines.append(f"\n{item['cell']} at {item['section']} {item['vdd']:.1f} V {item['temp']:g} C: "
                         f"{len(item['failures'])} failed")
            lines += [f"  {failure}" for failure in item["failures"][:SHOWN_FAILURES]]
            if len(item["failures"]) > SHOWN_FAILURES:
                lines.append(f"  and {len(item['failures']) - SHOWN_FAILURES} more in report.json")
    return "\n".join(lines)


SHOWN_FAILURES = 8


def commit():
    try:
        return repository.commit()
    except repository.RepositoryError:
        return "unknown"


def main(argv=None, ngspice=("ngspice",), corners=CHAIN_CORNERS):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for the runs and report.json")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted CELL.spice")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    report_path = arguments.out / "report.json"
    report_path.unlink(missing_ok=True)
    try:
        found = check(arguments.out, arguments.extracted, arguments.jobs, ngspice, corners)
    except ContentionError as error:
        print(f"contention: {error}", file=sys.stderr)
        return 1
    rule = {"pullup": dataclasses.asdict(cell_table.PULLUP), "pullup_series": cell_table.PULLUP_SERIES,
            "stack": {depth: dataclasses.asdict(device) for depth, device in cell_table.STACK.items()},
            "deepest_stack": cell_table.DEEPEST_STACK, "contention_limit": cell_table.CONTENTION_LIMIT}
    report = {"generator": "prism.checks.contention", "commit": commit(),
              "seconds": round(time.monotonic() - started, 1), "sizing_rule": rule} | found
    arguments.out.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=2) + "\n")

    if found["rule"]:
        print(rule_table(found["rule"]) + "\n")
    if found["chains"]:
        print(chain_table(found["chains"]) + "\n")
    for error in found["errors"]:
        print(f"contention: {error}", file=sys.stderr)
    if found["left_out"]:
        print(f"contention: {cell_table.left_out(found['left_out'], LEFT_OUT)}")
    shown = report_path.resolve().relative_to(ROOT) if report_path.resolve().is_relative_to(ROOT) else report_path
    print(f"contention: {'PASS' if found['passed'] else 'FAIL'} in {report['seconds']:g} s, report in {shown}")
    return 0 if found["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
