"""Device placement: P and N devices on shared-diffusion Euler trails, ranked as candidate placements."""

import dataclasses
import heapq
import itertools
import math
from functools import lru_cache

import networkx

from atsyn.errors import AtsynError
from atsyn.geometry import devices, split_fits
from atsyn.netlist import SUPPLIES

EXHAUSTIVE_LIMIT = 8
# Past this many fingers a side, a finger whose gate has an unused partner on the other side is not placed alone,
# which keeps the search of a mirror stage small.
LOOSE_LIMIT = 6
# complete orders compared in the exhaustive search, a bound by count
SEARCH_LIMIT = 20000
# orders kept for each stage, and partial stage sequences kept in the beam
VARIANTS = 16
BEAM = 48
# best sequences of each beam whose stages are then moved, and the moves made on one sequence
MOVED = 8
MOVES = 12
# candidate placements returned, best first
CANDIDATES = 24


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
    p: Finger = None
    n: Finger = None
    x: int = 0

    def side(self, kind):
        return self.p if kind == "p" else self.n

    @property
    def split(self):
        return bool(self.p and self.n and self.p.gate != self.n.gate)

    @property
    def gate(self):
        """The column's one gate net; None for a split column."""
        return None if self.split else (self.p or self.n).gate


@dataclasses.dataclass
class Diffusion:
    """A diffusion region of one side: between two gate columns, or at the end of a run."""
    kind: str
    net: str
    left: int   # column index of the device on its left, or None at a run's left end
    right: int  # column index of the device on its right, or None at a run's right end
    contacted: bool
    extend: int = 0   # a run end drawn this much longer, so that a join wire at its contact passes the gate pad


@dataclasses.dataclass
class Placement:
    cell: str
    columns: list
    diffusions: list
    width: int = 0
    density: int = 0     # most signal nets that cross one cut between terminals
    span: int = 0
    rank: int = 0        # place in the candidate list, from 1
    notes: list = dataclasses.field(default_factory=list)
    joins: list = dataclasses.field(default_factory=list)   # P-to-N joins whose gaps took slack
    hang: str = "home"   # P devices from their home track, or one lower under the poly lane

    @property
    def splits(self):
        return sum(1 for column in self.columns if column.split)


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


# split columns

def split_room(row, p, n, hang="home"):
    """Why a P and an N finger with different gates can't share a column, or None when they can: each poly half
    needs a contact clear of both devices' Activ, and the two pads need Gat.b between them."""
    p_span, n_span = row.device_span("p", p.w, hang), row.device_span("n", n.w, hang)
    low, high = row.split_window("n", p_span, n_span)
    if low > high:
        room = p_span[0] - n_span[1]
        return (f"{p.device} ({p.w} nm) and {n.device} ({n.w} nm) leave {room} nm between their Activ, "
                f"{room + low - high} nm needed for two poly contacts")
    return split_fits(row, p, n, hang)


def _splits(row, fingers, hang="home"):
    """Finger pairs that may share a split column, and why each pair of unpaired gates can't."""
    allowed, refused = set(), []
    gates = {kind: {finger.gate for finger in fingers if finger.kind == kind} for kind in ("p", "n")}
    for p in (finger for finger in fingers if finger.kind == "p"):
        for n in (finger for finger in fingers if finger.kind == "n"):
            if p.gate == n.gate:
                continue
            reason = split_room(row, p, n, hang)
            if reason is None:
                allowed.add((p, n))
            elif p.gate not in gates["n"] and n.gate not in gates["p"]:
                refused.append(f"no split column for {p.device} and {n.device}: {reason}")
    return allowed, refused


# trail search

def _orientations(finger):
    yield finger.left, finger.right
    if finger.left != finger.right:
        yield finger.right, finger.left


def _side_options(edges, used, end):
    """(index, left net, right net, breaks, gate) for each unused edge in either orientation."""
    options = []
    for index, finger in enumerate(edges):
        if used >> index & 1:
            continue
        for left, right in _orientations(finger):
            continuing = end is not None and left == end
            options.append((index, left, right, bool(used) and not continuing, finger.gate))
    return options


