"""Sizing study of the dual-rail gates: pull-up, network devices and output stage against the kit's gates."""

import argparse
import concurrent.futures
import csv
import hashlib
import io
import json
import math
import os
import re
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

from prism import cells
from prism import repository, spice
from prism.cells import NFET, NFET_LVT, PFET, PFET_HVT, Device

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "sizing"
RESULTS = ROOT / "doc" / "results"
COMMAND = "make sizing"
GENERATOR = "prism.studies.sizing"

SHORT_MODEL = {PFET: "pfet", PFET_HVT: "pfet_hvt", NFET: "nfet", NFET_LVT: "nfet_lvt"}

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"

AND2 = "prism_dr_and2_1"
XOR2 = "prism_dr_xor2_1"
GATES = (AND2, XOR2)
SHORT_GATE = {AND2: "and2", XOR2: "xor2"}

# Each product is a series stack listed from the output rail down to VGND.
NETWORKS = {
    AND2: {"Y_N": (("A", "B"),), "Y": (("A_N",), ("B_N",))},
    XOR2: {"Y_N": (("A", "B_N"), ("B", "A_N")), "Y": (("B", "A"), ("A_N", "B_N"))},
}

# shared xor2 tree: bottom devices (gate, node), then top devices (rail, gate, node)
TREE_BOTTOM = (("B", "nb"), ("B_N", "nbn"))
TREE_TOP = (("Y", "A", "nb"), ("Y", "A_N", "nbn"), ("Y_N", "A_N", "nb"), ("Y_N", "A", "nbn"))

DIRECT, BUFFERED, INVERTED = "direct", "buffered", "inverted"
OUTPUTS = (DIRECT, BUFFERED, INVERTED)

# first and second inverter of a buffered output, (nfet, pfet); the second is the kit's inv_1
BUFFER = ((Device(NFET, 420, 150), Device(PFET_HVT, 420, 150)),
          (Device(NFET, 650, 150), Device(PFET_HVT, 1000, 150)))

# contention of the deepest stack: (section, vdd, temp)
CONTENTION_POINTS = (("tt", 1.6, 25.0), ("tt", 1.0, 25.0), ("fs", 1.6, 100.0), ("fs", 1.0, 100.0))
COMPLETION_POINTS = (("fs", 1.6, 100.0), ("fs", 1.0, 100.0))
# the same corner with the kit's mismatch models switched on
MISMATCH_POINTS = (("fs_mm", 1.6, 100.0), ("fs_mm", 1.0, 100.0))

DELAY_LIMIT = {AND2: 1.5, XOR2: 1.0}
ENERGY_LIMIT = 1.5

# area rule, in half-pitches of 0.23 um
SITE_WIDTH_UM = 0.46
CELL_HEIGHT_UM = 5.44
SITE_AREA_UM2 = SITE_WIDTH_UM * CELL_HEIGHT_UM
EDGES = 4
TREE_ROUTING = 2
INVERTER_ROUTING = 2
SHORT_GATE_L = 180
LONG_GATE_L = 640
NFET_FINGER_MAX = 650
PFET_FINGER_MAX = 1000

# a chosen point may take at most this share of the kit pair's area
AREA_CAP = 1.5

POOL = 3
MISMATCH_SAMPLES = 30
MISMATCH_SEED = 1


class SizingError(Exception):
    pass


# variants

@dataclass(frozen=True)
class Variant:
    gate: str
    pullup: Device
    network: Device
    tree: bool = False
    output: str = DIRECT
    buffer: tuple = BUFFER

    def __post_init__(self):
        if self.gate not in NETWORKS:
            raise SizingError(f"no network for {self.gate}; the study knows {', '.join(NETWORKS)}")
        if self.output not in OUTPUTS:
            raise SizingError(f"no output stage {self.output!r}; choose from {', '.join(OUTPUTS)}")
        if self.tree and self.gate != XOR2:
            raise SizingError(f"a shared tree is drawn for {XOR2} only, not {self.gate}")

    @property
    def structure(self):
        network = "shared tree" if self.tree else "DCVSL"
        stage = {DIRECT: "", BUFFERED: ", two inverters", INVERTED: ", one inverter"}[self.output]
        return network + stage

    @property
    def contention_pair(self):
        """The device pair whose contention the row reports."""
        if self.output == DIRECT:
            return "pull-up over 3 network devices"
        return "core pull-up over 3 core network devices"


def size(device):
    text = f"{SHORT_MODEL.get(device.model, device.model)} {device.w / 1000:g}/{device.l / 1000:g}"
    return text + (f" x{device.fingers}" if device.fingers > 1 else "")


def network_size(device):
    text = f"{SHORT_MODEL.get(device.model, device.model)} {device.w / 1000:g}"
    return text + (f" x{device.fingers}" if device.fingers > 1 else "")


def line(name, drain, gate, source, body, device):
    return f"{name} {drain} {gate} {source} {body} {device.spice()}"


