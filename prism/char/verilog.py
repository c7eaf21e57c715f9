"""Specify blocks of the cells' Verilog models, filled from the tt Liberty."""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from prism import cells as cell_table
from prism.char import reader

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "cells"
COMMAND = "python -m prism.char.verilog"

HEADER = "// specify block filled by prism/char/verilog.py from the tt Liberty; the rest is written by hand"
# The Liberty holds no clocked cell yet, so a register's model is copied as it is written.
REGISTER_HEADER = ("// written by hand and copied unchanged by prism/char/verilog.py, with no specify block until the "
                   "tt Liberty has clock to Q, setup and hold")
BEGIN = "// specify from Liberty: begin"
END = "// specify from Liberty: end"

SLEW_NS = Decimal("0.05")
SENSES = ("positive_unate", "negative_unate", "non_unate", "")
EDGES = {
    "combinational": ("cell_rise", "cell_fall"),
    "combinational_rise": ("cell_rise",),
    "combinational_fall": ("cell_fall",),
}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class VerilogError(Exception):
    pass


# Paths are written as (A => Y), without the polarity of the sense, because Yosys's default Verilog
# reader rejects +=> and -=> and simulators take no notice of them. Timing groups that give the
# same path (xor2's positive and negative groups from one rail, when they carry no when) are
# merged into one path with the slowest delay of each edge.
# A path whose every timing group carries a when is followed by an ifnone path with the slowest
# delay of each edge over its conditions. When two pairs change in one time step, no condition may
# hold as the output moves, and a simulator then finds no other path and moves it with no delay.
# Yosys's default Verilog reader takes ifnone; read_verilog -specify does not.
@dataclass(frozen=True)
class Arc:
    source: str
    destination: str
    condition: str
    # ns by table kind, for the edges that the timing type gives
    delays: dict
    otherwise: bool = False

    def head(self):
        path = f"({self.source} => {self.destination})"
        if self.otherwise:
            return f"ifnone {path}"
        return f"if ({self.condition}) {path}" if self.condition else path


def merged(found):
    """One Arc per path, with the slowest delay of each edge, in the order of first appearance."""
    paths = {}
    for arc in found:
        key = (arc.source, arc.destination, arc.condition, arc.otherwise)
        delays = dict(paths[key].delays) if key in paths else {}
        for kind, value in arc.delays.items():
            delays[kind] = max(delays.get(kind, value), value)
        paths[key] = Arc(arc.source, arc.destination, arc.condition, delays, arc.otherwise)
    return list(paths.values())


def with_otherwise(found):
    """The paths, with an ifnone path after those of each source and destination that all carry a
    condition; the paths of one source and destination come together."""
    result = []
    for (source, destination), paths in itertools.groupby(found, key=lambda arc: (arc.source, arc.destination)):
        paths = list(paths)
        result += paths
        if all(path.condition for path in paths):
            result += merged([Arc(source, destination, "", path.delays, otherwise=True) for path in paths])
    return result


def line(arc):
    """A rise-only or fall-only path carries its one delay for both edges."""
    values = [format(arc.delays[kind].normalize(), "f") for kind in ("cell_rise", "cell_fall") if kind in arc.delays]
    return f"{arc.head()} = {values[0] if len(values) == 1 else '(' + ', '.join(values) + ')'};"


# table point

def nearest(index, target):
    """Position of the index entry nearest the target; a tie goes to the larger entry."""
    if len(index) == 0:
        raise VerilogError("an empty index has no nearest entry")
    return min(range(len(index)), key=lambda position: (abs(float(index[position]) - target), -index[position]))


def table_point(table, slew, load):
    """The table's value at the point nearest the slew and load, all in the library's units."""
    position = []
    for axis, variable in enumerate(table.variables):
        if variable in SLEW_VARIABLES:
            target = slew
        elif variable in LOAD_VARIABLES:
            target = load
        else:
            raise VerilogError(f"{table.path}:{table.line}: {table.kind} varies with "
                               f"{variable or 'an unnamed variable'}, not with input slew and load")
        position.append(nearest(table.indices[axis], target))
    if len(position) == 1:
        return table.values[0][position[0]]
    if len(position) == 2:
        return table.values[position[0]][position[1]]
    raise VerilogError(f"{table.path}:{table.line}: {table.kind} is not a table of slew and load")


