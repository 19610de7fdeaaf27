"""Shapes of a solved routing, and the faults within one net that the model does not see until it is drawn."""

import dataclasses
import itertools

from atsyn.errors import AtsynError
from atsyn.geometry import Rect
from atsyn.route.resources import KEEP


@dataclasses.dataclass
class Routing:
    width: int
    contacts: dict      # net -> list of (x, y)
    vias: dict          # net -> list of (x, y)
    pins: dict          # net -> (x, y) of the pin's Via1
    metal1: dict        # net -> list of Rect
    metal2: dict
    poly: list          # poly pads of the gate contacts used
    stripes: dict = dataclasses.field(default_factory=dict)   # net -> Rect of the pin's Metal2 stripe


def region(rects):
    import klayout.db as db
    return db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects]).merged()


def _rect(box):
    return Rect(box.left, box.bottom, box.right, box.top)


def check_layer(by_net, space, width, area):
    """Spacing, notch, width and area faults of one layer, as text; the nets' shapes must not touch."""
    faults = []
    regions = {net: region(rects) for net, rects in by_net.items() if rects}
    for net, found in sorted(regions.items()):
        for pair in found.space_check(space).each():
            faults.append(f"{net}: space {pair.first.bbox()} {pair.second.bbox()}")
        for pair in found.width_check(width).each():
            faults.append(f"{net}: width {pair.first.bbox()}")
        for polygon in found.each():
            if polygon.area() < area:
                faults.append(f"{net}: area {polygon.area() / 1e6:.4f} um2 at {polygon.bbox()}")
    for (net_a, region_a), (net_b, region_b) in itertools.combinations(sorted(regions.items()), 2):
        if not (region_a & region_b).is_empty():
            faults.append(f"{net_a} and {net_b} touch at {(region_a & region_b).bbox()}")
        for pair in region_a.separation_check(region_b, space).each():
            faults.append(f"{net_a} and {net_b}: space {pair.first.bbox()} {pair.second.bbox()}")
    return faults


def _layer_boxes(grid, layer):
    """Every element's rectangles on one layer as an array, with the element of each; kept on the grid."""
    import numpy
    kept = grid.__dict__.setdefault("_layer_boxes", {})
    if layer not in kept:
        owners, boxes = [], []
        for number, element in enumerate(grid.elements):
            for rect in element.rects(layer):
                owners.append(number)
                boxes.append((rect.x0, rect.y0, rect.x1, rect.y1))
        kept[layer] = (numpy.array(owners, dtype=numpy.int64), numpy.array(boxes, dtype=numpy.int64).reshape(-1, 4))
    return kept[layer]


def _touching(grid, layer, box):
    """Elements with a rectangle on layer that touches or overlaps box."""
    owners, boxes = _layer_boxes(grid, layer)
    hit = (boxes[:, 0] <= box.x1) & (boxes[:, 2] >= box.x0) & (boxes[:, 1] <= box.y1) & (boxes[:, 3] >= box.y0)
    return set(owners[hit].tolist())


def own_faults(grid, routes, usable):
    """Notches and pieces under the area rule within each net, each as (net, held, unused, text): the held
    elements make the fault, and only one of the unused ones can mend it."""
    row = grid.row
    layers = {"Metal1": (row.rule("M1.b"), row.rules.nm2("M1.d")), "Metal2": (row.rule("M2.b"), row.rules.nm2("M2.d"))}
    found = []
    for net in sorted(routes):
        chosen = set(routes[net])
        for layer, (space, area) in layers.items():
            rects = [rect for number in routes[net] for rect in grid.elements[number].rects(layer)]
            if not rects:
                continue
            merged = region(rects)
            boxes = [(_rect(polygon.bbox()), f"area {polygon.area() / 1e6:.4f} um2") for polygon in merged.each()
                     if polygon.area() < area]
            for pair in merged.space_check(space).each():
                boxes.append((_rect(pair.bbox()), "notch"))
            if not boxes:
                continue
            spare = set(usable.get(net, [])) - chosen
            for box, text in boxes:
                touching = _touching(grid, layer, box)
                held = sorted(touching & chosen)
                unused = sorted(touching & spare)
                found.append((net, held, unused, f"{net} {layer} {text} at {box.list()}"))
    return found


def pieces(grid, numbers):
    """Held elements of one net as connected pieces, each a set of element numbers with its set of nodes."""
    import networkx

    joined = networkx.Graph()
    for number in numbers:
        first, second = grid.elements[number].nodes
        joined.add_edge(first, second, number=number)
    found = []
    for nodes in networkx.connected_components(joined):
        held = {data["number"] for _, _, data in joined.subgraph(nodes).edges(data=True)}
        found.append((held, nodes))
    return found


