"""Clocked cells in the characteriser: the search's rules on made-up outcomes, then the SSTC flip-flop on a small
grid checked against direct transients and hand figures."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from atsyn import function, liberty, netlist, spice
from atsyn.char import bisection, characterise, clocked, constraint, decks, library
from atsyn.char.decks import EDGES
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
NAME = "atsyn_dfsstc_1"
CORNER = "typ_1p20V_25C"
SUPPLY = spice.corner(CORNER).supply

# one slew and two loads of the kit's delay indices, and two of its constraint slews on each pin, so that each
# order of unequal slews is a point of the constraint tables
SLEW = 0.0966e-9
LOADS = np.array([0.001e-12, 0.0234e-12])
FAST, SLOW = 0.0186e-9, 0.51636e-9
SMALL = characterise.Grid(CORNER, SUPPLY, np.array([SLEW]), LOADS, np.array([FAST, SLOW]), np.array([FAST, SLOW]))


def dff_cell(path=None):
    schematic = netlist.read(CELLS / f"{NAME}.sp")
    return decks.Cell(NAME, Path(path or CELLS / f"{NAME}.sp"), tuple(schematic.ports), tuple(schematic.inputs),
                      tuple(schematic.outputs), function.read(schematic), function.storage(schematic))


def kit_point(kind="setup", row=0, column=0):
    return constraint.Point(dff_cell(), kind, characterise.grid(CORNER), row, column)


# a search's printed lines, made up

def printed(point, reference=(1, 1), steps=None, bracket=None):
    """The lines that a search prints: each step halves both brackets, failing at the first step and passing at
    every other by default."""
    lines = [f"atsyn reference {reference[0]} {reference[1]} r1_q 1E-10 r1_qn 2E-10"]
    low, high = {edge: point.failing for edge in EDGES}, {edge: point.passing for edge in EDGES}
    for step, goods in enumerate(steps if steps is not None else [(0, 0)] + [(1, 1)] * (point.count - 1), 1):
        tried = {edge: (low[edge] + high[edge]) / 2 for edge in EDGES}
        for edge, good in zip(EDGES, goods):
            if good:
                high[edge] = tried[edge]
            else:
                low[edge] = tried[edge]
        lines.append(f"atsyn step {step} {tried['rise']:.6g} {goods[0]} {tried['fall']:.6g} {goods[1]} r1 1")
    found = bracket or (low["rise"], high["rise"], low["fall"], high["fall"])
    lines.append("atsyn bracket " + " ".join(f"{value:.6g}" for value in found))
    return "\n".join(lines)


def test_search_reads_its_bracket():
    point = kit_point()
    found = point.read(printed(point))
    assert found.steps == point.count
    assert found.passing["rise"] - found.failing["rise"] <= constraint.RESOLUTION
    # the first step failed at the middle, every later one passed
    middle = (point.failing + point.passing) / 2
    assert found.failing["rise"] == pytest.approx(middle, rel=1e-5)
    assert found.passing["rise"] == pytest.approx(middle + (point.passing - point.failing) / 2 ** point.count, rel=1e-4)
    assert found.references["r1"] == {"q": 1e-10, "qn": 2e-10}


@pytest.mark.parametrize("reference, first, rest, message", [
    ((1, 0), (0, 0), (1, 1), "the reference run with the data well clear fails for D fall"),
    ((1, 1), (0, 0), (0, 0), "no step passed, so both ends of the bracket fail for D rise"),
    ((1, 1), (0, 1), (0, 1), "no step passed, so both ends of the bracket fail for D rise"),
    ((1, 1), (1, 1), (1, 1), "no step failed, so both ends of the bracket pass for D rise"),
    ((1, 1), (0, 1), (1, 1), "no step failed, so both ends of the bracket pass for D fall"),
])
def test_search_ends_that_fail_name_the_deck(reference, first, rest, message):
    point = kit_point("hold", 2, 1)
    steps = [first] + [rest] * (point.count - 1)
    with pytest.raises(AtsynError, match=rf"deck hold_d2_c1: the hold of D at D slew 1.263 ns and CLK slew 0.51636 ns: {message}"):
        point.read(printed(point, reference=reference, steps=steps))


def test_step_that_never_switches_is_a_failing_step():
    point = kit_point()
    found = point.read(printed(point, steps=[(1, 1), (0, 0)] + [(1, 1)] * (point.count - 2)))
    assert found.failing["rise"] == pytest.approx(point.failing + (point.passing - point.failing) / 4, rel=1e-5)


def test_bracket_wider_than_the_resolution_fails():
    point = kit_point()
    with pytest.raises(AtsynError, match="still .* ps wide after 3 steps"):
        point.read(printed(point, steps=[(0, 0), (1, 1), (1, 1)]))


def test_bracket_that_its_steps_do_not_give_fails():
    point = kit_point()
    text = printed(point)
    found = point.read(text)
    low, high = found.failing["rise"], found.passing["rise"]
    with pytest.raises(AtsynError, match="is not the one its steps give"):
        point.read(printed(point, bracket=(low, high + 0.5e-12, low, high)))
    assert point.read(text)


@pytest.mark.parametrize("cut", ["atsyn bracket", "atsyn reference"])
def test_missing_or_garbled_search_lines_fail(cut):
    point = kit_point()
    text = printed(point)
    with pytest.raises(AtsynError, match="printed 0"):
        point.read("\n".join(line for line in text.splitlines() if not line.startswith(cut)))
    with pytest.raises(AtsynError, match="not numbers"):
        point.read(text.replace("atsyn reference 1 1", "atsyn reference 1 x"))


def test_more_steps_than_the_count_fail():
    point = kit_point()
    steps = [(0, 0)] + [(1, 1)] * point.count
    with pytest.raises(AtsynError, match="past the count"):
        point.read(printed(point, steps=steps))


@pytest.mark.parametrize("kind, row, column, count", [("setup", 0, 0, 11), ("hold", 3, 3, 14)])
def test_step_count_against_hand_figure(kind, row, column, count):
    # the first bracket is both ramps plus 1 ns (setup) or 2 ns (hold): 1.062 ns at the fastest slews and
    # 10.358 ns at the slowest, so 11 and 14 halvings to 1 ps
    point = kit_point(kind, row, column)
    assert point.passing - point.failing == pytest.approx({"setup": 1.062e-9, "hold": 10.358e-9}[kind], rel=1e-3)
    assert point.count == count


def evaluated(expression, times, point):
    names = {"t_rise": times[0], "t_fall": times[1], "rc": point.clock_ramp, "rd": point.data_ramp, "supply": SUPPLY}
    return eval(expression.strip("{}"), {"max": max}, names)


@pytest.mark.parametrize("kind", constraint.KINDS)
@pytest.mark.parametrize("row, column", [(0, 0), (0, 3), (3, 0), (3, 3)])
def test_deck_edges_in_order(kind, row, column):
    """Both sources rise in time at the failing end, the passing end and the reference, and the idle clock edge of
    the second history falls with the data edge once the ramps allow it."""
    point = kit_point(kind, row, column)
    deck, may_fail = point.deck()
    assert len(may_fail) == 2 * len(point.tests)
    for time in (point.failing, point.passing, point.reference):
        for source in ("Vclock", "Vdata"):
            points = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck.text, re.M).group(1).split()
            instants = [evaluated(value, (time, time), point) for value in points[::2]]
            assert all(later > earlier for earlier, later in zip(instants, instants[1:])), (source, time)
    if kind == "setup":
        test = next(test for test in point.tests if test.history == "idle_edge")
        idle = evaluated(point.idle_edge(test), (point.reference, point.reference), point)
        assert idle == pytest.approx(point.edges[test.edge] - point.reference)


# a search's judgement of one run, in ngspice on made-up measures

def judged(tmp_path, point, values):
    """good_<tag> and good_<edge> of the verdict lines, given {name: value}; an unset delay reads -1, as after a
    measure that failed."""
    tags = [f"{test.tag}_{output}" for test in point.tests for output in ("q", "qn")]
    lines = ["* verdicts on made-up measures", "Vdummy dummy 0 1", "Rdummy dummy 0 1k", ".control"]
    lines += [f"let reference_{tag} = {values.get(f'reference_{tag}', 100e-12):g}" for tag in tags]
    lines += ["op"]
    for tag in tags:
        test = next(test for test in point.tests if test.tag == tag.split("_")[0])
        output = tag.split("_")[1].upper()
        lines += [f"let delay_{tag} = {values.get(f'delay_{tag}', 100e-12):g}",
                  f"let before_{tag} = {values.get(f'before_{tag}', test.before[output] * SUPPLY):g}",
                  f"let final_{tag} = {values.get(f'final_{tag}', test.after[output] * SUPPLY):g}"]
    lines += point.verdicts(False)
    names = [f"good_{test.tag}" for test in point.tests] + ["good_rise", "good_fall"]
    lines += ["echo atsyn judged " + " ".join(f"{name} $&{name}" for name in names), ".endc", ".end", ""]
    folder = tmp_path / f"judged_{len(list(tmp_path.iterdir()))}"
    spice.run("\n".join(lines), folder, CORNER)
    said = re.search(r"^atsyn judged (.*)$", (folder / "ngspice.out").read_text(), re.M).group(1).split()
    return {name: int(float(value)) for name, value in zip(said[::2], said[1::2])}


@pytest.mark.parametrize("push, good", [(0.0999, 1), (0.1002, 0)])
def test_push_out_limit(tmp_path, push, good):
    point = kit_point()
    found = judged(tmp_path, point, {"delay_r1_q": 100e-12 * (1 + push)})
    assert found["good_r1"] == good and found["good_rise"] == good and found["good_fall"] == 1


@pytest.mark.parametrize("slower", ["q", "qn"])
def test_slower_output_decides_in_both_orders(tmp_path, slower):
    point = kit_point()
    faster = "qn" if slower == "q" else "q"
    found = judged(tmp_path, point, {f"delay_f3_{slower}": 112e-12, f"delay_f3_{faster}": 105e-12})
    assert found["good_f3"] == 0 and found["good_fall"] == 0


@pytest.mark.parametrize("worse", ["f3", "f7"])
def test_worse_history_decides_in_both_orders(tmp_path, worse):
    point = kit_point()
    assert {test.tag: test.history for test in point.tests if test.data_edge == "fall"} == {"f3": "idle", "f7": "idle_edge"}
    found = judged(tmp_path, point, {f"delay_{worse}_q": 115e-12})
    assert found[f"good_{worse}"] == 0 and found["good_fall"] == 0 and found["good_rise"] == 1


def test_measure_that_failed_fails_the_test(tmp_path):
    point = kit_point("hold")
    found = judged(tmp_path, point, {"delay_r1_qn": -1})
    assert found["good_r1"] == 0 and found["good_rise"] == 0 and found["good_fall"] == 1


@pytest.mark.parametrize("name, level, good", [("before_r1_q", 0.099, 1), ("before_r1_q", 0.101, 0),
                                               ("final_r1_q", 0.901, 1), ("final_r1_q", 0.899, 0)])
def test_levels_within_ten_percent_of_their_rails(tmp_path, name, level, good):
    point = kit_point()
    assert judged(tmp_path, point, {name: level * SUPPLY})["good_r1"] == good


def test_crossing_after_the_window_fails(tmp_path):
    point = kit_point()
    test = point.tests[0]
    late = point.window(test)[2] - point.edges[test.edge]
    found = judged(tmp_path, point, {"reference_r1_q": late, "delay_r1_q": late * 1.01})
    assert found["good_r1"] == 0


# the flip-flop on a small grid, its schematic standing in for the extracted netlist

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dff")
    cells, extracted = folder / "cells", folder / "extracted"
    cells.mkdir()
    extracted.mkdir()
    source = (CELLS / f"{NAME}.sp").read_text()
    (cells / f"{NAME}.sp").write_text(source)
    (extracted / f"{NAME}.spice").write_text(source)
    (cells / "functions.toml").write_text((CELLS / "functions.toml").read_text())
    table_grid, results, count = characterise.characterise([NAME], CORNER, folder / "runs", schematics=cells,
                                                           extracted=extracted, lefs=ROOT / "lef", count=2, table_grid=SMALL)
    lib = folder / "atsyn.lib"
    lib.write_text(library.text(table_grid, results, f"atsyn char {NAME} --corner {CORNER}", "0123456789ab"))
    return results[0], extracted / f"{NAME}.spice", lib, count


def run_ngspice(text, folder, measures, may_fail=()):
    return spice.run(text, folder, CORNER, measures=measures, may_fail=may_fail)


def direct(netlist_path, folder, kind, data_edge, data_slew, clock_slew, time):
    """Clock-to-Q of one capture with the data edge at the given setup or hold time, or None where Q does not
    reach the right rail. The flip-flop first loads the opposite level with the data settled."""
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    first, second = 2e-9, 12e-9
    # Setup stores the level that the data edge goes to, hold the level it leaves.
    captured = int(data_edge == "rise") if kind == "setup" else int(data_edge == "fall")
    if kind == "setup":
        points = [(second - time, captured)]
    else:
        points = [(first + 6.5e-9, captured), (second + time, 1 - captured)]
    data = [f"0 {(1 - captured) * SUPPLY:g}"]
    for at, level in points:
        data += [f"{at - data_ramp / 2:.6g} {(1 - level) * SUPPLY:g}", f"{at + data_ramp / 2:.6g} {level * SUPPLY:g}"]
    clock = []
    for edge in (first, second):
        clock += [f"{edge - clock_ramp / 2:.6g} 0", f"{edge + clock_ramp / 2:.6g} {SUPPLY:g}",
                  f"{edge + 5e-9 - clock_ramp / 2:.6g} {SUPPLY:g}", f"{edge + 5e-9 + clock_ramp / 2:.6g} 0"]
    q_edge = "rise" if captured else "fall"
    text = "\n".join([
        f"* {NAME} one {kind} test, written apart from the characteriser's decks",
        f".include {netlist_path}",
        ".option method=gear reltol=1e-4",
        "Vdd vdd 0 {supply}",
        f"Vclock clk 0 pwl(0 0 {' '.join(clock)})",
        f"Vdata d 0 pwl({' '.join(data)})",
        f"X0 d clk q qn vdd 0 {NAME}",
        "Cq q 0 1f", "Cqn qn 0 1f",
        f".tran 2p {second + 4.5e-9:.6g} 0 20p",
        f".meas tran delay trig v(clk) val={{supply/2}} rise=1 td={second - 2e-9:.6g} targ v(q) val={{supply/2}} {q_edge}=1 td={second - 2e-9:.6g}",
        f".meas tran final find v(q) at={second + 4.5e-9:.6g}",
        ".end",
    ])
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    values = run_ngspice(text, folder, ["final"], may_fail=["delay"])
    if abs(values["final"] - captured * SUPPLY) > 0.1 * SUPPLY or "delay" not in values:
        return None
    return values["delay"]


def stated(result, kind, data_edge, row, column):
    constraint = next(item for item in result.constraints if item.kind == f"{kind}_rising")
    return constraint.values[data_edge][row, column]


@pytest.mark.parametrize("kind, data_edge", [("setup", "fall"), ("hold", "rise")])
def test_constraint_against_bisection(small, tmp_path, kind, data_edge):
    """At the fastest slews the table point lies within 5 % or 2 ps of a bisection to 1 ps in decks written apart
    from the search, the worst of the bisection's histories kept."""
    result, netlist_path, _lib, _count = small
    value = stated(result, kind, data_edge, 0, 0)
    runner = bisection.Runner(NAME, netlist_path, CORNER, tmp_path / data_edge, float(LOADS[0]))
    limits = [runner.limit(bisection.Trial(kind, data_edge, history, written, FAST, FAST))
              for history, written in bisection.HISTORIES[kind]]
    within, allowed = bisection.verdict(value, bisection.worst(limits))
    assert within, (kind, data_edge, value, limits, allowed)
    # each side's own bracket is 1 ps, so the two decks can place the same limit up to that far apart
    assert value >= bisection.worst(limits) - bisection.RESOLUTION, "the table must not lie short of the limit"