# when

# A when is written as a sum of products of pins, one path per product, because Yosys's default
# Verilog reader takes no brackets in a path condition. A product is a frozenset of (pin, level).

def _both(left, right):
    products = [first | second for first in left for second in right]
    return [product for product in products if len({pin for pin, _ in product}) == len(product)]


def _negated(products):
    result = [frozenset()]
    for product in products:
        result = _both(result, [frozenset({(pin, 1 - level)}) for pin, level in product])
    return result


def _literals(product, pins):
    return sorted(product, key=lambda literal: (pins.index(literal[0]), -literal[1]))


def _simplified(products, pins):
    """Products in the pin order, without repeats and without any that a shorter one covers."""
    unique = set(products)
    kept = [product for product in unique if not any(other < product for other in unique)]
    return sorted(kept, key=lambda product: [(pins.index(pin), -level) for pin, level in _literals(product, pins)])


def condition(when, pins, where):
    """A Liberty when as Verilog conditions, one per product; "" stands for always."""
    tokens = re.findall(r"\w+|\S", when)
    position = 0

    def fail(message):
        raise VerilogError(f"{where}: can't read the when {when!r}: {message}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token is not None and (token in ("(", "!") or re.fullmatch(r"\w+", token) is not None)

    # Liberty binds ' and ! tightest, then ^, then & (also * and a space), then | (also +).
    def either():
        products = both()
        while peek() in ("|", "+"):
            take()
            products = products + both()
        return products

    def both():
        products = exclusive()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            products = _both(products, exclusive())
        return products

    def exclusive():
        products = unary()
        while peek() == "^":
            take()
            other = unary()
            products = _both(products, _negated(other)) + _both(_negated(products), other)
        return products

    def unary():
        if peek() == "!":
            take()
            return _negated(unary())
        products = atom()
        while peek() == "'":
            take()
            products = _negated(products)
        return products

    def atom():
        if peek() is None:
            fail("it ends too early")
        token = take()
        if token == "(":
            products = either()
            if peek() != ")":
                fail("a bracket is not closed")
            take()
            return products
        if token in ("0", "1"):
            return [frozenset()] if token == "1" else []
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in pins:
                fail(f"{token} is no input of the cell")
            return [frozenset({(token, 1)})]
        fail(f"unexpected {token!r}")

    if not tokens:
        fail("it is empty")
    products = either()
    if position != len(tokens):
        fail(f"unexpected {tokens[position]!r}")
    if not products:
        fail("it is never true")
    return [" & ".join(("" if level else "!") + pin for pin, level in _literals(product, pins))
            for product in _simplified(products, pins)]


# paths of a cell

def arcs(library, cell):
    """Every specify path of a cell with a dual-rail output, in the cell table's pin order."""
    try:
        cell_table.check_dual_rail_output(cell)
    except cell_table.CellError as error:
        raise VerilogError(f"{error}, and the specify writer takes only such cells") from None
    time_ns = reader.time_unit_ns(library)
    slew = float(SLEW_NS / time_ns)
    load = float(Decimal(str(cell.typical_load_ff)) / reader.load_unit_ff(library))
    group = reader.cell(library, cell.name)

    found, missing = [], []
    for output in cell.outputs:
        timings = reader.timings(reader.pin(group, output))
        related = {pin for timing in timings for pin in timing.related_pins}
        missing += [f"{pin} to {output}" for pin in cell.inputs if pin not in related]
        for timing in timings:
            found += _timing_arcs(timing, cell, output, slew, load, time_ns)
    if missing:
        raise VerilogError(f"{group.where()}: cell {cell.name} has no timing from {', '.join(missing)}")

    order = {pin: position for position, pin in enumerate(cell.pins)}
    return with_otherwise(sorted(merged(found), key=lambda arc: (order[arc.destination], order[arc.source])))


def _timing_arcs(timing, cell, output, slew, load, time_ns):
    where = f"{timing.path}:{timing.line}"
    for pin in timing.related_pins:
        if pin not in cell.inputs:
            raise VerilogError(f"{where}: timing of {output} relates to {pin}, which is no input of {cell.name}")
    if timing.timing_type not in EDGES:
        raise VerilogError(f"{where}: timing_type {timing.timing_type} of {output} is not written to Verilog")
    if timing.timing_sense not in SENSES:
        raise VerilogError(f"{where}: unknown timing_sense {timing.timing_sense} of {output}")
    delays = {}
    for kind in EDGES[timing.timing_type]:
        if kind not in timing.tables:
            raise VerilogError(f"{where}: {timing.timing_type} timing of {output} from {timing.related_pin} "
                               f"has no {kind}")
        delays[kind] = Decimal(repr(float(table_point(timing.tables[kind], slew, load)))) * time_ns
    conditions = condition(timing.when, cell.inputs, where) if timing.when.strip() else [""]
    return [Arc(pin, output, text, delays) for pin in timing.related_pins for text in conditions]


# template

def fill(template, cell, found, where):
    lines = template.split("\n")
    if lines[0] != HEADER:
        raise VerilogError(f"{where}: the first line must be {HEADER!r}")
    if not re.search(rf"^\s*module\s+{re.escape(cell.name)}\b", template, re.M):
        raise VerilogError(f"{where}: no module {cell.name}")
    begins = [number for number, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [number for number, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise VerilogError(f"{where}: needs one line {BEGIN!r} and after it one line {END!r}")
    begin, end = begins[0], ends[0]
    indent = lines[begin][:len(lines[begin]) - len(lines[begin].lstrip())]
    block = [f"{indent}specify"] + [f"{indent}    {line(arc)}" for arc in found] + [f"{indent}endspecify"]
    return "\n".join(lines[:begin + 1] + block + lines[end:])


def unfilled(template, cell, where):
    """A clocked cell's model, as it is written."""
    if template.split("\n")[0] != REGISTER_HEADER:
        raise VerilogError(f"{where}: {cell.name} is clocked, so the first line must be {REGISTER_HEADER!r}")
    if not re.search(rf"^\s*module\s+{re.escape(cell.name)}\b", template, re.M):
        raise VerilogError(f"{where}: no module {cell.name}")
    if re.search(rf"^\s*(specify\b|{re.escape(BEGIN)}|{re.escape(END)})", template, re.M):
        raise VerilogError(f"{where}: {cell.name} is clocked, and its model may hold no specify block yet")
    return template


def generate(lib, out, names=(), templates=TEMPLATES):
    """Write out/CELL.v for each named cell (default: every built cell); nothing is written on an error.
    A clocked cell's model is written as it stands."""
    try:
        chosen = [cell_table.get(name) for name in names] if names else cell_table.built()
    except KeyError as error:
        raise VerilogError(error.args[0]) from None
    texts = {}
    try:
        library = reader.read(lib)
        found = {cell.name: arcs(library, cell) for cell in chosen if not cell.clock}
    except reader.LibertyError as error:
        raise VerilogError(str(error)) from None
    for cell in chosen:
        template = Path(templates) / cell.name / f"{cell.name}.v"
        try:
            text = template.read_text()
        except FileNotFoundError:
            raise VerilogError(f"no Verilog template {template}") from None
        if cell.clock:
            texts[Path(out) / f"{cell.name}.v"] = unfilled(text, cell, str(template))
        else:
            texts[Path(out) / f"{cell.name}.v"] = fill(text, cell, found[cell.name], str(template))
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells of the cell table (default: every built cell)")
    parser.add_argument("--lib", required=True, type=Path, help="the tt Liberty")
    parser.add_argument("--out", required=True, type=Path, help="folder for CELL.v")
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.lib, arguments.out, arguments.cells)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        if cell_table.get(path.stem).clock:
            print(f"copied {path} unchanged, because {path.stem} is clocked and the Liberty has no sequential arcs yet")
        else:
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
