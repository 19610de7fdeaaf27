"""Device placement: P and N devices on shared-diffusion Euler trails, ranked as candidate placements."""

import dataclasses
import heapq
import math
from functools import lru_cache

import networkx

from atsyn.errors import AtsynError
from atsyn.netlist import SUPPLIES

EXHAUSTIVE_LIMIT = 8
# Past this many fingers a side, a finger whose gate has an unused partner on the other side is not placed alone,
# which keeps the search of a mirror stage to seconds.
LOOSE_LIMIT = 6
# complete orders compared in the exhaustive search, a bound by count
SEARCH_LIMIT = 20000
# orders kept for each stage, and partial stage sequences kept in the beam
VARIANTS = 16
BEAM = 48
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

def split_room(row, p, n):
    """Why a P and an N finger with different gates can't share a column, or None when they can: each poly half
    needs a contact clear of both devices' Activ, and the two pads need Gat.b between them."""
    p_span, n_span = row.device_span("p", p.w), row.device_span("n", n.w)
    low, high = row.split_window("n", p_span, n_span)
    if low > high:
        room = p_span[0] - n_span[1]
        return (f"{p.device} ({p.w} nm) and {n.device} ({n.w} nm) leave {room} nm between their Activ, "
                f"{room + low - high} nm needed for two poly contacts")
    return None


def _splits(row, fingers):
    """Finger pairs that may share a split column, and why each pair of unpaired gates can't."""
    allowed, refused = set(), []
    gates = {kind: {finger.gate for finger in fingers if finger.kind == kind} for kind in ("p", "n")}
    for p in (finger for finger in fingers if finger.kind == "p"):
        for n in (finger for finger in fingers if finger.kind == "n"):
            if p.gate == n.gate:
                continue
            reason = split_room(row, p, n)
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


def _moves(p_edges, n_edges, state, splits):
    """Next columns: a P and an N finger of one gate, one finger alone, or a split pair. A split is offered only
    for fingers whose gates have no unused partner on the other side, and it costs half a column more."""
    used_p, used_n, end_p, end_n = state
    p_options = _side_options(p_edges, used_p, end_p)
    n_options = _side_options(n_edges, used_n, end_n)
    p_by_gate, n_by_gate = {}, {}
    for option in p_options:
        p_by_gate.setdefault(option[4], []).append(option)
    for option in n_options:
        n_by_gate.setdefault(option[4], []).append(option)
    lone_n = [option for option in n_options if option[4] not in p_by_gate]
    loose = max(len(p_edges), len(n_edges)) <= LOOSE_LIMIT
    pairs = [(None, n) for n in (n_options if loose else lone_n)]
    for p in p_options:
        if loose or p[4] not in n_by_gate:
            pairs.append((p, None))
        pairs += [(p, n) for n in n_by_gate.get(p[4], [])]
        if p[4] not in n_by_gate:
            pairs += [(p, n) for n in lone_n if (p_edges[p[0]], n_edges[n[0]]) in splits]
    for p, n in pairs:
        split = bool(p and n and p[4] != n[4])
        cost = 2 * (1 + int(bool(p and p[3]) or bool(n and n[3]))) + int(split)
        next_state = (used_p | (1 << p[0]) if p else used_p, used_n | (1 << n[0]) if n else used_n,
                      p[2] if p else end_p, n[2] if n else end_n)
        yield cost, (p, n), next_state


def _exhaustive(p_edges, n_edges, splits, keep):
    """Least cost by dynamic programming; of the orders that reach it, the keep best by density and wire span."""
    full_p, full_n = (1 << len(p_edges)) - 1, (1 << len(n_edges)) - 1

    @lru_cache(maxsize=None)
    def moves_from(state):
        return tuple(_moves(p_edges, n_edges, state, splits))

    @lru_cache(maxsize=None)
    def least(state):
        if state[0] == full_p and state[1] == full_n:
            return 0
        return min(cost + least(next_state) for cost, move, next_state in moves_from(state))

    start = (0, 0, None, None)
    target = least(start)
    best, leaves = [], [0]

    def walk(state, spent, moves):
        if leaves[0] >= SEARCH_LIMIT:
            return
        if state[0] == full_p and state[1] == full_n:
            leaves[0] += 1
            key = (_density(moves), _span(moves), leaves[0])
            heapq.heappush(best, (tuple(-value for value in key), moves))
            if len(best) > keep:
                heapq.heappop(best)
            return
        for cost, move, next_state in moves_from(state):
            if spent + cost + least(next_state) == target:
                walk(next_state, spent + cost, moves + (move,))

    walk(start, 0, ())
    return [moves for key, moves in sorted(best, reverse=True)]


