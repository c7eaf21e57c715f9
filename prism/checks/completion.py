"""Completion of every transition of the dual-rail cells, on their extracted netlists."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import shlex
import sys
import time
from pathlib import Path

from prism import cells as cell_table
from prism import repository, spice
from prism.char import build as char_build
from prism.char import deck as char_deck
from prism.checks import contention, waves

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "completion"
EXTRACTED = ROOT / "build" / "extracted"
GENERATOR = "prism.checks.completion"

SS = spice.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
CORNERS = (spice.TT, SS, spice.SKEWED)
MISMATCH = spice.Corner("fs_mm_100C_1v60", "fs_mm", contention.NOMINAL_V, 100.0)
# the error study's floor, until that study sets it
MISMATCH_FLOOR = spice.Corner("fs_mm_100C_1v00", "fs_mm", contention.FLOOR_V, 100.0)
MISMATCH_CORNERS = (MISMATCH, MISMATCH_FLOOR)
SUPPLIES = (contention.NOMINAL_V, contention.FLOOR_V)
SAMPLES = 30
SEED = 1

# input forms, as the delay of the rising rails after the falling ones
FORMS = {"paired": 0.0, "spacer": 100e-12}
DRIVER_LOAD_FF = 20.0
LIGHT_LOAD_FF = 4.0

# limits, as shares of VDD
OVERLAP_LIMIT = contention.OVERLAP_LIMIT
# a rail that keeps its value, toward the other level
STEADY_LIMIT = 0.2
# a changing rail, back from its furthest point once it has moved TURN_START toward its new level
TURN_START = 0.1
TURN_LIMIT = 0.1

# A stated low level is an absolute voltage at the Liberty corners. At any other supply it is taken
# as the same share of VDD as at this one.
REFERENCE_V = spice.TT.vdd

# Hold of each input vector, by lowest supply. The settled levels are read at its end, so it must cover
# the slow tail of a rail that rises through two series pull-ups: 4 ns left maj3's Y at 1.32 V at ss
# into the driver's 20 fF, and maj3 000 to 011 takes 9.4 ns to reach 90 % at ss and 1.0 V.
HOLD_S = ((1.5, 10e-9), (0.0, 20e-9))
# ngspice's largest time step, so that the overlap and the glitches are read alike at any hold
MAX_STEP_S = 10e-12


LEFT_OUT = "the check steps through input vectors and drives no clock"


def hold_s(vdd):
    return next(hold for supply, hold in HOLD_S if vdd >= supply)


class CompletionError(Exception):
    pass


# cells

def checked_cell(name):
    """The cell, if its only output is a rail pair, it has inputs and no clock, and its function can be read."""
    try:
        cell = cell_table.check_dual_rail_output(cell_table.get(name))
        cell_table.logic(cell)
    except KeyError as error:
        raise CompletionError(error.args[0]) from None
    except cell_table.CellError as error:
        raise CompletionError(f"{name} is not a clock-free cell with one output pair: {error}") from None
    if not cell.inputs:
        raise CompletionError(f"{name} is not a clock-free cell with one output pair: it has no input")
    return cell


def default_cells():
    """(every built cell that the check takes, names of the built clocked cells left out)."""
    cells, clocked = cell_table.without_clock(cell_table.built())
    found = []
    for cell in cells:
        try:
            found.append(checked_cell(cell.name).name)
        except CompletionError:
            continue
    if not found:
        raise CompletionError("the cell table has no built cell with one output pair")
    return found, clocked


def rails(cell):
    """(true rail, complement) of every input, with None as the complement of a single rail."""
    pairs = dict(cell_table.input_pairs(cell))
    return [(name, pairs.get(name)) for name in cell_table.input_signals(cell)]


def function_of(cell):
    """The cell's output as a function of a state, a tuple of bits in the order of its inputs."""
    function, names = cell_table.logic(cell), cell_table.input_signals(cell)
    return lambda state: function(dict(zip(names, state)))


def states(cell):
    return list(itertools.product((0, 1), repeat=len(cell_table.input_signals(cell))))


def vector_text(cell, state):
    return f"{''.join(cell_table.input_signals(cell))}={''.join(map(str, state))}"


def liberty_supplies(config):
    try:
        return {corner.vdd for corner in char_build.corners(config)}
    except char_build.BuildError as error:
        raise CompletionError(str(error)) from None


