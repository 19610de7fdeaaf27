"""Characterisation runs: a deck for each arc's side state and slew, run on a pool, gathered into tables."""

import dataclasses
import os
import re
import shlex
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from atsyn import function, kit, liberty, netlist, spice
from atsyn.char import clocked, constraint, decks
from atsyn.char.decks import EDGES
from atsyn.errors import AtsynError

# a logic level at rest lies within this share of the swing from its rail
LEVEL = 0.1


@dataclasses.dataclass
class Arc:
    output: str
    pin: str
    sense: str
    delay: dict  # output edge: slews by loads, s
    slew: dict  # s
    energy: dict  # J, without the load's CV2 and leakage
    kind: str = "combinational"  # or the clock edge, rising_edge or falling_edge


@dataclasses.dataclass
class Constraint:
    pin: str
    related: str
    kind: str  # setup_rising, hold_rising, ...
    values: dict  # data edge: constrained slews by related slews, s
    width: float  # the widest bracket left, s


@dataclasses.dataclass
class Result:
    name: str
    area: float  # um2
    inputs: tuple
    outputs: tuple
    functions: dict  # output: Liberty spelling
    capacitance: dict  # pin: {"rise": F, "fall": F}
    leakage: list  # (when, W), every input state (and stored state)
    arcs: list
    storage: object = None  # function.Storage of a clocked cell
    constraints: list = dataclasses.field(default_factory=list)
    pin_energy: dict = dataclasses.field(default_factory=dict)  # pin: [(when, {edge: J by slew})], edges that store nothing


@dataclasses.dataclass(frozen=True)
class Grid:
    corner: str
    supply: float
    slews: np.ndarray  # s
    loads: np.ndarray  # F
    constrained: np.ndarray = None  # s, the constraint grid's data slews
    related: np.ndarray = None  # s, its clock slews


def workers():
    """As many as `nproc` gives, which honours taskset."""
    return len(os.sched_getaffinity(0))


def grid(corner_name):
    """The corner's supply, and the slew and load indices of the kit's own Liberty file for that corner."""
    settings = spice.corner(corner_name)
    path = kit.stdcell_lib(corner_name)
    library = liberty.read(path)
    slews, loads = liberty.delay_indices(library, str(path))
    constrained, related = liberty.constraint_indices(library, str(path))
    return Grid(corner_name, settings.supply, slews * 1e-9, loads * 1e-12, constrained * 1e-9, related * 1e-9)


def area(lef_path):
    path = Path(lef_path)
    if not path.is_file():
        raise AtsynError(f"no LEF {path}; the area comes from it")
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if len(found) != 1:
        raise AtsynError(f"{path} has {len(found)} SIZE lines, not one")
    width, height = (float(value) for value in found[0])
    return round(width * height, 6)


def load_cell(name, schematics, extracted):
    cell = netlist.read(Path(schematics) / f"{name}.sp")
    trees = function.read(cell)
    found = decks.Cell(name, Path(extracted) / f"{name}.spice", tuple(cell.ports), tuple(cell.inputs),
                       tuple(cell.outputs), trees, function.storage(cell))
    decks.check_netlist(found)
    return found


def plan(cell, table_grid):
    rows = []
    for pin in cell.inputs:
        for side in function.sides(cell.inputs, pin):
            for index, slew in enumerate(table_grid.slews):
                found = decks.row(cell, pin, side, index, slew, table_grid.loads)
                if found:
                    rows.append(found)
    if not rows:
        raise AtsynError(f"{cell.name}: no input moves an output, so there is nothing to time")
    return rows


def run_deck(job):
    deck, folder, corner_name, *rest = job
    may_fail = rest[0] if rest else ()
    try:
        values = spice.run(deck.text, folder, corner_name, measures=deck.measures, may_fail=may_fail)
        if deck.printed:
            values["printed"] = (Path(folder) / "ngspice.out").read_text()
        if deck.follow:
            second = deck.follow(Path(folder))
            values.update(spice.run(second.text, Path(folder) / second.name, corner_name, measures=second.measures))
        return values
    except AtsynError as error:
        raise AtsynError(f"{deck.cell} at {corner_name}, deck {deck.name}: {error}") from None


def run_each(jobs, count):
    return spice.in_pool(run_deck, jobs, count)


def worst(tables):
    """Point by point, the largest over the side states."""
    if not tables:
        raise AtsynError("no side state moves this arc")
    return np.max(np.stack(tables), axis=0)


