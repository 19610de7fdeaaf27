"""Routing resources of one cell: wires, vias, contacts and pin landings, each with the shapes that it draws."""

import dataclasses
import math

import numpy as np

from atsyn.errors import AtsynError
from atsyn.geometry import Rect
from atsyn.netlist import SUPPLIES

# costs, in nm of horizontal Metal1
VIA_COST = 600
CONTACT_COST = 50
METAL2_FACTOR = 2
VERTICAL_FACTOR = 1.5
POLY_FACTOR = 1

# A pin's Metal2 stripe: other Metal2 of its net may overlap it, and no other Metal2 may come near it.
KEEP = "Metal2.keep"
# The stripe holds a Via2 of the block router on any Metal3 track: the block's Metal3 pitch (0.48 um in the
# OpenROAD platform's make_tracks.tcl, 0.42 um in the kit's LEF) plus the Metal2 ends of Via2_YX (2 x 0.145 um),
# at that via's Metal2 width (0.21 um).
STRIPE_LENGTH = 770
STRIPE_HALF = 105


@dataclasses.dataclass
class Element:
    kind: str        # m1, m2, via, contact, pin, poly
    nodes: tuple     # the two nodes that it joins
    shapes: list     # (layer, Rect)
    cost: int
    group: int = -1  # terminal group of a contact or pin
    at: tuple = ()   # (x, y) of a cut or landing
    blocked_for: set = dataclasses.field(default_factory=set)

    def rects(self, layer):
        return [rect for name, rect in self.shapes if name == layer]


@dataclasses.dataclass
class Group:
    net: str
    kind: str        # diffusion, gate or pin
    members: list    # element ids; a group is reached through any one of them