def stated_levels(config, cell, vdd):
    """(input Levels, {output pin: (low, high)}) of the sign-off configuration. Off the Liberty corners'
    supplies every low level is the share of VDD that it is at REFERENCE_V."""
    scaled = vdd not in liberty_supplies(config)
    found = []
    for pins in (cell.inputs, cell.outputs):
        try:
            levels = char_deck.levels(config, cell, vdd, pins=pins)
            if scaled:
                reference = char_deck.levels(config, cell, REFERENCE_V, pins=pins)
                levels = char_deck.Levels(vdd, tuple((pin, (reference.low(pin) * vdd / REFERENCE_V, high))
                                                     for pin, (_, high) in levels.inputs))
        except char_deck.DeckError as error:
            raise CompletionError(str(error)) from None
        found.append(levels)
    inputs, outputs = found
    return inputs, dict(outputs.inputs)


def schedule(cell, order, vdd):
    return waves.Schedule(tuple(cell_table.input_signals(cell)), tuple(order), contention.SETTLE_S, hold_s(vdd),
                          max_step_s=MAX_STEP_S)


def every_change(cell, vdd):
    every = states(cell)
    return schedule(cell, [every[index] for index in waves.tour(len(every))], vdd)


def deepest_changes(cell, worst, vdd):
    """A schedule through every change into each rail's worst contention vector from a vector in
    which that rail is high. worst is {rail: state}."""
    function, order = function_of(cell), []
    for target in worst.values():
        for source in states(cell):
            if function(source) == function(target):
                continue
            if not order or order[-1] != source:
                order.append(source)
            order.append(target)
    if len(order) < 2:
        raise CompletionError(f"{cell.name}: no change into the worst vectors {worst}")
    return schedule(cell, order, vdd)


# decks

def instance(name, cell, nodes):
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"} | nodes
    return f"{name} {' '.join(nodes[pin] for pin in cell.ports)} {cell.name}"


def header(title, corner, netlist):
    try:
        models = spice.section(corner.section).rstrip("\n")
    except spice.SpiceError as error:
        raise CompletionError(str(error)) from None
    return [f"* {title}, written by {GENERATOR}", models, f".temp {corner.temp:g}", f'.include "{netlist}"', ""]


def driven(cell, plan, levels, delay):
    """Sources of every input rail through the plan, and {pin: node}."""
    lines, nodes = [], {}
    for position, (true, complement) in enumerate(rails(cell)):
        values = [state[position] for state in plan.states]
        for pin, bits in ((true, values), (complement, [1 - value for value in values])):
            if pin:
                node = pin.lower()
                lines.append(f"v_{node} {node} 0 {waves.pwl(bits, plan, levels.high(pin), levels.low(pin), delay)}")
                nodes[pin] = node
    return lines, nodes


def control(plan, columns, samples, seed):
    saved = " ".join(f"v({column})" for column in columns)
    return ["", f".save {saved}", "", ".control", *waves.sample_lines(plan, saved, samples, seed), ".endc", ".end", ""]


def transitions_deck(cell, netlist, plan, corner, levels, delay, samples=0, seed=SEED):
    out, out_n = cell_table.output_pair(cell)
    lines = header(f"{cell.name} transitions at {corner.name}", corner, netlist) + [f"vpwr vpwr 0 {corner.vdd:g}"]
    sources, nodes = driven(cell, plan, levels, delay)
    load = cell.typical_load_ff
    lines += sources + [instance("xcell", cell, nodes | {out: "out", out_n: "out_n"}),
                        f"c_out out 0 {load:g}f", f"c_out_n out_n 0 {load:g}f"]
    return "\n".join(lines + control(plan, ("out", "out_n"), samples, seed))


def heavy_deck(cell, netlist, plan, corner, levels):
    """A driver of the cell's own kind with DRIVER_LOAD_FF per rail into the checked cell's first input, whose
    other inputs hold its output to follow it, with LIGHT_LOAD_FF per rail."""
    out, out_n = cell_table.output_pair(cell)
    (first, first_n), *others = rails(cell)
    held, _ = cell_table.sensitised(cell)
    lines = header(f"{cell.name} heavy into light at {corner.name}", corner, netlist) + [f"vpwr vpwr 0 {corner.vdd:g}"]

    sources, nodes = driven(cell, plan, levels, 0.0)
    lines += ["* driver", *sources, instance("xdriver", cell, nodes | {out: "stage_1", out_n: "stage_1_n"}),
              f"c_stage_1 stage_1 0 {DRIVER_LOAD_FF:g}f", f"c_stage_1_n stage_1_n 0 {DRIVER_LOAD_FF:g}f", ""]

    nodes = {first: "stage_1", out: "out", out_n: "out_n"} | ({first_n: "stage_1_n"} if first_n else {})
    lines.append("* checked cell")
    for true, complement in others:
        for pin, bit in ((true, held[true]), (complement, 1 - held[true])):
            if pin:
                nodes[pin] = f"{pin.lower()}_held"
                lines.append(f"v_{pin.lower()}_held {pin.lower()}_held 0 {levels.level(pin, bit):g}")
    lines += [instance("xchecked", cell, nodes), f"c_out out 0 {LIGHT_LOAD_FF:g}f",
              f"c_out_n out_n 0 {LIGHT_LOAD_FF:g}f"]
    return "\n".join(lines + control(plan, contention.COLUMNS, 0, SEED))


