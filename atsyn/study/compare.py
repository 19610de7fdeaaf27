"""Each central cell against its nearest kit cell, both extracted by signoff, in the same benches at both corners."""

import dataclasses
import functools
import itertools
import json
import re
import shlex
import shutil
import time
from pathlib import Path
from string import Template

import numpy as np

from atsyn import function, kit, liberty, netlist, spice
from atsyn.char import characterise, decks
from atsyn.errors import AtsynError
from atsyn.study import kit_cells

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW = 0.0966e-9  # s, 20-80 %
LOAD = 23.4e-15  # F, on every output

# bench figure against the kit's Liberty figure at the same point
DELAY_AGREEMENT = 0.10
# signoff's arcs check holds energy and leakage to this factor
POWER_FACTOR = 1.35
AREA_AGREEMENT = 0.01

# The combinational benches ramp the toggled input up at 1 ns and down at 3 ns.
WINDOWS = {"rise": (0.5e-9, 2.5e-9), "fall": (2.5e-9, 4.5e-9)}

# The capture bench clocks at 1, 3, 5, 7 and 9 ns, and Q toggles at every edge from 3 ns on, so the window
# holds four Q edges, two rising edges on each output, and four clock cycles.
CAPTURE_WINDOW = (1.5e-9, 9.5e-9)
CAPTURE_TRANSITIONS = 4
CAPTURE_RISES = 2

# A flip-flop's leakage is read 1 us after its last edge. In some states a node of our SSTC flip-flop holds its
# level by charge alone, and the supply current then falls only as 1/t: by a factor of five in the 0.5 ns after
# an edge, and still by 40 % from 0.5 to 1 us. An operating point found from a guess at Q landed between the
# rails instead. A state whose current falls by more than REST_DRIFT between the readings is named in the report.
REST_EDGE = 1e-9
REST_LEVELS = 2e-9
REST_READINGS = (0.5e-6, 1e-6)
REST_STEP = 10e-9
REST_DRIFT = 0.05

@dataclasses.dataclass(frozen=True)
class Study:
    """One of our cells and how its nearest kit cell stands in the same bench."""
    cell: str
    bench: str
    kit: tuple = ()  # the nearest kit cell; none: the kit cells that Yosys and ABC map the function to
    renamed: tuple = ()  # (kit pin, our port) where the names differ
    tied: tuple = ()  # (kit pin, supply port), held inactive
    complements: tuple = ()  # (our output, the output it complements) that the kit cell lacks
    sides: tuple = ("low", "high")  # bench nodes for a side input at 0 and at 1
    clocked: bool = False

    @property
    def kit_name(self):
        return f"{self.cell}_kit"


STUDIES = {study.cell: study for study in (
    Study("atsyn_xor2_1", "benches/xor2_delay.sp", kit=("sg13g2_xor2_1",), renamed=(("X", "Y"),),
          sides=("side", "side")),
    Study("atsyn_maj3_1", "benches/maj3_delay.sp"),
    Study("atsyn_fa_1", "benches/fa_delay.sp"),
    Study("atsyn_dfsstc_1", "benches/capture_dfsstc.sp", kit=("sg13g2_dfrbpq_1",), tied=(("RESET_B", "VDD"),),
          complements=(("QN", "Q"),), clocked=True),
)}


@dataclasses.dataclass(frozen=True)
class Side:
    """Our cell or the kit's, as the benches see it: a subcircuit with our ports."""
    label: str
    cell: decks.Cell
    instances: tuple  # kit cells as (cell, {pin: net}); empty for ours
    area: float  # um2


@dataclasses.dataclass
class Figures:
    area: float  # um2
    delays: dict = dataclasses.field(default_factory=dict)  # arc: s
    energies: dict = dataclasses.field(default_factory=dict)  # transition: J, without the loads' CV2 and leakage
    leakages: dict = dataclasses.field(default_factory=dict)  # state: W
    drifting: dict = dataclasses.field(default_factory=dict)  # state: supply power at both readings, W

    @property
    def delay(self):
        return slowest(self.delays)[1]

    @property
    def energy(self):
        return mean(self.energies, "energy")

    @property
    def leakage(self):
        return mean(self.leakages, "leakage")


@dataclasses.dataclass(frozen=True)
class Check:
    """A kit cell's bench figure against its own Liberty figure at the same point."""
    kind: str
    cell: str
    corner: str
    item: str
    bench: float
    table: float
    passed: bool

    @property
    def key(self):
        return f"{self.cell}:{self.kind}"

    @property
    def error(self):
        return self.bench / self.table - 1


def slowest(delays):
    """The slowest arc and its delay."""
    if not delays:
        raise AtsynError("no arc has a delay")
    arc = max(delays, key=delays.get)
    return arc, delays[arc]