def test_setup_table_is_data_by_clock(small, tmp_path):
    """Unequal slews in both orders: each entry holds in a direct transient with its own slews, and the entry
    of the other order does not."""
    result, netlist_path, lib, _count = small
    slow_data, slow_clock = stated(result, "setup", "rise", 1, 0), stated(result, "setup", "rise", 0, 1)
    assert abs(slow_data - slow_clock) > 50e-12
    for (data_slew, clock_slew), right, other in (((SLOW, FAST), slow_data, slow_clock), ((FAST, SLOW), slow_clock, slow_data)):
        reference = direct(netlist_path, tmp_path / "far", "setup", "rise", data_slew, clock_slew, 3e-9)
        found = direct(netlist_path, tmp_path / "right", "setup", "rise", data_slew, clock_slew, right)
        assert found is not None and found <= 1.1 * reference
        if other < right:
            swapped = direct(netlist_path, tmp_path / "swapped", "setup", "rise", data_slew, clock_slew, other)
            assert swapped is None or swapped > 1.1 * reference
    # Liberty's first index is the data pin's slew
    group = liberty.read(lib)
    timing = next(item for item in group.one("cell", NAME).one("pin", "D").all("timing")
                  if item.attributes["timing_type"] == "setup_rising")
    template = liberty.templates(group)["constraint_4x4"]
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    table = liberty.table(timing.all("rise_constraint")[0], template)
    assert table.values[1, 0] == pytest.approx(slow_data * 1e9, rel=1e-5)


