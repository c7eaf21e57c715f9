import dataclasses

import pytest

from prism import cells, tech
from prism.layout import build, frame, gds
from prism.tech import mos
from prism.tech.rules import RULES

PULLUP = {"w": 420, "l": 320, "columns": "c-g-c"}
STACK = {"w": 650, "l": 150, "columns": "cg-gcg-gc"}


def rules(**changes):
    changed = dict(RULES)
    for key, value in changes.items():
        changed[key.replace("_", ".", 1)] = value
    return changed


# strips as the cells draw them
@pytest.mark.parametrize("kind, params", [("n", STACK), ("n", {"columns": "cg-gc"}), ("n", {"columns": "cgcgc"}),
                                          ("p", PULLUP), ("p", frame.PULLUP)])
def test_strips_meet_the_rules(kind, params):
    assert mos.check_strip(kind, params) == []


# poly endcap over diff
def test_endcap_at_the_limit_passes():
    assert mos.check_strip("n", dict(STACK, rules=rules(poly_endcap=130))) == []


def test_endcap_just_short_fails():
    faults = mos.check_strip("n", dict(STACK, rules=rules(poly_endcap=125)))
    assert faults and all("endcap" in fault for fault in faults)


# licon enclosure by diff
# a 0.28 um strip leaves 55 nm above and below each licon, so the ends must give 60
def test_licon_end_enclosure_at_the_limit():
    assert mos.check_strip("p", dict(PULLUP, w=280)) == []


def test_licon_end_enclosure_just_short_fails():
    faults = mos.check_strip("p", dict(PULLUP, w=280, rules=rules(licon_diff_enclosure_end=55)))
    assert any("side pair" in fault for fault in faults)


def test_narrow_diff_fails_the_enclosure():
    faults = mos.check_strip("p", dict(PULLUP, w=240))
    assert any("diff enclosure" in fault for fault in faults)


# contact to gate spacing: c-g-c leaves 460 - l/2 - 85
def test_long_gate_at_the_limit_passes():
    assert mos.check_strip("p", dict(PULLUP, l=640)) == []


def test_long_gate_just_past_fails():
    faults = mos.check_strip("p", dict(PULLUP, l=650))
    assert any("from the gate" in fault for fault in faults)


def test_long_gate_between_close_contacts_fails():
    assert mos.check_strip("p", {"w": 420, "l": 320, "columns": "cgc"})


# implant and n-well enclosure, with the short side in either place
DIFF = (1000, 1000, 2000, 1500)


@pytest.mark.parametrize("implant", [(875, 875, 2130, 1625), (870, 875, 2125, 1625)])
def test_implant_enclosure_at_the_limit(implant):
    assert mos.implant_faults("n", DIFF, implant) == []


@pytest.mark.parametrize("implant", [(880, 875, 2125, 1625), (875, 875, 2120, 1625),
                                     (875, 880, 2125, 1625), (875, 875, 2125, 1620)])
def test_implant_enclosure_just_short(implant):
    assert mos.implant_faults("n", DIFF, implant)


@pytest.mark.parametrize("well", [(820, 820, 2185, 1680), (815, 820, 2180, 1680)])
def test_nwell_enclosure_at_the_limit(well):
    assert mos.implant_faults("p", DIFF, (875, 875, 2125, 1625), well) == []


@pytest.mark.parametrize("well", [(825, 825, 2170, 1675), (830, 825, 2175, 1675)])
def test_nwell_enclosure_just_short(well):
    assert mos.implant_faults("p", DIFF, (875, 875, 2125, 1625), well)


def test_pdiff_without_nwell_fails():
    assert mos.implant_faults("p", DIFF, (875, 875, 2125, 1625), None)


@pytest.mark.parametrize("well, clean", [((0, 1840, 3000, 3000), True), ((0, 1835, 3000, 3000), False),
                                         ((2340, 0, 3000, 3000), True), ((2335, 0, 3000, 3000), False)])
def test_ndiff_to_nwell(well, clean):
    assert (mos.implant_faults("n", DIFF, (875, 875, 2125, 1625), well) == []) is clean


