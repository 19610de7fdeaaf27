"""A fast first try at a routing: negotiated congestion (PathFinder) over the elements of a Grid."""

import dataclasses
import heapq

from atsyn.route.finish import own_faults, pieces

# rip-up and reroute passes before the try is given up
ITERATIONS = 100
# An element costs its length in nm, plus FLOOR so that a free pin landing can still be priced, plus its
# history, times one plus PRESENT for each holding that it clashes with. PRESENT grows by GROWTH each pass.
FLOOR = 50
PRESENT = 1.0
GROWTH = 1.3
HISTORY = 300
# cost added for one net on each element of a fault that it can't mend in place
FAULT = 500
# present cost while tidying a clean routing, high enough that no net crowds another
TIDY = 1e4
# passes without fewer clashes than the best so far before the try is given up
STALL = 30
# passes of in-place mending of own faults
MENDS = 4

PADS = ("contact", "via", "pin")


@dataclasses.dataclass
class Outcome:
    routes: dict        # net -> sorted element numbers
    flows: dict         # (net, number, tail node) -> units of flow
    clean: bool         # no crowding, pads and own faults all kept
    iterations: int
    reason: str = ""
    troubled: list = dataclasses.field(default_factory=list)    # nets still crowded or faulty at the end


class Negotiator:
    """Each net is grown from its first terminal group by Dijkstra to the nearest group not yet reached. Nets may
    crowd each other at first, and every pass makes crowded elements dearer and routes all nets again. What comes
    out is only a candidate for the CP-SAT model to check, and a failure here proves nothing."""

    def __init__(self, grid, usable, fixed=None):
        self.grid = grid
        self.nets = {}
        for number, group in enumerate(grid.groups):
            self.nets.setdefault(group.net, []).append(number)
        self.fixed = {net: set((fixed or {}).get(net, ())) for net in self.nets}
        self.allowed = {net: set() for net in self.nets}
        for number, nets in usable.items():
            for net in nets:
                self.allowed[net].add(number)
        self.usable = {net: sorted(numbers) for net, numbers in self.allowed.items()}

        count = len(grid.elements)
        self.between = [[] for _ in range(count)]
        for first, second in grid.between:
            self.between[first].append(second)
            self.between[second].append(first)
        self.any = [[] for _ in range(count)]
        for first, second in grid.any:
            self.any[first].append(second)
            self.any[second].append(first)
        self.near_sets = [set(numbers) for numbers in self.any]

        # pressure on each element from what the nets hold
        self.crowd = [0] * count
        self.crowd_by = [{} for _ in range(count)]
        self.near = [0] * count
        self.history = [0.0] * count
        self.penalty = {}
        self.present = PRESENT
        self.held = {net: set() for net in self.nets}
        self.complete = {net: False for net in self.nets}
        self.faults = {net: [] for net in self.nets}
        self.seen = {}
        for net in sorted(self.nets):
            for number in sorted(self.fixed[net]):
                self._take(net, number)

    # holdings
    def _take(self, net, number):
        self.held[net].add(number)
        for other in [number] + self.between[number]:
            self.crowd[other] += 1
            self.crowd_by[other][net] = self.crowd_by[other].get(net, 0) + 1
        for other in self.any[number]:
            self.near[other] += 1

    def _release(self, net, number):
        self.held[net].discard(number)
        for other in [number] + self.between[number]:
            self.crowd[other] -= 1
            self.crowd_by[other][net] -= 1
        for other in self.any[number]:
            self.near[other] -= 1

    def clashes(self, net, number):
        """Holdings that would clash with net holding number: other nets on it or too close, any net too close."""
        return self.crowd[number] - self.crowd_by[number].get(net, 0) + self.near[number]

    def _cost(self, net, number):
        base = self.grid.elements[number].cost + FLOOR + self.history[number] + self.penalty.get((net, number), 0)
        return base * (1 + self.present * self.clashes(net, number))

    # one net
    def _route(self, net):
        grid = self.grid
        for number in sorted(self.held[net] - self.fixed[net]):
            self._release(net, number)
        groups = self.nets[net]
        root = ("group", groups[0])

        # pieces of the pre-route, joined to the tree once reached
        fixed = [nodes for held, nodes in pieces(grid, self.fixed[net])]
        tree = {root}
        targets = []
        for piece in fixed:
            if root in piece:
                tree |= piece
            else:
                targets.append(piece)
        covered = set().union(*fixed) if fixed else set()
        targets += [{("group", group)} for group in groups[1:] if ("group", group) not in covered]

        while targets:
            path = self._nearest(net, tree, targets)
            if path is None:
                self.complete[net] = False
                self.faults[net] = []
                return
            for number in path:
                self._take(net, number)
                tree.update(grid.elements[number].nodes)
            for piece in [piece for piece in targets if piece & tree]:
                tree |= piece
                targets.remove(piece)

        self._add_pads(net)
        self.complete[net] = True
        self._mend(net)

    def _nearest(self, net, tree, targets):
        """Dijkstra from every node of the tree to the nearest node of a target; the elements of that path."""
        grid, allowed, held = self.grid, self.allowed[net], self.held[net]
        goal = set().union(*targets)
        root = ("group", self.nets[net][0])
        distance = {node: 0.0 for node in tree}
        before = {}
        heap = [(0.0, -1, node) for node in sorted(tree)]
        heapq.heapify(heap)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > distance[node]:
                continue
            if node in goal:
                path = []
                while node in before:
                    number, node = before[node]
                    path.append(number)
                return path[::-1]
            sink = node[0] == "group" and node != root
            for number in grid.adjacent.get(node, ()):
                if number not in allowed or number in held or sink and grid.elements[number].kind != "poly":
                    continue
                first, second = grid.elements[number].nodes
                other = second if first == node else first
                if other[0] == "group" and other not in goal:
                    continue
                step = cost + self._cost(net, number)
                if self.any[number]:
                    step += self._cost(net, number) * self.present * self._on_path(before, node, number)
                if step < distance.get(other, float("inf")):
                    distance[other] = step
                    before[other] = (number, node)
                    heapq.heappush(heap, (step, number, other))
        return None

    def _on_path(self, before, node, number):
        """Elements on the path to node that no net may hold together with number, its own included."""
        count = 0
        near = self.near_sets[number]
        while node in before:
            previous, node = before[node]
            count += previous in near
        return count

    def _add_pads(self, net):
        """A wire of the net beside each pad that has none, the cheapest one."""
        grid = self.grid
        for number in sorted(self.held[net]):
            element = grid.elements[number]
            if element.kind not in PADS:
                continue
            node = element.nodes[0] if element.nodes[0][0] == "m1" else element.nodes[1]
            wires = [other for other in grid.adjacent.get(node, ()) if grid.elements[other].kind == "m1"]
            if any(other in self.held[net] for other in wires):
                continue
            choices = sorted((self._cost(net, other), other) for other in wires if other in self.allowed[net])
            if choices:
                self._take(net, choices[0][1])

    # rules beyond crowding
    def _bare_pads(self, net):
        grid, held = self.grid, self.held[net]
        bare = []
        for number in sorted(held):
            element = grid.elements[number]
            if element.kind in PADS:
                node = element.nodes[0] if element.nodes[0][0] == "m1" else element.nodes[1]
                if not any(grid.elements[other].kind == "m1" and other in held for other in grid.adjacent[node]):
                    bare.append(number)
        return bare

    def _faults(self, net):
        """Own faults of the net as it stands; routes come back often, so the answers are kept."""
        key = (net, tuple(sorted(self.held[net])))
        if key not in self.seen:
            self.seen[key] = own_faults(self.grid, {net: list(key[1])}, self.usable)
        return self.seen[key]

    def _mend(self, net):
        """Own faults of one net mended with the cheapest unused wire that touches the tree and leaves fewer
        faults, crowded or not; the faults left over."""
        grid = self.grid
        faults = self._faults(net)
        for _ in range(MENDS):
            if not faults:
                break
            nodes = {node for number in self.held[net] for node in grid.elements[number].nodes}
            unused = sorted({number for _, _, numbers, _ in faults for number in numbers})
            choices = sorted((self._cost(net, number), number) for number in unused
                             if grid.elements[number].kind in ("m1", "m2") and nodes & set(grid.elements[number].nodes))
            for _, number in choices:
                self._take(net, number)
                after = self._faults(net)
                if len(after) < len(faults):
                    faults = after
                    break
                self._release(net, number)
            else:
                break
        self.faults[net] = faults
        return faults

    # the passes
    def run(self, iterations=ITERATIONS):
        order = sorted(self.nets)
        reason, troubled = "", []
        least, least_at = None, 0
        for iteration in range(1, iterations + 1):
            shift = (iteration - 1) % len(order)
            for net in order[shift:] + order[:shift]:
                self._route(net)

            crowded = {net: sorted(number for number in self.held[net] if self.clashes(net, number))
                       for net in order}
            for numbers in crowded.values():
                for number in numbers:
                    self.history[number] += HISTORY
            faulty = set()
            for net in order:
                for _, held, _, _ in self.faults[net]:
                    faulty.add(net)
                    for number in held:
                        if number not in self.fixed[net]:
                            self.penalty[net, number] = self.penalty.get((net, number), 0) + FAULT
                for number in self._bare_pads(net):
                    faulty.add(net)
                    self.penalty[net, number] = self.penalty.get((net, number), 0) + FAULT
                if not self.complete[net]:
                    faulty.add(net)
            if not faulty and not any(crowded.values()):
                self._tidy(order)
                return Outcome(self.routes(), self.flows(), True, iteration)
            reason = ("crowding" if any(crowded.values()) else "unfinished nets" if not all(self.complete.values())
                      else "own faults" if any(self.faults.values()) else "bare pads")
            troubled = sorted(faulty | {net for net, numbers in crowded.items() if numbers})
            # a net with no path even through crowded elements will find none in later passes
            if not all(self.complete.values()):
                return Outcome(self.routes(), {}, False, iteration, "unfinished nets", troubled)
            clashes = sum(len(numbers) for numbers in crowded.values())
            if least is None or clashes < least:
                least, least_at = clashes, iteration
            elif iteration - least_at >= STALL:
                return Outcome(self.routes(), {}, False, iteration, f"{reason}, no progress", troubled)
            self.present *= GROWTH
        return Outcome(self.routes(), {}, False, iterations, reason, troubled)

    def _tidy(self, order):
        """Each net routed once more on its own costs alone, kept where shorter and still clean."""
        history, self.history = self.history, [0.0] * len(self.history)
        self.present = TIDY
        for net in order:
            before = sorted(self.held[net])
            length = sum(self.grid.elements[number].cost for number in before)
            self._route(net)
            after = sorted(self.held[net])
            if (self.complete[net] and sum(self.grid.elements[number].cost for number in after) < length
                    and not any(self.clashes(net, number) for number in after)
                    and not self._bare_pads(net) and not self.faults[net]):
                continue
            for number in sorted(self.held[net] - self.fixed[net]):
                self._release(net, number)
            for number in before:
                if number not in self.held[net]:
                    self._take(net, number)
            self.faults[net] = []
        self.history = history

    def routes(self):
        return {net: sorted(numbers) for net, numbers in sorted(self.held.items()) if numbers}

    def flows(self):
        """Flows of the CP-SAT model for these trees: the groups below each element, and one unit both ways on an
        element that leads to none, which the model takes as held and joined."""
        grid = self.grid
        found = {}
        for net, groups in sorted(self.nets.items()):
            root = ("group", groups[0])
            touching = {}
            for number in sorted(self.held[net]):
                for node in grid.elements[number].nodes:
                    touching.setdefault(node, []).append(number)
            parent, order, seen = {}, [root], {root}
            for node in order:
                sink = node[0] == "group" and node != root
                for number in touching.get(node, ()):
                    if sink and grid.elements[number].kind != "poly":
                        continue
                    first, second = grid.elements[number].nodes
                    other = second if first == node else first
                    if other not in seen:
                        seen.add(other)
                        parent[other] = (number, node)
                        order.append(other)
            below = {node: 1 if node[0] == "group" and node != root else 0 for node in order}
            for node in reversed(order[1:]):
                below[parent[node][1]] += below[node]
            tree = {}
            for node in order[1:]:
                number, tail = parent[node]
                tree[number] = (tail, node, below[node])
            for number in sorted(self.held[net]):
                first, second = grid.elements[number].nodes
                if number in tree and tree[number][2] > 0:
                    tail, head, units = tree[number]
                    found[net, number, tail] = units
                    found[net, number, head] = 0
                else:
                    found[net, number, first] = 1
                    found[net, number, second] = 1
        return found