def netlist(variant, title=None):
    """The schematic of one variant as a subckt named as the cell, with the cell's ports."""
    cell = cells.get(variant.gate)
    lines = [f"* {title or variant.gate}, written by {GENERATOR}",
             f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    core = {"Y": "Y", "Y_N": "Y_N"} if variant.output == DIRECT else {"Y": "core_y", "Y_N": "core_y_n"}

    lines.append("* cross-coupled pull-ups")
    lines.append(line("XPY", core["Y"], core["Y_N"], "VPWR", "VPB", variant.pullup))
    lines.append(line("XPYN", core["Y_N"], core["Y"], "VPWR", "VPB", variant.pullup))

    if variant.tree:
        lines.append("* shared tree: B and B_N at VGND, A and A_N above")
        for gate, node in TREE_BOTTOM:
            lines.append(line(f"XN{gate}", node, gate, "VGND", "VNB", variant.network))
        for index, (rail, gate, node) in enumerate(TREE_TOP, 1):
            lines.append(line(f"XN{index}", core[rail], gate, node, "VNB", variant.network))
    else:
        count = 0
        for rail in ("Y_N", "Y"):
            function = " | ".join(" & ".join(product) for product in NETWORKS[variant.gate][rail])
            lines.append(f"* {rail} network: {function}")
            for product in NETWORKS[variant.gate][rail]:
                top = core[rail]
                for depth, gate in enumerate(product):
                    count += 1
                    bottom = "VGND" if depth == len(product) - 1 else f"n{count}"
                    lines.append(line(f"XN{count}", top, gate, bottom, "VNB", variant.network))
                    top = bottom

    if variant.output == BUFFERED:
        lines.append("* output buffers, two inverters on each rail")
        (first_n, first_p), (second_n, second_p) = variant.buffer
        for rail in ("Y", "Y_N"):
            tag, middle = rail.replace("_", ""), f"mid_{rail.lower()}"
            lines.append(line(f"XB{tag}1N", middle, core[rail], "VGND", "VNB", first_n))
            lines.append(line(f"XB{tag}1P", middle, core[rail], "VPWR", "VPB", first_p))
            lines.append(line(f"XB{tag}2N", rail, middle, "VGND", "VNB", second_n))
            lines.append(line(f"XB{tag}2P", rail, middle, "VPWR", "VPB", second_p))
    elif variant.output == INVERTED:
        # The rail that rises leads here, because the core rail that falls first drives it.
        lines.append("* one inverter on each rail, driven by the core rail of the opposite sense")
        _, (inverter_n, inverter_p) = variant.buffer
        for rail, source in (("Y", "Y_N"), ("Y_N", "Y")):
            tag = rail.replace("_", "")
            lines.append(line(f"XI{tag}N", rail, core[source], "VGND", "VNB", inverter_n))
            lines.append(line(f"XI{tag}P", rail, core[source], "VPWR", "VPB", inverter_p))
    lines += [".ENDS", ""]
    return "\n".join(lines)


# netlist reading

@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    m: int = 1


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple


def parse(text, name=None):
    """The first subckt of text (or the one called name) with its MOS instances; sizes in um."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found, ports, devices = None, (), []
    for number, raw in enumerate(joined.split("\n"), 1):
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) >= 2 and (name is None or words[1] == name):
                found, ports = words[1], tuple(words[2:])
            continue
        if keyword == ".ends":
            return Subckt(found, ports, tuple(devices))
        if keyword[0] != "x" or len(words) < 6:
            raise SizingError(f"line {number} of {found}: {raw.strip()!r} is no MOS instance")
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise SizingError(f"line {number} of {found}: can't read {word!r}")
            values[key.lower()] = value
        try:
            w, l = float(values["w"]), float(values["l"])
            multiplier = int(values.get("m", 1))
        except (KeyError, ValueError):
            raise SizingError(f"line {number} of {found}: no w, l or m in {raw.strip()!r}") from None
        devices.append(Instance(words[0], *words[1:6], w, l, multiplier))
    if found is None:
        raise SizingError(f"no subckt {name}" if name else "no subckt")
    raise SizingError(f"subckt {found} has no .ENDS")


def products(subckt, rail, ground="VGND", stops=()):
    """The gate names along every nfet path from rail to ground, as a set of tuples.

    A path ends at a port or at a node of stops, such as the other rail of a buffered core.
    """
    ports = set(subckt.ports) | set(stops)
    nfets = [device for device in subckt.devices if "nfet" in device.model]
    found = set()

    def walk(node, gates, used):
        for device in nfets:
            if device.name in used or node not in (device.drain, device.source):
                continue
            other = device.source if node == device.drain else device.drain
            path = gates + (device.gate,)
            if other == ground:
                found.add(path)
            elif other not in ports:
                walk(other, path, used | {device.name})

    walk(rail, (), frozenset())
    return found


def check_netlist(text, variant):
    """Ports and networks of a written netlist against the cell table and the function."""
    cell = cells.get(variant.gate)
    subckt = parse(text, cell.name)
    if subckt.ports != cell.ports:
        raise SizingError(f"{cell.name}: ports {' '.join(subckt.ports)}, the cell table {' '.join(cell.ports)}")
    core = {"Y": "Y", "Y_N": "Y_N"} if variant.output == DIRECT else {"Y": "core_y", "Y_N": "core_y_n"}
    for rail, expected in NETWORKS[variant.gate].items():
        got = {frozenset(path) for path in products(subckt, core[rail], stops=core.values())}
        if got != {frozenset(product) for product in expected}:
            raise SizingError(f"{cell.name}: the network of {rail} conducts for {sorted(map(sorted, got))}")
    return subckt


# area rule

def fingers_for(width, most):
    return max(1, math.ceil(width / most))


def pullup_span(device):
    if device.l > LONG_GATE_L:
        raise SizingError(f"the area rule has no pull-up column for l = {device.l} nm")
    per_finger = 2 if device.l <= SHORT_GATE_L else 4
    return per_finger * device.fingers * fingers_for(device.w, PFET_FINGER_MAX)


def network_fingers(device):
    return device.fingers * fingers_for(device.w, NFET_FINGER_MAX)


def inverter_span(nfet, pfet):
    return 2 * max(fingers_for(nfet.total_w, NFET_FINGER_MAX), fingers_for(pfet.total_w, PFET_FINGER_MAX))


def half_pitches(variant):
    """Width of the variant's cell in half-pitches of 0.23 um, by the rule stated in the report."""
    per_gate = network_fingers(variant.network)
    if variant.tree:
        tallest = 3 * 2 * per_gate + TREE_ROUTING
    else:
        tallest = max(sum(len(product) for product in NETWORKS[variant.gate][rail]) for rail in ("Y", "Y_N"))
        tallest = 2 * tallest * per_gate
    pullups = 2 * pullup_span(variant.pullup)
    shared = crosses_halves(variant)
    core = pullups + tallest if shared else max(pullups, tallest)

    first, second = variant.buffer
    if variant.output == BUFFERED:
        stage = inverter_span(*first) + inverter_span(*second) + INVERTER_ROUTING
    elif variant.output == INVERTED:
        stage = inverter_span(*second) + INVERTER_ROUTING
    else:
        stage = 0
    return EDGES + core + stage


def crosses_halves(variant):
    """Whether an input rail drives devices of both networks, so its gate line runs through both halves."""
    if variant.tree:
        return True
    rails = [{gate for product in NETWORKS[variant.gate][rail] for gate in product} for rail in ("Y", "Y_N")]
    return bool(rails[0] & rails[1])


def sites(variant):
    return math.ceil(half_pitches(variant) / 2)


# sweep points

@dataclass(frozen=True)
class Point:
    key: str
    variant: Variant
    note: str = ""


def pfet(w, l, model=PFET):
    return Device(model, w, l)


def nfet(w=650, fingers=1, model=NFET):
    return Device(model, w, 150, fingers)


# The first sizing, for which the cells were drawn, and the rule that prism/cells.py holds now
FIRST = (pfet(420, 320), nfet())
CURRENT = (cells.PULLUP, cells.STACK[2])
BEST_CORE = (pfet(420, 150, PFET_HVT), nfet(model=NFET_LVT))

# Pull-up and network pairs for both gates. A scratch sweep of three-deep stacks at fs, 1.0 V put
# the short hvt pull-up inside the 0.4 VDD limit over one lvt finger and past it over one plain
# finger; the other pairs step out from there in pull-up width, length and threshold and in
# network fingers and threshold, to both sides of the limit.
PAIRS = (
    (FIRST, "first sizing"),
    (CURRENT, "rule in prism/cells.py"),
    ((pfet(420, 180, PFET_HVT), nfet()), ""),
    ((pfet(420, 180, PFET_HVT), nfet(fingers=2)), ""),
    (BEST_CORE, ""),
    ((pfet(500, 150, PFET_HVT), nfet(model=NFET_LVT)), ""),
    ((pfet(420, 150, PFET_HVT), nfet()), ""),
    ((pfet(420, 150, PFET_HVT), nfet(fingers=2)), ""),
    ((pfet(420, 150, PFET_HVT), nfet(fingers=2, model=NFET_LVT)), ""),
    ((pfet(420, 250, PFET_HVT), nfet()), ""),
    ((pfet(420, 250, PFET_HVT), nfet(420, model=NFET_LVT)), ""),
    ((pfet(420, 250), nfet(model=NFET_LVT)), ""),
    ((pfet(420, 150), nfet(fingers=3)), ""),
    ((pfet(420, 150), nfet(fingers=2, model=NFET_LVT)), ""),
    ((pfet(640, 150, PFET_HVT), nfet(fingers=2, model=NFET_LVT)), ""),
    ((pfet(840, 150, PFET_HVT), nfet(fingers=2, model=NFET_LVT)), ""),
    ((pfet(640, 180, PFET_HVT), nfet(fingers=2)), ""),
)

# Cores for two inverters per rail. The core rail carries only the first inverter and the other
# pull-up, so even the first sizing's weak pull-up may do.
CORES = (
    (FIRST, ""),
    ((pfet(420, 250, PFET_HVT), nfet(420, model=NFET_LVT)), ""),
    (BEST_CORE, ""),
)

TREES = (
    CURRENT,
    BEST_CORE,
    (pfet(420, 250, PFET_HVT), nfet(420, model=NFET_LVT)),
    (pfet(420, 150, PFET_HVT), nfet(fingers=2, model=NFET_LVT)),
)


def points():
    found = []
    for gate in GATES:
        variants = []
        for pair, note in PAIRS:
            variants.append((Variant(gate, *pair), note))
        for pair, note in CORES:
            variants.append((Variant(gate, *pair, output=BUFFERED), note))
        if gate == XOR2:
            variants += [(Variant(gate, *pair, tree=True), "") for pair in TREES]
            variants.append((Variant(gate, *BEST_CORE, tree=True, output=BUFFERED), ""))
        variants.append((Variant(gate, *BEST_CORE, output=INVERTED), "rising rail leads"))

        # the rule in prism/cells.py may equal one of the pairs
        unique, seen = [], set()
        for variant, note in variants:
            if variant not in seen:
                seen.add(variant)
                unique.append((variant, note))
        prefix = SHORT_GATE[gate][0].upper()
        found += [Point(f"{prefix}{index:02d}", variant, note) for index, (variant, note) in enumerate(unique, 1)]
    return found


def area_cap(kit_area_um2):
    """The most sites a chosen point may take."""
    return math.floor(AREA_CAP * kit_area_um2 / SITE_AREA_UM2 + 1e-3)


def drawn_sites(gate):
    """Sites of the committed layout, from its LEF."""
    lef = ROOT / "cells" / gate / f"{gate}.lef"
    if not lef.is_file():
        raise SizingError(f"no LEF {lef}")
    match = re.search(rf"^\s*SIZE\s+({spice.NUMBER})\s+BY\s+{spice.NUMBER}", lef.read_text(), re.M)
    if not match:
        raise SizingError(f"{lef} gives no SIZE")
    return round(float(match[1]) / SITE_WIDTH_UM, 3)


# kit cells

def kit_netlist(name, folder):
    """Copy the kit's subckt of one cell out of the library netlist."""
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "", KIT_SPICE)
    if not root or not library.is_file():
        raise SizingError(f"no kit netlist at $PDK_ROOT/{KIT_SPICE}")
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", library.read_text(), re.M | re.S | re.I)
    if not match:
        raise SizingError(f"{library} has no subckt {name}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(f"* {name}, copied from $PDK_ROOT/{KIT_SPICE} by {GENERATOR}\n{match[0]}\n")
    return path


def kit_area(cell):
    """Area in um2 of the kit's true and complement cells, from the kit's LEF."""
    root = os.environ.get("PDK_ROOT")
    lef = Path(root or "", KIT_LEF)
    if not root or not lef.is_file():
        raise SizingError(f"no kit LEF at $PDK_ROOT/{KIT_LEF}")
    text = lef.read_text()
    total = 0.0
    for name in (cell.kit_cell, cell.kit_complement):
        match = re.search(rf"^MACRO {KIT_PREFIX}{name}\s*\n(?:(?!^END {KIT_PREFIX}{name}\b).)*?"
                          rf"^\s*SIZE\s+({spice.NUMBER})\s+BY\s+({spice.NUMBER})", text, re.M | re.S)
        if not match:
            raise SizingError(f"{lef} gives no SIZE of {KIT_PREFIX}{name}")
        total += float(match[1]) * float(match[2])
    return total


# study run

def point_name(section, vdd, temp):
    return f"{section}_{vdd:g}v_{temp:g}c".replace(".", "p")


CONTENTION_KEYS = tuple(f"contention_{point_name(*where)}" for where in CONTENTION_POINTS)
CHAIN_KEYS = tuple(f"chain_{point_name(*where)}" for where in COMPLETION_POINTS)
MEASURED = ("fo4_rise_ps", "fo4_fall_ps", "load5_rise_ps", "load5_fall_ps", "energy_fj", "leakage_nw")

# candidates for the three-deep stack, narrowest first
STACK_CANDIDATES = (nfet(420, model=NFET_LVT), nfet(), nfet(model=NFET_LVT), nfet(fingers=2),
                    nfet(fingers=2, model=NFET_LVT), nfet(fingers=3), nfet(fingers=3, model=NFET_LVT))


@dataclass
class Row:
    point: Point
    sites: int
    figures: dict = field(default_factory=dict)


def modules():
    from prism.checks import contention
    from prism.studies import gatebench
    return gatebench, contention


def source_key(*texts):
    digest = hashlib.sha256()
    for text in texts:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:16]


