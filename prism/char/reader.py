"""A small Liberty reader: nested groups, their attributes, and the timing tables of a pin."""

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy as np

PUNCTUATION = "{}():;,"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_UNITS_NS = {"1ps": Decimal("0.001"), "10ps": Decimal("0.01"), "100ps": Decimal("0.1"), "1ns": Decimal(1)}
LOAD_UNITS_FF = {"ff": Decimal(1), "pf": Decimal(1000)}


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: tuple
    path: str
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    # line of each attribute, for messages
    lines: dict = field(default_factory=dict)
    # simple attributes given more than once; the last value stands in simple
    repeated: set = field(default_factory=set)
    table: "Table | None" = None

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self, attribute=None):
        return f"{self.path}:{self.lines.get(attribute, self.line)}"

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Table:
    kind: str
    template: str
    variables: tuple
    indices: tuple
    values: np.ndarray
    path: str
    line: int

    @property
    def index_1(self):
        return self.indices[0] if self.indices else np.array([])

    @property
    def index_2(self):
        return self.indices[1] if len(self.indices) > 1 else np.array([])


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    tables: dict
    path: str
    line: int

    @property
    def related_pins(self):
        return tuple(self.related_pin.split())


# tokens

@dataclass(frozen=True)
class Token:
    text: str
    quoted: bool
    line: int
    # the line a continuation joins it to, for the semicolon rule
    logical: int


CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
WORD = re.compile(r'[^\s{}():;,"\\]+|\\')


def tokens(text, path):
    found = []
    position, line, logical = 0, 1, 1
    while position < len(text):
        char = text[position]
        continuation = CONTINUATION.match(text, position) if char == "\\" else None
        if continuation:
            position = continuation.end()
            line += 1
        elif char == "\n":
            position += 1
            line += 1
            logical = line
        elif char in " \t\r\f":
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is never closed")
            newlines = text.count("\n", position, end)
            if newlines:
                line += newlines
                logical = line
            position = end + 2
        elif char == '"':
            start = line
            pieces = []
            position += 1
            while True:
                if position >= len(text):
                    raise LibertyError(f"{path}:{start}: string is never closed")
                char = text[position]
                continuation = CONTINUATION.match(text, position) if char == "\\" else None
                if char == '"':
                    position += 1
                    break
                if continuation:
                    position = continuation.end()
                    line += 1
                elif char == "\n":
                    raise LibertyError(f"{path}:{start}: string is not closed on its line")
                else:
                    pieces.append(char)
                    position += 1
            found.append(Token("".join(pieces), True, start, logical))
        elif char in PUNCTUATION:
            found.append(Token(char, False, line, logical))
            position += 1
        else:
            word = WORD.match(text, position)[0]
            found.append(Token(word, False, line, logical))
            position += len(word)
    return found


def _is_word(token):
    return token.quoted or token.text not in PUNCTUATION


# groups

class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0
        self.top = None

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def statements(self, group):
        while True:
            token = self.take()
            if token is None:
                if group is None:
                    return
                self.fail(group.line, f"group {group.kind}({', '.join(group.args)}) is never closed")
            if token.text == "}" and not token.quoted:
                if group is None:
                    self.fail(token.line, "'}' closes no group")
                return
            if token.text == ";" and not token.quoted:
                continue
            if not _is_word(token) or token.quoted:
                self.fail(token.line, f"expected an attribute or a group, found {token.text!r}")
            self.statement(token, group)

    def statement(self, name, group):
        after = self.take()
        if after is None:
            self.fail(name.line, f"{name.text} ends the file")
        if after.text == ":" and not after.quoted:
            self.simple(name, group)
        elif after.text == "(" and not after.quoted:
            args = self.arguments(name)
            following = self.peek()
            if following is not None and following.text == "{" and not following.quoted:
                self.take()
                child = Group(name.text, args, self.path, name.line)
                if group is None and self.top is not None:
                    self.fail(name.line, f"a second top-level group {name.text}")
                if group is None:
                    self.top = child
                else:
                    group.groups.append(child)
                self.statements(child)
            elif following is not None and following.text == ";" and not following.quoted:
                self.take()
                owner = self.owner(name, group)
                owner.complex.setdefault(name.text, []).append(args)
                owner.lines[name.text] = name.line
            else:
                self.fail(name.line, f"missing ';' after {name.text}(...)")
        else:
            self.fail(name.line, f"expected ':' or '(' after {name.text}, found {after.text!r}")

    def owner(self, name, group):
        if group is None:
            self.fail(name.line, f"attribute {name.text} stands outside the library group")
        return group

    def simple(self, name, group):
        group = self.owner(name, group)
        words = []
        while True:
            token = self.peek()
            if token is None or token.logical != name.logical or (not token.quoted and token.text in tuple("{}(),:")):
                self.fail(name.line, f"missing ';' after {name.text} : {' '.join(words)}".rstrip(" :"))
            self.take()
            if token.text == ";" and not token.quoted:
                break
            words.append(token.text)
        if not words:
            self.fail(name.line, f"attribute {name.text} has no value")
        if name.text in group.simple:
            group.repeated.add(name.text)
        group.simple[name.text] = " ".join(words)
        group.lines[name.text] = name.line

    def arguments(self, name):
        args, words = [], []
        while True:
            token = self.take()
            if token is None:
                self.fail(name.line, f"{name.text}( is never closed")
            if not token.quoted and token.text == ")":
                if words or args:
                    args.append(" ".join(words))
                return tuple(args)
            if not token.quoted and token.text == ",":
                args.append(" ".join(words))
                words = []
            elif _is_word(token):
                words.append(token.text)
            else:
                self.fail(token.line, f"{token.text!r} inside {name.text}(...)")

    def library(self):
        self.statements(None)
        if self.top is None:
            raise LibertyError(f"{self.path}: no library group")
        if self.top.kind != "library":
            self.fail(self.top.line, f"the top-level group is {self.top.kind}, not library")
        return self.top


