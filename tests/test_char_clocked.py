"""Clocked cells in the characteriser: the search's rules on made-up outcomes, then the SSTC flip-flop on a small
grid checked against direct transients and hand figures."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from atsyn import function, liberty, netlist, spice
from atsyn.char import characterise, clocked, decks, library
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


def kit_search(kind="setup"):
    return clocked.Search(dff_cell(), kind, characterise.grid(CORNER))


def made_up(search, delays):
    """An outcome with the same delay for every test, or the given array."""
    shape = (2, len(search.points), len(search.cell.outputs))
    return clocked.Outcome(np.broadcast_to(np.asarray(delays, float), shape).copy())


def bracketed(kind="setup"):
    search = kit_search(kind)
    search.take_bracket(made_up(search, 100e-12), made_up(search, np.nan), ("pass", "fail"))
    return search


# the search on made-up outcomes

def test_pass_end_that_fails_names_its_deck():
    search = kit_search()
    passing = made_up(search, 100e-12)
    passing.delays[1, 5, 0] = np.nan
    with pytest.raises(AtsynError, match=r"deck setup_pass_end: both ends of the bracket fail in the setup of D fall "
                                         r"at D slew 0.51636 ns and CLK slew 0.51636 ns"):
        search.take_bracket(passing, made_up(search, np.nan), ("setup_pass_end", "setup_fail_end"))


@pytest.mark.parametrize("late, fails", [(109.9e-12, True), (110.2e-12, False)])
def test_fail_end_that_still_captures_names_its_deck(late, fails):
    search = kit_search("hold")
    failing = made_up(search, np.nan)
    failing.delays[0, 3, :] = late
    if fails:
        with pytest.raises(AtsynError, match=r"deck hold_fail_end: both ends of the bracket pass in the hold of D rise"):
            search.take_bracket(made_up(search, 100e-12), failing, ("hold_pass_end", "hold_fail_end"))
    else:
        search.take_bracket(made_up(search, 100e-12), failing, ("hold_pass_end", "hold_fail_end"))


def test_step_that_never_switches_is_a_failing_step():
    search = bracketed()
    search.next()
    tried = search.trying.copy()
    search.take(made_up(search, np.nan))
    assert (search.failing == tried).all()
    assert search.open


@pytest.mark.parametrize("push, passes", [(0.0999, True), (0.1002, False)])
def test_push_out_limit(push, passes):
    search = bracketed()
    search.next()
    tried = search.trying.copy()
    search.take(made_up(search, 100e-12 * (1 + push)))
    assert (search.passing == tried).all() == passes
    assert (search.failing == tried).all() != passes


@pytest.mark.parametrize("slower", [0, 1])
def test_slower_output_decides_in_both_orders(slower):
    search = bracketed()
    search.next()
    tried = search.trying.copy()
    delays = np.full((2, len(search.points), 2), 105e-12)
    delays[..., slower] = 112e-12
    search.take(clocked.Outcome(delays))
    assert (search.failing == tried).all()


@pytest.mark.parametrize("share, kept", [(0.0049, False), (0.0051, True)])
def test_least_push_out_kept_for_the_secant(share, kept):
    search = bracketed()
    search.next()
    search.take(made_up(search, 100e-12 * (1 + share)))
    assert bool(search.history[0][0]) == kept


def test_at_most_six_steps():
    search = bracketed()
    for _ in range(clocked.STEPS):
        assert search.open
        search.next()
        search.take(made_up(search, np.nan))
    assert not search.open


@pytest.mark.parametrize("width, open_", [(0.49e-12, False), (0.51e-12, True)])
def test_resolution_stops_a_search(width, open_):
    search = bracketed()
    search.failing = search.passing - width
    assert search.open == open_


@pytest.mark.parametrize("share, taken", [(0.019, False), (0.021, True), (0.979, True), (0.981, False)])
def test_secant_guess_near_an_end_gives_way_to_halving(share, taken):
    # two points on a line through 1/PUSH at low + share * width
    low, high, root = 0.0, 100e-12, share * 100e-12
    history = [(root + 10e-12, 1 / clocked.PUSH + 1.0), (root + 20e-12, 1 / clocked.PUSH + 2.0)]
    found = clocked.guess(low, high, history, True)
    assert found == pytest.approx(root if taken else 50e-12)


def test_one_point_guess_never_below_the_middle():
    # a push-out of 5 % half way up: false position against the failing end lands at a quarter
    assert clocked.guess(0.0, 100e-12, [(50e-12, 20.0)], True) == pytest.approx(50e-12)
    assert clocked.guess(0.0, 100e-12, [(80e-12, 10.5)], True) == pytest.approx(80e-12 * 10 / 10.5)


def test_halving_after_a_step_that_did_not_halve():
    history = [(30e-12, 12.0), (40e-12, 14.0)]
    assert clocked.guess(0.0, 100e-12, history, False) == pytest.approx(50e-12)


def test_tables_are_constrained_by_related():
    search = kit_search()
    for copy, (row, column) in enumerate(search.points):
        search.passing[:, copy] = 1000 * row + column
    table = search.table(0)
    assert table.shape == (len(search.constrained), len(search.related))
    assert table[2, 1] == 2001


@pytest.mark.parametrize("kind", clocked.KINDS)
def test_deck_edges_in_order_at_both_ends(kind):
    search = kit_search(kind)
    for times in (search.passing, search.failing, (search.passing + search.failing) / 2):
        deck, may_fail = search.deck(times, "check")
        sources = re.findall(r"^V(?:clock|data)_\d+ \S+ 0 pwl\(([^)]*)\)", deck.text, re.M)
        assert len(sources) == 2 * 16
        for points in sources:
            instants = [float(value) for value in points.split()[::2]]
            assert all(later > earlier for earlier, later in zip(instants, instants[1:])), points
        assert len(re.findall(r"^X\d+ ", deck.text, re.M)) == 16
        assert len(may_fail) == 2 * 16 * 2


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


@pytest.mark.parametrize("kind", clocked.KINDS)
def test_constraint_against_direct_transient(small, tmp_path, kind):
    """Captures within the push-out at the stated time and is disturbed 30 % short of it, at the fastest slews."""
    result, netlist_path, _lib, _count = small
    for data_edge in ("rise", "fall"):
        value = stated(result, kind, data_edge, 0, 0)
        assert value > 20e-12, "the check needs a time well away from zero"
        reference = direct(netlist_path, tmp_path / "far", kind, data_edge, FAST, FAST, 3e-9)
        at_value = direct(netlist_path, tmp_path / "at", kind, data_edge, FAST, FAST, value)
        short = direct(netlist_path, tmp_path / "short", kind, data_edge, FAST, FAST, 0.7 * value)
        assert at_value is not None and at_value <= 1.1 * reference, (kind, data_edge, value)
        assert short is None or short > 1.1 * reference, (kind, data_edge, value)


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
    # rest, one clock row, and for setup and hold a bracket of two decks and at most six steps
    assert small[3] <= 2 + 2 * (2 + clocked.STEPS)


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
    """A real bracket whose failing end is moved up to its passing end."""
    cell = dff_cell()
    table_grid = characterise.Grid(CORNER, SUPPLY, np.array([SLEW]), LOADS, np.array([FAST]), np.array([FAST]))
    search = clocked.Search(cell, "setup", table_grid)
    search.failing = search.passing.copy()
    (passing, pass_fail), (failing, fail_fail) = search.first()
    results = list(characterise.run_each([(passing, tmp_path / "pass", CORNER, pass_fail),
                                          (failing, tmp_path / "fail", CORNER, fail_fail)], 2))
    with pytest.raises(AtsynError, match="deck setup_fail_end: both ends of the bracket pass"):
        search.take_bracket(search.outcome(results[0]), search.outcome(results[1]), ("setup_pass_end", "setup_fail_end"))