def figures_of(measured):
    keys = ("fo4_rise_ps", "fo4_fall_ps", "fo4_rise_arc", "fo4_fall_arc", "load5_rise_ps", "load5_fall_ps",
            "energy_fj", "energy_rise_fj", "energy_fall_fj", "leakage_nw", "leakage_max_nw")
    return {key: getattr(measured, key) for key in keys}


def chain_figures(result):
    return {"completed": bool(result.completed), "transitions": result.transitions,
            "worst_overlap": result.worst_overlap, "worst_low": result.worst_low, "worst_high": result.worst_high,
            "failure_count": len(result.failures), "failures": [str(item) for item in result.failures][:3]}


def stack_order(device):
    return device.total_w, device.model != NFET


class Study:
    """The jobs of every point in one pool of POOL ngspice processes; each job runs one ngspice at a time."""

    def __init__(self, out, ngspice=("ngspice",), reuse=True, progress=None):
        self.out = Path(out)
        self.ngspice = tuple(ngspice)
        self.reuse = reuse
        self.progress = progress
        self.lock = threading.Lock()

    # jobs
    def measure_job(self, netlist, cell, folder):
        gatebench, _ = modules()
        return figures_of(gatebench.measure(netlist, cell, folder, ngspice=self.ngspice))

    def chain_job(self, netlist, cell, where, folder, samples=0):
        _, contention = modules()
        section, vdd, temp = where
        return chain_figures(contention.chain(netlist, cell, folder, section, vdd, temp, samples=samples,
                                              seed=MISMATCH_SEED, ngspice=self.ngspice))

    def mismatch(self, points):
        """{row key: {chain key: figures}} of the completion check with mismatch samples, for a few rows."""
        _, contention = modules()
        sources = [Path(module.__file__).read_text() for module in (contention, spice)]
        results, futures, errors = {}, {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=POOL) as pool:
            for point in points:
                folder = self.out / point.key
                path = (folder / f"{point.variant.gate}.spice").resolve()
                key = source_key(path.read_text(), *sources, repr(self.ngspice), repr(MISMATCH_POINTS),
                                 f"{MISMATCH_SAMPLES} {MISMATCH_SEED}")
                saved = self.cached(folder, key, "mismatch.json")
                if saved is not None:
                    results[point.key] = saved
                    continue
                results[point.key] = {}
                for name, where in zip(CHAIN_KEYS, MISMATCH_POINTS):
                    future = pool.submit(self.chain_job, path, point.variant.gate, where, folder / f"mismatch_{name}",
                                         MISMATCH_SAMPLES)
                    futures[future] = (point.key, name, folder, key)
            for future in concurrent.futures.as_completed(futures):
                row, name, folder, key = futures[future]
                try:
                    results[row][name] = future.result()
                except Exception as error:  # reported with its row below
                    errors.append(f"{row} mismatch {name}: {type(error).__name__}: {error}")
                    continue
                if len(results[row]) == len(CHAIN_KEYS):
                    self.save(folder, key, results[row], "mismatch.json")
        if errors:
            raise SizingError(f"{len(errors)} mismatch run(s) failed:\n  " + "\n  ".join(sorted(errors)))
        return results

    def levels_job(self, pairs, folder):
        """{(pull-up, device, where): volts} of three-deep stacks, two ngspice runs for all pairs."""
        _, contention = modules()
        wanted = [(pullup, device, where) for pullup, device in pairs for where in CONTENTION_POINTS]
        found = contention.levels([contention.Point(*where, pullup, device, cells.DEEPEST_STACK)
                                   for pullup, device, where in wanted], folder, self.ngspice)
        return dict(zip(wanted, found))

    # cache of a point's measure and chains
    def cached(self, folder, key, name="result.json"):
        path = folder / name
        if not self.reuse or not path.is_file():
            return None
        try:
            saved = json.loads(path.read_text())
        except json.JSONDecodeError:
            return None
        return saved["figures"] if saved.get("key") == key else None

    def save(self, folder, key, figures, name="result.json"):
        (folder / name).write_text(json.dumps({"key": key, "figures": figures}, indent=1) + "\n")

    def point_jobs(self, point, sources):
        variant = point.variant
        folder = self.out / point.key
        folder.mkdir(parents=True, exist_ok=True)
        text = netlist(variant, f"{point.key}, {SHORT_GATE[variant.gate]} {variant.structure}")
        check_netlist(text, variant)
        path = folder / f"{variant.gate}.spice"
        path.write_text(text)
        jobs = [("measure", self.measure_job, (path, variant.gate, folder / "measure"))]
        for key, where in zip(CHAIN_KEYS, COMPLETION_POINTS):
            jobs.append((key, self.chain_job, (path.resolve(), variant.gate, where, folder / key)))
        return jobs, folder, source_key(text, *sources, repr(self.ngspice), repr(COMPLETION_POINTS))

    def run(self, points, gates):
        """Rows of every point and the kit figures of gates; every failed job is listed, none is dropped."""
        gatebench, contention = modules()
        sources = [Path(module.__file__).read_text() for module in (gatebench, contention, spice)]
        rows = {point.key: Row(point, sites(point.variant)) for point in points}
        kits, errors, pending = {}, [], {}

        pullups = sorted({point.variant.pullup for point in points}, key=repr)
        pairs = {(point.variant.pullup, point.variant.network) for point in points}
        pairs |= {(pullup, device) for pullup in pullups for device in STACK_CANDIDATES}
        pairs = sorted(pairs, key=repr)

        with concurrent.futures.ThreadPoolExecutor(max_workers=POOL) as pool:
            futures = {pool.submit(self.levels_job, pairs, self.out / "contention"): ("levels", None, None)}
            for gate in gates:
                cell = cells.get(gate)
                folder = self.out / "kit" / cell.kit_cell
                path = kit_netlist(cell.kit_name, folder)
                futures[pool.submit(self.measure_job, path, cell.kit_name, folder / "measure")] = ("kit", gate, None)
            for point in points:
                jobs, folder, key = self.point_jobs(point, sources)
                saved = self.cached(folder, key)
                if saved is not None:
                    rows[point.key].figures.update(saved)
                    continue
                pending[point.key] = (folder, key, {name for name, _, _ in jobs})
                for name, function, arguments in jobs:
                    futures[pool.submit(function, *arguments)] = ("point", point.key, name)

            for future in concurrent.futures.as_completed(futures):
                kind, key, name = futures[future]
                try:
                    value = future.result()
                except Exception as error:  # each failure is reported with its point and job at the end
                    errors.append(f"{key or 'contention'} {name or kind}: {type(error).__name__}: {error}")
                    continue
                with self.lock:
                    if kind == "levels":
                        apply_levels(rows.values(), value, pullups)
                    elif kind == "kit":
                        kits[key] = value
                    else:
                        row = rows[key]
                        row.figures.update(value) if name == "measure" else row.figures.update({name: value})
                        folder, cache_key, names = pending[key]
                        if all(done(row.figures, job) for job in names):
                            self.save(folder, cache_key, {job: value for job, value in row.figures.items()
                                                          if not job.startswith(("contention_", "stack3"))})
                    if self.progress:
                        self.progress(rows, kits)
        return list(rows.values()), kits, errors


