import re
import tomllib
from pathlib import Path

import pytest

from prism import cells

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "prism.toml"
CASES = ROOT / "tests" / "cases" / "cell_table"
AND2 = cells.get("prism_dr_and2_1")
SADFE = cells.get("prism_sadfe_1")
FULL_SWING = [0, "vdd"]
# the SR latch drives Q and Q_N to within microvolts of each rail, which a bound of exactly 0 and vdd cannot read
LATCH_SWING = [0.05, "vdd - 0.05"]


class TableError(Exception):
    pass


# configuration

def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def configured_cells(config):
    library = config.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise TableError("the configuration has no [library] cells list")
    listed = list(library["cells"])
    blocks = [entry.get("name") for entry in config.get("cell", [])]
    if any(not isinstance(name, str) for name in listed + blocks):
        raise TableError(f"a cell of the configuration has no name: {listed + blocks}")
    for names in (listed, blocks):
        if len(set(names)) != len(names):
            raise TableError(f"the configuration names a cell twice: {names}")
    # a [[cell]] block of a listed cell holds that cell's own values, as signoff reads it
    return listed + [name for name in blocks if name not in listed]


def setting(config, name, key):
    """A cell's own value of a [library] key, as signoff takes it; "" takes the default away."""
    for entry in config.get("cell", []):
        if entry.get("name") == name and key in entry:
            return entry[key] or None
    return config.get("library", {}).get(key) or None


def differences(found, expected, what, where):
    """Both set differences, each item named."""
    missing = [f"{where}: no {what} {item}" for item in sorted(expected - found)]
    extra = [f"{where}: {what} {item} does not match the cell table" for item in sorted(found - expected)]
    return missing + extra


def cell_differences(config, built):
    return differences(set(configured_cells(config)), {cell.name for cell in built}, "built cell", "configuration")


# legal and levels

def legal_pairs(expression):
    """The rail pairs of an expression such as '(A ^ A_N) & (B ^ B_N)'."""
    if not isinstance(expression, str):
        raise TableError(f"the legal expression {expression!r} is no string")
    pairs = set()
    for term in expression.split("&"):
        term = term.strip()
        if term.startswith("(") and term.endswith(")"):
            term = term[1:-1].strip()
        match = re.fullmatch(r"(\w+)\s*\^\s*(\w+)", term)
        if not match:
            raise TableError(f"can't read the legal expression {expression!r}")
        pairs.add(pair(*match.groups()))
    return pairs


def pair(first, second):
    return " ^ ".join(sorted((first, second)))


def input_pairs(cell):
    return {pair(true, complement) for true, complement in cell.pairs if true in cell.inputs}


def legal_differences(config, cell):
    expression = setting(config, cell.name, "legal")
    found = legal_pairs(expression) if expression else set()
    return differences(found, input_pairs(cell), "legal pair", cell.name)


def stated_levels(config, cell):
    levels = setting(config, cell.name, "levels") or {}
    if not isinstance(levels, dict):
        raise TableError(f"{cell.name}: levels {levels!r} is no table")
    return levels


def levels_differences(config, cell):
    return differences(set(stated_levels(config, cell)), set(cell.pins), "levels pin", cell.name)


def gate_output_levels(config):
    """The one swing that every built cell with a dual-rail output and no clock states for its output rails."""
    found = {}
    for cell in cells.built():
        outputs = [pair for pair in cell.pairs if pair[0] in cell.outputs]
        if cell.clock or len(outputs) != 1:
            continue
        levels = stated_levels(config, cell)
        for rail in outputs[0]:
            level = levels.get(rail)
            found.setdefault(tuple(level) if isinstance(level, list) else level, []).append(f"{cell.name} {rail}")
    if len(found) != 1 or not isinstance(next(iter(found)), tuple):
        raise TableError(f"the gates do not state their outputs at one swing: {found}")
    return list(next(iter(found)))


