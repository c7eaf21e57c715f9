"""A chain of dual-rail gates timed by OpenSTA from the Liberty and simulated by ngspice on the extracted netlists,
at each Liberty corner."""

import argparse
import itertools
import json
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from prism import cells as cell_table
from prism import repository, spice
from prism.char import arcs, build, deck as decks, measure, reader

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "prism.toml"
LIBERTIES = (ROOT / "lib" / "prism_rails__tt_025C_1v80.lib", ROOT / "lib" / "prism_rails__ss_100C_1v60.lib")
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "chain"
REPORT = ROOT / "doc" / "results" / "chain.rst"

AND2, XOR2 = "prism_dr_and2_1", "prism_dr_xor2_1"
RISE, FALL = arcs.RISE, arcs.FALL
# Each stage with the value of its side input B. The xor2 holds B low, so every stage passes its
# input on and y follows a.
STAGES = ((AND2, 1), (XOR2, 0), (AND2, 1))

SLEW_PS = 50.0
# a ramp from 0 to VDD, as the characteriser drives the Liberty's slews
RAMP_PS = SLEW_PS / decks.SLEW_SHARE
LOAD_FF = 5.0
# how late the late rail of a pair arrives; at ss a rail 300 ps late can still be ahead of the point
# where the output waits for it, so each skew runs at every corner
SKEWS_PS = (300.0, 600.0)
# difference between OpenSTA and ngspice, as a share of the ngspice delay
LIMIT = 0.10
# A share over the limit, or an edge timed from the early rail, fails the check at a corner unless the
# project lists it under this key, or the key narrowed to that corner, with its figures.
PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "plan:check:chain_sta"

# simulation
START_PS = 500.0
WINDOW_PS = 4000.0
STEP_PS = 2.0
# A safety net against a hung OpenSTA only
STA_LIMIT_S = 120


class ChainError(Exception):
    pass


# cases

@dataclass(frozen=True)
class Case:
    """One input edge of the chain: the direction of a, and which rail of the pair arrives late."""
    index: int
    direction: str
    late: str = ""
    skew_ps: float = 0.0

    @property
    def rising(self):
        return "a" if self.direction == RISE else "a_n"

    @property
    def falling(self):
        return "a_n" if self.direction == RISE else "a"

    @property
    def last(self):
        """The rail whose 50 % point comes last; the rising one when both arrive together."""
        return self.falling if self.late == "falling" else self.rising

    def delay_ps(self, rail):
        return self.skew_ps if self.late and rail == self.last else 0.0

    @property
    def label(self):
        edge = "rises" if self.direction == RISE else "falls"
        if not self.late:
            return f"a {edge}, rails together"
        return f"a {edge}, {self.last} {self.skew_ps:g} ps late"

    @property
    def values(self):
        return (0, 1) if self.direction == RISE else (1, 0)


SKEWS = [("", 0.0)] + [(late, skew) for skew in SKEWS_PS for late in ("rising", "falling")]
CASES = tuple(Case(index, direction, late, skew)
              for index, (direction, (late, skew)) in enumerate(itertools.product((RISE, FALL), SKEWS), 1))


def chain_values(value):
    """The chain input, then the true output of each stage."""
    found = [value]
    for name, side in STAGES:
        found.append(cell_table.logic(cell_table.get(name))({"A": found[-1], "B": side}))
    return found


def edges(case):
    """{(level, complement): edge} of every rail of the chain; level 0 is the input pair, level k
    the outputs of stage k."""
    found = {}
    for level, (before, after) in enumerate(zip(chain_values(case.values[0]), chain_values(case.values[1]))):
        if before == after:
            raise ChainError(f"stage {level} of the chain does not switch when {case.label}")
        found[(level, False)] = RISE if after else FALL
        found[(level, True)] = FALL if after else RISE
    return found


def outputs(case):
    """(port, edge) of the final output rails."""
    found = edges(case)
    last = len(STAGES)
    return [(f"y_{case.index}", found[(last, False)]), (f"y_n_{case.index}", found[(last, True)])]


# levels

def levels(config, cell, vdd):
    """{pin: (low, high)} in volts, for every pin of the cell in the levels table of the sign-off configuration."""
    try:
        return dict(decks.levels(config, cell, vdd, cell.pins).inputs)
    except decks.DeckError as error:
        raise ChainError(str(error)) from None


def read_config(path):
    try:
        return build.read_config(path)
    except build.BuildError as error:
        raise ChainError(str(error)) from None


