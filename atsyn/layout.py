"""From a sized netlist to the layout source of the cell: placement and routes in integer nanometres."""

import dataclasses
import json
import re
import time
from pathlib import Path

from atsyn import geometry, netlist, place, route
from atsyn import row as row_module
from atsyn.errors import AtsynError
from atsyn.route import SUPPLIES

# a cell may grow by this many sites when no candidate routes at the least width
WIDER = 2
# candidate placements tried at each width, in rank order
TRIED = 8
# solver conflicts for one cell, shared by all its tries
BUDGET = 2000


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
            pins[port] = {"direction": cell.direction(port), "use": "signal", "label": label,
                          "shapes": _piece(nets[port]["Metal1"], label)}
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


def metal2_area(routing):
    from atsyn.route.finish import region
    return sum(region(rects).area() for rects in routing.metal2.values() if rects)


def build(netlist_path, out_path, row=None, preroutes=None, budget=BUDGET):
    """Route the ranked candidate placements at the least width, then wider, within one conflict budget.

    At each width every candidate gets the negotiated try first, plain resources before rich ones (gate contacts
    off track 4, horizontal Metal2, which obstruct the block router). The solver then takes the tries that
    negotiation left, fewest troubled nets first, because one proof that a try has no routing costs more than
    negotiating all of them."""
    start = time.process_time()
    cell = netlist.read(netlist_path)
    row = row or row_module.load()
    ranked = place.candidates(cell, row)
    tries, spent, found = [], 0, None

    def settle(sites, resources, candidate, result, placement, devices, grid):
        """The try's line in the report; the finished routing when it routed."""
        routing = route.finish(grid, result.routes) if result.status == "routed" else None
        area = metal2_area(routing) if routing else 0
        tries.append(Try(sites, resources, candidate.rank, candidate.density, result.status, result.conflicts,
                         result.rounds, result.seconds, area, result.found_by, result.iterations, result.reason))
        return (placement, devices, routing) if routing else None

    for extra in range(WIDER + 1):
        width = ranked[0].width + extra * row.site
        sites = width // row.site
        chosen = [candidate for candidate in ranked if candidate.width <= width][:TRIED]
        waiting = []
        for rich in (False, True):
            resources = "rich" if rich else "plain"
            for candidate in chosen:
                placement = place.widen(row, candidate, width)
                try:
                    devices = geometry.devices(row, placement)
                except AtsynError as error:
                    if not rich:
                        tries.append(Try(sites, "any", candidate.rank, candidate.density, "refused", 0, 0, 0.0, 0,
                                         reason=str(error)))
                    continue
                grid = route.Grid(row, width, devices, cell.ports, rich)
                router = route.Router(grid, cell, preroutes)
                result = router.negotiate()
                spent += result.conflicts
                found = settle(sites, resources, candidate, result, placement, devices, grid)
                if found:
                    break
                waiting.append((resources, candidate, placement, devices, grid, router))
            if found:
                break
        # the solver takes first the tries that negotiation came closest to routing, and a width short of the
        # last may spend half of the budget left, so that one hard search does not starve the wider ones
        waiting.sort(key=lambda item: (len(item[5].outcome.troubled), item[0] == "rich", item[1].rank))
        stop = budget if extra == WIDER else spent + (budget - spent) // 2
        for resources, candidate, placement, devices, grid, router in waiting if not found else ():
            result = router.run(stop - spent)
            spent += result.conflicts
            found = settle(sites, resources, candidate, result, placement, devices, grid)
            if found or spent >= stop:
                break
        if found or spent >= budget:
            break

    report = Report(cell.name, budget, tries, len(ranked), ranked[0].notes, time.process_time() - start)
    if found is None:
        raise route.Unroutable(f"{cell.name} has no routing:\n" + report.text())
    placement, devices, routing = found
    data = source(cell, row, placement, devices, routing, Path(netlist_path).as_posix())
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(dumps(data))
    out_path.with_suffix(".txt").write_text(report.text())
    return data, report


@dataclasses.dataclass
class Try:
    sites: int
    resources: str
    candidate: int
    density: int
    status: str
    conflicts: int
    rounds: int
    seconds: float
    metal2_nm2: int
    found_by: str = ""
    passes: int = 0
    reason: str = ""


@dataclasses.dataclass
class Report:
    cell: str
    budget: int
    tries: list
    candidates: int = 0
    notes: list = dataclasses.field(default_factory=list)
    total: float = 0.0   # processor time of the whole layout step, placement and model building included

    @property
    def conflicts(self):
        return sum(item.conflicts for item in self.tries)

    @property
    def seconds(self):
        return sum(item.seconds for item in self.tries)

    def text(self):
        lines = [f"{self.cell}: {len(self.tries)} tries of {self.candidates} candidates, {self.conflicts} of {self.budget} "
                 f"conflicts, {self.total:.1f} s in all, {self.seconds:.1f} s routing"]
        lines += [f"  note: {note}" for note in self.notes]
        for item in self.tries:
            why = f" ({item.reason})" if item.reason else ""
            how = f" by {item.found_by}" if item.found_by else ""
            lines.append(f"  {item.sites} sites, candidate {item.candidate} (density {item.density}), {item.resources}: "
                         f"{item.status}{how}{why}, {item.passes} passes, {item.conflicts} conflicts, {item.rounds} solves, "
                         f"{item.seconds:.1f} s, "
                         f"Metal2 {item.metal2_nm2 / 1e6:.3f} um2")
        return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("netlist", help="the cell's sized subcircuit, cells/NAME.sp")
    parser.add_argument("--out", help="layout JSON (default build/layout/NAME.json)")
    parser.add_argument("--preroute", help="JSON of nets routed in advance: {net: [[layer, x, y], ...]}")
    parser.add_argument("--budget", type=int, default=BUDGET, help=f"solver conflicts for the cell (default {BUDGET})")


def run(args):
    name = Path(args.netlist).stem
    out = args.out or f"build/layout/{name}.json"
    preroutes = None
    if args.preroute:
        try:
            preroutes = json.loads(Path(args.preroute).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise AtsynError(f"can't read the pre-route {args.preroute}: {error}") from None
    data, report = build(args.netlist, out, preroutes=preroutes, budget=args.budget)
    print(report.text() + f"wrote {out}", end="\n")