class _Moves:
    """Next columns of each search state (used P, used N, P trail end, N trail end), built once a state. A side's
    options and the breaks its unused fingers force depend on that side alone, so they are kept by side."""

    def __init__(self, p_edges, n_edges, splits):
        self.edges = {"p": p_edges, "n": n_edges}
        self.full = ((1 << len(p_edges)) - 1, (1 << len(n_edges)) - 1)
        self.loose = max(len(p_edges), len(n_edges)) <= LOOSE_LIMIT
        self.splits = {(p, n) for p, p_finger in enumerate(p_edges) for n, n_finger in enumerate(n_edges)
                       if (p_finger, n_finger) in splits}
        self.sides, self.forced, self.known = {}, {}, {}

    def complete(self, state):
        return state[0] == self.full[0] and state[1] == self.full[1]

    def side(self, kind, used, end):
        """Options of one side, and the same grouped by gate."""
        key = (kind, used, end)
        if key not in self.sides:
            options = _side_options(self.edges[kind], used, end)
            by_gate = {}
            for option in options:
                by_gate.setdefault(option[4], []).append(option)
            self.sides[key] = options, by_gate
        return self.sides[key]

    def ahead(self, kind, used, end):
        """breaks_ahead of one side's unused fingers."""
        key = (kind, used, end)
        if key not in self.forced:
            unused = [finger for index, finger in enumerate(self.edges[kind]) if not used >> index & 1]
            self.forced[key] = breaks_ahead(unused, end)
        return self.forced[key]

    def bound(self, state):
        """Least cost still to come: a column costs 2, and a column with a break on either side 2 more."""
        used_p, used_n, end_p, end_n = state
        columns = max(len(self.edges["p"]) - used_p.bit_count(), len(self.edges["n"]) - used_n.bit_count())
        return 2 * columns + 2 * max(self.ahead("p", used_p, end_p), self.ahead("n", used_n, end_n))

    def moves(self, state):
        """(cost, move, next state) for each next column: a P and an N finger of one gate, one finger alone, or a
        split pair. A split is offered only for fingers whose gates have no unused partner on the other side, and
        it costs half a column more."""
        found = self.known.get(state)
        if found is None:
            found = self.known[state] = tuple(self._build(state))
        return found

    def _build(self, state):
        used_p, used_n, end_p, end_n = state
        p_options, p_by_gate = self.side("p", used_p, end_p)
        n_options, n_by_gate = self.side("n", used_n, end_n)
        lone_n = [option for option in n_options if option[4] not in p_by_gate]
        pairs = [(None, n) for n in (n_options if self.loose else lone_n)]
        for p in p_options:
            partners = n_by_gate.get(p[4])
            if self.loose or not partners:
                pairs.append((p, None))
            if partners:
                pairs += [(p, n) for n in partners]
            else:
                pairs += [(p, n) for n in lone_n if (p[0], n[0]) in self.splits]
        for p, n in pairs:
            split = bool(p and n and p[4] != n[4])
            cost = 2 * (1 + int(bool(p and p[3]) or bool(n and n[3]))) + int(split)
            next_state = (used_p | (1 << p[0]) if p else used_p, used_n | (1 << n[0]) if n else used_n,
                          p[2] if p else end_p, n[2] if n else end_n)
            yield cost, (p, n), next_state


def _least(moves):
    """Least cost to place every finger, by A* search with _Moves.bound, and the least cost found to each state
    it reached. Every state whose cost plus bound is at most the least total is expanded, so those on a
    least-cost order keep their exact cost. The bound need not be consistent, so a state that is reached cheaper
    later is expanded again."""
    start = (0, 0, None, None)
    reached, expanded = {start: 0}, set()
    queue, pushed, target = [(moves.bound(start), 0, 0, start)], 1, math.inf
    while queue:
        estimate, negative, _, state = heapq.heappop(queue)
        if estimate > target:
            break
        spent = -negative
        if spent > reached[state]:
            continue
        if moves.complete(state):
            target = min(target, spent)
            continue
        expanded.add(state)
        for cost, move, next_state in moves.moves(state):
            value = spent + cost
            if value < reached.get(next_state, math.inf):
                reached[next_state] = value
                heapq.heappush(queue, (value + moves.bound(next_state), -value, pushed, next_state))
                pushed += 1
    return target, reached, expanded