def stage_levels(config, vdd):
    return [levels(config, cell_table.get(name), vdd) for name, _ in STAGES]


def spec_corners(config):
    try:
        return build.corners(config)
    except build.BuildError as error:
        raise ChainError(str(error)) from None


# ngspice

def node(case, rail):
    return f"{rail}_{case.index}"


def waveform(case, rail, low, high, vdd):
    """PWL source text of one rail of the chain input, with its own levels and the slope of a ramp from 0 to VDD."""
    start = START_PS + case.delay_ps(rail)
    first, last = (low, high) if rail == case.rising else (high, low)
    points = [(0.0, first), (start, first), (start + RAMP_PS * (high - low) / vdd, last)]
    return "pwl(" + " ".join(f"{decks.number(time * 1e-12)} {decks.number(volts)}" for time, volts in points) + ")"


def chain_subckt(stage_pins):
    """The chain as a subcircuit with ports a a_n y y_n vpwr, with its side inputs held inside."""
    lines = [".subckt prism_chain a a_n y y_n vpwr"]
    rails = ["a", "a_n"]
    for position, ((name, side), pins) in enumerate(zip(STAGES, stage_pins), 1):
        cell = cell_table.get(name)
        outputs = ["y", "y_n"] if position == len(STAGES) else [f"y{position}", f"y{position}_n"]
        held = {"B": pins["B"][1 if side else 0], "B_N": pins["B_N"][0 if side else 1]}
        nodes = {"A": rails[0], "A_N": rails[1], "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
                 "Y": outputs[0], "Y_N": outputs[1]}
        for pin, volts in held.items():
            nodes[pin] = f"side_{position}_{pin.lower()}"
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {decks.number(volts)}")
        lines.append(f"xstage_{position} {' '.join(nodes[pin] for pin in cell.ports)} {name}")
        lines += [f"cload_{rail} {rail} 0 {decks.number(LOAD_FF * 1e-15)}" for rail in outputs]
        rails = outputs
    return lines + [".ends"]


def measures(case, vdd, pins):
    """(name, meas text) of the delay, slew and end level of both final output rails."""
    low, high = pins[case.last.upper()]
    last = node(case, case.last)
    trigger = RISE if case.last == case.rising else FALL
    after = decks.number((START_PS + case.delay_ps(case.last)) * 1e-12)
    stop = decks.number((START_PS + max(SKEWS_PS) + WINDOW_PS) * 1e-12)
    found = []
    for port, edge in outputs(case):
        rail = port.rsplit("_", 1)[0]
        first, second = (0.2, 0.8) if edge == RISE else (0.8, 0.2)
        found += [
            (f"delay_{case.index}_{rail}", f"trig v({last}) val={decks.number(vdd / 2)} {trigger}=1 td={after} "
                                           f"targ v({port}) val={decks.number(vdd / 2)} {edge}=last"),
            (f"slew_{case.index}_{rail}", f"trig v({port}) val={decks.number(first * vdd)} {edge}=last "
                                          f"targ v({port}) val={decks.number(second * vdd)} {edge}=last"),
            (f"end_{case.index}_{rail}", f"find v({port}) at={stop}"),
        ]
    return found


def deck(netlists, corner, stage_pins, cases=CASES, step_ps=STEP_PS):
    vdd = corner.vdd
    lines = [f"* prism chain check: {' into '.join(name for name, _ in STAGES)} at {corner.name}",
             spice.section(corner.section).rstrip("\n")]
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    lines += [f".temp {corner.temp:g}", decks.OPTIONS, "", *chain_subckt(stage_pins), "",
              f"vpwr vpwr 0 {decks.number(vdd)}"]
    for case in cases:
        lines.append(f"* case {case.index}: {case.label}")
        for rail in ("a", "a_n"):
            lines.append(f"v{node(case, rail)} {node(case, rail)} 0 {waveform(case, rail, *stage_pins[0][rail.upper()], vdd)}")
        ports = " ".join(node(case, rail) for rail in ("a", "a_n", "y", "y_n"))
        lines.append(f"xcase_{case.index} {ports} vpwr prism_chain")

    stop = START_PS + max(SKEWS_PS) + WINDOW_PS
    step = decks.number(step_ps * 1e-12)
    lines += ["", ".control", "set noaskquit", f"tran {step} {decks.number(stop * 1e-12)} 0 {step}"]
    found = [item for case in cases for item in measures(case, vdd, stage_pins[0])]
    for name, text in found:
        lines += [f"let {name} = {decks.MISSING:g}", f"meas tran {name} {text}"]
    lines += [f'echo "{name} = $&{name}"' for name, _ in found]
    return "\n".join(lines + [".endc", ".end", ""])


