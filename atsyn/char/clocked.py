"""Decks of clocked cells: clock-to-output rows, every state at rest, and the setup and hold searches."""

import dataclasses
import functools
import re
from pathlib import Path

import numpy as np

from atsyn import function
from atsyn.char import decks
from atsyn.char.decks import EDGES, LOWER, OPTIONS, SETTLE, SETTLE_PER_FARAD, START, STEP, UPPER
from atsyn.errors import AtsynError

# Setup and hold are the data times at which clock-to-output has grown by this share.
PUSH = 0.1
STEPS = 6
# At the ends of a bracket a data edge ends this long before the clock edge starts, or starts this long after
# it ends.
GAP = 1.0e-9
# a search stops once its bracket is this narrow
RESOLUTION = 0.5e-12
# Push-outs under this are left out of the secant, being mostly noise of the time step.
PUSH_LEAST = 0.005
# a secant guess this close to an end of the bracket gives way to halving
EDGE_SHARE = 0.02
# A search compares delays of one copy with each other, so its time step is left to ngspice's own error control
# up to 0.5 ns between edges. On a search deck of the SSTC flip-flop this kept delays within 1 ps of the table
# decks' settings, in under a third of the time.
SEARCH_STEP = 0.5e-9
SEARCH_OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16"
# edges that only lead up to a state, in the deck at rest
QUICK = 50e-12
NODES = "nodes.txt"
KINDS = ("setup", "hold")
# an output at rest lies within this share of the swing from its rail
LEVEL = 0.1


def ramp(slew):
    return slew / (UPPER - LOWER)


def roles(cell):
    """(clock pin, data pin, active clock level) of a clocked cell."""
    storage = cell.storage
    data = storage.data
    others = [pin for pin in cell.inputs if pin not in (storage.clock, *data)]
    if len(data) != 1 or others:
        extra = f" and {', '.join(others)} besides" if others else ""
        raise AtsynError(f"{cell.name}: the characteriser takes clocked cells with one data pin and no other input; this "
                         f"one has data {', '.join(data) or 'none'}{extra}")
    return storage.clock, data[0], 1 if storage.edge == "rise" else 0


def stored(cell, level):
    """The state that a data level loads."""
    _clock, data, _active = roles(cell)
    return function.evaluate(cell.storage.next, {data: level})


def shown(cell, state):
    """{output: level} for a stored state."""
    return {output: function.evaluate(tree, {cell.storage.name: state}) for output, tree in cell.trees.items()}


def state_pin(cell):
    """The output that shows the state as it is, for Liberty's when; else the state's own name."""
    return next((output for output, tree in cell.trees.items() if tree == ("pin", cell.storage.name)), cell.storage.name)


def waveform(start_level, changes):
    """A pwl source text from a level and [(50 % time, ramp, new level)]."""
    levels = {0: "0", 1: "{supply}"}
    points = [(0.0, levels[start_level])]
    for middle, length, level in sorted(changes):
        points += [(middle - length / 2, levels[1 - level]), (middle + length / 2, levels[level])]
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


# clock-to-output rows

@dataclasses.dataclass(frozen=True)
class Event:
    name: str
    pin: str
    level: int  # after the edge
    start: float  # the ramp starts
    stop: float  # the window ends
    state: int  # stored after the event
    moves: bool  # whether outputs may move in the window


@dataclasses.dataclass(frozen=True)
class ClockRow:
    """One deck of the clock-to-output tables: one slew on clock and data, every load."""
    cell: str
    slew_index: int
    slew: float
    loads: tuple
    events: tuple

    @property
    def name(self):
        return f"clock_s{self.slew_index}"