def _exhaustive(p_edges, n_edges, splits, keep):
    """Of the least-cost orders, the keep best by density and wire span, from at most SEARCH_LIMIT of them."""
    moves = _Moves(p_edges, n_edges, splits)
    target, reached, expanded = _least(moves)

    @lru_cache(maxsize=None)
    def on_least(state):
        """Reached at its least cost, with a least-cost rest to follow."""
        if moves.complete(state):
            return reached[state] == target
        return state in expanded and bool(onward(state))

    @lru_cache(maxsize=None)
    def onward(state):
        """Moves that keep an order on least cost from a state reached at its least cost."""
        return tuple(item for item in moves.moves(state)
                     if reached.get(item[2]) == reached[state] + item[0] and on_least(item[2]))

    best, leaves, extents = [], 0, {}

    def walk(state, order):
        nonlocal leaves
        if leaves >= SEARCH_LIMIT:
            return
        if moves.complete(state):
            leaves += 1
            key = _score(extents, 2 * len(order) + 1) + (leaves,)
            heapq.heappush(best, (tuple(-value for value in key), order))
            if len(best) > keep:
                heapq.heappop(best)
            return
        for cost, move, next_state in onward(state):
            # extents grow with the order and are put back after the branch
            base, terminals = 2 * len(order), _terminals(move)
            saved = [(net, extents.get(net)) for net, offset in terminals]
            for net, offset in terminals:
                first, last = extents.get(net, (base + offset, base + offset))
                extents[net] = (min(first, base + offset), max(last, base + offset))
            walk(next_state, order + (move,))
            for net, extent in reversed(saved):
                if extent is None:
                    extents.pop(net, None)
                else:
                    extents[net] = extent

    walk((0, 0, None, None), ())
    return [order for key, order in sorted(best, reverse=True)]


def _nets(move):
    """The gate nets and diffusion nets of one column."""
    return {net for side in move if side for net in (side[1], side[2], side[4])}


@lru_cache(maxsize=1 << 14)
def _terminals(move):
    """(signal net, place from the column's left diffusion) of each terminal of one column."""
    return tuple((net, offset) for side in move if side for net, offset in ((side[1], 0), (side[4], 1), (side[2], 2))
                 if net not in SUPPLIES)


def _extents(moves):
    """First and last place of each signal net: gates at odd places, diffusions at the even ones between them."""
    found = {}
    for index, move in enumerate(moves):
        for net, offset in _terminals(move):
            place = 2 * index + offset
            first, last = found.get(net, (place, place))
            found[net] = (min(first, place), max(last, place))
    return found


def _most(intervals, size):
    """Most of the half-open intervals [low, high) over one place, places 0 to size."""
    steps = [0] * (size + 1)
    for low, high in intervals:
        if not 0 <= low <= high <= size:
            raise ValueError(f"interval [{low}, {high}) is not within places 0 to {size}")
        steps[low] += 1
        steps[high] -= 1
    return max(itertools.accumulate(steps))


def _density(moves, open_nets=()):
    """Most nets that cross one cut; open nets have terminals still to come on the right."""
    end = 2 * len(moves) + 1
    return _most(((first, end if net in open_nets else last) for net, (first, last) in _extents(moves).items()), end)


def _span(moves):
    """Total column span of the signal nets, the placer's estimate of wire length."""
    return sum(last - first for first, last in _extents(moves).values()) // 2


def _score(extents, end):
    """Density and span of a complete order from its extents; end is its last place."""
    return _most(extents.values(), end), sum(last - first for first, last in extents.values()) // 2


def _greedy(p_edges, n_edges, splits):
    """Cheapest next column; ties go to paired columns that continue both trails and touch the nets just placed."""
    moves = _Moves(p_edges, n_edges, splits)
    state, order = (0, 0, None, None), []
    while not moves.complete(state):
        recent = {}
        for age, move in enumerate(reversed(order)):
            for net in _nets(move):
                recent.setdefault(net, age)

        def rank(item):
            cost, (p, n), next_state = item
            paired = p is not None and n is not None
            future = moves.ahead("p", next_state[0], next_state[2]) + moves.ahead("n", next_state[1], next_state[3])
            nets = _nets((p, n)) - set(SUPPLIES)
            distance = min((recent[net] for net in nets if net in recent), default=len(order) + 1)
            return cost, not paired, future, distance
        cost, move, state = min(moves.moves(state), key=rank)
        order.append(move)
    return tuple(order)


