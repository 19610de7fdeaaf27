"""From a sized netlist to the layout source of the cell: placement and routes in integer nanometres."""

import dataclasses
import json
import re
from pathlib import Path

from atsyn import geometry, netlist, place, route
from atsyn import row as row_module
from atsyn.errors import AtsynError
from atsyn.route import SUPPLIES

# a cell may grow by this many sites when it does not route at its least width
WIDER = 2
# Every width is tried with the plain resources before any with the rich ones (gate contacts off track 4,
# horizontal Metal2), which cost the solver several times as much and add obstructions for the block router.
LADDER = [(rich, extra) for rich in (False, True) for extra in range(WIDER + 1)]
# solver conflicts for one cell, shared by all its tries
BUDGET = 200000


def _finger(finger):
    if finger is None:
        return None
    return {"device": finger.device, "finger": finger.index, "fingers": finger.count, "w": finger.w, "l": finger.l,
            "left": finger.left, "right": finger.right}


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
            "columns": [{"x": column.x, "gate": column.gate, "p": _finger(column.p), "n": _finger(column.n)}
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
    """Place and route at the least width, then wider, within one conflict budget; write the layout source."""
    cell = netlist.read(netlist_path)
    row = row or row_module.load()
    tries, spent, routing = [], 0, None
    for rich, extra in LADDER:
        placement = place.place(cell, row, extra)
        devices = geometry.devices(row, placement)
        routing, result = route.route(row, cell, placement, devices, budget - spent, preroutes, rich)
        spent += result.conflicts
        area = metal2_area(routing) if routing else 0
        tries.append(Try(placement.width // row.site, "rich" if rich else "plain", result.status, result.conflicts,
                         result.rounds, result.seconds, area, result.reason))
        if routing or spent >= budget:
            break
    report = Report(cell.name, budget, tries)
    if routing is None:
        raise route.Unroutable(f"{cell.name} has no routing:\n" + report.text())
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
    status: str
    conflicts: int
    rounds: int
    seconds: float
    metal2_nm2: int
    reason: str = ""


@dataclasses.dataclass
class Report:
    cell: str
    budget: int
    tries: list

    @property
    def conflicts(self):
        return sum(item.conflicts for item in self.tries)

    @property
    def seconds(self):
        return sum(item.seconds for item in self.tries)

    def text(self):
        lines = [f"{self.cell}: {len(self.tries)} tries, {self.conflicts} of {self.budget} conflicts, {self.seconds:.1f} s"]
        for item in self.tries:
            why = f" ({item.reason})" if item.reason else ""
            lines.append(f"  {item.sites} sites, {item.resources}: {item.status}{why}, {item.conflicts} conflicts, {item.rounds} solves, "
                         f"{item.seconds:.1f} s, Metal2 {item.metal2_nm2 / 1e6:.3f} um2")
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