def clock_row(cell, slew_index, slew, loads):
    """Load a state, then each clock edge with the data held at either level, each data edge with the clock idle,
    a store of each level, and each data edge with the clock active followed by the idle edge that lets the
    master take it. Every event has a window of its own."""
    clock, data, active = roles(cell)
    idle = 1 - active
    length = ramp(slew)
    quiet = length + SETTLE
    loud = quiet + SETTLE_PER_FARAD * max(loads)
    # The slave's write couples the master's floating high output down, and the next idle edge charges it back.
    # That belongs to the store, so the held edges are taken only after a clock cycle that stored nothing new.
    # Each event: name, pin, its level after, and the data level stored last.
    plan = [("load", clock, active, 0), ("after_load", clock, idle, 0),
            (f"held_{EDGES[idle]}_0", clock, active, 0), (f"held_{EDGES[active]}_0", clock, idle, 0),
            ("data_rise", data, 1, 0), ("capture_1", clock, active, 1), ("after_1", clock, idle, 1),
            (f"held_{EDGES[idle]}_1", clock, active, 1), (f"held_{EDGES[active]}_1", clock, idle, 1),
            ("data_fall", data, 0, 1), ("capture_0", clock, active, 0), ("after_0", clock, idle, 0),
            ("quiet_0", clock, active, 0), ("data_rise_active", data, 1, 0), ("release_1", clock, idle, 0),
            ("capture_1_late", clock, active, 1), ("data_fall_active", data, 0, 1), ("release_0", clock, idle, 1)]
    events, time = [], START
    for name, pin, level, stored_level in plan:
        moves = name == "load" or name.startswith("capture_")
        window = loud if moves else quiet
        events.append(Event(name, pin, level, time, time + window, stored(cell, stored_level), moves))
        time += window
    return ClockRow(cell.name, slew_index, float(slew), tuple(float(load) for load in loads), tuple(events))


def plan_rows(cell, table_grid):
    return [clock_row(cell, index, slew, table_grid.loads) for index, slew in enumerate(table_grid.slews)]


def row_deck(cell, row):
    clock, data, active = roles(cell)
    length = ramp(row.slew)
    changes = {clock: [], data: []}
    for event in row.events:
        changes[event.pin].append((event.start + length / 2, length, event.level))
    end = row.events[-1].stop
    lines = [
        f"* {cell.name} clock and data edges, slew {row.slew * 1e9:g} ns on both, one copy a load",
        f".include {Path(cell.netlist).resolve()}",
        OPTIONS,
        "",
        "* straight ramps, rail to rail",
        f"Vclock drive_clock 0 {waveform(1 - active, changes[clock])}",
        f"Vdata drive_data 0 {waveform(0, changes[data])}",
    ]
    measures = []

    def measure(text):
        measures.append(text.split()[2])
        lines.append(text)

    drives = {clock: "drive_clock", data: "drive_data"}
    for copy, load in enumerate(row.loads):
        nodes = {pin: f"{pin.lower()}_{copy}" for pin in (clock, data)}
        nodes.update({output: decks.node(output, copy) for output in cell.outputs})
        lines += ["", f"* copy {copy}, {load * 1e12:g} pF"]
        lines += [f"Vprobe_{pin.lower()}_{copy} {drives[pin]} {nodes[pin]} 0" for pin in (clock, data)]
        lines += decks.instance(cell, copy, nodes)
        lines += [f"Cload_{output.lower()}_{copy} {decks.node(output, copy)} 0 {load:.6g}" for output in cell.outputs]

        before = None
        for event in row.events:
            tag = f"{event.name}_{copy}"
            measure(f".meas tran rest_{tag} find i(vdd_{copy}) at={event.start:.6g}")
            measure(f".meas tran energy_{tag} integ i(vdd_{copy}) from={event.start:.6g} to={event.stop:.6g}")
            measure(f".meas tran charge_{tag} integ i(vprobe_{event.pin.lower()}_{copy}) from={event.start:.6g} to={event.stop:.6g}")
            levels = shown(cell, event.state)
            for output in cell.outputs:
                net = decks.node(output, copy)
                measure(f".meas tran final_{output.lower()}_{tag} find v({net}) at={event.stop:.6g}")
                if event.moves and before is not None and before[output] != levels[output]:
                    edge = EDGES[1 - levels[output]]
                    first, second = (LOWER, UPPER) if edge == "rise" else (UPPER, LOWER)
                    measure(f".meas tran delay_{output.lower()}_{tag} trig v(drive_clock) val={{supply/2}} "
                            f"{EDGES[1 - event.level]}=1 td={event.start:.6g} targ v({net}) val={{supply/2}} {edge}=1 td={event.start:.6g}")
                    measure(f".meas tran slew_{output.lower()}_{tag} trig v({net}) val={{{first}*supply}} {edge}=1 td={event.start:.6g}"
                            f" targ v({net}) val={{{second}*supply}} {edge}=1 td={event.start:.6g}")
            before = levels
        measure(f".meas tran rest_end_{copy} find i(vdd_{copy}) at={end:.6g}")

    lines += ["", f".tran {STEP:.6g} {end + STEP:.6g}", ".end", ""]
    return decks.Deck(cell.name, row.name, "\n".join(lines), tuple(measures))