def floating(grid, routes, usable, roots):
    """Pieces of a net that do not reach its root group, each as (net, held, unused, text). The model's flow
    bounds each element's flow but lets a closed loop of flow stand apart from the root, so a piece may float.
    Each one comes back as a cut: not all of the piece, or one more element beside it."""
    found = []
    for net in sorted(routes):
        chosen = set(routes[net])
        for held, nodes in pieces(grid, routes[net]):
            if ("group", roots[net]) in nodes:
                continue
            unused = sorted(number for number in usable.get(net, []) if number not in chosen
                            and set(grid.elements[number].nodes) & nodes)
            found.append((net, sorted(held), unused, f"{net}: a piece of {len(held)} elements does not reach its root"))
    return found


def finish(grid, routes):
    """Shapes of every net, checked once more for spacing, width and area."""
    row = grid.row
    metal1, metal2, contacts, vias, pins, stripes, poly = {}, {}, {}, {}, {}, {}, []
    for net, shapes in grid.fixed.items():
        metal1[net] = [rect for layer, rect in shapes if layer == "Metal1"]
        contacts[net] = list(grid.fixed_contacts[net])
        metal2[net], vias[net] = [], []
    for net, numbers in sorted(routes.items()):
        count = len(pieces(grid, numbers))
        if count != 1:
            raise AtsynError(f"the routing of {net} is in {count} pieces")
        for store in (metal1, metal2, contacts, vias):
            store.setdefault(net, [])
        for number in numbers:
            element = grid.elements[number]
            metal1[net] += element.rects("Metal1")
            metal2[net] += element.rects("Metal2")
            poly += element.rects("GatPoly")
            if element.kind == "contact":
                contacts[net].append(element.at)
            elif element.kind == "via":
                vias[net].append(element.at)
            elif element.kind == "pin":
                pins[net] = element.at
                vias[net].append(element.at)
                (stripes[net],) = element.rects(KEEP)

    faults = check_layer(metal1, row.rule("M1.b"), row.rule("M1.a"), row.rules.nm2("M1.d"))
    faults += check_layer(metal2, row.rule("M2.b"), row.rule("M2.a"), row.rules.nm2("M2.d"))
    half = row.rule("Cnt.a") // 2
    faults += check_layer({f"{net}#{number}": [Rect.around(x, y, half, half)] for net, points in contacts.items()
                           for number, (x, y) in enumerate(sorted(set(points)))}, row.rule("Cnt.b"), row.rule("Cnt.a"), 0)
    half = row.rule("V1.a") // 2
    faults += check_layer({f"{net}#{number}": [Rect.around(x, y, half, half)] for net, points in vias.items()
                           for number, (x, y) in enumerate(sorted(set(points)))}, row.rule("V1.b"), row.rule("V1.a"), 0)
    if faults:
        raise AtsynError("the routed cell breaks rules that the router keeps:\n  " + "\n  ".join(faults[:20]))
    return Routing(grid.width, contacts, vias, pins, metal1, metal2, poly, stripes)


def broken(grid, routes, usable, nets):
    """What a finished routing breaks of the model's constraints, as text; an empty list when it keeps them all.
    This is the check that a negotiated routing passes before it stands."""
    found = []
    holder = {}
    for net, numbers in sorted(routes.items()):
        for number in numbers:
            if net not in usable.get(number, ()):
                found.append(f"{net} holds element {number}, which it may not use")
            if number in holder:
                found.append(f"{holder[number]} and {net} both hold element {number}")
            holder.setdefault(number, net)
    for first, second in grid.between:
        if first in holder and second in holder and holder[first] != holder[second]:
            found.append(f"{holder[first]} and {holder[second]} hold conflicting elements {first} and {second}")
    for first, second in grid.any:
        if first in holder and second in holder:
            found.append(f"elements {first} and {second}, which no net may hold together, are both held")

    # every pad has a wire of its net beside it
    for number, net in sorted(holder.items()):
        element = grid.elements[number]
        if element.kind in ("contact", "via", "pin"):
            node = next(node for node in element.nodes if node[0] == "m1")
            if not any(grid.elements[other].kind == "m1" and holder.get(other) == net for other in grid.adjacent[node]):
                found.append(f"{net}: the {element.kind} at {list(element.at)} has no wire of its net beside it")

    # one tree over all terminal groups, with one landing for each pin
    for net, groups in sorted(nets.items()):
        numbers = routes.get(net, [])
        parts = pieces(grid, numbers) if numbers else []
        reached = [{node[1] for node in nodes if node[0] == "group"} for _, nodes in parts]
        if len(parts) != 1 or not set(groups) <= reached[0]:
            found.append(f"{net} is not one tree over its {len(groups)} terminal groups")
        for group in groups:
            if grid.groups[group].kind == "pin":
                count = sum(1 for number in grid.groups[group].members if holder.get(number) == net)
                if count != 1:
                    found.append(f"pin {net} holds {count} landings")
    return found