@dataclasses.dataclass(frozen=True)
class Stack:
    """An output rail in a state in which its network conducts, at one supply."""
    rail: str
    state: tuple
    vdd: float


def stacks(cell):
    function, (out, out_n) = function_of(cell), cell_table.output_pair(cell)
    return [Stack(rail, state, vdd) for vdd in SUPPLIES for rail, low in ((out, 0), (out_n, 1))
            for state in states(cell) if function(state) == low]


def levels_deck(cell, netlist, points, corner):
    out, out_n = cell_table.output_pair(cell)
    lines = header(f"{cell.name} contention levels at {corner.name}", corner, netlist)
    for index, point in enumerate(points):
        opposite = out_n if point.rail == out else out
        nodes = {"VPWR": f"supply_{index}", "VPB": f"supply_{index}", point.rail: f"rail_{index}",
                 opposite: f"held_{index}"}
        lines += [f"* {point.rail} at {vector_text(cell, point.state)}, {point.vdd:g} V",
                  f"v_supply_{index} supply_{index} 0 {point.vdd:g}", f"v_held_{index} held_{index} 0 0"]
        # Low inputs sit at 0 V rather than at the stated low level, because a low rail that conducts a
        # little would help the network and flatter the level.
        for position, (true, complement) in enumerate(rails(cell)):
            for pin, bit in ((true, point.state[position]), (complement, 1 - point.state[position])):
                if pin:
                    nodes[pin] = f"{pin.lower()}_{index}"
                    lines.append(f"v_{pin.lower()}_{index} {pin.lower()}_{index} 0 {point.vdd if bit else 0:g}")
        lines += [instance(f"x{index}", cell, nodes), ""]
    lines += [".control", "op"]
    lines += [f"let level_{index} = v(rail_{index})" for index in range(len(points))]
    lines += [f"print level_{index}" for index in range(len(points))]
    return "\n".join(lines + [".endc", ".end", ""])


# judging

@dataclasses.dataclass(frozen=True)
class Rails:
    """One output pair in the waveforms: its columns, its pins and its value in each state."""
    who: str
    columns: tuple
    pins: tuple
    value: object


@dataclasses.dataclass
class Figures:
    """Worst figures of a run, each a share of VDD with the change and rail where it was seen, and every
    failure. A kick is how far a rail went beyond its own supply rail, away from the other level."""
    changes: int
    samples: int
    worst_overlap: float
    worst_overlap_at: str
    worst_glitch: float
    worst_glitch_at: str
    worst_turn_back: float
    worst_turn_back_at: str
    worst_kick: float
    worst_kick_at: str
    slowest_s: float
    slowest_at: str
    highest_low_v: float
    highest_low_at: str
    lowest_high_v: float
    lowest_high_at: str
    failures: list
    hold_s: float = math.nan


def settled(pins, value, rail, rail_n, vdd, stated):
    """Reasons why the settled rails are wrong, if they are."""
    (high, high_v), (low, low_v) = ((pins[0], rail), (pins[1], rail_n))[::1 if value else -1]
    reasons = []
    if low_v > vdd / 2:
        reasons.append(f"{low} is high ({low_v:.3f} V) where it should be low")
    elif low_v > stated[low][0]:
        reasons.append(f"settled low rail {low} at {low_v:.3f} V, above the stated {stated[low][0]:.3g} V")
    if high_v < vdd / 2:
        reasons.append(f"{high} is low ({high_v:.3f} V) where it should be high")
    elif high_v < stated[high][1]:
        reasons.append(f"settled high rail {high} at {high_v:.3f} V, below the stated {stated[high][1]:.3g} V")
    return (high, high_v), (low, low_v), reasons


def glitch(volts, high):
    """How far a rail that keeps its value moved toward the other level. volts are shares of VDD."""
    return 1.0 - min(volts) if high else max(volts)


def turn_back(volts, rising):
    """How far a changing rail moved back from its furthest point, once it had moved TURN_START toward
    its new level; 0 if it never got that far. volts are shares of VDD."""
    progress = [value if rising else -value for value in volts]
    furthest, worst = progress[0], 0.0
    for value in progress:
        furthest = max(furthest, value)
        if furthest - progress[0] >= TURN_START:
            worst = max(worst, furthest - value)
    return worst


def kick(volts):
    return max(0.0, -min(volts), max(volts) - 1.0)