def netlist_paths(folder):
    found = []
    for name in dict.fromkeys(name for name, _ in STAGES):
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ChainError(f"no netlist {path}; run 'signoff extract signoff/prism.toml' first")
        try:
            spice.check_ports(path, cell_table.get(name))
        except spice.SpiceError as error:
            raise ChainError(str(error)) from None
        found.append(path)
    return found


@dataclass
class Simulated:
    delay_ps: float
    slew_ps: float


def simulate(netlists, folder, corner, config=CONFIG, cases=CASES, step_ps=STEP_PS, ngspice=("ngspice",)):
    """{(case index, port): Simulated} of both final output rails of every case at one corner."""
    paths = netlist_paths(netlists)
    stage_pins = stage_levels(read_config(config), corner.vdd)
    what = f"chain at {corner.name}"
    try:
        text = spice.run(deck(paths, corner, stage_pins, cases, step_ps), folder, None, ngspice, what, check=False)
        # a measurement that did not come out is judged below, by the value it leaves
        measure.check_log(text, corner.temp, what)
    except spice.SpiceError as error:
        raise ChainError(str(error)) from None
    values = spice.figures(text)
    if not values:
        raise ChainError(f"{what}: ngspice printed no measurement (see {Path(folder) / 'run.log'})")
    output_levels = stage_pins[-1]

    def figure(name):
        value = values.get(name)
        if value is None:
            raise ChainError(f"{what}: ngspice printed no {name} (see {Path(folder) / 'run.log'})")
        if isinstance(value, str) or value >= decks.MISSING / 10:
            raise ChainError(f"{what}: the measurement {name} did not come out (see {Path(folder) / 'run.log'})")
        return value

    found = {}
    for case in cases:
        for port, edge in outputs(case):
            rail = port.rsplit("_", 1)[0]
            pin = "Y" if rail == "y" else "Y_N"
            low, high = output_levels[pin]
            found[(case.index, port)] = Simulated(figure(f"delay_{case.index}_{rail}") * 1e12,
                                                  figure(f"slew_{case.index}_{rail}") * 1e12)
            end = figure(f"end_{case.index}_{rail}")
            if edge == RISE and end < high or edge == FALL and end > low:
                raise ChainError(f"{what}: {port} ends at {end:.3f} V after {case.label}, "
                                 f"which is not its stated {'high' if edge == RISE else 'low'} level")
    return found


# OpenSTA

def verilog(cases=CASES):
    lines = ["// prism chain check, written by prism.char.chain", "",
             "module prism_chain (a, a_n, y, y_n);", "  input a, a_n;", "  output y, y_n;",
             "  wire " + ", ".join(f"y{position}, y{position}_n" for position in range(1, len(STAGES))) + ";"]
    rails = ("a", "a_n")
    for position, (name, side) in enumerate(STAGES, 1):
        outputs = ("y", "y_n") if position == len(STAGES) else (f"y{position}", f"y{position}_n")
        held = ("1'b1", "1'b0") if side else ("1'b0", "1'b1")
        lines.append(f"  {name} stage_{position} (.A({rails[0]}), .A_N({rails[1]}), .B({held[0]}), .B_N({held[1]}), "
                     f".Y({outputs[0]}), .Y_N({outputs[1]}));")
        rails = outputs
    lines += ["endmodule", "", "module prism_chain_cases (" + ", ".join(
        node(case, rail) for case in cases for rail in ("a", "a_n", "y", "y_n")) + ");"]
    for case in cases:
        lines += [f"  input {node(case, 'a')}, {node(case, 'a_n')};", f"  output {node(case, 'y')}, {node(case, 'y_n')};"]
    for case in cases:
        ports = ", ".join(f".{rail}({node(case, rail)})" for rail in ("a", "a_n", "y", "y_n"))
        lines.append(f"  prism_chain case_{case.index} ({ports});")
    return "\n".join(lines + ["endmodule", ""])


LIBERTY_READ = "chain: liberty read"
DONE = "chain: done"
UNITS = ("time 1ps", "capacitance 1fF")


