"""One-page Markdown datasheets, read from the Liberty files of both corners."""

import re
from pathlib import Path

import numpy as np

from atsyn import function, liberty, netlist, spice
from atsyn.errors import AtsynError
from atsyn.views.verilog import LOAD, SLEW

RUN = re.compile(r"^made by (?P<command>.+) at commit (?P<commit>\S+)$")
EDGES = ("rise", "fall")


class Corner:
    """One corner's Liberty group of the cell, and the run that made it."""

    def __init__(self, path):
        self.path = Path(path)
        self.library = liberty.read(path)
        self.name = self.library.attributes.get("default_operating_conditions", "")
        if self.name not in spice.CORNERS:
            raise AtsynError(f"{path} names no known corner in default_operating_conditions")
        found = RUN.match(self.library.attributes.get("comment", ""))
        if not found:
            raise AtsynError(f"{path} does not name the run that made it in its comment")
        self.command, self.commit = found["command"], found["commit"]
        self.label = self.name.split("_")[0]
        self.templates = liberty.templates(self.library)

    def cell(self, name):
        return self.library.one("cell", name)

    def table(self, group, kind):
        found = group.all(kind)
        if len(found) != 1:
            raise AtsynError(f"{self.path}: {len(found)} {kind} tables where one is needed")
        return liberty.table(found[0], self.templates.get(found[0].names[0]))

    def vector(self, group, kind):
        found = group.all(kind)
        if len(found) != 1:
            raise AtsynError(f"{self.path}: {len(found)} {kind} tables where one is needed")
        return liberty.vector(found[0], self.templates.get(found[0].names[0]))


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(header, rows):
    return [_row(header), _row(["---"] * len(header)), *(_row(row) for row in rows)]


def _timing_groups(group, output, kind):
    found = {}
    for item in group.one("pin", output).all(kind):
        found[item.attributes["related_pin"]] = item
    return found


