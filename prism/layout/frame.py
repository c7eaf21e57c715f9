"""The double-height frame and the drawing helpers that every cell generator uses.

A cell is two hd rows: the bottom half is drawn in the row frame as it stands, the top half
is the same frame flipped about the middle VPWR rail (y -> 5440 - y). Devices come from the
MOS templates of prism.tech and are placed on the placement grid; wires are li1 rectangles.
"""

import math

import numpy as np

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from prism import cells, tech
from prism.tech import mos
from prism.tech.rules import RULES

HEIGHT = tech.CELL_HEIGHT
RAIL_LI1 = 170
RAIL_MET1 = 480
NWELL = (1305, 4135)
NWELL_SIDE = 190
NSDM = (-190, 1015)
PSDM = (1355, HEIGHT - 1355)
CONTACT_ZONE = 1270  # centre of the row of poly contacts between the strips
NPC_BAND = (1085, 1455)
NPC_INSET = RULES["npc.space"]
LI1_HALF = RULES["li1.width"] // 2
# half height of a poly pad: licon and its end enclosure
PAD_REACH = RULES["licon.size"] // 2 + RULES["licon.poly_enclosure_end"]
# half width of a poly pad
PAD_SIDE = RULES["licon.size"] // 2 + RULES["licon.poly_enclosure"]
# half height of the li1 on a poly contact
PAD_LI = RULES["licon.size"] // 2 + RULES["li1.licon_enclosure_end"]
# the library's pull-up
PULLUP = {"w": cells.PULLUP.w, "l": cells.PULLUP.l, "columns": "cg" + "-g" * (cells.PULLUP_SERIES - 1) + "c"}
# high-threshold implant over every pfet, on the kit's band of an R0 row and its mirror
HVTP = (1250, HEIGHT - 1250)
# Network strips and the low-threshold implant over them. The band stays half of lvtn.2's spacing
# inside each VGND edge, because bands that reached the edge would touch at a corner wherever two
# double cells sit diagonally in neighbouring rows, and no band that meets the edge can merge with
# a neighbour's at every offset. The strips sit their gate enclosure above the band's edge, and
# their width is the sizing rule's, which keeps them inside the n implant that they share with
# the kit's cells.
LVTN_EDGE = RULES["lvtn.space"] // 2
NETWORK = {"w": cells.STACK[1].w, "l": cells.STACK[1].l, "bottom": LVTN_EDGE + RULES["lvtn.gate_enclosure"]}
LVTN = (LVTN_EDGE, NETWORK["bottom"] + NETWORK["w"] + RULES["lvtn.gate_enclosure"])
# poly contacts beside a pfet strip, on the row of its source and drain contacts
CROSS_Y = mos.contact_rows(mos.defaults(PULLUP), *mos.diff_span("p", PULLUP))[0]