def _nets(move):
    """The gate nets and diffusion nets of one column."""
    return {net for side in move if side for net in (side[1], side[2], side[4])}


def _positions(moves):
    """Where each signal net is reached: gates at odd positions, diffusions at the even ones between them."""
    seen = {}
    for index, move in enumerate(moves):
        for side in move:
            if not side:
                continue
            for net, place in ((side[1], 2 * index), (side[2], 2 * index + 2), (side[4], 2 * index + 1)):
                if net not in SUPPLIES:
                    seen.setdefault(net, set()).add(place)
    return seen


def _density(moves, open_nets=()):
    """Most nets that cross one cut; open nets have terminals still to come on the right."""
    seen = _positions(moves)
    end = 2 * len(moves) + 1
    crossing = [0] * (end + 1)
    for net, places in seen.items():
        high = end if net in open_nets else max(places)
        for cut in range(min(places), high):
            crossing[cut] += 1
    return max(crossing, default=0)


def _span(moves):
    """Total column span of the signal nets, the placer's estimate of wire length."""
    return sum(max(places) - min(places) for places in _positions(moves).values()) // 2


def _greedy(p_edges, n_edges, splits):
    """Cheapest next column; ties go to paired columns that continue both trails and touch the nets just placed."""
    full_p, full_n = (1 << len(p_edges)) - 1, (1 << len(n_edges)) - 1
    state, moves = (0, 0, None, None), []
    while not (state[0] == full_p and state[1] == full_n):
        recent = {}
        for age, move in enumerate(reversed(moves)):
            for net in _nets(move):
                recent.setdefault(net, age)

        def rank(item):
            cost, (p, n), next_state = item
            paired = p is not None and n is not None
            future = sum(breaks_ahead([finger for index, finger in enumerate(edges) if not used >> index & 1], end)
                         for edges, used, end in ((p_edges, next_state[0], next_state[2]), (n_edges, next_state[1], next_state[3])))
            nets = _nets((p, n)) - set(SUPPLIES)
            distance = min((recent[net] for net in nets if net in recent), default=len(moves) + 1)
            return cost, not paired, future, distance
        cost, move, state = min(_moves(p_edges, n_edges, state, splits), key=rank)
        moves.append(move)
    return tuple(moves)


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


def _sequences(groups, splits):
    """Stage orders and flips by two beam searches, one that puts fewest breaks first and one least density."""
    variants = []
    for group in groups:
        found = []
        for columns in _orders(group, splits, VARIANTS):
            found += [columns, _flipped(columns)]
        variants.append(found)
    nets_of = [{net for columns in found for column in columns for net in _nets(_as_moves([column])[0])} for found in variants]

    found = []
    for density_first in (False, True):
        beam = [((), [])]
        for _ in groups:
            grown = []
            for chosen, columns in beam:
                left = [index for index in range(len(groups)) if index not in chosen]
                for index in left:
                    open_nets = set().union(*(nets_of[other] for other in left if other != index))
                    for variant in variants[index]:
                        joined = columns + variant
                        moves = _as_moves(joined)
                        breaks, density = _breaks(joined), _density(moves, open_nets)
                        key = (density, breaks) if density_first else (breaks, density)
                        grown.append((key + (_span(moves),), chosen + (index,), joined))
            grown.sort(key=lambda item: (item[0], item[1]))
            beam = [(chosen, joined) for key, chosen, joined in grown[:BEAM]]
        found += [columns for chosen, columns in beam]
    return found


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


def _contact_rows(row, columns, region):
    spans = [row.device_span(region.kind, columns[index].side(region.kind).w) for index in (region.left, region.right)
             if index is not None]
    low = max(span[0] for span in spans) + row.contact_reach
    high = min(span[1] for span in spans) - row.contact_reach
    return [y for y in row.route_rows if low <= y <= high]


