"""Device placement: P and N devices on shared-diffusion Euler trails with a common gate order."""

import dataclasses
import math
from functools import lru_cache

import networkx

from atsyn.errors import AtsynError

EXHAUSTIVE_LIMIT = 8
# complete orders compared for wire length, a bound by count
SEARCH_LIMIT = 20000


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    index: int
    count: int
    kind: str
    gate: str
    left: str
    right: str
    w: int
    l: int


@dataclasses.dataclass
class Column:
    gate: str
    p: Finger = None
    n: Finger = None
    x: int = 0

    def side(self, kind):
        return self.p if kind == "p" else self.n


@dataclasses.dataclass
class Diffusion:
    """A diffusion region of one side: between two gate columns, or at the end of a run."""
    kind: str
    net: str
    left: int   # column index of the device on its left, or None at a run's left end
    right: int  # column index of the device on its right, or None at a run's right end
    contacted: bool


@dataclasses.dataclass
class Placement:
    cell: str
    columns: list
    diffusions: list
    width: int = 0


# folding

def fold(cell, row):
    """Each device as one or more equal fingers that fit its band."""
    fingers = []
    for device in sorted(cell.devices, key=lambda device: device.name):
        if device.w < row.min_width:
            raise AtsynError(f"{device.name} is {device.w} nm wide; a contacted device needs at least {row.min_width} nm")
        if device.l < row.rule("Gat.a"):
            raise AtsynError(f"{device.name} has L = {device.l} nm, below Gat.a")
        if device.l % (2 * row.rule("grid")):
            raise AtsynError(f"{device.name} has L = {device.l} nm; a gate centred on the grid needs L in steps of "
                             f"{2 * row.rule('grid')} nm")
        widest = row.max_width(device.kind)
        count = math.ceil(device.w / widest)
        grid = row.rule("grid")
        width = device.w // count // grid * grid
        if width < row.min_width:
            raise AtsynError(f"{device.name} folds into fingers narrower than {row.min_width} nm")
        for index in range(count):
            fingers.append(Finger(device.name, index, count, device.kind, device.gate,
                                  device.source, device.drain, width, device.l))
    return fingers


def graph(fingers):
    """A diffusion multigraph: nets are nodes and fingers are edges."""
    result = networkx.MultiGraph()
    for number, finger in enumerate(fingers):
        result.add_edge(finger.left, finger.right, key=number, finger=finger)
    return result


