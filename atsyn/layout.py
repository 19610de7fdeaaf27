"""From a sized netlist to the layout source of the cell: placement and routes in integer nanometres."""

import dataclasses
import json
import re
import time
from pathlib import Path

from atsyn import geometry, goals, netlist, place, route, search
from atsyn import row as row_module
from atsyn.errors import AtsynError
from atsyn.route import SUPPLIES
from atsyn.route.model import cp_model
from atsyn.route.solve import OffGrid
from atsyn.search import TRIED

def _finger(finger):
    if finger is None:
        return None
    return {"device": finger.device, "finger": finger.index, "fingers": finger.count, "gate": finger.gate,
            "w": finger.w, "l": finger.l, "left": finger.left, "right": finger.right}


def _rects(rects):
    return [rect.list() for rect in sorted(set(rects))]


def _piece(rects, point):
    """The rectangles of the one Metal1 piece under point; a pin is that piece, and the rest of its net is plain metal."""
    import klayout.db as db
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    probe = db.Region(db.Box(point[0] - 1, point[1] - 1, point[0] + 1, point[1] + 1))
    piece = region.merged().interacting(probe)
    if piece.is_empty():
        raise AtsynError(f"no Metal1 under the pin label at {point}")
    return [rect for rect in rects if not piece.interacting(db.Region(db.Box(*rect))).is_empty()]