def done(figures, job):
    return "fo4_rise_ps" in figures if job == "measure" else job in figures


def stack_rule(pullup, found):
    """The narrowest candidate whose three-deep stack stays below the limit at every point, with its shares."""
    for device in sorted(STACK_CANDIDATES, key=stack_order):
        shares = [found[(pullup, device, where)] / where[1] for where in CONTENTION_POINTS]
        if all(share < cells.CONTENTION_LIMIT for share in shares):
            return {"device": network_size(device), "shares": shares}
    return {"device": None, "shares": []}


def apply_levels(rows, found, pullups):
    rules = {pullup: stack_rule(pullup, found) for pullup in pullups}
    for row in rows:
        variant = row.point.variant
        for key, where in zip(CONTENTION_KEYS, CONTENTION_POINTS):
            row.figures[key] = found[(variant.pullup, variant.network, where)]
        row.figures["stack3"] = rules[variant.pullup]


# judging

def figure(row, name):
    if name not in row.figures or row.figures[name] is None:
        raise SizingError(f"row {row.point.key} has no figure {name}")
    value = row.figures[name]
    if name in CHAIN_KEYS:
        if not isinstance(value, dict) or not isinstance(value.get("completed"), bool):
            raise SizingError(f"row {row.point.key}: {name} is {value!r}, no completion result")
        return value
    if name == "stack3":
        if not isinstance(value, dict) or "device" not in value:
            raise SizingError(f"row {row.point.key}: stack3 is {value!r}, no stack rule")
        return value
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SizingError(f"row {row.point.key}: {name} is {value!r}, which is no number")
    return value