# every state at rest

def rest_states(cell):
    """(input levels, stored state) for every input state and either stored state."""
    return [(state, stored_state) for stored_state in (0, 1) for state in function.states(cell.inputs)]


def condition(cell, state, stored_state):
    return "&".join([function.condition(state), f"{'' if stored_state else '!'}{state_pin(cell)}"])


def rest_deck(cell):
    """Each copy loads a state with one clock edge, then sets its inputs. The transient only reaches the state,
    and its node voltages start the operating point of the deck that follows, which gives the leakage."""
    clock, data, active = roles(cell)
    length = ramp(QUICK)
    load_at, clock_at, data_at, rest_at = 1e-9, 3e-9, 4e-9, 9e-9
    lines = [f"* {cell.name} every input state with either state stored", f".include {Path(cell.netlist).resolve()}", OPTIONS]
    measures = []
    for copy, (state, stored_state) in enumerate(rest_states(cell)):
        loading = next(level for level in (0, 1) if stored(cell, level) == stored_state)
        nodes = {pin: f"{pin.lower()}_{copy}" for pin in cell.inputs}
        nodes.update({output: decks.node(output, copy) for output in cell.outputs})
        clock_changes = [(load_at, length, active)] + ([(clock_at, length, state[clock])] if state[clock] != active else [])
        data_changes = [(data_at, length, state[data])] if state[data] != loading else []
        lines += ["", f"* copy {copy}, {condition(cell, state, stored_state)}", *decks.instance(cell, copy, nodes),
                  f"Vin_{clock.lower()}_{copy} {nodes[clock]} 0 {waveform(1 - active, clock_changes)}",
                  f"Vin_{data.lower()}_{copy} {nodes[data]} 0 {waveform(loading, data_changes)}"]
        for output in cell.outputs:
            lines.append(f".meas tran level_{output.lower()}_{copy} find v({decks.node(output, copy)}) at={rest_at:.6g}")
            measures.append(f"level_{output.lower()}_{copy}")
    lines += ["", ".control", f"tran 10p {rest_at + 0.1e-9:.6g}", f"wrnodev {NODES}", ".endc", ".end", ""]
    return decks.Deck(cell.name, "rest", "\n".join(lines), tuple(measures), functools.partial(operating_deck, cell))


