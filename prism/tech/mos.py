"""MOS templates drawn as rectangles on the kit's layers.

A device strip is one diffusion with gates across it. Its columns sit on a 230 nm pitch and
are given as a string: `c` a contacted source or drain, `g` a gate, `-` plain diffusion
(a series node without contact, or room for a long gate). For example `cg-gc` is a stack of
two devices and `c-g-c` one device whose gate may be up to 0.32 um long.

The template's frame is that of one hd row: x = 0 is a site edge, y = 0 the row's VGND rail.
An nfet strip has its diffusion at the bottom edge `bottom`; a pfet strip has its top edge at
`top`, under the VPWR rail.
"""

import math

import numpy as np

from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .rules import RULES

PITCH = 230
NMOS_BOTTOM = 235
# lowest licon bottom of an nfet strip: li1 enclosure and spacing above the li1 VGND rail
LICON_FLOOR = RULES["li1.width"] // 2 + RULES["li1.space"] + RULES["li1.licon_enclosure_end"]
PMOS_TOP = 2485
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


def fingers(count, length=150):
    """Columns of `count` parallel fingers with alternating source and drain contacts."""
    if count < 1:
        raise ValueError(f"a device needs at least one finger, not {count}")
    unit = "gc" if length + RULES["licon.size"] + 2 * RULES["licon.gate_space"] <= 2 * PITCH else "-g-c"
    return "c" + unit * count


def defaults(params):
    full = {"w": 650, "l": 150, "columns": "cgc", "start": 1, "rules": RULES}
    if params and "fingers" in params and "columns" not in params:
        full["columns"] = fingers(params["fingers"], params.get("l", 150))
    full.update(params or {})
    if set(full["columns"]) - set("cg-"):
        raise ValueError(f"device columns {full['columns']!r} may hold only c, g and -")
    if not full["columns"].startswith("c") or not full["columns"].endswith("c"):
        raise ValueError(f"device columns {full['columns']!r} must start and end with a contact")
    if "g" not in full["columns"]:
        raise ValueError(f"device columns {full['columns']!r} hold no gate")
    return full


def column_x(params, index):
    return PITCH * (params["start"] + index)


def diff_span(kind, params):
    """Bottom and top of the diffusion in the row frame."""
    if kind == "n":
        bottom = params.get("bottom", NMOS_BOTTOM)
        return bottom, bottom + params["w"]
    top = params.get("top", PMOS_TOP)
    return top - params["w"], top