def register_levels_differences(config, cell):
    """A clocked cell's paired inputs at the swing that the gates state for their outputs, because gates
    feed them, its clock at full swing and its outputs within 50 mV of each rail."""
    levels, swing = stated_levels(config, cell), gate_output_levels(config)
    expected = {cell.clock: FULL_SWING} | {pin: LATCH_SWING for pin in cell.outputs}
    expected |= {rail: swing for pair in cell.pairs if pair[0] in cell.inputs for rail in pair}
    return [f"{cell.name}: {pin} is stated at {levels[pin]}, not {level}"
            for pin, level in expected.items() if pin in levels and levels[pin] != level]


# views

def cdl_ports(text, name):
    text = re.sub(r"\n\s*\+", " ", text)
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise TableError(f"no .SUBCKT {name}")


def lef_pins(text, name):
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise TableError(f"no MACRO {name}")
    return set(re.findall(r"^\s*PIN\s+(\S+)", macro[1], re.M))


def verilog_ports(text, name):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"^\s*`\w+.*$", "", text, flags=re.M)
    header = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise TableError(f"no module {name} with a port list")
    ports = set()
    for entry in header[1].split(","):
        match = re.fullmatch(r"\s*(?:(?:input|output|inout)\s+)?(?:wire\s+|reg\s+)?(?:\[[^\]]*\]\s*)?(\w+)\s*", entry)
        if not match:
            raise TableError(f"module {name}: can't read the port {entry.strip()!r}")
        ports.add(match[1])
    return ports


def view_paths(cell):
    folder = ROOT / "cells" / cell.name
    return {view: folder / f"{cell.name}.{view}" for view in ("cdl", "lef", "v")} | {"layout": folder / "layout.py"}


def written_port_differences(cell, cdl, verilog):
    """Ports of the views written by hand, the schematic in the cell table's order."""
    found = []
    ports = cdl_ports(cdl, cell.name)
    if ports != list(cell.ports):
        found.append(f"{cell.name}: the CDL has the ports {' '.join(ports)}, the cell table {' '.join(cell.ports)}")
    return found + differences(verilog_ports(verilog, cell.name), set(cell.ports), "Verilog port", cell.name)


def port_differences(cell, cdl, lef, verilog):
    return written_port_differences(cell, cdl, verilog) + differences(lef_pins(lef, cell.name), set(cell.ports),
                                                                      "LEF pin", cell.name)


# the project as it stands

def test_configuration_lists_exactly_the_built_cells():
    assert cells.built()
    assert cell_differences(read_config(CONFIG), cells.built()) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.built()])
def test_legal_pairs_the_inputs(name):
    assert legal_differences(read_config(CONFIG), cells.get(name)) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.built()])
def test_levels_name_every_pin(name):
    assert levels_differences(read_config(CONFIG), cells.get(name)) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.built() if cell.clock])
def test_register_levels_follow_the_gates(name):
    assert register_levels_differences(read_config(CONFIG), cells.get(name)) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.built()])
def test_written_views_follow_the_port_order(name):
    cell = cells.get(name)
    paths = view_paths(cell)
    absent = [str(paths[view].relative_to(ROOT)) for view in ("cdl", "v") if not paths[view].is_file()]
    assert not absent, f"missing views: {absent}"
    assert written_port_differences(cell, paths["cdl"].read_text(), paths["v"].read_text()) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.built()])
def test_views_follow_the_port_order(name):
    cell = cells.get(name)
    paths = view_paths(cell)
    absent = [str(path.relative_to(ROOT)) for path in paths.values() if not path.is_file()]
    assert not absent, f"missing views: {absent}"
    assert f'"{name}"' in paths["layout"].read_text()
    texts = {view: paths[view].read_text() for view in ("cdl", "lef", "v")}
    assert port_differences(cell, texts["cdl"], texts["lef"], texts["v"]) == []


# clocked cells

def test_the_table_tells_clocked_cells_apart():
    others, clocked = cells.without_clock(cells.CELLS)
    assert clocked == ["prism_sadfe_1", "prism_sa_1"]
    assert all(not cell.clock for cell in others) and len(others) + len(clocked) == len(cells.CELLS)
    assert cells.without_clock([AND2]) == ([AND2], [])


