"""Decks of clocked cells: clock-to-output rows and every state at rest."""

import dataclasses
import functools
import re
from pathlib import Path

import numpy as np

from atsyn import function
from atsyn.char import decks
from atsyn.char.decks import EDGES, LOWER, OPTIONS, SETTLE, SETTLE_PER_FARAD, START, STEP, UPPER
from atsyn.errors import AtsynError

# edges that only lead up to a state, in the deck at rest
QUICK = 50e-12
# A floating node can take a millisecond to settle (the SSTC master's high output with CLK held high), and an
# operating point seeded before that can land on a state that the cell never reaches, so each state is held this
# long before its node voltages are written.
HOLD = 2e-3
# The hold needs no edge accuracy, only its settled levels, so the time step is left to ngspice's default error
# control, up to this step.
REST_OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16"
REST_STEP = 10e-6
NODES = "nodes.txt"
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
    """Each copy loads a state with one clock edge, then sets its inputs and holds them. The outputs are read at the
    end of the hold, and the node voltages there start the operating point of the deck that follows, which gives
    the leakage."""
    clock, data, active = roles(cell)
    length = ramp(QUICK)
    load_at, clock_at, data_at, rest_at = 1e-9, 3e-9, 4e-9, HOLD
    lines = [f"* {cell.name} every input state with either state stored", f".include {Path(cell.netlist).resolve()}",
             REST_OPTIONS]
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
    lines += ["", ".control", f"tran 10p {rest_at + 1e-9:.6g} 0 {REST_STEP:.6g}", f"wrnodev {NODES}", ".endc", ".end", ""]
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