def contact_rows(params, bottom, top, floor=0):
    """Centres of the licons that fit in a contact column."""
    rules = params["rules"]
    size, space = rules["licon.size"], rules["licon.space"]
    room = top - bottom - 2 * rules["licon.diff_enclosure_end"]
    count = max(1, (room + space) // (size + space))
    height = count * size + (count - 1) * space
    first = bottom + (top - bottom - height) // 2 + size // 2
    floor += size // 2
    if first < floor:
        first = floor
        if first + (count - 1) * (size + space) + size // 2 > top - rules["licon.diff_enclosure"]:
            raise ValueError(f"no room for {count} licons between {floor} and {top}")
    return [first + k * (size + space) for k in range(count)]


def shapes(kind, params):
    """Rects of one strip, with the net role of each: ('c', i), ('g', i) or None."""
    params = defaults(params)
    rules = params["rules"]
    columns = params["columns"]
    bottom, top = diff_span(kind, params)
    half_contact = rules["licon.size"] // 2
    half_gate = params["l"] // 2
    elements = []

    # diffusion
    first, last = column_x(params, 0), column_x(params, len(columns) - 1)
    edge = half_contact + rules["licon.diff_enclosure_end"]
    elements.append((("diff", "drawing"), (first - edge, bottom, last + edge, top), None))

    for index, column in enumerate(columns):
        x = column_x(params, index)
        if column == "g":
            endcap = rules["poly.endcap"]
            elements.append((("poly", "drawing"),
                             (x - half_gate, bottom - endcap, x + half_gate, top + endcap),
                             ("g", index)))
        elif column == "c":
            centres = contact_rows(params, bottom, top, LICON_FLOOR if kind == "n" else 0)
            for y in centres:
                elements.append((("licon1", "drawing"),
                                 (x - half_contact, y - half_contact,
                                  x + half_contact, y + half_contact), None))
            low = centres[0] - half_contact - rules["li1.licon_enclosure_end"]
            high = centres[-1] + half_contact + rules["li1.licon_enclosure_end"]
            elements.append((("li1", "drawing"), (x - half_contact, low, x + half_contact, high),
                             ("c", index)))
    return elements


def devices(kind, params):
    """Gates of the strip as (index, W, L) for the schematic comparison."""
    params = defaults(params)
    return [(index, params["w"], params["l"])
            for index, column in enumerate(params["columns"]) if column == "g"]


def check_strip(kind, params):
    """Rule numbers of a strip that DRC would otherwise find late. Returns a list of faults."""
    params = defaults(params)
    rules = params["rules"]
    faults = []
    diff = [box for layer, box, _ in shapes(kind, params) if layer[0] == "diff"][0]
    columns = params["columns"]
    for index, column in enumerate(columns):
        x = column_x(params, index)
        if column == "g":
            gate = [box for layer, box, role in shapes(kind, params) if role == ("g", index)][0]
            if diff[1] - gate[1] < RULES["poly.endcap"] or gate[3] - diff[3] < RULES["poly.endcap"]:
                faults.append(f"gate {index}: poly endcap under {RULES['poly.endcap']} nm")
            for other, neighbour in enumerate(columns):
                if neighbour != "c":
                    continue
                gap = abs(column_x(params, other) - x) - params["l"] / 2 - RULES["licon.size"] / 2
                if gap < RULES["licon.gate_space"]:
                    faults.append(f"gate {index}: contact {other} {gap:.0f} nm from the gate")
    licons = [box for layer, box, _ in shapes(kind, params) if layer[0] == "licon1"]
    for box in licons:
        sides = (box[0] - diff[0], box[1] - diff[1], diff[2] - box[2], diff[3] - box[3])
        if min(sides) < RULES["licon.diff_enclosure"]:
            faults.append(f"licon at {box[:2]}: diff enclosure {min(sides)} nm")
        if max(min(sides[0], sides[2]), min(sides[1], sides[3])) < RULES["licon.diff_enclosure_end"]:
            faults.append(f"licon at {box[:2]}: no side pair with {RULES['licon.diff_enclosure_end']} nm")
    if diff[2] - diff[0] < RULES["diff.width"] or diff[3] - diff[1] < RULES["diff.width"]:
        faults.append("diffusion narrower than the rule")
    return faults


def implant_faults(kind, diff, implant, nwell=None):
    """Implant and n-well enclosure of a diffusion box; each is (x0, y0, x1, y1)."""
    faults = []
    margin = min(diff[0] - implant[0], diff[1] - implant[1], implant[2] - diff[2], implant[3] - diff[3])
    if margin < RULES["sdm.diff_enclosure"]:
        faults.append(f"implant encloses diff by {margin} nm")
    if kind == "p":
        if nwell is None:
            faults.append("pdiff outside the n-well")
        else:
            margin = min(diff[0] - nwell[0], diff[1] - nwell[1], nwell[2] - diff[2], nwell[3] - diff[3])
            if margin < RULES["nwell.pdiff_enclosure"]:
                faults.append(f"n-well encloses pdiff by {margin} nm")
    elif nwell is not None:
        gap = max(nwell[0] - diff[2], diff[0] - nwell[2], nwell[1] - diff[3], diff[1] - nwell[3])
        if gap < RULES["nwell.ndiff_space"]:
            faults.append(f"ndiff {gap} nm from the n-well")
    return faults


def _bbox(kind, params):
    params = defaults(params)
    boxes = np.array([box for _, box, _ in shapes(kind, params)])
    return np.array([[boxes[:, 0].min(), boxes[:, 1].min()], [boxes[:, 2].max(), boxes[:, 3].max()]])


def template(name, kind):
    def pins(params):
        found = {}
        for layer, box, role in shapes(kind, defaults(params)):
            if role is not None:
                found[f"{role[0]}{role[1]}"] = Pin(xy=[[box[0], box[1]], [box[2], box[3]]],
                                                   layer=list(layer), netname=f"{role[0]}{role[1]}")
        return found

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        params = defaults(params)
        elements = {}
        for number, (layer, box, role) in enumerate(shapes(kind, params)):
            elements[f"r{number}"] = Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=list(layer),
                                          netname=None if role is None else f"{role[0]}{role[1]}")
        box = _bbox(kind, params)
        return VirtualInstance(name=name, libname="prism_rails", cellname=f"{name}_{kind}mos",
                               xy=np.array([0, 0]), native_elements=elements,
                               shape=np.array([1, 1]) if shape is None else np.asarray(shape),
                               pitch=pitch, unit_size=box[1] - box[0], pins=pins(params),
                               transform=transform, params=params)

    return UserDefinedTemplate(name=name, bbox_func=lambda params: _bbox(kind, params),
                               pins_func=pins, generate_func=generate)


def stack_height(columns):
    return columns.count("g")


def width_in_sites(params):
    params = defaults(params)
    return math.ceil(column_x(params, len(params["columns"]) - 1) / 460)
