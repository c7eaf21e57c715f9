from pathlib import Path

import pytest

from prism import cells
from prism.cells import Device
from prism.studies import sizing
from prism.studies.sizing import (AND2, BUFFERED, INVERTED, NFET, NFET_LVT, PFET, PFET_HVT, XOR2, SizingError,
                                  Variant)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"

PULLUP = Device(PFET_HVT, 420, 150)
NETWORK = Device(NFET_LVT, 650, 150)
TWO_FINGERS = Device(NFET, 650, 150, 2)


def written(variant):
    return sizing.parse(sizing.netlist(variant), cells.get(variant.gate).name)


def by_name(subckt):
    return {device.name: device for device in subckt.devices}


def paths(subckt, rail, stops=()):
    return {frozenset(path) for path in sizing.products(subckt, rail, stops=stops)}


# netlist writer

def test_plain_and2_devices_and_ports():
    subckt = written(Variant(AND2, PULLUP, TWO_FINGERS))
    assert subckt.name == "prism_dr_and2_1"
    assert subckt.ports == cells.get(AND2).ports
    devices = by_name(subckt)
    assert len(devices) == 6
    assert (devices["XPY"].drain, devices["XPY"].gate, devices["XPY"].source) == ("Y", "Y_N", "VPWR")
    assert (devices["XPYN"].drain, devices["XPYN"].gate) == ("Y_N", "Y")
    pullups = [device for device in subckt.devices if device.model == PFET_HVT]
    assert {(device.w, device.l, device.m, device.body) for device in pullups} == {(0.42, 0.15, 1, "VPB")}
    nfets = [device for device in subckt.devices if device.model == NFET]
    # each finger is a device of its own, so w is the finger's width and m the count
    assert {(device.w, device.l, device.m, device.body) for device in nfets} == {(0.65, 0.15, 2, "VNB")}
    assert paths(subckt, "Y_N") == {frozenset({"A", "B"})}
    assert paths(subckt, "Y") == {frozenset({"A_N"}), frozenset({"B_N"})}


def test_plain_xor2_networks():
    subckt = written(Variant(XOR2, PULLUP, NETWORK))
    assert subckt.ports == cells.get(XOR2).ports
    assert len([device for device in subckt.devices if device.model == NFET_LVT]) == 8
    assert paths(subckt, "Y_N") == {frozenset({"A", "B_N"}), frozenset({"A_N", "B"})}
    assert paths(subckt, "Y") == {frozenset({"A", "B"}), frozenset({"A_N", "B_N"})}


def test_buffered_and2_core_and_inverters():
    subckt = written(Variant(AND2, PULLUP, NETWORK, output=BUFFERED))
    assert subckt.ports == cells.get(AND2).ports
    devices = by_name(subckt)
    assert len(devices) == 6 + 8
    assert (devices["XPY"].drain, devices["XPY"].gate) == ("core_y", "core_y_n")
    core = ("core_y", "core_y_n")
    assert paths(subckt, "core_y_n", core) == {frozenset({"A", "B"})}
    assert paths(subckt, "core_y", core) == {frozenset({"A_N"}), frozenset({"B_N"})}

    # two inverters in series keep the sense: core_y drives mid_y, and mid_y drives Y
    for rail, middle, node in (("Y", "mid_y", "core_y"), ("YN", "mid_y_n", "core_y_n")):
        first_n, first_p = devices[f"XB{rail}1N"], devices[f"XB{rail}1P"]
        second_n, second_p = devices[f"XB{rail}2N"], devices[f"XB{rail}2P"]
        assert first_n.gate == first_p.gate == node
        assert first_n.drain == first_p.drain == second_n.gate == second_p.gate == middle
        assert (first_n.source, first_p.source) == ("VGND", "VPWR")
    assert devices["XBY2N"].drain == devices["XBY2P"].drain == "Y"
    assert devices["XBYN2N"].drain == devices["XBYN2P"].drain == "Y_N"
    assert (devices["XBY2N"].w, devices["XBY2P"].w, devices["XBY2P"].model) == (0.65, 1.0, PFET_HVT)


def test_inverted_output_takes_the_opposite_core_rail():
    devices = by_name(written(Variant(AND2, PULLUP, NETWORK, output=INVERTED)))
    assert devices["XIYN"].drain == devices["XIYP"].drain == "Y"
    assert devices["XIYN"].gate == "core_y_n"
    assert devices["XIYNN"].drain == "Y_N" and devices["XIYNN"].gate == "core_y"


