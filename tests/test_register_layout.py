import pytest

from prism import tech
from prism.layout import build, frame
from prism.tech.rules import RULES

GENERATOR = build.generator("prism_sadfe_1")
WIDTH = GENERATOR.SIZES["XPD"][1]
RAIL_Y = tech.ROW_HEIGHT


def resized(**counts):
    return GENERATOR.SIZES | {name: (count, GENERATOR.SIZES[name][1]) for name, count in counts.items()}


def rail_boxes(layout, layer):
    shapes, labels = frame.boxes_by_layer(layout.design)
    return sorted(box for box in shapes[(layer, "drawing")] if box[1] < RAIL_Y < box[3])


# the frame's options for the registers
def test_rail_gap_leaves_li1_and_its_mcons_out():
    layout = frame.CellLayout("nokit_cell", sites=6, rail_gaps=[(1000, 1600)])
    assert rail_boxes(layout, "li1") == [(0, 2635, 1000, 2805), (1600, 2635, 2760, 2805)]
    assert all(box[2] <= 1000 or box[0] >= 1600 for box in rail_boxes(layout, "mcon"))
    assert len(rail_boxes(layout, "met1")) == 1


def test_rail_piece_under_the_minimum_area_is_left_out():
    shortest = -(-RULES["li1.area"] // 170)
    layout = frame.CellLayout("nokit_cell", sites=6, rail_gaps=[(1000, 1400), (1400 + shortest - 10, 2000)])
    assert [box[:3:2] for box in rail_boxes(layout, "li1")] == [(0, 1000), (2000, 2760)]


def test_cell_without_hvt_pfets_has_no_hvtp():
    shapes, labels = frame.boxes_by_layer(frame.CellLayout("nokit_cell", sites=4, hvtp=False).design)
    assert ("hvtp", "drawing") not in shapes


# the generator takes every finger count from its table
def gates(rows, device):
    return sum(item[0] == "g" and item[2] == device for row in rows for item in row.items.values())


@pytest.mark.parametrize("tail, pair", [(8, 7), (8, 8), (10, 9), (12, 12)])
def test_rows_hold_the_tables_fingers(tail, pair):
    sizes = resized(XPT=tail, XPD=pair, XPDN=pair)
    bottom, top, slot = GENERATOR.plans(sizes, True)[0]
    assert gates((bottom, top), "XPD") == pair
    # the half's odd tail finger goes beside the clock inverter, not in the rows
    assert gates((bottom, top), "XPT") == tail // 2 - tail // 2 % 2
    assert gates((bottom, top), "XM2") == sizes["XM2"][0]
    assert gates((bottom, top), "XPR") == sizes["XPR"][0]
    assert (gates((bottom,), "XPFRD"), gates((top,), "XPFRN")) == (sizes["XPFRD"][0], sizes["XPFRN"][0])
    assert bottom.net() == top.net() == "r" and bottom.end == top.end


def test_register_without_switches_crosses_on_a_slot():
    bottom, top, slot = GENERATOR.plans({key: value for key, value in GENERATOR.SIZES.items()
                                         if key not in ("XM1", "XM2")}, False)[0]
    assert slot is not None
    assert slot not in bottom.items and slot not in top.items
    assert gates((bottom, top), "XM2") == 0


def test_wider_input_pair_widens_the_cell(monkeypatch):
    narrow = GENERATOR.draw("nokit_cell").sites
    monkeypatch.setattr(GENERATOR, "SIZES", resized(XPD=11, XPDN=11))
    assert GENERATOR.draw("nokit_cell").sites > narrow


def test_unequal_partners_are_refused(monkeypatch):
    monkeypatch.setattr(GENERATOR, "SIZES", resized(XPD=9))
    with pytest.raises(ValueError, match="XPD and XPDN"):
        GENERATOR.draw("nokit_cell")


def test_latch_of_two_branches_is_refused(monkeypatch):
    monkeypatch.setattr(GENERATOR, "SIZES", resized(XPQ1=2, XPQ2=2, XPQN1=2, XPQN2=2))
    with pytest.raises(ValueError, match="one finger per device"):
        GENERATOR.draw("nokit_cell")


# the fault that leaves out M2
def gate_fingers(layout, net):
    return sum(kind == "p" and gate == net for kind, gate, width, length in layout.devices)


def test_m2_fault_leaves_out_only_m2(tmp_path):
    import importlib.util
    import shutil
    import sys

    from prism.layout.build import ROOT

    sys.path.insert(0, str(ROOT / "tests"))
    from patching import apply_patch

    shutil.copytree(ROOT / "cells" / "prism_sadfe_1", tmp_path / "cells" / "prism_sadfe_1")
    apply_patch(ROOT / "tests" / "faults" / "sadfe_m2_removed.patch", tmp_path)
    assert "XM2 " not in (tmp_path / "cells" / "prism_sadfe_1" / "prism_sadfe_1.cdl").read_text()
    spec = importlib.util.spec_from_file_location("patched_sadfe", tmp_path / "cells" / "prism_sadfe_1" / "layout.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    before, after = GENERATOR.draw(), patched.draw()
    # M2 and the latch's XPQ2 take Q_N on their gates, M1 and XPQN2 take Q
    assert (gate_fingers(before, "Q_N"), gate_fingers(before, "Q")) == (3, 3)
    assert (gate_fingers(after, "Q_N"), gate_fingers(after, "Q")) == (1, 3)