def rail_figures(points, before, after, vdd):
    """(glitch, turn back, kick) of the true and of the complement rail through one change, as shares of
    VDD; glitch is None for a rail that changes and turn back None for one that keeps its value."""
    found = []
    for position, high_before, high_after in ((1, before, after), (2, not before, not after)):
        volts = [point[position] / vdd for point in points]
        if high_before == high_after:
            found.append((glitch(volts, high_before), None, kick(volts)))
        else:
            found.append((None, turn_back(volts, high_after), kick(volts)))
    return found


def judge(plan, sampled, pairs, vdd, stated, samples=0, seed=SEED, what="run"):
    """Figures of every window of every sample, for each output pair in pairs."""
    overlaps, glitches, turns, kicks, slowest, lows, highs, failures, draws = [], [], [], [], [], [], [], [], []
    for sample, wave in enumerate(sampled):
        named = f"sample {sample} (seed {seed + sample}) " if samples else ""
        draw = []
        for index, begin, end, state in plan.windows():
            for pair in pairs:
                where = f"{named}{pair.who}{plan.label(index)}"
                points = waves.window(wave["time"], wave[pair.columns[0]], wave[pair.columns[1]], begin, end)
                value = pair.value(state)
                (high, high_v), (low, low_v), reasons = settled(pair.pins, value, *points[-1][1:], vdd, stated)
                highs.append((high_v, f"{where}, {high}"))
                lows.append((low_v, f"{where}, {low}"))
                draw += [high_v, low_v]
                if index < 0:
                    if reasons:
                        failures.append(f"{where}: " + "; ".join(reasons))
                    continue

                level = waves.overlap(points) / vdd
                overlaps.append((level, where))
                draw.append(level)
                if level > OVERLAP_LIMIT:
                    reasons.insert(0, f"both rails above VDD/2, the lower at {level:.3f} VDD")
                before = pair.value(plan.states[index])
                for pin, (moved, back, beyond) in zip(pair.pins, rail_figures(points, before, value, vdd)):
                    kicks.append((beyond, f"{where}, {pin}"))
                    if moved is not None:
                        glitches.append((moved, f"{where}, {pin}"))
                        if moved > STEADY_LIMIT:
                            reasons.append(f"{pin} keeps its value but moved {moved:.3f} VDD toward the other level")
                    if back is not None:
                        turns.append((back, f"{where}, {pin}"))
                        if back > TURN_LIMIT:
                            reasons.append(f"{pin} turned back {back:.3f} VDD on its way")
                # a change that never reaches its stated levels fails on its settled rails above
                took = contention.completion(points, value, vdd, (stated[low][0], stated[high][1]))
                if took is not None:
                    slowest.append((took, where))
                if reasons:
                    failures.append(f"{where}: " + "; ".join(reasons))
        draws.append(tuple(draw))

    if samples > 1 and len(set(draws)) == 1:
        raise CompletionError(f"{what}: every mismatch sample gave the same waveforms, so mismatch is off")
    if not overlaps:
        raise CompletionError(f"{what}: the schedule holds no change")
    (level, level_at), (low, low_at), (high, high_at) = max(overlaps), max(lows), min(highs)
    moved, moved_at = max(glitches, default=(0.0, "no rail keeps its value"))
    back, back_at = max(turns, default=(0.0, "no rail changes"))
    beyond, beyond_at = max(kicks)
    took, took_at = max(slowest, default=(math.nan, "no change completed"))
    return Figures(plan.changes, samples, level, level_at, moved, moved_at, back, back_at, beyond, beyond_at, took,
                   took_at, low, low_at, high, high_at, failures, plan.hold_s)


@dataclasses.dataclass
class Level:
    rail: str
    vdd: float
    share: float
    vector: str
    state: tuple
    passed: bool


def worst_levels(cell, points, volts):
    """The highest level of each rail at each supply, as a Level, in the order of the points."""
    found = {}
    for point, value in zip(points, volts):
        key = (point.rail, point.vdd)
        share = value / point.vdd
        if key not in found or share > found[key].share:
            found[key] = Level(point.rail, point.vdd, share, vector_text(cell, point.state), point.state,
                               share < cell_table.CONTENTION_LIMIT)
    return list(found.values())


# runs

def prepared(name, netlist, folder):
    cell, netlist = checked_cell(name), Path(netlist)
    if not netlist.is_file():
        raise CompletionError(f"no netlist {netlist}")
    try:
        spice.check_ports(netlist, cell)
    except spice.SpiceError as error:
        raise CompletionError(str(error)) from None
    for old in Path(folder).glob(waves.WAVES.format(sample="*")):
        old.unlink()
    return cell, netlist.resolve()


def simulate(deck, folder, corner, ngspice, what):
    try:
        text = spice.run(deck, folder, corner.temp, ngspice, what)
    except spice.SpiceError as error:
        raise CompletionError(str(error)) from None
    if not spice.TEMPERATURE.search(text):
        raise CompletionError(f"{what}: ngspice printed no analysis (see {Path(folder) / 'run.log'})")
    return text