# the drawn cells
@pytest.fixture(scope="module", params=[cell.name for cell in cells.built()])
def drawn(request):
    layout = build.generator(request.param).draw()
    shapes, labels = frame.boxes_by_layer(layout.design)
    return layout, shapes, labels


def inside(inner, outer, margin=0):
    return (inner[0] - outer[0] >= margin and inner[1] - outer[1] >= margin
            and outer[2] - inner[2] >= margin and outer[3] - inner[3] >= margin)


def test_every_diffusion_has_its_implant_and_well(drawn):
    layout, shapes, labels = drawn
    wells = shapes[("nwell", "drawing")]
    for diff in shapes[("diff", "drawing")]:
        in_well = [well for well in wells if inside(diff, well)]
        kind = "p" if in_well else "n"
        layer = "psdm" if kind == "p" else "nsdm"
        implants = [box for box in shapes[(layer, "drawing")] if inside(diff, box)]
        assert implants, f"{layout.name}: diff {diff} has no {layer}"
        assert mos.implant_faults(kind, diff, implants[0], in_well[0] if in_well else wells[0]) == []


def test_every_poly_contact_is_inside_npc(drawn):
    layout, shapes, labels = drawn
    poly = shapes[("poly", "drawing")]
    diffs = shapes[("diff", "drawing")]
    for licon in shapes[("licon1", "drawing")]:
        if any(inside(licon, diff) for diff in diffs):
            continue
        assert any(inside(licon, box) for box in poly)
        assert any(inside(licon, box, RULES["npc.licon_enclosure"]) for box in shapes[("npc", "drawing")])


def test_signal_pins_hold_an_li1_track(drawn):
    layout, shapes, labels = drawn
    half = RULES["li1.width"] // 2
    pins = {text for layer, text, xy in labels if layer == ("li1", "label")}
    assert pins == set(cells.get(layout.name).pins)
    for box in shapes[("li1", "pin")]:
        xs = [x for x in range(box[0] + half, box[2] - half + 1, 5) if tech.on_li1_track_x(x)]
        ys = [y for y in range(box[1] + half, box[3] - half + 1, 5) if tech.on_li1_track_y(y)]
        assert xs and ys, f"{layout.name}: pin {box} holds no li1 track"


def test_cell_fits_the_site(drawn):
    layout, shapes, labels = drawn
    assert layout.width % tech.SITE_WIDTH == 0
    boundary = shapes[("prBoundary", "boundary")][0]
    assert boundary == (0, 0, layout.width, tech.CELL_HEIGHT)


# bad input
def test_unknown_layer_is_refused():
    with pytest.raises(KeyError, match="nokit"):
        tech.gds_layer(("nokit", "drawing"))


def test_layer_map_holds_the_markers():
    assert tech.gds_layer(("areaid.standardc", "drawing")) == (81, 4)
    assert tech.gds_layer(("prBoundary", "boundary")) == (235, 4)


def test_bad_columns_are_refused():
    for columns in ("gcg", "cgx", "cc"):
        with pytest.raises(ValueError):
            mos.check_strip("n", {"columns": columns})


def test_empty_rectangle_is_refused(tmp_path):
    layout = frame.CellLayout("nokit_cell", sites=1)
    layout.li((100, 100, 100, 300), 0)
    with pytest.raises(ValueError, match="empty rectangle"):
        gds.write(layout.design, tmp_path / "empty.gds")


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "nokit_inv_1"]) == 1
    assert "no cell" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_cell_without_generator_is_refused(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "prism_eqinv_1"]) == 1
    assert "no generator" in capsys.readouterr().err


def test_gds_holds_the_drawn_layers(tmp_path):
    import gdstk

    path = build.build("prism_dr_and2_1", tmp_path)
    library = gdstk.read_gds(str(path))
    [cell] = [cell for cell in library.cells if cell.name == "prism_dr_and2_1"]
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert {(65, 20), (66, 20), (66, 44), (67, 20), (68, 20), (64, 20), (81, 4), (235, 4)} <= layers
    assert {label.text for label in cell.labels} >= {"A", "A_N", "B", "B_N", "Y", "Y_N", "VPWR", "VGND"}
    assert dataclasses.is_dataclass(cells.get("prism_dr_and2_1"))