def gather(cell, rows, results, table_grid):
    """Delay, slew and energy tables, worst side state kept, and the pin capacitances."""
    supply = table_grid.supply
    shape = (len(table_grid.slews), len(table_grid.loads))
    # (output, pin, side, output edge): {figure: slews by loads}
    found = {}
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for row, values in zip(rows, results):
        where = f"{cell.name} at {table_grid.corner}, deck {row.name}"
        for copy, load in enumerate(row.loads):
            for input_edge, (start, stop) in zip(EDGES, ((row.times[0], row.times[1]), (row.times[1], row.times[2]))):
                tag = input_edge[0]
                rest = [values[f"rest{at}_{copy}"] for at in ((0, 1) if input_edge == "rise" else (1, 2))]
                drawn = -supply * values[f"energy_{tag}_{copy}"]
                leaked = -supply * sum(rest) / 2 * (stop - start)
                edges = {output: decks.output_edge(rise_edge, input_edge) for output, rise_edge in row.moved}
                # A rising output draws C V2 from the supply, all of which the tables leave out. Outputs that
                # move on one edge share its internal energy equally.
                loads_charged = sum(load * supply ** 2 for edge in edges.values() if edge == "rise")
                internal = (drawn - leaked - loads_charged) / len(edges)
                for output, edge in edges.items():
                    suffix = f"{output.lower()}_{tag}_{copy}"
                    rail = supply if edge == "rise" else 0.0
                    final = values[f"final_{suffix}"]
                    if abs(final - rail) > decks.SETTLED * supply:
                        raise AtsynError(f"{where}: {output} of copy {copy} ends its window at {final:.4g} V, short of "
                                         f"{rail:g} V; the window is too short for this cell")
                    # a crossing found past its window belongs to the other edge
                    middle = start + row.slew / (decks.UPPER - decks.LOWER) / 2
                    if middle + values[f"delay_{suffix}"] > stop:
                        raise AtsynError(f"{where}: {output} of copy {copy} crosses half swing only after its window ends")
                    key = (output, row.pin, row.side, edge)
                    tables = found.setdefault(key, {name: np.full(shape, np.nan) for name in ("delay", "slew", "energy")})
                    tables["delay"][row.slew_index, copy] = values[f"delay_{suffix}"]
                    tables["slew"][row.slew_index, copy] = values[f"slew_{suffix}"]
                    tables["energy"][row.slew_index, copy] = internal
        # pin charge at the fastest slew and the lightest load
        if row.slew_index == 0:
            charges[row.pin]["rise"].append(values["charge_r_0"] / supply)
            charges[row.pin]["fall"].append(-values["charge_f_0"] / supply)

    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            sense = function.sense(cell.trees, cell.inputs, output, pin)
            if sense is None:
                continue
            arc = Arc(output, pin, sense, {}, {}, {})
            for edge in EDGES:
                states = [tables for (name, related, _side, moved), tables in found.items()
                          if (name, related, moved) == (output, pin, edge)]
                for figure in ("delay", "slew", "energy"):
                    table = worst([tables[figure] for tables in states])
                    if np.isnan(table).any():
                        raise AtsynError(f"{cell.name} at {table_grid.corner}: the {figure} table of {pin} to {output} "
                                         f"{edge} has points that no deck filled")
                    getattr(arc, figure)[edge] = table
            arcs.append(arc)

    if any(not values for edges in charges.values() for values in edges.values()):
        raise AtsynError(f"{cell.name} at {table_grid.corner}: an input has no deck at the fastest slew")
    capacitance = {pin: {edge: float(np.mean(values)) for edge, values in edges.items()} for pin, edges in charges.items()}
    for pin, edges in capacitance.items():
        if min(edges.values()) <= 0:
            raise AtsynError(f"{cell.name} at {table_grid.corner}: pin {pin} takes no charge ({edges})")
    return arcs, capacitance


def leakage(cell, values, table_grid):
    """(when, W) for every input state, from the supply and the inputs held high, after the outputs are checked
    against the function."""
    supply = table_grid.supply
    found = []
    for copy, state in enumerate(function.states(cell.inputs)):
        for output in cell.outputs:
            level = values[f"level_{output.lower()}_{copy}"]
            wanted = function.evaluate(cell.trees[output], state)
            if abs(level - wanted * supply) > LEVEL * supply:
                raise AtsynError(f"{cell.name} at {table_grid.corner}: with {function.condition(state)} the extracted "
                                 f"netlist holds {output} at {level:.4g} V, but its function gives {wanted}")
        inputs = sum(values[f"input_{pin.lower()}_{copy}"] for pin, level in state.items() if level)
        found.append((function.condition(state), -supply * (values[f"supply_{copy}"] + inputs)))
    return found


