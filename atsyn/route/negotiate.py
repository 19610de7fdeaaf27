"""A fast first try at a routing: negotiated congestion (PathFinder) over the elements of a Grid."""

import dataclasses
import itertools

import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from atsyn.route.finish import own_faults, pieces

# rip-up and reroute passes before the try is given up
ITERATIONS = 100
# An element costs its length in nm, plus FLOOR so that a free pin landing can still be priced, plus its
# history, times one plus PRESENT for each holding that it clashes with. PRESENT grows by GROWTH each pass.
FLOOR = 50
PRESENT = 1.0
GROWTH = 1.3
# Present cost stops growing at its value in the last of ITERATIONS passes. Past that a cheap element's weight
# is lost in rounding against the path costs, and the walk back over tied arcs can find no arc into a node.
PRESENT_CAP = PRESENT * GROWTH ** (ITERATIONS - 1)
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


@dataclasses.dataclass
class Search:
    """One net's directed graph on the nodes of the grid, an arc for each way along each element that the net may
    use. Parallel elements (the two turns of a contact or landing) share one arc, which takes the cheaper weight."""
    numbers: np.ndarray     # the elements that the net may use
    ways: np.ndarray        # each way, sorted by tail, head and element, as an index into numbers
    starts: np.ndarray      # first way of each arc, and one past the last
    graph: csr_matrix       # weights refreshed before each search
    into: tuple             # pointers by head, then the ways into each node and their tails, by element
    arrivals: dict = dataclasses.field(default_factory=dict)   # node -> [(way, tail)], filled on first use

    def arriving(self, node):
        if node not in self.arrivals:
            pointers, ways, tails = self.into
            low, high = pointers[node], pointers[node + 1]
            self.arrivals[node] = list(zip(ways[low:high].tolist(), tails[low:high].tolist()))
        return self.arrivals[node]