def cycles(netlist_path, folder, data, load):
    """Supply energy of two clock cycles at 0.0966 ns slews after a settled start, less the loads' CV2. The data
    is held at 0 or 1, or changes each cycle 1 ns before the rising edge ("idle") or 0.5 ns after it ("active")."""
    ramp, period = SLEW / 0.6, 4e-9
    # from 1.5 ns after the second rising edge, over two falling, two data and two rising clock edges
    start = 1.5 * period + 1.5e-9
    stop = start + 2 * period
    level = data if data in (0, 1) else 0
    clock, changes = ["0 0"], [f"0 {level * SUPPLY:g}"]
    for cycle in range(5):
        edge = (cycle + 0.5) * period
        clock += [f"{edge - ramp / 2:.6g} 0", f"{edge + ramp / 2:.6g} {SUPPLY:g}",
                  f"{edge + period / 2 - ramp / 2:.6g} {SUPPLY:g}", f"{edge + period / 2 + ramp / 2:.6g} 0"]
        if data in ("idle", "active") and cycle >= 1:
            change = edge - 1e-9 if data == "idle" else edge + 0.5e-9
            changes += [f"{change - ramp / 2:.6g} {level * SUPPLY:g}", f"{change + ramp / 2:.6g} {(1 - level) * SUPPLY:g}"]
            level = 1 - level
    text = "\n".join([
        f"* {NAME} two clock cycles, D {data}",
        f".include {netlist_path}",
        ".option method=gear reltol=1e-4 chgtol=1e-16",
        "Vdd vdd 0 {supply}",
        f"Vclock clk 0 pwl({' '.join(clock)})",
        f"Vdata d 0 pwl({' '.join(changes)})",
        f"X0 d clk q qn vdd 0 {NAME}",
        f"Cq q 0 {load:g}", f"Cqn qn 0 {load:g}",
        f".tran 2p {stop + 0.1e-9:.6g} 0 20p",
        f".meas tran supply integ i(vdd) from={start:.6g} to={stop:.6g}",
        ".end",
    ])
    values = run_ngspice(text, folder, ["supply"])
    # Q and QN each rise once in two toggling cycles
    return -SUPPLY * values["supply"] - (0.0 if data in (0, 1) else 2 * load * SUPPLY ** 2)


