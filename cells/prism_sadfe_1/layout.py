"""Layout of prism_sadfe_1, and of prism_sa_1, which is the same cell without M1 and M2."""

import itertools

from prism import tech
from prism.layout.frame import HEIGHT, NPC_BAND, PAD_REACH, PAD_SIDE, CellLayout
from prism.tech import mos
from prism.tech.rules import RULES

# Fingers and finger width (nm) of every device of the schematic. prism_sa_1 takes the same table
# and leaves out XM1 and XM2.
SIZES = {
    # clock inverter and tail
    "XPC": (2, 890),
    "XNC": (1, 650),
    "XPT": (12, 890),
    # input pair
    "XPD": (12, 890),
    "XPDN": (12, 890),
    # feedback pairs and their switches
    "XPFRD": (2, 890),
    "XPFRN": (2, 890),
    "XPFSD": (2, 890),
    "XPFSN": (2, 890),
    "XM1": (2, 890),
    "XM2": (2, 890),
    # regenerative latch and resets
    "XPS": (2, 890),
    "XPR": (2, 890),
    "XNS": (1, 650),
    "XNR": (1, 650),
    "XRS": (1, 420),
    "XRR": (1, 420),
    "XRAS": (1, 420),
    "XRAR": (1, 420),
    # SR latch
    "XPQ1": (1, 890),
    "XPQ2": (1, 890),
    "XNQ1": (1, 420),
    "XNQ2": (1, 420),
    "XPQN1": (1, 890),
    "XPQN2": (1, 890),
    "XNQN1": (1, 420),
    "XNQN2": (1, 420),
}

# The cell is drawn as its left half, the r side, and that half again turned by 180 degrees about
# the middle of the core with every net and device exchanged for its partner, so that the two arms,
# outputs and inputs see the same wiring. Only the clock inverter is drawn once.
PARTNER = {"arm_r": "arm_s", "r": "s", "D": "D_N", "Q": "Q_N", "fr": "fs", "pq": "pqn",
           "XPD": "XPDN", "XPFRD": "XPFSN", "XPFRN": "XPFSD", "XM2": "XM1", "XPR": "XPS", "XNR": "XNS",
           "XRR": "XRS", "XRAR": "XRAS", "XPQ1": "XPQN1", "XPQ2": "XPQN2", "XNQ1": "XNQN1", "XNQ2": "XNQN2"}
PARTNER |= {value: key for key, value in PARTNER.items()}

BOTTOM, TOP = 0, 1
PITCH = mos.PITCH
LI = RULES["li1.width"] // 2
MCON = RULES["mcon.size"] // 2
LINE = RULES["poly.width"] // 2
# a break between two diffusions, in columns between their end contacts
BREAK = 3
# the outermost contact keeps its diffusion clear of a neighbour's
MARGIN = 2


def partner(name):
    return PARTNER.get(name, name)


def on_track(column):
    """Whether a column, counted from the middle of the core, lies on an li1 track. The middle is a site
    edge, because the cell has an even number of sites, so the tracks are the odd columns."""
    return column % 2 == 1


class Row:
    """One pfet row of the left half: columns counted from the middle of the core outwards.

    A column holds ("c", net), ("g", net, device) or ("-",) for plain diffusion; `runs` are the
    diffusions as (first, last) columns.
    """

    def __init__(self):
        self.items = {}
        self.runs = []
        self.end = None

    def start(self, column, net):
        self.items[column] = ("c", net)
        self.runs.append([column, column])
        self.end = column

    def add(self, net, device, to):
        self.items[self.end + 1] = ("g", net, device)
        self.items[self.end + 2] = ("c", to)
        self.end += 2
        self.runs[-1][1] = self.end

    def fill(self, until):
        while self.end < until:
            self.items[self.end + 1] = ("-",)
            self.items[self.end + 2] = self.items[self.end]
            self.end += 2
            self.runs[-1][1] = self.end

    @classmethod
    def of(cls, items):
        row = cls()
        row.items = dict(items)
        return row

    def net(self):
        return self.items[self.end][1]

    def contacts(self, net):
        return [column for column, item in sorted(self.items.items()) if item == ("c", net)]

    def gates(self, net):
        return [column for column, item in sorted(self.items.items()) if item[0] == "g" and item[1] == net]


def other(net, pair):
    return pair[1] if net == pair[0] else pair[0]


def aligned_start(rows, net, least=0, lead=None, wall=None):
    """First column from `least` where every row can go on with `net`, by plain diffusion or after a break.

    `lead` gives a row's columns that must come before that column on a diffusion of their own; no
    diffusion is stretched across the column `wall`.
    """
    lead = lead or {}
    column = max([row.end for row in rows] + [least])

    def fits(row):
        if lead.get(row):
            return column - lead[row] >= max(row.end + BREAK, least)
        return column >= row.end + BREAK or stretches(row, net, column, wall)

    while not all(fits(row) for row in rows):
        column += 1
    return column


def stretches(row, net, column, wall):
    """Whether `row` can reach `column` by plain diffusion, ending on `net`."""
    crossed = wall is not None and row.end < wall < column
    return row.net() == net and column >= row.end and (column - row.end) % 2 == 0 and not crossed


def chain(node, blocks):
    """How far `blocks` of (ends, count) chain from `node`: the number chained and the node reached."""
    done = 0
    for (first, second), count in blocks:
        if node not in (first, second):
            break
        if count % 2:
            node = second if node == first else first
        done += 1
    return done, node


def best_order(node, blocks, goal):
    """The order of `blocks` that chains most of them from `node`, ending on `goal` where it can."""
    orders = list(itertools.permutations(blocks)) or [()]
    return max(orders, key=lambda order: (chain(node, [(block[0], block[1]) for block in order])[0],
                                          chain(node, [(block[0], block[1]) for block in order])[1] == goal))


