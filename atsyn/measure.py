"""Template figures measured from the kit's standard cells, and the row template checked against the kit's LEF."""

import json
import re
import xml.etree.ElementTree as ElementTree
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from atsyn import kit
from atsyn.errors import AtsynError

REPOSITORY = Path(__file__).resolve().parents[1]
TEMPLATE = REPOSITORY / "template" / "sg13g2_9t.json"
MEASURES = REPOSITORY / "template" / "kit_measures.json"

GENERATED = "by python3 -m atsyn measure from the kit's GDS; do not edit"
CELLS = (
    "sg13g2_inv_1",
    "sg13g2_inv_2",
    "sg13g2_nand2_1",
    "sg13g2_nor2_1",
    "sg13g2_nand3_1",
    "sg13g2_nor3_1",
)

# The kit's sg13g2.map lists only the metals, the vias and DIEAREA (189/4), so
# every layer here, prBoundary included, is read from the kit's sg13g2.lyp.
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
LAYERS = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}

SPAN = ("y_low", "y_high", "past_left", "past_right")
RAIL = ("width", "y_centre", "past_left", "past_right")
CONTACTS = ("size", "bottom_y_centre", "top_y_centre", "x_offset", "x_pitch", "x_offset_right")


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


# kind: (test, description)
KINDS = {
    "integer": (_integer, "an integer"),
    "text": (lambda value: isinstance(value, str) and value != "", "a non-empty string"),
    "flag": (lambda value: isinstance(value, bool), "true or false"),
    "integers": (
        lambda value: isinstance(value, list) and value != [] and all(_integer(item) for item in value),
        "a non-empty list of integers",
    ),
    "texts": (
        lambda value: isinstance(value, list) and value != [] and all(isinstance(item, str) for item in value),
        "a non-empty list of strings",
    ),
    "layer": (
        lambda value: isinstance(value, list) and len(value) == 2 and all(_integer(item) for item in value),
        "a [layer, datatype] pair",
    ),
}

TEMPLATE_FIELDS = {
    "name": "text",
    "height": "integer",
    "site.name": "text",
    "site.width": "integer",
    "site.height": "integer",
    "metal1.direction": "text",
    "metal1.pitch": "integer",
    "metal1.offset": "integer",
    "metal1.tracks": "integer",
    "metal1.signal_tracks": "integers",
    "metal2.direction": "text",
    "metal2.pitch": "integer",
    "metal2.offset": "integer",
    "rails.layer": "text",
    "pins.layer": "text",
    "access_points.x_offset": "integer",
    "access_points.x_pitch": "integer",
    "access_points.x_on_cell_edges": "flag",
    "access_points.y_offset": "integer",
    "access_points.y_pitch": "integer",
}

MEASURE_FIELDS = {
    "generated": "text",
    "gds": "text",
    "layer_file": "text",
    **{f"layers.{layer}": "layer" for layer in LAYERS},
    "cells": "texts",
    "prboundary.layer": "layer",
    "prboundary.height": "integer",
    **{f"rails.{rail}.{key}": "integer" for rail in ("bottom", "top") for key in RAIL},
    **{f"substrate_tie.{part}.{key}": "integer" for part in ("activ", "psd") for key in SPAN},
    **{f"well_tie.activ.{key}": "integer" for key in SPAN},
    "well_tie.psd_over": "flag",
    **{f"tie_contacts.{key}": "integer" for key in CONTACTS},
    **{f"nwell.{key}": "integer" for key in SPAN},
    **{f"psd_p_devices.{key}": "integer" for key in SPAN},
}


# loading the two JSON files

def _load_json(path, what, fields):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AtsynError(f"no {what} at {path}") from None
    except OSError as error:
        raise AtsynError(f"cannot read {what} {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise AtsynError(
            f"{what} {path} is not valid JSON: {error.msg} at line {error.lineno} column {error.colno}"
        ) from None
    if not isinstance(data, dict):
        raise AtsynError(f"{what} {path} must hold a JSON object, not {type(data).__name__}")

    for field, kind in fields.items():
        value = data
        for key in field.split("."):
            if not isinstance(value, dict) or key not in value:
                raise AtsynError(f"{what} {path} has no field {field}")
            value = value[key]
        test, description = KINDS[kind]
        if not test(value):
            raise AtsynError(f"{what} {path}: field {field} is {value!r}, expected {description}")
    return data