def mean(figures, what):
    if not figures:
        raise AtsynError(f"no {what} figure was measured")
    return float(np.mean(list(figures.values())))


def measured(values, name, where):
    """One figure of a run; a run without it is garbled."""
    if name not in values:
        raise AtsynError(f"{where}: the run gave no {name}")
    return values[name]


def within(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


def within_factor(value, reference, factor):
    return value > 0 and reference > 0 and max(value / reference, reference / value) <= factor


# the two sides

def schematic_cell(study, schematics):
    cell = netlist.read(Path(schematics) / f"{study.cell}.sp")
    trees = {} if study.clocked else function.read(cell)
    return cell, trees


def our_side(study, schematics, extracted, lefs):
    cell, trees = schematic_cell(study, schematics)
    found = decks.Cell(study.cell, Path(extracted) / f"{study.cell}.spice", tuple(cell.ports), tuple(cell.inputs),
                       tuple(cell.outputs), trees)
    decks.check_netlist(found)
    return Side("ours", found, (), characterise.area(Path(lefs) / f"{study.cell}.lef"))


def kit_instances(study, schematics, folder):
    """The kit cells of a study before extraction, as (cell, {pin: net}) or, for a named cell, (cell, None)."""
    if study.kit:
        return [(cell, None) for cell in study.kit]
    cell, trees = schematic_cell(study, schematics)
    return kit_cells.synthesise(study.cell, cell.inputs, trees, Path(folder) / "yosys")


def kit_side(study, ours, instances, netlists, folder):
    ports = list(ours.cell.ports)
    if study.kit:
        instances = [wired for cell, _pins in instances
                     for wired in kit_cells.wired(cell, netlists[cell], ports, study.renamed, study.tied)]
    path = Path(folder) / "kit" / f"{study.kit_name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(kit_cells.wrapper(study.kit_name, ports, instances, netlists, study.complements))
    cell = dataclasses.replace(ours.cell, name=study.kit_name, netlist=path)
    decks.check_netlist(cell)
    return Side("kit", cell, tuple(instances), kit_cells.area(instances))


def prepare(studies, folder, schematics="cells", extracted="build/extracted", lefs="build/lef"):
    """Both sides of every study. Our extracted netlists must exist; the kit cells are extracted here."""
    ours = {study.cell: our_side(study, schematics, extracted, lefs) for study in studies}
    planned = {study.cell: kit_instances(study, schematics, folder) for study in studies}
    names = sorted({cell for instances in planned.values() for cell, _pins in instances})
    netlists = kit_cells.extract(names, Path(folder))
    return {study.cell: (ours[study.cell], kit_side(study, ours[study.cell], planned[study.cell], netlists, folder))
            for study in studies}


# combinational benches

def arcs(cell):
    """(pin, side state, {output: its edge when pin rises}) for every input and side state that moves an output."""
    found = []
    for pin in cell.inputs:
        for side in function.sides(cell.inputs, pin):
            moved = function.response(cell.trees, pin, side)
            if moved:
                found.append((pin, side, moved))
    if not found:
        raise AtsynError(f"{cell.name}: no input moves an output")
    return found


def state_name(pin, side):
    return pin.lower() + "".join(f"_{name.lower()}{level}" for name, level in side)


def bench_deck(study, cell, pin, side, moved):
    """The study's bench with one cell, one toggled input and one side state."""
    path = ROOT / study.bench
    if not path.is_file():
        raise AtsynError(f"no bench {path}")
    if study.sides[0] == study.sides[1] and len(side) > 1:
        raise AtsynError(f"{study.bench} holds all side inputs on one node, but {cell.name} has {len(side)}")
    nodes = {pin: "toggle_dut", "VDD": "vdd", "VSS": "vss"}
    nodes.update({name: study.sides[level] for name, level in side})
    nodes.update({output: f"out_{output.lower()}" for output in cell.outputs})
    instances = ["Vprobe toggle toggle_dut 0", f"Xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}"]
    instances += [f"Cload_{output.lower()} out_{output.lower()} vss {{load}}" for output in cell.outputs]

    measures = []
    instants = sorted({instant for window in WINDOWS.values() for instant in window})
    for index, instant in enumerate(instants):
        measures.append(f".meas tran rest{index} find i(vpower) at={instant:g}")
    for edge, (start, stop) in WINDOWS.items():
        measures.append(f".meas tran energy_{edge} integ i(vpower) from={start:g} to={stop:g}")
        for output, rise_edge in moved.items():
            output_edge = decks.output_edge(rise_edge, edge)
            suffix = f"{output.lower()}_{edge}"
            measures.append(f".meas tran delay_{suffix} trig v(toggle) val={{supply/2}} {edge}=1 td={start:g}"
                            f" targ v(out_{output.lower()}) val={{supply/2}} {output_edge}=1 td={start:g}")
            measures.append(f".meas tran final_{suffix} find v(out_{output.lower()}) at={stop:g}")

    text = Template(path.read_text()).substitute(
        includes=f".include {Path(cell.netlist).resolve()}",
        mapping="",
        slew=f"{SLEW * 1e9:g}n",
        load=f"{LOAD * 1e12:g}p",
        side_level=side[0][1] if side else 0,
        instances="\n".join(instances),
        measures="\n".join(measures),
    )
    names = ["input_slew"] + [line.split()[2] for line in measures]
    return text, names


def combinational_figures(values, pin, side, moved, supply, where):
    """Delays by (pin, side, output, output edge) and internal energy by (pin, side, input edge) of one deck."""
    slew = measured(values, "input_slew", where)
    if abs(slew - SLEW) > 1e-3 * SLEW:
        raise AtsynError(f"{where}: the bench ramp has a 20-80 % time of {slew * 1e9:.4f} ns, not {SLEW * 1e9:g} ns")
    instants = sorted({instant for window in WINDOWS.values() for instant in window})
    rests = {instant: measured(values, f"rest{index}", where) for index, instant in enumerate(instants)}
    delays, energies = {}, {}
    for edge, (start, stop) in WINDOWS.items():
        rising = 0
        for output, rise_edge in moved.items():
            output_edge = decks.output_edge(rise_edge, edge)
            suffix = f"{output.lower()}_{edge}"
            rail = supply if output_edge == "rise" else 0.0
            final = measured(values, f"final_{suffix}", where)
            if abs(final - rail) > decks.SETTLED * supply:
                raise AtsynError(f"{where}: {output} ends the {edge} window at {final:.4g} V, short of {rail:g} V")
            delay = measured(values, f"delay_{suffix}", where)
            if not 0 < delay < stop - start:
                raise AtsynError(f"{where}: {output} has a delay of {delay:.4g} s on the input {edge}")
            delays[(pin, side, output, output_edge)] = delay
            rising += output_edge == "rise"
        drawn = -supply * measured(values, f"energy_{edge}", where)
        leaked = -supply * (rests[start] + rests[stop]) / 2 * (stop - start)
        # a rising output draws its load's C V2 from the supply, which the figure leaves out as Liberty does
        energies[(pin, side, edge)] = drawn - leaked - rising * LOAD * supply ** 2
    return delays, energies


# capture bench

def capture_deck(study, cell):
    """The capture bench on one cell, with the supply from the corner and the energy over four cycles."""
    path = ROOT / study.bench
    if not path.is_file():
        raise AtsynError(f"no bench {path}")
    title, _, body = path.read_text().partition("\n")
    body, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd={supply}", body)
    if count != 1:
        raise AtsynError(f"{path} sets vdd on {count} .param lines, not one")
    lines, count = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == study.cell:
            line = " ".join(words[:-1] + [cell.name])
            count += 1
        lines.append(line)
    if not count:
        raise AtsynError(f"{path} holds no instance of {study.cell}")

    measures = [f".meas tran energy integ i(vpower) from={CAPTURE_WINDOW[0]:g} to={CAPTURE_WINDOW[1]:g}"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise AtsynError(f"{path} has no .end line")
    lines[ends[-1]:ends[-1]] = measures
    text = "\n".join([title, f".include {Path(cell.netlist).resolve()}", *lines]) + "\n"
    names = ["captured", "clk_to_q_ps", "clk_to_q_rise_ps", "clk_to_q_fall_ps"] + [line.split()[2] for line in measures]
    return text, names


def capture_figures(values, outputs, supply, where):
    """Clock-to-Q by Q edge and internal energy per Q transition, with leakage still to be taken off."""
    captured = measured(values, "captured", where)
    if captured != 1:
        raise AtsynError(f"{where}: the cell does not capture every bit (captured = {captured:g})")
    delays = {("CLK", "Q", edge): measured(values, f"clk_to_q_{edge}_ps", where) * 1e-12 for edge in ("rise", "fall")}
    for arc, delay in delays.items():
        if not 0 < delay < 1e-9:
            raise AtsynError(f"{where}: clock-to-Q {arc} of {delay:.4g} s lies outside 0 to 1 ns")
    loads = len(outputs) * CAPTURE_RISES * LOAD * supply ** 2
    return delays, -supply * measured(values, "energy", where) - loads


def capture_energy(drawn, leakage):
    """Internal energy per Q transition, from the window's energy less loads and its leakage."""
    start, stop = CAPTURE_WINDOW
    return (drawn - leakage * (stop - start)) / CAPTURE_TRANSITIONS


def clocked_states():
    return [dict(zip(("CLK", "D", "Q"), levels)) for levels in itertools.product((0, 1), repeat=3)]


def clocked_rest_deck(cell):
    """Every clock, data and Q state, one copy each: Q is captured at the edge at 1 ns, then CLK and D go to their
    levels and stay there."""
    ramp = SLEW / (decks.UPPER - decks.LOWER)
    high = "{supply}"
    lines = [f"* {cell.name} every clock, data and Q state at rest", f".include {Path(cell.netlist).resolve()}",
             decks.OPTIONS]
    measures = []
    for copy, levels in enumerate(clocked_states()):
        nodes = {"CLK": f"clk_{copy}", "D": f"d_{copy}"}
        nodes.update({output: f"{output.lower()}_{copy}" for output in cell.outputs})
        clock = high if levels["CLK"] else "0"
        data, captured = (high if levels[name] else "0" for name in ("D", "Q"))
        lines += ["", f"* copy {copy}, {condition(levels)}", *decks.instance(cell, copy, nodes),
                  f"Vclk_{copy} clk_{copy} 0 pwl(0 0 {REST_EDGE:g} 0 {REST_EDGE + ramp:g} {high}"
                  f" {REST_LEVELS:g} {high} {REST_LEVELS + ramp:g} {clock})",
                  f"Vd_{copy} d_{copy} 0 pwl(0 {captured} {REST_LEVELS:g} {captured} {REST_LEVELS + ramp:g} {data})"]
        lines += [f"Cload_{output.lower()}_{copy} {output.lower()}_{copy} 0 {LOAD:g}" for output in cell.outputs]
        probes = {f"supply_early_{copy}": f"i(vdd_{copy}) at={REST_READINGS[0]:g}",
                  f"supply_{copy}": f"i(vdd_{copy}) at={REST_READINGS[1]:g}",
                  f"clock_{copy}": f"i(vclk_{copy}) at={REST_READINGS[1]:g}",
                  f"data_{copy}": f"i(vd_{copy}) at={REST_READINGS[1]:g}",
                  f"level_{copy}": f"v(q_{copy}) at={REST_READINGS[1]:g}"}
        for name, probe in probes.items():
            lines.append(f".meas tran {name} find {probe}")
            measures.append(name)
    lines += ["", f".tran {REST_STEP:g} {REST_READINGS[1] + REST_STEP:g}", ".end", ""]
    return "\n".join(lines), measures


def clocked_leakage(values, supply, where):
    """Leakage by state from the supply and the inputs held high, after Q is checked, and the states whose supply
    current still falls by more than REST_DRIFT between the readings."""
    found, drifting = {}, {}
    for copy, levels in enumerate(clocked_states()):
        level = measured(values, f"level_{copy}", where)
        if abs(level - levels["Q"] * supply) > characterise.LEVEL * supply:
            raise AtsynError(f"{where}: with {condition(levels)} Q rests at {level:.4g} V")
        early = -supply * measured(values, f"supply_early_{copy}", where)
        late = -supply * measured(values, f"supply_{copy}", where)
        if early - late > REST_DRIFT * abs(late):
            drifting[condition(levels)] = (early, late)
        inputs = (measured(values, f"clock_{copy}", where) * levels["CLK"]
                  + measured(values, f"data_{copy}", where) * levels["D"])
        found[condition(levels)] = late - supply * inputs
    return found, drifting


def condition(levels):
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


# runs

def run_deck(job):
    text, folder, corner, names = job
    return spice.run(text, folder, corner, measures=names)


def plan(study, side, corner, folder):
    """(job, reader) for every deck of one side at one corner."""
    supply = spice.corner(corner).supply
    cell = side.cell
    where = f"{cell.name} at {corner}"
    base = Path(folder) / "runs" / corner / study.cell / side.label
    if study.clocked:
        text, names = capture_deck(study, cell)
        rest_text, rest_names = clocked_rest_deck(cell)
        driven = [output for output in cell.outputs if output not in dict(study.complements)]
        return [((text, base / "capture", corner, names),
                 lambda values: ("capture", capture_figures(values, driven, supply, where))),
                ((rest_text, base / "rest", corner, rest_names),
                 lambda values: ("clocked rest", clocked_leakage(values, supply, f"{where}, deck rest")))]
    planned = []
    rest = decks.rest_deck(cell)
    grid = characterise.Grid(corner, supply, np.array([SLEW]), np.array([LOAD]))
    planned.append(((rest.text, base / "rest", corner, rest.measures),
                    lambda values: ("rest", characterise.leakage(cell, values, grid))))
    for pin, side_state, moved in arcs(cell):
        text, names = bench_deck(study, cell, pin, side_state, moved)
        name = state_name(pin, side_state)

        def reader(values, pin=pin, side_state=side_state, moved=moved, name=name):
            return "arc", combinational_figures(values, pin, side_state, moved, supply, f"{where}, deck {name}")

        planned.append(((text, base / name, corner, names), reader))
    return planned


def simulate(sides, corners, folder, count):
    """Figures by (cell, label, corner)."""
    shutil.rmtree(Path(folder) / "runs", ignore_errors=True)
    keys, jobs, readers = [], [], []
    for cell, pair in sides.items():
        for side in pair:
            for corner in corners:
                for job, reader in plan(STUDIES[cell], side, corner, folder):
                    keys.append((cell, side.label, corner, side.area))
                    jobs.append(job)
                    readers.append(reader)

    found, drawn = {}, {}
    for (cell, label, corner, area), reader, values in zip(keys, readers, spice.in_pool(run_deck, jobs, count)):
        figures = found.setdefault((cell, label, corner), Figures(area))
        kind, result = reader(values)
        if kind == "rest":
            figures.leakages.update(result)
        elif kind == "clocked rest":
            figures.leakages.update(result[0])
            figures.drifting.update(result[1])
        elif kind == "arc":
            figures.delays.update(result[0])
            figures.energies.update(result[1])
        else:
            figures.delays.update(result[0])
            drawn[(cell, label, corner)] = result[1]
    for key, energy in drawn.items():
        found[key].energies["Q"] = capture_energy(energy, found[key].leakage)
    return found, len(jobs)


# the kit's own Liberty

@functools.cache
def kit_library(corner):
    path = kit.stdcell_lib(corner)
    library = liberty.read(path)
    units = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
    for key, wanted in units.items():
        if library.attributes.get(key) != wanted:
            raise AtsynError(f"{path}: {key} is {library.attributes.get(key)!r}, not {wanted!r}")
    if library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        raise AtsynError(f"{path}: the capacitive load unit is not 1 pF")
    return library


def holds(when, levels):
    """Truth of a Liberty when string, with * and + for & and |."""
    tree = function.parse(when.replace("*", "&").replace("+", "|"))
    missing = function.pins(tree) - set(levels)
    if missing:
        raise AtsynError(f"the Liberty condition {when!r} names {', '.join(sorted(missing))}, which has no level here")
    return bool(function.evaluate(tree, levels))


def pick(groups, levels, what):
    """The group whose when holds in this state, else the one group without a when."""
    matching = [group for group in groups if "when" in group.attributes and holds(group.attributes["when"], levels)]
    plain = [group for group in groups if "when" not in group.attributes]
    found = matching or plain
    if len(found) != 1:
        raise AtsynError(f"{what}: {len(found)} Liberty groups fit {condition(levels)}, not one")
    return found[0]


def table_at(library, group, kind):
    tables = [table for table in group.groups if table.kind == kind]
    if len(tables) != 1:
        raise AtsynError(f"a {group.kind} group holds {len(tables)} {kind} tables")
    template = liberty.templates(library).get(tables[0].names[0])
    if template is None:
        raise AtsynError(f"no Liberty template {tables[0].names[0]}")
    return liberty.table(tables[0], template).at(SLEW * 1e9, LOAD * 1e12)


def related(pin_group, kind, pin):
    return [group for group in pin_group.all(kind) if group.attributes.get("related_pin") == pin]


def levels_for_kit(study, levels):
    ours_to_kit = {ours: kit_pin for kit_pin, ours in study.renamed}
    found = {ours_to_kit.get(name, name): level for name, level in levels.items()}
    found.update({pin: int(supply == "VDD") for pin, supply in study.tied})
    return found


def combinational_checks(study, side, figures, corner):
    library = kit_library(corner)
    (cell_name,) = study.kit
    cell = library.one("cell", cell_name)
    ours_to_kit = {ours: kit_pin for kit_pin, ours in study.renamed}
    checks = []
    for (pin, side_state, output, edge), delay in figures.delays.items():
        levels = levels_for_kit(study, dict(side_state))
        output_group = cell.one("pin", ours_to_kit.get(output, output))
        item = f"{pin} to {output} {edge}, {condition(dict(side_state))}"
        timing = pick(related(output_group, "timing", ours_to_kit.get(pin, pin)), levels, f"{cell_name} {item}")
        table = table_at(library, timing, f"cell_{edge}") * 1e-9
        checks.append(Check("delay", cell_name, corner, item, delay, table, within(delay, table, DELAY_AGREEMENT)))

    # Each pin's rise plus fall, as signoff's arcs check takes it, since a bench and a characteriser may each
    # book charge that moves near the switching point to the other edge.
    for pin, side_state, moved in arcs(side.cell):
        if len(moved) != 1:
            raise AtsynError(f"{cell_name}: the Liberty energy check takes one output a transition, not {len(moved)}")
        ((output, rise_edge),) = moved.items()
        levels = levels_for_kit(study, dict(side_state))
        item = f"{pin} rise plus fall, {condition(dict(side_state))}"
        output_group = cell.one("pin", ours_to_kit.get(output, output))
        power = pick(related(output_group, "internal_power", ours_to_kit.get(pin, pin)), levels, f"{cell_name} {item}")
        bench = sum(figures.energies[(pin, side_state, edge)] for edge in decks.EDGES)
        table = sum(table_at(library, power, f"{decks.output_edge(rise_edge, edge)}_power") for edge in decks.EDGES) * 1e-12
        checks.append(Check("energy", cell_name, corner, item, bench, table, within_factor(bench, table, POWER_FACTOR)))

    for state in function.states(side.cell.inputs):
        levels = dict(state)
        levels.update({output: function.evaluate(tree, state) for output, tree in side.cell.trees.items()})
        checks.append(leakage_check(study, cell, figures.leakages[function.condition(state)], levels, corner))
    return checks


def leakage_check(study, cell, leakage, levels, corner):
    item = condition(levels)
    group = pick(cell.all("leakage_power"), levels_for_kit(study, levels), f"{cell.names[0]} leakage {item}")
    table = group.number("value") * 1e-12
    return Check("leakage", cell.names[0], corner, item, leakage, table, within_factor(leakage, table, POWER_FACTOR))


def capture_checks(study, figures, corner):
    library = kit_library(corner)
    (cell_name,) = study.kit
    cell = library.one("cell", cell_name)
    checks = []
    for (clock, output, edge), delay in figures.delays.items():
        groups = [group for group in related(cell.one("pin", output), "timing", clock)
                  if group.attributes.get("timing_type") == "rising_edge"]
        item = f"{clock} to {output} {edge}"
        table = table_at(library, pick(groups, {}, f"{cell_name} {item}"), f"cell_{edge}") * 1e-9
        checks.append(Check("clock-to-Q", cell_name, corner, item, delay, table, within(delay, table, DELAY_AGREEMENT)))
    for levels in clocked_states():
        checks.append(leakage_check(study, cell, figures.leakages[condition(levels)], levels, corner))
    return checks


def area_checks(sides):
    library = kit_library(CORNERS[0])
    checks = []
    for name in sorted({cell for _ours, kit_side in sides.values() for cell, _pins in kit_side.instances}):
        drawn = kit_cells.area([(name, None)])
        table = library.one("cell", name).number("area")
        checks.append(Check("area", name, "", "LEF against Liberty", drawn, table, within(drawn, table, AREA_AGREEMENT)))
    return checks


def checks(sides, found, corners):
    """Every check of a kit cell that stands alone in its study; a mapping of several cells has no Liberty arcs."""
    results = area_checks(sides)
    for cell, (_ours, kit_side) in sides.items():
        study = STUDIES[cell]
        if len(study.kit) != 1:
            continue
        for corner in corners:
            figures = found[(cell, "kit", corner)]
            if study.clocked:
                results += capture_checks(study, figures, corner)
            else:
                results += combinational_checks(study, kit_side, figures, corner)
    return results


# report

def kit_text(side):
    counts = {}
    for cell, _pins in side.instances:
        counts[cell] = counts.get(cell, 0) + 1
    return ", ".join(f"{count} × {cell}" if count > 1 else cell for cell, count in sorted(counts.items()))


def listed(pending):
    """compare:CELL:KIND keys on the open list."""
    path = Path(pending)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AtsynError(f"can't read {path}: {error}") from None
    return {line.split()[0].removeprefix("compare:") for line in lines if line.startswith("compare:")}


def open_rows(results, keys):
    """Missed checks with no row on the open list, and rows of checked figures under which nothing missed."""
    missed = {check.key for check in results if not check.passed}
    checked = {check.key for check in results}
    return sorted(missed - keys), sorted((keys & checked) - missed)


def figure_rows(sides, found, corner):
    rows = []
    for cell, (ours, kit_side) in sides.items():
        mine, theirs = found[(cell, "ours", corner)], found[(cell, "kit", corner)]
        rows.append(f"| {cell} | {kit_text(kit_side)} | {mine.area:.2f} | {theirs.area:.2f} "
                    f"| {mine.delay * 1e12:.1f} | {theirs.delay * 1e12:.1f} "
                    f"| {mine.energy * 1e15:.2f} | {theirs.energy * 1e15:.2f} "
                    f"| {mine.leakage * 1e12:.0f} | {theirs.leakage * 1e12:.0f} |")
    return rows


def check_rows(results):
    """One row for each kind, cell and corner, with the largest error."""
    groups = {}
    for check in results:
        groups.setdefault((check.kind, check.cell, check.corner), []).append(check)
    rows = []
    for (kind, cell, corner), group in groups.items():
        worst = max(group, key=lambda check: abs(check.error))
        bound = {"delay": DELAY_AGREEMENT, "clock-to-Q": DELAY_AGREEMENT, "area": AREA_AGREEMENT}.get(kind)
        bound_text = f"within {bound * 100:g} %" if bound else f"within a factor of {POWER_FACTOR:g}"
        passed = sum(check.passed for check in group)
        rows.append(f"| {kind} | {cell} | {corner or 'any'} | {len(group)} | {passed} | {worst.item} "
                    f"| {worst.error * 100:+.2f} % | {bound_text} |")
    return rows


UNITS = {"area": (1.0, "µm²"), "delay": (1e12, "ps"), "clock-to-Q": (1e12, "ps"), "energy": (1e15, "fJ"),
         "leakage": (1e12, "pW")}


def shown(kind, value):
    scale, unit = UNITS[kind]
    return f"{value * scale:.4g} {unit}"


def report(sides, found, results, corners, command, commit, keys):
    studies = [STUDIES[cell] for cell in sides]
    gates = [study.kit[0] for study in studies if len(study.kit) == 1 and not study.clocked]
    registers = [study.kit[0] for study in studies if len(study.kit) == 1 and study.clocked]
    mapped = [study.cell for study in studies if not study.kit]
    delay_bound, power_bound = f"within {DELAY_AGREEMENT * 100:g} %", f"within a factor of {POWER_FACTOR:g}"
    lines = [
        "# Kit comparison", "",
        f"Generated by `{command}` at {commit}; do not edit.", "",
        "Each central cell and its nearest kit cell are extracted by `signoff extract`, with the same parasitics, "
        "and simulated in the same bench with a 0.0966 ns input slew (20 to 80 %) and 23.4 fF on every output. "
        "Where the kit has no such cell, the kit side is the netlist of kit cells that Yosys and ABC map the same "
        "function to with the kit's typical Liberty. The flip-flop is compared with sg13g2_dfrbpq_1, its reset "
        "tied high. That cell has no QN, so an ideal inverter drives the bench's QN load from its Q.", "",
        "Area is the LEF size (the sum of the cells for a mapping). Delay is the slowest arc over every input, side "
        "state and edge, and for the flip-flops the slower clock-to-Q edge of the first two captures. Energy is "
        "drawn from the cell's supply during one transition, less leakage and less the C V² that a rising output "
        "draws for its load, as in Liberty. For the combinational cells it is the mean over every input edge that "
        "moves an output. For the flip-flops it is the energy of four clock cycles at 500 MHz, each with a Q edge, "
        "divided by four, and it takes in the clock. Energy drawn from the input drivers is in neither. Leakage "
        "is the mean over every input state, with the current of the inputs held high. For the flip-flops it is "
        "the mean over every clock, data and Q state, read 1 µs after the last edge.", "",
    ]
    for corner in corners:
        lines += [f"## {corner}", "",
                  "| Cell | Kit cells | Area ours, µm² | Area kit, µm² | Delay ours, ps | Delay kit, ps "
                  "| Energy ours, fJ | Energy kit, fJ | Leakage ours, pW | Leakage kit, pW |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        lines += figure_rows(sides, found, corner) + [""]

    drifting = [(cell, label, corner, state, early, late) for (cell, label, corner), figures in found.items()
                for state, (early, late) in figures.drifting.items()]
    if drifting:
        lines += ["## Flip-flop leakage", "",
                  f"In these states the supply current still fell by more than {REST_DRIFT * 100:g} % from "
                  f"{REST_READINGS[0] * 1e6:g} to {REST_READINGS[1] * 1e6:g} µs after the last edge, so their "
                  "leakage above is not yet at rest.", "",
                  "| Cell | Side | Corner | State | At 0.5 µs, pW | At 1 µs, pW |", "|---|---|---|---|---|---|"]
        lines += [f"| {cell} | {label} | {corner} | {state} | {early * 1e12:.0f} | {late * 1e12:.0f} |"
                  for cell, label, corner, state, early, late in drifting]
        lines.append("")

    lines += [
        "## Checks against the kit's Liberty", "",
        "Every kit cell that stands alone in its study is also read from the kit's own Liberty file at the same "
        "corner, slew and load, and set against our bench. The timing and power group is the one whose `when` "
        "holds in the bench's side state, else the one without a condition.", "",
        "| Figure | How it is checked | Bound |", "|---|---|---|",
        f"| Delay | each arc of {', '.join(gates)} against `cell_rise` or `cell_fall` | {delay_bound} |",
        f"| Clock-to-Q | both Q edges of {', '.join(registers)} against the `rising_edge` arc | {delay_bound} |",
        f"| Energy | each pin and side state of {', '.join(gates)}, rise plus fall, against `rise_power` plus "
        f"`fall_power` of the output edges | {power_bound} |",
        f"| Leakage | each state of {' and '.join(gates + registers)} against its `leakage_power` | {power_bound} |",
        f"| Area | the LEF size of every kit cell used against its `area` | within {AREA_AGREEMENT * 100:g} % |", "",
        "Energy is checked on the sum of both edges, as signoff's arcs check does, because a bench and a "
        "characteriser can each book the charge that moves near the switching point to the other edge. The "
        f"factor of {POWER_FACTOR:g} is that check's bound. The mappings ({', '.join(mapped)}) have no check of "
        "their own, since the kit's Liberty holds no figure for a mapping as a whole, and the flip-flop's energy "
        "has none, because its Liberty splits it over the clock and data pins by state.", "",
        "| Figure | Kit cell | Corner | Points | Passed | Largest error at | Error | Bound |",
        "|---|---|---|---|---|---|---|---|",
    ] + check_rows(results) + [""]
    misses = [check for check in results if not check.passed]
    if misses:
        lines += ["These points lie outside their bound. Each must stand on `signoff/pending` as "
                  "compare:CELL:FIGURE.", ""]
        lines += [f"- {check.cell} {check.kind} at {check.corner or 'any corner'}, {check.item}: "
                  f"{shown(check.kind, check.bench)} against {shown(check.kind, check.table)} in Liberty "
                  f"({'listed' if check.key in keys else 'not listed'})" for check in misses]
        lines.append("")
    return "\n".join(lines)


def as_json(sides, found, results):
    figures = {}
    for (cell, label, corner), entry in found.items():
        figures.setdefault(cell, {}).setdefault(label, {})[corner] = {
            "area_um2": entry.area,
            "delays_ps": {" ".join(map(str, key)): value * 1e12 for key, value in entry.delays.items()},
            "energies_fJ": {" ".join(map(str, key)): value * 1e15 for key, value in entry.energies.items()},
            "leakages_pW": {key: value * 1e12 for key, value in entry.leakages.items()},
        }
    return {"kit": {cell: kit_text(pair[1]) for cell, pair in sides.items()}, "figures": figures,
            "checks": [dataclasses.asdict(check) for check in results]}


def add_arguments(parser):
    parser.add_argument("cells", nargs="+", help=f"cells to compare: {', '.join(STUDIES)}")
    parser.add_argument("--out", help="the report (default: print it)")
    parser.add_argument("--folder", default="build/compare", help="run folders, kit netlists and figures.json")
    parser.add_argument("--extracted", default="build/extracted", help="folder of our extracted netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of our LEF files, for the area")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: as nproc)")


def run(args):
    started = time.monotonic()
    unknown = [cell for cell in args.cells if cell not in STUDIES]
    if unknown:
        raise AtsynError(f"no study for {', '.join(unknown)}; known: {', '.join(STUDIES)}")
    studies = [STUDIES[cell] for cell in args.cells]
    folder = Path(args.folder)
    command = shlex.join(["atsyn", "compare", *args.cells])
    made_at = characterise.commit()
    keys = listed(args.pending)

    sides = prepare(studies, folder, extracted=args.extracted, lefs=args.lef)
    count = args.workers or characterise.workers()
    found, decks_run = simulate(sides, CORNERS, folder, count)
    results = checks(sides, found, CORNERS)

    text = report(sides, found, results, CORNERS, command, made_at, keys)
    (folder / "figures.json").write_text(json.dumps(as_json(sides, found, results), indent=1) + "\n")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
        print(f"wrote {args.out}: {len(studies)} cells, {decks_run} decks on {count} workers "
              f"in {time.monotonic() - started:.0f} s")
    else:
        print(text)
    unlisted, stale = open_rows(results, keys)
    if unlisted:
        raise AtsynError(f"checks against the kit's Liberty missed for {', '.join(unlisted)}, which stand on no "
                         f"compare:CELL:FIGURE row of {args.pending}")
    if stale:
        raise AtsynError(f"{args.pending} lists {', '.join('compare:' + key for key in stale)}, but every check "
                         f"under it passed; remove the row")
