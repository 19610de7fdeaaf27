"""Setup and hold of a clocked cell, each point of the constraint grid searched by bisection in one ngspice process."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from atsyn.char import decks
from atsyn.char.clocked import ramp, roles, shown, stored
from atsyn.char.decks import EDGES, START
from atsyn.errors import AtsynError

KINDS = ("setup", "hold")
# Setup and hold are the data times at which clock-to-output has grown by this share over the reference run.
PUSH = 0.1
# At the passing end a data edge ends this long before the clock edge starts (setup), or starts this long after
# it ends (hold).
GAP = 1.0e-9
# the reference run's data edge lies this much further out than the passing end
CLEAR = 2 * GAP
# A search stops once its bracket is this narrow, or this share of its passing end where that is wider. The step
# count is fixed from the first bracket, so that the resolution is always reached.
RESOLUTION = 1.0e-12
SHARE = 0.02
# an output lies within this share of the swing from its rail
LEVEL = 0.1
# A search compares delays of one copy with each other, so its time step is left to ngspice's own error control
# up to 2 ns between edges, which gave the same table points as 0.5 ns at four points of the flip-flop. Looser
# settings stopped runs of the flip-flop with "timestep too small" (gear with reltol=1e-3 at a slow-slew setup
# point, the trapezoidal method with 3e-4 at a hold point), and the trapezoidal method with 1e-4 moved points
# by up to 2.3 %, some to the short side.
SEARCH_STEP = 2e-9
SEARCH_OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16"
# the least idle time between two clock ramps
QUIET = 10e-12
# Setup is met after two data histories: the data edge well after the idle clock edge, and the data edge
# together with it, where the master's released output is left undriven as the clock couples into it.
HISTORIES = {"setup": ("idle", "idle_edge"), "hold": ("idle",)}
PRINTED = re.compile(r"^atsyn (reference|step|bracket)\b(.*)$", re.M)


@dataclasses.dataclass(frozen=True)
class Test:
    edge: int  # index of the active clock edge
    data_edge: str  # rise or fall
    history: str
    captured: int  # the data level that the clock edge stores
    before: dict  # output levels before the clock edge
    after: dict  # and after it

    @property
    def tag(self):
        return f"{self.data_edge[0]}{self.edge}"


@dataclasses.dataclass
class Found:
    """A point's search as read back: each data edge's bracket, and the runs that made it."""
    failing: dict  # data edge: s
    passing: dict  # data edge: s
    steps: int
    references: dict  # test tag: {output: s}


class Point:
    """The setup or hold search of one point of the constraint grid: one deck whose control block runs the
    reference and every step.

    Setup tests each data edge after both histories of HISTORIES, and hold after the first only. Each test's
    clock edge follows an edge that loads the opposite level, so every test starts from the opposite state. A
    test passes when every output starts within LEVEL of its old rail, crosses half swing before the next idle
    clock edge, ends within LEVEL of the new rail, and has grown by at most PUSH over the reference run. A step
    passes for a data edge when all of that edge's tests pass.
    """

    def __init__(self, cell, kind, table_grid, row, column):
        if kind not in KINDS:
            raise AtsynError(f"unknown constraint {kind!r}")
        self.cell, self.kind, self.corner = cell, kind, table_grid.corner
        self.clock, self.data, self.active = roles(cell)
        self.supply = table_grid.supply
        self.load = float(table_grid.loads[0])
        self.row, self.column = row, column
        self.data_slew = float(table_grid.constrained[row])
        self.clock_slew = float(table_grid.related[column])
        self.data_ramp, self.clock_ramp = ramp(self.data_slew), ramp(self.clock_slew)
        # A setup fails once the data edge starts after the clock edge has ended; every other end needs GAP for
        # the cell to settle.
        overlap = (self.data_ramp + self.clock_ramp) / 2
        self.passing = overlap + GAP
        self.failing = -overlap - (GAP if kind == "hold" else 0.0)
        self.reference = self.passing + CLEAR
        self.count = math.ceil(math.log2((self.passing - self.failing) / RESOLUTION))
        # half a clock period leaves room for the reference run's data edge in either phase
        self.half = self.clock_ramp + 2 * self.data_ramp + 5 * GAP
        self.tests = self._tests()
        count = 1 + max(test.edge for test in self.tests)
        self.edges = [START + self.clock_ramp / 2 + self.half + 2 * self.half * at for at in range(count)]

    @property
    def name(self):
        return f"{self.kind}_d{self.row}_c{self.column}"

    @property
    def where(self):
        return (f"{self.cell.name} at {self.corner}, deck {self.name}: the {self.kind} of {self.data} at {self.data} slew "
                f"{self.data_slew * 1e9:g} ns and {self.clock} slew {self.clock_slew * 1e9:g} ns")

    def _tests(self):
        """Setup stores the level that the data edge goes to, hold the level that it leaves. Each history takes
        a load edge and a test edge for either data edge."""
        found, edge = [], 0
        for history in HISTORIES[self.kind]:
            for data_edge in EDGES:
                level = 1 if data_edge == "rise" else 0
                captured = level if self.kind == "setup" else 1 - level
                edge += 2
                found.append(Test(edge - 1, data_edge, history, captured, shown(self.cell, stored(self.cell, 1 - captured)),
                                  shown(self.cell, stored(self.cell, captured))))
        return found

    # the deck

    def idle_edge(self, test):
        """The idle clock edge before a test's clock edge: half a period after the load, or with the data edge."""
        if test.history == "idle_edge":
            return f"{self.edges[test.edge]:.9g}-max(t_{test.data_edge},rc+{QUIET:.9g})"
        return f"{self.edges[test.edge] - self.half:.9g}"

    def clock_source(self):
        idle, active = ("0", "{supply}") if self.active else ("{supply}", "0")
        tests = {test.edge: test for test in self.tests}
        points = [f"0 {idle}"]
        for at, middle in enumerate(self.edges):
            if at:
                fall = self.idle_edge(tests[at]) if at in tests else f"{middle - self.half:.9g}"
                points += [f"{{{fall}-rc/2}} {active}", f"{{{fall}+rc/2}} {idle}"]
            points += [f"{middle - self.clock_ramp / 2:.9g} {idle}", f"{middle + self.clock_ramp / 2:.9g} {active}"]
        last = self.edges[-1] + self.half
        points += [f"{last - self.clock_ramp / 2:.9g} {active}", f"{last + self.clock_ramp / 2:.9g} {idle}"]
        return f"Vclock {self.clock.lower()}_0 0 pwl({' '.join(points)})"

    def data_source(self):
        """Before each test's load edge the data holds the opposite of the level to be captured. Setup: the data
        edge to that level comes t before the clock edge. Hold: the data moves to it early in the idle phase before
        the clock edge and leaves it t after."""
        levels = {0: "0", 1: "{supply}"}
        settle = self.clock_ramp / 2 + GAP + self.data_ramp / 2
        start = 1 - self.tests[0].captured
        changes, now = [], start  # (time expression, level after)
        for test in self.tests:
            middle, load = self.edges[test.edge], self.edges[test.edge - 1]
            if now != 1 - test.captured:
                changes.append((f"{load - self.half + settle:.9g}", 1 - test.captured))
            if self.kind == "setup":
                changes.append((f"{middle:.9g}-t_{test.data_edge}", test.captured))
            else:
                changes += [(f"{middle - self.half + settle:.9g}", test.captured),
                            (f"{middle:.9g}+t_{test.data_edge}", 1 - test.captured)]
            now = changes[-1][1]
        points, now = [f"0 {levels[start]}"], start
        for time, level in changes:
            points += [f"{{{time}-rd/2}} {levels[now]}", f"{{{time}+rd/2}} {levels[level]}"]
            now = level
        return f"Vdata {self.data.lower()}_0 0 pwl({' '.join(points)})"

    def window(self, test):
        """(opens, before, closes): the middle of the idle phase, the start of the clock edge, and the start of
        the next idle edge."""
        middle = self.edges[test.edge]
        return middle - self.half / 2, middle - self.clock_ramp / 2, middle + self.half - self.clock_ramp / 2

    def measures(self):
        """Measure lines for one run, and the names that may fail."""
        lines, may_fail = [], []
        for test in self.tests:
            opens, before, closes = self.window(test)
            for output in self.cell.outputs:
                net, tag = decks.node(output, 0), f"{test.tag}_{output.lower()}"
                if test.before[output] != test.after[output]:
                    out_edge = EDGES[1 - test.after[output]]
                    lines += [f"let delay_{tag} = -1",
                              f"meas tran delay_{tag} trig v({self.clock.lower()}_0) val={self.supply / 2:.9g} "
                              f"{EDGES[1 - self.active]}=1 td={opens:.9g} targ v({net}) val={self.supply / 2:.9g} "
                              f"{out_edge}=1 td={opens:.9g}"]
                    may_fail.append(f"delay_{tag}")
                lines += [f"meas tran before_{tag} find v({net}) at={before:.9g}",
                          f"meas tran final_{tag} find v({net}) at={closes:.9g}"]
        return lines, may_fail

    def verdicts(self, reference):
        """Lines that set good_<tag> for every test, 1 where it passes; against the limits of the reference run
        or, for that run itself, without a push-out limit."""
        lines = []
        band = LEVEL * self.supply
        for test in self.tests:
            _opens, _before, closes = self.window(test)
            terms = []
            for output in self.cell.outputs:
                tag = f"{test.tag}_{output.lower()}"
                terms += [f"(abs(before_{tag} - {test.before[output] * self.supply:g}) le {band:.9g})",
                          f"(abs(final_{tag} - {test.after[output] * self.supply:g}) le {band:.9g})"]
                if test.before[output] != test.after[output]:
                    terms += [f"(delay_{tag} gt 0)", f"(delay_{tag} le {closes - self.edges[test.edge]:.9g})"]
                    if not reference:
                        terms.append(f"(delay_{tag} le {1 + PUSH:g}*reference_{tag})")
            lines.append(f"let good_{test.tag} = {' * '.join(terms)}")
        for data_edge in EDGES:
            tags = [test.tag for test in self.tests if test.data_edge == data_edge]
            lines.append(f"let good_{data_edge} = {' * '.join(f'good_{tag}' for tag in tags)}")
        return lines

    def run_lines(self, times):
        end = self.edges[-1] + self.half + self.clock_ramp
        lines = [f"alterparam t_{data_edge} = {time}" for data_edge, time in zip(EDGES, times)]
        lines += ["reset", f"tran {SEARCH_STEP:.9g} {end:.9g}"]
        return lines + self.measures()[0]

    def deck(self):
        cell = self.cell
        nodes = {self.clock: f"{self.clock.lower()}_0", self.data: f"{self.data.lower()}_0"}
        nodes.update({output: decks.node(output, 0) for output in cell.outputs})
        moved = [f"{test.tag}_{output.lower()}" for test in self.tests for output in cell.outputs
                 if test.before[output] != test.after[output]]
        lines = [f"* {cell.name} {self.kind} of {self.data} to {self.clock}, {self.data} slew {self.data_slew * 1e9:g} ns, "
                 f"{self.clock} slew {self.clock_slew * 1e9:g} ns, searched in one process",
                 f".include {Path(cell.netlist).resolve()}", SEARCH_OPTIONS,
                 f".param rc={self.clock_ramp:.9g} rd={self.data_ramp:.9g}",
                 f".param t_rise={self.reference:.9g} t_fall={self.reference:.9g}", "",
                 self.clock_source(), self.data_source(), *decks.instance(cell, 0, nodes)]
        lines += [f"Cload_{output.lower()}_0 {decks.node(output, 0)} 0 {self.load:.9g}" for output in cell.outputs]

        # persistent vectors live in the const plot, declared before the first run
        lines += ["", ".control", f"save v({self.clock.lower()}_0) " + " ".join(f"v({decks.node(output, 0)})" for output in cell.outputs)]
        lines += [f"let reference_{tag} = 0" for tag in moved]
        for data_edge in EDGES:
            lines += [f"let low_{data_edge} = {self.failing:.9g}", f"let high_{data_edge} = {self.passing:.9g}",
                      f"let try_{data_edge} = 0", f"let tolerance_{data_edge} = 0", f"let pass_{data_edge} = 0"]
        lines += ["let step = 0", "let ready = 0"]

        # The ends of the bracket are not run: the steps show a passing and a failing time on either side.
        lines += ["", "* reference: data well clear of the clock", *self.run_lines([f"{self.reference:.9g}"] * 2)]
        lines += self.verdicts(True)
        lines += [f"let reference_{tag} = delay_{tag}" for tag in moved]
        lines.append("echo atsyn reference $&good_rise $&good_fall " + " ".join(f"{tag} $&delay_{tag}" for tag in moved))
        lines.append("destroy all")

        # the steps, each data edge halving its own bracket until it is narrow enough
        lines += ["", "* bisection", f"while step lt {self.count}"]
        for data_edge in EDGES:
            lines += [f"  let tolerance_{data_edge} = {RESOLUTION:.9g}",
                      f"  if {SHARE:g}*abs(high_{data_edge}) gt {RESOLUTION:.9g}",
                      f"    let tolerance_{data_edge} = {SHARE:g}*abs(high_{data_edge})", "  end"]
        lines += ["  if (high_rise - low_rise le tolerance_rise) * (high_fall - low_fall le tolerance_fall)", "    break", "  end",
                  "  let step = step + 1"]
        for data_edge in EDGES:
            lines += [f"  let try_{data_edge} = high_{data_edge}",
                      f"  if high_{data_edge} - low_{data_edge} gt tolerance_{data_edge}",
                      f"    let try_{data_edge} = (low_{data_edge} + high_{data_edge}) / 2", "  end"]
        lines += ["  " + line for line in self.run_lines(["$&try_rise", "$&try_fall"])]
        lines += ["  " + line for line in self.verdicts(False)]
        for data_edge in EDGES:
            lines += [f"  if try_{data_edge} lt high_{data_edge}",
                      f"    if good_{data_edge}", f"      let high_{data_edge} = try_{data_edge}",
                      "    else", f"      let low_{data_edge} = try_{data_edge}", "    end", "  end"]
        each = " ".join(f"{test.tag} $&good_{test.tag}" for test in self.tests)
        lines += [f"  echo atsyn step $&step $&try_rise $&good_rise $&try_fall $&good_fall {each}", "  destroy all", "end"]
        lines += ["echo atsyn bracket $&low_rise $&high_rise $&low_fall $&high_fall", ".endc", ".end", ""]
        may_fail = self.measures()[1]
        return decks.Deck(cell.name, self.name, "\n".join(lines), (), printed=True), tuple(may_fail)

    # reading it back

    def read(self, printed):
        """The search's bracket for each data edge, checked against every run that it printed."""
        found = {}
        for kind, rest in PRINTED.findall(printed):
            found.setdefault(kind, []).append(rest.split())
        for kind in ("reference", "bracket"):
            if len(found.get(kind, [])) != 1:
                raise AtsynError(f"{self.where}: the search printed {len(found.get(kind, []))} '{kind}' lines, not one")
        try:
            reference = found["reference"][0]
            flags = [int(float(value)) for value in reference[:2]]
            pairs = dict(zip(reference[2::2], (float(value) for value in reference[3::2])))
            steps = [(int(float(step)), float(rise), int(float(rise_good)), float(fall), int(float(fall_good)))
                     for step, rise, rise_good, fall, fall_good, *_tests in found.get("step", [])]
            bracket = [float(value) for value in found["bracket"][0]]
        except ValueError:
            raise AtsynError(f"{self.where}: the search printed a line that is not numbers") from None
        if flags != [1, 1]:
            edge = EDGES[flags.index(0)]
            raise AtsynError(f"{self.where}: the reference run with the data well clear fails for {self.data} {edge}")
        if len(steps) > self.count:
            raise AtsynError(f"{self.where}: {len(steps)} steps, past the count of {self.count}")

        # the bracket again from the printed steps
        failing = {edge: self.failing for edge in EDGES}
        passing = {edge: self.passing for edge in EDGES}
        for _step, *pairs_of_step in steps:
            for edge, (time, good) in zip(EDGES, zip(pairs_of_step[::2], pairs_of_step[1::2])):
                if time < passing[edge] and not math.isclose(time, passing[edge], rel_tol=1e-5, abs_tol=1e-16):
                    if good:
                        passing[edge] = time
                    else:
                        failing[edge] = time
        stated = {"rise": bracket[:2], "fall": bracket[2:]}
        for edge in EDGES:
            if passing[edge] == self.passing:
                raise AtsynError(f"{self.where}: no step passed, so both ends of the bracket fail for {self.data} {edge}")
            if failing[edge] == self.failing:
                raise AtsynError(f"{self.where}: no step failed, so both ends of the bracket pass for {self.data} {edge}")
            if not np.allclose([failing[edge], passing[edge]], stated[edge], rtol=1e-4, atol=1e-16):
                raise AtsynError(f"{self.where}: the bracket printed for {self.data} {edge} ({stated[edge]}) is not the "
                                 f"one its steps give ({failing[edge]:g}, {passing[edge]:g})")
            if passing[edge] - failing[edge] > max(RESOLUTION, SHARE * abs(passing[edge])) * (1 + 1e-4):
                raise AtsynError(f"{self.where}: the bracket of {self.data} {edge} is still "
                                 f"{(passing[edge] - failing[edge]) * 1e12:.1f} ps wide after {len(steps)} steps")
        references = {}
        for tag, delay in pairs.items():
            test, output = tag.split("_", 1)
            references.setdefault(test, {})[output] = delay
        return Found(failing, passing, len(steps), references)


def points(cell, kind, table_grid):
    return [Point(cell, kind, table_grid, row, column)
            for row in range(len(table_grid.constrained)) for column in range(len(table_grid.related))]


def tables(cell, kind, table_grid, found):
    """{data edge: constrained slew by related slew} from each point's passing end, and the widest bracket."""
    shape = (len(table_grid.constrained), len(table_grid.related))
    values = {edge: np.full(shape, np.nan) for edge in EDGES}
    width = 0.0
    for point, result in zip(points(cell, kind, table_grid), found):
        for edge in EDGES:
            values[edge][point.row, point.column] = result.passing[edge]
            width = max(width, result.passing[edge] - result.failing[edge])
    for edge, table in values.items():
        if np.isnan(table).any():
            raise AtsynError(f"{cell.name} at {table_grid.corner}: the {kind} table of {edge} has points that no search filled")
    return values, width
