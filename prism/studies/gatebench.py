"""One bench for a dual-rail gate and for its nearest kit cell: delay, energy, leakage and input capacitance."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from prism import cells as cell_table
from prism import spice

KIT_PREFIX = "sky130_fd_sc_hd__"

# kit gates the bench knows: inputs, output and function
KIT_GATES = {
    "and2": (("A", "B"), "X", "A & B"),
    "nand2": (("A", "B"), "Y", "~(A & B)"),
    "xor2": (("A", "B"), "X", "A ^ B"),
    "xnor2": (("A", "B"), "Y", "~(A ^ B)"),
    "maj3": (("A", "B", "C"), "X", "A & B | A & C | B & C"),
    "buf": (("A",), "X", "A"),
}

RAMP = 50e-12
EDGE = 0.5e-9
WINDOW_LEAD = 100e-12
WINDOW = 2e-9
TAIL = 200e-12
STOP = 4.5e-9
STEP = 10e-12
LOAD = 5e-15
FANOUT = 4

# A transition whose supply charge in the last TAIL of the window is above this share of the
# whole is still moving, and its energy would be cut short.
SETTLED_SHARE = 0.01
SETTLED_FLOOR_FJ = 0.05


class BenchError(Exception):
    pass


Corner = spice.Corner
TT = spice.TT


@dataclass
class ArcFigures:
    label: str
    output: str
    fo4_ps: float
    load5_ps: float
    energy_fj: float


@dataclass
class GateFigures:
    fo4_rise_ps: float
    fo4_fall_ps: float
    fo4_rise_arc: str
    fo4_fall_arc: str
    load5_rise_ps: float
    load5_fall_ps: float
    energy_fj: float
    energy_rise_fj: float
    energy_fall_fj: float
    leakage_nw: float
    leakage_max_nw: float
    input_cap_ff: dict
    arcs: list = field(default_factory=list)


# gate under test

@dataclass(frozen=True)
class Gate:
    name: str
    inputs: tuple
    output: str
    function: str
    ports: tuple
    complements: tuple = ()

    def complement(self, pin):
        return dict(self.complements).get(pin)

    def rails(self, pin):
        return (pin, self.complement(pin)) if self.complement(pin) else (pin,)

    @property
    def outputs(self):
        return self.rails(self.output)

    def logic(self, values):
        return evaluate(self.function, values)


def evaluate(text, values):
    try:
        return cell_table.expression(text, values)(values)
    except cell_table.CellError as error:
        raise BenchError(error.args[0]) from None


def subckt_ports(netlist, name):
    try:
        return tuple(port.upper() for port in spice.subckt_ports(netlist, name))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def prism_gate(cell, ports):
    try:
        cell_table.check_dual_rail_output(cell)
        cell_table.logic(cell)
    except cell_table.CellError as error:
        raise BenchError(error.args[0]) from None
    if ports != cell.ports:
        raise BenchError(f"{cell.name} has the ports {' '.join(ports)}, the cell table {' '.join(cell.ports)}")
    inputs = tuple(cell_table.input_signals(cell))
    return Gate(cell.name, inputs, cell_table.output_pair(cell)[0], cell.function.partition("=")[2].strip(), ports,
                tuple(cell.pairs))


def kit_gate(name, ports):
    match = re.fullmatch(re.escape(KIT_PREFIX) + r"([a-z0-9]+)_\d+", name)
    if not match or match[1] not in KIT_GATES:
        known = ", ".join(f"{KIT_PREFIX}{base}_1" for base in KIT_GATES)
        raise BenchError(f"no function for {name}: the bench knows {known} and the cells of prism/cells.py")
    inputs, output, function = KIT_GATES[match[1]]
    if sorted(ports) != sorted(inputs + cell_table.SUPPLIES + (output,)):
        raise BenchError(f"{name} has the ports {' '.join(ports)}, expected {' '.join(inputs + cell_table.SUPPLIES + (output,))}")
    return Gate(name, inputs, output, function, ports)


def gate(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    ports = subckt_ports(netlist, name)
    if name in cell_table.BY_NAME:
        return prism_gate(cell_table.BY_NAME[name], ports)
    return kit_gate(name, ports)


# arcs and states

@dataclass(frozen=True)
class Arc:
    pin: str
    input: str
    output: str
    side: tuple

    @property
    def label(self):
        side = " ".join(f"{name}={value}" for name, value in self.side)
        return f"{self.pin} {self.input}, {side}" if side else f"{self.pin} {self.input}"


def arcs(gate):
    """Every input edge under every side state that makes the output follow it."""
    found = []
    for pin in gate.inputs:
        others = [name for name in gate.inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            low, high = (gate.logic(dict(side, **{pin: level})) for level in (0, 1))
            if low == high:
                continue
            for edge, final in (("rise", high), ("fall", low)):
                found.append(Arc(pin, edge, "rise" if final else "fall", side))
    if not found:
        raise BenchError(f"{gate.name}: no input switches the output")
    return found


def states(gate):
    return [dict(zip(gate.inputs, values)) for values in itertools.product((0, 1), repeat=len(gate.inputs))]


def load_side(gate):
    """The load copies' inputs: the first input switches and the others sit at its first sensitising state."""
    first = next(arc for arc in arcs(gate) if arc.pin == gate.inputs[0])
    return dict(first.side)


