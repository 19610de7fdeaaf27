"""Rectangles in integer nanometres, and the device-level shapes of a placement."""

import dataclasses
import math

from atsyn.errors import AtsynError


@dataclasses.dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @staticmethod
    def around(x, y, half_x, half_y):
        return Rect(x - half_x, y - half_y, x + half_x, y + half_y)

    def gap(self, other):
        """Euclidean distance between the two; 0 when they overlap or touch."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    def list(self):
        return [self.x0, self.y0, self.x1, self.y1]


@dataclasses.dataclass
class Terminal:
    """A place where a net must be contacted: a diffusion or a gate."""
    net: str
    kind: str        # "diffusion" or "gate"
    x: int
    rows: list       # y of each Metal1 row (track or half-track) where a contact may sit
    low: int = 0     # contact centres may sit anywhere in low..high (diffusions)
    high: int = 0
    side: str = ""
    cuts: dict = None  # split gate halves: row y -> (contact y, poly stem from the device)
    riser: Rect = None  # poly from the P device's gate end up to the lane
    offsets: list = dataclasses.field(default_factory=list)   # offset gate contacts: (x, y, poly strip to the gate)


@dataclasses.dataclass
class Devices:
    activ: list
    poly: list
    terminals: list
    lane: list = dataclasses.field(default_factory=list)   # runs of neighbouring gate x that the lane passes over
    hang: str = "home"


def device_span(row, finger, hang="home"):
    return row.device_span(finger.kind, finger.w, hang)


def _region_x(row, columns, region):
    left = columns[region.left] if region.left is not None else None
    right = columns[region.right] if region.right is not None else None
    if left is not None:
        x0 = left.x + left.side(region.kind).l // 2
    else:
        x0 = right.x - row.end_reach(right.side(region.kind).l) - region.extend
    if right is not None:
        x1 = right.x - right.side(region.kind).l // 2
    else:
        x1 = left.x + row.end_reach(left.side(region.kind).l) + region.extend
    return x0, x1


def _contact_x(row, columns, region, x0, x1):
    half = row.rule("Cnt.a") // 2
    if region.left is None:
        return x1 - row.rule("Cnt.f") - half - region.extend
    if region.right is None:
        return x0 + row.rule("Cnt.f") + half + region.extend
    grid = row.rule("grid")
    return (x0 + x1) // 2 // grid * grid


def devices(row, placement):
    columns = placement.columns
    activ, poly, terminals = [], [], []

    # gates; a split column's poly is cut in the channel and each half ends just past its device
    gate_y = row.track_y(row.gate_track)
    lines = []
    for column in columns:
        for finger in (column.p, column.n):
            if finger:
                low, high = device_span(row, finger, placement.hang)
                half = finger.l // 2
                activ.append(Rect(column.x - half, low, column.x + half, high))
                if column.split:
                    poly.append(Rect(column.x - half, low - row.rule("Gat.c"), column.x + half, high + row.rule("Gat.c")))
                # each device's poly has its own length, from its end cap to the contact pad
                elif finger.kind == "n":
                    poly.append(Rect(column.x - half, low - row.rule("Gat.c"), column.x + half, gate_y))
                else:
                    poly.append(Rect(column.x - half, gate_y, column.x + half, high + row.rule("Gat.c")))
        lines.append([rect for rect in poly if rect.x0 < column.x < rect.x1])

    # diffusions
    reach = row.contact_reach
    for region in placement.diffusions:
        x0, x1 = _region_x(row, columns, region)
        if x1 <= x0:
            raise AtsynError(f"the {region.kind} diffusion of {region.net} has no room between its gates")
        spans = [device_span(row, columns[index].side(region.kind), placement.hang) for index in (region.left, region.right)
                 if index is not None]
        narrow = min(spans, key=lambda span: span[1] - span[0])
        wide = max(spans, key=lambda span: span[1] - span[0])
        activ.append(Rect(x0, narrow[0], x1, narrow[1]))
        if wide != narrow:
            if not (wide[0] <= narrow[0] and narrow[1] <= wide[1]):
                raise AtsynError(f"devices beside {region.net} are not nested in y")
            narrow_left = spans[0] == narrow and region.left is not None
            pull = row.rule("Gat.d")
            activ.append(Rect(x0 + pull, wide[0], x1, wide[1]) if narrow_left else Rect(x0, wide[0], x1 - pull, wide[1]))
        if not region.contacted:
            continue
        x = _contact_x(row, columns, region, x0, x1)
        low, high = narrow[0] + reach, narrow[1] - reach
        rows = [y for y in row.route_rows if low <= y <= high]
        terminals.append(Terminal(region.net, "diffusion", x, rows, low, high, region.kind))

    # gate contacts, on every row where the pad stays on its own poly line and clear of all Activ and of
    # every diffusion contact that the router may place
    half = row.rule("Cnt.a") // 2
    pad_half = half + row.rule("Cnt.d")
    cuts = [Rect.around(terminal.x, y, half, half) for terminal in terminals for y in terminal.rows]
    for index, (column, line) in enumerate(zip(columns, lines)):
        if column.split:
            for finger in (column.n, column.p):
                terminals.append(_split_half(row, placement.width, column, finger, activ, cuts, poly, placement.hang))
            continue
        rows = []
        for y in row.route_rows:
            cut, pad = Rect.around(column.x, y, half, half), Rect.around(column.x, y, pad_half, pad_half)
            if not any(rect.y0 <= y <= rect.y1 for rect in line):
                continue
            if not _clear(row, cut, pad, activ, cuts):
                continue
            rows.append(y)
        if gate_y not in rows:
            raise AtsynError(f"the gate of {column.gate} at x = {column.x} nm can't be contacted on track {row.gate_track}")
        others = [rect for rect in poly if rect not in line]
        offsets = _offsets(row, placement.width, column.x, line, others, activ, cuts)
        terminals.append(Terminal(column.gate, "gate", column.x, rows, min(rows), max(rows), offsets=offsets))
    return Devices(activ, poly, terminals, _lane(row, placement, terminals), placement.hang)


def _lane(row, placement, terminals):
    """Where the poly lane above the P devices may run: over every column whose poly ends Gat.b below it, in runs
    of neighbouring columns. Each P gate under the lane gets a riser up to it."""
    if placement.hang != "lane":
        return []
    bottom, top = row.lane
    runs, run = [], []
    for column in placement.columns:
        if column.p:
            end = device_span(row, column.p, placement.hang)[1] + row.rule("Gat.c")
            passes = row.lane_passes(end)
        else:
            passes = True
        if not passes:
            runs.append(run)
            run = []
            continue
        run.append(column.x)
        if column.p:
            half = column.p.l // 2
            for terminal in terminals:
                if terminal.kind == "gate" and terminal.x == column.x and terminal.net == column.p.gate \
                        and terminal.side in ("", "p"):
                    terminal.riser = Rect(column.x - half, end, column.x + half, top)
    runs.append(run)
    return [run for run in runs if len(run) > 1]


def offset_reach(row):
    """From a gate's centre to an offset contact: the contact's Metal1 pad, turned narrow side on, keeps M1.b from
    a thin wire up the gate's own column."""
    return row.contact_pad[1] + row.rule("M1.b") + row.wire_half


