"""Delay benches that set one of our cells beside the kit cells that synthesis maps its function to."""

import functools
from dataclasses import dataclass
from pathlib import Path
from string import Template

from atsyn import function, kit, liberty, netlist, spice
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[1]
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SLEW = 0.0966  # ns, 20-80 %
LOAD = 0.0234  # pF
AGREEMENT = 0.15
RAMP_TOLERANCE = 1e-3

# row template, nm
WIDTHS = {"n": (300, 1080), "p": (300, 1360)}
WIDTH_GRID = 5
LENGTH = 130

EDGES = ("rise", "fall")

# the input rises at 1 ns and falls at 3 ns
EDGE_WINDOWS = {"rise": (0.5e-9, 2.5e-9), "fall": (2.5e-9, 4.5e-9)}


@dataclass(frozen=True)
class Mapping:
    """Kit cells as (instance, cell, {pin: net}) in signal order, the output pin among the pins."""
    subckt: str
    cells: tuple


@dataclass(frozen=True)
class Design:
    name: str
    bench: Path
    mapping: Mapping

    @property
    def schematic(self):
        return ROOT / "cells" / f"{self.name}.sp"


@dataclass(frozen=True)
class Cell:
    label: str
    subckt: str
    netlist: Path


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple  # ((name, level), ...)
    output: str
    edge: str  # of the input
    output_edge: str


def ours(design, schematic=None):
    return Cell("ours", design.name, Path(schematic or design.schematic))


def kit_mapping(design):
    return Cell("kit", design.mapping.subckt, kit.path(KIT_NETLIST))


