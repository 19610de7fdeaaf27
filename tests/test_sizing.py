"""The shared sizing helpers: worst-of picks, Liberty expressions and the timer over the kit mapping."""

import pytest

from atsyn.errors import AtsynError
from tests import sizing
from tests.test_fa_sizing import FA

CORNER = "typ_1p20V_25C"


@pytest.mark.parametrize("values, key", [
    ({"first": 0.2, "second": 0.3}, "second"),
    ({"first": 0.3, "second": 0.2}, "first"),
])
def test_worst_takes_the_largest_in_either_order(values, key):
    assert sizing.worst(values) == (key, values[key])


@pytest.mark.parametrize("candidates, expected", [
    ([(0.10, 0.05), (0.12, 0.04)], (0.12, 0.04)),
    ([(0.12, 0.04), (0.10, 0.05)], (0.12, 0.04)),
])
def test_latest_takes_the_last_arrival_in_either_order(candidates, expected):
    assert sizing.latest(candidates) == expected


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_just_inside_passes_and_just_past_fails(sign):
    nominal = sizing.SLEW * 1e-9
    sizing.check_ramp(nominal * (1 + sign * 0.9 * sizing.RAMP_TOLERANCE))
    with pytest.raises(AtsynError, match="20-80 %"):
        sizing.check_ramp(nominal * (1 + sign * 1.1 * sizing.RAMP_TOLERANCE))


def test_worst_of_nothing_fails():
    with pytest.raises(AtsynError):
        sizing.worst({})
    with pytest.raises(AtsynError):
        sizing.latest([])


@pytest.mark.parametrize("expression, levels, expected", [
    ("!A^B", {"A": 1, "B": 1}, True),
    ("A^B*C", {"A": 1, "B": 1, "C": 0}, False),
    ("A*B+C", {"A": 0, "B": 1, "C": 1}, True),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, False),
    ("!(A1 * A2)|B1", {"A1": 1, "A2": 1, "B1": 0}, False),
    ("(A1 * !A2)", {"A1": 1, "A2": 0}, True),
])
def test_liberty_binding(expression, levels, expected):
    assert sizing.holds(expression, levels) == expected


@pytest.mark.parametrize("expression", ["A B", "A*", "(A+B", "A+B)", "A % B", "", "A*C"])
def test_garbled_liberty_expression_fails(expression):
    with pytest.raises(AtsynError):
        sizing.holds(expression, {"A": 1, "B": 0})


def test_carry_cell_takes_only_the_input_that_moves_it():
    pins = {"X": "CO", "A1": "B", "A2": "p", "B1": "g"}
    before = {"B": False, "p": True, "g": False, "CO": False}
    after = {"B": False, "p": False, "g": True, "CO": True}
    assert sizing.sensitised("X", pins, before, after, CORNER, "sg13g2_a21o_1") == ["B1"]
    before = {"B": True, "p": False, "g": False, "CO": False}
    after = {"B": True, "p": True, "g": False, "CO": True}
    assert sizing.sensitised("X", pins, before, after, CORNER, "sg13g2_a21o_1") == ["A2"]


def test_moving_side_input_takes_the_slower_arc():
    # A rises with B low and CI high: the AND2 and the XOR2 both move, and the A21O's A2 may sit at either level
    arc = next(arc for arc in sizing.arcs(FA) if (arc.pin, arc.side, arc.output, arc.edge) == ("A", (("B", 0), ("CI", 1)), "CO", "rise"))
    chained = sizing.mapping_delays(FA, CORNER)[arc]
    and2 = sizing.timing(CORNER, "sg13g2_and2_1", "A", {"B": True})
    load = sizing.net_load(FA.mapping, CORNER, "g", "rise")
    time, slew = and2["cell_rise"].at(sizing.SLEW, load), and2["rise_transition"].at(sizing.SLEW, load)
    both = []
    for level in (False, True):
        tables = sizing.timing(CORNER, "sg13g2_a21o_1", "B1", {"A1": False, "A2": level})
        both.append(time + tables["cell_rise"].at(slew, sizing.LOAD))
    assert both[0] != both[1]
    assert chained == pytest.approx(max(both))


def test_missing_arc_fails():
    with pytest.raises(AtsynError):
        sizing.timing(CORNER, "sg13g2_and2_1", "C", {"A": True})


def test_undriven_net_fails():
    with pytest.raises(AtsynError):
        sizing.net_load(FA.mapping, CORNER, "nowhere", "rise")


def test_unknown_kit_cell_fails():
    mapping = sizing.Mapping("kit_fa", (("carry", "sg13g2_a99o_1", {"X": "CO", "A1": "B", "A2": "A", "B1": "CI"}),))
    with pytest.raises(AtsynError):
        sizing.evaluate(mapping, CORNER, {"A": True, "B": True, "CI": False})


def test_unknown_corner_fails():
    with pytest.raises(AtsynError, match="the kit has no"):
        sizing.mapping_delays(FA, "warm_1p20V_50C")
