"""In-cell routing on Metal1 tracks, Metal1 columns and Metal2 stubs, by negotiated congestion."""

import dataclasses
import heapq
import itertools

from atsyn.errors import AtsynError
from atsyn.geometry import Rect

PASSES = 60
VIA_COST = 600
METAL2_FACTOR = 2
VERTICAL_FACTOR = 1.5
# negotiated congestion: history grows by a share of the base cost, the present-sharing factor by a ratio
HISTORY_SHARE = 1.0
PRESENT_START = 0.5
PRESENT_GROWTH = 1.5
SUPPLIES = ("VDD", "VSS")


@dataclasses.dataclass
class Element:
    kind: str        # m1, m2, via, contact, pin
    nodes: tuple     # grid nodes it joins
    shapes: list     # (layer, Rect)
    cost: float
    terminal: int = -1
    at: tuple = ()   # (x, y) of a cut or landing
    conflicts: list = dataclasses.field(default_factory=list)
    blocked_for: set = dataclasses.field(default_factory=set)


@dataclasses.dataclass
class Net:
    name: str
    groups: list     # terminal group ids; a group is reached through any one of its elements


@dataclasses.dataclass
class Routing:
    width: int
    contacts: dict      # net -> list of (x, y)
    vias: dict          # net -> list of (x, y)
    pins: dict          # net -> (x, y) of the access point used
    metal1: dict        # net -> list of Rect after growth
    metal2: dict


class Unroutable(AtsynError):
    """The router gave up; the cell may route when wider."""