def joins(row, columns, regions):
    """P-to-N joins of a placement, with the Metal1 tracks that a join wire leaves at its cut and the nets that
    must cross there."""
    shared = {}
    for region in regions:
        if region.contacted and region.net not in SUPPLIES:
            shared.setdefault((region.left, region.right, region.net), {})[region.kind] = region
    positions = _positions(_as_moves(columns))
    clear = row.contact_pad[1] + row.rule("M1.b") + row.wire_half
    tracks = [row.track_y(track) for track in row.signal_tracks]
    found = []
    for (left, right, net), sides in sorted(shared.items(), key=repr):
        if len(sides) != 2:
            continue
        n_rows, p_rows = _contact_rows(row, columns, sides["n"]), _contact_rows(row, columns, sides["p"])
        if not n_rows or not p_rows:
            continue
        low, high = max(n_rows), min(p_rows)
        left_tracks = sum(1 for y in tracks if y <= low - clear or y >= high + clear)
        cut = 2 * right if right is not None else 2 * left + 2
        crossing = sum(1 for other, places in positions.items() if other != net and min(places) < cut < max(places))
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


def compact(row, columns, regions, extra_sites=0, taken=None):
    """Gate x positions, least first, on a 10 nm grid so that every midpoint is on the 5 nm grid; then the width.

    Slack goes first to the gaps beside P-to-N joins whose cuts keep enough tracks for the nets that cross
    there, most spare tracks first, so that the join's wire passes the gate pads on Metal1. The rest is spread
    evenly. taken, when given, receives the joins that took slack."""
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
                least = max(least, edge_margin + row.end_reach(finger.l))
        positions.append(-(-least // step) * step)

    right = positions[-1] + pad_margin
    for kind in ("p", "n"):
        placed = [index for index, column in enumerate(columns) if column.side(kind)]
        if placed:
            right = max(right, positions[placed[-1]] + row.end_reach(columns[placed[-1]].side(kind).l) + edge_margin)
    width = (-(-right // row.site) + extra_sites) * row.site
    slack = width - right

    # joins first: a shared diffusion's gap grows on both sides of the wire, a run end grows outward
    growth = [0] * (len(columns) + 1)
    for region in regions:
        region.extend = 0
    needs = []
    for join in joins(row, columns, regions) if extra_sites else []:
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


def candidates(cell, row, count=CANDIDATES):
    """Placements ranked by width, then channel density, breaks and wire span; a mirror image counts once."""
    fingers = fold(cell, row)
    splits, refused = _splits(row, fingers)
    p_edges = [finger for finger in fingers if finger.kind == "p"]
    n_edges = [finger for finger in fingers if finger.kind == "n"]
    orders = []
    if max(len(p_edges), len(n_edges)) <= EXHAUSTIVE_LIMIT:
        orders += _orders(fingers, splits, count)
    else:
        orders += _sequences(stages(fingers), splits)
        orders.append(_columns(p_edges, n_edges, _greedy(p_edges, n_edges, splits)))

    found, seen = [], set()
    for columns in orders:
        key = _key(columns)
        if key in seen:
            continue
        seen.update({key, _key(_flipped(columns))})
        # stage orders share their column objects, and compaction writes x into them
        columns = [dataclasses.replace(column) for column in columns]
        regions = diffusions(cell, columns)
        width = compact(row, columns, regions)
        moves = _as_moves(columns)
        found.append(Placement(cell.name, columns, regions, width, _density(moves), _span(moves)))
    found = ranked(found)[:count]
    for placement in found:
        placement.notes = list(refused)
    return found


def ranked(placements):
    """Narrowest first, then least channel density, fewest breaks and shortest wire span; numbered from 1."""
    order = sorted(placements, key=lambda placement: (placement.width, placement.density, _breaks(placement.columns),
                                                      placement.span))
    for rank, placement in enumerate(order, 1):
        placement.rank = rank
    return order


def widen(row, placement, width):
    """The same columns spread over a wider cell."""
    columns = [dataclasses.replace(column) for column in placement.columns]
    regions = [dataclasses.replace(region) for region in placement.diffusions]
    extra = (width - placement.width) // row.site
    taken = []
    compact(row, columns, regions, extra, taken)
    return dataclasses.replace(placement, columns=columns, diffusions=regions, width=width, joins=taken)


def place(cell, row, extra_sites=0):
    """The first candidate, widened by extra_sites."""
    best = candidates(cell, row, 1)[0]
    return widen(row, best, best.width + extra_sites * row.site) if extra_sites else best