def script(liberty, cases=CASES):
    def tcl(path):
        return "{" + str(Path(path).resolve()) + "}"

    loads = [f"case_{case.index}/y{position}{rail}" for case in cases
             for position in range(1, len(STAGES)) for rail in ("", "_n")]
    loads += [node(case, rail) for case in cases for rail in ("y", "y_n")]
    lines = [f"read_liberty {tcl(liberty)}", f'puts "{LIBERTY_READ}"',
             # the command units follow the Liberty's unless they are set
             "set_cmd_units -time ps -capacitance fF", "report_units",
             "read_verilog chain.v", "link_design prism_chain_cases",
             f"set_input_transition {SLEW_PS:g} [all_inputs]",
             f"set_load {LOAD_FF:g} [get_nets {{{' '.join(loads)}}}]"]
    for case in cases:
        lines.append(f"set_input_delay -rise {case.delay_ps(case.rising):g} [get_ports {node(case, case.rising)}]")
        lines.append(f"set_input_delay -fall {case.delay_ps(case.falling):g} [get_ports {node(case, case.falling)}]")
    redirect = ">"
    for case in cases:
        for port, edge in outputs(case):
            lines.append(f"report_checks -unconstrained -path_delay max -{edge}_to [get_ports {port}] "
                         f"-fields {{slew}} -digits 3 {redirect} report.txt")
            redirect = ">>"
    return "\n".join(lines + [f'puts "{DONE}"', ""])


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    slew: float
    time: float


@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    points: tuple
    arrival: float
    external: float

    @property
    def edge(self):
        return self.points[-1].edge


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((.+)\)\s*$")
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+input external delay\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
HEADER = re.compile(r"^\s*Slew\s+Delay\s+Time\s+Description\s*$")
KEYED = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")


def read_report(text, name="report.txt"):
    """The paths of an OpenSTA report_checks report in full format with the slew field, in order.

    Every line must be read, so a report in another format or a cut one fails.
    """
    paths, current, state = [], None, "start"

    def fail(number, line, why="cannot be read"):
        raise ChainError(f"{name}, line {number}: '{line.strip()}' {why}")

    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped == "No paths found.":
            fail(number, line, "is all OpenSTA found")
        if match := KEYED.match(stripped):
            key, value = match[1], match[2].strip()
            expected = {"Startpoint": "start", "Endpoint": "startpoint", "Path Group": "endpoint",
                        "Path Type": "group"}[key]
            if state != expected:
                fail(number, line, "is out of place")
            if key == "Startpoint":
                current = {"startpoint": value.split(" (")[0], "points": []}
            elif key == "Endpoint":
                current["endpoint"] = value.split(" (")[0]
            elif key == "Path Type" and value != "max":
                fail(number, line, "is no max path")
            state = {"Startpoint": "startpoint", "Endpoint": "endpoint", "Path Group": "group",
                     "Path Type": "type"}[key]
        elif HEADER.match(line) and state == "type":
            state = "header"
        elif set(stripped) == {"-"} and state in ("header", "arrival"):
            state = {"header": "points", "arrival": "end"}[state]
        elif (match := EXTERNAL.match(line)) and state == "points" and not current["points"]:
            current["external"] = float(match[2])
        elif (match := POINT.match(line)) and state == "points":
            slew = float(match[1]) if match[1] is not None else None
            current["points"].append(Point(match[5], RISE if match[4] == "^" else FALL, slew, float(match[3])))
        elif (match := ARRIVAL.match(line)) and state == "points":
            if not current["points"]:
                fail(number, line, "ends a path without points")
            current["arrival"] = float(match[1])
            state = "arrival"
        elif stripped == "(Path is unconstrained)" and state == "end":
            if "external" not in current:
                fail(number, line, "ends a path without its input external delay")
            paths.append(TimedPath(current["startpoint"], current["endpoint"], tuple(current["points"]),
                                   current["arrival"], current["external"]))
            state = "start"
        else:
            fail(number, line)
    if state != "start":
        raise ChainError(f"{name} ends inside a path")
    if not paths:
        raise ChainError(f"{name} holds no path")
    return paths


WARNING = re.compile(r"^\s*(Warning|Error)\b")


def check_log(text):
    """OpenSTA's log must finish the script and hold no warning or error, the Liberty's least of all."""
    reading, _, rest = text.partition(LIBERTY_READ)
    for line in reading.split("\n"):
        if WARNING.match(line):
            raise ChainError(f"OpenSTA, reading the Liberty: {line.strip()}")
    if not rest:
        raise ChainError("OpenSTA did not finish reading the Liberty")
    for line in rest.split("\n"):
        if WARNING.match(line):
            raise ChainError(f"OpenSTA: {line.strip()}")
    for unit in UNITS:
        if not re.search(rf"^\s*{unit}\s*$", rest, re.M):
            raise ChainError(f"OpenSTA did not take the units {', '.join(UNITS)}")
    if DONE not in rest:
        raise ChainError("OpenSTA did not finish the script")