@pytest.mark.parametrize("names, sentence", [
    ([], ""),
    (["prism_sa_1"], "prism_sa_1 is clocked and left out, because it has no bench."),
    (["prism_sadfe_1", "prism_sa_1"],
     "prism_sadfe_1 and prism_sa_1 are clocked and left out, because it has no bench."),
    (["one", "two", "three"], "one, two and three are clocked and left out, because it has no bench."),
])
def test_a_tool_states_the_clocked_cells_it_leaves_out(names, sentence):
    assert cells.left_out(names, "it has no bench") == sentence


# cells missing or extra

@pytest.mark.parametrize("position", [0, -1])
def test_a_built_cell_missing_is_found(position):
    config = read_config(CONFIG)
    dropped = config["library"]["cells"].pop(position)
    config["cell"] = [entry for entry in config.get("cell", []) if entry.get("name") != dropped]
    assert cell_differences(config, cells.built()) == [f"configuration: no built cell {dropped}"]


@pytest.mark.parametrize("position", [0, 2])
def test_an_extra_cell_is_found(position):
    config = read_config(CONFIG)
    config["library"]["cells"].insert(position, "prism_dr_sum3_1")
    assert cell_differences(config, cells.built()) == ["configuration: built cell prism_dr_sum3_1 does not match the cell table"]


def test_an_extra_cell_of_its_own_is_found():
    config = read_config(CONFIG)
    config["cell"] = config.get("cell", []) + [{"name": "prism_dr_sum3_1"}]
    assert cell_differences(config, cells.built()) == ["configuration: built cell prism_dr_sum3_1 does not match the cell table"]


def test_a_cell_of_its_own_counts():
    config = read_config(CONFIG)
    name = config["library"]["cells"].pop()
    config["cell"] = [{"name": name}]
    assert cell_differences(config, cells.built()) == []


@pytest.mark.parametrize("position", [0, -1])
def test_own_values_of_a_listed_cell_count_once(position):
    config = read_config(CONFIG)
    name = config["library"]["cells"][position]
    config["cell"] = [{"name": name, "legal": "(A ^ A_N)"}]
    assert configured_cells(config).count(name) == 1
    assert cell_differences(config, cells.built()) == []


def test_two_blocks_of_one_cell_fail():
    config = read_config(CONFIG)
    config["cell"] = [{"name": AND2.name}, {"name": AND2.name, "legal": ""}]
    with pytest.raises(TableError, match="twice"):
        configured_cells(config)


def test_a_built_cell_missing_from_the_table_is_found():
    built = [cell for cell in cells.built() if cell.name != "prism_dr_xor2_1"]
    assert cell_differences(read_config(CONFIG), built) == [
        "configuration: built cell prism_dr_xor2_1 does not match the cell table"]


@pytest.mark.parametrize("edit", [
    lambda config: config.pop("library"),
    lambda config: config["library"].pop("cells"),
    lambda config: config["library"]["cells"].append("prism_dr_and2_1"),
])
def test_an_unreadable_cell_list_fails(edit):
    config = read_config(CONFIG)
    edit(config)
    with pytest.raises(TableError):
        cell_differences(config, cells.built())


# legal

def with_library(key, value):
    config = read_config(CONFIG)
    config["library"][key] = value
    return config


def test_a_pair_missing_from_legal_is_found():
    assert legal_differences(with_library("legal", "(A ^ A_N)"), AND2) == ["prism_dr_and2_1: no legal pair B ^ B_N"]


def test_an_extra_pair_in_legal_is_found():
    config = with_library("legal", "(A ^ A_N) & (B ^ B_N) & (C ^ C_N)")
    assert legal_differences(config, AND2) == ["prism_dr_and2_1: legal pair C ^ C_N does not match the cell table"]


def test_crossed_rails_in_legal_are_found():
    assert legal_differences(with_library("legal", "(A ^ B_N) & (B ^ A_N)"), AND2) == [
        "prism_dr_and2_1: no legal pair A ^ A_N",
        "prism_dr_and2_1: no legal pair B ^ B_N",
        "prism_dr_and2_1: legal pair A ^ B_N does not match the cell table",
        "prism_dr_and2_1: legal pair A_N ^ B does not match the cell table",
    ]