def test_shared_tree_has_six_nfets_and_one_product_per_path():
    subckt = written(Variant(XOR2, PULLUP, NETWORK, tree=True))
    assert subckt.ports == cells.get(XOR2).ports
    nfets = [device for device in subckt.devices if "nfet" in device.model]
    assert len(nfets) == 6
    bottoms = [device for device in nfets if device.source == "VGND"]
    assert sorted(device.gate for device in bottoms) == ["B", "B_N"]
    assert sorted(device.gate for device in nfets if device not in bottoms) == ["A", "A", "A_N", "A_N"]
    assert paths(subckt, "Y_N") == {frozenset({"A", "B_N"}), frozenset({"A_N", "B"})}
    assert paths(subckt, "Y") == {frozenset({"A", "B"}), frozenset({"A_N", "B_N"})}


def test_every_sweep_point_writes_a_netlist_that_checks():
    points = sizing.points()
    assert 30 <= len(points) <= 60
    assert len({point.key for point in points}) == len(points)
    for point in points:
        sizing.check_netlist(sizing.netlist(point.variant), point.variant)


def test_fingered_device_text():
    assert TWO_FINGERS.spice() == f"{NFET} w=0.65 l=0.15 m=2"
    assert NETWORK.spice() == f"{NFET_LVT} w=0.65 l=0.15"


def test_tree_only_for_xor2_and_known_outputs():
    with pytest.raises(SizingError, match="shared tree"):
        Variant(AND2, PULLUP, NETWORK, tree=True)
    with pytest.raises(SizingError, match="output stage"):
        Variant(AND2, PULLUP, NETWORK, output="nokit")
    with pytest.raises(SizingError, match="no network"):
        Variant("prism_dr_maj3_1", PULLUP, NETWORK)


# netlist checks

