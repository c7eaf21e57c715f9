from pathlib import Path

import pytest

from prism.char import liberty, reader, timing

SLEWS, LOADS = (0.01, 0.1), (0.001, 0.01)


def table(value):
    return liberty.Table(SLEWS, LOADS, ((value, 2 * value), (3 * value, 4 * value)))


def library(tmp_path, first, second, rise_only=False, when=""):
    """A cell with two arcs into Y, with the given delays at the first table point; the one from B has the
    side state when."""
    timings = [liberty.Timing("A", "negative_unate", "combinational", cell_rise=table(first),
                              rise_transition=table(0.1), cell_fall=table(first), fall_transition=table(0.1)),
               liberty.Timing("B", "positive_unate", "combinational_rise", cell_rise=table(second),
                              rise_transition=table(0.2), when=when)]
    if rise_only:
        timings = timings[1:]
    pins = [liberty.Pin("A", "input", 0.001, 0.001, 0.001), liberty.Pin("B", "input", 0.001, 0.001, 0.001),
            liberty.Pin("Y", "output", function="!A", timings=timings)]
    text = liberty.write(liberty.Library("test", "tt", "tt", 1.8, 25, SLEWS, LOADS,
                                         [liberty.Cell("cell", 1.0, pins, [])]))
    path = tmp_path / "test.lib"
    path.write_text(text)
    return reader.read(path)


def read_table(tmp_path):
    """The cell_rise table of the arc from A, as the reader gives it: 0.1 to 0.4 ns."""
    pin = reader.pin(reader.cell(library(tmp_path, 0.1, 0.2), "cell"), "Y")
    return next(arc for arc in reader.timings(pin) if arc.related_pin == "A").tables["cell_rise"]


def test_interpolation_is_bilinear_in_the_indices(tmp_path):
    found = timing.interpolate(read_table(tmp_path), 0.055, 0.0055)
    assert found == pytest.approx((0.1 + 0.2 + 0.3 + 0.4) / 4)


def test_a_grid_point_is_read_as_it_is(tmp_path):
    assert timing.interpolate(read_table(tmp_path), 0.1, 0.001) == pytest.approx(0.3)


@pytest.mark.parametrize("slew, load", [(0.2, 0.005), (0.05, 0.02), (0.005, 0.005)])
def test_a_point_outside_the_table_fails(tmp_path, slew, load):
    with pytest.raises(timing.TimingError, match="outside"):
        timing.interpolate(read_table(tmp_path), slew, load)


@pytest.mark.parametrize("first, second, related", [(0.1, 0.2, "B"), (0.2, 0.1, "A")])
def test_the_slowest_arc_is_taken_in_both_orders(tmp_path, first, second, related):
    edges = timing.slowest_edges(library(tmp_path, first, second), "cell", ("Y",), 0.01, 1.0)
    rise = next(edge for edge in edges if edge.edge == "rise")
    assert rise.related == related and rise.delay_ps == pytest.approx(max(first, second) * 1000)


@pytest.mark.parametrize("first, second, related", [(0.1, 0.2, "A"), (0.2, 0.1, "B")])
def test_the_fastest_arc_is_taken_in_both_orders(tmp_path, first, second, related):
    edges = timing.arc_edges(library(tmp_path, first, second), "cell", ("Y",), 0.01, 1.0, pick=min)
    rise = next(edge for edge in edges if edge.edge == "rise")
    assert rise.related == related and rise.delay_ps == pytest.approx(min(first, second) * 1000)


def test_an_arc_names_its_side_state(tmp_path):
    edges = timing.slowest_edges(library(tmp_path, 0.1, 0.2, when="A"), "cell", ("Y",), 0.01, 1.0)
    assert next(edge for edge in edges if edge.edge == "rise").source == "B when A"
    assert next(edge for edge in edges if edge.edge == "fall").source == "A"


def test_an_edge_without_an_arc_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no arc into the fall of Y"):
        timing.slowest_edges(library(tmp_path, 0.1, 0.2, rise_only=True), "cell", ("Y",), 0.01, 1.0)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(reader.LibertyError):
        timing.report(str(tmp_path / "absent_{corner}.lib"))


def test_the_report_leaves_out_clocked_cells_and_says_so():
    text = timing.report(corners=("tt_025C_1v80",))
    assert ("prism_sadfe_1 and prism_sa_1 are clocked and left out, because the Liberty holds no clock to Q, "
            "setup or hold yet.") in text
    assert "   * - prism_dr_and2_1" in text and "   * - prism_s2d_2" in text and "prism_sa_1\n" not in text