def _neighbours(pairs, count, itself=False):
    """For each element, the elements paired with it (itself included if asked), as an index array."""
    pairs = np.fromiter(itertools.chain.from_iterable(pairs), dtype=np.int64, count=2 * len(pairs)).reshape(-1, 2)
    rows = [pairs[:, 0], pairs[:, 1]] + ([np.arange(count)] if itself else [])
    columns = [pairs[:, 1], pairs[:, 0]] + ([np.arange(count)] if itself else [])
    rows, columns = np.concatenate(rows), np.concatenate(columns)
    matrix = csr_matrix((np.ones(len(rows), dtype=np.int8), (rows, columns)), shape=(count, count))
    matrix.sum_duplicates()
    return [matrix.indices[matrix.indptr[number]:matrix.indptr[number + 1]] for number in range(count)]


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
        self.close = _neighbours(grid.between, count, itself=True)
        self.nearby = _neighbours(grid.any, count)
        self.base = np.array([element.cost + FLOOR for element in grid.elements], dtype=float)
        self.nodes = {}
        for element in grid.elements:
            for node in element.nodes:
                self.nodes.setdefault(node, len(self.nodes))
        self.names = list(self.nodes)
        self.ends = np.array([[self.nodes[node] for node in element.nodes] for element in grid.elements],
                             dtype=np.int64).reshape(-1, 2)
        wire = np.array([element.kind in ("m1", "m2") for element in grid.elements])
        self.wires = {net: np.array([number for number in numbers if wire[number]], dtype=np.int64)
                      for net, numbers in self.usable.items()}

        # pressure on each element from what the nets hold
        self.crowd = np.zeros(count, dtype=np.int64)
        self.own = {net: np.zeros(count, dtype=np.int64) for net in self.nets}
        self.near = np.zeros(count, dtype=np.int64)
        self.history = np.zeros(count)
        self.penalty = {net: np.zeros(count) for net in self.nets}
        self.present = PRESENT
        self.held = {net: set() for net in self.nets}
        self.holding = {net: np.zeros(count, dtype=bool) for net in self.nets}
        self.complete = {net: False for net in self.nets}
        self.unmended = set()
        self.faults = {net: [] for net in self.nets}
        self.seen = {}
        self.pieces = {net: [nodes for _, nodes in pieces(grid, self.fixed[net])] for net in self.nets}
        self.searches = {net: self._search(net) for net in sorted(self.nets)}
        for net in sorted(self.nets):
            self._take(net, sorted(self.fixed[net]))

    def _search(self, net):
        grid, nodes = self.grid, self.nodes
        numbers = np.array(self.usable[net], dtype=np.int64)
        poly = np.array([grid.elements[number].kind == "poly" for number in numbers], dtype=bool)
        group = np.zeros(len(nodes), dtype=bool)
        group[[number for node, number in nodes.items() if node[0] == "group"]] = True
        own = np.zeros(len(nodes), dtype=bool)
        own[[nodes[("group", number)] for number in self.nets[net] if ("group", number) in nodes]] = True
        root = nodes.get(("group", self.nets[net][0]), -1)

        index = np.arange(len(numbers))
        tails = np.concatenate([self.ends[numbers, 0], self.ends[numbers, 1]])
        heads = np.concatenate([self.ends[numbers, 1], self.ends[numbers, 0]])
        ways = np.concatenate([index, index])
        # a group node other than the root is left only along poly, and another net's group node is never entered
        keep = ~(group[tails] & (tails != root) & ~poly[ways]) & ~(group[heads] & ~own[heads])
        tails, heads, ways = tails[keep], heads[keep], ways[keep]
        order = np.lexsort((ways, heads, tails))
        tails, heads, ways = tails[order], heads[order], ways[order]

        first = np.ones(len(ways), dtype=bool)
        first[1:] = (tails[1:] != tails[:-1]) | (heads[1:] != heads[:-1])
        starts = np.flatnonzero(first)
        pointers = np.zeros(len(nodes) + 1, dtype=np.int32)
        np.cumsum(np.bincount(tails[starts], minlength=len(nodes)), out=pointers[1:])
        graph = csr_matrix((np.zeros(len(starts)), heads[starts].astype(np.int32), pointers),
                           shape=(len(nodes), len(nodes)))
        by_head = np.lexsort((ways, heads))
        into = np.zeros(len(nodes) + 1, dtype=np.int64)
        np.cumsum(np.bincount(heads, minlength=len(nodes)), out=into[1:])
        return Search(numbers, ways, np.append(starts, len(ways)), graph, (into, ways[by_head], tails[by_head]))

    # holdings
    def _change(self, net, numbers, step):
        if len(numbers) == 1:
            np.add.at(self.crowd, self.close[numbers[0]], step)
            np.add.at(self.own[net], self.close[numbers[0]], step)
            np.add.at(self.near, self.nearby[numbers[0]], step)
        else:
            count = len(self.crowd)
            close = step * np.bincount(np.concatenate([self.close[number] for number in numbers]), minlength=count)
            self.crowd += close
            self.own[net] += close
            self.near += step * np.bincount(np.concatenate([self.nearby[number] for number in numbers]), minlength=count)
        self.holding[net][numbers] = step > 0

    def _take(self, net, numbers):
        numbers = [number for number in numbers if number not in self.held[net]]
        if numbers:
            self.held[net].update(numbers)
            self._change(net, numbers, 1)

    def _release(self, net, numbers):
        numbers = [number for number in numbers if number in self.held[net]]
        if numbers:
            self.held[net].difference_update(numbers)
            self._change(net, numbers, -1)

    def _crowding(self, net, numbers):
        return self.crowd[numbers] - self.own[net][numbers] + self.near[numbers]

    def clashes(self, net, number):
        """Holdings that would clash with net holding number: other nets on it or too close, any net too close."""
        return int(self._crowding(net, number))

    def _weights(self, net, numbers):
        base = self.base[numbers] + self.history[numbers] + self.penalty[net][numbers]
        return base * (1 + self.present * self._crowding(net, numbers))

    def _cost(self, net, number):
        return float(self._weights(net, number))

    # one net
    def _route(self, net):
        grid = self.grid
        self._release(net, sorted(self.held[net] - self.fixed[net]))
        groups = self.nets[net]
        root = ("group", groups[0])

        # pieces of the pre-route, joined to the tree once reached
        fixed = self.pieces[net]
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
            self._take(net, path)
            for number in path:
                tree.update(grid.elements[number].nodes)
            for piece in [piece for piece in targets if piece & tree]:
                tree |= piece
                targets.remove(piece)

        self._add_pads(net)
        self.complete[net] = True
        # A crowded net will be routed again, so its own faults are looked for only once it stands clear.
        if self._crowding(net, np.array(sorted(self.held[net]), dtype=np.int64)).any():
            self.faults[net] = []
            self.unmended.add(net)
            return
        self.unmended.discard(net)
        self._mend(net)

    def _nearest(self, net, tree, targets):
        """Dijkstra from every node of the tree to the nearest node of a target; the elements of that path."""
        search, nodes = self.searches[net], self.nodes
        weights = self._weights(net, search.numbers)
        # what the net holds lies in the tree or in a target already
        weights[self.holding[net][search.numbers]] = np.inf
        if len(search.ways):
            search.graph.data[:] = np.minimum.reduceat(weights[search.ways], search.starts[:-1])
        sources = sorted(nodes[node] for node in tree)
        goal = sorted({nodes[node] for piece in targets for node in piece})
        distance = dijkstra(search.graph, directed=True, indices=sources, min_only=True)
        reach = distance[goal]
        nearest = reach.min(initial=np.inf)
        if not np.isfinite(nearest):
            return None
        ends = [node for node, cost in zip(goal, reach) if cost == nearest]
        try:
            path = self._trace(search, set(sources), ends, distance.tolist(), weights.tolist())
        except (ValueError, RecursionError):
            # no arc left into a node once rounding has eaten a weight; the net counts as unfinished
            return None
        return search.numbers[path].tolist()

    def _trace(self, search, sources, ends, distance, weights):
        """The path to the nearest target, as ways. Where costs tie, it is the path that a binary heap keyed on
        (cost, element number) finds: of the tied targets the one popped first, and into each node the arc from the
        tail popped first. The routes then don't depend on the order in which scipy's heap pops equal costs."""
        names, arrival = self.names, {}

        def key(node):
            return (0.0, -1, names[node]) if node in sources else (distance[node], arc(node)[0], names[node])

        def arc(node):
            if node not in arrival:
                cost = distance[node]
                # Only a tail strictly nearer can lead here. Once present costs have grown large, a weight can be
                # lost in rounding, and a tie on equal distances would then go round in a loop.
                before = [(distance[tail], way, tail) for way, tail in search.arriving(node) if distance[tail] < cost]
                tight = [item for item in before if item[0] + weights[item[1]] == cost] or \
                    [min(before, key=lambda item: (item[0] + weights[item[1]], item[1]))]
                least = min(tight)[0]
                tight = [(way, tail) for before, way, tail in tight if before == least]
                if len({tail for _, tail in tight}) > 1:
                    arrival[node] = min((key(tail), way, tail) for way, tail in tight)[1:]
                else:
                    arrival[node] = tight[0]
            return arrival[node]

        node = min(ends, key=key)
        path = []
        while node not in sources:
            way, node = arc(node)
            path.append(way)
        return path[::-1]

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
                self._take(net, [choices[0][1]])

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
        """Own faults of the net as it stands, each offering as mends only the unused wires that touch the net,
        which are all that _mend tries. Routes come back often, so the answers are kept."""
        held = tuple(sorted(self.held[net]))
        if (net, held) not in self.seen:
            touched = np.zeros(len(self.nodes), dtype=bool)
            touched[self.ends[list(held)].ravel()] = True
            wires = self.wires[net]
            spare = wires[(touched[self.ends[wires, 0]] | touched[self.ends[wires, 1]]) & ~self.holding[net][wires]]
            self.seen[net, held] = own_faults(self.grid, {net: list(held)}, {net: spare.tolist()})
        return self.seen[net, held]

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
                self._take(net, [number])
                after = self._faults(net)
                if len(after) < len(faults):
                    faults = after
                    break
                self._release(net, [number])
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
            # nets that were crowded when routed but stand clear now
            for net in sorted(self.unmended):
                if self.complete[net] and not self._crowding(net, np.array(sorted(self.held[net]), dtype=np.int64)).any():
                    self.unmended.discard(net)
                    self._mend(net)

            crowded = {}
            for net in order:
                numbers = np.array(sorted(self.held[net]), dtype=np.int64)
                crowded[net] = numbers[self._crowding(net, numbers) > 0].tolist()
                self.history[crowded[net]] += HISTORY
            faulty = set()
            for net in order:
                for _, held, _, _ in self.faults[net]:
                    faulty.add(net)
                    for number in held:
                        if number not in self.fixed[net]:
                            self.penalty[net][number] += FAULT
                for number in self._bare_pads(net):
                    faulty.add(net)
                    self.penalty[net][number] += FAULT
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
            self.present = min(self.present * GROWTH, PRESENT_CAP)
        return Outcome(self.routes(), {}, False, iterations, reason, troubled)

    def _tidy(self, order):
        """Each net routed once more on its own costs alone, kept where shorter and still clean."""
        history, self.history = self.history, np.zeros_like(self.history)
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
            self._release(net, sorted(self.held[net] - self.fixed[net]))
            self._take(net, before)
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

