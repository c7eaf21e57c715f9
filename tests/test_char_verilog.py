import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest

from prism import cells
from prism.char import reader, verilog
from prism.char.arcs import rail_levels

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char_verilog"
SMALL = CASES / "small.lib"
AND2 = cells.get("prism_dr_and2_1")
XOR2 = cells.get("prism_dr_xor2_1")
GATES = ["prism_dr_and2_1", "prism_dr_xor2_1"]
MODELS = [ROOT / "cells" / name / f"{name}.v" for name in GATES]
REGISTERS = ["prism_sadfe_1", "prism_sa_1"]
TT = ROOT / "lib" / "prism_rails__tt_025C_1v80.lib"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and this test needs it"
    return path


def block(text):
    lines = text.split("\n")
    begin = next(number for number, line in enumerate(lines) if line.strip() == verilog.BEGIN)
    end = next(number for number, line in enumerate(lines) if line.strip() == verilog.END)
    return [line.strip() for line in lines[begin + 1:end]]


# reader

def test_small_library_is_read():
    library = reader.read(SMALL)
    assert library.kind == "library" and library.name == "small"
    assert library.simple["time_unit"] == "1ns"
    assert library.complex["voltage_map"] == [("VPWR", "1.8"), ("VGND", "0")]
    assert reader.time_unit_ns(library) == 1
    assert reader.load_unit_ff(library) == 1000

    cell = reader.cell(library, "prism_dr_and2_1")
    assert cell.simple["area"] == "10.0096"
    assert reader.pin(cell, "A_N").simple["direction"] == "input"
    timings = reader.timings(reader.pin(cell, "Y"))
    assert [timing.related_pin for timing in timings] == ["A", "B", "A_N", "B_N"]
    assert [timing.timing_type for timing in timings] == ["combinational_rise"] * 2 + ["combinational"] * 2

    # A_N's cell_rise has its own indices, and its values run over three lines
    a_n = timings[2]
    assert (a_n.timing_sense, a_n.when, a_n.line) == ("negative_unate", "", 36)
    assert set(a_n.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    rise = a_n.tables["cell_rise"]
    assert rise.variables == ("input_net_transition", "total_output_net_capacitance")
    assert rise.index_1.tolist() == [0.02, 0.06, 0.2]
    assert rise.index_2.tolist() == [0.002, 0.0045, 0.006]
    assert rise.values[2].tolist() == [3.2, 3.21, 3.22]
    fall = a_n.tables["fall_transition"]
    assert fall.index_1.tolist() == [0.01, 0.04, 0.2]
    assert np.allclose(fall.values, [[6.0, 6.01, 6.02], [6.1, 6.11, 6.12], [6.2, 6.21, 6.22]])


def test_when_is_read():
    library = reader.read(SMALL)
    timings = reader.timings(reader.pin(reader.cell(library, "prism_dr_xor2_1"), "Y"))
    assert [timing.when for timing in timings[:2]] == ["!B | B_N", "B"]


@pytest.mark.parametrize("case, line, message", [
    ("unclosed_group.lib", 1, "group library(garbled) is never closed"),
    ("extra_brace.lib", 7, "'}' closes no group"),
    ("no_semicolon.lib", 4, "missing ';' after area : 10.0096"),
    ("short_row.lib", 14, "row 2 of cell_fall values holds 1 number, index_2 has 2"),
    ("no_index.lib", 12, "cell_fall has no index_2, and its template bare gives none"),
])
def test_garbled_library_fails(case, line, message):
    with pytest.raises(reader.LibertyError) as error:
        reader.read(CASES / case)
    assert str(error.value) == f"{CASES / case}:{line}: {message}"


def test_a_missing_library_fails():
    with pytest.raises(reader.LibertyError, match="no Liberty file .*absent.lib"):
        reader.read(CASES / "absent.lib")


def test_a_missing_cell_or_pin_fails():
    library = reader.read(SMALL)
    with pytest.raises(reader.LibertyError, match="library small has no cell prism_dr_maj3_1"):
        reader.cell(library, "prism_dr_maj3_1")
    with pytest.raises(reader.LibertyError, match="cell prism_dr_and2_1 has no pin C"):
        reader.pin(reader.cell(library, "prism_dr_and2_1"), "C")


# table point

@pytest.mark.parametrize("index, target, position", [
    ([0.01, 0.04, 0.2], 0.05, 1),
    ([0.01, 0.06, 0.2], 0.05, 1),
    ([0.01, 0.03, 0.06], 0.05, 2),
    ([0.002, 0.0045, 0.006], 0.005, 1),
    ([0.002, 0.0055, 0.006], 0.005, 1),
    ([0.02, 0.1], 0.5, 1),
    ([0.1, 0.2], 0.05, 0),
])
def test_nearest_entry(index, target, position):
    assert verilog.nearest(index, target) == position


def test_delays_are_taken_at_the_nearest_point():
    arcs = verilog.arcs(reader.read(SMALL), AND2)
    delays = {arc.head(): arc.delays for arc in arcs}
    # the template's indices: nearest below in slew, above in load
    assert delays["(A => Y)"] == {"cell_rise": Decimal("1.11")}
    assert delays["(B_N => Y)"] == {"cell_rise": Decimal("7.11"), "cell_fall": Decimal("8.11")}
    # the table's own indices: nearest above in slew, below in load
    assert delays["(A_N => Y)"] == {"cell_rise": Decimal("3.11"), "cell_fall": Decimal("4.11")}


def test_a_library_in_picoseconds():
    text = SMALL.read_text()
    for old, new in (('time_unit : "1ns"', 'time_unit : "1ps"'),
                     ('index_1 ("0.01, 0.04, 0.2")', 'index_1 ("10, 40, 200")')):
        assert old in text
        text = text.replace(old, new)
    arcs = verilog.arcs(reader.parse(text, "small_ps.lib"), AND2)
    assert arcs[0].delays == {"cell_rise": Decimal("0.00111")}


# specify block

def test_specify_block_of_both_gates(tmp_path):
    written = verilog.generate(SMALL, tmp_path, GATES)
    assert [path.name for path in written] == ["prism_dr_and2_1.v", "prism_dr_xor2_1.v"]
    assert block((tmp_path / "prism_dr_and2_1.v").read_text()) == [
        "specify",
        "(A => Y) = 1.11;",
        "(A_N => Y) = (3.11, 4.11);",
        "(B => Y) = 2.11;",
        "(B_N => Y) = (7.11, 8.11);",
        "(A => Y_N) = (11.11, 12.11);",
        "(A_N => Y_N) = 9.11;",
        "(B => Y_N) = (13.11, 14.11);",
        "(B_N => Y_N) = 10.11;",
        "endspecify",
    ]
    assert block((tmp_path / "prism_dr_xor2_1.v").read_text()) == [
        "specify",
        "if (!B) (A => Y) = 20.11;",
        "if (B_N) (A => Y) = 20.11;",
        "if (B) (A => Y) = (21.11, 21.61);",
        # every path from A to Y has a condition: ifnone gives the slowest of each edge
        "ifnone (A => Y) = (21.11, 21.61);",
        "if (B) (A_N => Y) = 22.11;",
        "if (!B) (A_N => Y) = (23.11, 23.61);",
        "ifnone (A_N => Y) = (23.11, 23.61);",
        "if (A_N) (B => Y) = 24.11;",
        "if (A & !A_N) (B => Y) = (25.11, 25.61);",
        "ifnone (B => Y) = (25.11, 25.61);",
        "if (A & !A_N) (B_N => Y) = 26.11;",
        "if (!A & A_N) (B_N => Y) = (27.11, 27.61);",
        "ifnone (B_N => Y) = (27.11, 27.61);",
        # no when: the slowest of both groups, edge by edge, whichever group holds it
        "(A => Y_N) = (31.11, 71.11);",
        "(A_N => Y_N) = (33.11, 72.11);",
        "(B => Y_N) = (35.11, 75.11);",
        "(B_N => Y_N) = (37.11, 76.11);",
        "endspecify",
    ]


def path(condition, rise=None, fall=None, source="A"):
    delays = {kind: Decimal(value) for kind, value in (("cell_rise", rise), ("cell_fall", fall)) if value}
    return verilog.Arc(source, "Y", condition, delays)


@pytest.mark.parametrize("paths, expected", [
    # the slowest rise and the slowest fall from different conditions, in both orders
    ([path("B", "1.5", "0.2"), path("!B", "1.1", "0.7")], "ifnone (A => Y) = (1.5, 0.7);"),
    ([path("!B", "1.1", "0.7"), path("B", "1.5", "0.2")], "ifnone (A => Y) = (1.5, 0.7);"),
    # a rise-only condition and a fall-only one
    ([path("B", rise="0.9"), path("!B", fall="0.3")], "ifnone (A => Y) = (0.9, 0.3);"),
    ([path("B", rise="0.9"), path("!B", rise="0.4")], "ifnone (A => Y) = 0.9;"),
])
def test_a_path_with_only_conditions_gets_an_ifnone_path(paths, expected):
    assert [verilog.line(arc) for arc in verilog.with_otherwise(paths)] == [
        verilog.line(arc) for arc in paths] + [expected]


def test_an_unconditional_path_gets_no_ifnone_path():
    paths = [path("B", "1.5", "0.2"), path("", "1.6", "0.8"), path("B", "0.5", source="B")]
    assert [verilog.line(arc) for arc in verilog.with_otherwise(paths)] == [
        "if (B) (A => Y) = (1.5, 0.2);", "(A => Y) = (1.6, 0.8);", "if (B) (B => Y) = 0.5;",
        "ifnone (B => Y) = 0.5;"]


def test_only_the_block_changes(tmp_path):
    verilog.generate(SMALL, tmp_path, ["prism_dr_and2_1"])
    template = MODELS[0].read_text().split("\n")
    written = (tmp_path / "prism_dr_and2_1.v").read_text().split("\n")
    assert written[0] == verilog.HEADER
    begin = template.index(f"    {verilog.BEGIN}")
    end = template.index(f"    {verilog.END}")
    assert written[:begin + 1] == template[:begin + 1]
    assert written[written.index(f"    {verilog.END}"):] == template[end:]


def test_a_filled_model_is_filled_again_unchanged(tmp_path):
    verilog.generate(SMALL, tmp_path / "once", GATES)
    for name in ("prism_dr_and2_1", "prism_dr_xor2_1"):
        (tmp_path / "filled" / name).mkdir(parents=True)
        shutil.copy(tmp_path / "once" / f"{name}.v", tmp_path / "filled" / name)
    verilog.generate(SMALL, tmp_path / "twice", GATES, templates=tmp_path / "filled")
    for name in ("prism_dr_and2_1", "prism_dr_xor2_1"):
        assert (tmp_path / "twice" / f"{name}.v").read_text() == (tmp_path / "once" / f"{name}.v").read_text()


@pytest.mark.parametrize("when, expected", [
    ("B", ["B"]),
    ("A B'", ["A & !B"]),
    ("(A+B)'", ["!A & !B"]),
    ("!(A_N)", ["!A_N"]),
    ("A^B&B_N", ["A & !B & B_N", "!A & B & B_N"]),
    ("A|B&1", ["A", "B"]),
    ("A | A & B", ["A"]),
    ("!(A^B)", ["A & B", "!A & !B"]),
    ("1", [""]),
])
def test_when_becomes_products(when, expected):
    assert verilog.condition(when, XOR2.inputs, "case") == expected


@pytest.mark.parametrize("when, message", [
    ("A &", "it ends too early"),
    ("C", "C is no input of the cell"),
    ("(A | B", "a bracket is not closed"),
    ("A )", "unexpected ')'"),
    ("A & !A", "it is never true"),
])
def test_garbled_when_fails(when, message):
    with pytest.raises(verilog.VerilogError) as error:
        verilog.condition(when, XOR2.inputs, "case")
    assert str(error.value) == f"case: can't read the when {when!r}: {message}"


# failures write nothing

@pytest.mark.parametrize("lib, names, message", [
    ("absent.lib", [], "no Liberty file {lib}"),
    ("missing_cell.lib", [], "{lib}:2: library small has no cell prism_dr_xor2_1"),
    ("missing_arc.lib", [], "{lib}:14: cell prism_dr_and2_1 has no timing from B_N to Y"),
    ("small.lib", ["prism_dr_maj4_1"], "no cell 'prism_dr_maj4_1' in the cell table"),
    ("small.lib", ["prism_d2s_2"], "prism_d2s_2 has no dual-rail output, and the specify writer takes only such cells"),
])
def test_a_missing_input_writes_nothing(tmp_path, lib, names, message):
    with pytest.raises(verilog.VerilogError) as error:
        verilog.generate(CASES / lib, tmp_path / "out", names)
    assert str(error.value) == message.format(lib=CASES / lib)
    assert not (tmp_path / "out").exists()


def test_a_template_without_markers_writes_nothing(tmp_path):
    template = CASES / "no_markers" / "prism_dr_and2_1" / "prism_dr_and2_1.v"
    with pytest.raises(verilog.VerilogError) as error:
        verilog.generate(SMALL, tmp_path / "out", ["prism_dr_and2_1"], templates=CASES / "no_markers")
    assert str(error.value) == (f"{template}: needs one line '// specify from Liberty: begin' "
                                "and after it one line '// specify from Liberty: end'")
    assert not (tmp_path / "out").exists()


# registers

def test_register_models_are_copied_unchanged(tmp_path):
    written = verilog.generate(SMALL, tmp_path, REGISTERS)
    for path in written:
        model = ROOT / "cells" / path.stem / path.name
        assert path.read_bytes() == model.read_bytes()
        assert path.read_text().split("\n")[0] == verilog.REGISTER_HEADER


def test_the_committed_library_gives_the_committed_models(tmp_path):
    written = verilog.generate(TT, tmp_path)
    assert sorted(path.stem for path in written) == sorted(cell.name for cell in cells.built())
    for path in written:
        assert path.read_bytes() == (ROOT / "cells" / path.stem / path.name).read_bytes(), path.name


REGISTER = ROOT / "cells" / "prism_sa_1" / "prism_sa_1.v"


@pytest.mark.parametrize("old, new, message", [
    (verilog.REGISTER_HEADER, verilog.HEADER, "prism_sa_1 is clocked, so the first line must be"),
    ("module prism_sa_1 (", "module prism_sa (", "no module prism_sa_1"),
    ("    assign Q = q;\n", "    assign Q = q;\n    specify\n        (CLK => Q) = 0.2;\n    endspecify\n",
     "prism_sa_1 is clocked, and its model may hold no specify block yet"),
    ("    assign Q = q;\n", f"    assign Q = q;\n    {verilog.BEGIN}\n    {verilog.END}\n",
     "prism_sa_1 is clocked, and its model may hold no specify block yet"),
])
def test_a_register_model_that_the_writer_would_change_writes_nothing(tmp_path, old, new, message):
    text = REGISTER.read_text()
    assert text.count(old) == 1
    template = tmp_path / "templates" / "prism_sa_1" / "prism_sa_1.v"
    template.parent.mkdir(parents=True)
    template.write_text(text.replace(old, new))
    (tmp_path / "templates" / "prism_dr_and2_1").mkdir()
    shutil.copy(MODELS[0], tmp_path / "templates" / "prism_dr_and2_1")
    with pytest.raises(verilog.VerilogError) as error:
        verilog.generate(SMALL, tmp_path / "out", ["prism_dr_and2_1", "prism_sa_1"], templates=tmp_path / "templates")
    assert str(error.value).startswith(f"{template}: {message}")
    assert not (tmp_path / "out").exists()


def test_command_line_says_which_models_were_copied(tmp_path, capsys):
    assert verilog.main(["--lib", str(TT), "--out", str(tmp_path), "prism_dr_and2_1", "prism_sa_1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"wrote {tmp_path / 'prism_dr_and2_1.v'}",
                       f"copied {tmp_path / 'prism_sa_1.v'} unchanged, because prism_sa_1 is clocked and the "
                       "Liberty has no sequential arcs yet"]


def test_command_line_reports_a_failure(tmp_path, capsys):
    assert verilog.main(["--lib", str(CASES / "missing_arc.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "has no timing from B_N to Y" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# models

HOLD = [
    ("a1_b1", "10 01"),
    ("a_spacer", "10 01"),
    ("b0_under_a_spacer", "10 01"),
    ("a0_b0", "01 01"),
    ("a_clash", "xx xx"),
    ("clash_to_spacer", "xx xx"),
    ("a1_b0", "01 10"),
    ("b_spacer", "01 10"),
    ("a0_under_b_spacer", "01 10"),
    ("a1_b1_again", "10 01"),
    ("b_clash", "xx xx"),
    ("a1_b1_after_clash", "10 01"),
    ("a_x", "xx xx"),
    ("a1_b0_after_x", "01 10"),
    ("b_spacer_again", "01 10"),
    ("a_x_under_b_spacer", "01 10"),
]


def printed(sources, folder, flags=()):
    """The lines that a bench prints in Icarus, less the $finish line."""
    program = folder / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2012", *flags, "-o", str(program), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(program)], check=True, capture_output=True, text=True)
    return [line for line in run.stdout.splitlines() if "$finish" not in line]


def simulate(models, folder, specify=False, step_ns=1):
    flags = (["-gspecify"] if specify else []) + [f"-Phold_tb.STEP={step_ns}"]
    return [tuple(line.split(" ", 1)) for line in printed([CASES / "hold_tb.v", *models], folder, flags)]


def test_models_hold_on_a_spacer_and_give_x_on_a_clash(tmp_path):
    assert simulate(MODELS, tmp_path) == HOLD


# The case's delays run up to 76 ns, so 1 ns steps show them and 100 ns steps let them settle.
def test_filled_models_simulate_with_their_delays(tmp_path):
    written = verilog.generate(SMALL, tmp_path, GATES)
    assert simulate(written, tmp_path, specify=True, step_ns=1)[0] == ("a1_b1", "xx xx")
    assert simulate(written, tmp_path, specify=True, step_ns=100) == HOLD


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_yosys_reads_the_models(tmp_path, defines):
    written = verilog.generate(SMALL, tmp_path, GATES)
    for model in MODELS + written:
        name = model.stem
        script = f"read_verilog {' '.join(defines)} {model}; hierarchy -top {name}; proc"
        run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr


# two pairs in one time step

# Registers that launch on one clock edge move several input pairs of a gate at once: the falling
# rails of every pair in one time step (the spacer), the rising rails PAIR_STEP_NS later. Each
# output change must come a specify delay after the step that caused it, not in the same step.
PAIR_STEP_NS = 2
PAIR_SETTLE_NS = 10
PAIRED_GATES = [cell.name for cell in cells.built() if not cell.clock and len(cells.input_pairs(cell)) > 1]


def every_move(count):
    """Indices of count states in an order that makes each move from one state to another once."""
    left = {state: [other for other in range(count) if other != state] for state in range(count)}
    walk, stack = [], [0]
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def pairs_bench(cell, walk, vectors):
    """A bench that prints each step, each output change and the settled outputs of each move."""
    output, output_n = cells.output_pair(cell)
    ports = ", ".join(f".{pin}({pin})" for pin in cell.pins)
    lines = ["`timescale 1ns / 1ps", "module pairs_tb;", f"    reg {', '.join(cell.inputs)};",
             f"    wire {output}, {output_n};", f"    {cell.name} gate ({ports});"]
    lines += [f'    always @({pin}) $display("%.3f {pin} %b", $realtime, {pin});' for pin in (output, output_n)]
    lines += ["    initial begin"]
    first = rail_levels(vectors[walk[0]].items(), cell.pairs)
    lines += [f"        {pin} = {first[pin]};" for pin in cell.inputs]
    lines += [f'        #{PAIR_SETTLE_NS} $display("%.3f settled %b %b", $realtime, {output}, {output_n});']
    for before, after in zip(walk, walk[1:]):
        old, new = (rail_levels(vectors[state].items(), cell.pairs) for state in (before, after))
        falling = [pin for pin in cell.inputs if old[pin] > new[pin]]
        rising = [pin for pin in cell.inputs if old[pin] < new[pin]]
        lines += [f'        $display("%.3f step {before} {after}", $realtime);']
        lines += [f"        {pin} = 0;" for pin in falling]
        lines += [f'        #{PAIR_STEP_NS} $display("%.3f step {before} {after}", $realtime);']
        lines += [f"        {pin} = 1;" for pin in rising]
        lines += [f'        #{PAIR_SETTLE_NS} $display("%.3f settled %b %b", $realtime, {output}, {output_n});']
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def undelayed_changes(model, cell, folder):
    """(moves, output changes, [each output change in the same time step as an input step])."""
    vectors = cells.vectors(cell)
    walk = every_move(len(vectors))
    bench = folder / "pairs_tb.v"
    bench.write_text(pairs_bench(cell, walk, vectors))
    function, output = cells.logic(cell), cells.output_pair(cell)
    step, move, changes, undelayed, settled = "0.000", None, 0, [], []
    for text in printed([bench, model], folder, ["-gspecify"]):
        time, kind, *rest = text.split()
        if kind == "step":
            step, move = time, (vectors[int(rest[0])], vectors[int(rest[1])])
        elif kind == "settled":
            settled.append(rest)
        elif kind in output:
            changes += 1
            if time == step and move:
                undelayed.append(f"{kind} to {rest[0]} at {time} ns, moving {move[0]} to {move[1]}")
        else:
            raise AssertionError(f"unparsed line {text!r} of the bench")
    expected = [[str(function(vectors[state])), str(1 - function(vectors[state]))] for state in walk]
    assert settled == expected, "the outputs do not settle to the cell's function"
    return len(walk) - 1, changes, undelayed


@pytest.mark.parametrize("name", PAIRED_GATES)
def test_two_pairs_in_one_step_move_the_outputs_with_a_delay(tmp_path, name):
    cell = cells.get(name)
    moves, changes, undelayed = undelayed_changes(ROOT / "cells" / name / f"{name}.v", cell, tmp_path)
    count = len(cells.vectors(cell))
    assert moves == count * (count - 1) and changes > 0
    assert undelayed == [], f"{len(undelayed)} of {changes} output changes come with no delay"