@functools.cache
def kit_subckt(name):
    """One cell of the kit's netlist; the atsyn reader takes it alone, as other cells have ng=2."""
    lines = kit.path(KIT_NETLIST).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise AtsynError(f"the kit netlist has {len(starts)} subcircuits {name}")
    for end in range(starts[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return netlist.parse("\n".join(lines[starts[0]:end + 1]), f"{KIT_NETLIST} ({name})")
    raise AtsynError(f"{name} has no .ends in the kit netlist")


def kit_gate_width(mapping):
    return sum(device.w for _name, cell, _pins in mapping.cells for device in kit_subckt(cell).devices)


# states and arcs

def schematic_of(design):
    return _schematic(design.schematic)


@functools.cache
def _schematic(path):
    cell = netlist.read(path)
    return cell, function.read(cell)


def states(design):
    """(pin, side) for every toggled pin and side state in which some output follows it."""
    cell, trees = schematic_of(design)
    return [
        (pin, side)
        for pin in cell.inputs for side in function.sides(cell.inputs, pin)
        if function.response(trees, pin, side)
    ]


def arcs(design):
    cell, trees = schematic_of(design)
    found = []
    for pin, side in states(design):
        moved = function.response(trees, pin, side)
        for output in cell.outputs:
            if output not in moved:
                continue
            for edge in EDGES:
                follows = moved[output] == "rise"
                output_edge = edge if follows else EDGES[1 - EDGES.index(edge)]
                found.append(Arc(pin, side, output, edge, output_edge))
    return found


def tag(pin, side):
    return f"{pin.lower()}_{''.join(str(level) for _name, level in side)}"


def label(pin, side):
    return f"{pin} ({', '.join(f'{name}={level}' for name, level in side)})"


def delay_name(cell, arc):
    return f"{cell.label}_{tag(arc.pin, arc.side)}_{arc.output.lower()}_{arc.edge}"


def charge_name(cell, pin, side, edge):
    return f"{cell.label}_{tag(pin, side)}_charge_{edge}"


def worst(values):
    """The key and value of the largest value."""
    if not values:
        raise AtsynError("no values to take the worst of")
    key = max(values, key=values.get)
    return key, values[key]


# bench

def mapping_subckt(design):
    ports = schematic_of(design)[0].ports
    lines = [f".subckt {design.mapping.subckt} {' '.join(ports)}"]
    for name, cell, pins in design.mapping.cells:
        nodes = {**pins, "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"X{name} {' '.join(nodes[port] for port in kit_subckt(cell).ports)} {cell}")
    lines.append(f".ends {design.mapping.subckt}")
    return "\n".join(lines)


def output_node(cell, output):
    return f"{output.lower()}_{cell.label}"


def instance(design, cell, pin, side):
    schematic = schematic_of(design)[0]
    nodes = {pin: f"toggle_{cell.label}", "VDD": "vdd", "VSS": "vss"}
    nodes.update({name: "high" if level else "low" for name, level in side})
    nodes.update({output: output_node(cell, output) for output in schematic.outputs})
    lines = [
        f"Vprobe_{cell.label} toggle toggle_{cell.label} 0",
        f"X{cell.label} {' '.join(nodes[port] for port in schematic.ports)} {cell.subckt}",
    ]
    lines += [f"Cload_{output_node(cell, output)} {output_node(cell, output)} vss {{load}}" for output in schematic.outputs]
    return "\n".join(lines)


def measures(design, cell, pin, side):
    lines = []
    for arc in arcs(design):
        if (arc.pin, arc.side) != (pin, side):
            continue
        start, _stop = EDGE_WINDOWS[arc.edge]
        lines.append(
            f".meas tran {delay_name(cell, arc)}"
            f" trig v(toggle) val={{supply/2}} {arc.edge}=1 td={start:g}"
            f" targ v({output_node(cell, arc.output)}) val={{supply/2}} {arc.output_edge}=1 td={start:g}"
        )
    for edge in EDGES:
        start, stop = EDGE_WINDOWS[edge]
        lines.append(f".meas tran {charge_name(cell, pin, side, edge)} integ i(vprobe_{cell.label}) from={start:g} to={stop:g}")
    return lines


def deck(design, cells, pin, side):
    includes = sorted({f".include {cell.netlist}" for cell in cells})
    return Template(design.bench.read_text()).substitute(
        includes="\n".join(includes),
        mapping=mapping_subckt(design),
        slew=f"{SLEW}n",
        load=f"{LOAD}p",
        instances="\n\n".join(instance(design, cell, pin, side) for cell in cells),
        measures="\n".join(line for cell in cells for line in measures(design, cell, pin, side)),
    )


def run_state(design, cells, pin, side, corner, folder):
    # ngspice takes a width of 0.50q for 0.50 m without a word, so our schematic goes through the atsyn reader first
    for cell in cells:
        if cell.label == "ours":
            ports = netlist.read(cell.netlist, cell.subckt).ports
            if ports != schematic_of(design)[0].ports:
                raise AtsynError(f"{cell.netlist} has ports {' '.join(ports)}, but the bench wires {' '.join(schematic_of(design)[0].ports)}")

    wanted = ["input_slew"]
    for cell in cells:
        wanted += [delay_name(cell, arc) for arc in arcs(design) if (arc.pin, arc.side) == (pin, side)]
        wanted += [charge_name(cell, pin, side, edge) for edge in EDGES]
    values = spice.run(deck(design, cells, pin, side), folder, corner, measures=wanted)

    check_ramp(values["input_slew"])
    return values


def check_ramp(seconds):
    # a template edit that bends the ramp would shift every delay
    if abs(seconds * 1e9 - SLEW) > RAMP_TOLERANCE * SLEW:
        raise AtsynError(f"the bench ramp has a 20-80 % time of {seconds * 1e9:.4f} ns, not {SLEW} ns")


def simulate(design, cells, corner, folder):
    """Delays in ns by cell label and arc, and input capacitances in fF by cell label and (pin, side, edge)."""
    supply = spice.corner(corner).supply
    delays = {cell.label: {} for cell in cells}
    capacitances = {cell.label: {} for cell in cells}
    for pin, side in states(design):
        values = run_state(design, cells, pin, side, corner, Path(folder) / tag(pin, side))
        for cell in cells:
            for arc in arcs(design):
                if (arc.pin, arc.side) == (pin, side):
                    delays[cell.label][arc] = values[delay_name(cell, arc)] * 1e9
            for edge in EDGES:
                sign = 1.0 if edge == "rise" else -1.0
                charge = sign * values[charge_name(cell, pin, side, edge)]
                capacitances[cell.label][(pin, side, edge)] = charge / supply * 1e15
    return delays, capacitances


def mean_capacitances(capacitances):
    """Mean over both edges and every side state, by pin."""
    by_pin = {}
    for (pin, _side, _edge), value in capacitances.items():
        by_pin.setdefault(pin, []).append(value)
    return {pin: sum(values) / len(values) for pin, values in by_pin.items()}


# liberty expressions

def holds(expression, levels):
    """Truth of a Liberty function or when string; ! binds first, then ^, then * and &, then + and |."""
    words = []
    position = 0
    text = expression.strip()
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        if text[position] in "!^*&+|()":
            words.append(text[position])
            position += 1
            continue
        end = position
        while end < len(text) and (text[end].isalnum() or text[end] == "_"):
            end += 1
        if end == position or text[position].isdigit():
            raise AtsynError(f"Liberty expression {expression!r} not understood at {text[position:]!r}")
        words.append(text[position:end])
        position = end

    def either(index):
        value, index = both(index)
        while index < len(words) and words[index] in "+|":
            right, index = both(index + 1)
            value = value or right
        return value, index

    def both(index):
        value, index = differ(index)
        while index < len(words) and words[index] in "*&":
            right, index = differ(index + 1)
            value = value and right
        return value, index

    def differ(index):
        value, index = single(index)
        while index < len(words) and words[index] == "^":
            right, index = single(index + 1)
            value = value != right
        return value, index

    def single(index):
        if index >= len(words):
            raise AtsynError(f"Liberty expression {expression!r} ends early")
        word = words[index]
        if word == "!":
            value, index = single(index + 1)
            return not value, index
        if word == "(":
            value, index = either(index + 1)
            if index >= len(words) or words[index] != ")":
                raise AtsynError(f"Liberty expression {expression!r} has an unclosed '('")
            return value, index + 1
        if word in "^*&+|)":
            raise AtsynError(f"Liberty expression {expression!r} has {word!r} where a pin is needed")
        if word not in levels:
            raise AtsynError(f"Liberty expression {expression!r} names {word}, which has no level")
        return bool(levels[word]), index + 1

    value, index = either(0)
    if index != len(words):
        raise AtsynError(f"Liberty expression {expression!r} has {' '.join(words[index:])!r} left over")
    return value


# liberty timing of the kit mapping

@functools.cache
def library(corner):
    return liberty.read(kit.stdcell_lib(corner))


def kit_cell(corner, name):
    return library(corner).one("cell", name)


def output_pin(cell):
    found = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]
    if len(found) != 1:
        raise AtsynError(f"{cell.names[0]} has {len(found)} output pins, not one")
    return found[0]


def evaluate(mapping, corner, levels):
    """Levels of every net of the mapping, from the Liberty functions."""
    levels = dict(levels)
    for _name, cell, pins in mapping.cells:
        output = output_pin(kit_cell(corner, cell))
        inputs = {pin: levels[net] for pin, net in pins.items() if pin != output.names[0]}
        levels[pins[output.names[0]]] = holds(output.attributes["function"], inputs)
    return levels


def timing(corner, cell_name, related, levels):
    """Delay and transition tables of the arc from related whose when string holds, else of the one without."""
    cell = kit_cell(corner, cell_name)
    groups = [group for group in output_pin(cell).all("timing") if group.attributes.get("related_pin") == related]
    matching = [group for group in groups if "when" in group.attributes and holds(group.attributes["when"], levels)]
    plain = [group for group in groups if "when" not in group.attributes]
    found = matching or plain
    if len(found) != 1:
        raise AtsynError(f"{cell_name} has {len(found)} Liberty arcs from {related} for {levels}")
    templates = liberty.templates(library(corner))
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        groups = found[0].all(kind)
        if len(groups) != 1:
            raise AtsynError(f"{cell_name}: the arc from {related} has {len(groups)} {kind} tables")
        tables[kind] = liberty.table(groups[0], templates.get(groups[0].names[0]))
    return tables


def net_load(mapping, corner, net, edge):
    """The target load on an output, and the pin capacitance of the kit pins on an inner net."""
    load = 0.0
    driven = False
    for _name, cell, pins in mapping.cells:
        output = output_pin(kit_cell(corner, cell)).names[0]
        for pin, connected in pins.items():
            if connected != net:
                continue
            if pin == output:
                driven = True
            else:
                load += kit_cell(corner, cell).one("pin", pin).number(f"{edge}_capacitance")
    if not driven:
        raise AtsynError(f"no cell of {mapping.subckt} drives {net}")
    return load


def latest(candidates):
    """The (arrival, transition) that arrives last."""
    if not candidates:
        raise AtsynError("no arcs to take the latest of")
    return max(candidates, key=lambda candidate: candidate[0])


def sensitised(output, pins, before, after, corner, cell_name):
    """The moving input pins that alone, against the others' final levels, turn the output back."""
    cell = kit_cell(corner, cell_name)
    function_text = output_pin(cell).attributes["function"]
    final = {pin: after[net] for pin, net in pins.items() if pin != output}
    found = []
    for pin, net in pins.items():
        if pin == output or before[net] == after[net]:
            continue
        if holds(function_text, {**final, pin: before[net]}) != after[pins[output]]:
            found.append(pin)
    return found


def stage(mapping, corner, name, cell_name, pins, before, after, arrivals, outputs):
    """Arrival and transition at a cell's output, the latest over the arcs that can move it."""
    output = output_pin(kit_cell(corner, cell_name)).names[0]
    output_net = pins[output]
    edge = "rise" if after[output_net] else "fall"
    load = LOAD if output_net in outputs else net_load(mapping, corner, output_net, edge)
    related_pins = sensitised(output, pins, before, after, corner, cell_name)
    if not related_pins:
        raise AtsynError(f"{name} ({cell_name}) moves with no input moving it")
    candidates = []
    for related in related_pins:
        time, slew = arrivals[pins[related]]
        # a side input that moves too may sit at either level when the related one arrives
        fixed = {pin: before[net] for pin, net in pins.items() if pin not in (output, related) and before[net] == after[net]}
        moving = [pin for pin, net in pins.items() if pin not in (output, related) and before[net] != after[net]]
        for code in range(2 ** len(moving)):
            levels = {**fixed, **{pin: bool(code >> index & 1) for index, pin in enumerate(moving)}}
            tables = timing(corner, cell_name, related, levels)
            candidates.append((
                time + tables[f"cell_{edge}"].at(slew, load),
                tables[f"{edge}_transition"].at(slew, load),
            ))
    return latest(candidates)


def mapping_delays(design, corner):
    """Output delays of the kit mapping in ns by arc, chained through its cells' tables as a timer would."""
    cell, _trees = schematic_of(design)
    delays = {}
    for arc in arcs(design):
        sides = dict(arc.side)
        before = evaluate(design.mapping, corner, {**sides, arc.pin: arc.edge == "fall"})
        after = evaluate(design.mapping, corner, {**sides, arc.pin: arc.edge == "rise"})
        arrivals = {arc.pin: (0.0, SLEW)}
        for name, cell_name, pins in design.mapping.cells:
            output = output_pin(kit_cell(corner, cell_name)).names[0]
            if before[pins[output]] != after[pins[output]]:
                arrivals[pins[output]] = stage(design.mapping, corner, name, cell_name, pins, before, after, arrivals, cell.outputs)
        if arc.output not in arrivals or after[arc.output] != (arc.output_edge == "rise"):
            raise AtsynError(f"the kit mapping's {arc.output} does not {arc.output_edge} with {label(arc.pin, arc.side)}")
        delays[arc] = arrivals[arc.output][0]
    return delays


def mapping_capacitances(design, corner):
    """Input capacitance of the kit mapping in fF, the sum of the cell pins on each input."""
    cell, _trees = schematic_of(design)
    return {
        pin: sum(
            kit_cell(corner, name).one("pin", port).number("capacitance") * 1e3
            for _instance, name, pins in design.mapping.cells for port, net in pins.items() if net == pin
        )
        for pin in cell.inputs
    }


# table for a design note

def report(design, corner, folder):
    delays, capacitances = simulate(design, [ours(design), kit_mapping(design)], corner, folder)
    table = mapping_delays(design, corner)
    print(f"corner {corner}, slew {SLEW} ns, load {LOAD * 1e3:g} fF, delays in ps")
    print(f"{'arc':<32} {'ours':>8} {'kit sim':>8} {'kit lib':>8}")
    for arc in arcs(design):
        name = f"{label(arc.pin, arc.side)} {arc.output} {arc.output_edge}"
        print(f"{name:<32} {delays['ours'][arc] * 1e3:8.1f} {delays['kit'][arc] * 1e3:8.1f} {table[arc] * 1e3:8.1f}")
    print(
        f"{'worst':<32} {worst(delays['ours'])[1] * 1e3:8.1f}"
        f" {worst(delays['kit'])[1] * 1e3:8.1f} {worst(table)[1] * 1e3:8.1f}"
    )
    print("input capacitance in fF, mean of rise and fall over the side states")
    mean = {name: mean_capacitances(capacitances[name]) for name in ("ours", "kit")}
    pins = mapping_capacitances(design, corner)
    cell = schematic_of(design)[0]
    for pin in cell.inputs:
        print(f"{pin:<32} {mean['ours'][pin]:8.2f} {mean['kit'][pin]:8.2f} {pins[pin]:8.2f}")
    print(f"total gate width in um: ours {sum(device.w for device in cell.devices) / 1e3:.2f},"
          f" kit {kit_gate_width(design.mapping) / 1e3:.2f}")


# checks shared by the cells' sizing tests

def check_row_template(schematic, ports, count):
    """Ports, device count, and every device's width and length inside the row template's limits."""
    cell = netlist.read(schematic)
    assert cell.ports == ports
    assert len(cell.devices) == count
    for device in cell.devices:
        low_width, high_width = WIDTHS[device.kind]
        assert low_width <= device.w <= high_width, device
        assert device.w % WIDTH_GRID == 0, device
        assert device.l == LENGTH, device


def check_kit_bench(design, delays, liberty):
    """The kit mapping's delays from our bench against the kit's Liberty tables, arc by arc."""
    for arc in arcs(design):
        simulated = delays["kit"][arc]
        table = liberty[arc]
        assert abs(simulated - table) <= AGREEMENT * table, (arc, simulated, table)


def check_worst_within_kit(delays, liberty):
    assert worst(delays["ours"])[1] <= worst(liberty)[1]


def run_first_state(design, schematic, corner, folder):
    """Our schematic alone through the bench's first side state."""
    pin, side = states(design)[0]
    return run_state(design, [ours(design, schematic)], pin, side, corner, folder)


def replace_once(text, old, new):
    """A garbled copy of a schematic: old replaced once by new, which must be there."""
    if old not in text:
        raise AtsynError(f"the schematic has no {old!r} to garble")
    return text.replace(old, new, 1)
