"""Liberty text of the characterised cells, with the kit's units and thresholds."""

from dataclasses import dataclass, field

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}
PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", ""), ("VPB", "nwell", ""),
           ("VPWR", "primary_power", "VPB"))
SENSES = ("positive_unate", "negative_unate")
TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall")


class LibertyError(ValueError):
    pass


@dataclass
class Table:
    """values[slew][load]; slews in ns, loads in pF, values in ns or pJ."""
    slews: tuple
    loads: tuple
    values: tuple

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise LibertyError(f"a table of {len(self.slews)} slews by {len(self.loads)} loads has rows of "
                               f"{[len(row) for row in self.values]}")


@dataclass
class Timing:
    related: str
    sense: str
    timing_type: str
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    when: str = ""

    def __post_init__(self):
        if self.sense not in SENSES or self.timing_type not in TIMING_TYPES:
            raise LibertyError(f"arc from {self.related}: no sense {self.sense!r} or type {self.timing_type!r}")
        rise = self.timing_type in ("combinational", "combinational_rise")
        fall = self.timing_type in ("combinational", "combinational_fall")
        if (self.cell_rise is None) == rise or (self.rise_transition is None) == rise \
                or (self.cell_fall is None) == fall or (self.fall_transition is None) == fall:
            raise LibertyError(f"arc from {self.related}: the tables do not fit {self.timing_type}")


@dataclass
class Power:
    related: str
    rise: Table = None
    fall: Table = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_transition: float = None
    max_capacitance: float = None
    function: str = ""
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: list          # [(when, nW)]


@dataclass
class Library:
    name: str
    corner: str
    process: str
    vdd: float
    temp: float
    slews: tuple
    loads: tuple
    cells: list
    generator: str = ""


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        if isinstance(value, str):
            value = f'"{value}"'
        elif isinstance(value, bool):
            value = "true" if value else "false"
        elif isinstance(value, (int, float)):
            value = number(value)
        self.line(f"{name} : {value};")

    def open(self, name, argument=""):
        self.line(f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, table):
        self.open(name, f'"{template}"')
        self.line(f"index_1 ({row(table.slews)});")
        self.line(f"index_2 ({row(table.loads)});")
        rows = [row(values) for values in table.values]
        self.line("values ( \\")
        for index, text in enumerate(rows):
            self.line("  " + text + (", \\" if index < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()


def write(library):
    """Liberty text of a library."""
    writer = Writer()
    if library.generator:
        writer.line(f"/* {library.generator} */")
    writer.open("library", f'"{library.name}"')
    writer.line('technology ("cmos");')
    writer.attribute("delay_model", "table_lookup")
    for name, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA"),
                        ("leakage_power_unit", "1nW"), ("pulling_resistance_unit", "1kohm")):
        writer.attribute(name, value)
    writer.line('capacitive_load_unit (1, "pf");')
    for name, value in THRESHOLDS.items():
        writer.attribute(name, value)
    writer.attribute("slew_derate_from_library", 1)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_voltage", library.vdd)
    writer.attribute("nom_temperature", library.temp)
    writer.attribute("default_cell_leakage_power", 0)
    writer.attribute("default_fanout_load", 1)
    writer.attribute("default_max_transition", max(library.slews))
    writer.attribute("default_operating_conditions", library.corner)
    writer.open("operating_conditions", f'"{library.corner}"')
    writer.attribute("process", 1)
    writer.attribute("voltage", library.vdd)
    writer.attribute("temperature", library.temp)
    writer.close()
    for name, value in (("VPWR", library.vdd), ("VPB", library.vdd), ("VGND", 0), ("VNB", 0)):
        writer.line(f'voltage_map ("{name}", {number(value)});')
    writer.open("lu_table_template", f'"{DELAY_TEMPLATE}"')
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.line(f"index_1 ({row(library.slews)});")
    writer.line(f"index_2 ({row(library.loads)});")
    writer.close()
    writer.open("power_lut_template", f'"{POWER_TEMPLATE}"')
    writer.attribute("variable_1", "input_transition_time")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.line(f"index_1 ({row(library.slews)});")
    writer.line(f"index_2 ({row(library.loads)});")
    writer.close()
    for cell in library.cells:
        write_cell(writer, cell)
    writer.close()
    return "\n".join(writer.lines) + "\n"


def write_cell(writer, cell):
    writer.open("cell", f'"{cell.name}"')
    writer.attribute("area", cell.area)
    if cell.leakage:
        writer.attribute("cell_leakage_power", sum(value for _, value in cell.leakage) / len(cell.leakage))
    for when, value in cell.leakage:
        writer.open("leakage_power")
        writer.attribute("value", value)
        writer.attribute("when", when)
        writer.close()
    for name, pg_type, bias in PG_PINS:
        writer.open("pg_pin", f'"{name}"')
        writer.attribute("pg_type", pg_type)
        writer.attribute("voltage_name", name)
        if bias:
            writer.attribute("related_bias_pin", bias)
        else:
            writer.attribute("physical_connection", "device_layer")
        writer.close()
    for pin in cell.pins:
        write_pin(writer, pin)
    writer.close()


def write_pin(writer, pin):
    writer.open("pin", f'"{pin.name}"')
    writer.attribute("direction", pin.direction)
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
        if getattr(pin, name) is not None:
            writer.attribute(name, getattr(pin, name))
    if pin.function:
        writer.attribute("function", pin.function)
    writer.attribute("related_power_pin", "VPWR")
    writer.attribute("related_ground_pin", "VGND")
    for timing in pin.timings:
        writer.open("timing")
        writer.attribute("related_pin", timing.related)
        writer.attribute("timing_sense", timing.sense)
        writer.attribute("timing_type", timing.timing_type)
        if timing.when:
            writer.attribute("when", timing.when)
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if getattr(timing, name) is not None:
                writer.table(name, DELAY_TEMPLATE, getattr(timing, name))
        writer.close()
    for power in pin.powers:
        writer.open("internal_power")
        writer.attribute("related_pin", power.related)
        for name, table in (("rise_power", power.rise), ("fall_power", power.fall)):
            if table is not None:
                writer.table(name, POWER_TEMPLATE, table)
        writer.close()
    writer.close()
