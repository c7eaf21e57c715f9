import re
import tomllib
from pathlib import Path

import pytest

from prism import cells

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "prism.toml"
CASES = ROOT / "tests" / "cases" / "cell_table"
AND2 = cells.get("prism_dr_and2_1")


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


def cell_differences(config, listed):
    return differences(set(configured_cells(config)), {cell.name for cell in listed}, "cell", "configuration")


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


def levels_differences(config, cell):
    levels = setting(config, cell.name, "levels") or {}
    if not isinstance(levels, dict):
        raise TableError(f"{cell.name}: levels {levels!r} is no table")
    return differences(set(levels), set(cell.pins), "levels pin", cell.name)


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


def port_differences(cell, cdl, lef, verilog):
    found = []
    ports = cdl_ports(cdl, cell.name)
    if ports != list(cell.ports):
        found.append(f"{cell.name}: the CDL has the ports {' '.join(ports)}, the cell table {' '.join(cell.ports)}")
    found += differences(lef_pins(lef, cell.name), set(cell.ports), "LEF pin", cell.name)
    found += differences(verilog_ports(verilog, cell.name), set(cell.ports), "Verilog port", cell.name)
    return found


# the project as it stands

def test_configuration_lists_exactly_the_configured_cells():
    assert cells.built()
    assert cell_differences(read_config(CONFIG), cells.configured()) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.configured()])
def test_legal_pairs_the_inputs(name):
    assert legal_differences(read_config(CONFIG), cells.get(name)) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.configured()])
def test_levels_name_every_pin(name):
    assert levels_differences(read_config(CONFIG), cells.get(name)) == []


@pytest.mark.parametrize("name", [cell.name for cell in cells.built()])
def test_views_follow_the_port_order(name):
    cell = cells.get(name)
    paths = view_paths(cell)
    absent = [str(path.relative_to(ROOT)) for path in paths.values() if not path.is_file()]
    assert not absent, f"missing views: {absent}"
    assert f'"{name}"' in paths["layout"].read_text()
    texts = {view: paths[view].read_text() for view in ("cdl", "lef", "v")}
    assert port_differences(cell, texts["cdl"], texts["lef"], texts["v"]) == []


# cells missing or extra

@pytest.mark.parametrize("position", [0, -1])
def test_a_built_cell_missing_is_found(position):
    config = read_config(CONFIG)
    dropped = config["library"]["cells"].pop(position)
    config["cell"] = [entry for entry in config.get("cell", []) if entry.get("name") != dropped]
    assert cell_differences(config, cells.configured()) == [f"configuration: no cell {dropped}"]


@pytest.mark.parametrize("position", [0, 2])
def test_an_extra_cell_is_found(position):
    config = read_config(CONFIG)
    config["library"]["cells"].insert(position, "prism_dr_sum3_1")
    assert cell_differences(config, cells.configured()) == ["configuration: cell prism_dr_sum3_1 does not match the cell table"]


def test_an_extra_cell_of_its_own_is_found():
    config = read_config(CONFIG)
    config["cell"] = config.get("cell", []) + [{"name": "prism_dr_sum3_1"}]
    assert cell_differences(config, cells.configured()) == ["configuration: cell prism_dr_sum3_1 does not match the cell table"]


def test_a_cell_of_its_own_counts():
    config = read_config(CONFIG)
    name = config["library"]["cells"].pop()
    config["cell"] = [{"name": name}]
    assert cell_differences(config, cells.configured()) == []


@pytest.mark.parametrize("position", [0, -1])
def test_own_values_of_a_listed_cell_count_once(position):
    config = read_config(CONFIG)
    name = config["library"]["cells"][position]
    config["cell"] = [{"name": name, "legal": "(A ^ A_N)"}]
    assert configured_cells(config).count(name) == 1
    assert cell_differences(config, cells.configured()) == []


def test_two_blocks_of_one_cell_fail():
    config = read_config(CONFIG)
    config["cell"] = [{"name": AND2.name}, {"name": AND2.name, "legal": ""}]
    with pytest.raises(TableError, match="twice"):
        configured_cells(config)


def test_a_cell_missing_from_the_table_is_found():
    listed = [cell for cell in cells.configured() if cell.name != "prism_dr_xor2_1"]
    assert cell_differences(read_config(CONFIG), listed) == [
        "configuration: cell prism_dr_xor2_1 does not match the cell table"]


@pytest.mark.parametrize("edit", [
    lambda config: config.pop("library"),
    lambda config: config["library"].pop("cells"),
    lambda config: config["library"]["cells"].append("prism_dr_and2_1"),
])
def test_an_unreadable_cell_list_fails(edit):
    config = read_config(CONFIG)
    edit(config)
    with pytest.raises(TableError):
        cell_differences(config, cells.configured())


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


# views

def real(view):
    return view_paths(AND2)[view].read_text()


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