def operating_deck(cell, folder):
    """Every state of the deck at rest as a DC operating point, each node started where the transient left it.
    Each input has a source of its own, whose current counts when it is held high."""
    path = Path(folder) / NODES
    if not path.is_file():
        raise AtsynError(f"the transient at rest wrote no node voltages to {path}")
    voltages = re.findall(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", path.read_text(), re.M)
    if not voltages:
        raise AtsynError(f"{path} holds no node voltages")
    lines = [f"* {cell.name} every input state with either state stored, at its operating point",
             f".include {Path(cell.netlist).resolve()}", ""]
    measures = []
    for copy, (state, stored_state) in enumerate(rest_states(cell)):
        nodes = {pin: f"{pin.lower()}_{copy}" for pin in cell.inputs}
        nodes.update({output: decks.node(output, copy) for output in cell.outputs})
        lines += [f"* copy {copy}, {condition(cell, state, stored_state)}", *decks.instance(cell, copy, nodes)]
        lines += [f"Vin_{pin.lower()}_{copy} {nodes[pin]} 0 {{{level}*supply}}" for pin, level in state.items()]
        probes = {f"supply_{copy}": f"i(vdd_{copy})"}
        probes.update({f"input_{pin.lower()}_{copy}": f"i(vin_{pin.lower()}_{copy})" for pin, level in state.items() if level})
        probes.update({f"held_{output.lower()}_{copy}": f"v({decks.node(output, copy)})" for output in cell.outputs})
        for name, probe in probes.items():
            lines.append(f".meas dc {name} find {probe} at=0")
            measures.append(name)
        lines.append("")
    lines += [f".nodeset v({node})={volts}" for node, volts in voltages if not node.startswith("vdd_")]
    lines += ["Vsweep sweep 0 0", ".dc Vsweep 0 1 1", ".end", ""]
    return decks.Deck(cell.name, "operating_point", "\n".join(lines), tuple(measures))


def leakage(cell, values, table_grid, level_share):
    """(when, W) for every input state and stored state, after the outputs are checked against the state in the
    transient and at the operating point."""
    supply = table_grid.supply
    found = []
    for copy, (state, stored_state) in enumerate(rest_states(cell)):
        when = condition(cell, state, stored_state)
        for output, wanted in shown(cell, stored_state).items():
            for key, where in (("level", "the transient"), ("held", "the operating point")):
                level = values[f"{key}_{output.lower()}_{copy}"]
                if abs(level - wanted * supply) > level_share * supply:
                    raise AtsynError(f"{cell.name} at {table_grid.corner}: with {when} the extracted netlist holds {output} "
                                     f"at {level:.4g} V in {where}, but its function gives {wanted}")
        inputs = sum(values[f"input_{pin.lower()}_{copy}"] for pin, level in state.items() if level)
        found.append((when, -supply * (values[f"supply_{copy}"] + inputs)))
    return found


# gathering the rows

@dataclasses.dataclass
class RowFigures:
    tables: dict  # output: {"delay", "slew", "energy": {edge: slews by loads}}
    capacitance: dict  # pin: {"rise": F, "fall": F}
    pin_energy: dict  # pin: [(when, {edge: J by slew})], for edges that store nothing


def condition_of(levels):
    """A Liberty when string from {pin: level}."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def pin_groups(cell):
    """(pin, when, {edge: event name}) of every input edge that stores nothing: the clock with the data held at
    the stored level, the idle clock edge after a data change in the active phase, and the data edges in either
    clock phase."""
    clock, data, active = roles(cell)
    idle = 1 - active
    shown_as = state_pin(cell)
    groups = []
    for level in (0, 1):
        state = shown(cell, stored(cell, level)).get(shown_as, stored(cell, level))
        groups.append((clock, condition_of({data: level, shown_as: state}),
                       {EDGES[1 - active]: f"held_{EDGES[1 - active]}_{level}", EDGES[1 - idle]: f"held_{EDGES[1 - idle]}_{level}"}))
    for level in (1, 0):
        state = shown(cell, stored(cell, 1 - level)).get(shown_as, stored(cell, 1 - level))
        groups.append((clock, condition_of({data: level, shown_as: state}), {EDGES[1 - idle]: f"release_{level}"}))
    groups.append((data, condition_of({clock: idle}), {"rise": "data_rise", "fall": "data_fall"}))
    groups.append((data, condition_of({clock: active}), {"rise": "data_rise_active", "fall": "data_fall_active"}))
    return groups


def gather_rows(cell, rows, results, table_grid, settled):
    """Clock-to-output tables, the energy of each edge, and the pin capacitances."""
    clock, data, active = roles(cell)
    idle = 1 - active
    supply = table_grid.supply
    shape = (len(table_grid.slews), len(table_grid.loads))
    tables = {output: {figure: {edge: np.full(shape, np.nan) for edge in EDGES} for figure in ("delay", "slew", "energy")}
              for output in cell.outputs}
    groups = pin_groups(cell)
    pin_energy = {pin: [] for pin in (clock, data)}
    found = [{edge: np.full(len(table_grid.slews), np.nan) for edge in names} for _pin, _when, names in groups]
    charges = {pin: {edge: [] for edge in EDGES} for pin in (clock, data)}

    for row, values in zip(rows, results):
        where = f"{cell.name} at {table_grid.corner}, deck {row.name}"
        events = {event.name: event for event in row.events}
        starts = [event.start for event in row.events] + [row.events[-1].stop]
        for copy, load in enumerate(row.loads):
            internal, before = {}, None
            for index, event in enumerate(row.events):
                tag = f"{event.name}_{copy}"
                levels = shown(cell, event.state)
                for output, wanted in levels.items():
                    final = values[f"final_{output.lower()}_{tag}"]
                    if abs(final - wanted * supply) > settled * supply:
                        raise AtsynError(f"{where}: {output} of copy {copy} ends the window of {event.name} at {final:.4g} V, "
                                         f"short of {wanted * supply:g} V")
                rest_after = values[f"rest_{row.events[index + 1].name}_{copy}" if index + 1 < len(row.events) else f"rest_end_{copy}"]
                drawn = -supply * values[f"energy_{tag}"]
                leaked = -supply * (values[f"rest_{tag}"] + rest_after) / 2 * (starts[index + 1] - starts[index])
                rising = [output for output in cell.outputs if before is not None and levels[output] > before[output]]
                internal[event.name] = drawn - leaked - len(rising) * load * supply ** 2
                if event.name != "load" and row.slew_index == 0 and copy == 0:
                    edge = EDGES[1 - event.level]
                    sign = 1 if edge == "rise" else -1
                    charges[event.pin][edge].append(sign * values[f"charge_{tag}"] / supply)
                before = levels

            if copy == 0:
                for slot, (_pin, _when, names) in zip(found, groups):
                    for edge, name in names.items():
                        slot[edge][row.slew_index] = internal[name]

            for capture in ("capture_1", "capture_0"):
                event = events[capture]
                previous = shown(cell, 1 - event.state)
                levels = shown(cell, event.state)
                moved = [output for output in cell.outputs if levels[output] != previous[output]]
                level = capture[-1]
                stored_energy = internal[capture] + internal[f"after_{level}"] - internal[f"held_{EDGES[1 - idle]}_{level}"]
                for output in moved:
                    edge = EDGES[1 - levels[output]]
                    suffix = f"{output.lower()}_{capture}_{copy}"
                    if event.start + ramp(row.slew) / 2 + values[f"delay_{suffix}"] > event.stop:
                        raise AtsynError(f"{where}: {output} of copy {copy} crosses half swing only after the window of {capture}")
                    tables[output]["delay"][edge][row.slew_index, copy] = values[f"delay_{suffix}"]
                    tables[output]["slew"][edge][row.slew_index, copy] = values[f"slew_{suffix}"]
                    # outputs that move on one edge share its internal energy equally
                    tables[output]["energy"][edge][row.slew_index, copy] = stored_energy / len(moved)

    for output in cell.outputs:
        for figure, edges in tables[output].items():
            for edge, table in edges.items():
                if np.isnan(table).any():
                    raise AtsynError(f"{cell.name} at {table_grid.corner}: the {figure} table of {clock} to {output} {edge} "
                                     "has points that no deck filled")
    for slot, (pin, when, _names) in zip(found, groups):
        if any(np.isnan(values).any() for values in slot.values()):
            raise AtsynError(f"{cell.name} at {table_grid.corner}: the energy of {pin} when {when} has slews that no deck filled")
        pin_energy[pin].append((when, slot))
    if any(not values for edges in charges.values() for values in edges.values()):
        raise AtsynError(f"{cell.name} at {table_grid.corner}: an input has no deck at the fastest slew")
    capacitance = {pin: {edge: float(np.mean(values)) for edge, values in edges.items()} for pin, edges in charges.items()}
    for pin, edges in capacitance.items():
        if min(edges.values()) <= 0:
            raise AtsynError(f"{cell.name} at {table_grid.corner}: pin {pin} takes no charge ({edges})")
    return RowFigures(tables, capacitance, pin_energy)


# setup and hold

@dataclasses.dataclass
class Outcome:
    """What one deck of a search found: each test's output delays (nan where the step failed)."""
    delays: np.ndarray  # data edge, point, output


class Search:
    """Setup or hold of both data edges on the constraint grid, every point a copy of the cell in one deck.

    A copy loads the opposite state, meets the rising data test at its second clock edge, loads the opposite
    state again, and meets the falling data test at its fourth. A test passes when every output crosses half
    swing inside its window, ends at the right rail, and is at most PUSH later than at the bracket's passing
    end. Setup counts the data edge before the clock edge and hold after it, so that in both a larger time
    passes.
    """

    def __init__(self, cell, kind, table_grid):
        if kind not in KINDS:
            raise AtsynError(f"unknown constraint {kind!r}")
        self.cell, self.kind, self.corner = cell, kind, table_grid.corner
        self.clock, self.data, self.active = roles(cell)
        self.supply = table_grid.supply
        self.load = float(table_grid.loads[0])
        self.constrained = np.asarray(table_grid.constrained, float)
        self.related = np.asarray(table_grid.related, float)
        self.points = [(row, column) for row in range(len(self.constrained)) for column in range(len(self.related))]
        self.data_ramps = np.array([ramp(self.constrained[row]) for row, _ in self.points])
        self.clock_ramps = np.array([ramp(self.related[column]) for _, column in self.points])
        # The edges overlap nowhere at either end. A setup fails once the data edge starts after the clock edge
        # has ended, but every other end needs GAP for the cell to settle.
        overlap = self.data_ramps / 2 + self.clock_ramps / 2
        self.passing = np.tile(overlap + GAP, (2, 1))
        self.failing = np.tile(-overlap - (GAP if kind == "hold" else 0.0), (2, 1))
        self.history = [[[] for _ in self.points] for _ in EDGES]  # (time, 1 / push-out) of each test
        self.shrunk = np.ones((2, len(self.points)), bool)
        self.references = None
        self.trying = None
        self.steps = 0
        # the clock's half period leaves room for the widest bracket, and for a data edge between tests
        widest_clock, widest_data = self.clock_ramps.max(), self.data_ramps.max()
        self.half = widest_clock + 2 * widest_data + 3 * GAP
        self.edges = [START + widest_clock / 2 + self.half + 2 * self.half * at for at in range(4)]
        self.settle = widest_clock / 2 + GAP + widest_data / 2

    # decks

    def tests(self):
        """(captured data level, clock edge index, output levels before, after) for each data edge."""
        found = []
        for edge in (0, 1):
            level = 1 - edge  # the data level after a rise is 1
            captured = level if self.kind == "setup" else 1 - level
            after = shown(self.cell, stored(self.cell, captured))
            before = shown(self.cell, stored(self.cell, 1 - captured))
            found.append((captured, 1 + 2 * edge, before, after))
        return found

    def deck(self, times, name):
        cell, clock, data = self.cell, self.clock, self.data
        lines = [f"* {cell.name} {self.kind} of {data} to {clock}, {len(self.points)} points of the constraint grid, one copy each",
                 f".include {Path(cell.netlist).resolve()}", SEARCH_OPTIONS, ""]
        measures, may_fail = [], []
        half, edges = self.half, self.edges
        for copy, (row, column) in enumerate(self.points):
            clock_changes = []
            for middle in edges:
                clock_changes += [(middle, self.clock_ramps[copy], self.active), (middle + half, self.clock_ramps[copy], 1 - self.active)]
            data_changes, start_level = self.data_changes(copy, times[:, copy])
            nodes = {clock: f"{clock.lower()}_{copy}", data: f"{data.lower()}_{copy}"}
            nodes.update({output: decks.node(output, copy) for output in cell.outputs})
            lines += [f"* copy {copy}, {data} slew {self.constrained[row] * 1e9:g} ns, {clock} slew {self.related[column] * 1e9:g} ns",
                      f"Vclock_{copy} {nodes[clock]} 0 {waveform(1 - self.active, clock_changes)}",
                      f"Vdata_{copy} {nodes[data]} 0 {waveform(start_level, data_changes)}",
                      *decks.instance(cell, copy, nodes)]
            lines += [f"Cload_{output.lower()}_{copy} {decks.node(output, copy)} 0 {self.load:.6g}" for output in cell.outputs]
            for edge, (_captured, at, before, after) in enumerate(self.tests()):
                opens, closes = self.window(at)
                for output in cell.outputs:
                    net = decks.node(output, copy)
                    tag = f"{EDGES[edge][0]}_{output.lower()}_{copy}"
                    if before[output] != after[output]:
                        out_edge = EDGES[1 - after[output]]
                        lines.append(f".meas tran delay_{tag} trig v({nodes[clock]}) val={{supply/2}} {EDGES[1 - self.active]}=1 "
                                     f"td={opens:.6g} targ v({net}) val={{supply/2}} {out_edge}=1 td={opens:.6g}")
                        may_fail.append(f"delay_{tag}")
                    lines.append(f".meas tran final_{tag} find v({net}) at={closes:.6g}")
                    measures.append(f"final_{tag}")
            lines.append("")
        end = edges[-1] + half
        lines += [f".tran {SEARCH_STEP:.6g} {end + SEARCH_STEP:.6g}", ".end", ""]
        return decks.Deck(cell.name, name, "\n".join(lines), tuple(measures)), tuple(may_fail)

    def window(self, at):
        """From the middle of the idle phase before a test's clock edge to the start of the next idle edge."""
        middle = self.edges[at]
        return middle - self.half / 2, middle + self.half - self.clock_ramps.max() / 2

    def data_changes(self, copy, times):
        """The data source of one copy: its level at the start and its edges, with the tests at the given times."""
        length, edges, later = self.data_ramps[copy], self.edges, self.settle - self.half
        if self.kind == "setup":
            # load 0, rise before the second edge, load 1 again at the third, fall before the fourth
            return [(edges[1] - times[0], length, 1), (edges[3] - times[1], length, 0)], 0
        # load 1, fall early in the idle phase, rise after the second edge, fall, load 0 at the third, rise,
        # then fall after the fourth
        return [(edges[1] + later, length, 0), (edges[1] + times[0], length, 1), (edges[2] + later, length, 0),
                (edges[3] + later, length, 1), (edges[3] + times[1], length, 0)], 1

    def outcome(self, values):
        """Delays by data edge, point and output, nan for a test that failed."""
        delays = np.full((2, len(self.points), len(self.cell.outputs)), np.nan)
        for edge, (_captured, at, before, after) in enumerate(self.tests()):
            _opens, closes = self.window(at)
            for copy in range(len(self.points)):
                for place, output in enumerate(self.cell.outputs):
                    tag = f"{EDGES[edge][0]}_{output.lower()}_{copy}"
                    if abs(values[f"final_{tag}"] - after[output] * self.supply) > LEVEL * self.supply:
                        continue
                    if before[output] == after[output]:
                        delays[edge, copy, place] = 0.0
                        continue
                    delay = values.get(f"delay_{tag}")
                    if delay is not None and self.edges[at] + delay <= closes:
                        delays[edge, copy, place] = delay
        return Outcome(delays)

    # the search

    def first(self):
        """The two ends of the bracket, each a deck."""
        return [self.deck(self.passing, f"{self.kind}_pass_end"), self.deck(self.failing, f"{self.kind}_fail_end")]

    def pushed(self, outcome):
        """Each test's push-out over the passing end, the worst output kept; inf where the test failed."""
        with np.errstate(divide="ignore", invalid="ignore"):
            share = np.where(self.references > 0, outcome.delays / self.references - 1, 0.0)
        share = np.where(np.isnan(outcome.delays), np.inf, share)
        return share.max(axis=2)

    def take_bracket(self, passing, failing, names):
        if np.isnan(passing.delays).any():
            edge, copy = (int(at) for at in np.argwhere(np.isnan(passing.delays).any(axis=2))[0])
            raise AtsynError(self.failed_bracket(names[0], edge, copy, "both ends of the bracket fail"))
        self.references = passing.delays
        share = self.pushed(failing)
        if (share <= PUSH).any():
            edge, copy = (int(at) for at in np.argwhere(share <= PUSH)[0])
            raise AtsynError(self.failed_bracket(names[1], edge, copy, "both ends of the bracket pass"))
        self.record(self.failing, share)

    def failed_bracket(self, name, edge, copy, what):
        row, column = self.points[copy]
        return (f"{self.cell.name} at {self.corner}, deck {name}: {what} in the {self.kind} of {self.data} {EDGES[edge]} at "
                f"{self.data} slew {self.constrained[row] * 1e9:g} ns and {self.clock} slew {self.related[column] * 1e9:g} ns")

    def record(self, times, share):
        """Keep each measured push-out as its inverse, which grows about in proportion to the time from the
        point where the cell stops switching."""
        for edge, copy in np.ndindex(share.shape):
            if PUSH_LEAST <= share[edge, copy] < np.inf:
                self.history[edge][copy].append((float(times[edge, copy]), 1 / float(share[edge, copy])))

    @property
    def open(self):
        return self.steps < STEPS and ((self.passing - self.failing) > RESOLUTION).any()

    def next(self):
        """A secant step on the inverse push-out where two measured points are known, false position against the
        failing end where one is, and halving where none is or the bracket did not halve last time."""
        self.trying = self.passing.copy()
        for edge, copy in np.ndindex(self.passing.shape):
            low, high = self.failing[edge, copy], self.passing[edge, copy]
            if high - low > RESOLUTION:
                self.trying[edge, copy] = guess(low, high, self.history[edge][copy], self.shrunk[edge, copy])
        self.steps += 1
        return self.deck(self.trying, f"{self.kind}_step{self.steps}")

    def take(self, outcome):
        share = self.pushed(outcome)
        live = (self.passing - self.failing) > RESOLUTION
        width = self.passing - self.failing
        passes = live & (share <= PUSH)
        fails = live & (share > PUSH)
        self.passing = np.where(passes, self.trying, self.passing)
        self.failing = np.where(fails, self.trying, self.failing)
        self.shrunk = np.where(live, self.passing - self.failing <= width / 2, self.shrunk)
        self.record(np.where(live, self.trying, np.nan), np.where(live, share, np.inf))

    def table(self, edge):
        """The passing end of each point, constrained slew by related slew."""
        return self.passing[edge].reshape(len(self.constrained), len(self.related)).copy()

    @property
    def width(self):
        return float((self.passing - self.failing).max())


def guess(low, high, history, shrunk):
    """The next time to try inside (low, high)."""
    width, target, middle = high - low, 1 / PUSH, (low + high) / 2
    found = None
    if len(history) >= 2:
        (first, first_value), (second, second_value) = history[-2:]
        if second_value != first_value:
            found = second + (target - second_value) * (second - first) / (second_value - first_value)
    elif len(history) == 1:
        # False position against the failing end, taken as no push-out at all. Where that end lies far below
        # the point where switching stops, this guess falls short, so it is never taken below the middle.
        time, value = history[0]
        found = max(low + (time - low) * target / value, middle)
    if found is None or not shrunk or not low + EDGE_SHARE * width < found < high - EDGE_SHARE * width:
        return middle
    return found