def offset_room(row, length):
    """From an offset contact to the centre of the gate beyond it: the poly pad keeps Gat.b from that gate."""
    return row.rule("Cnt.a") // 2 + row.rule("Cnt.d") + row.rule("Gat.b") + length // 2


def _offsets(row, width, x_gate, own, others, activ, cuts, stem=None):
    """Offset contacts of a gate in the gaps beside it: a poly strip along a Metal1 row to a contact that leaves
    the gate's own column free for a wire. One is offered only where its poly keeps Gat.b from all other poly,
    Gat.d from all Activ and Cnt.f from every diffusion contact, and its cut Cnt.e from all Activ. own holds the
    gate's poly; stem(y), where given, leads a split half from its device to the row."""
    half = row.rule("Cnt.a") // 2
    pad_half = half + row.rule("Cnt.d")
    # The strip is as tall as the pad: a narrower one would leave a notch under Gat.b between the pad and
    # the gate's own line, above and below it.
    strip_half = pad_half
    edge = pad_half + row.rule("Gat.b") // 2
    found = []
    for x in (x_gate - offset_reach(row), x_gate + offset_reach(row)):
        if not edge <= x <= width - edge:
            continue
        for y in row.route_rows:
            lead = stem(y) if stem else None
            if lead is None and not any(rect.y0 <= y - strip_half and y + strip_half <= rect.y1 for rect in own):
                continue
            strip = Rect(min(x_gate, x), y - strip_half, max(x_gate, x), y + strip_half)
            cut, pad = Rect.around(x, y, half, half), Rect.around(x, y, pad_half, pad_half)
            shapes = [strip, pad] + ([lead] if lead else [])
            if any(shape.gap(rect) < row.rule("Gat.b") for shape in shapes for rect in others):
                continue
            if not _clear(row, cut, pad, activ, cuts, strip) or lead and not _clear(row, cut, pad, activ, cuts, lead):
                continue
            found.append((x, y, [strip] + ([lead] if lead else [])))
    return found