def test_a_cell_of_its_own_overrides_legal():
    config = with_library("legal", "(A ^ A_N) & (B ^ B_N) & (C ^ C_N)")
    config["cell"] = [{"name": AND2.name, "legal": "(B ^ B_N) & (A ^ A_N)"}]
    assert legal_differences(config, AND2) == []


def test_legal_taken_away_is_found():
    config = read_config(CONFIG)
    config["cell"] = [{"name": AND2.name, "legal": ""}]
    assert len(legal_differences(config, AND2)) == 2


def own_block(config, name):
    return next(entry for entry in config["cell"] if entry["name"] == name)


def with_cell(name, key, value):
    """The configuration with one key of a cell's own block set, or taken out with None."""
    config = read_config(CONFIG)
    if value is None:
        del own_block(config, name)[key]
    else:
        own_block(config, name)[key] = value
    return config


def test_a_single_pair_without_brackets_is_read():
    assert legal_pairs("D ^ D_N") == {"D ^ D_N"}


@pytest.mark.parametrize("legal, found", [
    (None, ["prism_sadfe_1: no legal pair D ^ D_N",
            "prism_sadfe_1: legal pair A ^ A_N does not match the cell table",
            "prism_sadfe_1: legal pair B ^ B_N does not match the cell table"]),
    ("", ["prism_sadfe_1: no legal pair D ^ D_N"]),
    ("(D ^ D_N) & (CLK ^ Q)", ["prism_sadfe_1: legal pair CLK ^ Q does not match the cell table"]),
    ("D ^ Q", ["prism_sadfe_1: no legal pair D ^ D_N",
               "prism_sadfe_1: legal pair D ^ Q does not match the cell table"]),
])
def test_a_register_legal_that_misses_its_pair_is_found(legal, found):
    assert legal_differences(with_cell(SADFE.name, "legal", legal), SADFE) == found


@pytest.mark.parametrize("expression", ["(A ^ A_N) & (B ^", "(A | A_N) & (B ^ B_N)", "A ^ A_N ^ B", "(A ^ A_N) && (B ^ B_N)",
                                        ["A", "A_N"]])
def test_a_garbled_legal_fails(expression):
    with pytest.raises(TableError):
        legal_differences(with_library("legal", expression), AND2)


# levels

def test_a_pin_missing_from_levels_is_found():
    levels = dict(read_config(CONFIG)["library"]["levels"])
    del levels["Y_N"]
    assert levels_differences(with_library("levels", levels), AND2) == ["prism_dr_and2_1: no levels pin Y_N"]


def test_levels_that_are_no_table_fail():
    with pytest.raises(TableError):
        levels_differences(with_library("levels", ["A", "A_N", "B", "B_N", "Y", "Y_N"]), AND2)


def test_an_extra_pin_in_levels_is_found():
    levels = read_config(CONFIG)["library"]["levels"] | {"C": [0.25, "vdd"]}
    assert levels_differences(with_library("levels", levels), AND2) == [
        "prism_dr_and2_1: levels pin C does not match the cell table"]


def test_register_levels_as_committed_are_read():
    config = read_config(CONFIG)
    assert gate_output_levels(config) == [0.25, "vdd - 0.05"]
    assert register_levels_differences(config, SADFE) == []


@pytest.mark.parametrize("pin, level, stated", [
    ("D", [0.25, "vdd"], [0.25, "vdd - 0.05"]),
    ("D_N", [0, "vdd - 0.05"], [0.25, "vdd - 0.05"]),
    ("CLK", [0.25, "vdd"], FULL_SWING),
    ("Q", [0.25, "vdd - 0.05"], LATCH_SWING),
    ("Q_N", [0, "vdd"], LATCH_SWING),
])
def test_a_register_pin_at_another_swing_is_found(pin, level, stated):
    config = read_config(CONFIG)
    config = with_cell(SADFE.name, "levels", own_block(config, SADFE.name)["levels"] | {pin: level})
    assert register_levels_differences(config, SADFE) == [f"prism_sadfe_1: {pin} is stated at {level}, not {stated}"]


def test_register_levels_taken_from_the_library_are_found():
    missing = [f"prism_sadfe_1: no levels pin {pin}" for pin in ("CLK", "D", "D_N", "Q", "Q_N")]
    extra = [f"prism_sadfe_1: levels pin {pin} does not match the cell table"
             for pin in ("A", "A_N", "B", "B_N", "Y", "Y_N")]
    assert levels_differences(with_cell(SADFE.name, "levels", None), SADFE) == missing + extra


