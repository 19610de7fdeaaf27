"""Points of a clocked cell's setup and hold tables against a bisection of our own to 1 ps, one transient a trial.

The decks here are written apart from the characteriser's search, so that a fault in one does not hide in the
other. Each trial holds one test: two clock edges that leave the opposite level stored, then the tested edge, with
the data edge at the trial's time.
"""

import dataclasses
import math
import shutil
from pathlib import Path

from atsyn import function, liberty, netlist, spice
from atsyn.char import characterise
from atsyn.errors import AtsynError

# the same definition as the characteriser's, stated again
PUSH = 0.1
LEVEL = 0.1
# a trial's data edge this far from the clock edge is the reference, and the bisection starts below PASSING
CLEAR = 7e-9
PASSING = 3e-9
RESOLUTION = 1e-12
# largest time step; delays at 20 ps and at this step agreed within 0.05 ps on the flip-flop
STEP = 0.5e-9
# a table point may lie this far from the bisected limit, whichever is larger
SHARE = 0.05
LEAST = 2e-12
# slew thresholds of the kit's tables
LOWER, UPPER = 0.2, 0.8
# (check, data slew index, clock slew index) of every point checked at each corner
POINTS = (("setup", 0, 0), ("hold", 0, 0), ("hold", 3, 0))
# Each test follows an edge that loads the opposite level, either rewriting the level that is stored already or
# writing it anew, whose write couples the master's floating output; setup also comes in the idle phase or
# with the idle clock edge. The two loads gave the same limit within 1 ps for hold at four points and for setup
# in the idle phase at two, so only setup with the idle edge takes both.
HISTORIES = {"setup": (("idle", False), ("idle_edge", False), ("idle_edge", True)), "hold": (("idle", False),)}


@dataclasses.dataclass(frozen=True)
class Trial:
    """One test of one data edge after one history, with the data edge at `time` from the clock edge (before it
    for setup, after it for hold)."""
    kind: str
    data_edge: str
    history: str  # idle or idle_edge
    written: bool  # whether the load edge writes a new level
    data_slew: float
    clock_slew: float

    @property
    def captured(self):
        level = 1 if self.data_edge == "rise" else 0
        return level if self.kind == "setup" else 1 - level


def ramp(slew):
    return slew / (UPPER - LOWER)


def pwl(pairs):
    return " ".join(f"{at:.12g} {'{supply}' if level else '0'}" for at, level in pairs)


def deck(name, netlist_path, trial, time, load):
    """A rising-edge flip-flop with ports D, CLK, Q, QN (in the order of its subcircuit) in one trial. The clock
    stays high after the tested edge, so the outputs are read at the end."""
    data_ramp, clock_ramp = ramp(trial.data_slew), ramp(trial.clock_slew)
    captured = trial.captured
    first = 1e-9 + clock_ramp / 2
    first_idle = first + clock_ramp + 1.5e-9
    changed = first_idle + clock_ramp / 2 + 0.5e-9
    load_edge = changed + data_ramp + clock_ramp / 2 + 2e-9
    idle = load_edge + clock_ramp + 1.5e-9
    test = idle + clock_ramp + CLEAR + data_ramp + 1e-9
    settled = idle + clock_ramp / 2 + 0.5e-9
    if trial.history == "idle_edge":
        idle = test - max(time, clock_ramp + 10e-12)
    end = test + clock_ramp / 2 + max(time, 0.0) + data_ramp + 3e-9
    clock = [(0.0, 0)]
    for active, falling in ((first, first_idle), (load_edge, idle)):
        clock += [(active - clock_ramp / 2, 0), (active + clock_ramp / 2, 1), (falling - clock_ramp / 2, 1), (falling + clock_ramp / 2, 0)]
    clock += [(test - clock_ramp / 2, 0), (test + clock_ramp / 2, 1)]
    # the first edge stores the captured level where the load edge is to write the opposite one
    start = captured if trial.written else 1 - captured
    data = [(0.0, start)]
    if trial.written:
        data += [(changed, captured), (changed + data_ramp, 1 - captured)]
    if trial.kind == "setup":
        data += [(test - time - data_ramp / 2, 1 - captured), (test - time + data_ramp / 2, captured)]
    else:
        data += [(settled, 1 - captured), (settled + data_ramp, captured),
                 (test + time - data_ramp / 2, captured), (test + time + data_ramp / 2, 1 - captured)]
    window = test - clock_ramp / 2 - 0.5e-9
    measures = [f".meas tran {output}_delay trig v(clk) val={{supply/2}} rise=1 td={window:.12g} targ v({output}) "
                f"val={{supply/2}} {edge}=1 td={window:.12g}"
                for output, edge in (("q", "rise" if captured else "fall"), ("qn", "fall" if captured else "rise"))]
    measures += [f".meas tran {output}_{name_at} find v({output}) at={at:.12g}"
                 for output in ("q", "qn") for name_at, at in (("before", test - clock_ramp / 2), ("final", end))]
    return "\n".join([
        f"* {name} one {trial.kind} trial of D {trial.data_edge} after the {trial.history} history, "
        f"{'written' if trial.written else 'rewritten'} at the load edge",
        f".include {Path(netlist_path).resolve()}",
        ".option method=gear reltol=1e-4 chgtol=1e-16",
        "Vdd vdd 0 {supply}",
        f"Vclock clk 0 pwl({pwl(clock)})",
        f"Vdata d 0 pwl({pwl(data)})",
        f"X0 d clk q qn vdd 0 {name}",
        f"Cq q 0 {load:.6g}", f"Cqn qn 0 {load:.6g}",
        f".tran 1p {end + 1e-12:.12g} 0 {STEP:.6g}",
        *measures, ".end", ""])