def characterise(names, corner_name, folder, schematics="cells", extracted="build/extracted", lefs="build/lef",
                 count=None, table_grid=None):
    table_grid = table_grid or grid(corner_name)
    cells = [load_cell(name, schematics, extracted) for name in names]
    areas = [area(Path(lefs) / f"{name}.lef") for name in names]
    count = count or workers()

    def job(cell, deck, may_fail=()):
        return (deck, Path(folder) / cell.name / deck.name, corner_name, may_fail)

    # Each cell's deck at rest comes first, so that a netlist that does not do its function stops the run
    # with that said before any of its rows is read. The searches, the longest jobs, start next.
    rests, searches, planned = [], [], []
    for cell in cells:
        shutil.rmtree(Path(folder) / cell.name, ignore_errors=True)
        if cell.storage:
            if table_grid.constrained is None:
                raise AtsynError(f"{cell.name} is clocked, and the grid of {table_grid.corner} has no constraint slews")
            rows = clocked.plan_rows(cell, table_grid)
            rests.append(job(cell, clocked.rest_deck(cell)))
            planned.append((rows, [job(cell, clocked.row_deck(cell, row)) for row in rows]))
            searches += [(cell, kind, point) for kind in constraint.KINDS for point in constraint.points(cell, kind, table_grid)]
        else:
            rows = plan(cell, table_grid)
            rests.append(job(cell, decks.rest_deck(cell)))
            planned.append((rows, [job(cell, decks.row_deck(cell, row)) for row in rows]))
    jobs = rests + [job(cell, *point.deck()) for cell, _kind, point in searches]
    jobs += [each for _rows, row_jobs in planned for each in row_jobs]

    results, states = [], {}
    for index, values in enumerate(run_each(jobs, count)):
        if index < len(cells):
            cell = cells[index]
            states[cell.name] = (clocked.leakage(cell, values, table_grid, LEVEL) if cell.storage
                                 else leakage(cell, values, table_grid))
        results.append(values)

    found = {}
    for (cell, kind, point), values in zip(searches, results[len(cells):]):
        found.setdefault((cell.name, kind), []).append(point.read(values["printed"]))
    row_results = iter(results[len(cells) + len(searches):])

    characterised = []
    for cell, cell_area, (rows, row_jobs) in zip(cells, areas, planned):
        row_values = [next(row_results) for _ in row_jobs]
        functions = {output: function.liberty(tree, cell.storage) for output, tree in cell.trees.items()}
        if not cell.storage:
            arcs, capacitance = gather(cell, rows, row_values, table_grid)
            characterised.append(Result(cell.name, cell_area, cell.inputs, cell.outputs, functions, capacitance,
                                        states[cell.name], arcs))
            continue
        edge = "rising" if cell.storage.edge == "rise" else "falling"
        figures = clocked.gather_rows(cell, rows, row_values, table_grid, decks.SETTLED)
        arcs = [Arc(output, cell.storage.clock, "non_unate", tables["delay"], tables["slew"], tables["energy"], f"{edge}_edge")
                for output, tables in figures.tables.items()]
        constraints = []
        for kind in constraint.KINDS:
            values, width = constraint.tables(cell, kind, table_grid, found[(cell.name, kind)])
            constraints.append(Constraint(cell.storage.data[0], cell.storage.clock, f"{kind}_{edge}", values, width))
        characterised.append(Result(cell.name, cell_area, cell.inputs, cell.outputs, functions, figures.capacitance,
                                    states[cell.name], arcs, cell.storage, constraints, figures.pin_energy))
    return table_grid, characterised, len(jobs)


def commit():
    """The commit the run was made at, marked when the worktree had changes."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise AtsynError(f"can't name the commit of this run: git describe failed ({error})") from None
    return found.stdout.strip()


def add_arguments(parser):
    parser.add_argument("cells", nargs="+", help="cell names; each needs cells/NAME.sp and build/extracted/NAME.spice")
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--out", help="Liberty file (default build/lib/atsyn_CORNER.lib)")
    parser.add_argument("--folder", help="run folders (default build/char/CORNER)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of the LEF files, for the area")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: as nproc)")


def run(args):
    from atsyn.char import library

    started = time.monotonic()
    out = Path(args.out or f"build/lib/{library.name(args.corner)}.lib")
    folder = Path(args.folder or f"build/char/{args.corner}")
    command = shlex.join(["atsyn", "char", *args.cells, "--corner", args.corner])
    made_at = commit()
    table_grid, results, count = characterise(args.cells, args.corner, folder, extracted=args.extracted,
                                              lefs=args.lef, count=args.workers)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library.text(table_grid, results, command, made_at))
    print(f"wrote {out}: {len(results)} cells, {count} decks on {args.workers or workers()} workers "
          f"in {time.monotonic() - started:.0f} s")
    for result in results:
        for table in result.constraints:
            print(f"  {result.name} {table.kind} of {table.pin}: the widest bracket left is {table.width * 1e12:.1f} ps")