def sampled_waves(folder, plan, columns, samples, what):
    try:
        return [waves.read(Path(folder) / waves.WAVES.format(sample=sample), plan.stop_s, columns)
                for sample in range(max(samples, 1))]
    except waves.WaveError as error:
        raise CompletionError(f"{what}: {error}") from None


def transitions(name, netlist, folder, corner, form, config, ngspice=("ngspice",), samples=0, seed=SEED, plan=None):
    """Figures of every change of the cell's inputs (or of the plan's), in one input form."""
    cell, netlist = prepared(name, netlist, folder)
    inputs, stated = stated_levels(config, cell, corner.vdd)
    plan = plan or every_change(cell, corner.vdd)
    what = f"{name} {form} transitions at {corner.name}"
    simulate(transitions_deck(cell, netlist, plan, corner, inputs, FORMS[form], samples, seed), folder, corner,
             ngspice, what)
    pair = Rails("", ("out", "out_n"), cell_table.output_pair(cell), function_of(cell))
    return judge(plan, sampled_waves(folder, plan, pair.columns, samples, what), [pair], corner.vdd, stated,
                 samples, seed, what)


def heavy(name, netlist, folder, corner, config, ngspice=("ngspice",)):
    """Figures of the driver and the checked cell, with the driver's inputs through every change."""
    cell, netlist = prepared(name, netlist, folder)
    inputs, stated = stated_levels(config, cell, corner.vdd)
    plan = every_change(cell, corner.vdd)
    what = f"{name} heavy into light at {corner.name}"
    simulate(heavy_deck(cell, netlist, plan, corner, inputs), folder, corner, ngspice, what)
    function, (_, inverting) = function_of(cell), cell_table.sensitised(cell)
    pins = cell_table.output_pair(cell)
    pairs = [Rails("", ("out", "out_n"), pins, lambda state: function(state) ^ inverting),
             Rails("driver ", ("stage_1", "stage_1_n"), pins, function)]
    return judge(plan, sampled_waves(folder, plan, contention.COLUMNS, 0, what), pairs, corner.vdd, stated,
                 what=what)


def contention_levels(name, netlist, folder, corner, ngspice=("ngspice",)):
    """The worst Level of each output rail at each of SUPPLIES."""
    cell, netlist = prepared(name, netlist, folder)
    points = stacks(cell)
    what = f"{name} contention levels at {corner.name}"
    values = spice.figures(simulate(levels_deck(cell, netlist, points, corner), folder, corner, ngspice, what))
    volts = []
    for index, point in enumerate(points):
        try:
            value = spice.figure(values, f"level_{index}", what)
        except spice.SpiceError as error:
            raise CompletionError(str(error)) from None
        if not -0.05 * point.vdd <= value <= 1.05 * point.vdd:
            raise CompletionError(f"{what}: level_{index} = {value:g} V lies outside the supply range")
        volts.append(value)
    return worst_levels(cell, points, volts)


def mismatch(name, netlist, folder, corner, config, skewed_levels, ngspice=("ngspice",), samples=SAMPLES, seed=SEED):
    """Figures of the changes into each rail's worst contention vector at the skewed corner and 1.6 V, over
    the mismatch samples at the corner given. skewed_levels is the future of that corner's
    contention_levels."""
    try:
        found = skewed_levels.result()
    except Exception:
        raise CompletionError(f"{name} mismatch: the contention levels at the skewed corner did not come out, "
                              "so there is no worst vector to sample") from None
    cell = checked_cell(name)
    worst = {level.rail: level.state for level in found if level.vdd == MISMATCH.vdd}
    if set(worst) != set(cell.outputs):
        raise CompletionError(f"{name} mismatch: the skewed corner gave worst vectors for {sorted(worst)} only")
    plan = deepest_changes(cell, worst, corner.vdd)
    return transitions(name, netlist, folder, corner, "paired", config, ngspice, samples, seed, plan)


def sweep(name, netlist, folder, corner, config, ngspice=("ngspice",), samples=SAMPLES, seed=SEED):
    return transitions(name, netlist, folder, corner, "paired", config, ngspice, samples, seed)


# the check

KINDS = ("levels", "paired", "spacer", "heavy", "mismatch", "sweep")