def test_energy_against_supply_charge(small, tmp_path):
    result, netlist_path, _lib, _count = small
    load = LOADS[1]
    groups = {(pin, when): {edge: values[0] for edge, values in edges.items()}
              for pin, found in result.pin_energy.items() for when, edges in found}
    held = {0: groups[("CLK", "!D&!Q")], 1: groups[("CLK", "D&Q")]}
    released = groups[("CLK", "D&!Q")]["fall"] + groups[("CLK", "!D&Q")]["fall"]
    outputs = sum(arc.energy[edge][0, 1] for arc in result.arcs for edge in ("rise", "fall"))
    for level in (0, 1):
        found = cycles(netlist_path, tmp_path / f"held{level}", level, load)
        assert 2 * sum(held[level].values()) == pytest.approx(found, rel=0.15, abs=0.1e-15), level
    idle = cycles(netlist_path, tmp_path / "idle", "idle", load)
    wanted = outputs + sum(groups[("D", "!CLK")].values()) + held[0]["fall"] + held[1]["fall"]
    assert wanted == pytest.approx(idle, rel=0.1)
    active = cycles(netlist_path, tmp_path / "active", "active", load)
    assert outputs + sum(groups[("D", "CLK")].values()) + released == pytest.approx(active, rel=0.1)