def _orders(fingers, splits, keep):
    """Column orders of one group of fingers, as moves."""
    p_edges = [finger for finger in fingers if finger.kind == "p"]
    n_edges = [finger for finger in fingers if finger.kind == "n"]
    if max(len(p_edges), len(n_edges)) <= EXHAUSTIVE_LIMIT:
        found = _exhaustive(p_edges, n_edges, splits, keep)
    else:
        found = [_greedy(p_edges, n_edges, splits)]
    return [_columns(p_edges, n_edges, moves) for moves in found]


def _columns(p_edges, n_edges, moves):
    columns = []
    for p, n in moves:
        column = Column()
        if p:
            column.p = dataclasses.replace(p_edges[p[0]], left=p[1], right=p[2])
        if n:
            column.n = dataclasses.replace(n_edges[n[0]], left=n[1], right=n[2])
        columns.append(column)
    return columns


def _as_moves(columns):
    """Columns back to moves, for the density and span measures."""
    return tuple(tuple((0, finger.left, finger.right, False, finger.gate) if finger else None for finger in (column.p, column.n))
                 for column in columns)


def _flipped(columns):
    return [Column(*(dataclasses.replace(finger, left=finger.right, right=finger.left) if finger else None
                     for finger in (column.p, column.n))) for column in reversed(columns)]


def _breaks(columns):
    count = 0
    for kind in ("p", "n"):
        placed = [column.side(kind) for column in columns if column.side(kind)]
        count += sum(1 for before, after in zip(placed, placed[1:]) if before.right != after.left)
    return count


# stages

def stages(fingers):
    """Channel-connected groups of fingers: joined through diffusion nets other than the supplies."""
    joined = networkx.Graph()
    for number, finger in enumerate(fingers):
        joined.add_node(number)
        for net in {finger.left, finger.right} - set(SUPPLIES):
            joined.add_edge(number, ("net", net))
    groups = []
    for part in networkx.connected_components(joined):
        numbers = sorted(node for node in part if not isinstance(node, tuple))
        groups.append([fingers[number] for number in numbers])
    return sorted(groups, key=lambda group: (group[0].device, group[0].index))


class _Run:
    """A column sequence with what joining another to its right needs: the extents of its signal nets, their
    summed span before halving, its breaks, and each side's outer nets."""

    def __init__(self, columns, extents, breaks, ends):
        self.columns, self.extents, self.breaks, self.ends = columns, extents, breaks, ends
        self.span = sum(last - first for first, last in extents.values())

    @classmethod
    def of(cls, columns):
        ends = {}
        for kind in ("p", "n"):
            placed = [column.side(kind) for column in columns if column.side(kind)]
            if placed:
                ends[kind] = (placed[0].left, placed[-1].right)
        return cls(columns, _extents(_as_moves(columns)), _breaks(columns), ends)

    def junction(self, after):
        """Breaks where after meets this run."""
        return sum(1 for kind, (left, right) in self.ends.items() if kind in after.ends and after.ends[kind][0] != right)

    def __add__(self, after):
        shift = 2 * len(self.columns)
        extents = dict(self.extents)
        for net, (first, last) in after.extents.items():
            extents[net] = (extents[net][0] if net in extents else first + shift, last + shift)
        ends = dict(after.ends)
        for kind, (left, right) in self.ends.items():
            ends[kind] = (left, ends[kind][1]) if kind in ends else (left, right)
        return _Run(self.columns + after.columns, extents, self.breaks + after.breaks + self.junction(after), ends)