def load_template(path=TEMPLATE):
    return _load_json(path, "row template", TEMPLATE_FIELDS)


def load_measures(path=MEASURES):
    return _load_json(path, "kit measures", MEASURE_FIELDS)


# the kit's LEF

def _lef_block(path, kind, name):
    block = []
    inside = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not inside:
            inside = text.split() == [kind, name]
        elif text.split() == ["END", name]:
            return block
        elif text:
            block.append((number, text))
    if inside:
        raise AtsynError(f"{path}: {kind} {name} has no END {name}")
    raise AtsynError(f"{path} has no {kind} {name}")


def _lef_statement(path, block, kind, name, keyword):
    found = [(number, text) for number, text in block if text.split()[0] == keyword]
    if len(found) != 1:
        raise AtsynError(f"{path}: {kind} {name} has {len(found)} {keyword} statements, expected one")
    number, text = found[0]
    if not text.endswith(";"):
        raise AtsynError(f"{path} line {number}: unparsed {keyword} statement: {text}")
    return number, text[:-1].split()[1:]


def _nanometres(text, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise AtsynError(f"{where}: {text!r} is not a number") from None
    if value != value.to_integral_value():
        raise AtsynError(f"{where}: {text} um is not a whole number of nanometres")
    return int(value)


def _routing_layer(path, name):
    block = _lef_block(path, "LAYER", name)
    facts = {}
    for keyword in ("TYPE", "DIRECTION", "PITCH", "OFFSET"):
        number, values = _lef_statement(path, block, "LAYER", name, keyword)
        where = f"{path} line {number}"
        if len(values) != 1:
            raise AtsynError(f"{where}: unparsed {keyword} statement: {' '.join(values)}")
        if keyword == "TYPE":
            if values[0] != "ROUTING":
                raise AtsynError(f"{where}: LAYER {name} is {values[0]}, not a routing layer")
        elif keyword == "DIRECTION":
            facts[keyword] = (values[0].lower(), where)
        else:
            facts[keyword] = (_nanometres(values[0], where), where)
    if facts["PITCH"][0] <= 0:
        raise AtsynError(f"{facts['PITCH'][1]}: LAYER {name} PITCH must be positive")
    return facts


def _site_size(path, name):
    block = _lef_block(path, "SITE", name)
    number, values = _lef_statement(path, block, "SITE", name, "SIZE")
    where = f"{path} line {number}"
    if len(values) != 3 or values[1] != "BY":
        raise AtsynError(f"{where}: unparsed SIZE statement: {' '.join(values)}")
    return _nanometres(values[0], where), _nanometres(values[2], where), where


def check_template(template, tech_lef=None, stdcell_lef=None):
    """Fail naming each template field that the kit's technology or standard cell LEF contradicts."""
    tech_lef = Path(tech_lef) if tech_lef else kit.tech_lef()
    stdcell_lef = Path(stdcell_lef) if stdcell_lef else kit.stdcell_lef()
    metal1 = _routing_layer(tech_lef, "Metal1")
    metal2 = _routing_layer(tech_lef, "Metal2")
    try:
        site_width, site_height, site_where = _site_size(stdcell_lef, template["site"]["name"])
    except AtsynError as error:
        raise AtsynError(f"row template {template['name']}: site.name: {error}") from None

    # field: (kit value, where it was read)
    expected = {
        "site.width": (site_width, f"{site_where} SITE SIZE width"),
        "site.height": (site_height, f"{site_where} SITE SIZE height"),
        "height": (site_height, f"{site_where} SITE SIZE height"),
        "metal1.direction": (metal1["DIRECTION"][0], f"{metal1['DIRECTION'][1]} LAYER Metal1 DIRECTION"),
        "metal1.pitch": (metal1["PITCH"][0], f"{metal1['PITCH'][1]} LAYER Metal1 PITCH"),
        "metal1.offset": (metal1["OFFSET"][0], f"{metal1['OFFSET'][1]} LAYER Metal1 OFFSET"),
        "metal2.direction": (metal2["DIRECTION"][0], f"{metal2['DIRECTION'][1]} LAYER Metal2 DIRECTION"),
        "metal2.pitch": (metal2["PITCH"][0], f"{metal2['PITCH'][1]} LAYER Metal2 PITCH"),
        "metal2.offset": (metal2["OFFSET"][0], f"{metal2['OFFSET'][1]} LAYER Metal2 OFFSET"),
        "access_points.x_pitch": (metal2["PITCH"][0], f"{metal2['PITCH'][1]} LAYER Metal2 PITCH"),
        "access_points.x_offset": (metal2["OFFSET"][0], f"{metal2['OFFSET'][1]} LAYER Metal2 OFFSET"),
        "access_points.y_pitch": (metal1["PITCH"][0], f"{metal1['PITCH'][1]} LAYER Metal1 PITCH"),
        "access_points.y_offset": (metal1["OFFSET"][0], f"{metal1['OFFSET'][1]} LAYER Metal1 OFFSET"),
    }
    if site_height % metal1["PITCH"][0] == 0:
        expected["metal1.tracks"] = (
            site_height // metal1["PITCH"][0],
            f"SITE height {site_height} over LAYER Metal1 PITCH {metal1['PITCH'][0]}",
        )

    differences = []
    for field, (value, where) in expected.items():
        section, _, key = field.rpartition(".")
        held = template[section][key] if section else template[key]
        if held != value:
            differences.append(f"{field}: template {held!r}, kit {value!r} ({where})")
    if "metal1.tracks" not in expected:
        differences.append(
            f"metal1.tracks: SITE height {site_height} is not a whole number of Metal1 pitches {metal1['PITCH'][0]}"
        )
    outside = [track for track in template["metal1"]["signal_tracks"] if not 0 <= track < template["metal1"]["tracks"]]
    if outside:
        differences.append(f"metal1.signal_tracks: {outside} lie outside tracks 0 to {template['metal1']['tracks'] - 1}")
    for section in ("rails", "pins"):
        try:
            _routing_layer(tech_lef, template[section]["layer"])
        except AtsynError as error:
            differences.append(f"{section}.layer: {error}")

    if differences:
        raise AtsynError(f"row template {template['name']} does not match the kit's LEF: " + "; ".join(differences))


# the kit's layers and GDS

def kit_layers(names=LAYERS):
    path = kit.path(LAYER_FILE)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AtsynError(f"{path}: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources.setdefault(name, set()).add(source.strip())

    layers = {}
    for layer, name in names.items():
        if name not in sources:
            raise AtsynError(f"{path} names no {name}")
        if len(sources[name]) != 1:
            raise AtsynError(f"{path} gives {name} more than one source: {sorted(sources[name])}")
        source = next(iter(sources[name]))
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not match:
            raise AtsynError(f"{path}: unparsed source {source!r} for {name}")
        layers[layer] = (int(match[1]), int(match[2]))
    return layers


def _pdk_relative(path):
    base = kit.root().parent
    try:
        return f"$PDK_ROOT/{Path(path).resolve().relative_to(base.resolve()).as_posix()}"
    except ValueError:
        return str(path)


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise AtsynError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AtsynError(f"cannot read GDS {path}: {error}") from None
    # Every measure is an integer count of nanometres, which is one database unit only at 1 nm.
    if abs(layout.dbu - 0.001) > 1e-12:
        raise AtsynError(f"GDS {path} has a database unit of {layout.dbu} um; the measures need 0.001 um")
    return layout


# one cell

def _region(layout, cell, layers, layer):
    number, datatype = layers[layer]
    index = layout.find_layer(number, datatype)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise AtsynError(f"{cell.name}: no {layer} ({number}/{datatype}) shapes")
    return region


def _one_box(region, cell, feature):
    polygons = list(region.merged().each())
    if len(polygons) != 1:
        raise AtsynError(f"{cell}: {feature}: found {len(polygons)} shapes, expected one")
    if not polygons[0].is_box():
        raise AtsynError(f"{cell}: {feature}: {db.Polygon(polygons[0])} is not a rectangle")
    return polygons[0].bbox()


def _centre(low, high, cell, feature):
    if (low + high) % 2:
        raise AtsynError(f"{cell}: {feature}: centre of {low}..{high} is off the 1 nm grid")
    return (low + high) // 2


def _span(box, width):
    return {"y_low": box.bottom, "y_high": box.top, "past_left": -box.left, "past_right": box.right - width}


def _rails(metal1, cell, width):
    levels = sorted({y for edge in metal1.edges().each() for y in (edge.y1, edge.y2)})
    bands = []
    for low, high in zip(levels, levels[1:]):
        if (db.Region(db.Box(0, low, width, high)) - metal1).is_empty():
            if bands and bands[-1][1] == low:
                bands[-1][1] = high
            else:
                bands.append([low, high])
    if len(bands) != 2:
        raise AtsynError(f"{cell}: Metal1 rails: {len(bands)} bands of Metal1 span the cell width, expected two")

    rails = {}
    reach = metal1.bbox()
    for side, (low, high) in zip(("bottom", "top"), bands):
        extent = (metal1 & db.Region(db.Box(reach.left, low, reach.right, high))).bbox()
        rails[side] = {
            "width": high - low,
            "y_centre": _centre(low, high, cell, f"{side} Metal1 rail"),
            "past_left": -extent.left,
            "past_right": extent.right - width,
        }
    return rails, [db.Box(0, low, width, high) for low, high in bands]


def _contact_row(contacts, tie, cell, width, feature):
    row = sorted(box for box in contacts if tie.contains(box.p1) and tie.contains(box.p2))
    if len(row) < 2:
        raise AtsynError(f"{cell}: {feature}: {len(row)} contacts in the tie, need two or more for a pitch")
    sizes = {(box.width(), box.height()) for box in row}
    if len(sizes) != 1 or len(set(next(iter(sizes)))) != 1:
        raise AtsynError(f"{cell}: {feature}: contacts are not one square size: {sorted(sizes)}")
    centres_y = {_centre(box.bottom, box.top, cell, feature) for box in row}
    if len(centres_y) != 1:
        raise AtsynError(f"{cell}: {feature}: contacts are not in one row: y centres {sorted(centres_y)}")
    centres_x = sorted(_centre(box.left, box.right, cell, feature) for box in row)
    pitches = {right - left for left, right in zip(centres_x, centres_x[1:])}
    if len(pitches) != 1:
        raise AtsynError(f"{cell}: {feature}: contacts are not on one pitch: x centres {centres_x}")
    return {
        "size": row[0].width(),
        "y_centre": centres_y.pop(),
        "x_offset": centres_x[0],
        "x_pitch": pitches.pop(),
        "x_offset_right": width - centres_x[-1],
    }


def measure_cell(layout, name, layers):
    cell = layout.cell(name)
    if cell is None:
        raise AtsynError(f"the GDS has no cell {name}")

    boundary = _one_box(_region(layout, cell, layers, "prBoundary"), name, "prBoundary")
    origin = db.Trans(-boundary.left, -boundary.bottom)
    width, height = boundary.width(), boundary.height()
    shapes = {layer: _region(layout, cell, layers, layer).transformed(origin) for layer in LAYERS}
    merged = {layer: region.merged() for layer, region in shapes.items()}

    # rails
    rails, (bottom_rail, top_rail) = _rails(merged["Metal1"], name, width)

    # ties
    substrate_activ = _one_box(
        merged["Activ"].overlapping(db.Region(bottom_rail)), name, "substrate tie Activ under the bottom rail"
    )
    substrate_psd = _one_box(
        merged["pSD"].overlapping(db.Region(substrate_activ)), name, "pSD over the substrate tie"
    )
    well_activ = _one_box(merged["Activ"].overlapping(db.Region(top_rail)), name, "well tie Activ under the top rail")

    # tie contacts
    # The kit's GDS draws some contacts twice; collecting the boxes in a set drops the copies.
    contacts = set()
    for polygon in shapes["Cont"].each():
        if not polygon.is_box():
            raise AtsynError(f"{name}: Cont: {db.Polygon(polygon)} is not a rectangle")
        contacts.add(polygon.bbox())
    bottom_row = _contact_row(contacts, substrate_activ, name, width, "substrate tie contacts")
    top_row = _contact_row(contacts, well_activ, name, width, "well tie contacts")
    for key in ("size", "x_offset", "x_pitch", "x_offset_right"):
        if bottom_row[key] != top_row[key]:
            raise AtsynError(
                f"{name}: tie contacts: the substrate tie has {key} {bottom_row[key]}, the well tie {top_row[key]}"
            )

    # wells and implants
    nwell = _one_box(merged["NWell"], name, "NWell")
    p_gates = merged["Activ"] & merged["GatPoly"] & merged["NWell"]
    if p_gates.is_empty():
        raise AtsynError(f"{name}: pSD over the P devices: no gate (Activ under GatPoly) inside NWell")
    device_psd = _one_box(merged["pSD"].overlapping(p_gates), name, "pSD over the P devices")

    return {
        "prboundary": {"layer": list(layers["prBoundary"]), "height": height},
        "rails": rails,
        "substrate_tie": {"activ": _span(substrate_activ, width), "psd": _span(substrate_psd, width)},
        "well_tie": {
            "activ": _span(well_activ, width),
            "psd_over": not (merged["pSD"] & db.Region(well_activ)).is_empty(),
        },
        "tie_contacts": {
            "size": bottom_row["size"],
            "bottom_y_centre": bottom_row["y_centre"],
            "top_y_centre": top_row["y_centre"],
            "x_offset": bottom_row["x_offset"],
            "x_pitch": bottom_row["x_pitch"],
            "x_offset_right": bottom_row["x_offset_right"],
        },
        "nwell": _span(nwell, width),
        "psd_p_devices": _span(device_psd, width),
    }


# all cells

def _flatten(tree, prefix=""):
    for key, value in tree.items():
        if isinstance(value, dict):
            yield from _flatten(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}", value


def measure(gds=None, cells=CELLS):
    if len(cells) < 3:
        raise AtsynError(f"measure three cells or more, not {len(cells)}: {', '.join(cells)}")
    repeated = sorted({name for name in cells if cells.count(name) > 1})
    if repeated:
        raise AtsynError(f"cells named more than once: {', '.join(repeated)}")
    gds = Path(gds) if gds else kit.stdcell_gds()
    layers = kit_layers()
    layout = read_gds(gds)
    measured = [(name, measure_cell(layout, name, layers)) for name in cells]

    first_cell, first = measured[0]
    reference = dict(_flatten(first))
    differences = [
        f"{field}: {first_cell} has {reference[field]}, {name} has {value}"
        for name, values in measured[1:]
        for field, value in _flatten(values)
        if value != reference[field]
    ]
    if differences:
        raise AtsynError(f"the cells of {gds} disagree: " + "; ".join(differences))

    return {
        "generated": GENERATED,
        "gds": _pdk_relative(gds),
        "layer_file": _pdk_relative(kit.path(LAYER_FILE)),
        "layers": {layer: list(pair) for layer, pair in layers.items()},
        "cells": list(cells),
        **first,
    }


def dumps(measures):
    text = json.dumps(measures, indent=2)
    flat_list = re.compile(r"\[\s+([^\[\]{}]*?)\s+\]")
    return flat_list.sub(lambda match: "[" + ", ".join(item.strip() for item in match[1].split(",")) + "]", text) + "\n"


# command line

def add_arguments(parser):
    parser.add_argument("--gds", type=Path, help="standard cell GDS to measure (default: the kit's sg13g2_stdcell.gds)")
    parser.add_argument(
        "--cells", help=f"comma-separated cells to measure, three or more (default: {','.join(CELLS)})"
    )
    parser.add_argument("--out", type=Path, default=MEASURES, help="measures JSON to write (default: template/kit_measures.json)")


def run(args):
    check_template(load_template(TEMPLATE))

    cells = CELLS if args.cells is None else tuple(name.strip() for name in args.cells.split(",") if name.strip())
    text = dumps(measure(args.gds, cells))
    try:
        args.out.write_text(text)
    except OSError as error:
        raise AtsynError(f"cannot write {args.out}: {error.strerror}") from None
    print(f"wrote {args.out} from {len(cells)} cells")