# horizontal poly between the two pfet strips, centred on the VPWR rail
GAP_JOG = (tech.ROW_HEIGHT - RULES["poly.width"] // 2, tech.ROW_HEIGHT + RULES["poly.width"] // 2)

# output dogleg between the poly contacts and the pfet strip, just above the track at y = 1.53 um
PIN_TRACK_Y = tech.li1_track_y(4)
JOG = (PIN_TRACK_Y + LI1_HALF, PIN_TRACK_Y + LI1_HALF + RULES["li1.width"])
# met1 strap between two gate lines, just clear of the pins on the row of poly contacts
STRAP_Y = CONTACT_ZONE + PAD_LI + RULES["mcon.size"] // 2 + RULES["met1.mcon_enclosure"]

RAILS = {"VGND": (0, HEIGHT), "VPWR": (tech.ROW_HEIGHT,)}


def mirror(box, half):
    x0, y0, x1, y1 = box
    if half == 0:
        return x0, y0, x1, y1
    return x0, HEIGHT - y1, x1, HEIGHT - y0


class CellLayout:
    def __init__(self, name, sites, lvtn=True, hvtp=True, rail_gaps=()):
        """`lvtn` False leaves out the low-threshold implant, for a cell whose nfets are all standard, and
        `hvtp` False the high-threshold one, for a cell whose pfets are all standard.

        `rail_gaps` are (x0, x1) stretches where the li1 under the VPWR rail is left out, so that li1
        can cross under the met1 rail there; a rail mcon is drawn only where li1 is left under it.
        """
        self.name = name
        self.sites = sites
        self.lvtn = lvtn
        self.hvtp = hvtp
        self.rail_gaps = sorted(rail_gaps)
        self.width = sites * tech.SITE_WIDTH
        self.design = Design(name=name, libname="prism_rails")
        self.grids = tech.load_grids()
        self.templates = tech.load_templates()
        self.devices = []
        self.count = 0
        self._frame()

    # drawing primitives
    def rect(self, layer, box, half=0, net=None):
        x0, y0, x1, y1 = mirror(box, half)
        self.count += 1
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=list(layer), name=f"r{self.count}",
                                netname=net))

    def pin(self, net, layer, box, half=0):
        x0, y0, x1, y1 = mirror(box, half)
        self.count += 1
        self.design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], name=f"{net}_{self.count}",
                               netname=net))
        self.design.append(Text(xy=[(x0 + x1) // 2, (y0 + y1) // 2], layer=[layer, "label"], text=net,
                                name=f"t{self.count}"))

    def label(self, net, layer, xy):
        self.count += 1
        self.design.append(Text(xy=list(xy), layer=[layer, "label"], text=net, name=f"t{self.count}"))

    # frame
    def _frame(self):
        width = self.width
        self.rect(("prBoundary", "boundary"), (0, 0, width, HEIGHT))
        self.rect(("areaid.standardc", "drawing"), (0, 0, width, HEIGHT))
        self.rect(("nwell", "drawing"), (-NWELL_SIDE, NWELL[0], width + NWELL_SIDE, NWELL[1]))
        self.rect(("psdm", "drawing"), (0, PSDM[0], width, PSDM[1]))
        if self.hvtp and cells.PULLUP.model == cells.PFET_HVT:
            self.rect(("hvtp", "drawing"), (0, HVTP[0], width, HVTP[1]))
        if self.lvtn and cells.STACK[1].model == cells.NFET_LVT:
            for half in (0, 1):
                self.rect(("lvtn", "drawing"), (0, LVTN[0], width, LVTN[1]), half)
        for half in (0, 1):
            self.rect(("nsdm", "drawing"), (0, NSDM[0], width, NSDM[1]), half)
            # held back from the sides so that it clears a neighbour's band
            self.rect(("npc", "drawing"), (NPC_INSET, NPC_BAND[0], width - NPC_INSET, NPC_BAND[1]), half)
        for net, heights in RAILS.items():
            for y in heights:
                pieces = self._rail_pieces() if net == "VPWR" else [(0, width)]
                for x0, x1 in pieces:
                    self.rect(("li1", "drawing"), (x0, y - RAIL_LI1 // 2, x1, y + RAIL_LI1 // 2), net=net)
                self.rect(("met1", "drawing"), (0, y - RAIL_MET1 // 2, width, y + RAIL_MET1 // 2), net=net)
                self.pin(net, "met1", (0, y - RAIL_MET1 // 2, width, y + RAIL_MET1 // 2))
                half = RULES["mcon.size"] // 2
                for site in range(self.sites):
                    x = tech.li1_track_x(site)
                    if any(x0 <= x - half and x + half <= x1 for x0, x1 in pieces):
                        self.rect(("mcon", "drawing"), (x - half, y - half, x + half, y + half))

        # body pins on the well and the substrate
        self.pin("VPB", "nwell", (0, NWELL[0], width, NWELL[1]))
        self.pin("VNB", "pwell", (0, -RAIL_LI1 // 2, width, RAIL_LI1 // 2))

    def _rail_pieces(self):
        """Stretches of the VPWR rail's li1 between the gaps; a piece under li1's minimum area is left out."""
        shortest = -(-RULES["li1.area"] // RAIL_LI1)
        pieces, start = [], 0
        for x0, x1 in self.rail_gaps + [(self.width, self.width)]:
            if x0 - start >= shortest or start == 0 or x0 == self.width:
                if x0 > start:
                    pieces.append((start, x0))
            start = max(start, x1)
        return pieces

    # devices
    def device(self, kind, half, column, params, nets):
        """Place a strip whose first column is `column` half-pitches from the left edge.

        `nets` maps the strip's column index to the net of that contact or gate.
        """
        params = (NETWORK if kind == "n" and self.lvtn else {}) | dict(params)
        params["start"] = column % 2
        template = self.templates["nmos" if kind == "n" else "pmos"]
        self.count += 1
        instance = template.generate(name=f"d{self.count}", transform="R0" if half == 0 else "MX",
                                     params=params)
        grid = self.grids["placement"]
        self.design.place(inst=instance, grid=grid, mn=[column // 2, 0 if half == 0 else 2])
        for index, width, length in mos.devices(kind, params):
            self.devices.append((kind, nets.get(index), width, length))
        return Strip(self, kind, half, column, mos.defaults(params), nets)

    def poly_contact(self, x, y, half, npc=False):
        """A licon on poly at (x, y) with its poly pad and li1 pad; returns the li1 pad.

        Off the npc bands, `npc` draws the licon's own npc.
        """
        half_contact = RULES["licon.size"] // 2
        self.rect(("poly", "drawing"), (x - PAD_SIDE, y - PAD_REACH, x + PAD_SIDE, y + PAD_REACH), half)
        self.rect(("licon1", "drawing"), (x - half_contact, y - half_contact, x + half_contact,
                                          y + half_contact), half)
        li = (x - half_contact, y - PAD_LI, x + half_contact, y + PAD_LI)
        self.rect(("li1", "drawing"), li, half)
        if npc:
            margin = half_contact + RULES["npc.licon_enclosure"]
            self.npc((x - margin, y - margin, x + margin, y + margin), half)
        return li

    def npc(self, box, half):
        self.rect(("npc", "drawing"), box, half)

    def li(self, box, half, net=None):
        self.rect(("li1", "drawing"), box, half, net)

    def poly(self, box, half):
        self.rect(("poly", "drawing"), box, half)

    def signal_pin(self, net, box, half):
        self.pin(net, "li1", box, half)
        self.rect(("li1", "drawing"), box, half, net)


class Strip:
    """A placed device strip: where its gates and contacts are, in the cell's half frame."""

    def __init__(self, layout, kind, half, column, params, nets):
        self.layout = layout
        self.kind = kind
        self.half = half
        self.column = column
        self.params = params
        self.nets = nets
        self.bottom, self.top = mos.diff_span(kind, params)

    def x(self, index):
        return mos.PITCH * (self.column + index)

    def diff(self):
        return self._box(None, "diffusion", ("diff", "drawing"))

    def contact_li(self, index):
        return self._box(("c", index), "contact")

    def gate(self, index):
        return self._box(("g", index), "gate")

    def _box(self, role, what, layer=None):
        offset = mos.PITCH * (self.column - self.params["start"])
        for found_layer, box, found in mos.shapes(self.kind, self.params):
            if found == role and layer in (None, found_layer):
                return (box[0] + offset, box[1], box[2] + offset, box[3])
        if role is None:
            raise KeyError(f"the strip has no {what}")
        raise KeyError(f"column {role[1]} of the strip is not a {what}")


def boxes_by_layer(design):
    """Flatten a design into {(name, purpose): [(x0, y0, x1, y1), ...]} and its labels."""
    shapes = {}
    labels = []
    for rect in design.rects.values():
        shapes.setdefault(tuple(rect.layer), []).append(_box(rect.xy))
    for pin in design.pins.values():
        shapes.setdefault(tuple(pin.layer), []).append(_box(pin.xy))
    for vinst in design.virtual_instances.values():
        for element in vinst.native_elements.values():
            if isinstance(element, Rect):
                low, high = vinst.get_element_position(element)
                shapes.setdefault(tuple(element.layer), []).append(_box(np.array([low, high])))
    for text in design.texts.values():
        labels.append((tuple(text.layer), text.text, tuple(int(v) for v in np.asarray(text.xy).ravel()[:2])))
    return shapes, labels


def _box(xy):
    xy = np.asarray(xy, dtype=float)
    x0, x1 = sorted((xy[0][0], xy[1][0]))
    y0, y1 = sorted((xy[0][1], xy[1][1]))
    return (int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1)))


def gate_pad(layout, strip, index, column, half, y=CONTACT_ZONE, npc=False):
    """Contact gate `index` of `strip` at `column` (half-pitches) on the row of poly contacts.

    The pad may sit beside its gate; a poly bar joins them. Off the npc band, `npc` draws the
    contact's own npc. Returns the li1 pad.
    """
    gate = strip.gate(index)
    x = mos.PITCH * column
    li = layout.poly_contact(x, y, half, npc)
    # the bar is as tall as the pad, so a pad beside its gate leaves no notch
    layout.poly((min(gate[0], x - PAD_SIDE), y - PAD_REACH, max(gate[2], x + PAD_SIDE), y + PAD_REACH), half)
    # gate poly reaches the row of contacts
    if strip.kind == "n":
        layout.poly((gate[0], gate[3], gate[2], y + PAD_REACH), half)
    else:
        layout.poly((gate[0], y - PAD_REACH, gate[2], gate[1]), half)
    return li


def cross_gate(cell, strip, index, x):
    """Carry gate `index` of a pfet strip across the VPWR rail and contact it at x in the other half.

    The line jogs to x between the two pfet strips, so the other half's strip may sit under
    the gate. Returns the li1 pad of the contact.
    """
    gate = strip.gate(index)
    other = 1 - strip.half
    low, high = GAP_JOG
    cell.poly((gate[0], gate[3], gate[2], high), strip.half)
    cell.poly((min(gate[0], x - PAD_SIDE), low, max(gate[2], x + PAD_SIDE), high), strip.half)
    # as wide as the pad down to it, so the end of the gate leaves no notch beside the pad
    cell.poly((x - PAD_SIDE, CROSS_Y, x + PAD_SIDE, high), other)
    return cell.poly_contact(x, CROSS_Y, other, npc=True)


def strap(cell, first, second, half):
    """Join two li1 pads on one row with met1."""
    size = RULES["mcon.size"] // 2
    y = (first[1] + first[3]) // 2
    ends = []
    for pad in (first, second):
        x = (pad[0] + pad[2]) // 2
        cell.rect(("mcon", "drawing"), (x - size, y - size, x + size, y + size), half)
        ends.append(x)
    side, end = RULES["met1.mcon_enclosure"], RULES["met1.mcon_enclosure_end"]
    cell.rect(("met1", "drawing"), (min(ends) - size - end, y - size - side, max(ends) + size + end, y + size + side),
              half)


def beside(strip, side):
    """x of a poly contact beside the diffusion of `strip`, on `side` (-1 left, 1 right).

    The poly pad, not only its licon, keeps the licon-to-diffusion space.
    """
    diff = strip.diff()
    reach = RULES["licon.poly_diff_space"] + PAD_SIDE
    return diff[0] - reach if side < 0 else diff[2] + reach


def reach_track(box, side):
    """Widen an li1 box to the nearest li1 track on `side` (-1 left, 1 right) of its centre."""
    position = ((box[0] + box[2]) / 2 - tech.TRACK_X0) / tech.TRACK_X
    x = tech.li1_track_x(math.floor(position) if side < 0 else math.ceil(position))
    return (min(box[0], x - LI1_HALF), box[1], max(box[2], x + LI1_HALF), box[3])


def track_piece(route):
    """The piece of a horizontal li1 route over the li1 track nearest its middle."""
    position = ((route[0] + route[2]) / 2 - tech.TRACK_X0) / tech.TRACK_X
    x = tech.li1_track_x(round(position))
    return (x - LI1_HALF, route[1], x + LI1_HALF, route[3])