def pin_rail(case, pin):
    """(level, complement) of the chain rail on a pin of one case, or None for a pin off the chain."""
    if match := re.fullmatch(rf"(a|a_n|y|y_n)_{case.index}", pin):
        return (0 if match[1].startswith("a") else len(STAGES), match[1].endswith("_n"))
    if match := re.fullmatch(rf"case_{case.index}/stage_(\d+)/(A|A_N|Y|Y_N)", pin):
        position = int(match[1])
        if not 1 <= position <= len(STAGES):
            return None
        return (position - 1 if match[2].startswith("A") else position, match[2].endswith("_N"))
    return None


@dataclass
class Timed:
    delay_ps: float
    slew_ps: float
    startpoint: str


def timed(paths, cases=CASES):
    """{(case index, port): Timed} from OpenSTA's paths, each checked to follow the chain's own edges from
    an input rail. Which rail a path starts at is judged with the rows."""
    found = {}
    for case in cases:
        expected = edges(case)
        for port, edge in outputs(case):
            path = next((path for path in paths if path.endpoint == port and path.edge == edge), None)
            if path is None:
                raise ChainError(f"OpenSTA reported no path to the {edge} of {port}")
            for point in path.points:
                rail = pin_rail(case, point.pin)
                if rail is None:
                    raise ChainError(f"OpenSTA timed the {edge} of {port} through {point.pin}, which is off the chain")
                if expected[rail] != point.edge:
                    raise ChainError(f"OpenSTA timed the {edge} of {port} through a {point.edge} of {point.pin}, "
                                     f"an edge the chain does not make when {case.label}")
            start, final = path.points[0], path.points[-1]
            rail = start.pin.removesuffix(f"_{case.index}")
            if rail not in ("a", "a_n"):
                raise ChainError(f"OpenSTA's path to the {edge} of {port} starts at {start.pin}")
            if abs(path.external - case.delay_ps(rail)) > 1e-3:
                raise ChainError(f"OpenSTA's path to the {edge} of {port} starts {path.external:g} ps after 0, "
                                 f"not at the {case.delay_ps(rail):g} ps set for {start.pin}")
            if final.slew is None:
                raise ChainError(f"OpenSTA's path to the {edge} of {port} gives no slew at {final.pin}")
            found[(case.index, port)] = Timed(path.arrival - case.delay_ps(case.last), final.slew, start.pin)
    return found


# Liberty corners

def attribute(library, key, liberty):
    """The value of a simple library attribute that the Liberty gives exactly once."""
    if key not in library.simple:
        raise ChainError(f"{liberty} gives no {key}")
    if key in library.repeated:
        raise ChainError(f"{liberty} gives {key} more than once")
    return library.simple[key]


def liberty_corner(liberty, corners):
    """The corner that the Liberty's default operating conditions name, checked against its nominal
    supply and temperature."""
    try:
        library = reader.read(liberty)
    except reader.LibertyError as error:
        raise ChainError(str(error)) from None
    name = attribute(library, "default_operating_conditions", liberty)
    corner = next((corner for corner in corners if corner.name == name), None)
    if corner is None:
        raise ChainError(f"{liberty} is of corner {name}, which matches none of "
                         f"{', '.join(corner.name for corner in corners)}")
    for key, value, unit in (("nom_voltage", corner.vdd, "V"), ("nom_temperature", corner.temp, "C")):
        given = attribute(library, key, liberty)
        if not re.fullmatch(NUMBER, given):
            raise ChainError(f"{liberty} gives {key} : {given}, which is no number")
        if abs(float(given) - value) > 1e-6:
            raise ChainError(f"{liberty} names corner {name} but has a {key} of {float(given):g} {unit}, "
                             f"not {value:g} {unit}")
    return corner


def liberty_corners(liberties, corners):
    """[(corner, Liberty)] with exactly one Liberty for each corner of the specification, in its order."""
    found = {}
    for liberty in map(Path, liberties):
        if not liberty.is_file():
            raise ChainError(f"no Liberty {liberty}")
        corner = liberty_corner(liberty, corners)
        if corner.name in found:
            raise ChainError(f"{found[corner.name]} and {liberty} are both of corner {corner.name}")
        found[corner.name] = liberty
    missing = [corner.name for corner in corners if corner.name not in found]
    if missing:
        raise ChainError(f"no Liberty of corner {', '.join(missing)}; the chain runs at every corner of the "
                         "specification")
    return [(corner, found[corner.name]) for corner in corners]