def test_lef_needs_the_gds(tmp_path):
    from prism.layout import lef

    with pytest.raises(FileNotFoundError, match="no GDS"):
        lef.write("prism_dr_and2_1", tmp_path / "gds", tmp_path / "lef")


def test_lef_port_classes():
    from prism.layout import lef

    table = {name: (direction, use) for name, direction, use in lef.port_table(cells.get("prism_dr_xor2_1"))}
    assert table["A_N"] == ("input", "signal")
    assert table["Y_N"] == ("output", "signal")
    assert table["VGND"] == ("inout", "ground")
    assert table["VPB"] == ("inout", "power")
    assert list(table) == list(cells.get("prism_dr_xor2_1").ports)


def test_lef_port_classes_of_a_register():
    from prism.layout import lef

    table = {name: (direction, use) for name, direction, use in lef.port_table(cells.get("prism_sadfe_1"))}
    assert table["CLK"] == ("input", "clock")
    assert table["D"] == table["D_N"] == ("input", "signal")
    assert table["Q"] == table["Q_N"] == ("output", "signal")
    assert list(table) == ["CLK", "D", "D_N", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


# fingers: short gates share contacts on the 230 nm pitch, long ones take two pitches
def test_fingers_of_short_gates():
    assert mos.defaults({"fingers": 3})["columns"] == "cgcgcgc"
    assert mos.check_strip("n", {"fingers": 3}) == []


def test_fingers_of_long_gates():
    params = {"fingers": 2, "l": 320, "w": 420}
    assert mos.defaults(params)["columns"] == "c-g-c-g-c"
    assert mos.check_strip("p", params) == []


def test_longest_gate_on_one_pitch():
    # 230 = 170 / 2 + 55 + l / 2 holds up to l = 180
    assert mos.fingers(1, 180) == "cgc" and mos.check_strip("n", {"fingers": 1, "l": 180}) == []
    assert mos.fingers(1, 190) == "c-g-c"


def test_no_fingers_is_refused():
    with pytest.raises(ValueError, match="finger"):
        mos.fingers(0)


# the licons of an nfet strip sit above the li1 VGND rail, so a narrow strip may not fit two
def test_nfet_contacts_clear_the_rail():
    for layer, box, role in mos.shapes("n", STACK):
        if layer == ("licon1", "drawing"):
            assert box[1] >= mos.LICON_FLOOR
    assert mos.LICON_FLOOR == 335


def test_nfet_contacts_without_room_are_refused():
    with pytest.raises(ValueError, match="no room"):
        mos.shapes("n", dict(STACK, w=650, bottom=-100))


# pins and side contacts from the frame's helpers
def test_pad_between_tracks_reaches_either_track():
    pad = (1295, 1105, 1465, 1435)
    assert frame.reach_track(pad, -1) == (1065, 1105, 1465, 1435)
    assert frame.reach_track(pad, 1) == (1295, 1105, 1695, 1435)


def test_pad_on_a_track_is_kept():
    pad = (1065, 1105, 1235, 1435)
    assert frame.reach_track(pad, -1) == pad and frame.reach_track(pad, 1) == pad


def test_route_pin_takes_the_nearest_track():
    assert frame.track_piece((1295, 2110, 3535, 2440)) == (2445, 2110, 2615, 2440)


def test_side_contact_clears_the_diffusion():
    layout = frame.CellLayout("nokit_cell", sites=4)
    strip = layout.device("p", 0, 2, frame.PULLUP, {})
    diff = strip.diff()
    for side in (-1, 1):
        x = frame.beside(strip, side)
        gap = diff[0] - (x + frame.PAD_SIDE) if side < 0 else (x - frame.PAD_SIDE) - diff[2]
        assert gap == RULES["licon.poly_diff_space"]