def breaks_ahead(fingers, end=None):
    """Least number of breaks that the remaining fingers of one side force. Every connected part needs
    max(1, odd nodes / 2) trails; the first trail is free when the side has not started (end is None)
    or when it can continue from the current end."""
    remaining = graph(fingers)
    trails = 0
    for part in networkx.connected_components(remaining):
        odd = sum(1 for node in part if remaining.degree(node) % 2)
        trails += max(1, odd // 2)
    free = end is None or end in remaining
    return max(0, trails - int(free))


# trail search

def _orientations(finger):
    yield finger.left, finger.right
    if finger.left != finger.right:
        yield finger.right, finger.left


def _side_options(edges, used, end, gate):
    """(index, left net, right net, breaks) for each unused edge with this gate, and None for an empty side."""
    options = []
    for index, finger in enumerate(edges):
        if used >> index & 1 or finger.gate != gate:
            continue
        for left, right in _orientations(finger):
            continuing = end is not None and left == end
            options.append((index, left, right, bool(used) and not continuing))
    return options


def _moves(p_edges, n_edges, state):
    used_p, used_n, end_p, end_n = state
    gates = sorted({finger.gate for index, finger in enumerate(p_edges) if not used_p >> index & 1}
                   | {finger.gate for index, finger in enumerate(n_edges) if not used_n >> index & 1})
    for gate in gates:
        p_options = _side_options(p_edges, used_p, end_p, gate) + [None]
        n_options = _side_options(n_edges, used_n, end_n, gate) + [None]
        for p in p_options:
            for n in n_options:
                if p is None and n is None:
                    continue
                cost = 1 + int(bool(p and p[3]) or bool(n and n[3]))
                next_state = (used_p | (1 << p[0]) if p else used_p, used_n | (1 << n[0]) if n else used_n,
                              p[2] if p else end_p, n[2] if n else end_n)
                yield cost, (gate, p, n), next_state


def _exhaustive(p_edges, n_edges):
    """Fewest columns and breaks by dynamic programming; among the orders that reach it, the shortest wiring."""
    full_p, full_n = (1 << len(p_edges)) - 1, (1 << len(n_edges)) - 1

    @lru_cache(maxsize=None)
    def least(state):
        if state[0] == full_p and state[1] == full_n:
            return 0
        return min(cost + least(next_state) for cost, move, next_state in _moves(p_edges, n_edges, state))

    start = (0, 0, None, None)
    target = least(start)
    found = {"best": None, "leaves": 0}

    def walk(state, spent, moves):
        if found["leaves"] >= SEARCH_LIMIT:
            return
        if state[0] == full_p and state[1] == full_n:
            found["leaves"] += 1
            key = _span(moves)
            if found["best"] is None or key < found["best"][0]:
                found["best"] = (key, moves)
            return
        for cost, move, next_state in _moves(p_edges, n_edges, state):
            if spent + cost + least(next_state) == target:
                walk(next_state, spent + cost, moves + (move,))

    walk(start, 0, ())
    return found["best"][1]


def _nets(move):
    """The gate net and the diffusion nets of one column."""
    gate, p, n = move
    return {gate} | {net for side in (p, n) if side for net in side[1:3]}


def _span(moves):
    """Total column span of the signal nets, the placer's estimate of wire length."""
    seen = {}
    for index, move in enumerate(moves):
        for net in _nets(move) - {"VDD", "VSS"}:
            seen.setdefault(net, []).append(index)
    return sum(max(places) - min(places) for places in seen.values())


def _greedy(p_edges, n_edges):
    """Cheapest next column; ties go to paired columns that continue both trails and touch the nets just placed."""
    full_p, full_n = (1 << len(p_edges)) - 1, (1 << len(n_edges)) - 1
    state, moves = (0, 0, None, None), []
    while not (state[0] == full_p and state[1] == full_n):
        recent = {}
        for age, move in enumerate(reversed(moves)):
            for net in _nets(move):
                recent.setdefault(net, age)

        def rank(item):
            cost, (gate, p, n), next_state = item
            paired = p is not None and n is not None
            future = sum(breaks_ahead([finger for index, finger in enumerate(edges) if not used >> index & 1], end)
                         for edges, used, end in ((p_edges, next_state[0], next_state[2]), (n_edges, next_state[1], next_state[3])))
            nets = _nets((gate, p, n)) - {"VDD", "VSS"}
            distance = min((recent[net] for net in nets if net in recent), default=len(moves) + 1)
            return cost, not paired, future, distance
        cost, move, state = min(_moves(p_edges, n_edges, state), key=rank)
        moves.append(move)
    return tuple(moves)


def order(fingers):
    """Columns in order, each a gate with its P and N finger oriented left to right."""
    p_edges = [finger for finger in fingers if finger.kind == "p"]
    n_edges = [finger for finger in fingers if finger.kind == "n"]
    exhaustive = max(len(p_edges), len(n_edges)) <= EXHAUSTIVE_LIMIT
    moves = _exhaustive(p_edges, n_edges) if exhaustive else _greedy(p_edges, n_edges)
    columns = []
    for gate, p, n in moves:
        column = Column(gate)
        if p:
            column.p = dataclasses.replace(p_edges[p[0]], left=p[1], right=p[2])
        if n:
            column.n = dataclasses.replace(n_edges[n[0]], left=n[1], right=n[2])
        columns.append(column)
    return columns


# trail to columns

def diffusions(cell, columns):
    """Diffusion regions of each side; two neighbouring devices share one exactly where their facing nets agree."""
    terminals = {}
    for column in columns:
        terminals[column.gate] = terminals.get(column.gate, 0) + 2
        for finger in (column.p, column.n):
            if finger:
                terminals[finger.left] = terminals.get(finger.left, 0) + 1
                terminals[finger.right] = terminals.get(finger.right, 0) + 1
    external = set(cell.ports)

    regions = []
    for kind in ("p", "n"):
        placed = [index for index, column in enumerate(columns) if column.side(kind)]
        previous = None
        for index in placed:
            finger = columns[index].side(kind)
            if previous is None:
                regions.append(Diffusion(kind, finger.left, None, index, True))
            else:
                before = columns[previous].side(kind)
                if before.right == finger.left:
                    internal = finger.left not in external and terminals[finger.left] == 2
                    regions.append(Diffusion(kind, finger.left, previous, index, not internal))
                else:
                    regions.append(Diffusion(kind, before.right, previous, None, True))
                    regions.append(Diffusion(kind, finger.left, None, index, True))
            previous = index
        if previous is not None:
            regions.append(Diffusion(kind, columns[previous].side(kind).right, previous, None, True))
    return regions


# compaction

def _pitch(row, before, after, region):
    half = (before.l + after.l) // 2
    if region is None:
        return half + 2 * (row.rule("Cnt.f") + row.rule("Cnt.a") + row.rule("Cnt.c")) + row.rule("Act.b")
    if region.contacted:
        return half + 2 * row.rule("Cnt.f") + row.rule("Cnt.a")
    return half + row.rule("Gat.b")


def gate_pitch(row):
    """Least distance between gate columns, set by the poly and Metal1 pads of their contacts."""
    poly_pad = row.rule("Cnt.a") + 2 * row.rule("Cnt.d")
    metal_pad = row.rule("Cnt.a") + 2 * row.rule("M1.c1")
    return max(poly_pad + row.rule("Gat.b"), metal_pad + row.rule("M1.b"))


def end_reach(row, finger):
    """From a gate's centre to the outer edge of a contacted run end."""
    return finger.l // 2 + row.rule("Cnt.f") + row.rule("Cnt.a") + row.rule("Cnt.c")


def compact(row, columns, regions, extra_sites=0):
    """Gate x positions, least first, on a 10 nm grid so that every midpoint is on the 5 nm grid; then the width."""
    step = 2 * row.rule("grid")
    edge_margin = row.rule("Act.b") // 2
    pad_margin = (row.rule("Cnt.a") + 2 * row.rule("Cnt.d") + row.rule("Gat.b")) // 2
    shared = {(region.kind, region.left, region.right): region for region in regions
              if region.left is not None and region.right is not None}
    positions = []
    for index, column in enumerate(columns):
        least = pad_margin
        if index:
            least = positions[index - 1] + gate_pitch(row)
        for kind in ("p", "n"):
            finger = column.side(kind)
            if not finger:
                continue
            before = [other for other in range(index) if columns[other].side(kind)]
            if before:
                previous = before[-1]
                region = shared.get((kind, previous, index))
                least = max(least, positions[previous] + _pitch(row, columns[previous].side(kind), finger, region))
            else:
                least = max(least, edge_margin + end_reach(row, finger))
        positions.append(-(-least // step) * step)

    right = positions[-1] + pad_margin
    for kind in ("p", "n"):
        placed = [index for index, column in enumerate(columns) if column.side(kind)]
        if placed:
            right = max(right, positions[placed[-1]] + end_reach(row, columns[placed[-1]].side(kind)) + edge_margin)
    width = (-(-right // row.site) + extra_sites) * row.site
    # spread the slack evenly over the gaps and both ends, which leaves the router room between gates
    share = (width - right) // (len(columns) + 1) // step * step
    shift = (width - right - share * (len(columns) - 1)) // 2 // step * step
    for index, (column, x) in enumerate(zip(columns, positions)):
        column.x = x + shift + index * share
    return width


def place(cell, row, extra_sites=0):
    fingers = fold(cell, row)
    columns = order(fingers)
    regions = diffusions(cell, columns)
    width = compact(row, columns, regions, extra_sites)
    return Placement(cell.name, columns, regions, width)