@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_pin_capacitance_against_time_constant(small, tmp_path, pin):
    """Behind 100 kOhm a pin reaches half swing after R C ln 2, with the other input low."""
    result, netlist_path, _lib, _count = small
    resistance = 1e5
    nodes = {"D": "a 0", "CLK": "0 a"}[pin]
    text = "\n".join([
        f"* {NAME} pin {pin} charged through a resistor",
        f".include {netlist_path}",
        ".option method=gear reltol=1e-4",
        "Vdd vdd 0 {supply}",
        "Vstep s 0 pwl(0 0 1n 0 1.001n {supply} 30n {supply} 30.001n 0)",
        f"Rseries s a {resistance:g}",
        f"X0 {nodes} q qn vdd 0 {NAME}",
        "Cq q 0 1f", "Cqn qn 0 1f",
        ".tran 2p 60n 0 50p",
        ".meas tran up trig v(s) val={supply/2} rise=1 targ v(a) val={supply/2} rise=1",
        ".meas tran down trig v(s) val={supply/2} fall=1 targ v(a) val={supply/2} fall=1",
        ".end",
    ])
    values = run_ngspice(text, tmp_path / "rc", ["up", "down"])
    second = (values["up"] + values["down"]) / 2 / (resistance * math.log(2))
    assert sum(result.capacitance[pin].values()) / 2 == pytest.approx(second, rel=0.2)