def source(cell, row, placement, devices, routing, netlist_path):
    nets = {}
    for net in sorted(routing.metal1):
        nets[net] = {
            "Metal1": _rects(routing.metal1[net]),
            "Metal2": _rects(routing.metal2.get(net, [])),
            "Cont": sorted([list(point) for point in set(routing.contacts.get(net, []))]),
            "Via1": sorted([list(point) for point in set(routing.vias.get(net, []))]),
        }
    pins = {}
    for port in cell.ports:
        if port in SUPPLIES:
            y = row.rail_top_y if port == "VDD" else row.rail_bottom_y
            x = routing.width // 2 // row.metal2_pitch * row.metal2_pitch or routing.width // 2
            pins[port] = {"direction": "inout", "use": "power" if port == "VDD" else "ground",
                          "label": [x, y], "shapes": _piece(nets[port]["Metal1"], (x, y))}
        else:
            label = list(routing.pins[port])
            stripe = routing.stripes[port]
            pins[port] = {"direction": cell.direction(port), "use": "signal", "label": label,
                          "shapes": _piece(nets[port]["Metal1"], label), "stripe": stripe.list(),
                          "stripe_label": [(stripe.x0 + stripe.x1) // 2, (stripe.y0 + stripe.y1) // 2]}
    return {
        "generated": f"by python3 -m atsyn layout from {netlist_path}; do not edit",
        "cell": cell.name,
        "template": row.template["name"],
        "rules_sha256": row.rules_hash,
        "width": routing.width,
        "height": row.height,
        "ports": list(cell.ports),
        "pins": pins,
        "placement": {
            "candidate": placement.rank,
            "hang": placement.hang,
            "columns": [{"x": column.x, "gate": column.gate, "split": column.split, "p": _finger(column.p), "n": _finger(column.n)}
                        for column in placement.columns],
            "diffusions": [{"side": region.kind, "net": region.net, "left": region.left, "right": region.right,
                            "contacted": region.contacted} for region in placement.diffusions],
        },
        "devices": {"Activ": _rects(devices.activ), "GatPoly": _rects(devices.poly + routing.poly)},
        "nets": nets,
    }


def dumps(data):
    """JSON with each list of numbers on one line, so that a diff of two layouts reads."""
    text = json.dumps(data, indent=1)
    flat = re.sub(r"\[\s+([-\d,\s]+?)\s+\]", lambda found: "[" + ", ".join(found.group(1).replace(",", " ").split()) + "]", text)
    return flat + "\n"


# Metal2 goals: the longest horizontal piece in Metal2 pitches, and Metal2's share of the cell's area
METAL2_RUN_GOAL = 4
METAL2_SHARE_GOAL = 0.10


@dataclasses.dataclass
class Metal2:
    longest: int       # horizontal Metal2 pitches in the longest piece of one net on one track
    area: int          # nm2, each net's Metal2 merged
    share: float       # of the cell's area

    pieces: int = 0    # Metal2 pieces, each net's shapes merged

    def misses(self):
        """(item, text) for each goal missed."""
        found = []
        if self.longest > METAL2_RUN_GOAL:
            found.append(("metal2_run", f"horizontal Metal2 piece of {self.longest} pitches, goal at most {METAL2_RUN_GOAL}"))
        if self.share > METAL2_SHARE_GOAL:
            found.append(("metal2_share", f"Metal2 on {100 * self.share:.1f} % of the cell, goal at most "
                                          f"{100 * METAL2_SHARE_GOAL:.0f} %"))
        return found


def metal2_figures(grid, routes, routing):
    """Longest horizontal run from the held elements, one pitch an element; area from the drawn shapes."""
    from atsyn.route.finish import region
    longest = 0
    for net, numbers in routes.items():
        spans = {}
        for number in numbers:
            element = grid.elements[number]
            if element.kind != "m2":
                continue
            (_, x0, y0), (_, x1, y1) = element.nodes
            if y0 == y1:
                spans.setdefault(y0, []).append(sorted((x0, x1)))
        for pieces in spans.values():
            run, end = 0, None
            for x0, x1 in sorted(pieces):
                run = run + 1 if x0 == end else 1
                end = x1
                longest = max(longest, run)
    merged = [region(rects) for rects in routing.metal2.values() if rects]
    area = sum(found.area() for found in merged)
    pieces = sum(found.count() for found in merged)
    return Metal2(longest, area, area / (routing.width * grid.row.height), pieces)


class Trier:
    """The real tries of one cell: a placement widened to the width, its grid, and a router."""

    def __init__(self, cell, row, ranked, preroutes):
        self.cell, self.row, self.ranked, self.preroutes = cell, row, ranked, preroutes
        self.least = min(found[0].width for found in ranked.values()) // row.site

    def candidates(self, sites):
        """(rank, hanging) of the candidates that fit, up to TRIED of each hanging, the home hanging first. Within
        a hanging, fewest split columns first, then least channel density: where the width leaves room, the
        narrowest order has no use for its saving, and a split column walls off the channel."""
        found = []
        for hang, ranked in self.ranked.items():
            fitting = [candidate for candidate in ranked if candidate.width <= sites * self.row.site]
            fitting.sort(key=lambda candidate: (candidate.splits, candidate.density, candidate.rank))
            found += [(candidate.rank, hang) for candidate in fitting[:TRIED]]
        return found

    def negotiate(self, sites, choice, passes):
        rank, hang = choice
        candidate = self.ranked[hang][rank - 1]
        width = sites * self.row.site
        placement = place.widen(self.row, candidate, width)
        try:
            devices = geometry.devices(self.row, placement)
        except AtsynError as error:
            return search.Attempt("refused", handle=Tried(placement, None, None, None, str(error)))
        grid = route.Grid(self.row, width, devices, self.cell.ports)
        try:
            router = route.Router(grid, self.cell, self.preroutes)
        except OffGrid as error:
            return search.Attempt("refused", handle=Tried(placement, devices, grid, None, str(error)))
        result = router.negotiate(passes)
        tried = Tried(placement, devices, grid, router, result.reason, result)
        attempt = search.Attempt(result.status, result.iterations, result.conflicts,
                                 len(router.outcome.troubled), tried)
        return attempt

    def solve(self, attempt, conflicts):
        tried = attempt.handle
        result = tried.router.run(conflicts)
        handle = dataclasses.replace(tried, reason=result.reason, result=result)
        return search.Attempt(result.status, 0, result.conflicts, attempt.troubled, handle)


@dataclasses.dataclass
class Tried:
    placement: object
    devices: object
    grid: object
    router: object
    reason: str = ""
    result: object = None


def hangings(cell, row):
    """Candidates of each hanging that the cell's devices allow: always the home hanging, and the lane hanging
    when some P device hangs from the lower track and the placer finds an order that can be drawn there."""
    ranked = {"home": place.candidates(cell, row)}
    if any(device.kind == "p" and row.hangs_from(min(device.w, row.max_width("p")), "lane") for device in cell.devices):
        try:
            ranked["lane"] = place.candidates(cell, row, hang="lane")
        except AtsynError as error:
            ranked["home"][0].notes.append(f"no lane hanging: {error}")
    return ranked


def build(netlist_path, out_path, row=None, preroutes=None, goal=None, passes=search.PASSES,
          conflicts=search.CONFLICTS, goals_table=goals.TABLE):
    """Place and route a cell from its goal width and write its layout source and report."""
    start = time.process_time()
    cp_model()
    cell = netlist.read(netlist_path)
    row = row or row_module.load()
    ranked = hangings(cell, row)
    goal = goal or goals.goal(cell.name, row.site, goals_table)
    trier = Trier(cell, row, ranked, preroutes)
    finder = search.Search(trier, goal.sites, passes, conflicts)
    sites, attempt = finder.run()

    report = Report(cell.name, goal, finder, sum(len(found) for found in ranked.values()), ranked["home"][0].notes)
    if attempt is None:
        report.total = time.process_time() - start
        raise route.Unroutable(f"{cell.name} has no routing up to {finder.top} sites (goal {goal.sites} sites):\n"
                               + report.text())
    tried = attempt.handle
    routing = route.finish(tried.grid, tried.result.routes)
    report.sites = sites
    report.candidate = tried.placement.rank
    report.hang = tried.placement.hang
    report.joins = [join.net for join in tried.placement.joins]
    report.metal2 = metal2_figures(tried.grid, tried.result.routes, routing)
    report.found_by = tried.result.found_by
    data = source(cell, row, tried.placement, tried.devices, routing, Path(netlist_path).as_posix())
    report.total = time.process_time() - start
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(dumps(data))
    out_path.with_suffix(".txt").write_text(report.text())
    out_path.with_suffix(".figures").write_text(json.dumps(report.figures(), indent=1) + "\n")
    return data, report


@dataclasses.dataclass
class Report:
    cell: str
    goal: goals.Goal
    search: search.Search
    candidates: int
    notes: list
    sites: int = 0
    candidate: int = 0
    hang: str = ""
    found_by: str = ""
    joins: list = dataclasses.field(default_factory=list)
    metal2: Metal2 = None
    total: float = 0.0   # processor time of the whole layout step

    @property
    def past_goal(self):
        return max(0, self.sites - self.goal.sites) if self.sites else None

    def misses(self):
        """(item, text) for each goal missed."""
        found = []
        if self.sites > self.goal.sites:
            found.append(("width", f"{self.sites} sites, {self.sites - self.goal.sites} past the goal of {self.goal.sites}"))
        return found + (self.metal2.misses() if self.metal2 else [])

    def figures(self):
        """The report's figures for reports/cells.md."""
        return {"cell": self.cell, "sites": self.sites, "goal": self.goal.sites, "goal_source": self.goal.source,
                "candidate": self.candidate, "hang": self.hang, "found_by": self.found_by, "seconds": round(self.total, 1),
                "passes": self.search.passes_used, "conflicts": self.search.conflicts_used,
                "metal2_pieces": self.metal2.pieces, "metal2_longest": self.metal2.longest,
                "metal2_share": round(self.metal2.share, 4), "joins": self.joins,
                "misses": [list(miss) for miss in self.misses()]}

    def text(self):
        finder = self.search
        head = (f"{self.cell}: goal {self.goal.sites} sites ({self.goal.source}); "
                + (f"routed at {self.sites} sites, candidate {self.candidate} of {self.candidates} with the {self.hang} "
                   f"hanging, by {self.found_by}"
                   if self.sites else "no routing"))
        lines = [head,
                 f"  {self.total:.1f} s of processor time; {finder.passes_used} of {finder.passes} passes and "
                 f"{finder.conflicts_used} of {finder.conflicts} conflicts used"]
        if self.metal2:
            lines.append(f"  Metal2: longest horizontal piece {self.metal2.longest} pitches, "
                         f"{self.metal2.area / 1e6:.3f} um2, {100 * self.metal2.share:.1f} % of the cell")
        if self.sites:
            lines.append(f"  joins with slack: {', '.join(self.joins) or 'none'}")
        lines += [f"  miss: {item}, {text}" for item, text in self.misses()]
        lines += [f"  note: {note}" for note in self.notes]
        lines += [f"  {line}" for line in finder.summary()]
        for line in finder.lines:
            attempt = line.attempt
            handle = attempt.handle
            why = f" ({handle.reason})" if handle and handle.reason else ""
            label = f"{line.candidate[0]}, {line.candidate[1]} hanging" if isinstance(line.candidate, tuple) else line.candidate
            lines.append(f"  try: {line.sites} sites, candidate {label}, {line.stage}: {attempt.status}{why}, "
                         f"{attempt.passes} passes, {attempt.conflicts} conflicts, {attempt.troubled} nets in trouble")
        return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("netlist", help="the cell's sized subcircuit, cells/NAME.sp")
    parser.add_argument("--out", help="layout JSON (default build/layout/NAME.json)")
    parser.add_argument("--preroute", help="JSON of nets routed in advance: {net: [[layer, x, y], ...]}")
    parser.add_argument("--goal", type=int, help="goal width in sites, in place of the goal table's")


def run(args):
    name = Path(args.netlist).stem
    out = args.out or f"build/layout/{name}.json"
    preroutes = None
    if args.preroute:
        try:
            preroutes = json.loads(Path(args.preroute).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise AtsynError(f"can't read the pre-route {args.preroute}: {error}") from None
    goal = goals.Goal(args.goal, "given on the command line") if args.goal else None
    data, report = build(args.netlist, out, preroutes=preroutes, goal=goal)
    print(report.text() + f"wrote {out}", end="\n")