def run_sta(liberty, corner, folder, cases=CASES, sta=("sta",)):
    liberty, folder = Path(liberty), Path(folder)
    if not liberty.is_file():
        raise ChainError(f"no Liberty {liberty}")
    liberty_corner(liberty, [corner])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(verilog(cases))
    (folder / "chain.tcl").write_text(script(liberty, cases))
    report = folder / "report.txt"
    report.unlink(missing_ok=True)
    try:
        done = subprocess.run([*sta, "-no_splash", "-exit", "chain.tcl"], cwd=folder, capture_output=True, text=True,
                              errors="replace", timeout=STA_LIMIT_S)
    except FileNotFoundError:
        raise ChainError(f"no {sta[0]} on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ChainError(f"OpenSTA did not finish in {STA_LIMIT_S} s") from None
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    try:
        check_log(text)
        if done.returncode:
            raise ChainError(f"OpenSTA exited with {done.returncode}")
        if not report.is_file():
            raise ChainError("OpenSTA wrote no report.txt")
        return timed(read_report(report.read_text(errors="replace"), str(report)), cases)
    except ChainError as error:
        raise ChainError(f"{error} (see {folder / 'sta.log'})") from None


# comparison

@dataclass
class Row:
    case: int
    label: str
    port: str
    edge: str
    ngspice_ps: float
    sta_ps: float
    ngspice_slew_ps: float
    sta_slew_ps: float
    timed_from: str
    late_rail: str

    @property
    def early(self):
        """OpenSTA timed the edge from the rail that arrives first, when the other one is late."""
        return bool(self.late_rail) and self.timed_from != self.late_rail

    @property
    def difference_ps(self):
        return self.sta_ps - self.ngspice_ps

    @property
    def share(self):
        return self.difference_ps / self.ngspice_ps


def rows(simulated, timed_paths, cases=CASES):
    found = []
    for case in cases:
        for port, edge in outputs(case):
            key = (case.index, port)
            start = timed_paths[key].startpoint.removesuffix(f"_{case.index}")
            found.append(Row(case.index, case.label, port.rsplit("_", 1)[0], edge, simulated[key].delay_ps,
                             timed_paths[key].delay_ps, simulated[key].slew_ps, timed_paths[key].slew_ps, start,
                             case.last if case.late else ""))
    return found


def worst(found):
    """The row whose difference is the largest share of its ngspice delay, either sign."""
    if not found:
        raise ChainError("no case to compare")
    return max(found, key=lambda row: abs(row.share))


@dataclass
class CornerResult:
    corner: spice.Corner
    liberty: Path
    low: float
    high: float
    rows: list


def worst_of(results):
    """(corner result, row) of the largest share over every corner, either sign."""
    if not results:
        raise ChainError("no corner to compare")
    return max(((result, worst(result.rows)) for result in results), key=lambda pair: abs(pair[1].share))


def table(found):
    lines = [f"{'case':34} {'output':8} {'ngspice ps':>10} {'OpenSTA ps':>10} {'diff ps':>8} {'share':>7} "
             f"{'slew ngspice':>12} {'slew OpenSTA':>12}  from"]
    for row in found:
        lines.append(f"{row.label:34} {row.port + ' ' + row.edge:8} {row.ngspice_ps:10.1f} {row.sta_ps:10.1f} "
                     f"{row.difference_ps:+8.1f} {row.share:+7.1%} {row.ngspice_slew_ps:12.1f} {row.sta_slew_ps:12.1f}"
                     f"  {row.timed_from}{' (early)' if row.early else ''}")
    return "\n".join(lines)


def early_edges(found):
    """The edges that OpenSTA timed from the early rail, as text."""
    return [f"{row.port} {row.edge} when {row.label}" for row in found if row.early]


def verdict(row):
    over = abs(row.share) > LIMIT
    return (f"worst difference {row.share:+.1%} of the path delay ({row.port} {row.edge}, {row.label}), "
            f"{'over' if over else 'within'} the {LIMIT:.0%} limit")


def rst(found, command, commit):
    def cell(text):
        return f"     - {text}"

    def heading(text, underline):
        return [text, underline * len(text), ""]

    skews = " and ".join(f"{skew:g}" for skew in SKEWS_PS)
    lines = [f".. Generated by prism.char.chain with '{command}' at commit {commit}. Do not edit.", "",
             *heading("Chain timing against the Liberty", "="),
             f"Three gates are placed in a row, {AND2} into {XOR2} into {AND2}, with {LOAD_FF:g} fF on every output "
             "rail besides the pins of the next gate. The and2 stages hold B at 1 and the xor2 holds B at 0, so "
             "every stage passes its input on and y follows a. At each Liberty corner, ngspice simulates the chain "
             "on the extracted netlists with the corner's model section, temperature and supply, and OpenSTA times "
             "a structural Verilog copy of it from the corner's Liberty.", "",
             "A cross-coupled output rail rises only after the other rail has fallen, so each output edge waits "
             "for both rails of the input pair. The input pair is therefore driven with its rails together, "
             f"with the rising rail late and with the falling rail late, by {skews} ps, for both directions. The "
             "input levels are those that the sign-off configuration states at the corner's supply, and every "
             f"ramp is straight with a {SLEW_PS:g} ps slew from 20 to 80 % of VDD, as the characteriser drives its "
             "inputs. A delay runs from the later input rail crossing VDD/2 to the output "
             "rail crossing VDD/2. In OpenSTA it is the arrival of the output edge less the input delay of the "
             "later rail.", "",
             f"The share is the difference as a share of the ngspice delay. A share above {LIMIT:.0%} at a corner, "
             "or an output edge that OpenSTA times from the earlier rail, fails the check unless "
             f"``signoff/pending`` lists ``{PENDING_KEY}``, or the key narrowed to that corner "
             f"(``{PENDING_KEY}:ss_100C_1v60``, for example), with its figure. The last column of each table gives "
             "the input rail that OpenSTA timed the edge from.", "",
             *heading("Corners", "-"),
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", cell("Model section"), cell("Supply (V)"), cell("Temperature (C)"),
             cell("Input low, high (V)"), cell("Liberty"), cell("Worst share")]
    for result in found:
        corner = result.corner
        lines += [f"   * - {corner.name}", cell(corner.section), cell(f"{corner.vdd:g}"), cell(f"{corner.temp:g}"),
                  cell(f"{result.low:g}, {result.high:g}"), cell(f"``{shown(result.liberty)}``"),
                  cell(f"{worst(result.rows).share:+.1%}")]
    result, row = worst_of(found)
    lines += ["", f"The worst difference over the corners is {row.share:+.1%} of the path delay, at "
                  f"{result.corner.name} ({row.port} {row.edge}, {row.label}).", ""]

    for result in found:
        lines += [*heading(f"Results at {result.corner.name}", "-"),
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Case", cell("Output"), cell("ngspice (ps)"), cell("OpenSTA (ps)"), cell("Difference (ps)"),
                  cell("Share"), cell("Slew, ngspice (ps)"), cell("Slew, OpenSTA (ps)"), cell("OpenSTA from")]
        for row in result.rows:
            lines += [f"   * - {row.label}", cell(f"{row.port} {row.edge}"), cell(f"{row.ngspice_ps:.1f}"),
                      cell(f"{row.sta_ps:.1f}"), cell(f"{row.difference_ps:+.1f}"), cell(f"{row.share:+.1%}"),
                      cell(f"{row.ngspice_slew_ps:.1f}"), cell(f"{row.sta_slew_ps:.1f}"),
                      cell(f"{row.timed_from} (early)" if row.early else row.timed_from)]
        row = worst(result.rows)
        lines += ["", f"The worst difference at {result.corner.name} is {row.share:+.1%} of the path delay "
                      f"({row.port} {row.edge}, {row.label}), which is "
                      f"{'over' if abs(row.share) > LIMIT else 'within'} the {LIMIT:.0%} limit."]
        early = early_edges(result.rows)
        if early:
            lines += [f"OpenSTA timed {len(early)} of the {len(result.rows)} edges from the early rail "
                      f"({'; '.join(early)}), which fails the check unless the pending list holds it."]
        lines += [""]
    return "\n".join(lines)


def commit():
    try:
        return repository.commit()
    except repository.RepositoryError as error:
        raise ChainError(str(error)) from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_corner(corner, liberty, netlists, out, config=CONFIG, ngspice=("ngspice",), sta=("sta",)):
    folder = Path(out) / corner.name
    simulated = simulate(netlists, folder / "ngspice", corner, config, ngspice=ngspice)
    try:
        timed_paths = run_sta(liberty, corner, folder / "sta", sta=sta)
        low, high = stage_levels(read_config(config), corner.vdd)[0]["A"]
    except ChainError as error:
        raise ChainError(f"{corner.name}: {error}") from None
    return CornerResult(corner, Path(liberty), low, high, rows(simulated, timed_paths))


def check(liberties, netlists, out, config=CONFIG, ngspice=("ngspice",), sta=("sta",)):
    """A CornerResult for each corner of the specification, the corners run side by side."""
    pairs = liberty_corners(liberties, spec_corners(read_config(config)))
    netlist_paths(netlists)
    with ThreadPoolExecutor(len(pairs)) as pool:
        futures = [pool.submit(run_corner, corner, liberty, netlists, out, config, ngspice, sta)
                   for corner, liberty in pairs]
    found, errors = [], []
    for future in futures:
        try:
            found.append(future.result())
        except ChainError as error:
            errors.append(str(error))
    if errors:
        raise ChainError("\n".join(errors))
    return found


def corner_report(result):
    corner = result.corner
    return {"corner": corner.name, "section": corner.section, "liberty": shown(result.liberty), "vdd": corner.vdd,
            "temp": corner.temp, "input_levels": [result.low, result.high], "worst_share": worst(result.rows).share,
            "early_edges": early_edges(result.rows),
            "rows": [asdict(row) | {"difference_ps": row.difference_ps, "share": row.share} for row in result.rows]}


def run_arguments(parser, out, report):
    """The options of a run against the Liberty of every corner on the extracted netlists."""
    parser.add_argument("--lib", type=Path, action="append",
                        help="Liberty of one corner, given once for each corner of the specification "
                             "(default: the committed tt and ss files)")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED, help="folder of the extracted CELL.spice")
    parser.add_argument("--out", type=Path, default=out, help="folder for the runs and report.json")
    parser.add_argument("--report", type=Path, default=report, help="generated reStructuredText report")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration with corners and levels")