@pytest.mark.parametrize("when, nodes", [
    ("!D&!CLK&!Q", {"sq": 0, "sqb": 1, "m": 0, "mb": 1, "cp": 1, "cpn": 0, "db": 1}),
    ("!D&CLK&!Q", {"sq": 0, "sqb": 1, "m": 0, "cpn": 0, "db": 1, "sn": 0}),
    ("D&CLK&!Q", {"sq": 0, "sqb": 1, "m": 0, "mb": 0, "cp": 0, "cpn": 1, "db": 0, "sn": 0}),
])
def test_leakage_against_operating_point(small, tmp_path, when, nodes):
    """A DC operating point started from the slave's state by name, apart from the characteriser's transient."""
    result, netlist_path, _lib, _count = small
    levels = {word.lstrip("!"): int(not word.startswith("!")) for word in when.split("&")}
    lines = [f"* {NAME} leakage with {when}", f".include {netlist_path}", "Vdd vdd 0 {supply}", "Vsweep sweep 0 0",
             f"Vd d 0 {{{levels['D']}*supply}}", f"Vclk clk 0 {{{levels['CLK']}*supply}}", f"X0 d clk q qn vdd 0 {NAME}",
             *(f".nodeset v(x0.{node})={{{level}*supply}}" for node, level in nodes.items()),
             f".meas dc power find par('-supply*(i(vdd) + {levels['D']}*i(vd) + {levels['CLK']}*i(vclk))') at=0",
             ".meas dc level find v(q) at=0", ".dc Vsweep 0 1 1", ".end"]
    values = run_ngspice("\n".join(lines), tmp_path / "op", ["power", "level"])
    assert values["level"] < 0.1 * SUPPLY
    watts = dict(result.leakage)[when]
    assert watts == pytest.approx(values["power"], rel=0.05)