class Grid:
    """Routing resources of one cell."""

    def __init__(self, row, width, devices):
        self.row = row
        self.width = width
        self.devices = devices
        self.elements = []
        self.adjacent = {}
        self.groups = []        # group id -> (net, list of element ids)
        self.spacing = {"Metal1": row.rule("M1.b"), "Metal2": row.rule("M2.b"),
                        "Cont": row.rule("Cnt.b"), "Via1": row.rule("V1.b")}
        self.fixed = {}
        self._build()

    # sizes
    def _sizes(self):
        rule = self.row.rule
        self.contact_half = rule("Cnt.a") // 2
        self.via_half = rule("V1.a") // 2
        self.landing = (self.via_half + rule("V1.c1"), self.via_half + rule("V1.c"))
        # Wires are as wide as a Via1 landing, so that a landing on a wire leaves no step for a notch.
        self.wire_half = max(rule("M1.a") // 2, self.landing[1])
        # Pads and landings come in both turns; either meets its enclosure rules whatever wires meet it, and the
        # router takes the one that leaves no notch.
        pad = (self.contact_half + rule("M1.c1"), max(self.contact_half + rule("M1.c"), self.wire_half))
        self.contact_pads = (pad, pad[::-1])
        self.landings = (self.landing, self.landing[::-1])
        self.metal2_half = max(rule("M2.a"), rule("V1.a") + 2 * rule("M2.c")) // 2
        self.metal2_pad = (self.metal2_half, self.via_half + rule("M2.c1"))

    def _build(self):
        row = self.row
        self._sizes()
        self.tracks = [row.track_y(track) for track in row.signal_tracks]
        terminals = self.devices.terminals
        signal = [terminal for terminal in terminals if terminal.net not in SUPPLIES]
        self.metal2_x = [x for x in range(row.metal2_offset, self.width, row.metal2_pitch) if 0 < x < self.width]
        xs = {terminal.x for terminal in signal} | set(self.metal2_x)
        self.xs = sorted(xs)
        self._fixed_supplies()

        # metal1 wires
        for y in self.tracks:
            for x0, x1 in zip(self.xs, self.xs[1:]):
                self._add("m1", (("m1", x0, y), ("m1", x1, y)), [("Metal1", self._wire(x0, y, x1, y))], x1 - x0)
        for x in self.xs:
            for y0, y1 in zip(self.tracks, self.tracks[1:]):
                self._add("m1", (("m1", x, y0), ("m1", x, y1)), [("Metal1", self._wire(x, y0, x, y1))],
                          (y1 - y0) * VERTICAL_FACTOR)

        # metal2 stubs and vias
        for x in self.metal2_x:
            for y0, y1 in zip(self.tracks, self.tracks[1:]):
                rect = Rect(x - self.metal2_half, y0, x + self.metal2_half, y1)
                self._add("m2", (("m2", x, y0), ("m2", x, y1)), [("Metal2", rect)], (y1 - y0) * METAL2_FACTOR)
            for y in self.tracks:
                for landing in self.landings:
                    shapes = [("Metal1", Rect.around(x, y, *landing)), ("Via1", Rect.around(x, y, self.via_half, self.via_half)),
                              ("Metal2", Rect.around(x, y, *self.metal2_pad))]
                    self._add("via", (("m1", x, y), ("m2", x, y)), shapes, VIA_COST, at=(x, y))

        # terminals
        for terminal in sorted(signal, key=lambda terminal: (terminal.net, terminal.kind, terminal.x)):
            members = []
            group = len(self.groups)
            for y in terminal.rows:
                for pad in self.contact_pads:
                    shapes = [("Metal1", Rect.around(terminal.x, y, *pad)),
                              ("Cont", Rect.around(terminal.x, y, self.contact_half, self.contact_half))]
                    members.append(self._add("contact", (("m1", terminal.x, y), ("group", group)), shapes, 0, group, (terminal.x, y)))
            if not members:
                raise AtsynError(f"the {terminal.kind} of {terminal.net} at x = {terminal.x} nm holds no contact on a track")
            self.groups.append((terminal.net, members))
        self._pin_groups = {}

        self._conflicts()

    def pin_group(self, net):
        if net not in self._pin_groups:
            group = len(self.groups)
            members = []
            for x in self.metal2_x:
                for y in self.tracks:
                    for landing in self.landings:
                        shapes = [("Metal1", Rect.around(x, y, *landing))]
                        element = self._add("pin", (("m1", x, y), ("group", group)), shapes, 0, group, (x, y))
                        self._conflicts_of(element)
                        members.append(element)
            self.groups.append((net, members))
            self._pin_groups[net] = group
        return self._pin_groups[net]

    def _wire(self, x0, y0, x1, y1):
        half = self.wire_half
        return Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def _add(self, kind, nodes, shapes, cost, terminal=-1, at=()):
        number = len(self.elements)
        self.elements.append(Element(kind, nodes, shapes, cost, terminal, at))
        for node in nodes:
            self.adjacent.setdefault(node, []).append(number)
        return number

    # supplies
    def _fixed_supplies(self):
        row = self.row
        rule = row.rule
        shapes = {net: [] for net in SUPPLIES}
        contacts = {net: [] for net in SUPPLIES}
        half = self.rail_half = row.rail_half
        shapes["VSS"].append(("Metal1", Rect(0, row.rail_bottom_y - half, self.width, row.rail_bottom_y + half)))
        shapes["VDD"].append(("Metal1", Rect(0, row.rail_top_y - half, self.width, row.rail_top_y + half)))
        for terminal in self.devices.terminals:
            if terminal.net not in SUPPLIES or terminal.kind != "diffusion":
                continue
            home = row.track_y(row.n_home if terminal.side == "n" else row.p_home)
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

    # conflicts
    def _conflicts(self):
        by_layer = {}
        for number, element in enumerate(self.elements):
            for layer, rect in element.shapes:
                by_layer.setdefault(layer, []).append((rect, number))
        self._by_layer = by_layer
        for number in range(len(self.elements)):
            self._conflicts_of(number, index=False)

    def _conflicts_of(self, number, index=True):
        element = self.elements[number]
        found = set()
        for layer, rect in element.shapes:
            space = self.spacing[layer]
            for other_rect, other in self._by_layer.get(layer, []):
                if other != number and rect.gap(other_rect) < space:
                    found.add(other)
            for net, shapes in self.fixed.items():
                for fixed_layer, fixed_rect in shapes:
                    if fixed_layer == layer and rect.gap(fixed_rect) < space:
                        element.blocked_for.add(net)
        element.conflicts = sorted(found)
        if index:
            for other in found:
                if number not in self.elements[other].conflicts:
                    self.elements[other].conflicts.append(number)
            for layer, rect in element.shapes:
                self._by_layer.setdefault(layer, []).append((rect, number))


class Router:
    def __init__(self, grid, cell, preroutes=None):
        self.grid = grid
        self.cell = cell
        self.nets = {}
        for group, (net, members) in enumerate(grid.groups):
            self.nets.setdefault(net, Net(net, [])).groups.append(group)
        for net in sorted(self.nets):
            if net in cell.ports:
                self.nets[net].groups.append(grid.pin_group(net))
        for port in cell.ports:
            if port not in SUPPLIES and port not in self.nets:
                raise AtsynError(f"port {port} of {cell.name} has no terminal to route")
        self.history = [0.0] * len(grid.elements)
        self.own_history = {net: {} for net in self.nets}
        self.users = [set() for _ in grid.elements]
        self.routes = {net: [] for net in self.nets}
        self.fixed = set()
        for net, path in sorted((preroutes or {}).items()):
            self._preroute(net, path)

    # pre-routes
    def _preroute(self, net, path):
        """A net given as a path of [layer, x, y] points, kept as it is; layer is m1, m2, contact or pin."""
        if net not in self.nets:
            raise AtsynError(f"pre-route for {net}, which {self.cell.name} does not route")
        grid, numbers = self.grid, []

        def find(kind, nodes):
            for number in grid.adjacent.get(nodes[0], []):
                element = grid.elements[number]
                if element.kind == kind and set(nodes) <= set(element.nodes):
                    if kind in ("contact", "pin") and grid.groups[element.terminal][0] != net:
                        continue
                    return number
            raise AtsynError(f"pre-route of {net}: no {kind} at {nodes}")

        for point in path:
            if len(point) != 3 or point[0] not in ("m1", "m2", "contact", "pin"):
                raise AtsynError(f"pre-route of {net}: can't read the point {point}")
        previous = None
        for point in path:
            layer, x, y = point
            if layer in ("contact", "pin"):
                numbers.append(find(layer, [("m1", x, y)]))
                layer = "m1"
            if previous is not None:
                numbers += self._between(net, previous, (layer, x, y), find)
            previous = (layer, x, y)
        reached = {grid.elements[number].terminal for number in numbers if grid.elements[number].terminal >= 0}
        missing = set(self.nets[net].groups) - reached
        if missing:
            raise AtsynError(f"pre-route of {net} leaves {len(missing)} of its terminals unreached")
        self.routes[net] = sorted(set(numbers))
        for number in self.routes[net]:
            self.users[number].add(net)
        self.fixed.add(net)

    def _between(self, net, before, after, find):
        (layer_a, x_a, y_a), (layer_b, x_b, y_b) = before, after
        if layer_a != layer_b:
            if (x_a, y_a) != (x_b, y_b):
                raise AtsynError(f"pre-route of {net}: a layer change must stay in place, not {before} to {after}")
            return [find("via", [("m1", x_a, y_a), ("m2", x_a, y_a)])]
        if x_a != x_b and y_a != y_b:
            raise AtsynError(f"pre-route of {net}: {before} to {after} is not straight")
        axis = self.grid.xs if y_a == y_b else self.grid.tracks
        low, high = sorted((x_a, x_b) if y_a == y_b else (y_a, y_b))
        stops = [value for value in axis if low <= value <= high]
        numbers = []
        for first, second in zip(stops, stops[1:]):
            nodes = [(layer_a, first, y_a), (layer_a, second, y_a)] if y_a == y_b else \
                [(layer_a, x_a, first), (layer_a, x_a, second)]
            numbers.append(find(layer_a, nodes))
        return numbers

    # costs
    def _others(self, number, net):
        others = {user for user in self.users[number] if user != net}
        for conflict in self.grid.elements[number].conflicts:
            others |= {user for user in self.users[conflict] if user != net}
        return others

    def _cost(self, number, net, present):
        element = self.grid.elements[number]
        if element.blocked_for - {net}:
            return None
        crowd = len(self._others(number, net))
        history = self.history[number] + self.own_history[net].get(number, 0)
        return (element.cost + history) * (1 + present * crowd)

    # one net
    def route_net(self, net, present):
        groups = list(self.nets[net].groups)
        start = groups.pop(0)
        used = set()
        tree = set()
        while groups:
            targets = {("group", group) for group in groups}
            sources = [("group", start)] if not tree else sorted(tree)
            found = self._search(net, sources, targets, present, used)
            if found is None:
                raise Unroutable(f"{net} can't reach all its terminals in {self.cell.name}")
            reached, elements = found
            used |= set(elements)
            for number in elements:
                tree |= {node for node in self.grid.elements[number].nodes if node[0] != "group"}
            groups.remove(reached[1])
        return sorted(used)

    def _search(self, net, sources, targets, present, used):
        elements = self.grid.elements
        best, came, heap = {}, {}, []
        counter = itertools.count()
        for node in sources:
            best[node] = 0.0
            heapq.heappush(heap, (0.0, next(counter), node))
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best[node]:
                continue
            if node in targets:
                reached, path = node, []
                while node in came:
                    node, number = came[node]
                    path.append(number)
                return reached, path
            if node[0] == "group" and node not in sources:
                continue
            for number in self.grid.adjacent.get(node, []):
                step = 0.0 if number in used else self._cost(number, net, present)
                if step is None:
                    continue
                for other in elements[number].nodes:
                    if other == node or (other[0] == "group" and other not in targets):
                        continue
                    total = cost + step
                    if total < best.get(other, float("inf")):
                        best[other] = total
                        came[other] = (node, number)
                        heapq.heappush(heap, (total, next(counter), other))
        return None

    # negotiation
    def run(self, passes=PASSES):
        present = PRESENT_START
        order = sorted(set(self.nets) - self.fixed)
        for attempt in range(passes):
            for net in order:
                for number in self.routes[net]:
                    self.users[number].discard(net)
                self.routes[net] = self.route_net(net, present)
                for number in self.routes[net]:
                    self.users[number].add(net)
            clashes = self.clashes()
            notches = self.own_notches()
            if not clashes and not notches:
                return attempt + 1
            for number in {number for pair in clashes for number in pair[:2]}:
                self.history[number] += HISTORY_SHARE * max(self.grid.elements[number].cost, VIA_COST)
            for net, numbers in notches.items():
                for number in numbers:
                    step = HISTORY_SHARE * max(self.grid.elements[number].cost, VIA_COST)
                    self.own_history[net][number] = self.own_history[net].get(number, 0) + step
            present *= PRESENT_GROWTH
        named = sorted({net for pair in self.clashes() for net in pair[2:]} | set(self.own_notches()))
        raise Unroutable(f"{self.cell.name} does not route after {passes} passes; nets in conflict: {', '.join(named)}")

    def clashes(self):
        found = []
        for number, users in enumerate(self.users):
            if len(users) > 1:
                ordered = sorted(users)
                found.append((number, number, ordered[0], ordered[1]))
            for conflict in self.grid.elements[number].conflicts:
                if conflict < number:
                    continue
                for net in users:
                    for other in self.users[conflict]:
                        if other != net:
                            found.append((number, conflict, net, other))
        return found

    def own_notches(self):
        """Elements of each net that leave a notch or a gap under the spacing rule within the net's own shapes."""
        found = {}
        for net, numbers in self.routes.items():
            by_layer = {}
            for number in numbers:
                for layer, rect in self.grid.elements[number].shapes:
                    by_layer.setdefault(layer, []).append((rect, number))
            for layer, items in by_layer.items():
                region = _region([rect for rect, _ in items])
                for pair in region.space_check(self.grid.spacing[layer]).each():
                    marker = pair.bbox()
                    near = Rect(marker.left - 1, marker.bottom - 1, marker.right + 1, marker.top + 1)
                    owners = {number for rect, number in items if rect.gap(near) == 0}
                    found.setdefault(net, set()).update(owners)
        return found


# finishing

def _region(rects):
    import klayout.db as db
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return region.merged()


def check_layer(by_net, space, width, area):
    """Spacing, notch, width and area faults of one layer, as text; the nets' shapes must not touch."""
    faults = []
    regions = {net: _region(rects) for net, rects in by_net.items() if rects}
    for net, region in sorted(regions.items()):
        for pair in region.space_check(space).each():
            faults.append(f"{net}: space {pair.first.bbox()} {pair.second.bbox()}")
        for pair in region.width_check(width).each():
            faults.append(f"{net}: width {pair.first.bbox()}")
        for polygon in region.each():
            if polygon.area() < area:
                faults.append(f"{net}: area {polygon.area() / 1e6:.4f} um2 at {polygon.bbox()}")
    for (net_a, region_a), (net_b, region_b) in itertools.combinations(sorted(regions.items()), 2):
        if not (region_a & region_b).is_empty():
            faults.append(f"{net_a} and {net_b} touch at {(region_a & region_b).bbox()}")
        for pair in region_a.separation_check(region_b, space).each():
            faults.append(f"{net_a} and {net_b}: space {pair.first.bbox()} {pair.second.bbox()}")
    return faults


def _grow(by_net, net, space, width, least, grid_step, limit):
    """Lengthen the pieces of a net that are under the area rule, along their own direction."""
    for _ in range(len(by_net[net]) + 1):
        region = _region(by_net[net])
        small = [polygon for polygon in region.each() if polygon.area() < least]
        if not small:
            return
        polygon = small[0]
        box = polygon.bbox()
        inside = [rect for rect in by_net[net] if _box(rect).inside(box)]
        candidates = []
        for rect in sorted(inside, key=lambda rect: -max(rect.x1 - rect.x0, rect.y1 - rect.y0)):
            sideways = [(1, 0, 0, 0), (0, 0, 1, 0)]
            upright = [(0, 0, 0, 1), (0, 1, 0, 0)]
            lying = rect.x1 - rect.x0 >= rect.y1 - rect.y0
            for direction in (sideways + upright if lying else upright + sideways):
                grown = _lengthen(rect, direction, by_net[net], least, grid_step)
                if grown:
                    candidates.append((rect, grown))
        for rect, grown in candidates:
            if grown.x0 < limit.x0 or grown.x1 > limit.x1 or grown.y0 < limit.y0 or grown.y1 > limit.y1:
                continue
            trial = dict(by_net)
            trial[net] = [grown if other == rect else other for other in by_net[net]]
            if not check_layer(trial, space, width, 0):
                by_net[net] = trial[net]
                break
        else:
            raise AtsynError(f"{net}'s piece at {box} is under the area rule and can't grow along its track")


def _lengthen(rect, direction, rects, least, grid_step, reach=2000):
    """rect moved out one grid step at a time on one side until its piece meets the area rule, or None."""
    left, bottom, right, top = direction
    for steps in range(1, reach // grid_step + 1):
        grown = Rect(rect.x0 - left * steps * grid_step, rect.y0 - bottom * steps * grid_step,
                     rect.x1 + right * steps * grid_step, rect.y1 + top * steps * grid_step)
        pieces = _region([grown if other == rect else other for other in rects])
        if all(polygon.area() >= least for polygon in pieces.each() if polygon.bbox().overlaps(
                _box(grown)) or polygon.bbox().touches(_box(grown))):
            return grown
    return None


def _box(rect):
    import klayout.db as db
    return db.Box(rect.x0, rect.y0, rect.x1, rect.y1)


def finish(grid, router):
    """Shapes of every net, with small pieces grown to their area rule, checked for spacing."""
    row = grid.row
    metal1, metal2, contacts, vias, pins = {}, {}, {}, {}, {}
    for net, shapes in grid.fixed.items():
        metal1[net] = [rect for layer, rect in shapes if layer == "Metal1"]
        contacts[net] = list(grid.fixed_contacts[net])
        metal2[net], vias[net] = [], []
    for net, numbers in router.routes.items():
        metal1.setdefault(net, []), metal2.setdefault(net, []), contacts.setdefault(net, []), vias.setdefault(net, [])
        for number in numbers:
            element = grid.elements[number]
            for layer, rect in element.shapes:
                if layer == "Metal1":
                    metal1[net].append(rect)
                elif layer == "Metal2":
                    metal2[net].append(rect)
            if element.kind == "contact":
                contacts[net].append(element.at)
            elif element.kind == "via":
                vias[net].append(element.at)
            elif element.kind == "pin":
                pins[net] = element.at

    limit1 = Rect(row.rule("M1.b") // 2, row.rail_bottom_y, grid.width - row.rule("M1.b") // 2, row.rail_top_y)
    limit2 = Rect(row.rule("M2.b") // 2, row.rail_bottom_y, grid.width - row.rule("M2.b") // 2, row.rail_top_y)
    step = row.rule("grid")
    for net in sorted(router.routes):
        _grow(metal1, net, row.rule("M1.b"), row.rule("M1.a"), _area(row, "M1.d"), step, limit1)
        if metal2[net]:
            _grow(metal2, net, row.rule("M2.b"), row.rule("M2.a"), _area(row, "M2.d"), step, limit2)

    faults = check_layer(metal1, row.rule("M1.b"), row.rule("M1.a"), _area(row, "M1.d"))
    faults += check_layer(metal2, row.rule("M2.b"), row.rule("M2.a"), _area(row, "M2.d"))
    half = row.rule("Cnt.a") // 2
    faults += check_layer({f"{net}#{number}": [Rect.around(x, y, half, half)] for net, points in contacts.items()
                           for number, (x, y) in enumerate(points)}, row.rule("Cnt.b"), row.rule("Cnt.a"), 0)
    half = row.rule("V1.a") // 2
    faults += check_layer({f"{net}#{number}": [Rect.around(x, y, half, half)] for net, points in vias.items()
                           for number, (x, y) in enumerate(points)}, row.rule("V1.b"), row.rule("V1.a"), 0)
    if faults:
        raise AtsynError("the routed cell breaks rules that the router keeps:\n  " + "\n  ".join(faults[:20]))
    return Routing(grid.width, contacts, vias, pins, metal1, metal2)


def _area(row, name):
    return row.rules.nm2(name)


def route(row, cell, placement, devices, passes=PASSES, preroutes=None):
    grid = Grid(row, placement.width, devices)
    router = Router(grid, cell, preroutes)
    router.passes_used = router.run(passes)
    return finish(grid, router), router