def kit_figure(kit, gate, name):
    if not kit or name not in kit or not isinstance(kit[name], (int, float)) or not math.isfinite(kit[name]):
        raise SizingError(f"no kit figure {name} for {gate}")
    return kit[name]


@dataclass
class Judged:
    row: Row
    delay_ratio: float
    energy_ratio: float
    area_ratio: float
    shares: list
    completes: list
    stack3: dict
    meets: dict


TARGETS = ("delay", "energy", "area")
LIMITS = ("contention", "completion")


def judge(row, kit, kit_area_um2):
    gate = row.point.variant.gate
    for name in MEASURED:
        figure(row, name)
    worst = max(figure(row, "fo4_rise_ps"), figure(row, "fo4_fall_ps"))
    kit_worst = max(kit_figure(kit, gate, "fo4_rise_ps"), kit_figure(kit, gate, "fo4_fall_ps"))
    delay_ratio = worst / kit_worst
    energy_ratio = figure(row, "energy_fj") / kit_figure(kit, gate, "energy_fj")
    area_ratio = row.sites * SITE_AREA_UM2 / kit_area_um2
    shares = [figure(row, key) / where[1] for key, where in zip(CONTENTION_KEYS, CONTENTION_POINTS)]
    completes = [figure(row, key)["completed"] for key in CHAIN_KEYS]
    meets = {
        "delay": delay_ratio <= DELAY_LIMIT[gate],
        "energy": energy_ratio <= ENERGY_LIMIT,
        # the kit pair is a whole number of sites; its LEF sizes are rounded to 10 nm
        "area": area_ratio <= 1.0 + 1e-3,
        "contention": all(share < cells.CONTENTION_LIMIT for share in shares),
        "completion": all(completes),
    }
    return Judged(row, delay_ratio, energy_ratio, area_ratio, shares, completes, figure(row, "stack3"), meets)


def choose(judged, cap):
    """The row that meets the contention and completion limits within cap sites, with the least
    product of its delay and energy ratios; ties go to the smaller area, then the key."""
    candidates = [item for item in judged
                  if item.meets["contention"] and item.meets["completion"] and item.row.sites <= cap]
    if not candidates:
        raise SizingError(f"no row meets the contention and completion limits within {cap} sites")
    return min(candidates, key=lambda item: (item.delay_ratio * item.energy_ratio, item.row.sites,
                                             item.row.point.key))


# tables

def header(commit, comment):
    return f"{comment} Generated by {GENERATOR} with '{COMMAND}' at commit {commit}. Do not edit."


def missed(item):
    names = [name for name in TARGETS + LIMITS if not item.meets[name]]
    return ", ".join(names) if names else "none"


CSV_COLUMNS = (("key", "gate", "structure", "pullup", "network", "contention_pair", "fo4_rise_ps", "fo4_fall_ps",
                "fo4_rise_arc", "fo4_fall_arc", "delay_ratio", "load5_rise_ps", "load5_fall_ps", "energy_fj",
                "energy_rise_fj", "energy_fall_fj", "energy_ratio", "leakage_nw", "sites", "area_ratio")
               + tuple(f"{key}_vdd" for key in CONTENTION_KEYS)
               + tuple(f"completes_{key[6:]}" for key in CHAIN_KEYS)
               + tuple(f"overlap_{key[6:]}_vdd" for key in CHAIN_KEYS)
               + ("stack3", "meets_delay", "meets_energy", "meets_area", "meets_contention", "meets_completion",
                  "note"))


def checked(item):
    """The judged row, once every figure that a table shows is there and a number."""
    for name in MEASURED + CONTENTION_KEYS + CHAIN_KEYS + ("stack3",):
        figure(item.row, name)
    return item


def csv_rows(judged):
    found = []
    for item in map(checked, judged):
        row, variant = item.row, item.row.point.variant
        values = {
            "key": row.point.key, "gate": variant.gate, "structure": variant.structure,
            "pullup": size(variant.pullup), "network": network_size(variant.network),
            "contention_pair": variant.contention_pair,
            "fo4_rise_arc": row.figures.get("fo4_rise_arc", ""), "fo4_fall_arc": row.figures.get("fo4_fall_arc", ""),
            "delay_ratio": f"{item.delay_ratio:.3f}", "energy_ratio": f"{item.energy_ratio:.3f}",
            "leakage_nw": f"{figure(row, 'leakage_nw'):.4g}", "sites": row.sites,
            "area_ratio": f"{item.area_ratio:.3f}", "stack3": item.stack3["device"] or "none",
            "note": row.point.note,
        }
        for name in ("fo4_rise_ps", "fo4_fall_ps", "load5_rise_ps", "load5_fall_ps", "energy_fj"):
            values[name] = f"{figure(row, name):.1f}"
        for name in ("energy_rise_fj", "energy_fall_fj"):
            values[name] = f"{row.figures[name]:.1f}" if isinstance(row.figures.get(name), (int, float)) else ""
        for key, share in zip(CONTENTION_KEYS, item.shares):
            values[f"{key}_vdd"] = f"{share:.3f}"
        for key, completed in zip(CHAIN_KEYS, item.completes):
            values[f"completes_{key[6:]}"] = yes(completed)
            values[f"overlap_{key[6:]}_vdd"] = f"{figure(row, key)['worst_overlap']:.3f}"
        for name, met in item.meets.items():
            values[f"meets_{name}"] = yes(met)
        found.append(values)
    return found