def text(cell, trees, corners, storage=None):
    groups = [corner.cell(cell.name) for corner in corners]
    areas = {group.number("area") for group in groups}
    if len(areas) != 1:
        raise AtsynError(f"{cell.name}: the corners give the areas {sorted(areas)}")
    labels = [corner.label for corner in corners]

    lines = [f"# {cell.name}", ""]
    functions = ", ".join(f"{output} = {function.spell(trees[output], 'verilog')}" for output in cell.outputs)
    if storage:
        edge = "rising" if storage.edge == "rise" else "falling"
        lines += [f"{cell.name} stores {function.spell(storage.next, 'verilog')} as {storage.name} on the {edge} edge of "
                  f"{storage.clock}, and shows {functions}. Its area is {areas.pop():g} um2 ({labels[0]} run).", ""]
    else:
        lines += [f"{cell.name} computes {functions}. Its area is {areas.pop():g} um2 ({labels[0]} run).", ""]
    lines += [f"The Liberty files and datasheets hold at {' and '.join(corner.name for corner in corners)} only; no other "
              "supply or temperature has been characterised.", ""]
    lines += ["Every figure below was simulated by ngspice on the netlist that `signoff extract` writes with wire "
              "resistance and capacitance, and each column names the run that made it.", ""]
    lines += ["## Runs", ""]
    lines += _table(["Run", "Corner", "Command", "Commit"],
                    [[corner.label, corner.name, f"`{corner.command}`", f"`{corner.commit}`"] for corner in corners])

    lines += ["", "## Pins", ""]
    rows = [[pin, "input", *(f"{group.one('pin', pin).number('capacitance') * 1e3:.2f}" for group in groups)]
            for pin in cell.inputs]
    rows += [[pin, "output", *("" for _ in groups)] for pin in cell.outputs]
    lines += _table(["Pin", "Direction", *(f"Capacitance, {label} run (fF)" for label in labels)], rows)

    lines += ["", "## Function", ""]
    if storage:
        lines += _clocked_function(cell, trees, storage)
    else:
        states = function.states(cell.inputs)
        lines += _table([*cell.inputs, *cell.outputs],
                        [[str(state[pin]) for pin in cell.inputs] + [str(function.evaluate(trees[output], state))
                                                                      for output in cell.outputs] for state in states])

    title = "Clock to output" if storage else "Delay, slew and energy"
    shared = " The energy of an edge that stores a new level is shared equally by the outputs." if storage else ""
    lines += ["", f"## {title}", "",
              f"At a {SLEW} ns input slew (20 % to 80 %) and a {LOAD * 1e3:g} fF load, the slowest side state of each arc. "
              f"Energy is internal, without the load's CV2 and leakage.{shared}", ""]
    header = ["Arc", "Output edge"]
    for figure, unit in (("Delay", "ps"), ("Slew", "ps"), ("Energy", "fJ")):
        header += [f"{figure}, {label} run ({unit})" for label in labels]
    rows = []
    for output in cell.outputs:
        timings = [_timing_groups(group, output, "timing") for group in groups]
        powers = [_timing_groups(group, output, "internal_power") for group in groups]
        for pin in (pin for pin in cell.inputs if pin in timings[0]):
            for edge in EDGES:
                row = [f"{pin} to {output}", edge]
                for kind, scale, source in ((f"cell_{edge}", 1e3, timings), (f"{edge}_transition", 1e3, timings),
                                            (f"{edge}_power", 1e3, powers)):
                    for corner, found in zip(corners, source):
                        if pin not in found:
                            raise AtsynError(f"{corner.path}: {cell.name} has no {kind} from {pin} to {output}")
                        row.append(f"{corner.table(found[pin], kind).at(SLEW, LOAD) * scale:.1f}")
                rows.append(row)
    lines += _table(header, rows)

    if storage:
        lines += _constraints(cell, corners, groups, labels, storage)
        lines += _clocked_energy(cell, corners, groups, labels, storage)

    lines += ["", "## Leakage", ""]
    by_state = []
    for group in groups:
        by_state.append({item.attributes.get("when"): item.number("value") for item in group.all("leakage_power")})
    if storage:
        whens = list(by_state[0])
        rows = [[when.replace("&", " "), *(f"{found[when]:.1f}" for found in by_state)] for when in whens]
        pin = next((output for output in cell.outputs if trees[output] == ("pin", storage.name)), storage.name)
        for level in (0, 1):
            chosen = [when for when in whens if when.split("&")[-1] == ("" if level else "!") + pin]
            rows.append([f"mean with {pin} = {level}", *(f"{np.mean([found[when] for when in chosen]):.1f}" for found in by_state)])
    else:
        states = function.states(cell.inputs)
        rows = [[function.condition(state).replace("&", " "),
                 *(f"{found[function.condition(state)]:.1f}" for found in by_state)] for state in states]
    rows.append(["mean", *(f"{group.number('cell_leakage_power'):.1f}" for group in groups)])
    lines += _table(["Inputs", *(f"Leakage, {label} run (pW)" for label in labels)], rows)
    lines.append("")
    return "\n".join(lines)


def _clocked_function(cell, trees, storage):
    active = "rise" if storage.edge == "rise" else "fall"
    (data,) = sorted(function.pins(storage.next))
    rows = []
    for level in (0, 1):
        state = function.evaluate(storage.next, {data: level})
        rows.append([active, str(level), *(str(function.evaluate(trees[output], {storage.name: state})) for output in cell.outputs)])
    rows.append(["any other", "any", *("held" for _ in cell.outputs)])
    return _table([storage.clock, data, *cell.outputs], rows)


def _constraints(cell, corners, groups, labels, storage):
    lines = ["", "## Setup and hold", "",
             f"With a {SLEW} ns slew on both pins, interpolated in the constraint tables: the time from the data edge "
             f"to the {storage.clock} edge for setup and from the {storage.clock} edge to the data edge for hold, both at "
             "half swing, at which clock-to-output has grown by 10 %.", ""]
    rows = []
    for pin in cell.inputs:
        timings = [[item for item in group.one("pin", pin).all("timing")] for group in groups]
        for kind in ("setup", "hold"):
            for edge in EDGES:
                row = [f"{kind} of {pin}", edge]
                for corner, found in zip(corners, timings):
                    chosen = [item for item in found if item.attributes.get("timing_type", "").startswith(kind)]
                    if not chosen:
                        break
                    if len(chosen) != 1:
                        raise AtsynError(f"{corner.path}: {cell.name} has {len(chosen)} {kind} groups on {pin}")
                    row.append(f"{corner.table(chosen[0], f'{edge}_constraint').at(SLEW, SLEW) * 1e3:.1f}")
                else:
                    rows.append(row)
    if not rows:
        raise AtsynError(f"{cell.name} has no setup and hold in its Liberty group")
    lines += _table(["Check", "Data edge", *(f"Time, {label} run (ps)" for label in labels)], rows)
    return lines