def passes(delays, references, levels, captured, supply):
    """Whether a trial stored its level: both outputs from the opposite rail to the right one, each crossing within
    PUSH of its reference. A missing delay is a failing trial."""
    wanted = {"q": captured, "qn": 1 - captured}
    for output, level in wanted.items():
        if abs(levels[f"{output}_before"] - (1 - level) * supply) > LEVEL * supply:
            return False
        if abs(levels[f"{output}_final"] - level * supply) > LEVEL * supply:
            return False
        delay = delays.get(output)
        if delay is None or delay > (1 + PUSH) * references[output]:
            return False
    return True


def bisect(trial_passes, low, high, resolution=RESOLUTION):
    """The bracket (failing, passing) around the limit, halved until it is at most resolution wide. A larger
    time passes. Both ends are tried first."""
    if not trial_passes(high):
        raise AtsynError(f"the passing end {high * 1e12:.1f} ps fails")
    if trial_passes(low):
        raise AtsynError(f"the failing end {low * 1e12:.1f} ps passes")
    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        middle = (low + high) / 2
        if trial_passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def worst(limits):
    """The largest limit over the histories: the one that asks for the most time."""
    if not limits:
        raise AtsynError("no history was searched")
    return max(limits)


def verdict(table, limit):
    """(within, allowed distance) of a table point against its limit: within 5 % or 2 ps, either side."""
    allowed = max(SHARE * abs(limit), LEAST)
    return abs(table - limit) <= allowed, allowed


class Runner:
    """Trials of one cell at one corner, each in a fresh run folder."""

    def __init__(self, name, netlist_path, corner, folder, load):
        self.name, self.netlist, self.corner, self.load = name, Path(netlist_path), corner, load
        self.supply = spice.corner(corner).supply
        self.folder = Path(folder)
        self.count = 0

    def run(self, trial, time):
        """({output: delay or None}, {output_before, output_final: V}) of one trial."""
        self.count += 1
        folder = self.folder / f"trial_{self.count}"
        shutil.rmtree(folder, ignore_errors=True)
        levels = tuple(f"{output}_{at}" for output in ("q", "qn") for at in ("before", "final"))
        values = spice.run(deck(self.name, self.netlist, trial, time, self.load), folder, self.corner,
                           measures=levels, may_fail=("q_delay", "qn_delay"))
        shutil.rmtree(folder, ignore_errors=True)
        return {output: values.get(f"{output}_delay") for output in ("q", "qn")}, {name: values[name] for name in levels}

    def limit(self, trial):
        references, levels = self.run(trial, CLEAR)
        if None in references.values() or not passes(references, references, levels, trial.captured, self.supply):
            raise AtsynError(f"{self.name} at {self.corner}: the reference trial of {trial.kind} D {trial.data_edge} "
                             f"after the {trial.history} history does not store its level")

        def trial_passes(time):
            delays, found = self.run(trial, time)
            return passes(delays, references, found, trial.captured, self.supply)

        overlap = (ramp(trial.data_slew) + ramp(trial.clock_slew)) / 2
        failing = -overlap - (1e-9 if trial.kind == "hold" else 0.0)
        try:
            return bisect(trial_passes, failing, PASSING)[1]
        except AtsynError as error:
            raise AtsynError(f"{self.name} at {self.corner}, {trial.kind} of D {trial.data_edge} after the {trial.history} "
                             f"history: {error}") from None