def check(names, out=BUILD, extracted=EXTRACTED, jobs=None, ngspice=("ngspice",), config=None, full=False,
          samples=SAMPLES, seed=SEED):
    """{passed, runs, levels, errors}, one ngspice process per cell, corner and kind of run."""
    out, extracted = Path(out), Path(extracted)
    if config is None:
        try:
            config = char_build.read_config()
        except char_build.BuildError as error:
            raise CompletionError(str(error)) from None
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or waves.cores()) as pool:
        def submit(name, corner, kind, job, *arguments):
            folder = out / name / corner.name / kind
            futures[(name, corner, kind)] = pool.submit(job, name, extracted / f"{name}.spice", folder, *arguments)

        # The mismatch runs wait for the skewed corner's levels, which are submitted before them and so
        # are running or done by the time a worker takes one. They go first because they take longest,
        # the floor's longest of all.
        for name in names:
            if full:
                for corner in reversed(MISMATCH_CORNERS):
                    submit(name, corner, "sweep", sweep, corner, config, ngspice, samples, seed)
                continue
            for corner in sorted(CORNERS, key=lambda corner: corner != spice.SKEWED):
                submit(name, corner, "levels", contention_levels, corner, ngspice)
            for corner in reversed(MISMATCH_CORNERS):
                submit(name, corner, "mismatch", mismatch, corner, config, futures[(name, spice.SKEWED, "levels")],
                       ngspice, samples, seed)
        if not full:
            for name, corner in itertools.product(names, CORNERS):
                for form in FORMS:
                    submit(name, corner, form, transitions, corner, form, config, ngspice)
                submit(name, corner, "heavy", heavy, corner, config, ngspice)

    errors, runs, levels = [], [], []
    for (name, corner, kind), future in futures.items():
        error = future.exception()
        if error is not None:
            errors.append(str(error) if isinstance(error, CompletionError) else f"{type(error).__name__}: {error}")
            continue
        where = {"cell": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}
        if kind == "levels":
            levels += [where | dataclasses.asdict(level) for level in future.result()]
        else:
            figures = future.result()
            runs.append(where | {"kind": kind, "vectors": 2 ** len(cell_table.input_signals(cell_table.get(name))),
                                 "first_seed": seed if figures.samples else None,
                                 "last_seed": seed + figures.samples - 1 if figures.samples else None,
                                 "hold_ns": round(figures.hold_s * 1e9, 6), "max_step_ps": MAX_STEP_S * 1e12}
                        | dataclasses.asdict(figures))
    order = [corner.name for corner in (*CORNERS, *MISMATCH_CORNERS)]
    runs.sort(key=lambda run: (names.index(run["cell"]), order.index(run["corner"]), KINDS.index(run["kind"])))
    levels.sort(key=lambda level: (names.index(level["cell"]), order.index(level["corner"])))
    passed = not errors and all(not run["failures"] for run in runs) and all(level["passed"] for level in levels)
    return {"passed": passed, "runs": runs, "levels": levels, "errors": errors}


# report

SHOWN_FAILURES = contention.SHOWN_FAILURES


def seeds_text(run):
    return f"{run['first_seed']} to {run['last_seed']}" if run["samples"] else "-"


def runs_table(runs):
    lines = ["Transitions: overlap, glitch, turn back and kick as shares of VDD, slowest change in ns, settled "
             "levels in V",
             f"{'cell':16} {'corner':16} {'run':8} {'vdd':>4} {'hold':>4} {'seeds':>8} {'changes':>7} {'overlap':>7} "
             f"{'glitch':>6} {'turn':>6} {'kick':>6} {'slowest':>7} {'low max':>7} {'high min':>8}  result"]
    for run in runs:
        lines.append(f"{run['cell']:16} {run['corner']:16} {run['kind']:8} {run['vdd']:4.2g} {run['hold_ns']:4g} "
                     f"{seeds_text(run):>8} {run['changes']:7d} {run['worst_overlap']:7.3f} "
                     f"{run['worst_glitch']:6.3f} {run['worst_turn_back']:6.3f} {run['worst_kick']:6.3f} "
                     f"{run['slowest_s'] * 1e9:7.2f} {run['highest_low_v']:7.3f} {run['lowest_high_v']:8.3f}  "
                     f"{'pass' if not run['failures'] else 'FAIL'}")
    return "\n".join(lines)


def level_groups(levels):
    """(supplies from the highest, [((cell, corner, rail), {vdd: level})]) in the order of levels."""
    supplies = sorted({level["vdd"] for level in levels}, reverse=True)
    groups = {}
    for level in levels:
        groups.setdefault((level["cell"], level["corner"], level["rail"]), {})[level["vdd"]] = level
    return supplies, list(groups.items())


def levels_table(levels):
    supplies, groups = level_groups(levels)
    columns = " ".join(f"{f'{vdd:.2f} V':>7} {'vector':10}" for vdd in supplies)
    lines = [f"Contention: each rail against a fully-on pull-up in its worst vector, as a share of VDD "
             f"(limit {cell_table.CONTENTION_LIMIT:g})",
             f"{'cell':16} {'corner':16} {'rail':5} {columns} result"]
    for (cell, corner, rail), group in groups:
        shares = " ".join(f"{group[vdd]['share']:7.3f} {group[vdd]['vector']:10}" if vdd in group else
                          f"{'-':>7} {'':10}" for vdd in supplies)
        result = "pass" if all(level["passed"] for level in group.values()) else "FAIL"
        lines.append(f"{cell:16} {corner:16} {rail:5} {shares} {result}")
    return "\n".join(lines)