def _clocked_energy(cell, corners, groups, labels, storage):
    (data,) = sorted(function.pins(storage.next))
    clock = storage.clock
    idle_word = f"!{clock}" if storage.edge == "rise" else clock
    idle_edge = "fall" if storage.edge == "rise" else "rise"
    rows = {"held": [], "idle": []}
    for corner, group in zip(corners, groups):
        powers = {}
        for pin in (clock, data):
            for item in group.one("pin", pin).all("internal_power"):
                powers[pin, item.attributes.get("when", "")] = {
                    edge: corner.vector(item, f"{edge}_power").at(SLEW) for edge in EDGES if item.all(f"{edge}_power")}
        still = [edges for (pin, _when), edges in powers.items() if pin == clock and len(edges) == 2]
        if len(still) != 2 or (data, idle_word) not in powers:
            raise AtsynError(f"{corner.path}: {cell.name} lacks the {clock} and {data} energies of a clocked cell")
        outputs = 0.0
        for output in cell.outputs:
            found = _timing_groups(group, output, "internal_power")
            if clock not in found:
                raise AtsynError(f"{corner.path}: {cell.name} has no energy from {clock} to {output}")
            outputs += sum(corner.table(found[clock], f"{edge}_power").at(SLEW, LOAD) for edge in EDGES)
        rows["held"].append(np.mean([sum(edges.values()) / 2 for edges in still]))
        rows["idle"].append((outputs + sum(powers[data, idle_word].values()) + sum(edges[idle_edge] for edges in still)) / 4)
    active = "high" if storage.edge == "rise" else "low"
    lines = ["", "## Energy per clock edge", "",
             f"Internal energy, without the loads' CV2 and leakage, at a {SLEW} ns slew and a {LOAD * 1e3:g} fF load on "
             f"each output. With {data} held, it is the mean over both stored levels of a rising and a falling {clock} "
             f"edge. With {data} toggling, {data} changes once a cycle while {clock} is idle and the next active edge "
             f"stores it. Two such cycles (both {data} edges, four {clock} edges and both edges of every output) are "
             "divided by four.", ""]
    names = {"held": f"{data} held", "idle": f"{data} toggling while {clock} is idle"}
    lines += _table(["Data", *(f"Energy, {label} run (fJ)" for label in labels)],
                    [[names[key], *(f"{round(value * 1e3, 2) + 0.0:.2f}" for value in values)] for key, values in rows.items()])
    lines += ["", f"No row is given for {data} changing while {clock} is {active}, as it does just after the active edge "
              f"behind another flip-flop. The cell then draws a current for the rest of the {active} phase that no "
              f"internal_power group holds, and that grows with the time {clock} stays {active}. The Characterisation "
              "notes (Clocked cells) give our own two-cycle figure."]
    return lines


def sheet(schematic, library_paths):
    cell = netlist.read(schematic)
    trees = function.read(cell)
    storage = function.storage(cell)
    corners = [Corner(path) for path in library_paths]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise AtsynError(f"the Liberty files repeat a corner: {', '.join(names)}")
    return text(cell, trees, corners, storage)


def add_arguments(parser):
    parser.add_argument("netlist", help="the cell's subcircuit, cells/NAME.sp")
    parser.add_argument("--liberty", nargs="+", required=True, help="Liberty files, one a corner, typical first")
    parser.add_argument("--out", help="Markdown (default build/datasheets/NAME.md)")


def run(args):
    name = Path(args.netlist).stem
    out = Path(args.out or f"build/datasheets/{name}.md")
    written = sheet(args.netlist, args.liberty)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    print(f"wrote {out}")
