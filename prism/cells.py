"""The cell table: pins, rail pairs, function and nearest kit cell of every cell."""

import ast
import itertools
import re
from dataclasses import dataclass, field

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"


@dataclass(frozen=True)
class Device:
    """One transistor of the sizing rule; sizes in nm, w per finger."""
    model: str
    w: int
    l: int
    fingers: int = 1

    @property
    def total_w(self):
        return self.w * self.fingers

    def spice(self):
        """Instance text with one device per finger (m=), as the kit's netlists and an extraction have them.

        One device of the total width bins differently in the kit's models and reads far stronger:
        0.48 against 0.67 VDD for a three-deep stack of two 0.65 um fingers at fs, 1.0 V.
        """
        text = f"{self.model} w={self.w / 1000:g} l={self.l / 1000:g}"
        return text + (f" m={self.fingers}" if self.fingers > 1 else "")


# Gate sizing rule: every dual-rail gate has this pull-up, and a network device in a stack of
# `depth` series devices has the size STACK[depth]. CONTENTION_LIMIT is the highest level, as a
# share of VDD, at which any stack may hold its rail against a fully-on pull-up, at tt and the
# skewed corner from 1.6 V down to the error study's floor (make contention).
# The network device is 0.52 um wide, the most that fits between the lvtn band's clearance from the
# VGND edge and the top of the n implant. A three-deep stack of one such finger sits at 0.61 VDD at
# fs, 1.0 V, so it takes two (0.14 VDD).
PULLUP = Device(PFET_HVT, 420, 150)
# Each pull-up is this many PULLUP devices in series, gates joined. One device alone let a maj3
# stack stall over mismatch at fs, 1.0 V, where a rail kicked below ground by its falling inputs
# drives the other rail's pull-up harder than fully on (make contention).
PULLUP_SERIES = 2
STACK = {1: Device(NFET_LVT, 520, 150), 2: Device(NFET_LVT, 520, 150), 3: Device(NFET_LVT, 520, 150, 2)}
DEEPEST_STACK = 3
CONTENTION_LIMIT = 0.4

# load on each output rail, per unit of drive, at which datasheets and Verilog delays are given
TYPICAL_LOAD_FF = 5.0


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    function: str
    kit_cell: str
    drive: int = 1
    pairs: tuple = ()
    clock: str = ""
    built: bool = False
    # the kit cell of the complement output, whose area with kit_cell bounds a gate's area
    kit_complement: str = ""
    notes: str = field(default="", compare=False)

    @property
    def pins(self):
        return self.inputs + self.outputs

    @property
    def ports(self):
        """Port order of the schematic, the LEF and the extracted netlist."""
        return self.inputs + SUPPLIES + self.outputs

    @property
    def typical_load_ff(self):
        return TYPICAL_LOAD_FF * self.drive

    @property
    def kit_name(self):
        return "sky130_fd_sc_hd__" + self.kit_cell

    def complement(self, pin):
        for true, comp in self.pairs:
            if pin == true:
                return comp
            if pin == comp:
                return true
        return None


def _pairs(*names):
    return tuple((name, name + "_N") for name in names)


def _rails(*names):
    return tuple(pin for name in names for pin in (name, name + "_N"))


CELLS = [
    Cell("prism_dr_and2_1", _rails("A", "B"), _rails("Y"), "Y = A & B", "and2_1",
         pairs=_pairs("A", "B", "Y"), built=True, kit_complement="nand2_1"),
    Cell("prism_dr_xor2_1", _rails("A", "B"), _rails("Y"), "Y = A ^ B", "xor2_1",
         pairs=_pairs("A", "B", "Y"), built=True, kit_complement="xnor2_1"),
    Cell("prism_dr_maj3_1", _rails("A", "B", "C"), _rails("Y"), "Y = A & B | A & C | B & C",
         "maj3_1", pairs=_pairs("A", "B", "C", "Y"), built=True, kit_complement="a222oi_1"),
    Cell("prism_s2d_2", ("A",), _rails("Y"), "Y = A", "buf_2", drive=2, pairs=_pairs("Y"), built=True,
         kit_complement="inv_2"),
    Cell("prism_sadfe_1", ("CLK", "D", "D_N"), _rails("Q"), "Q = D at rising CLK, with decision feedback",
         "dfxtp_1", pairs=_pairs("D", "Q"), clock="CLK", built=True),
    Cell("prism_dr_mux2_1", _rails("A0", "A1", "S"), _rails("Y"), "Y = S ? A1 : A0", "mux2_1",
         pairs=_pairs("A0", "A1", "S", "Y")),
    Cell("prism_dr_ao21_1", _rails("A1", "A2", "B1"), _rails("Y"), "Y = A1 & A2 | B1", "a21o_1",
         pairs=_pairs("A1", "A2", "B1", "Y")),
    Cell("prism_dr_sum3_1", _rails("A", "B", "C"), _rails("Y"), "Y = A ^ B ^ C", "xor3_1",
         pairs=_pairs("A", "B", "C", "Y")),
    Cell("prism_sa_1", ("CLK", "D", "D_N"), _rails("Q"), "Q = D at rising CLK", "dfxtp_1",
         pairs=_pairs("D", "Q"), clock="CLK", built=True),
    Cell("prism_d2s_2", _rails("A"), ("X",), "X = A", "buf_2", drive=2, pairs=_pairs("A")),
    Cell("prism_eqinv_1", ("A", "P", "N"), ("Y",), "Y = !A", "inv_1"),
]

