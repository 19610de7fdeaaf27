"""The bisection that holds the constraint tables to their limits: its rules on made-up figures, and bad input."""

import shutil
from pathlib import Path

import pytest

from atsyn.char import bisection
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[1]
NAME = "atsyn_dfsstc_1"
CORNER = "typ_1p20V_25C"
SUPPLY = 1.2


@pytest.mark.parametrize("limit, distance, within", [
    (500e-12, 24.9e-12, True), (500e-12, 25.1e-12, False), (500e-12, -24.9e-12, True), (500e-12, -25.1e-12, False),
    (20e-12, 1.9e-12, True), (20e-12, 2.1e-12, False), (20e-12, -1.9e-12, True), (20e-12, -2.1e-12, False),
    (-300e-12, 14.9e-12, True), (-300e-12, 15.1e-12, False),
])
def test_verdict_five_percent_or_two_ps(limit, distance, within):
    assert bisection.verdict(limit + distance, limit)[0] == within


@pytest.mark.parametrize("limits", [(300e-12, 320e-12), (320e-12, 300e-12)])
def test_worst_history_in_both_orders(limits):
    assert bisection.worst(list(limits)) == 320e-12


def test_no_history_fails():
    with pytest.raises(AtsynError):
        bisection.worst([])


def levels(captured, **changed):
    found = {"q_before": (1 - captured) * SUPPLY, "qn_before": captured * SUPPLY,
             "q_final": captured * SUPPLY, "qn_final": (1 - captured) * SUPPLY}
    found.update({name: share * SUPPLY for name, share in changed.items()})
    return found


REFERENCES = {"q": 200e-12, "qn": 100e-12}


@pytest.mark.parametrize("delays, passes", [
    ({"q": 219.9e-12, "qn": 100e-12}, True), ({"q": 220.1e-12, "qn": 100e-12}, False),
    ({"q": 200e-12, "qn": 110.1e-12}, False), ({"q": 220.1e-12, "qn": 105e-12}, False),
    ({"q": 205e-12, "qn": 110.1e-12}, False), ({"q": None, "qn": 100e-12}, False),
])
def test_slower_output_decides_in_both_orders(delays, passes):
    assert bisection.passes(delays, REFERENCES, levels(1), 1, SUPPLY) == passes


@pytest.mark.parametrize("name, share, passes", [
    ("q_final", 0.901, True), ("q_final", 0.899, False), ("qn_final", 0.099, True), ("qn_final", 0.101, False),
    ("q_before", 0.099, True), ("q_before", 0.101, False),
])
def test_levels_within_ten_percent(name, share, passes):
    assert bisection.passes(dict(REFERENCES), REFERENCES, levels(1, **{name: share}), 1, SUPPLY) == passes


@pytest.mark.parametrize("limit", [-123.4e-12, 0.3e-12, 456.7e-12])
def test_bisection_finds_a_limit_to_one_ps(limit):
    low, high = bisection.bisect(lambda time: time >= limit, -1e-9, 7e-9)
    assert low < limit <= high and high - low <= bisection.RESOLUTION


def test_bisection_ends_that_do_not_bracket_fail():
    with pytest.raises(AtsynError, match="passing end"):
        bisection.bisect(lambda time: False, -1e-9, 7e-9)
    with pytest.raises(AtsynError, match="failing end"):
        bisection.bisect(lambda time: True, -1e-9, 7e-9)


@pytest.mark.parametrize("kind, history, written", [(kind, *each) for kind, every in bisection.HISTORIES.items() for each in every])
def test_trial_deck_edges_in_order(kind, history, written):
    trial = bisection.Trial(kind, "fall", history, written, 0.0186e-9, 2.5074e-9)
    for time in (-3.3e-9, 0.0, bisection.CLEAR):
        text = bisection.deck(NAME, ROOT / "cells" / f"{NAME}.sp", trial, time, 1e-15)
        for source in ("Vclock", "Vdata"):
            line = next(line for line in text.splitlines() if line.startswith(source))
            instants = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[::2]]
            assert all(later > earlier for earlier, later in zip(instants, instants[1:])), (kind, history, time, source)


def test_missing_liberty_netlist_or_cell_fails(tmp_path):
    netlist_path = ROOT / "cells" / f"{NAME}.sp"
    liberty_path = ROOT / "lib" / "atsyn_typ_1p20V_25C.lib"
    with pytest.raises(AtsynError, match="no Liberty file"):
        bisection.check(NAME, CORNER, tmp_path / "none.lib", netlist_path, tmp_path / "runs", schematics=ROOT / "cells")
    with pytest.raises(AtsynError, match="no extracted netlist"):
        bisection.check(NAME, CORNER, liberty_path, tmp_path / "none.spice", tmp_path / "runs", schematics=ROOT / "cells")
    with pytest.raises(AtsynError, match="rising-edge flip-flops"):
        bisection.check("atsyn_xor2_1", CORNER, liberty_path, netlist_path, tmp_path / "runs", schematics=ROOT / "cells")


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = (ROOT / "lib" / "atsyn_typ_1p20V_25C.lib").read_text()
    start = text.index("timing_type : setup_rising;")
    garbled.write_text(text[:start] + text[start:].replace("rise_constraint", "rise_constraint_x", 1))
    with pytest.raises(AtsynError, match="rise_constraint"):
        bisection.check(NAME, CORNER, garbled, ROOT / "cells" / f"{NAME}.sp", tmp_path / "runs", schematics=ROOT / "cells")
    shutil.rmtree(tmp_path / "runs", ignore_errors=True)
