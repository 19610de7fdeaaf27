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


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(header, rows):
    return [_row(header), _row(["---"] * len(header)), *(_row(row) for row in rows)]


def _timing_groups(group, output, kind):
    found = {}
    for item in group.one("pin", output).all(kind):
        found[item.attributes["related_pin"]] = item
    return found


def text(cell, trees, corners):
    groups = [corner.cell(cell.name) for corner in corners]
    areas = {group.number("area") for group in groups}
    if len(areas) != 1:
        raise AtsynError(f"{cell.name}: the corners give the areas {sorted(areas)}")
    labels = [corner.label for corner in corners]

    lines = [f"# {cell.name}", ""]
    functions = ", ".join(f"{output} = {function.spell(trees[output], 'verilog')}" for output in cell.outputs)
    lines += [f"{cell.name} computes {functions}. Its area is {areas.pop():g} um2 ({labels[0]} run).", ""]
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
    states = function.states(cell.inputs)
    lines += _table([*cell.inputs, *cell.outputs],
                    [[str(state[pin]) for pin in cell.inputs] + [str(function.evaluate(trees[output], state))
                                                                  for output in cell.outputs] for state in states])

    lines += ["", "## Delay, slew and energy", "",
              f"At a {SLEW} ns input slew (20 % to 80 %) and a {LOAD * 1e3:g} fF load, the slowest side state of each arc. "
              "Energy is internal, without the load's CV2 and leakage.", ""]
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

    lines += ["", "## Leakage", ""]
    by_state = []
    for group in groups:
        by_state.append({item.attributes.get("when"): item.number("value") for item in group.all("leakage_power")})
    rows = [[function.condition(state).replace("&", " "),
             *(f"{found[function.condition(state)]:.1f}" for found in by_state)] for state in states]
    rows.append(["mean", *(f"{group.number('cell_leakage_power'):.1f}" for group in groups)])
    lines += _table(["Inputs", *(f"Leakage, {label} run (pW)" for label in labels)], rows)
    lines.append("")
    return "\n".join(lines)


def sheet(schematic, library_paths):
    cell = netlist.read(schematic)
    trees = function.read(cell)
    corners = [Corner(path) for path in library_paths]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise AtsynError(f"the Liberty files repeat a corner: {', '.join(names)}")
    return text(cell, trees, corners)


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