def _extended(run, index, left, variants, nets_of, tails):
    """(density, breaks, span) of run followed by each variant of stage index, with the stages in left (index
    among them) still to come, as _density, _breaks and _span would measure the joined columns. A cut in run
    counts the nets still to come as open; a cut in the variant counts the nets that came from run and the open
    ones besides. The variant's share depends on the sets of nets alone, so tails keeps it."""
    shift = 2 * len(run.columns)
    ahead = set().union(*(nets_of[other] for other in left))
    open_nets = set().union(*(nets_of[other] for other in left if other != index))
    head = _most(((first, shift if net in ahead else last) for net, (first, last) in run.extents.items()), shift)
    carried = nets_of[index] & run.extents.keys()
    through = len(run.extents.keys() & open_nets - nets_of[index])
    lead = sum(shift - run.extents[net][1] for net in carried)

    key = (index, frozenset(carried), frozenset(open_nets & nets_of[index]))
    if key not in tails:
        tails[key] = []
        for variant in variants[index]:
            end = 2 * len(variant.columns) + 1
            intervals = [(0 if net in carried else first, end if net in open_nets else last)
                         for net, (first, last) in variant.extents.items()]
            tails[key].append((_most(intervals, end), sum(variant.extents[net][0] for net in carried)))
    return [(max(head, through + density), run.breaks + variant.breaks + run.junction(variant),
             (run.span + variant.span + lead + tail) // 2)
            for variant, (density, tail) in zip(variants[index], tails[key])]


def _sequences(groups, splits):
    """Stage orders and flips by two beam searches, one that puts fewest breaks first and one least density. The
    best sequences of each beam are then improved by moving whole stages (_moved) and kept beside the originals."""
    variants = []
    for group in groups:
        found = []
        for columns in _orders(group, splits, VARIANTS):
            found += [_Run.of(columns), _Run.of(_flipped(columns))]
        variants.append(found)
    nets_of = [set(found[0].extents) for found in variants]

    found, tails = [], {}
    for density_first in (False, True):
        beam = [((), _Run([], {}, 0, {}), ())]
        for _ in groups:
            grown = []
            for number, (chosen, run, picks) in enumerate(beam):
                left = [index for index in range(len(groups)) if index not in chosen]
                for index in left:
                    measures = _extended(run, index, left, variants, nets_of, tails)
                    for choice, (density, breaks, span) in enumerate(measures):
                        key = (density, breaks) if density_first else (breaks, density)
                        grown.append((key + (span,), chosen + (index,), number, choice))
            grown.sort(key=lambda item: (item[0], item[1]))
            beam = [(chosen, beam[number][1] + variants[chosen[-1]][choice], beam[number][2] + (choice,))
                    for key, chosen, number, choice in grown[:BEAM]]
        found += [run.columns for chosen, run, picks in beam]
        for chosen, run, picks in beam[:MOVED]:
            runs = [variants[index][choice] for index, choice in zip(chosen, picks)]
            found.append(_joined(_moved(runs, density_first)).columns)
    return found


def _joined(runs):
    joined = _Run([], {}, 0, {})
    for run in runs:
        joined = joined + run
    return joined


def _order_key(joined, density_first):
    """The beam's key of a joined run: density, breaks and span as _density, _breaks and _span measure them."""
    density = _most(joined.extents.values(), 2 * len(joined.columns) + 1)
    return (density, joined.breaks, joined.span // 2) if density_first else (joined.breaks, density, joined.span // 2)


def _moved(runs, density_first, limit=MOVES):
    """The stage runs after at most limit moves, each the one that lowers the beam's key most: one stage taken out
    and put back elsewhere, flipped or not. The beam grows sequences from their left end and favours small stages
    there, so a small stage that serves a large one (an output inverter beside its latch) can be left far from
    it; a move puts it back."""
    if not runs:
        raise ValueError("no stages to move")
    best = _order_key(_joined(runs), density_first)
    for _ in range(limit):
        trials = []
        for index, run in enumerate(runs):
            rest = runs[:index] + runs[index + 1:]
            # joins of every head and tail of the rest, so that each trial is two joins
            heads = [_Run([], {}, 0, {})]
            for other in rest:
                heads.append(heads[-1] + other)
            tails = [_Run([], {}, 0, {})]
            for other in reversed(rest):
                tails.append(other + tails[-1])
            tails.reverse()
            for flip, turned in enumerate((run, _Run.of(_flipped(run.columns)))):
                for at in range(len(rest) + 1):
                    key = _order_key(heads[at] + turned + tails[at], density_first)
                    trials.append((key, index, flip, at, rest[:at] + [turned] + rest[at:]))
        key, *_, trial = min(trials, key=lambda item: item[:4])
        if key >= best:
            break
        best, runs = key, trial
    return runs


# trail to columns

def diffusions(cell, columns):
    """Diffusion regions of each side; two neighbouring devices share one exactly where their facing nets agree."""
    terminals = {}
    for column in columns:
        for finger in (column.p, column.n):
            if finger:
                terminals[finger.gate] = terminals.get(finger.gate, 0) + 1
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


@dataclasses.dataclass
class Join:
    """A net contacted on its P and its N diffusion between the same two columns, which a vertical Metal1 wire
    through the channel can join."""
    net: str
    left: int        # columns beside the diffusion, None at a run end
    right: int
    rows_left: int   # Metal1 tracks at that cut clear of the wire
    crossing: int    # other signal nets that cross the cut

    @property
    def spare(self):
        return self.rows_left - self.crossing


def _contact_rows(row, columns, region, hang="home"):
    spans = [row.device_span(region.kind, columns[index].side(region.kind).w, hang)
             for index in (region.left, region.right) if index is not None]
    low = max(span[0] for span in spans) + row.contact_reach
    high = min(span[1] for span in spans) - row.contact_reach
    return [y for y in row.route_rows if low <= y <= high]


def joins(row, columns, regions, hang="home"):
    """P-to-N joins of a placement, with the Metal1 tracks that a join wire leaves at its cut and the nets that
    must cross there."""
    shared = {}
    for region in regions:
        if region.contacted and region.net not in SUPPLIES:
            shared.setdefault((region.left, region.right, region.net), {})[region.kind] = region
    extents = _extents(_as_moves(columns))
    clear = row.contact_pad[1] + row.rule("M1.b") + row.wire_half
    tracks = [row.track_y(track) for track in row.signal_tracks]
    found = []
    for (left, right, net), sides in sorted(shared.items(), key=repr):
        if len(sides) != 2:
            continue
        n_rows, p_rows = _contact_rows(row, columns, sides["n"], hang), _contact_rows(row, columns, sides["p"], hang)
        if not n_rows or not p_rows:
            continue
        low, high = max(n_rows), min(p_rows)
        left_tracks = sum(1 for y in tracks if y <= low - clear or y >= high + clear)
        cut = 2 * right if right is not None else 2 * left + 2
        crossing = sum(1 for other, (first, last) in extents.items() if other != net and first < cut < last)
        found.append(Join(net, left, right, left_tracks, crossing))
    return found


def allot(needs, slack):
    """The joins that take slack, as (join, need): most spare tracks first, and never a join whose cut is left
    with fewer tracks than crossing nets."""
    taken = []
    for join, need in sorted(needs, key=lambda item: (-item[0].spare, item[0].left is None, item[0].left or 0)):
        if join.spare < 0 or need == 0 or need > slack:
            continue
        slack -= need
        taken.append((join, need))
    return taken


def compact(row, columns, regions, extra_sites=0, taken=None, hang="home"):
    """Gate x positions, least first, on a 10 nm grid so that every midpoint is on the 5 nm grid; then the width.

    Slack goes first to the gaps beside P-to-N joins whose cuts keep enough tracks for the nets that cross
    there, most spare tracks first, so that the join's wire passes the gate pads on Metal1. The rest is spread
    evenly. taken, when given, receives the joins that took slack."""
    step = 2 * row.rule("grid")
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
                least = max(least, row.edge_margin(kind) + row.end_reach(finger.l))
        positions.append(-(-least // step) * step)

    right = positions[-1] + pad_margin
    for kind in ("p", "n"):
        placed = [index for index, column in enumerate(columns) if column.side(kind)]
        if placed:
            right = max(right, positions[placed[-1]] + row.end_reach(columns[placed[-1]].side(kind).l)
                        + row.edge_margin(kind))
    width = (-(-right // row.site) + extra_sites) * row.site
    slack = width - right

    # joins first: a shared diffusion's gap grows on both sides of the wire, a run end grows outward
    growth = [0] * (len(columns) + 1)
    for region in regions:
        region.extend = 0
    needs = []
    for join in joins(row, columns, regions, hang) if slack else []:
        if join.left is not None and join.right is not None:
            distance = (positions[join.right] - positions[join.left]) // 2
            needs.append((join, -(-2 * row.join_growth(distance) // step) * step))
        else:
            finger = columns[join.left if join.right is None else join.right]
            distance = max(side.l for side in (finger.p, finger.n) if side) // 2 + row.rule("Cnt.f") + row.rule("Cnt.a") // 2
            needs.append((join, -(-row.join_growth(distance) // step) * step))
    for join, need in allot(needs, slack):
        slack -= need
        growth[join.right if join.right is not None else join.left + 1] += need
        if join.left is None or join.right is None:
            for region in regions:
                if (region.net, region.left, region.right) == (join.net, join.left, join.right):
                    region.extend = need
        if taken is not None:
            taken.append(join)
    for index in range(1, len(growth)):
        growth[index] += growth[index - 1]

    # the rest evenly over the gaps and both ends, which leaves the router room between gates
    share = slack // (len(columns) + 1) // step * step
    shift = (slack - share * (len(columns) - 1)) // 2 // step * step
    for index, (column, x) in enumerate(zip(columns, positions)):
        column.x = x + shift + index * share + growth[index]
    return width


# candidates

def _key(columns):
    return tuple((column.p and (column.p.device, column.p.index, column.p.left),
                  column.n and (column.n.device, column.n.index, column.n.left)) for column in columns)


def candidates(cell, row, count=CANDIDATES, hang="home"):
    """Placements ranked by width, then channel density, breaks and wire span; a mirror image counts once. Orders
    with split columns and orders without are kept up to count each."""
    fingers = fold(cell, row)
    splits, refused = _splits(row, fingers, hang)
    p_edges = [finger for finger in fingers if finger.kind == "p"]
    n_edges = [finger for finger in fingers if finger.kind == "n"]
    # A split column saves half a column but walls off the channel, so a cell that may split is also searched
    # without, and each family keeps its own count of candidates.
    orders = []
    for allowed in (splits, set()) if splits else (splits,):
        if max(len(p_edges), len(n_edges)) <= EXHAUSTIVE_LIMIT:
            orders += _orders(fingers, allowed, count)
        else:
            orders += _sequences(stages(fingers), allowed)
            orders.append(_columns(p_edges, n_edges, _greedy(p_edges, n_edges, allowed)))

    found, seen, dropped = [], set(), []
    for columns in orders:
        key = _key(columns)
        if key in seen:
            continue
        seen.update({key, _key(_flipped(columns))})
        # stage orders share their column objects, and compaction writes x into them
        columns = [dataclasses.replace(column) for column in columns]
        regions = diffusions(cell, columns)
        width = compact(row, columns, regions, hang=hang)
        moves = _as_moves(columns)
        placement = Placement(cell.name, columns, regions, width, _density(moves), _span(moves), hang=hang)
        # A split column's contacts depend on its neighbours' Activ too, so each order is drawn once here and
        # one that can't be is left out.
        try:
            devices(row, placement)
        except AtsynError as error:
            dropped.append(str(error))
            continue
        found.append(placement)
    found = ranked(ranked([placement for placement in found if placement.splits])[:count]
                   + ranked([placement for placement in found if not placement.splits])[:count])
    notes = list(refused) + ([f"{len(dropped)} orders left out, for example: {dropped[0]}"] if dropped else [])
    for placement in found:
        placement.notes = notes
    if not found:
        raise AtsynError(f"{cell.name} has no placement with the {hang} hanging: {dropped[0] if dropped else 'no order'}")
    return found


def ranked(placements):
    """Narrowest first, then least channel density, fewest breaks and shortest wire span; numbered from 1."""
    order = sorted(placements, key=lambda placement: (placement.width, placement.density, _breaks(placement.columns),
                                                      placement.span))
    for rank, placement in enumerate(order, 1):
        placement.rank = rank
    return order


def widen(row, placement, width, hang=None):
    """The same columns spread over a wider cell, with the given hanging or the placement's own."""
    columns = [dataclasses.replace(column) for column in placement.columns]
    regions = [dataclasses.replace(region) for region in placement.diffusions]
    extra = (width - placement.width) // row.site
    taken = []
    hang = hang or placement.hang
    compact(row, columns, regions, extra, taken, hang)
    return dataclasses.replace(placement, columns=columns, diffusions=regions, width=width, joins=taken, hang=hang)


def place(cell, row, extra_sites=0):
    """The first candidate, widened by extra_sites."""
    best = candidates(cell, row, 1)[0]
    return widen(row, best, best.width + extra_sites * row.site) if extra_sites else best