@pytest.mark.parametrize("case, message", [
    ("and2_ports_swapped.spice", "ports"),
    ("and2_networks_swapped.spice", "network of"),
])
def test_check_netlist_refuses(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.check_netlist((CASES / case).read_text(), Variant(AND2, PULLUP, NETWORK))


@pytest.mark.parametrize("case, message", [
    ("no_ends.spice", "no .ENDS"),
    ("garbled.spice", "no w, l or m"),
    ("resistor.spice", "no MOS instance"),
])
def test_parse_refuses_garbled_netlists(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse((CASES / case).read_text())


def test_parse_wants_the_named_subckt():
    with pytest.raises(SizingError, match="no subckt nokit_and2"):
        sizing.parse(sizing.netlist(Variant(AND2, PULLUP, NETWORK)), "nokit_and2")


# area rule

def test_area_rule_gives_the_layouts():
    # the layouts of 0.42 by 0.15 um hvt pull-ups and one lvt finger are 4 and 8 sites wide
    assert sizing.sites(Variant(AND2, PULLUP, NETWORK)) == 4
    assert sizing.sites(Variant(XOR2, PULLUP, NETWORK)) == 8
    # the first layouts, with 0.42 by 0.32 um pull-ups, were 6 and 11 sites; the rule leaves out the
    # extra routing column of that xor2
    assert sizing.sites(Variant(AND2, *sizing.FIRST)) == 6
    assert sizing.sites(Variant(XOR2, *sizing.FIRST)) == 10


def test_area_cap_is_one_and_a_half_kit_pairs():
    assert sizing.area_cap(4 * sizing.SITE_AREA_UM2) == 6
    assert sizing.area_cap(7 * sizing.SITE_AREA_UM2) == 10


def test_drawn_sites_need_a_lef():
    with pytest.raises(SizingError, match="no LEF"):
        sizing.drawn_sites("nokit_and2_1")


def test_area_rule_counts_pullup_length_and_fingers():
    short = Variant(XOR2, Device(PFET, 420, 180), NETWORK)
    long = Variant(XOR2, Device(PFET, 420, 250), NETWORK)
    assert sizing.half_pitches(long) - sizing.half_pitches(short) == 4
    wide = Variant(XOR2, PULLUP, TWO_FINGERS)
    assert sizing.half_pitches(wide) - sizing.half_pitches(Variant(XOR2, PULLUP, NETWORK)) == 8
    # an nfet wider than one strip's 0.65 um takes a second finger
    assert sizing.network_fingers(Device(NFET, 900, 150)) == 2


def test_area_rule_refuses_a_pullup_it_has_no_column_for():
    with pytest.raises(SizingError, match="no pull-up column"):
        sizing.sites(Variant(AND2, Device(PFET, 420, 800), NETWORK))


# judging and the chosen point

def figures(fo4=150.0, energy=30.0, shares=(0.1, 0.1, 0.2, 0.3), completes=(True, True), stack="nfet_lvt 0.65"):
    found = {"fo4_rise_ps": fo4, "fo4_fall_ps": fo4 - 10, "fo4_rise_arc": "B rise, A=1",
             "fo4_fall_arc": "B fall, A=1", "load5_rise_ps": fo4 + 50, "load5_fall_ps": fo4 + 40,
             "energy_fj": energy, "energy_rise_fj": energy, "energy_fall_fj": energy, "leakage_nw": 0.015,
             "stack3": {"device": stack, "shares": [0.1, 0.1, 0.2, 0.3] if stack else []}}
    for key, share, where in zip(sizing.CONTENTION_KEYS, shares, sizing.CONTENTION_POINTS):
        found[key] = share * where[1]
    for key, completed in zip(sizing.CHAIN_KEYS, completes):
        found[key] = {"completed": completed, "transitions": 12, "worst_overlap": 0.15, "worst_low": 0.0,
                      "worst_high": 1.0, "failures": [] if completed else ["AB=00->11: did not complete"]}
    return found


KIT = {"fo4_rise_ps": 100.0, "fo4_fall_ps": 80.0, "load5_rise_ps": 90.0, "load5_fall_ps": 70.0,
       "energy_fj": 20.0, "leakage_nw": 0.01}
KIT_AREA = 4 * sizing.SITE_AREA_UM2


def row(key, gate=AND2, **values):
    return sizing.Row(sizing.Point(key, Variant(gate, PULLUP, NETWORK)), 5, figures(**values))


def judged(key, **values):
    return sizing.judge(row(key, **values), KIT, KIT_AREA)


@pytest.mark.parametrize("first, second, picked", [
    (dict(fo4=150.0), dict(fo4=160.0), "A01"),
    (dict(fo4=160.0), dict(fo4=150.0), "A02"),
    (dict(energy=30.0), dict(energy=31.0), "A01"),
    (dict(energy=31.0), dict(energy=30.0), "A02"),
])
def test_choose_takes_the_least_delay_energy_product(first, second, picked):
    assert sizing.choose([judged("A01", **first), judged("A02", **second)], 6).row.point.key == picked


@pytest.mark.parametrize("failing", [
    dict(shares=(0.1, 0.1, 0.2, 0.41)),
    dict(shares=(0.41, 0.1, 0.2, 0.3)),
    dict(completes=(True, False)),
    dict(completes=(False, True)),
])
def test_choose_refuses_a_point_past_a_limit(failing):
    good = judged("A02", fo4=200.0)
    bad = judged("A01", fo4=100.0, **failing)
    assert sizing.choose([bad, good], 6).row.point.key == "A02"
    assert sizing.choose([good, bad], 6).row.point.key == "A02"
    with pytest.raises(SizingError, match="no row meets"):
        sizing.choose([bad], 6)


def test_choose_keeps_within_the_area_cap():
    small, large = judged("A01", fo4=200.0), judged("A02", fo4=100.0)
    large.row.sites = 7
    assert sizing.choose([small, large], 6).row.point.key == "A01"
    assert sizing.choose([small, large], 7).row.point.key == "A02"


def test_contention_limit_is_strict():
    assert judged("A01", shares=(0.1, 0.1, 0.2, 0.399)).meets["contention"]
    assert not judged("A01", shares=(0.1, 0.1, 0.2, 0.4)).meets["contention"]


def test_delay_target_of_and2_at_one_and_a_half():
    # the kit's worst edge is 100 ps; the row's worst edge is its rise
    assert judged("A01", fo4=150.0).meets["delay"]
    assert not judged("A01", fo4=150.5).meets["delay"]


def test_delay_ratio_is_worst_edge_over_worst_edge():
    item = judged("A01", fo4=150.0)
    assert item.delay_ratio == pytest.approx(1.5)
    assert item.energy_ratio == pytest.approx(1.5)
    assert item.area_ratio == pytest.approx(1.25)
    assert not item.meets["area"]


def test_stack_rule_takes_the_narrowest_passing_device():
    pullup = PULLUP
    narrow, wide = sizing.STACK_CANDIDATES[0], sizing.STACK_CANDIDATES[3]
    found = {(pullup, device, where): 0.9 * where[1] for device in sizing.STACK_CANDIDATES
             for where in sizing.CONTENTION_POINTS}
    for where in sizing.CONTENTION_POINTS:
        found[(pullup, wide, where)] = 0.2 * where[1]
    assert sizing.stack_rule(pullup, found)["device"] == sizing.network_size(wide)
    for where in sizing.CONTENTION_POINTS:
        found[(pullup, narrow, where)] = 0.3 * where[1]
    assert sizing.stack_rule(pullup, found)["device"] == sizing.network_size(narrow)
    for device in sizing.STACK_CANDIDATES:
        found[(pullup, device, sizing.CONTENTION_POINTS[-1])] = 0.4
    assert sizing.stack_rule(pullup, found)["device"] is None


# tables

def test_csv_first_line_names_the_generator_and_commit(tmp_path):
    sizing.write_csv([judged("A01")], tmp_path / "sizing.csv", "abc1234")
    lines = (tmp_path / "sizing.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by prism.studies.sizing") and "abc1234" in lines[0]
    assert lines[1].split(",")[0] == "key" and lines[2].startswith("A01,")


@pytest.mark.parametrize("name", ["energy_fj", "fo4_fall_ps", "leakage_nw", sizing.CONTENTION_KEYS[2],
                                  sizing.CHAIN_KEYS[1], "stack3"])
def test_judge_fails_on_a_missing_figure(name):
    broken = row("A01")
    del broken.figures[name]
    with pytest.raises(SizingError, match=f"row A01 has no figure {name}"):
        sizing.judge(broken, KIT, KIT_AREA)


@pytest.mark.parametrize("name", ["fo4_rise_ps", "load5_fall_ps", "energy_fj"])
def test_table_writers_fail_on_a_missing_figure(name, tmp_path):
    item = judged("A01")
    del item.row.figures[name]
    with pytest.raises(SizingError, match=f"no figure {name}"):
        sizing.write_csv([item], tmp_path / "sizing.csv", "abc1234")
    with pytest.raises(SizingError, match=f"no figure {name}"):
        sizing.result_table([item])
    assert not (tmp_path / "sizing.csv").exists()


def test_table_writer_fails_on_a_garbled_figure(tmp_path):
    item = judged("A01")
    item.row.figures["energy_fj"] = "nan fJ"
    with pytest.raises(SizingError, match="which is no number"):
        sizing.write_csv([item], tmp_path / "sizing.csv", "abc1234")


def test_judge_fails_without_a_kit_figure():
    with pytest.raises(SizingError, match="no kit figure energy_fj"):
        sizing.judge(row("A01"), {key: value for key, value in KIT.items() if key != "energy_fj"}, KIT_AREA)


def test_report_names_the_chosen_row_and_stack():
    items = [judged("A01", fo4=150.0), judged("A02", fo4=140.0, shares=(0.1, 0.1, 0.2, 0.5))]
    kits = {AND2: KIT, XOR2: KIT}
    areas = {AND2: KIT_AREA, XOR2: 7 * sizing.SITE_AREA_UM2}
    text = sizing.report(items, kits, areas, {AND2: sizing.choose(items, 6), XOR2: None}, "abc1234")
    assert text.splitlines()[0].startswith(".. Generated by prism.studies.sizing") and "abc1234" in text.splitlines()[0]
    assert "the chosen point is row A01" in text
    assert "STACK[3]" in text and "nfet_lvt 0.65" in text


# kit cells

def test_kit_netlist_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SizingError, match="no subckt nokit_and2_1"):
        sizing.kit_netlist("nokit_and2_1", tmp_path)


def test_kit_files_need_the_pdk(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="no kit netlist"):
        sizing.kit_netlist("sky130_fd_sc_hd__and2_1", tmp_path)
    with pytest.raises(SizingError, match="no kit LEF"):
        sizing.kit_area(cells.get(AND2))


def test_kit_pair_area_of_and2_is_four_sites():
    assert sizing.kit_area(cells.get(AND2)) / sizing.SITE_AREA_UM2 == pytest.approx(4.0, abs=1e-3)
