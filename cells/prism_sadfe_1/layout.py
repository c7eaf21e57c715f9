"""Layout of prism_sadfe_1, and of prism_sa_1, which is the same cell without M1 and M2."""

from prism import tech
from prism.layout.frame import HEIGHT, PAD_REACH, PAD_SIDE, CellLayout
from prism.tech import mos
from prism.tech.rules import RULES

# Fingers and finger width (nm) of every device of the schematic. prism_sa_1 takes the same table
# and leaves out XM1 and XM2.
SIZES = {
    # clock inverter and tail
    "XPC": (2, 890),
    "XNC": (1, 650),
    "XPT": (8, 890),
    # input pair
    "XPD": (7, 890),
    "XPDN": (7, 890),
    # feedback pairs and their switches
    "XPFRD": (1, 890),
    "XPFRN": (1, 890),
    "XPFSD": (1, 890),
    "XPFSN": (1, 890),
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

    def net(self):
        return self.items[self.end][1]

    def contacts(self, net):
        return [column for column, item in sorted(self.items.items()) if item == ("c", net)]

    def gates(self, net):
        return [column for column, item in sorted(self.items.items()) if item[0] == "g" and item[1] == net]


def other(net, pair):
    return pair[1] if net == pair[0] else pair[0]


def aligned_start(rows, net, least=0):
    """First column from `least` where every row can go on with `net`: by plain diffusion or after a break."""
    column = max([row.end for row in rows] + [least])
    while not all(column >= row.end + BREAK or row.net() == net and column >= row.end and (column - row.end) % 2 == 0
                  for row in rows):
        column += 1
    return column


def plan(sizes, feedback):
    """Both pfet rows of the left half, and where its latch and the clock inverter go."""
    fingers = {name: count for name, (count, width) in sizes.items()}
    if fingers["XPT"] % 2:
        raise ValueError("the tail is split between the halves, so it needs an even finger count")
    source = "fr" if feedback else "tail"
    bottom, top = Row(), Row()
    rows = (bottom, top)

    # stacked devices: one gate line through both rows is a finger in each
    tail_pairs, tail_single = divmod(fingers["XPT"] // 2, 2)
    pair_pairs, pair_single = divmod(fingers["XPD"], 2)
    split = min(fingers["XPFRD"], fingers["XPFRN"])
    switch_pairs, switch_single = divmod(fingers["XM2"], 2) if feedback else (0, 0)
    cross_pairs, cross_single = divmod(fingers["XPR"], 2)

    first = "tail" if tail_pairs % 2 == 0 else "VPWR"
    for row in rows:
        row.start(0, first)
    for _ in range(tail_pairs):
        for row in rows:
            row.add("clk_n", "XPT", other(row.net(), ("tail", "VPWR")))
    for _ in range(pair_pairs):
        for row in rows:
            row.add("D", "XPD", other(row.net(), ("tail", "arm_r")))

    def feedback_pairs():
        for _ in range(split):
            bottom.add("D", "XPFRD", other(bottom.net(), ("arm_r", source)))
            top.add("D_N", "XPFRN", other(top.net(), ("arm_r", source)))

    def switches():
        for _ in range(switch_pairs):
            for row in rows:
                row.add("Q_N", "XM2", other(row.net(), ("fr", "tail")))

    if bottom.net() == "arm_r":
        feedback_pairs()
        if bottom.net() == "fr":
            switches()
    else:
        switches()
        if bottom.net() == source:
            feedback_pairs()
        elif split:
            raise ValueError("the feedback pairs found no place in the core; change the finger counts")

    # Without the switches no gate line crosses the rail for the latch, so both rows break and Q_N
    # crosses on li1 in the gap.
    slot = None
    if not feedback:
        slot = max(row.end for row in rows) + 2

    # single fingers go to the bottom row, chained where their nets allow
    singles = [("clk_n", "XPT", ("VPWR", "tail"))] * tail_single
    singles += [("D", "XPD", ("tail", "arm_r"))] * pair_single
    singles += [("Q_N", "XM2", ("fr", "tail"))] * switch_single
    singles += [("D", "XPFRD", ("arm_r", source))] * (fingers["XPFRD"] - split)
    top_singles = [("D_N", "XPFRN", ("arm_r", source))] * (fingers["XPFRN"] - split)
    for row, left in ((bottom, singles), (top, top_singles)):
        if slot is not None and left:
            first = left[0][2]
            row.start(slot + 2, first[0] if first[1] == "arm_r" else first[1])
        while left:
            found = next((single for single in left if row.net() in single[2]), None)
            if found is None:
                raise ValueError(f"single fingers {left} found no place in the core; change the finger counts")
            left.remove(found)
            row.add(found[0], found[1], other(row.net(), found[2]))

    # cross-coupled pair, stacked, continuing a row that ends on the arm or on a diffusion of its own
    if cross_pairs:
        column = aligned_start(rows, "arm_r", 0 if slot is None else slot + 2)
        for row in rows:
            if row.net() == "arm_r" and column >= row.end and (column - row.end) % 2 == 0:
                row.fill(column)
            else:
                row.start(column, "arm_r")
        for _ in range(cross_pairs):
            for row in rows:
                row.add("s", "XPR", other(row.net(), ("arm_r", "r")))
    if cross_single:
        if bottom.net() not in ("arm_r", "r"):
            bottom.start(bottom.end + BREAK, "arm_r")
        bottom.add("s", "XPR", other(bottom.net(), ("arm_r", "r")))
    return bottom, top, slot


# heights in a half's own frame (the top half is the bottom one mirrored about the VPWR rail)
THROUGH_POLY = (mos.PMOS_TOP + RULES["poly.endcap"], HEIGHT - mos.PMOS_TOP - RULES["poly.endcap"])
ZONE = 1270  # row of poly contacts between the nfet and pfet rows, on the npc band
PAD_LI = RULES["licon.size"] // 2 + RULES["li1.licon_enclosure_end"]
BAR = (ZONE - PAD_REACH, ZONE + PAD_REACH)  # poly bars that join gate lines, as tall as a poly contact
# met1 tracks: over the pfet row (A, B), on the poly contacts (C), between (D), on the nfet row (E)
LEVELS = {"A": 2210, "B": 1870, "C": ZONE, "D": 850, "E": 510}
LANDING = {"g": "C", "n": "E"}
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

    def contact(self, kind, width, column, half):
        """li1 box of a source or drain contact at `column`, in the half's frame."""
        x = self.x(column)
        low, high = contact_span(kind, width)
        return (x - LI, low, x + LI, high)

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

    def add(self, net, half, landings, levels=tuple(LEVELS), turned=True):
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
        order = sorted(range(len(self.routes)), key=lambda index: (len(self.routes[index][3]), -self.span(self.routes[index])))
        chosen = {}

        def search(position, placed):
            if position == len(order):
                return True
            index = order[position]
            route = self.routes[index]
            for level in route[3]:
                drawn = [self.shapes(route, level, turned) for turned in ((False, True) if route[4] else (False,))]
                if any(self.clash(net, boxes, placed) for net, boxes, vias in drawn):
                    continue
                if len(drawn) == 2 and self.clash(drawn[1][0], drawn[1][1], [(drawn[0][0], box) for box in drawn[0][1]]):
                    continue
                chosen[index] = level
                added = [(net, box) for net, boxes, vias in drawn for box in boxes]
                if search(position + 1, placed + added):
                    return True
            return False

        if not search(0, list(self.fixed)):
            raise ValueError("the met1 routes found no tracks; the finger counts leave too little room")
        return chosen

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

    def __init__(self, sizes, feedback):
        self.sizes = sizes
        self.feedback = feedback
        widths = {width for name, (count, width) in sizes.items() if name.startswith(("XP", "XM"))}
        if len(widths) != 1:
            raise ValueError(f"every pfet finger must have one width, not {sorted(widths)}")
        self.pfet = widths.pop()
        for name, size in sizes.items():
            if partner(name) in sizes and sizes[partner(name)] != size:
                raise ValueError(f"{name} and {partner(name)} must have the same size")
        self.bottom, self.top, self.slot = plan(sizes, feedback)
        if not (self.bottom.net() == self.top.net() == "r" and self.bottom.end == self.top.end):
            raise ValueError("both rows must end on r; change the finger counts")
        self.end = self.bottom.end
        self.latch = self.end + BREAK + 1
        self.inverter = self.end + BREAK
        tails = self.bottom.gates("clk_n")
        self.reset = max(tails)
        self.through = [column for column, item in self.bottom.items.items()
                        if item[0] == "c" and item[1] != "VPWR" and self.top.items.get(column) == item]
        self.lines = [column for column, item in self.bottom.items.items()
                      if item[0] == "g" and self.top.items.get(column, ("",))[:2] == item[:2]]

    def extent(self):
        return max(self.latch, self.inverter) + 4 + MARGIN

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
        latch = {a: ("c", "Q"), a + 1: ("g", "Q_N", "XPQ2"), a + 2: ("c", "pq"), a + 3: ("g", "r", "XPQ1"),
                 a + 4: ("c", "VPWR")}
        pen.strip("p", TOP, latch, a, a + 4, self.pfet)

        # nfets: both resets of the r side under the tail lines, the r side of the regenerative pair, the latch
        tails = self.bottom.gates("clk_n")[:2]
        if len(tails) < 2:
            raise ValueError("the resets sit under two tail lines on each side, so the tail needs eight fingers or more")
        if self.width("XRR") != self.width("XRAR") or self.width("XNQ1") != self.width("XNQ2"):
            raise ValueError("the resets, and the latch nfets, each share one diffusion, so they need one width")
        inner, outer = tails
        nfets = [
            (TOP, {inner - 1: ("c", "r"), inner: ("g", "clk_n", "XRR"), inner + 1: ("c", "VGND"),
                   outer: ("g", "clk_n", "XRAR"), outer + 1: ("c", "arm_r")}, "XRR"),
            (TOP, {e - 2: ("c", "VGND"), e - 1: ("g", "s", "XNR"), e: ("c", "r")}, "XNR"),
            (TOP, {a: ("c", "VGND"), a + 1: ("g", "Q_N", "XNQ2"), a + 2: ("c", "Q"), a + 3: ("g", "r", "XNQ1"),
                   a + 4: ("c", "VGND")}, "XNQ1"),
        ]
        if outer != inner + 2:
            raise ValueError("the two tail lines of the resets must be neighbours")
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

        def stub(line, column, half):
            pen.poly((min(x(line), x(column)) - LINE, BAR[0], max(x(line), x(column)) + LINE, BAR[1]), half)
            return pen.poly_contact(x(column), half)

        # Poly contacts of neighbouring lines would come closer than poly.space, and one beside an li1
        # strip closer than li1.space, so each contact takes the first free place near its lines.
        taken = {BOTTOM: [], TOP: []}
        strips = {BOTTOM: [], TOP: []}
        rows_by_half = {BOTTOM: self.bottom, TOP: self.top}
        pad_space = 2 * PAD_SIDE + RULES["poly.space"]
        strip_space = 2 * LI + RULES["li1.space"]

        def free(column, half, net):
            if any(abs(x(column) - other) < pad_space for other in taken[half]):
                return False
            if any(abs(x(column) - other) < strip_space for other in strips[half]):
                return False
            row = rows_by_half[half].items
            for side in (column - 1, column + 1):
                if row.get(side, ("",))[0] == "g" and row[side][1] != net:
                    return False
            return True

        def contact(group, half, net, stubs=True):
            middle = group[len(group) // 2]
            candidates = [middle] + [column for column in group if column != middle]
            if stubs:
                candidates += [group[-1] + 1, group[0] - 1, group[-1] + 2]
            for column in candidates:
                if free(column, half, net):
                    if column not in group:
                        stub(group[-1] if column > group[-1] else group[0], column, half)
                    pad = pen.poly_contact(x(column), half)
                    taken[half].append(x(column))
                    return x(column), pad
            raise ValueError(f"no place for the poly contact of {net} near columns {group}")

        def lines(group, halves):
            for half in halves:
                for column in group:
                    down(column, half)
                bar(group[0], group[-1], half)

        # fixed contacts and li1 strips: clock, latch, the r side's nfet, the reset of the arm, the slot
        arm = min(self.top.contacts("arm_r"))
        jog = (ZONE - PAD_LI, ZONE - PAD_LI + RULES["li1.width"])
        taken[BOTTOM].append(x(g))
        taken[TOP] += [x(a - 2), x(a + 4)]
        strips[TOP] += [x(e), x(a), x(a + 1), x(a + 2)] + [x(column) for column in range(g + 1, arm + 1)]
        if self.slot is not None:
            for half in (BOTTOM, TOP):
                strips[half].append(x(self.slot))

        # clk_n: the tail lines joined on both sides of the rail, up to the resets, with a contact on the outer line
        for half in (BOTTOM, TOP):
            for column in self.bottom.gates("clk_n"):
                down(column, half)
            pen.poly((x(g) - LINE, BAR[0], x(0), BAR[1]), half)
        for column in tails:
            up(column, TOP, "XRR")
        pen.poly_contact(x(g), BOTTOM)

        # clk_n comes from the clock inverter at the end of the bottom row on li1, under the poly contacts,
        # because three met1 routes already cross the middle in each half. The turned copy of the lane
        # is drawn too and ends open, so that both sides see the same wiring.
        pen.li((x(self.inverter + 2) - LI, LANE[0], x(g) + LI, LANE[1]), BOTTOM)
        pen.li((x(g) - LI, LANE[0], x(g) + LI, ZONE), BOTTOM)

        # D: the first group of D lines on the bottom row, with the pin; the others after the switch lines
        d_groups = groups(self.bottom, "D")
        lines(d_groups[0], (BOTTOM,))
        d_pads, pad = contact(d_groups[0], BOTTOM, "D", stubs=False)
        d_pads = [d_pads]
        pen.pin("D", pad, BOTTOM)

        # D_N: the top row's feedback lines, fed from the turned D route
        d_n_pads = []
        for group in groups(self.top, "D_N"):
            lines(group, (TOP,))
            d_n_pads.append(contact(group, TOP, "D_N")[0])

        # Q_N: the switch lines, contacted below from the turned Q_N route and above for the latch; without
        # them, an li1 strip through both rows' gap
        if self.slot is None:
            group = groups(self.bottom, "Q_N")[0]
            lines(group, (BOTTOM, TOP))
            switch_bottom = contact(group, BOTTOM, "Q_N")[0]
            switch_top = contact(group, TOP, "Q_N")[0]
        else:
            pen.li((x(self.slot) - LI, ZONE - PAD_LI, x(self.slot) + LI, HEIGHT - ZONE + PAD_LI), BOTTOM)
            switch_bottom = switch_top = x(self.slot)

        # s: the cross-coupled lines, up to the r side's nfet, contacted below the rail from the turned r route
        cross = groups(self.top, "s")[0]
        lines(cross, (BOTTOM, TOP))
        up(cross[-1], TOP, "XNR")
        cross_pad = contact(cross, BOTTOM, "s")[0]
        pen.li((x(e) - LI, nfet_top["XNR"][1], x(e) + LI, pfet_low), TOP)

        for group in d_groups[1:]:
            lines(group, (BOTTOM,))
            d_pads.append(contact(group, BOTTOM, "D")[0])

        # reset of the arm: from the nearest arm contact of the top row across to the nfet
        pen.li((x(arm) - LI, jog[0], x(arm) + LI, pfet_low), TOP)
        pen.li((min(x(arm), x(g + 1)) - LI, jog[0], max(x(arm), x(g + 1)) + LI, jog[1]), TOP)
        pen.li((x(g + 1) - LI, nfet_top["XRR"][1], x(g + 1) + LI, jog[1]), TOP)

        # latch: Q_N from beside its inner end, r beside its outer end, Q from the pfet across to the nfets
        for column in (a + 1, a + 3):
            down(column, TOP)
            up(column, TOP, "XNQ1")
        stub(a + 1, a - 2, TOP)
        stub(a + 3, a + 4, TOP)
        pen.li((x(a) - LI, jog[0], x(a) + LI, pfet_low), TOP)
        pen.li((min(x(a), x(a + 2)) - LI, jog[0], max(x(a), x(a + 2)) + LI, jog[1]), TOP)
        pen.li((x(a + 2) - LI, nfet_top["XNQ1"][1], x(a + 2) + LI, jog[1]), TOP)
        pen.pin("Q", (x(a + 1) - LI, jog[0], x(a + 1) + LI, jog[1]), TOP)

        if router is None:
            return
        turned = 2 * pen.centre
        router.add("tail", BOTTOM, [(x(column), "p") for column in self.bottom.contacts("tail")], ("A",))
        router.add("arm_r", TOP, [(x(column), "p") for column in self.top.contacts("arm_r")], ("A",))
        router.add("D", BOTTOM, [(pad, "g") for pad in d_pads] + [(turned - pad, "g") for pad in d_n_pads])
        router.add("r", TOP, [(x(a + 4), "g"), (x(e), "n"), (x(inner - 1), "n"), (turned - cross_pad, "g")])
        router.add("Q", TOP, [(x(a), "p"), (turned - switch_bottom, "g")])
        router.add("Q_N", TOP, [(switch_top, "g"), (x(a - 2), "g")])

    def draw_inverter(self, pen, router):
        """The clock inverter, drawn once at the left end of the bottom row."""
        x = pen.x
        i = self.inverter
        count, nfets = self.sizes["XPC"][0], self.sizes["XNC"][0]
        if nfets > count:
            raise ValueError("the clock inverter has more nfet than pfet fingers")
        pfet = {i: ("c", "VPWR")}
        for finger in range(count):
            pfet[i + 2 * finger + 1] = ("g", "CLK", "XPC")
            pfet[i + 2 * finger + 2] = ("c", ("clk_n", "VPWR")[finger % 2])
        # the nfet starts under the second line, so that nothing of it lies in the lane's way
        nfet = {i + 2: ("c", "clk_n")}
        for finger in range(nfets):
            nfet[i + 2 * finger + 3] = ("g", "CLK", "XNC")
            nfet[i + 2 * finger + 4] = ("c", ("VGND", "clk_n")[finger % 2])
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
            elif item[0] == "c":
                pen.li((x(column) - LI, nfet_high if column in nfet else LANE[0], x(column) + LI, pfet_low), BOTTOM)
            else:
                top = gate_span("n", self.width("XNC"))[1] if column in nfet else BAR[0]
                pen.poly((x(column) - LINE, top, x(column) + LINE, line_low), BOTTOM)
        for column, item in nfet.items():
            if item == ("c", "VGND"):
                pen.li((x(column) - LI, 0, x(column) + LI, nfet_low), BOTTOM)
        pen.poly((x(last - 1) - LINE, BAR[0], x(i) + LINE, BAR[1]), BOTTOM)
        pad = pen.poly_contact(x(i), BOTTOM)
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
    half = Half(sizes, feedback)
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