BY_NAME = {cell.name: cell for cell in CELLS}


def get(name):
    try:
        return BY_NAME[name]
    except KeyError:
        raise KeyError(f"no cell {name!r} in the cell table") from None


def built():
    return [cell for cell in CELLS if cell.built]


# clocked cells

def without_clock(cells):
    """(the cells without a clock, the names of the clocked ones), each in the order given."""
    cells = list(cells)
    return [cell for cell in cells if not cell.clock], [cell.name for cell in cells if cell.clock]


def left_out(names, reason):
    """The sentence with which a tool states the clocked cells that it leaves out, or "" for none."""
    if not names:
        return ""
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"{listed} {'is' if len(names) == 1 else 'are'} clocked and left out, because {reason}."


# logic of the dual-rail gates

class CellError(ValueError):
    pass


def input_pairs(cell):
    return [pair for pair in cell.pairs if pair[0] in cell.inputs]


def input_signals(cell):
    """The true rail of every input pair and every single-rail input, in pin order."""
    complements = {complement for _, complement in cell.pairs}
    return [pin for pin in cell.inputs if pin not in complements]


def output_pair(cell):
    return next(pair for pair in cell.pairs if pair[0] in cell.outputs)


def check_dual_rail(cell):
    """The cell, if it is a dual-rail gate: every input and its one output in pairs."""
    paired = {pin for pair in cell.pairs for pin in pair}
    outputs = [pair for pair in cell.pairs if pair[0] in cell.outputs]
    if cell.clock or not set(cell.pins) <= paired or len(outputs) != 1:
        raise CellError(f"{cell.name} is not a dual-rail gate")
    return cell


def check_dual_rail_output(cell):
    """The cell, if its outputs are one rail pair and it has no clock; inputs may be single rails,
    as the converter prism_s2d_2 has."""
    if cell.clock:
        raise CellError(f"{cell.name} is clocked")
    outputs = [pair for pair in cell.pairs if pair[0] in cell.outputs]
    if len(outputs) != 1 or set(cell.outputs) != set(outputs[0]):
        raise CellError(f"{cell.name} has no dual-rail output")
    return cell


def dual_rail_gate(name):
    try:
        cell = get(name)
    except KeyError as error:
        raise CellError(error.args[0]) from None
    return check_dual_rail(cell)


_ALLOWED = (ast.Expression, ast.BinOp, ast.BitAnd, ast.BitOr, ast.BitXor, ast.UnaryOp, ast.Invert, ast.Not,
            ast.IfExp, ast.Name, ast.Load)


def expression(text, names):
    """A function of {name: 0 or 1} giving 0 or 1, from a function such as 'S ? A1 : A0' or 'A & !B'."""
    python = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\2 if \1 else \3)", text).replace("!", "~")
    try:
        tree = ast.parse(python.strip(), mode="eval")
    except SyntaxError:
        raise CellError(f"can't read the function {text!r}") from None
    for node in ast.walk(tree):
        if not isinstance(node, _ALLOWED) or isinstance(node, ast.Name) and node.id not in names:
            raise CellError(f"can't read the function {text!r}")
    code = compile(tree, "function", "eval")
    return lambda values: eval(code, {"__builtins__": {}}, dict(values)) & 1


def logic(cell):
    """The cell's function of its true and single input rails, {rail: 0 or 1}, giving 0 or 1."""
    output, _, text = cell.function.partition("=")
    if output.strip() != output_pair(cell)[0]:
        raise CellError(f"{cell.name}: the function {cell.function!r} does not give {output_pair(cell)[0]}")
    try:
        return expression(text, set(input_signals(cell)))
    except CellError as error:
        raise CellError(f"{cell.name}: {error}") from None


def vectors(cell):
    """Every legal input vector, as {true or single rail: 0 or 1}."""
    names = input_signals(cell)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def sensitised(cell):
    """({other input: 0 or 1}, inverting) for the first vector of the other inputs under which the
    output follows the first input."""
    function, (first, *others) = logic(cell), input_signals(cell)
    for rest in itertools.product((0, 1), repeat=len(others)):
        low, high = (function({first: bit} | dict(zip(others, rest))) for bit in (0, 1))
        if low != high:
            return dict(zip(others, rest)), bool(low)
    raise CellError(f"{cell.name}: its output does not depend on {first}")