class Grid:
    """Every element that the router may use in one placement, and which pairs of them conflict."""

    def __init__(self, row, width, devices, ports=(), rich=True):
        self.row = row
        self.rich = rich
        self.width = width
        self.devices = devices
        self.elements = []
        self.adjacent = {}
        self.groups = []
        rule = row.rule
        self.spacing = {"Metal1": rule("M1.b"), "Metal2": rule("M2.b"), "Cont": rule("Cnt.b"), "Via1": rule("V1.b")}
        self._sizes()
        self._limits()
        self._fixed_supplies()
        self._build(ports)
        self._conflicts()

    # sizes
    def _sizes(self):
        rule = self.row.rule
        grid = rule("grid")
        self.contact_half = rule("Cnt.a") // 2
        self.via_half = rule("V1.a") // 2
        self.landing = (self.via_half + rule("V1.c1"), self.via_half + rule("V1.c"))
        # A wire is drawn at M1.a and widens only under a landing or pad. Two such pads closer than M1.b along a
        # wire leave a notch, which the router finds in the drawn shapes and mends or cuts.
        self.wire_half = self.row.wire_half
        pad = self.row.contact_pad
        self.contact_pads = (pad, pad[::-1])
        self.poly_pad = self.contact_half + rule("Cnt.d")
        self.metal2_half = max(rule("M2.a"), rule("V1.a") + 2 * rule("M2.c")) // 2
        self.metal2_pad = (self.metal2_half, self.via_half + rule("M2.c1"))
        self.rail_keep = self.metal2_pad[1] + rule("M2.b")

        # A one-pitch stub with its two pads is just under M2.d, so every stub is drawn that much longer.
        stub = 2 * self.metal2_pad[1] + self.row.track_pitch
        need = math.ceil(self.row.rules.nm2("M2.d") / (2 * self.metal2_half) / (2 * grid)) * 2 * grid
        self.stub_extra = max(0, need - stub) // 2

    def _limits(self):
        row, rule = self.row, self.row.rule
        self.limit = {
            "Metal1": Rect(rule("M1.b") // 2, row.rail_bottom_y, self.width - rule("M1.b") // 2, row.rail_top_y),
            # The block's power grid drops Via1 arrays onto the rails, whose Metal2 reaches a Via1 pad's end
            # (V1.a / 2 + M2.c1) from the cell's edge; the cell's Metal2 keeps M2.b from it.
            "Metal2": Rect(rule("M2.b") // 2, self.rail_keep, self.width - rule("M2.b") // 2, row.height - self.rail_keep),
        }
        self.limit[KEEP] = self.limit["Metal2"]

    def _inside(self, shapes):
        for layer, rect in shapes:
            box = self.limit.get(layer)
            if box and (rect.x0 < box.x0 or rect.x1 > box.x1 or rect.y0 < box.y0 or rect.y1 > box.y1):
                return False
        return True

    # supplies
    def _fixed_supplies(self):
        row = self.row
        rule = row.rule
        shapes = {net: [] for net in SUPPLIES}
        contacts = {net: [] for net in SUPPLIES}
        half = row.rail_half
        shapes["VSS"].append(("Metal1", Rect(0, row.rail_bottom_y - half, self.width, row.rail_bottom_y + half)))
        shapes["VDD"].append(("Metal1", Rect(0, row.rail_top_y - half, self.width, row.rail_top_y + half)))
        for terminal in self.devices.terminals:
            if terminal.net not in SUPPLIES or terminal.kind != "diffusion":
                continue
            home = row.track_y(row.n_home if terminal.side == "n" else row.p_hang_track(self.devices.hang))
            if not terminal.low <= home <= terminal.high:
                raise AtsynError(f"the {terminal.net} diffusion at x = {terminal.x} nm can't be contacted on its home track")
            cap = self.contact_half + rule("M1.c1")
            if terminal.side == "n":
                strap = Rect(terminal.x - self.wire_half, row.rail_bottom_y, terminal.x + self.wire_half, home + cap)
            else:
                strap = Rect(terminal.x - self.wire_half, home - cap, terminal.x + self.wire_half, row.rail_top_y)
            shapes[terminal.net].append(("Metal1", strap))
            shapes[terminal.net].append(("Cont", Rect.around(terminal.x, home, self.contact_half, self.contact_half)))
            contacts[terminal.net].append((terminal.x, home))
        self.fixed = shapes
        self.fixed_contacts = contacts

    # elements
    def _wire(self, x0, y0, x1, y1):
        """A Metal1 wire: vertical at M1.a off the Metal2 grid, where it passes gate pads; as wide as a landing's
        short side along the rows and on the Metal2 grid, where landings sit, so that a landing leaves no step."""
        thin = x0 == x1 and x0 not in getattr(self, "metal2_set", ())
        half = self.wire_half if thin else self.landing[1]
        return Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def _add(self, kind, nodes, shapes, cost, group=-1, at=()):
        if not self._inside(shapes):
            return None
        number = len(self.elements)
        self.elements.append(Element(kind, nodes, shapes, int(round(cost)), group, at))
        for node in nodes:
            self.adjacent.setdefault(node, []).append(number)
        return number

    def stripes(self, x, y):
        """A pin's Metal2 stripe over a Via1 at (x, y): upwards, downwards and centred."""
        end = self.metal2_pad[1]
        grid = self.row.rule("grid")
        low = y - STRIPE_LENGTH // 2 // grid * grid
        return [Rect(x - STRIPE_HALF, y - end, x + STRIPE_HALF, y - end + STRIPE_LENGTH),
                Rect(x - STRIPE_HALF, y + end - STRIPE_LENGTH, x + STRIPE_HALF, y + end),
                Rect(x - STRIPE_HALF, low, x + STRIPE_HALF, low + STRIPE_LENGTH)]

    def landings(self, x, y):
        """Metal1 under a Via1 at (x, y), in both turns."""
        long_x, short_y = self.landing
        return [Rect.around(x, y, long_x, short_y), Rect.around(x, y, short_y, long_x)]

    def _build(self, ports):
        row = self.row
        self.tracks = [row.track_y(track) for track in row.signal_tracks]
        # Metal1 rows: the tracks, and with rich resources the half-track rows as well
        self.rows = row.route_rows if self.rich else list(self.tracks)
        signal = [terminal for terminal in self.devices.terminals if terminal.net not in SUPPLIES]
        self.metal2_x = [x for x in range(row.metal2_offset, self.width, row.metal2_pitch) if 0 < x < self.width]
        self.metal2_set = set(self.metal2_x)
        # columns for vertical wires: terminals, the Metal2 grid, offset contacts and the middle of every gap
        # that a wire clears
        gates = sorted({terminal.x for terminal in self.devices.terminals if terminal.kind == "gate"})
        clear = self.row.contact_pad[1] + row.rule("M1.b") + self.wire_half
        grid = row.rule("grid")
        middles = {(left + right) // 2 // grid * grid for left, right in zip(gates, gates[1:]) if right - left >= 2 * clear}
        offsets = {x for terminal in signal for x, _, _ in terminal.offsets}
        self.xs = sorted({terminal.x for terminal in signal} | set(self.metal2_x) | middles | offsets)

        # metal1 wires
        for y in self.rows:
            for x0, x1 in zip(self.xs, self.xs[1:]):
                self._add("m1", (("m1", x0, y), ("m1", x1, y)), [("Metal1", self._wire(x0, y, x1, y))], x1 - x0)
        for x in self.xs:
            for y0, y1 in zip(self.rows, self.rows[1:]):
                self._add("m1", (("m1", x, y0), ("m1", x, y1)), [("Metal1", self._wire(x, y0, x, y1))],
                          (y1 - y0) * VERTICAL_FACTOR)

        # metal2 stubs and vias
        extra = self.metal2_pad[1] + self.stub_extra
        for x in self.metal2_x:
            for y0, y1 in zip(self.tracks, self.tracks[1:]):
                rect = Rect(x - self.metal2_half, y0 - extra, x + self.metal2_half, y1 + extra)
                self._add("m2", (("m2", x, y0), ("m2", x, y1)), [("Metal2", rect)], (y1 - y0) * METAL2_FACTOR)
            for y in self.tracks:
                for landing in self.landings(x, y):
                    shapes = [("Metal1", landing), ("Via1", Rect.around(x, y, self.via_half, self.via_half)),
                              ("Metal2", Rect.around(x, y, *self.metal2_pad))]
                    self._add("via", (("m1", x, y), ("m2", x, y)), shapes, VIA_COST, at=(x, y))

        # horizontal metal2 along the tracks, any length
        for y in self.tracks if self.rich else ():
            for x0, x1 in zip(self.metal2_x, self.metal2_x[1:]):
                rect = Rect(x0 - self.metal2_half, y - self.metal2_half, x1 + self.metal2_half, y + self.metal2_half)
                self._add("m2", (("m2", x0, y), ("m2", x1, y)), [("Metal2", rect)], (x1 - x0) * METAL2_FACTOR)

        # terminals
        for terminal in sorted(signal, key=lambda terminal: (terminal.net, terminal.kind, terminal.x)):
            group = len(self.groups)
            members = []
            plain = terminal.kind == "gate" and not self.rich and not terminal.cuts
            rows = [row.track_y(row.gate_track)] if plain else [y for y in terminal.rows if y in self.rows]
            for y in rows:
                # a split gate's contact may sit off its track, joined to it by Metal1
                cut_y, stem = terminal.cuts[y] if terminal.cuts else (y, None)
                for pad in self.contact_pads:
                    shapes = [("Metal1", Rect.around(terminal.x, cut_y, *pad)),
                              ("Cont", Rect.around(terminal.x, cut_y, self.contact_half, self.contact_half))]
                    if cut_y != y:
                        shapes.append(("Metal1", self._wire(terminal.x, cut_y, terminal.x, y)))
                    if terminal.kind == "gate":
                        shapes.append(("GatPoly", Rect.around(terminal.x, cut_y, self.poly_pad, self.poly_pad)))
                    if stem:
                        shapes.append(("GatPoly", stem))
                    number = self._add("contact", (("m1", terminal.x, y), ("group", group)), shapes, CONTACT_COST,
                                       group, (terminal.x, cut_y))
                    if number is not None:
                        members.append(number)
            # offset contacts, led along a channel row on poly
            for x, y, leads in terminal.offsets:
                for pad in self.contact_pads:
                    shapes = [("Metal1", Rect.around(x, y, *pad)), ("Cont", Rect.around(x, y, self.contact_half, self.contact_half)),
                              ("GatPoly", Rect.around(x, y, self.poly_pad, self.poly_pad))]
                    shapes += [("GatPoly", lead) for lead in leads]
                    number = self._add("contact", (("m1", x, y), ("group", group)), shapes,
                                       CONTACT_COST + abs(x - terminal.x) * POLY_FACTOR, group, (x, y))
                    if number is not None:
                        members.append(number)
            if not members:
                raise AtsynError(f"the {terminal.kind} of {terminal.net} at x = {terminal.x} nm holds no contact on a track")
            if terminal.riser:
                riser = terminal.riser
                self._add("poly", (("group", group), ("lane", terminal.x)), [("GatPoly", riser)],
                          (riser.y1 - riser.y0) * POLY_FACTOR, group, (terminal.x, riser.y1))
            self.groups.append(Group(terminal.net, terminal.kind, members))

        self._channel_poly(signal)

        # the poly lane above the P devices, one piece between neighbouring columns that it passes over
        bottom, top = self.row.lane
        for run in self.devices.lane:
            for x0, x1 in zip(run, run[1:]):
                half = self.row.rule("Gat.a") // 2
                self._add("poly", (("lane", x0), ("lane", x1)), [("GatPoly", Rect(x0 - half, bottom, x1 + half, top))],
                          (x1 - x0) * POLY_FACTOR, -1, (x0, (bottom + top) // 2))

        # pins: a Via1 on a Metal1 landing and a Metal2 stripe above, below or around it, which the block router
        # reaches with a Via2 from any Metal3 track; no other Metal2 comes within M2.b of the stripe
        nets = {group.net for group in self.groups}
        for port in ports:
            if port in SUPPLIES:
                continue
            if port not in nets:
                raise AtsynError(f"port {port} has no terminal to route")
            group = len(self.groups)
            members = []
            for x in self.metal2_x:
                for y in self.tracks:
                    for stripe in self.stripes(x, y):
                        for landing in self.landings(x, y):
                            shapes = [("Metal1", landing), ("Via1", Rect.around(x, y, self.via_half, self.via_half)),
                                      ("Metal2", stripe), (KEEP, stripe)]
                            number = self._add("pin", (("m1", x, y), ("group", group)), shapes, VIA_COST, group, (x, y))
                            if number is not None:
                                members.append(number)
            if not members:
                raise AtsynError(f"pin {port} has no landing inside the cell")
            self.groups.append(Group(port, "pin", members))

        # nets kept off by the supply straps
        numbers, layers, corners = _shapes(self.elements)
        for net, shapes in self.fixed.items():
            for layer in sorted({layer for layer, _ in shapes}):
                mine = np.flatnonzero(layers == layer)
                fixed = np.array([rect.list() for name, rect in shapes if name == layer])
                near = (_gap2(corners[mine, None], fixed[None]) < self.spacing[layer] ** 2).any(axis=1)
                for number in np.unique(numbers[mine[near]]).tolist():
                    self.elements[number].blocked_for.add(net)

    def _channel_poly(self, signal):
        """Poly across the channel between two neighbouring gates of one net, on each track where it keeps Gat.d
        from all Activ and Cnt.f from every diffusion contact. It joins the two gate groups directly."""
        rule = self.row.rule
        half = rule("Gat.a") // 2
        gates = {}
        for group, item in enumerate(self.groups):
            if item.kind == "gate":
                gates.setdefault(self.elements[item.members[0]].at[0], []).append(group)
        cuts = [Rect.around(terminal.x, y, self.contact_half, self.contact_half)
                for terminal in signal if terminal.kind == "diffusion" for y in terminal.rows]
        cuts += [Rect.around(x, y, self.contact_half, self.contact_half) for points in self.fixed_contacts.values()
                 for x, y in points]
        columns = sorted(gates)
        for x0, x1 in zip(columns, columns[1:]):
            if len(gates[x0]) != 1 or len(gates[x1]) != 1:
                continue
            first, second = gates[x0][0], gates[x1][0]
            if self.groups[first].net != self.groups[second].net:
                continue
            for y in self.tracks:
                lines = [[line for line in self.devices.poly if line.x0 <= x <= line.x1 and line.y0 <= y <= line.y1]
                         for x in (x0, x1)]
                if not all(lines):
                    continue
                # The strip covers both gate lines across their width. Stopped at a gate's centre, on a line that
                # ends at this row, it met the line corner to corner and left a neck under Gat.a.
                strip = Rect(min(line.x0 for line in lines[0]), y - half, max(line.x1 for line in lines[1]), y + half)
                if any(strip.gap(rect) < rule("Gat.d") for rect in self.devices.activ):
                    continue
                if any(strip.gap(rect) < rule("Cnt.f") for rect in cuts):
                    continue
                self._add("poly", (("group", first), ("group", second)), [("GatPoly", strip)], (x1 - x0) * POLY_FACTOR,
                          first, (x0, y))

    # conflicts
    def _conflicts(self):
        """Pairs that two nets may not hold together (between), and pairs that no net may hold together (any)."""
        rules = {("Metal1", "Metal1"): (self.spacing["Metal1"], "between"),
                 ("Metal2", "Metal2"): (self.spacing["Metal2"], "between"),
                 ("Metal2", KEEP): (self.spacing["Metal2"], "merge"),
                 ("Cont", "Cont"): (self.spacing["Cont"], "cut"),
                 ("Via1", "Via1"): (self.spacing["Via1"], "cut"),
                 ("GatPoly", "GatPoly"): (self.row.rule("Gat.b"), "poly")}
        numbers, layers, corners = _shapes(self.elements)
        count = len(self.elements)
        between, anyone = [np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)]
        for (layer_a, layer_b), (space, kind) in rules.items():
            on_a, on_b = np.flatnonzero(layers == layer_a), np.flatnonzero(layers == layer_b)
            rows, columns, gaps = _close(corners[on_a], None if layer_a == layer_b else corners[on_b], space)
            first, second = on_a[rows], on_b[columns]

            # never two shapes of one element
            keep = numbers[first] != numbers[second]
            first, second, gaps = first[keep], second[keep], gaps[keep]
            low, high = np.minimum(numbers[first], numbers[second]), np.maximum(numbers[first], numbers[second])
            keys = low * count + high

            if kind == "between":
                together = np.ones(len(keys), dtype=bool)
            elif kind == "any":
                together = np.zeros(len(keys), dtype=bool)
            elif kind in ("poly", "merge"):
                # poly, or Metal2 at a pin's stripe, of one net may overlap and merge, but never leave a gap
                # under the rule
                together = gaps == 0
            else:
                # two elements on one cut may go to one net, never to two
                together = (corners[first] == corners[second]).all(axis=1)
            between.append(keys[together])
            anyone.append(keys[~together])
        anyone = np.unique(np.concatenate(anyone))
        between = np.setdiff1d(np.concatenate(between), anyone)
        self.between = _pairs(between, count)
        self.any = _pairs(anyone, count)


def _shapes(elements):
    """Each drawn shape as arrays: its element, its layer and its corners (x0, y0, x1, y1)."""
    numbers, layers, corners = [], [], []
    for number, element in enumerate(elements):
        for layer, rect in element.shapes:
            numbers.append(number)
            layers.append(layer)
            corners.append((rect.x0, rect.y0, rect.x1, rect.y1))
    return np.array(numbers, dtype=np.int64), np.array(layers, dtype=object), np.array(corners).reshape(-1, 4)


def _pairs(keys, count):
    """Sorted element pairs from their keys, first * count + second."""
    first, second = np.divmod(keys, count) if len(keys) else (keys, keys)
    return list(zip(first.tolist(), second.tolist()))


def _gap2(first, second):
    """Squared Euclidean gap between rectangles given by their corners; 0 where they overlap or touch."""
    dx = np.maximum(np.maximum(second[..., 0] - first[..., 2], first[..., 0] - second[..., 2]), 0)
    dy = np.maximum(np.maximum(second[..., 1] - first[..., 3], first[..., 1] - second[..., 3]), 0)
    return dx * dx + dy * dy


def _close(first, second, space):
    """Index pairs (i, j) of first[i] and second[j] closer than space, with the squared gap of each; without
    second, each pair within first once.

    We sweep along x over rectangles sorted by x0. A rectangle looks ahead to those that start before its end plus
    space, and between two sets also back by the widest of second."""
    own = second is None
    second = first if own else second
    if not len(first) or not len(second):
        empty = np.zeros(0, dtype=np.int64)
        return empty, empty, empty
    order = np.argsort(second[:, 0], kind="stable")
    starts = second[order, 0]
    high = np.searchsorted(starts, first[order if own else slice(None), 2] + space, "left")
    if own:
        low = np.arange(len(first)) + 1
    else:
        low = np.searchsorted(starts, first[:, 0] - space - (second[:, 2] - second[:, 0]).max(), "right")
    counts = high - low
    rows = np.repeat(order if own else np.arange(len(first)), counts)
    steps = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
    columns = order[np.repeat(low, counts) + steps]
    gaps = _gap2(first[rows], second[columns])
    near = gaps < space * space
    return rows[near], columns[near], gaps[near]