# deck

def node(prefix, pin):
    return f"{prefix}_{pin.lower()}"


def rail_levels(gate, values):
    """{rail: 0 or 1} of every input rail for logic values of the true inputs."""
    found = {}
    for pin, value in values.items():
        found[pin] = value
        if gate.complement(pin):
            found[gate.complement(pin)] = 1 - value
    return found


def instance(name, gate, connections, supply):
    nodes = dict(connections, VPWR=supply, VPB=supply, VGND="0", VNB="0")
    return f"x{name} {' '.join(nodes[port] for port in gate.ports)} {gate.name}"


def static_nodes(gate, values, connections):
    return {rail: "high" if level else "0" for rail, level in rail_levels(gate, values).items() if rail not in connections}


def pwl(rising):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"pwl(0 {low} {EDGE:g} {low} {EDGE + RAMP:g} {high})"


def arc_copy(gate, arc, prefix, half):
    """The gate under test of one arc, its sources and its crossing measures."""
    lines = [f"* {prefix}: {arc.label}"]
    switching = rail_levels(gate, {arc.pin: 1 if arc.input == "rise" else 0})
    connections = {rail: node(prefix, rail) for rail in switching}
    connections |= {pin: node(prefix, pin) for pin in gate.outputs}
    connections |= static_nodes(gate, dict(arc.side), connections)
    lines.append(instance(f"{prefix}_dut", gate, connections, node(prefix, "vpwr")))
    lines.append(f"v{prefix}_vpwr {node(prefix, 'vpwr')} 0 {{vdd}}")
    for rail, level in switching.items():
        lines.append(f"v{prefix}_{rail.lower()} {node(prefix, rail)} 0 {pwl(level == 1)}")

    sense = arc.input
    lines.append(f".meas tran {prefix}_tin when v({node(prefix, arc.pin)})={half:g} {sense}=1")
    for rail in gate.outputs:
        rising = (arc.output == "rise") == (rail == gate.output)
        lines.append(f".meas tran {prefix}_t{rail.lower()} when v({node(prefix, rail)})={half:g} "
                     f"{'rise' if rising else 'fall'}=1 td={EDGE:g}")
    return lines


def fo4_copy(gate, arc, prefix, half):
    lines = arc_copy(gate, arc, prefix, half)
    side = load_side(gate)
    first = gate.inputs[0]
    # A single-rail input on a dual-rail output (the converter) takes four copies on each rail.
    drivers = [gate.outputs] if len(gate.rails(first)) == len(gate.outputs) else [(rail,) for rail in gate.outputs]
    for index, (copy, driver) in enumerate(itertools.product(range(FANOUT), drivers)):
        connections = {load: node(prefix, rail) for load, rail in zip(gate.rails(first), driver)}
        connections |= {rail: node(f"{prefix}_load{index}", rail) for rail in gate.outputs}
        connections |= static_nodes(gate, side, connections)
        lines.append(instance(f"{prefix}_load{index}", gate, connections, "load_vpwr"))
    return lines


def load5_copy(gate, arc, prefix, half):
    lines = arc_copy(gate, arc, prefix, half)
    lines += [f"c{prefix}_{rail.lower()} {node(prefix, rail)} 0 {LOAD:g}" for rail in gate.outputs]

    start, end = EDGE - WINDOW_LEAD, EDGE - WINDOW_LEAD + WINDOW
    supply = f"i(v{prefix}_vpwr)"
    lines += [
        f".meas tran {prefix}_q integ {supply} from={start:g} to={end:g}",
        f".meas tran {prefix}_qtail integ {supply} from={end - TAIL:g} to={end:g}",
        f".meas tran {prefix}_istart find {supply} at={start:g}",
        f".meas tran {prefix}_iend find {supply} at={end:g}",
    ]
    if rising := rising_rail(gate, arc):
        lines.append(f".meas tran {prefix}_qin integ i(v{prefix}_{rising.lower()}) from={start:g} to={end:g}")
    return lines


def rising_rail(gate, arc):
    """The input rail that rises in the arc, whose source charge gives its capacitance; None for a falling kit input."""
    return arc.pin if arc.input == "rise" else gate.complement(arc.pin)


def state_copy(gate, values, prefix):
    lines = [f"* {prefix}: " + " ".join(f"{name}={value}" for name, value in values.items())]
    connections = {rail: node(prefix, rail) for rail in gate.outputs}
    connections |= static_nodes(gate, values, connections)
    lines.append(instance(f"{prefix}_dut", gate, connections, node(prefix, "vpwr")))
    lines.append(f"v{prefix}_vpwr {node(prefix, 'vpwr')} 0 {{vdd}}")
    lines.append(f".meas tran {prefix}_i avg i(v{prefix}_vpwr) from={EDGE:g} to={STOP:g}")
    return lines