def _clear(row, cut, pad, activ, cuts, stem=None):
    """A poly contact keeps Cnt.e and Gat.d from all Activ and Cnt.f from every diffusion contact."""
    if any(cut.gap(rect) < row.rule("Cnt.e") or pad.gap(rect) < row.rule("Gat.d") for rect in activ):
        return False
    if stem and any(stem.gap(rect) < row.rule("Gat.d") for rect in activ):
        return False
    if stem and any(stem.gap(rect) < row.rule("Cnt.f") for rect in cuts):
        return False
    return not any(pad.gap(rect) < row.rule("Cnt.f") for rect in cuts)


def split_fits(row, p, n, hang="home"):
    """Why a P and an N finger can't share a split column, or None when they can: each half must find a contact
    as _split_half looks for one, with contacted diffusions on both sides of the column."""
    import types
    column = types.SimpleNamespace(x=0, p=p, n=n)
    half = row.rule("Cnt.a") // 2
    activ, poly, cuts = [], [], []
    for finger in (p, n):
        low, high = device_span(row, finger, hang)
        reach = finger.l // 2 + row.rule("Cnt.f") + row.rule("Cnt.a") + row.rule("Cnt.c")
        activ.append(Rect(-reach, low, reach, high))
        poly.append(Rect(-finger.l // 2, low - row.rule("Gat.c"), finger.l // 2, high + row.rule("Gat.c")))
        rows = [y for y in row.route_rows if low + row.contact_reach <= y <= high - row.contact_reach]
        for x in (-(finger.l // 2 + row.rule("Cnt.f") + half), finger.l // 2 + row.rule("Cnt.f") + half):
            cuts += [Rect.around(x, y, half, half) for y in rows]
    try:
        for finger in (n, p):
            _split_half(row, 10 ** 6, column, finger, activ, cuts, poly, hang, offsets=False)
    except AtsynError as error:
        return str(error)
    return None


def _split_half(row, width, column, finger, activ, cuts, poly, hang="home", offsets=True):
    """One half of a split gate, contacted within a pitch of each Metal1 row. A contact off its row is joined to the
    row by a Metal1 stub, so the router still meets it on the row."""
    grid = row.rule("grid")
    half = row.rule("Cnt.a") // 2
    pad_half = half + row.rule("Cnt.d")
    n_span, p_span = device_span(row, column.n, hang), device_span(row, column.p, hang)
    low, high = row.split_window(finger.kind, p_span, n_span)
    low, high = -(-low // grid) * grid, high // grid * grid
    found = {}
    for track_y in row.route_rows:
        # the clear contact height nearest the row, within a pitch of it
        heights = sorted(range(low, high + 1, 2 * grid), key=lambda y: (abs(y - track_y), y))
        for y in heights:
            if abs(y - track_y) > row.track_pitch:
                break
            if finger.kind == "n":
                stem = Rect(column.x - finger.l // 2, n_span[1] + row.rule("Gat.c"), column.x + finger.l // 2,
                            max(y, n_span[1] + row.rule("Gat.c")))
            else:
                stem = Rect(column.x - finger.l // 2, min(y, p_span[0] - row.rule("Gat.c")), column.x + finger.l // 2,
                            p_span[0] - row.rule("Gat.c"))
            cut, pad = Rect.around(column.x, y, half, half), Rect.around(column.x, y, pad_half, pad_half)
            if _clear(row, cut, pad, activ, cuts, stem):
                found[track_y] = (y, stem)
                break
    if not found:
        raise AtsynError(f"the split gate {finger.gate} of {finger.device} at x = {column.x} nm has no contact clear of the devices")
    rows = sorted(found)

    if not offsets:
        return Terminal(finger.gate, "gate", column.x, rows, min(rows), max(rows), finger.kind, found)

    # offset contacts, led from the device's end along a row into a gap
    end_cap = n_span[1] + row.rule("Gat.c") if finger.kind == "n" else p_span[0] - row.rule("Gat.c")
    own_span = n_span if finger.kind == "n" else p_span
    own = [rect for rect in poly if rect.x0 < column.x < rect.x1 and rect.y0 <= own_span[0] and own_span[1] <= rect.y1]
    others = [rect for rect in poly if rect not in own]
    strip_half = half + row.rule("Cnt.d")

    def stem(y):
        if finger.kind == "n" and y - strip_half >= end_cap - row.rule("Gat.c"):
            return Rect(column.x - finger.l // 2, end_cap, column.x + finger.l // 2, max(end_cap, y + strip_half))
        if finger.kind == "p" and y + strip_half <= end_cap + row.rule("Gat.c"):
            return Rect(column.x - finger.l // 2, min(end_cap, y - strip_half), column.x + finger.l // 2, end_cap)
        return None

    offsets = _offsets(row, width, column.x, own, others, activ, cuts, stem)
    return Terminal(finger.gate, "gate", column.x, rows, min(rows), max(rows), finger.kind, found, offsets=offsets)