def failures_text(runs, levels):
    lines = []
    for run in runs:
        if run["failures"]:
            lines.append(f"{run['cell']} {run['kind']} at {run['corner']}: {len(run['failures'])} failed")
            lines += [f"  {failure}" for failure in run["failures"][:SHOWN_FAILURES]]
            if len(run["failures"]) > SHOWN_FAILURES:
                lines.append(f"  and {len(run['failures']) - SHOWN_FAILURES} more in report.json")
    for level in levels:
        if not level["passed"]:
            lines.append(f"{level['cell']} at {level['corner']}, {level['vdd']:g} V: {level['rail']} sits at "
                         f"{level['share']:.3f} VDD in {level['vector']}, at or above "
                         f"{cell_table.CONTENTION_LIMIT:g} VDD")
    return "\n".join(lines)


WORST = (("worst_overlap", "overlap"), ("worst_glitch", "glitch of a rail that keeps its value"),
         ("worst_turn_back", "turn back of a changing rail"), ("worst_kick", "kick beyond the supply rails"))


def supplies_text(runs):
    return ", ".join(f"{vdd:.1f} V (held {hold:g} ns)" for vdd, hold in
                     sorted({(run["vdd"], run["hold_ns"]) for run in runs}, reverse=True))


def rst(found, command, commit, seconds, jobs, sweep, left_out=()):
    runs = found["runs"]
    count = sum(run["changes"] * max(run["samples"], 1) for run in runs)
    sampled = sorted({(run["samples"], run["first_seed"], run["last_seed"]) for run in runs if run["samples"]})
    title = "Completion over mismatch" if sweep else "Completion of every transition"
    lines = [f".. Generated by {GENERATOR} with '{command}' at commit {commit}. Do not edit.", "",
             title, "=" * len(title), ""]
    if sweep:
        lines.append("Every change between two legal input vectors of each cell is simulated on its extracted "
                     "netlist over the kit's mismatch samples at section fs_mm (slow nfets, fast pfets) and 100 C.")
    else:
        lines.append("Every change between two legal input vectors of each cell is simulated on its extracted "
                     "netlist at tt, ss and the skewed corner (section fs), with paired input rails (paired), with "
                     "the falling rails 100 ps ahead (spacer), and driven by a cell of its own kind with "
                     f"{DRIVER_LOAD_FF:g} fF per rail into {LIGHT_LOAD_FF:g} fF (heavy). The changes into each "
                     "rail's worst contention vector run over the kit's mismatch samples at section fs_mm "
                     "(mismatch).")
    if left_out:
        lines += ["", cell_table.left_out(list(left_out), LEFT_OUT)]
    lines += ["", f"Supplies: {supplies_text(runs)}. Mismatch samples: " +
              ("; ".join(f"{samples} (seeds {first} to {last})" for samples, first, last in sampled) or "none") +
              f". ngspice's time step is at most {MAX_STEP_S * 1e12:g} ps. Input rails ramp in "
              f"{waves.RAMP_S * 1e12:g} ps between the stated levels, and a low level off the Liberty corners' "
              f"supplies is the share of VDD that it is at {REFERENCE_V:g} V. Each output rail carries the cell's "
              "typical load.", "",
              f"A change fails when both output rails are above VDD/2 at once (overlap above {OVERLAP_LIMIT:g} VDD), "
              f"when a rail that keeps its value moves more than {STEADY_LIMIT:g} VDD toward the other level "
              f"(glitch), when a changing rail turns back more than {TURN_LIMIT:g} VDD once it has moved "
              f"{TURN_START:g} VDD toward its new level (turn back), or when the rails at the end of the hold "
              "miss the stated output levels. A kick beyond the supply rails, away from the other level, is no "
              "failure and is reported. The slowest change is the time from the change until both rails stay "
              "within their stated levels.", "",
              ".. list-table::", "   :header-rows: 1", ""]
    headings = ["Cell", "Corner", "Run", "VDD (V)", "Samples", "Changes", "Overlap", "Glitch", "Turn back", "Kick",
                "Slowest (ns)", "Low max (V)", "High min (V)", "Failed"]
    lines += [f"   {'*' if index == 0 else ' '} - {heading}" for index, heading in enumerate(headings)]
    for run in runs:
        row = [run["cell"], run["corner"], run["kind"], f"{run['vdd']:.1f}", str(run["samples"]), str(run["changes"]),
               f"{run['worst_overlap']:.3f}", f"{run['worst_glitch']:.3f}", f"{run['worst_turn_back']:.3f}",
               f"{run['worst_kick']:.3f}", f"{run['slowest_s'] * 1e9:.2f}", f"{run['highest_low_v']:.3f}",
               f"{run['lowest_high_v']:.3f}", str(len(run["failures"]))]
        lines += [f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(row)]
    lines += ["", "Where the worst of each figure was seen:", ""]
    for key, text in WORST:
        run = max(runs, key=lambda run: run[key])
        lines.append(f"- {text}: {run[key]:.3f} VDD, {run['cell']} {run['kind']} at {run['corner']}, "
                     f"{run[key + '_at']}")
    timed = [run for run in runs if not math.isnan(run["slowest_s"])]
    if timed:
        run = max(timed, key=lambda run: run["slowest_s"])
        lines += [f"- slowest change: {run['slowest_s'] * 1e9:.2f} ns, {run['cell']} {run['kind']} at "
                  f"{run['corner']}, {run['slowest_at']}", ""]
    else:
        lines += ["- slowest change: none reached its stated levels", ""]
    if found["levels"]:
        lines += ["Contention", "----------", "",
                  "Each output rail in its worst vector against a fully-on pull-up (the other rail held at 0 V), "
                  f"as a share of VDD. The limit is {cell_table.CONTENTION_LIMIT:g} VDD.", "",
                  ".. list-table::", "   :header-rows: 1", ""]
        supplies, groups = level_groups(found["levels"])
        headings = ["Cell", "Corner", "Rail"] + [f"{vdd:g} V, vector" for vdd in supplies]
        lines += [f"   {'*' if index == 0 else ' '} - {heading}" for index, heading in enumerate(headings)]
        for key, group in groups:
            row = list(key) + [f"{group[vdd]['share']:.3f}, {group[vdd]['vector']}" if vdd in group else "-"
                               for vdd in supplies]
            lines += [f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(row)]
        lines.append("")
    verdict = "every one completed" if found["passed"] else "not every one passed (see report.json)"
    lines += [f"{count} simulated changes, {verdict}. The run took {seconds:.0f} s with {jobs} ngspice processes "
              "at once.", ""]
    if found["errors"]:
        lines += ["These runs did not come out:", ""] + [f"- {error}" for error in found["errors"]] + [""]
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None, ngspice=("ngspice",)):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells of the cell table (default: every built cell with an "
                                                  "output pair)")
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for the runs and report.json")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted CELL.spice")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--sweep", action="store_true", help="only every change of every cell over the mismatch "
                                                             "samples, the full sweep")
    parser.add_argument("--report", type=Path, help="reStructuredText report to write, naming the commit")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples (default {SAMPLES})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the first sample (default {SEED})")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples takes 2 or more, so that a run with mismatch off can be told apart")
    started = time.monotonic()
    report_path = arguments.out / "report.json"
    report_path.unlink(missing_ok=True)
    jobs = arguments.jobs or waves.cores()
    try:
        names, left_out = (list(dict.fromkeys(arguments.cells)), []) if arguments.cells else default_cells()
        for name in names:
            checked_cell(name)
        found = check(names, arguments.out, arguments.extracted, jobs, ngspice, full=arguments.sweep,
                      samples=arguments.samples, seed=arguments.seed)
    except CompletionError as error:
        print(f"completion: {error}", file=sys.stderr)
        return 1

    seconds = time.monotonic() - started
    command = f"python -m {GENERATOR} " + shlex.join(sys.argv[1:] if argv is None else argv)
    report = {"generator": GENERATOR, "commit": contention.commit(), "seconds": round(seconds, 1), "command": command,
              "jobs": jobs, "cells": names, "left_out": left_out} | found
    arguments.out.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=2) + "\n")
    if arguments.report:
        try:
            at = repository.commit()
        except repository.RepositoryError as error:
            print(f"completion: {error}, so no report is written", file=sys.stderr)
            return 1
        if not found["runs"]:
            print("completion: no run came out, so no report is written", file=sys.stderr)
            return 1
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(rst(found, command, at, seconds, jobs, arguments.sweep, left_out))

    if found["runs"]:
        print(runs_table(found["runs"]) + "\n")
    if found["levels"]:
        print(levels_table(found["levels"]) + "\n")
    failures = failures_text(found["runs"], found["levels"])
    if failures:
        print(failures + "\n")
    for error in found["errors"]:
        print(f"completion: {error}", file=sys.stderr)
    if left_out:
        print(f"completion: {cell_table.left_out(left_out, LEFT_OUT)}")
    print(f"completion: {'PASS' if found['passed'] else 'FAIL'} in {seconds:.1f} s with {jobs} ngspice processes "
          f"at once, report in {shown(report_path)}")
    return 0 if found["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