def write_csv(judged, path, commit):
    rows = csv_rows(judged)
    text = io.StringIO()
    text.write(header(commit, "#") + "\n")
    writer = csv.DictWriter(text, CSV_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    Path(path).write_text(text.getvalue())


def yes(flag):
    return "yes" if flag else "no"


def list_table(head, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for values in [head] + body:
        lines += [f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(values)]
    return lines + [""]


def result_table(judged):
    head = ["Row", "Structure", "Pull-up (W/L um)", "Network device (W um)", "FO4 rise / fall (ps)", "Delay ratio",
            "Energy (fJ)", "Energy ratio", "Leakage (nW)", "Sites", "Area ratio", "Contention of",
            "Contention tt 1.6 / 1.0 V (VDD)",
            "Contention fs 1.6 / 1.0 V (VDD)", "Completes fs 1.6 / 1.0 V", "STACK[3] under this pull-up",
            "Misses"]
    body = []
    for item in map(checked, judged):
        row, variant = item.row, item.row.point.variant
        shares = item.shares
        body.append([
            row.point.key + (f" ({row.point.note})" if row.point.note else ""),
            variant.structure,
            size(variant.pullup),
            network_size(variant.network),
            f"{figure(row, 'fo4_rise_ps'):.0f} / {figure(row, 'fo4_fall_ps'):.0f}",
            f"{item.delay_ratio:.2f}",
            f"{figure(row, 'energy_fj'):.1f}",
            f"{item.energy_ratio:.2f}",
            f"{figure(row, 'leakage_nw'):.3g}",
            str(row.sites),
            f"{item.area_ratio:.2f}",
            variant.contention_pair,
            f"{shares[0]:.3f} / {shares[1]:.3f}",
            f"{shares[2]:.3f} / {shares[3]:.3f}",
            " / ".join(yes(completed) for completed in item.completes),
            item.stack3["device"] or "none",
            missed(item),
        ])
    return list_table(head, body)


def kit_table(kits, areas):
    head = ["Gate", "Kit cell", "FO4 rise / fall (ps)", "Delay at 5 fF rise / fall (ps)", "Energy (fJ)",
            "Leakage (nW)", "Pair area (um2)", "Pair sites"]
    body = []
    for gate in GATES:
        kit, cell = kits[gate], cells.get(gate)
        body.append([SHORT_GATE[gate], f"{cell.kit_cell}, pair with {cell.kit_complement}",
                     f"{kit_figure(kit, gate, 'fo4_rise_ps'):.0f} / {kit_figure(kit, gate, 'fo4_fall_ps'):.0f}",
                     f"{kit_figure(kit, gate, 'load5_rise_ps'):.0f} / {kit_figure(kit, gate, 'load5_fall_ps'):.0f}",
                     f"{kit_figure(kit, gate, 'energy_fj'):.1f}", f"{kit_figure(kit, gate, 'leakage_nw'):.3g}",
                     f"{areas[gate]:.2f}", f"{areas[gate] / SITE_AREA_UM2:.1f}"])
    return list_table(head, body)


def stack_sentence(chosen):
    rule, pullup = chosen.stack3, chosen.row.point.variant.pullup
    if not rule["device"]:
        return (f"Under the {size(pullup)} pull-up no candidate network device up to three fingers of 0.65 um "
                f"keeps a three-deep stack below {cells.CONTENTION_LIMIT:g} VDD.")
    shares = ", ".join(f"{share:.3f}" for share in rule["shares"])
    return (f"Under the {size(pullup)} pull-up, the narrowest network device whose three-deep stack stays below "
            f"{cells.CONTENTION_LIMIT:g} VDD at all four points is {rule['device']}, at {shares} VDD (tt 1.6 V, "
            f"tt 1.0 V, fs 1.6 V and fs 1.0 V). That is STACK[3], the device for the three-deep stacks of maj3 "
            f"and sum3.")


def mismatch_sentence(results):
    passed, failed, failures = [], [], []
    for key, where in zip(CHAIN_KEYS, MISMATCH_POINTS):
        result = results.get(key)
        if not isinstance(result, dict) or not isinstance(result.get("completed"), bool):
            raise SizingError(f"no mismatch result {key}")
        if result["completed"]:
            passed.append((where[1], result))
        else:
            failed.append(f"{result['failure_count']} of {result['transitions']} transitions fail at {where[1]:.1f} V")
            failures += result["failures"][:1]
    text = (f"With {MISMATCH_SAMPLES} mismatch samples (seeds {MISMATCH_SEED} to "
            f"{MISMATCH_SEED + MISMATCH_SAMPLES - 1}) at the skewed corner")
    parts = []
    if passed:
        supplies = " and ".join(f"{vdd:.1f} V" for vdd, _ in passed)
        overlaps = " and ".join(f"{result['worst_overlap']:.3f} VDD" for _, result in passed)
        parts.append(f"all {passed[0][1]['transitions']} transitions complete at {supplies}, and the lower of the "
                     f"two output rails stays at or below {overlaps}")
    parts += failed
    text += ", " + ", while ".join(parts) + "."
    return text + (f" The first failure is {failures[0]!r}." if failures else "")


def chosen_paragraph(gate, chosen, mismatch=None, runner_up=None, cap=None):
    if chosen is None:
        return [f"No {SHORT_GATE[gate]} row meets the contention and completion limits within {cap} sites.", ""]
    row, variant = chosen.row, chosen.row.point.variant
    failed = [name for name in TARGETS if not chosen.meets[name]]
    if failed:
        targets = f"It misses the {' and '.join(failed)} target{'s' if len(failed) > 1 else ''}."
    else:
        targets = "It meets every target."
    text = (f"For {SHORT_GATE[gate]} the chosen point is row {row.point.key} ({variant.structure}), with a "
            f"{size(variant.pullup)} pull-up and {network_size(variant.network)} network devices. Its "
            f"fanout-of-four delay is {figure(row, 'fo4_rise_ps'):.0f} ps rising and "
            f"{figure(row, 'fo4_fall_ps'):.0f} ps falling, {chosen.delay_ratio:.2f} times the kit gate's worst. "
            f"Its energy per transition is {figure(row, 'energy_fj'):.1f} fJ, {chosen.energy_ratio:.2f} times "
            f"the kit gate's, and its area is {row.sites} sites, {chosen.area_ratio:.2f} times the kit pair. "
            f"{targets}")
    if mismatch:
        text += " " + mismatch_sentence(mismatch)
    if runner_up:
        other = runner_up.row.point.variant
        text += (f" The next row by the same rule is {runner_up.row.point.key} ({other.structure}, "
                 f"{size(other.pullup)}, {network_size(other.network)}) at {runner_up.delay_ratio:.2f} and "
                 f"{runner_up.energy_ratio:.2f} times the kit gate's delay and energy.")
    return [text, ""]


def target_summary(judged):
    """A sentence for each target that no row of a gate meets, with the closest row."""
    lines = []
    for gate in GATES:
        rows = [item for item in judged if item.row.point.variant.gate == gate]
        if not rows:
            continue
        for name, ratio in (("delay", "delay_ratio"), ("energy", "energy_ratio")):
            if not any(item.meets[name] for item in rows):
                best = min(rows, key=lambda item: (getattr(item, ratio), item.row.point.key))
                lines.append(f"No {SHORT_GATE[gate]} row meets the {name} target, and the closest is "
                             f"{best.row.point.key} at {getattr(best, ratio):.2f} times the kit gate's.")
        if not any(item.meets["area"] for item in rows):
            smallest = min(item.row.sites for item in rows)
            ratio = min(item.area_ratio for item in rows)
            lines.append(f"No {SHORT_GATE[gate]} row fits the kit pair's area, and the smallest take {smallest} "
                         f"sites, {ratio:.2f} times the pair.")
    return lines


def drawn_sentence():
    """The rule against the committed layouts, which are drawn for the sizes of prism/cells.py."""
    parts = []
    for gate in GATES:
        rule = sites(Variant(gate, cells.PULLUP, cells.STACK[2]))
        parts.append((SHORT_GATE[gate], rule, drawn_sites(gate)))
    rules = " and ".join(f"{rule} sites for {name}" for name, rule, _ in parts)
    drawn = " and ".join(f"{drawn:g}" for _, _, drawn in parts)
    return [f"For the sizes of prism/cells.py the rule gives {rules}. The committed layouts are {drawn} sites "
            "wide.", ""]


def rule_sentence(judged):
    """How the rows with the sizes of prism/cells.py fare."""
    rows = [item for item in judged if item.row.point.variant.pullup == cells.PULLUP
            and item.row.point.variant.network == cells.STACK[2] and item.row.point.variant.output == DIRECT
            and not item.row.point.variant.tree]
    if not rows:
        return []
    keys = " and ".join(item.row.point.key for item in rows)
    text = (f"The pull-up and two-deep stack device of prism/cells.py at this commit ({size(cells.PULLUP)} and "
            f"{network_size(cells.STACK[2])}) are those of rows {keys}")
    if all(item.meets[name] for item in rows for name in LIMITS):
        return [f"{text}, which meet the contention and completion limits.", ""]
    parts = []
    for item in rows:
        failed = [name for name in LIMITS if not item.meets[name]]
        if "completion" in failed:
            supplies = [f"{vdd:.1f} V" for completed, (_, vdd, _) in zip(item.completes, COMPLETION_POINTS)
                        if not completed]
            failed[failed.index("completion")] = f"completion at {' and '.join(supplies)}"
        parts.append(f"{item.row.point.key} " + (f"misses {' and '.join(failed)}" if failed
                                                   else "meets both limits"))
    return [f"{text}. {', and '.join(parts).capitalize()}.", ""]


def inverted_sentence(judged):
    rows = [item for item in judged if item.row.point.variant.output == INVERTED]
    if not rows:
        return []
    parts = []
    for item in rows:
        overlaps = [figure(item.row, key)["worst_overlap"] for key in CHAIN_KEYS]
        state = "fails" if not any(item.completes) else "passes" if all(item.completes) else "partly fails"
        parts.append(f"{item.row.point.key} {state} it, with both outputs reaching "
                     f"{min(overlaps):.2f} VDD or more together")
    return ["With one inverter on each rail the rising output leads, so both outputs are high for a moment. "
            f"The completion check catches that: {', and '.join(parts)}.", ""]


def report(judged, kits, areas, chosen, commit, mismatch=None):
    load_energy = 5e-15 * 1.8 ** 2 * 1e15
    lines = [header(commit, ".."), "", "Sizing of the dual-rail gates", "=============================", ""]
    lines += [
        "prism_dr_and2_1 and prism_dr_xor2_1 are DCVSL gates whose cross-coupled pull-ups fight the falling rail "
        "until the other rail has risen. The pull-up sets the rise, and the network devices set the fall and how "
        "low the falling rail gets against the pull-up. This study sweeps the pull-up (model, width and length), "
        "the network device (model, and fingers of 0.65 um or one narrower finger) and the structure. Beside the "
        "plain DCVSL gate it has a shared xor2 tree of 6 nfets, a DCVSL core with two inverters on each rail, and "
        "a core with one inverter on each rail. Every point is a schematic netlist with the cell's ports, written "
        "by the study. Each finger counts as a device of its own (m= on the instance), as in the kit's netlists, "
        "because one device of the total width bins differently. The pfet_01v8_hvt and "
        "nfet_01v8_lvt models have a bin at every size used here, since every run checks its log for a missing "
        "one. The delay and energy bench "
        "(prism.studies.gatebench) is the same for the kit gates and runs at tt, 1.8 V and 25 C with 50 ps input "
        "ramps.",
        "",
        "Each point must pass two functional limits. The contention level is the rail voltage that a three-deep "
        "stack of the point's network device reaches against a fully-on pull-up of the point's size. It must stay "
        f"below {cells.CONTENTION_LIMIT:g} VDD at tt (25 C) and at the skewed corner (section fs, 100 C), each "
        "at 1.6 V and 1.0 V. For a point with an output stage it is the core's pull-up over the core's network "
        "device. The completion check (prism.checks.contention.chain) drives the gate from one of its own kind "
        "into a fanout of four at the skewed corner, at 1.6 V and 1.0 V, and every change of the input vector "
        "must settle both rails without both of them rising above VDD/2.",
        "",
        "Targets",
        "-------",
        "",
        "The delay of a row is the worse of its fanout-of-four rise and fall over all arcs, divided by the same "
        "figure of the kit gate. Energy is the mean supply energy per transition with 5 fF on each output rail.",
        "",
    ]
    lines += list_table(["Figure", "and2", "xor2"], [
        ["Fanout-of-four delay, ratio to the kit gate", f"at most {DELAY_LIMIT[AND2]:g}",
         f"at most {DELAY_LIMIT[XOR2]:g}"],
        ["Energy per transition at 5 fF, ratio to the kit gate", f"at most {ENERGY_LIMIT:g}",
         f"at most {ENERGY_LIMIT:g}"],
        ["Area, ratio to the kit's true and complement pair", "at most 1", "at most 1"],
        ["Contention, share of VDD", f"below {cells.CONTENTION_LIMIT:g}", f"below {cells.CONTENTION_LIMIT:g}"],
        ["Completion at fs, 100 C, 1.6 V and 1.0 V", "every transition", "every transition"],
    ])
    lines += ["The kit gates on the same bench:", ""]
    lines += kit_table(kits, areas)
    lines += [
        "Area rule",
        "---------",
        "",
        "The area is an estimate in double-height sites of 0.46 um, counted in half-pitches of 0.23 um as the "
        "layout generator places its columns. A network strip takes two half-pitches per gate column, with "
        "neighbouring devices and the fingers of one device sharing their contacts, and the taller of the two "
        "strips counts. A network device wider than "
        f"{NFET_FINGER_MAX / 1000:g} um takes more fingers, because that is the widest nfet that fits a strip. A "
        f"pull-up takes two half-pitches per finger up to l = {SHORT_GATE_L / 1000:g} um and four above, with "
        f"fingers of at most {PFET_FINGER_MAX / 1000:g} um, and the two pull-ups sit side by side because their "
        "gate lines cross the VPWR rail. The network strips sit over the pull-ups unless an input rail drives "
        "devices in both networks, as in xor2. Its gate lines then run through both halves, so the strips sit "
        "beside the pull-ups. A shared tree puts three devices in each strip and takes two more half-pitches for "
        "the nodes that reach the other half. Each inverter of an output stage takes two half-pitches per finger, "
        "and the stage two more for routing. The cell edges take four. The implant bands of hvt pull-ups and lvt "
        "network devices run the width of the cell, and the rule gives them no columns.",
        "",
    ]
    lines += drawn_sentence()
    for gate in GATES:
        rows = [item for item in judged if item.row.point.variant.gate == gate]
        if not rows:
            continue
        title = f"{SHORT_GATE[gate]} points"
        lines += [title, "-" * len(title), ""]
        lines += [f"Ratios are to {cells.get(gate).kit_cell} and, for area, to the pair with "
                  f"{cells.get(gate).kit_complement}. The STACK[3] column gives the narrowest network device whose "
                  "three-deep stack meets the contention limit under the row's pull-up.", ""]
        lines += result_table(rows)

    lines += ["Chosen point", "------------", ""]
    lines += [
        "Among the rows that meet the contention and completion limits and take at most "
        f"{AREA_CAP:g} times the kit pair's area ({area_cap(areas[AND2])} sites for and2, "
        f"{area_cap(areas[XOR2])} for xor2), the chosen one has the least product of its delay and energy "
        "ratios.",
        "",
    ]
    pullups = []
    for gate in GATES:
        if any(item.row.point.variant.gate == gate for item in judged):
            item = chosen.get(gate)
            runner_up = None
            if item:
                others = [other for other in judged if other.row.point.variant.gate == gate and other is not item]
                try:
                    runner_up = choose(others, area_cap(areas[gate]))
                except SizingError:
                    runner_up = None
            lines += chosen_paragraph(gate, item, (mismatch or {}).get(item.row.point.key) if item else None,
                                      runner_up, area_cap(areas[gate]))
            if item and item.row.point.variant.pullup not in [other.row.point.variant.pullup for other in pullups]:
                pullups.append(item)
    for item in pullups:
        lines += [stack_sentence(item), ""]
    lines += rule_sentence(judged)
    lines += inverted_sentence(judged)
    summary = target_summary(judged)
    if summary:
        lines += [" ".join(summary), ""]
    lines += [
        f"Every transition of a dual-rail gate charges one of its two rails, {load_energy:.1f} fJ for 5 fF at "
        "1.8 V, while a single-rail gate charges its output on half of its transitions. In a DCVSL gate the "
        "falling rail's pull-up also conducts until the other rail has risen, which adds to the energy of "
        "every transition.",
        "",
        "Reproduction",
        "------------",
        "",
        f"``{COMMAND}`` writes this page and ``sizing.csv`` beside it, which holds every figure of every row. "
        "Each point has its netlist and its ngspice folders under ``build/sizing/<row>``.",
        "",
    ]
    return "\n".join(lines)


# partial results while the sweep runs

def partial_order(row):
    """Rows that pass both limits first, then by worst delay times energy."""
    figures = row.figures
    shares = [figures[key] / where[1] for key, where in zip(CONTENTION_KEYS, CONTENTION_POINTS) if key in figures]
    completed = [figures[key]["completed"] for key in CHAIN_KEYS if key in figures]
    passing = (len(shares) == len(CONTENTION_KEYS) and all(share < cells.CONTENTION_LIMIT for share in shares)
               and len(completed) == len(CHAIN_KEYS) and all(completed))
    product = max(figures["fo4_rise_ps"], figures["fo4_fall_ps"]) * figures["energy_fj"]
    return row.point.variant.gate, not passing, product, row.point.key, passing


def partial(rows, kits, path):
    lines = ["# Sizing study, rows finished so far", "",
             "Best first within each gate: rows that meet both limits (three-deep contention below "
             f"{cells.CONTENTION_LIMIT:g} VDD at all four points, completion at fs 1.6 V and 1.0 V), "
             "then by worst FO4 times energy.", ""]
    if kits:
        lines += ["Kit: " + "; ".join(f"{SHORT_GATE[gate]} FO4 {kit['fo4_rise_ps']:.0f}/{kit['fo4_fall_ps']:.0f} ps, "
                                      f"{kit['energy_fj']:.1f} fJ" for gate, kit in kits.items()), ""]
    lines.append("| Row | Gate | Structure | Pull-up | Network | FO4 rise/fall ps | Energy fJ | Sites | "
                 "Contention tt1.6 tt1.0 fs1.6 fs1.0 (VDD) | STACK[3] | Completes fs 1.6/1.0 | Limits |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    finished = [row for row in rows.values() if "fo4_rise_ps" in row.figures]
    for row in sorted(finished, key=partial_order):
        figures, variant = row.figures, row.point.variant
        shares = " ".join(f"{figures[key] / where[1]:.3f}" if key in figures else "-"
                          for key, where in zip(CONTENTION_KEYS, CONTENTION_POINTS))
        completed = "/".join(yes(figures[key]["completed"]) if key in figures else "-" for key in CHAIN_KEYS)
        stack = (figures.get("stack3") or {}).get("device") or "-"
        limits = "met" if partial_order(row)[-1] else "missed or pending"
        lines.append(f"| {row.point.key} | {SHORT_GATE[variant.gate]} | {variant.structure} | {size(variant.pullup)} | "
                     f"{network_size(variant.network)} | {figures['fo4_rise_ps']:.0f}/{figures['fo4_fall_ps']:.0f} | "
                     f"{figures['energy_fj']:.1f} | {row.sites} | {shares} | {stack} | {completed} | {limits} |")
    Path(path).write_text("\n".join(lines) + "\n")


def commit_id():
    try:
        return repository.commit()
    except repository.RepositoryError as error:
        raise SizingError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--only", nargs="+",
                        help="run these rows only, for build/sizing/partial.md, and write no report")
    parser.add_argument("--fresh", action="store_true", help="ignore the figures kept in each row's folder")
    args = parser.parse_args(argv)

    try:
        commit = commit_id()
        selected = [point for point in points() if not args.only or point.key in args.only]
        if not selected:
            raise SizingError(f"no row {' '.join(args.only)}")
        args.out.mkdir(parents=True, exist_ok=True)
        study = Study(args.out, reuse=not args.fresh,
                      progress=lambda rows, kits: partial(rows, kits, args.out / "partial.md"))
        rows, kits, errors = study.run(selected, GATES)
        if errors:
            raise SizingError(f"{len(errors)} job(s) failed:\n  " + "\n  ".join(sorted(errors)))
        if args.only:
            print(f"{len(rows)} rows done, see {args.out / 'partial.md'}")
            return 0

        areas = {gate: kit_area(cells.get(gate)) for gate in GATES}
        judged = [judge(row, kits[row.point.variant.gate], areas[row.point.variant.gate]) for row in rows]
        chosen = {}
        for gate in GATES:
            try:
                chosen[gate] = choose([item for item in judged if item.row.point.variant.gate == gate],
                                      area_cap(areas[gate]))
            except SizingError:
                chosen[gate] = None
        mismatch = study.mismatch([item.row.point for item in chosen.values() if item])
        text = report(judged, kits, areas, chosen, commit, mismatch)
        args.results.mkdir(parents=True, exist_ok=True)
        write_csv(judged, args.results / "sizing.csv", commit)
        (args.results / "sizing.rst").write_text(text)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for gate in GATES:
        if chosen[gate]:
            item = chosen[gate]
            print(f"{SHORT_GATE[gate]}: chosen row {item.row.point.key}, STACK[3] {item.stack3['device']}")
    print(f"wrote {args.results / 'sizing.rst'} and {args.results / 'sizing.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