def parse(text, path="<text>"):
    library = _Parser(text, str(path)).library()
    templates = {group.name: group for group in library.groups if group.kind.endswith("_template")}
    _fill_tables(library, templates)
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"no Liberty file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"can't read {path}: {error}") from None
    return parse(text, path)


# tables

def _numbers(text, where, what):
    entries = [entry.strip() for entry in text.split(",")]
    try:
        return np.array([float(entry) for entry in entries])
    except ValueError:
        raise LibertyError(f"{where}: {what} holds something that is not a number: {text!r}") from None


def _fill_tables(group, templates):
    for child in group.groups:
        if "values" in child.complex:
            child.table = _table(child, templates)
        _fill_tables(child, templates)


def _table(group, templates):
    template_name = group.name
    if template_name == "scalar":
        template = None
    else:
        template = templates.get(template_name)
        if template is None:
            raise LibertyError(f"{group.where()}: {group.kind} names the template {template_name!r}, "
                               "which the library does not define")
    variables, indices = [], []
    for number in (1, 2, 3):
        key = f"index_{number}"
        source = group if key in group.complex else template
        variable = template.simple.get(f"variable_{number}") if template else None
        if source is None or key not in source.complex:
            if variable:
                raise LibertyError(f"{group.where()}: {group.kind} has no {key}, and its template "
                                   f"{template_name} gives none")
            break
        arguments = source.complex[key][-1]
        if len(arguments) != 1:
            raise LibertyError(f"{source.where(key)}: {key} takes one string of numbers")
        indices.append(_numbers(arguments[0], source.where(key), key))
        variables.append(variable or "")

    rows = group.complex["values"][-1]
    where = group.where("values")
    if not indices:
        if template is not None:
            raise LibertyError(f"{group.where()}: {group.kind} has no index")
        if len(rows) != 1:
            raise LibertyError(f"{where}: a scalar {group.kind} holds one value")
        values = _numbers(rows[0], where, "values").reshape(1, -1)
        if values.size != 1:
            raise LibertyError(f"{where}: a scalar {group.kind} holds one value")
    else:
        width = len(indices[-1])
        height = int(np.prod([len(index) for index in indices[:-1]])) if len(indices) > 1 else 1
        if len(rows) != height:
            raise LibertyError(f"{where}: {group.kind} has {len(rows)} rows of values, its indices give {height}")
        values = []
        for number, row in enumerate(rows, 1):
            entries = _numbers(row, where, f"row {number} of values")
            if len(entries) != width:
                count = f"{len(entries)} number" + ("" if len(entries) == 1 else "s")
                raise LibertyError(f"{where}: row {number} of {group.kind} values holds {count}, "
                                   f"index_{len(indices)} has {width}")
            values.append(entries)
        values = np.array(values)
    return Table(group.kind, template_name, tuple(variables), tuple(indices), values, group.path, group.line)


# lookups

def _named(group, kind, name, what):
    for child in group.children(kind):
        if name in (arg.strip() for argument in child.args for arg in argument.split(",")):
            return child
    raise LibertyError(f"{group.where()}: {what} has no {kind} {name}")


def cell(library, name):
    return _named(library, "cell", name, f"library {library.name}")


def pin(cell_group, name):
    return _named(cell_group, "pin", name, f"cell {cell_group.name}")


def timings(pin_group):
    found = []
    for group in pin_group.children("timing"):
        related = group.simple.get("related_pin", "").strip()
        if not related:
            raise LibertyError(f"{group.where()}: timing of pin {pin_group.name} has no related_pin")
        tables = {child.kind: child.table for child in group.groups if child.kind in TIMING_TABLES}
        found.append(Timing(related, group.simple.get("timing_sense", ""),
                            group.simple.get("timing_type", "combinational"), group.simple.get("when", ""),
                            tables, group.path, group.line))
    return found


def time_unit_ns(library):
    text = library.simple.get("time_unit", "1ns").replace(" ", "").lower()
    if text not in TIME_UNITS_NS:
        raise LibertyError(f"{library.where('time_unit')}: can't read the time_unit {text!r}")
    return TIME_UNITS_NS[text]


def load_unit_ff(library):
    entries = library.complex.get("capacitive_load_unit")
    if not entries:
        raise LibertyError(f"{library.where()}: library {library.name} has no capacitive_load_unit")
    arguments = entries[-1]
    try:
        scale, unit = Decimal(arguments[0]), arguments[1].lower()
        return scale * LOAD_UNITS_FF[unit]
    except (IndexError, KeyError, InvalidOperation):
        raise LibertyError(f"{library.where('capacitive_load_unit')}: can't read the capacitive_load_unit "
                           f"{arguments}") from None