def table_value(library, cell_name, kind, data_edge, row, column):
    cell = library.one("cell", cell_name)
    templates = liberty.templates(library)
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            if timing.attributes.get("timing_type") == f"{kind}_rising":
                groups = timing.all(f"{data_edge}_constraint")
                if len(groups) != 1:
                    raise AtsynError(f"{cell_name}: {kind} of {pin.names[0]} has {len(groups)} {data_edge}_constraint tables")
                table = liberty.table(groups[0], templates.get(groups[0].names[0]))
                return float(table.values[row, column]) * 1e-9, float(table.slews[row]) * 1e-9, float(table.loads[column]) * 1e-9
    raise AtsynError(f"{cell_name} has no {kind}_rising table")


def check(cell_name, corner, liberty_path, netlist_path, folder, count=None, schematics="cells"):
    """Rows of (kind, data edge, data slew, clock slew, table, limit, allowed, within) for every point of POINTS."""
    schematic = netlist.read(Path(schematics) / f"{cell_name}.sp")
    storage = function.storage(schematic)
    if storage is None or storage.clock != "CLK" or storage.edge != "rise" or list(schematic.ports[:4]) != ["D", "CLK", "Q", "QN"]:
        raise AtsynError(f"{cell_name}: the bisection takes rising-edge flip-flops with ports D, CLK, Q, QN first")
    if not Path(netlist_path).is_file():
        raise AtsynError(f"no extracted netlist {netlist_path}")
    library = liberty.read(liberty_path)
    load = float(characterise.grid(corner).loads[0])
    jobs = []
    for kind, row, column in POINTS:
        for data_edge in ("rise", "fall"):
            value, data_slew, clock_slew = table_value(library, cell_name, kind, data_edge, row, column)
            for history, written in HISTORIES[kind]:
                trial = Trial(kind, data_edge, history, written, data_slew, clock_slew)
                tag = f"{kind}_{data_edge}_{row}_{column}_{history}_{'written' if written else 'rewritten'}"
                jobs.append((cell_name, str(netlist_path), corner, str(Path(folder) / tag), load, trial, value))
    limits = list(spice.in_pool(_limit, jobs, count or characterise.workers()))
    rows = {}
    for (*_head, trial, value), limit in zip(jobs, limits):
        key = (trial.kind, trial.data_edge, trial.data_slew, trial.clock_slew)
        rows.setdefault(key, (value, []))[1].append(limit)
    found = []
    for (kind, data_edge, data_slew, clock_slew), (value, each) in rows.items():
        limit = worst(each)
        within, allowed = verdict(value, limit)
        found.append((kind, data_edge, data_slew, clock_slew, value, limit, allowed, within))
    return found


def _limit(job):
    name, netlist_path, corner, folder, load, trial, _value = job
    return Runner(name, netlist_path, corner, folder, load).limit(trial)


def add_arguments(parser):
    parser.add_argument("cell", help="a rising-edge flip-flop; needs cells/NAME.sp")
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--liberty", required=True, help="the Liberty file whose tables are checked")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--folder", help="run folders (default build/bisection/CORNER)")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: as nproc)")


def run(args):
    folder = Path(args.folder or f"build/bisection/{args.corner}")
    found = check(args.cell, args.corner, args.liberty, Path(args.extracted) / f"{args.cell}.spice", folder, args.workers)
    print(f"{args.cell} at {args.corner}: table points against a bisection to {RESOLUTION * 1e12:g} ps")
    print("| Check | D edge | D slew (ns) | CLK slew (ns) | Table (ps) | Bisection (ps) | Allowed (ps) | Result |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for kind, data_edge, data_slew, clock_slew, value, limit, allowed, within in found:
        print(f"| {kind} | {data_edge} | {data_slew * 1e9:g} | {clock_slew * 1e9:g} | {value * 1e12:.1f} | {limit * 1e12:.1f} | "
              f"{allowed * 1e12:.1f} | {'within' if within else 'MISSED'} |")
    missed = [row for row in found if not row[-1]]
    if missed:
        raise AtsynError(f"{len(missed)} of {len(found)} points lie beyond 5 % or 2 ps of the bisection")