def deck(gate, netlist, corner, models):
    half = corner.vdd / 2
    lines = [
        f"* {gate.name} gate bench at {corner.name}",
        f'.lib "{models}" {corner.section}',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        "vhigh high 0 {vdd}",
        "vload load_vpwr 0 {vdd}",
    ]
    for index, arc in enumerate(arcs(gate)):
        lines += fo4_copy(gate, arc, f"f{index}", half)
        lines += load5_copy(gate, arc, f"e{index}", half)
    for index, values in enumerate(states(gate)):
        lines += state_copy(gate, values, f"s{index}")
    lines += [f".tran {STEP:g} {STOP:g}", ".end", ""]
    return "\n".join(lines)


# figures

def worst(found, key, output):
    """The arc with the largest figure `key` among those whose output moves in direction `output`."""
    candidates = [arc for arc in found if arc.output == output]
    if not candidates:
        raise BenchError(f"no arc with a {output} output")
    return max(candidates, key=lambda arc: getattr(arc, key))


def mean(values):
    values = list(values)
    if not values:
        raise BenchError("no value to average")
    return sum(values) / len(values)


def number(found, name):
    if name not in found:
        raise BenchError(f"ngspice printed no {name}")
    return found[name]


def delay(gate, found, prefix):
    crossings = [number(found, f"{prefix}_t{rail.lower()}") for rail in gate.outputs]
    return max(crossings) - number(found, f"{prefix}_tin")


def energy(found, prefix, vdd, label):
    """Supply energy of one transition in J, less the leakage over the window."""
    leak = -(number(found, f"{prefix}_istart") + number(found, f"{prefix}_iend")) / 2
    total = vdd * (-number(found, f"{prefix}_q") - leak * WINDOW)
    tail = vdd * (-number(found, f"{prefix}_qtail") - leak * TAIL)
    if tail > max(SETTLED_SHARE * abs(total), SETTLED_FLOOR_FJ * 1e-15):
        raise BenchError(f"{label}: the supply current has not settled {WINDOW * 1e9:g} ns after the edge "
                         f"({tail * 1e15:.3g} fJ in the last {TAIL * 1e12:g} ps)")
    return total


def summarize(gate, found, corner):
    if not found:
        raise BenchError("ngspice printed no measurement")
    garbled = [f"{name} = {value}" for name, value in found.items() if isinstance(value, str)]
    if garbled:
        raise BenchError(f"ngspice printed {garbled[0]}, which is no number")

    figures, charges = [], {}
    for index, arc in enumerate(arcs(gate)):
        load5 = f"e{index}"
        figures.append(ArcFigures(
            arc.label, arc.output,
            delay(gate, found, f"f{index}") * 1e12,
            delay(gate, found, load5) * 1e12,
            energy(found, load5, corner.vdd, arc.label) * 1e15,
        ))
        if rising := rising_rail(gate, arc):
            charges.setdefault(rising, []).append(-number(found, f"{load5}_qin"))

    rise, fall = worst(figures, "fo4_ps", "rise"), worst(figures, "fo4_ps", "fall")
    leakage = [-number(found, f"s{index}_i") * corner.vdd * 1e9 for index in range(len(states(gate)))]
    pins = [rail for pin in gate.inputs for rail in gate.rails(pin)]
    return GateFigures(
        fo4_rise_ps=rise.fo4_ps,
        fo4_fall_ps=fall.fo4_ps,
        fo4_rise_arc=rise.label,
        fo4_fall_arc=fall.label,
        load5_rise_ps=worst(figures, "load5_ps", "rise").load5_ps,
        load5_fall_ps=worst(figures, "load5_ps", "fall").load5_ps,
        energy_fj=mean(arc.energy_fj for arc in figures),
        energy_rise_fj=mean(arc.energy_fj for arc in figures if arc.output == "rise"),
        energy_fall_fj=mean(arc.energy_fj for arc in figures if arc.output == "fall"),
        leakage_nw=mean(leakage),
        leakage_max_nw=max(leakage),
        input_cap_ff={pin: mean(charges[pin]) / corner.vdd * 1e15 for pin in pins if pin in charges},
        arcs=figures,
    )


def measure(netlist: Path, cell: str, folder: Path, corner: Corner = TT, ngspice=("ngspice",)) -> GateFigures:
    """The gate's figures from one ngspice run in folder, at the corner."""
    under_test = gate(netlist, cell)
    try:
        models = spice.models()
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    labels = {f"{kind}{index}": arc.label for index, arc in enumerate(arcs(under_test)) for kind in "fe"}
    try:
        text = spice.run(deck(under_test, netlist, corner, models), folder, corner.temp, ngspice,
                         f"ngspice on {cell} at {corner.name}")
    except spice.SpiceError as error:
        message = str(error)
        if failed := re.search(r"measure\s+(([a-z]\d+)_\w+)", message):
            message = f"the measure {failed[1]} of {labels.get(failed[2], failed[2])!r} failed: {message}"
        raise BenchError(f"{cell}: {message}") from None
    try:
        return summarize(under_test, spice.figures(text, spice.MEASURE), corner)
    except BenchError as error:
        raise BenchError(f"{cell} ({folder / 'run.log'}): {error}") from None