def test_gates_that_state_their_outputs_at_two_swings_fail():
    levels = own_block(read_config(CONFIG), "prism_dr_maj3_1")["levels"] | {"Y_N": [0.3, "vdd - 0.05"]}
    config = with_cell("prism_dr_maj3_1", "levels", levels)
    with pytest.raises(TableError, match="one swing"):
        register_levels_differences(config, SADFE)


def test_a_gate_output_without_levels_fails():
    levels = dict(read_config(CONFIG)["library"]["levels"])
    del levels["Y"]
    with pytest.raises(TableError, match="one swing"):
        gate_output_levels(with_library("levels", levels))


# views

def real(view):
    return view_paths(AND2)[view].read_text()


def real_register(view):
    return view_paths(SADFE)[view].read_text()


def test_outputs_in_the_wrong_order_are_found():
    found = port_differences(AND2, (CASES / "and2_outputs_swapped.cdl").read_text(), real("lef"), real("v"))
    assert len(found) == 1 and "Y_N Y," in found[0]


def test_a_continued_port_list_is_read():
    assert port_differences(AND2, (CASES / "and2_continued.cdl").read_text(), real("lef"), real("v")) == []


def test_a_lef_pin_missing_is_found():
    found = port_differences(AND2, real("cdl"), (CASES / "and2_no_b_n.lef").read_text(), real("v"))
    assert found == ["prism_dr_and2_1: no LEF pin B_N"]


def test_an_extra_verilog_port_is_found():
    found = port_differences(AND2, real("cdl"), real("lef"), (CASES / "and2_extra_pin.v").read_text())
    assert found == ["prism_dr_and2_1: Verilog port C does not match the cell table"]


def register_model(old, new):
    model = real_register("v")
    assert model.count(old) == 1
    return model.replace(old, new)


@pytest.mark.parametrize("old, new, found", [
    ("    output wire Q,\n    output wire Q_N\n", "    output wire Q\n", "prism_sadfe_1: no Verilog port Q_N"),
    ("    input wire CLK,\n", "    input wire CLK,\n    input wire RESET_B,\n",
     "prism_sadfe_1: Verilog port RESET_B does not match the cell table"),
])
def test_a_register_model_with_other_ports_is_found(old, new, found):
    assert written_port_differences(SADFE, real_register("cdl"), register_model(old, new)) == [found]


def test_a_register_model_with_a_garbled_port_list_fails():
    model = register_model("    output wire Q,\n", "    output wire Q\n")
    with pytest.raises(TableError, match="can't read the port"):
        written_port_differences(SADFE, real_register("cdl"), model)


def test_a_register_schematic_with_the_inputs_in_another_order_is_found():
    cdl = real_register("cdl").replace(".SUBCKT prism_sadfe_1 CLK D D_N", ".SUBCKT prism_sadfe_1 D D_N CLK")
    found = written_port_differences(SADFE, cdl, real_register("v"))
    assert len(found) == 1 and "the CDL has the ports D D_N CLK VGND" in found[0]


@pytest.mark.parametrize("cdl, lef, verilog", [
    ("xor2", "and2", "and2"),
    ("and2", "xor2", "and2"),
    ("and2", "and2", "xor2"),
    ("and2", "and2", "cut"),
])
def test_a_view_of_another_cell_fails(cdl, lef, verilog):
    def text(cell, view):
        if cell == "cut":
            return (CASES / "and2_no_module.v").read_text()
        return view_paths(cells.get(f"prism_dr_{cell}_1"))[view].read_text()
    with pytest.raises(TableError):
        port_differences(AND2, text(cdl, "cdl"), text(lef, "lef"), text(verilog, "v"))


# configuration text

def test_garbled_toml_fails():
    with pytest.raises(TableError, match="garbled.toml"):
        read_config(CASES / "garbled.toml")


def test_a_missing_configuration_fails():
    with pytest.raises(TableError, match="no configuration"):
        read_config(CASES / "absent.toml")