def main(argv=None, ngspice=("ngspice",), sta=("sta",)):
    parser = argparse.ArgumentParser(description=__doc__)
    run_arguments(parser, BUILD, REPORT)
    parser.add_argument("--pending", type=Path, default=PENDING, help="the project's list of open items")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    (arguments.out / "report.json").unlink(missing_ok=True)
    try:
        found = check(arguments.lib or LIBERTIES, arguments.netlists, arguments.out, arguments.config, ngspice, sta)
        at = commit()
    except ChainError as error:
        for line in str(error).split("\n"):
            print(f"chain: {line}", file=sys.stderr)
        return 1

    seconds = time.monotonic() - started
    command = "python -m prism.char.chain " + shlex.join(sys.argv[1:] if argv is None else argv)
    result, row = worst_of(found)
    report = {"generator": "prism.char.chain", "commit": at, "seconds": round(seconds, 1), "limit": LIMIT,
              "worst_share": row.share, "worst_corner": result.corner.name,
              "corners": [corner_report(result) for result in found]}
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(rst(found, command, at))

    for result in found:
        corner = result.corner
        print(f"{corner.name}: {corner.vdd:g} V, {corner.temp:g} C, {shown(result.liberty)}")
        print(table(result.rows) + "\n")
    for result in found:
        print(f"chain: {result.corner.name}: {verdict(worst(result.rows))}")
    print(f"chain: done in {seconds:.1f} s, report in {shown(arguments.report)}")

    failed = False
    for result in found:
        name = result.corner.name
        misses = []
        early = early_edges(result.rows)
        if early:
            misses.append(f"OpenSTA timed {len(early)} edges from the early rail, not from the late one: "
                          f"{'; '.join(early)}")
        if abs(worst(result.rows).share) > LIMIT:
            misses.append(f"over the {LIMIT:.0%} limit")
        if not misses:
            continue
        try:
            listed = pending_row(arguments.pending, name)
        except ChainError as error:
            print(f"chain: {error}", file=sys.stderr)
            return 1
        for miss in misses:
            print(f"chain: {name}: {miss}", file=sys.stderr)
        if listed:
            print(f"chain: open at {name}, listed in {shown(arguments.pending)}: {listed}")
        else:
            print(f"chain: {shown(arguments.pending)} has no {PENDING_KEY} row for {name}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def pending_row(path, corner):
    """The row of the pending list that holds the chain check open at a corner, or ''."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ChainError(f"can't read {path}: {error.strerror}") from None
    keys = (PENDING_KEY, f"{PENDING_KEY}:{corner}")
    for line in text.split("\n"):
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key in keys:
            return line.strip()
    return ""


if __name__ == "__main__":
    sys.exit(main())