def test_small_grid_deck_count(small):
    # rest, one clock row, and a search for each of the four points of setup and of hold
    assert small[3] == 1 + 1 + 2 * 4


def test_liberty_reads_back(small):
    result, _netlist, lib, _count = small
    group = liberty.read(lib)
    cell = group.one("cell", NAME)
    ff = cell.all("ff")[0]
    assert ff.names == ["IQ", "IQN"]
    assert (ff.attributes["clocked_on"], ff.attributes["next_state"]) == ("CLK", "D")
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert cell.one("pin", "QN").attributes["function"] == "IQN"
    kinds = sorted(item.attributes["timing_type"] for item in cell.one("pin", "D").all("timing"))
    assert kinds == ["hold_rising", "setup_rising"]
    arc = cell.one("pin", "Q").all("timing")[0]
    assert (arc.attributes["related_pin"], arc.attributes["timing_type"]) == ("CLK", "rising_edge")
    states = [item.attributes["when"] for item in cell.all("leakage_power")]
    assert len(states) == 8 and "D&CLK&Q" in states
    powers = {(pin, item.attributes["when"]): [group.kind for group in item.groups]
              for pin in ("D", "CLK") for item in cell.one("pin", pin).all("internal_power")}
    assert powers[("CLK", "D&Q")] == ["rise_power", "fall_power"]
    assert powers[("CLK", "D&!Q")] == ["fall_power"]
    assert powers[("D", "CLK")] == ["rise_power", "fall_power"]


# failures that must stop a clocked cell

@pytest.mark.parametrize("garbling", ["device", "truncated", "ports"])
def test_garbled_flip_flop_netlist_fails(tmp_path, garbling):
    text = (CELLS / f"{NAME}.sp").read_text()
    if garbling == "device":
        text = text.replace("XMN10 sn CLK VSS VSS sg13_lv_nmos w=1.92u l=0.13u", "XMN10 sn CLK VSS sg13_lv_nmos w=1.92u l=")
    elif garbling == "truncated":
        text = text.split("* output inverters")[0]
    else:
        text = text.replace(f".subckt {NAME} D CLK Q QN VDD VSS", f".subckt {NAME} CLK D Q QN VDD VSS")
    path = tmp_path / f"{NAME}.spice"
    path.write_text(text)
    cell = dff_cell(path)
    with pytest.raises(AtsynError, match=NAME):
        decks.check_netlist(cell)
        characterise.run_deck((clocked.rest_deck(cell), tmp_path / "rest", CORNER, ()))


def test_wrong_next_state_fails_at_rest(tmp_path):
    cell = dff_cell()
    inverted = function.Storage("IQ", "CLK", "rise", function.parse("!D"))
    cell = decks.Cell(cell.name, cell.netlist, cell.ports, cell.inputs, cell.outputs, cell.trees, inverted)
    values = characterise.run_deck((clocked.rest_deck(cell), tmp_path / "rest", CORNER, ()))
    with pytest.raises(AtsynError, match="but its function gives"):
        clocked.leakage(cell, values, SMALL, clocked.LEVEL)


def test_late_end_that_still_captures_fails_in_ngspice(tmp_path):
    """A real search whose failing end is moved up to 100 ps short of its passing end, so that its one step passes."""
    point = kit_point()
    point.failing = point.passing - 100e-12
    point.count = 1
    deck, may_fail = point.deck()
    values = characterise.run_deck((deck, tmp_path / "search", CORNER, may_fail))
    with pytest.raises(AtsynError, match="deck setup_d0_c0: .* no step failed, so both ends of the bracket pass for D rise"):
        point.read(values["printed"])