def plans(sizes, feedback):
    """The rows for every order of the core, narrowest first."""
    fingers = {name: count for name, (count, width) in sizes.items()}
    found = []
    for rank, order in enumerate(core_orders(fingers["XPD"] // 2, min(fingers["XPFRD"], fingers["XPFRN"]),
                                             fingers["XM2"] // 2 if feedback else 0, "fr" if feedback else "tail")):
        rows = plan(sizes, feedback, order)
        found.append((max(rows[0].end, rows[1].end), rank, rows))
    return [rows for end, rank, rows in sorted(found, key=lambda item: item[:2])]


def core_orders(pairs, split, switch_pairs, source):
    """Orders of the input pair, feedback pairs and switches after the tail, best first: all chained, ending
    on the arm, in few blocks, with the input pair next to the tail. The input pair may be split in two."""
    def pair(count):
        return (("tail", "arm_r"), count, ("D", "D"), ("XPD", "XPD"))

    others = [block for block in [(("arm_r", source), split, ("D", "D_N"), ("XPFRD", "XPFRN")),
                                  (("fr", "tail"), switch_pairs, ("Q_N", "Q_N"), ("XM2", "XM2"))] if block[1]]
    orders = {}
    for first in range(pairs + 1):
        parts = [pair(count) for count in (first, pairs - first) if count]
        for order in itertools.permutations(parts + others):
            done, reached = chain("tail", [(block[0], block[1]) for block in order])
            orders[order] = (done == len(order), reached == "arm_r", -len(order), order[0][3][0] == "XPD")
    return sorted(orders, key=orders.get, reverse=True)


def plan(sizes, feedback, order):
    """Both pfet rows of the left half, counted outwards from the middle of the core, with the core in
    `order`, and the column of the li1 slot that carries Q_N through both rows when no switch line does."""
    fingers = {name: count for name, (count, width) in sizes.items()}
    if fingers["XPT"] % 2:
        raise ValueError("the tail is split between the halves, so it needs an even finger count")
    source = "fr" if feedback else "tail"
    bottom, top = Row(), Row()
    rows = (bottom, top)

    # Stacked devices: a gate line through both rows is a finger in each. A device with an odd count
    # keeps its last finger for the bottom row alone; the tail's goes beside the clock inverter.
    tail_pairs, tail_single = divmod(fingers["XPT"] // 2, 2)
    pair_pairs, pair_single = divmod(fingers["XPD"], 2)
    split = min(fingers["XPFRD"], fingers["XPFRN"])
    switch_pairs, switch_single = divmod(fingers["XM2"], 2) if feedback else (0, 0)
    cross_pairs, cross_single = divmod(fingers["XPR"], 2)
    if tail_pairs < 2 or not pair_pairs or not split or not cross_pairs:
        raise ValueError("the core needs at least eight tail fingers, two input-pair fingers, a feedback finger "
                         "on each input and two cross-coupled fingers")

    # the tail in the middle, ending on tail on both sides
    first = "tail" if tail_pairs % 2 == 0 else "VPWR"
    for row in rows:
        row.start(0, first)
    for _ in range(tail_pairs):
        for row in rows:
            row.add("clk_n", "XPT", other(row.net(), ("tail", "VPWR")))

    # input pair, feedback pairs and switches
    for (ends, count, nets, devices) in order:
        if bottom.net() not in ends:
            column = aligned_start(rows, None)
            for row in rows:
                row.start(column, ends[0] if count % 2 == 0 or ends[1] != "arm_r" else ends[1])
        for _ in range(count):
            for row, net, device in zip(rows, nets, devices):
                row.add(net, device, other(row.net(), ends))

    # Without a stacked switch no gate line crosses the rail for the latch, so both rows break and Q_N
    # crosses on li1 in the gap.
    slot = None
    if not switch_pairs:
        slot = max(row.end for row in rows) + 2

    # single fingers, chained where their nets allow, on a diffusion of their own where not
    singles = {bottom: [(("tail", "arm_r"), 1, "D", "XPD")] * pair_single
               + [(("fr", "tail"), 1, "Q_N", "XM2")] * switch_single
               + [(("arm_r", source), 1, "D", "XPFRD")] * (fingers["XPFRD"] - split),
               top: [(("arm_r", source), 1, "D_N", "XPFRN")] * (fingers["XPFRN"] - split)}
    for row, left in singles.items():
        if not left:
            continue
        order = best_order(row.net() if slot is None else "arm_r", left, "arm_r")
        done, reached = chain(row.net(), [(ends, count) for ends, count, net, device in order])
        if slot is not None or done < len(order):
            for start in (order[0][0][0], order[0][0][1]):
                order = best_order(start, left, "arm_r")
                if chain(start, [(ends, count) for ends, count, net, device in order])[0] == len(order):
                    break
            else:
                raise ValueError(f"the single fingers {left} do not chain; change the finger counts")
            row.start(row.end + BREAK if slot is None else slot + 2, start)
        for ends, count, net, device in order:
            row.add(net, device, other(row.net(), ends))

    # cross-coupled pair last, so that both rows end on r; an odd finger leads the bottom row's part
    column = aligned_start(rows, "arm_r", 0 if slot is None else slot + 2, {bottom: 2 * cross_single}, slot)
    for row in rows:
        lead = 2 * cross_single if row is bottom else 0
        if not lead and stretches(row, "arm_r", column, slot):
            row.fill(column)
        else:
            row.start(column - lead, "r" if lead else "arm_r")
            if lead:
                row.add("s", "XPR", "arm_r")
    for _ in range(cross_pairs):
        for row in rows:
            row.add("s", "XPR", other(row.net(), ("arm_r", "r")))
    return bottom, top, slot


# heights in a half's own frame (the top half is the bottom one mirrored about the VPWR rail)
THROUGH_POLY = (mos.PMOS_TOP + RULES["poly.endcap"], HEIGHT - mos.PMOS_TOP - RULES["poly.endcap"])
ZONE = 1270  # row of poly contacts between the nfet and pfet rows, on the npc band
PAD_LI = RULES["licon.size"] // 2 + RULES["li1.licon_enclosure_end"]
# a poly contact below the band, clear of the pfet lines beside it, with npc of its own down from the band
LOW_ZONE = mos.PMOS_TOP - 890 - RULES["poly.endcap"] - RULES["poly.space"] - PAD_REACH
BAR = (ZONE - PAD_REACH, ZONE + PAD_REACH)  # poly bars that join gate lines, as tall as a poly contact
# poly under the row of contacts, poly.space below it
UNDERPASS = (BAR[0] - RULES["poly.space"] - RULES["poly.width"], BAR[0] - RULES["poly.space"])
# met1 tracks: over the pfet row (A, B), on the poly contacts (C), between (D), on the nfet row (E)
LEVELS = {"A": 2210, "B": 1870, "C": ZONE, "D": 850, "E": 510}
TRUNKS = tuple(LEVELS)
LEVELS["L"] = LOW_ZONE  # landings on poly contacts below the band only
LANDING = {"g": "C", "l": "L", "n": "E"}
# li1 lane of the clock inverter's output, between the nfet row and the poly contacts
LANE = (600, 600 + RULES["li1.width"])


class Pen:
    """Draws the left half as it stands (side 0) or turned about the middle of the core (side 1)."""

    def __init__(self, cell, centre, side):
        self.cell = cell
        self.centre = centre
        self.side = side

    def x(self, column):
        return self.centre - PITCH * column

    def net(self, name):
        return partner(name) if self.side else name

    def place(self, box, half):
        x0, y0, x1, y1 = box
        if self.side:
            x0, x1 = 2 * self.centre - x1, 2 * self.centre - x0
            half = 1 - half
        return (min(x0, x1), y0, max(x0, x1), y1), half

    def rect(self, layer, box, half):
        box, half = self.place(box, half)
        self.cell.rect((layer, "drawing"), box, half)

    def li(self, box, half):
        self.rect("li1", box, half)

    def poly(self, box, half):
        self.rect("poly", box, half)

    def via(self, x, y, half):
        self.rect("mcon", (x - MCON, y - MCON, x + MCON, y + MCON), half)

    def pin(self, net, box, half):
        box, half = self.place(box, half)
        self.cell.signal_pin(self.net(net), box, half)

    def strip(self, kind, half, row, first, last, width):
        """Place the diffusion of `row` from column `first` to `last` (counted outwards)."""
        order = range(last, first - 1, -1) if self.side == 0 else range(first, last + 1)
        columns = "".join(row[column][0] for column in order)
        nets = {index: self.net(row[column][1]) for index, column in enumerate(order) if len(row[column]) > 1}
        start = self.centre // PITCH + (first if self.side else -last)
        self.cell.device(kind, half if self.side == 0 else 1 - half, start,
                         {"w": width, "columns": columns}, nets)

    def poly_contact(self, x, half, y=ZONE):
        self.poly((x - PAD_SIDE, y - PAD_REACH, x + PAD_SIDE, y + PAD_REACH), half)
        self.rect("licon1", (x - MCON, y - MCON, x + MCON, y + MCON), half)
        self.li((x - LI, y - PAD_LI, x + LI, y + PAD_LI), half)
        return (x - LI, y - PAD_LI, x + LI, y + PAD_LI)


def contact_span(kind, width):
    for layer, box, role in mos.shapes(kind, {"w": width, "columns": "cgc"}):
        if layer == ("li1", "drawing"):
            return box[1], box[3]
    raise ValueError(f"no contact in a {kind} strip of width {width}")


def gate_span(kind, width):
    if kind == "n":
        return mos.NMOS_BOTTOM - RULES["poly.endcap"], mos.NMOS_BOTTOM + width + RULES["poly.endcap"]
    return mos.PMOS_TOP - width - RULES["poly.endcap"], mos.PMOS_TOP + RULES["poly.endcap"]


# met1 tracks
class Router:
    """Puts each route's trunk on one met1 track, with risers to its landings, so that no two nets
    come closer than met1.space. A route is drawn once as it is given and once turned with its half."""

    SPACE = RULES["met1.space"]

    def __init__(self, centre):
        self.centre = centre
        self.routes = []
        # the rails
        rail = 240
        self.fixed = [("VGND", (-10 ** 6, -rail, 10 ** 6, rail)), ("VGND", (-10 ** 6, HEIGHT - rail, 10 ** 6, HEIGHT + rail)),
                      ("VPWR", (-10 ** 6, tech.ROW_HEIGHT - rail, 10 ** 6, tech.ROW_HEIGHT + rail))]

    def add(self, net, half, landings, levels=TRUNKS, turned=True):
        """`landings` are (x, kind): 'p' a pfet contact (lands on A or B), 'g' a poly contact, 'n' an nfet contact.

        `turned` False draws the route once, as it is given.
        """
        self.routes.append((net, half, landings, levels, turned))

    def shapes(self, route, level, turned):
        net, half, landings, levels, twice = route
        if turned:
            net, half = partner(net), 1 - half
            landings = [(2 * self.centre - x, kind) for x, kind in landings]
        boxes, vias = [], []
        xs = [x for x, kind in landings]
        end = MCON + RULES["met1.mcon_enclosure_end"]
        side = MCON + RULES["met1.mcon_enclosure"]
        thin = RULES["met1.width"] // 2
        trunk_y = LEVELS[level]
        boxes.append((min(xs) - end, trunk_y - thin, max(xs) + end, trunk_y + thin))
        for x, kind in landings:
            target = level if kind == "p" and level in ("A", "B") else LANDING.get(kind, "B")
            y = LEVELS[target]
            boxes.append((x - end, y - side, x + end, y + side))
            boxes.append((x - thin, min(y, trunk_y) - thin, x + thin, max(y, trunk_y) + thin))
            vias.append((x, y))
        if half:
            boxes = [(x0, HEIGHT - y1, x1, HEIGHT - y0) for x0, y0, x1, y1 in boxes]
            vias = [(x, HEIGHT - y) for x, y in vias]
        return net, boxes, vias

    def clash(self, net, boxes, placed):
        for other, box in placed:
            if other == net:
                continue
            for mine in boxes:
                dx = max(box[0] - mine[2], mine[0] - box[2], 0)
                dy = max(box[1] - mine[3], mine[1] - box[3], 0)
                if (dx * dx + dy * dy) ** 0.5 < self.SPACE:
                    return True
        return False

    def solve(self):
        """A track for every route; where none is found, routes of three landings or more are split into
        hops between neighbouring landings, each on a track of its own."""
        chosen = self.search(self.routes)
        if chosen is None:
            hops = []
            for net, half, landings, levels, turned in self.routes:
                ordered = sorted(landings)
                if len(levels) > 1 and len(ordered) > 2:
                    hops += [(net, half, list(pair), levels, turned) for pair in zip(ordered, ordered[1:])]
                else:
                    hops.append((net, half, landings, levels, turned))
            self.routes = hops
            chosen = self.search(self.routes)
        if chosen is None:
            raise ValueError("the met1 routes found no tracks; the finger counts leave too little room")
        return chosen

    def search(self, routes):
        order = sorted(range(len(routes)), key=lambda index: (len(routes[index][3]), -self.span(routes[index])))
        chosen = {}

        def place(position, placed):
            if position == len(order):
                return True
            index = order[position]
            route = routes[index]
            for level in route[3]:
                drawn = [self.shapes(route, level, turned) for turned in ((False, True) if route[4] else (False,))]
                if any(self.clash(net, boxes, placed) for net, boxes, vias in drawn):
                    continue
                if len(drawn) == 2 and self.clash(drawn[1][0], drawn[1][1], [(drawn[0][0], box) for box in drawn[0][1]]):
                    continue
                chosen[index] = level
                added = [(net, box) for net, boxes, vias in drawn for box in boxes]
                if place(position + 1, placed + added):
                    return True
            return False

        return chosen if place(0, list(self.fixed)) else None

    def span(self, route):
        xs = [x for x, kind in route[2]]
        return max(xs) - min(xs)

    def draw(self, cell):
        for index, level in self.solve().items():
            for turned in ((False, True) if self.routes[index][4] else (False,)):
                net, boxes, vias = self.shapes(self.routes[index], level, turned)
                for box in boxes:
                    cell.rect(("met1", "drawing"), box, 0)
                for x, y in vias:
                    cell.rect(("mcon", "drawing"), (x - MCON, y - MCON, x + MCON, y + MCON), 0)


def groups(row, net):
    """Gate columns of `net` in `row`, in runs of neighbouring gates that one poly bar can join."""
    found = []
    for column in row.gates(net):
        if found and column - found[-1][-1] == 2 and row.items.get(column - 1, ("",))[0] in "c-":
            found[-1].append(column)
        else:
            found.append([column])
    return found


class Half:
    """The left half of the cell: its rows, its nfets, its latch, and everything that joins them."""

    def __init__(self, sizes, rows):
        self.sizes = sizes
        widths = {width for name, (count, width) in sizes.items() if name.startswith(("XP", "XM"))}
        if len(widths) != 1:
            raise ValueError(f"every pfet finger must have one width, not {sorted(widths)}")
        self.pfet = widths.pop()
        for name, size in sizes.items():
            if partner(name) in sizes and sizes[partner(name)] != size:
                raise ValueError(f"{name} and {partner(name)} must have the same size")
        for name in ("XRR", "XRAR", "XNR"):
            if sizes[name][0] != 1:
                raise ValueError(f"{name} is drawn with one finger under its gate line")
        self.bottom, self.top, self.slot = rows
        if not (self.bottom.net() == self.top.net() == "r" and self.bottom.end == self.top.end):
            raise ValueError("both rows must end on r; change the finger counts")
        self.end = self.bottom.end
        self.latch = self.end + BREAK + 1
        # an odd tail finger of the half leads the clock inverter's diffusion, sharing its VPWR contact
        self.tail_single = sizes["XPT"][0] // 2 % 2
        self.inverter = self.end + BREAK + 2 * self.tail_single
        # the clock pin sits on the inverter's outer contact, which must fall on an li1 track
        if not on_track(self.inverter):
            self.inverter += 1
        self.through = [column for column, item in self.bottom.items.items()
                        if item[0] == "c" and item[1] != "VPWR" and self.top.items.get(column) == item]
        self.lines = sorted(column for column, item in self.bottom.items.items()
                            if item[0] == "g" and self.top.items.get(column, ("",))[:2] == item[:2])
        self.tails = [column for column in self.lines if self.bottom.items[column][1] == "clk_n"]
        self.reset = max(self.tails)

    def extent(self):
        return max(max(self.latch_items()[0]), max(self.inverter_items()[0])) + MARGIN

    def latch_items(self):
        """The latch's pfets and nfets on the top row: the pull-up stack over the nfet pair."""
        if any(self.sizes[name][0] != 1 for name in ("XPQ1", "XPQ2", "XNQ1", "XNQ2")):
            raise ValueError("the SR latch is drawn with one finger per device; a second pull-up branch finds no "
                             "contacts and met1 tracks beside the latch")
        a = self.latch
        pfets = {a: ("c", "Q"), a + 1: ("g", "Q_N", "XPQ2"), a + 2: ("c", "pq"), a + 3: ("g", "r", "XPQ1"),
                 a + 4: ("c", "VPWR")}
        nfets = {a: ("c", "VGND"), a + 1: ("g", "Q_N", "XNQ2"), a + 2: ("c", "Q"), a + 3: ("g", "r", "XNQ1"),
                 a + 4: ("c", "VGND")}
        return pfets, nfets

    def width(self, name):
        return self.sizes[name][1]

    # drawing
    def draw(self, pen, router):
        x = pen.x
        rows = ((BOTTOM, self.bottom), (TOP, self.top))
        pfet_low, pfet_high = contact_span("p", self.pfet)
        line_low = gate_span("p", self.pfet)[0]
        a, e, g = self.latch, self.end, self.reset

        # pfet rows, and the latch on the top row
        for half, row in rows:
            for first, last in row.runs:
                pen.strip("p", half, row.items, first, last, self.pfet)
        latch, latch_nfets = self.latch_items()
        pen.strip("p", TOP, latch, a, max(latch), self.pfet)

        # nfets: both resets of the r side under the tail lines, the r side of the regenerative pair, the latch
        tails = self.tails[:2]
        if self.width("XRR") != self.width("XRAR") or self.width("XNQ1") != self.width("XNQ2"):
            raise ValueError("the resets, and the latch nfets, each share one diffusion, so they need one width")
        inner, outer = tails
        nfets = [
            (TOP, {inner - 1: ("c", "r"), inner: ("g", "clk_n", "XRR"), inner + 1: ("c", "VGND"),
                   outer: ("g", "clk_n", "XRAR"), outer + 1: ("c", "arm_r")}, "XRR"),
            (TOP, {e - 2: ("c", "VGND"), e - 1: ("g", "s", "XNR"), e: ("c", "r")}, "XNR"),
            (TOP, latch_nfets, "XNQ1"),
        ]
        for half, items, name in nfets:
            pen.strip("n", half, items, min(items), max(items), self.width(name))
        nfet_top = {name: contact_span("n", self.width(name)) for half, items, name in nfets}

        # supplies
        for half, items in ((BOTTOM, self.bottom.items), (TOP, self.top.items), (TOP, latch)):
            for column, item in items.items():
                if item == ("c", "VPWR"):
                    pen.li((x(column) - LI, pfet_high, x(column) + LI, tech.ROW_HEIGHT), half)
                    pen.cell.vpwr.append(pen.place((x(column), 0, x(column), 0), half)[0][0])
        for half, items, name in nfets:
            for column, item in items.items():
                if item == ("c", "VGND"):
                    pen.li((x(column) - LI, 0, x(column) + LI, nfet_top[name][0]), half)

        # through the rail: contacts of one net in both rows, and gate lines of one net
        for column in self.through:
            pen.li((x(column) - LI, pfet_high, x(column) + LI, HEIGHT - pfet_high), BOTTOM)
        for column in self.lines:
            pen.poly((x(column) - LINE, THROUGH_POLY[0], x(column) + LINE, THROUGH_POLY[1]), BOTTOM)

        # contacts joined over plain diffusion
        for half, row in rows:
            for column, item in row.items.items():
                if item == ("-",):
                    pen.li((x(column + 1) - LI, pfet_low, x(column - 1) + LI, pfet_high), half)

        def down(column, half, bottom=BAR[0]):
            pen.poly((x(column) - LINE, bottom, x(column) + LINE, line_low), half)

        def up(column, half, name):
            pen.poly((x(column) - LINE, gate_span("n", self.width(name))[1], x(column) + LINE, BAR[0]), half)

        def bar(first, last, half):
            pen.poly((min(x(first), x(last)) - LINE, BAR[0], max(x(first), x(last)) + LINE, BAR[1]), half)

        # Poly contacts of neighbouring lines would come closer than poly.space, and one beside an li1
        # strip closer than li1.space, so each contact takes the first free place near its lines: on the
        # npc band, or below it where the lines beside it end at their pfet.
        taken = {BOTTOM: [], TOP: []}
        strips = {BOTTOM: [], TOP: []}
        reach = {BOTTOM: set(), TOP: set()}
        rows_by_half = {BOTTOM: Row.of(self.bottom.items | self.inverter_items()[0]),
                        TOP: Row.of(self.top.items | latch)}
        nfet_columns = {BOTTOM: set(), TOP: set()}
        for half, items, name in nfets:
            nfet_columns[half] |= set(range(min(items) - 2, max(items) + 3))
        pad_space = 2 * PAD_SIDE + RULES["poly.space"]
        outermost = max(latch)
        strip_space = 2 * LI + RULES["li1.space"]
        lane = (2, self.inverter + 2)

        def free(column, half, net, low):
            if any(abs(x(column) - other) < pad_space for other in taken[half]):
                return False
            if any(abs(x(column) - other) < strip_space for other in strips[half]):
                return False
            if low and (column in nfet_columns[half] or half == BOTTOM and lane[0] - 2 <= column <= lane[1] + 2):
                return False
            row = rows_by_half[half].items
            for side in (column - 1, column + 1):
                if row.get(side, ("",))[0] == "g" and row[side][1] != net and (not low or side in reach[half]):
                    return False
            return True

        def candidates(group, half, net, stubs):
            middle = group[len(group) // 2]
            columns = [middle] + [column for column in group if column != middle]
            columns += list(range(group[0] + 1, group[-1], 2))
            if stubs:
                columns += [group[-1] + 1, group[0] - 1, group[-1] + 3, group[0] - 3]
            row = rows_by_half[half].items

            def crossed(column):
                line = group[-1] if column > group[-1] else group[0]
                between = range(min(line, column) + 1, max(line, column))
                return any(row.get(other, ("",))[0] == "g" and row[other][1] != net for other in between)

            columns = [column for column in columns if column <= outermost and not crossed(column)
                       and (stubs or on_track(column))]
            # a pin stays on the band, which holds an li1 track
            return [(column, low) for low in ((False,) if net in ("D", "D_N") and not stubs else (False, True))
                    for column in columns]

        def place(requests):
            """A free place for every (group, half, net, stubs) request, searched in turn."""
            chosen = []

            def search(index):
                if index == len(requests):
                    return True
                group, half, net, stubs = requests[index]
                for column, low in candidates(group, half, net, stubs):
                    if free(column, half, net, low):
                        taken[half].append(x(column))
                        chosen.append((column, low))
                        if search(index + 1):
                            return True
                        taken[half].pop()
                        chosen.pop()
                return False

            if not search(0):
                raise ValueError(f"no place for the poly contacts of {[request[2] for request in requests]}; "
                                 "change the finger counts")
            pads = []
            for (group, half, net, stubs), (column, low) in zip(requests, chosen):
                y = LOW_ZONE if low else ZONE
                if column not in group:
                    line = group[-1] if column > group[-1] else group[0]
                    pen.poly((min(x(line), x(column)) - LINE, y - PAD_REACH, max(x(line), x(column)) + LINE,
                              y + PAD_REACH), half)
                if low:
                    margin = MCON + RULES["npc.licon_enclosure"]
                    pen.rect("npc", (x(column) - margin, y - margin, x(column) + margin, NPC_BAND[0]), half)
                pads.append(((x(column), "l" if low else "g"), pen.poly_contact(x(column), half, y)))
            return pads

        def lines(group, halves):
            for half in halves:
                for column in group:
                    down(column, half)
                    reach[half].add(column)
                bar(group[0], group[-1], half)

        # fixed contacts and li1 strips: clock, latch, the r side's nfet, the reset of the arm, the slot
        arm = min(self.top.contacts("arm_r"))
        jog = (ZONE - PAD_LI, ZONE - PAD_LI + RULES["li1.width"])
        clock = 2  # the clk_n contact sits between the first two tail lines, clear of the lines beyond them
        taken[BOTTOM].append(x(clock))
        # the latch's Q joins, each from a pfet Q contact across to the nfet Q contact beside it
        jogs = [(column, nfet) for column, item in latch.items() if item == ("c", "Q")
                for nfet in (column - 2, column + 2) if latch_nfets.get(nfet) == ("c", "Q")]
        strips[TOP] += [x(e)] + [x(column) for column in range(outer + 1, arm + 1)]
        strips[TOP] += [x(column) for pfet, nfet in jogs for column in range(min(pfet, nfet), max(pfet, nfet) + 1)]
        if self.slot is not None:
            for half in (BOTTOM, TOP):
                strips[half].append(x(self.slot))

        # clk_n: the tail lines joined on both sides of the rail, up to the resets, with a contact on the outer line
        for half in (BOTTOM, TOP):
            for column in self.tails:
                down(column, half)
                reach[half].add(column)
            pen.poly((x(g) - LINE, BAR[0], x(0), BAR[1]), half)
        for column in tails:
            up(column, TOP, "XRR")
        pen.poly_contact(x(clock), BOTTOM)

        # clk_n comes from the clock inverter at the end of the bottom row on li1, under the poly contacts,
        # because three met1 routes already cross the middle in each half. The turned copy of the lane
        # is drawn too and ends open, so that both sides see the same wiring.
        pen.li((x(self.inverter + 2) - LI, LANE[0], x(clock) + LI, LANE[1]), BOTTOM)
        pen.li((x(clock) - LI, LANE[0], x(clock) + LI, ZONE), BOTTOM)

        # An odd tail finger of the half sits at the end of the bottom row, on the lane; on the left it shares
        # the clock inverter's VPWR contact.
        i = self.inverter
        if self.tail_single:
            single = {i - 2: ("c", "tail"), i - 1: ("g", "clk_n", "XPT"), i: ("c", "VPWR")}
            pen.strip("p", BOTTOM, single, i - 2, i, self.pfet)
            pen.li((x(i) - LI, pfet_high, x(i) + LI, tech.ROW_HEIGHT), BOTTOM)
            pen.cell.vpwr.append(pen.place((x(i), 0, x(i), 0), BOTTOM)[0][0])
            pen.poly((x(i - 1) - LINE, BAR[0], x(i - 1) + LINE, line_low), BOTTOM)
            pad = pen.poly_contact(x(i - 1), BOTTOM)
            pen.li((pad[0], LANE[0], pad[2], pad[1]), BOTTOM)

        # every group of lines and its bar first, so that the contacts see all of them
        d_groups = sorted(groups(self.bottom, "D"), key=len, reverse=True)
        d_n_groups = groups(self.top, "D_N")
        switch_groups = groups(self.bottom, "Q_N")
        stacked = [group for group in switch_groups if group[0] in self.lines]
        tail_singles = [group for group in groups(self.bottom, "clk_n") if group[0] not in self.tails]
        cross = groups(self.top, "s")[0]
        for group in d_groups + tail_singles:
            lines(group, (BOTTOM,))
        # Every D line of the bottom row is joined by poly under the row of contacts, where no nfet lies on
        # this side and the lines between end at their contacts, so that D needs one contact there.
        if len(d_groups) > 1:
            ends = [column for group in d_groups for column in (group[0], group[-1])]
            for column in ends:
                pen.poly((x(column) - LINE, UNDERPASS[0], x(column) + LINE, BAR[0]), BOTTOM)
            pen.poly((x(max(ends)) - LINE, UNDERPASS[0], x(min(ends)) + LINE, UNDERPASS[1]), BOTTOM)
        for group in d_n_groups:
            lines(group, (TOP,))
        for group in switch_groups:
            lines(group, (BOTTOM, TOP) if group in stacked else (BOTTOM,))
        lines(groups(self.bottom, "s")[0], (BOTTOM,))
        lines(cross, (TOP,))
        up(cross[-1], TOP, "XNR")
        reach[TOP].add(cross[-1])
        latch_lines = {net: groups(Row.of(latch), net) for net in ("Q_N", "r")}
        for net, found in latch_lines.items():
            for group in found:
                for column in group:
                    down(column, TOP)
                    up(column, TOP, "XNQ1")
                    reach[TOP].add(column)
                bar(group[0], group[-1], TOP)

        # Every group's contact in one search: the largest group of D lines on the bottom row, which holds
        # the pin; the top row's feedback lines (D_N), fed from the turned D route; the stacked switch lines
        # (Q_N), contacted below from the turned Q_N route and above for the latch; the cross-coupled lines,
        # contacted below from the turned r route; then the single fingers of the bottom row.
        single_switches = [group for group in switch_groups if group not in stacked]
        requests = [(d_groups[0], BOTTOM, "D", False)]
        requests += [(group, TOP, "D_N", True) for group in d_n_groups]
        requests += [(group, half, "Q_N", True) for group in stacked[:1] for half in (BOTTOM, TOP)]
        requests += [(groups(self.bottom, "s")[0], BOTTOM, "s", True)]
        requests += [(group, BOTTOM, "Q_N", True) for group in single_switches]
        requests += [(group, BOTTOM, "clk_n", True) for group in tail_singles]
        requests += [(group, TOP, net, True) for net in ("Q_N", "r") for group in latch_lines[net]]
        pads = iter(place(requests))
        d_pad, pin = next(pads)
        pen.pin("D", pin, BOTTOM)
        d_n_pads = [next(pads)[0] for group in d_n_groups]
        if stacked:
            switch_bottom, switch_top = next(pads)[0], next(pads)[0]
        else:
            # without them, Q_N crosses on an li1 strip through both rows' gap
            pen.li((x(self.slot) - LI, ZONE - PAD_LI, x(self.slot) + LI, HEIGHT - ZONE + PAD_LI), BOTTOM)
            switch_bottom = switch_top = (x(self.slot), "g")
        cross_pad = next(pads)[0]
        switch_singles = [next(pads)[0] for group in single_switches]
        for group in tail_singles:
            box = next(pads)[1]
            pen.li((box[0], LANE[0], box[2], box[1]), BOTTOM)
        latch_pads = {net: [next(pads)[0] for group in latch_lines[net]] for net in ("Q_N", "r")}
        pen.li((x(e) - LI, nfet_top["XNR"][1], x(e) + LI, pfet_low), TOP)

        # reset of the arm: from the nearest arm contact of the top row across to the nfet
        pen.li((x(arm) - LI, jog[0], x(arm) + LI, pfet_low), TOP)
        pen.li((min(x(arm), x(outer + 1)) - LI, jog[0], max(x(arm), x(outer + 1)) + LI, jog[1]), TOP)
        pen.li((x(outer + 1) - LI, nfet_top["XRR"][1], x(outer + 1) + LI, jog[1]), TOP)

        # latch: Q from each pfet Q contact across to the nfet Q contact beside it, with the pin on the first
        for pfet, nfet in jogs:
            pen.li((x(pfet) - LI, jog[0], x(pfet) + LI, pfet_low), TOP)
            pen.li((min(x(pfet), x(nfet)) - LI, jog[0], max(x(pfet), x(nfet)) + LI, jog[1]), TOP)
            pen.li((x(nfet) - LI, nfet_top["XNQ1"][1], x(nfet) + LI, jog[1]), TOP)
        pin = next(column for column in (a + 1, a, a + 2) if on_track(column))
        pen.pin("Q", (x(pin) - LI, jog[0], x(pin) + LI, jog[1]), TOP)

        if router is None:
            return
        turned = 2 * pen.centre
        # The tail bus of each half reaches the other half's first tail contact, because the middle
        # contact is VPWR when each half has an odd number of tail pairs.
        tail = [(x(column), "p") for column in self.bottom.contacts("tail")] + [(turned - x(min(self.top.contacts("tail"))), "p")]
        if self.tail_single:
            tail.append((x(self.inverter - 2), "p"))
        router.add("tail", BOTTOM, tail, ("A",))
        router.add("arm_r", TOP, [(x(column), "p") for column in self.top.contacts("arm_r")], ("A",))

        # A net's contacts in one row are joined there; contacts that only the other row holds are joined
        # to it on that row's side, unless plain diffusion joins them already.
        rows_by_half = {BOTTOM: self.bottom, TOP: self.top}
        for net, home in (("tail", BOTTOM), ("arm_r", TOP), ("fr", BOTTOM), ("r", BOTTOM)):
            own = set(rows_by_half[home].contacts(net))
            if net not in ("tail", "arm_r") and len(own) > 1:
                router.add(net, home, [(x(column), "p") for column in sorted(own)])
            away = rows_by_half[1 - home]
            alone = [column for column in away.contacts(net) if column not in own
                     and not any(away.items.get(column + step) == ("-",) and away.items.get(column + 2 * step) == ("c", net)
                                 and column + 2 * step in own for step in (-1, 1))]
            if alone and own:
                nearest = min(own, key=lambda column: min(abs(column - other) for other in alone))
                router.add(net, 1 - home, [(x(column), "p") for column in sorted(alone + [nearest])])
        router.add("D", BOTTOM, [d_pad] + [(turned - pad, kind) for pad, kind in d_n_pads])
        router.add("r", TOP, latch_pads["r"] + [(x(e), "n")])
        router.add("r", TOP, [(x(e), "n"), (x(inner - 1), "n"), (turned - cross_pad[0], cross_pad[1])])
        outputs = [(x(column), "p") for column, item in latch.items() if item == ("c", "Q")]
        router.add("Q", TOP, outputs + [(turned - pad, kind) for pad, kind in [switch_bottom] + switch_singles])
        router.add("Q_N", TOP, [switch_top] + latch_pads["Q_N"])

    def inverter_items(self):
        """The clock inverter's pfets and nfets at the end of the bottom row. The nfet starts under the
        second line, so that nothing of it lies in the way of the lane to the tail lines."""
        i = self.inverter
        count, nfets = self.sizes["XPC"][0], self.sizes["XNC"][0]
        if nfets >= count:
            raise ValueError("the clock inverter's nfet sits under all but its first pfet line, so XNC needs "
                             "fewer fingers than XPC")
        pfet = {i: ("c", "VPWR")}
        for finger in range(count):
            pfet[i + 2 * finger + 1] = ("g", "CLK", "XPC")
            pfet[i + 2 * finger + 2] = ("c", ("clk_n", "VPWR")[finger % 2])
        nfet = {i + 2: ("c", "clk_n")}
        for finger in range(nfets):
            nfet[i + 2 * finger + 3] = ("g", "CLK", "XNC")
            nfet[i + 2 * finger + 4] = ("c", ("VGND", "clk_n")[finger % 2])
        return pfet, nfet

    def draw_inverter(self, pen, router):
        """The clock inverter, drawn once at the left end of the bottom row."""
        x = pen.x
        i = self.inverter
        pfet, nfet = self.inverter_items()
        last = max(pfet)
        pen.strip("p", BOTTOM, pfet, i, last, self.width("XPC"))
        pen.strip("n", BOTTOM, nfet, i + 2, max(nfet), self.width("XNC"))
        pfet_low, pfet_high = contact_span("p", self.width("XPC"))
        nfet_low, nfet_high = contact_span("n", self.width("XNC"))
        line_low = gate_span("p", self.width("XPC"))[0]
        for column, item in pfet.items():
            if item == ("c", "VPWR"):
                pen.li((x(column) - LI, pfet_high, x(column) + LI, tech.ROW_HEIGHT), BOTTOM)
                pen.cell.vpwr.append(x(column))
            elif item[0] == "c" and item[1] == "clk_n":
                pen.li((x(column) - LI, nfet_high if column in nfet else LANE[0], x(column) + LI, pfet_low), BOTTOM)
            elif item[0] == "g" and item[1] == "CLK":
                top = gate_span("n", self.width("XNC"))[1] if column in nfet else BAR[0]
                pen.poly((x(column) - LINE, top, x(column) + LINE, line_low), BOTTOM)
        for column, item in nfet.items():
            if item == ("c", "VGND"):
                pen.li((x(column) - LI, 0, x(column) + LI, nfet_low), BOTTOM)
        # CLK on a bar under its lines, contacted at the outer end, clear of the lane's riser
        pen.poly((x(last - 1) - LINE, BAR[0], x(last) + LINE, BAR[1]), BOTTOM)
        pen.poly((x(i + 1) - LINE, BAR[0], x(last - 1) + LINE, BAR[1]), BOTTOM)
        pad = pen.poly_contact(x(last), BOTTOM)
        pen.pin("CLK", pad, BOTTOM)


def rail_vias(cell):
    """An mcon on every piece of the VPWR rail's li1 that has no rail mcon, over a supply contact where one is."""
    half = MCON
    tracks = [tech.li1_track_x(site) for site in range(cell.sites)]
    for x0, x1 in cell._rail_pieces():
        if x1 - x0 < 2 * half or any(x0 <= track - half and track + half <= x1 for track in tracks):
            continue
        inside = sorted(x for x in cell.vpwr if x0 <= x - half and x + half <= x1)
        x = inside[len(inside) // 2] if inside else (x0 + x1) // 2
        cell.rect(("mcon", "drawing"), (x - half, tech.ROW_HEIGHT - half, x + half, tech.ROW_HEIGHT + half), 0)


def draw(name="prism_sadfe_1", feedback=True):
    sizes = {key: value for key, value in SIZES.items() if feedback or key not in ("XM1", "XM2")}
    failure = None
    for rows in plans(sizes, feedback):
        try:
            return draw_rows(name, sizes, feedback, rows)
        except ValueError as error:
            failure = error
    raise failure or ValueError("no order of the core chains; change the finger counts")


def draw_rows(name, sizes, feedback, rows):
    half = Half(sizes, rows)
    sites = half.extent() + half.extent() % 2
    centre = sites * PITCH
    reach = LI + RULES["li1.space"]
    crossings = half.through + ([half.slot] if half.slot is not None else [])
    gaps = sorted((x - reach, x + reach) for column in crossings for x in {centre - PITCH * column, centre + PITCH * column})
    cell = CellLayout(name, sites, lvtn=False, hvtp=False, rail_gaps=gaps)
    cell.vpwr = []
    router = Router(centre)
    for side in (0, 1):
        half.draw(Pen(cell, centre, side), router if side == 0 else None)
    half.draw_inverter(Pen(cell, centre, 0), router)
    router.draw(cell)
    rail_vias(cell)
    return cell
