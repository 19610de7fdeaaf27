"""Kit comparison: its picks, its bounds, and the inputs that must stop it."""

import json
from pathlib import Path

import pytest

from atsyn import function, liberty, netlist, spice
from atsyn.errors import AtsynError
from atsyn.study import compare, kit_cells

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2


# picks

@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_arc_in_both_orders(order):
    delays = {"fast": 200.0e-12, "slow": 200.1e-12}
    assert compare.slowest({name: delays[name] for name in order}) == ("slow", 200.1e-12)


def test_slowest_of_nothing_fails():
    with pytest.raises(AtsynError):
        compare.slowest({})


def timing(when=None):
    attributes = {"related_pin": "A"}
    if when:
        attributes["when"] = when
    return liberty.Group("timing", [], attributes)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("level", [0, 1])
def test_side_state_group_in_both_orders(reverse, level):
    groups = [timing("!B"), timing("B"), timing()]
    chosen = compare.pick(groups[::-1] if reverse else groups, {"B": level}, "test")
    assert chosen.attributes["when"] == ("B" if level else "!B")


def test_group_without_condition_when_none_holds():
    assert "when" not in compare.pick([timing("B * C"), timing()], {"B": 1, "C": 0}, "test").attributes


@pytest.mark.parametrize("groups", [[timing("B"), timing("B + C")], [timing("C")], []])
def test_no_single_group_fails(groups):
    with pytest.raises(AtsynError):
        compare.pick(groups, {"B": 1, "C": 0}, "test")


def test_condition_on_a_pin_with_no_level_fails():
    with pytest.raises(AtsynError):
        compare.pick([timing("!RESET_B")], {"B": 1}, "test")


# bounds, each met just inside and missed just past

@pytest.mark.parametrize("value, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_delay_agreement(value, passed):
    assert compare.within(value, 1.0, compare.DELAY_AGREEMENT) is passed


@pytest.mark.parametrize("value, passed", [(1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False),
                                           (-1.0, False)])
def test_power_factor(value, passed):
    assert compare.within_factor(value, 1.0, compare.POWER_FACTOR) is passed


def test_open_rows():
    checks = [compare.Check("delay", "kit_a", "typ", "x", 1.2, 1.0, False),
              compare.Check("energy", "kit_a", "typ", "x", 1.0, 1.0, True)]
    assert compare.open_rows(checks, set()) == (["kit_a:delay"], [])
    assert compare.open_rows(checks, {"kit_a:delay", "kit_a:energy", "kit_b:delay"}) == ([], ["kit_a:energy"])


# readings of a bench run

def inverter_moved():
    return {"Y": "fall"}


def inverter_values(**changes):
    """A run of an inverter: 100 ps delays, settled outputs, 3 fJ drawn on the input fall."""
    values = {"input_slew": compare.SLEW, "rest0": -1e-10, "rest1": -1e-10, "rest2": -1e-10,
              "energy_rise": -0.5e-15 / SUPPLY, "energy_fall": -(3e-15 + compare.LOAD * SUPPLY ** 2) / SUPPLY,
              "delay_y_rise": 100e-12, "final_y_rise": 0.0, "delay_y_fall": 110e-12, "final_y_fall": SUPPLY}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_combinational_figures():
    delays, energies = compare.combinational_figures(inverter_values(), "A", (), inverter_moved(), SUPPLY, "test")
    assert delays == {("A", (), "Y", "fall"): 100e-12, ("A", (), "Y", "rise"): 110e-12}
    leaked = 1e-10 * SUPPLY * 2e-9
    assert energies[("A", (), "fall")] == pytest.approx(3e-15 - leaked)
    assert energies[("A", (), "rise")] == pytest.approx(0.5e-15 - leaked)


@pytest.mark.parametrize("changes", [
    {"delay_y_rise": None},  # a measure missing from the output
    {"final_y_fall": 0.99 * SUPPLY},  # an output short of its rail
    {"delay_y_fall": -5e-12},
    {"input_slew": 1.01 * compare.SLEW},
])
def test_garbled_run_fails(changes):
    with pytest.raises(AtsynError):
        compare.combinational_figures(inverter_values(**changes), "A", (), inverter_moved(), SUPPLY, "test")


def test_garbled_ngspice_output_fails(tmp_path):
    text = "Measurements for Transient Analysis\n\ndelay_y_rise = 1.1e-10\nenergy_rise = -4.2e-16x\n"
    with pytest.raises(AtsynError):
        spice.parse_measures(text, tmp_path)


def capture_values(**changes):
    values = {"captured": 1.0, "clk_to_q_rise_ps": 250.0, "clk_to_q_fall_ps": 240.0, "energy": -50e-15}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("changes", [{"captured": 0.0}, {"clk_to_q_fall_ps": None}, {"clk_to_q_rise_ps": 1200.0}])
def test_capture_that_fails_or_is_garbled(changes):
    with pytest.raises(AtsynError):
        compare.capture_figures(capture_values(**changes), ["Q"], SUPPLY, "test")


def rest_values(drop=0.0, q_level=None):
    values = {}
    for copy, levels in enumerate(compare.clocked_states()):
        late = -1e-9
        values.update({f"supply_early_{copy}": late * (1 + drop), f"supply_{copy}": late, f"clock_{copy}": -1e-11,
                       f"data_{copy}": -1e-11, f"level_{copy}": levels["Q"] * SUPPLY})
    if q_level is not None:
        values["level_0"] = q_level
    return values


@pytest.mark.parametrize("drop, flagged", [(0.049, False), (0.051, True)])
def test_clocked_leakage_drift(drop, flagged):
    found, drifting = compare.clocked_leakage(rest_values(drop), SUPPLY, "test")
    assert len(found) == 8
    assert found["CLK&D&!Q"] == pytest.approx(SUPPLY * (1e-9 + 2e-11))
    assert bool(drifting) is flagged


def test_clocked_rest_in_the_wrong_state_fails():
    with pytest.raises(AtsynError):
        compare.clocked_leakage(rest_values(q_level=0.2 * SUPPLY), SUPPLY, "test")


# inputs

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(AtsynError, match="no extracted netlist"):
        compare.our_side(compare.STUDIES["atsyn_xor2_1"], ROOT / "cells", tmp_path, ROOT / "lef")


def test_extracted_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "atsyn_xor2_1.spice").write_text(".subckt atsyn_xor2_1 B A Y VDD VSS\n.ends\n")
    with pytest.raises(AtsynError, match="ports"):
        compare.our_side(compare.STUDIES["atsyn_xor2_1"], ROOT / "cells", tmp_path, ROOT / "lef")


def yosys_netlist(cells, ports=None):
    ports = ports or {"A": [2], "B": [3], "Y": [4]}
    return {"modules": {"top": {"ports": {name: {"bits": bits} for name, bits in ports.items()},
                                "cells": {f"c{index}": cell for index, cell in enumerate(cells)}}}}


def test_mapping_names_nets_by_port_or_bit():
    cells = [{"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
             {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}]
    assert kit_cells.mapped(yosys_netlist(cells), "top") == [
        ("sg13g2_inv_1", {"A": "n5", "Y": "Y"}), ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "n5"})]


@pytest.mark.parametrize("cells, ports", [
    ([{"type": "$_AND_", "connections": {"A": [2], "B": [3], "Y": [4]}}], None),
    ([{"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": ["1"], "Y": [4]}}], None),
    ([], {"A": [2], "B": [3], "Y": [2]}),
    ([], {"A": [2], "B": [3], "Y": ["0"]}),
    ([], None),
])
def test_mapping_that_a_netlist_cannot_hold_fails(cells, ports):
    with pytest.raises(AtsynError):
        kit_cells.mapped(yosys_netlist(cells, ports), "top")


def test_yosys_maps_majority_to_the_documented_cells(tmp_path):
    cell = netlist.read(ROOT / "cells" / "atsyn_maj3_1.sp")
    found = kit_cells.synthesise(cell.name, cell.inputs, function.read(cell), tmp_path)
    assert sorted(name for name, _pins in found) == ["sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1"]
    assert kit_cells.area(found) == pytest.approx(23.5872, abs=1e-3)


def test_wrapper_refuses_an_unwired_pin(tmp_path):
    kit_netlist = tmp_path / "sg13g2_dfrbpq_1.spice"
    kit_netlist.write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    ports = ["D", "CLK", "Q", "QN", "VDD", "VSS"]
    with pytest.raises(AtsynError, match="RESET_B"):
        kit_cells.wired("sg13g2_dfrbpq_1", kit_netlist, ports)
    instances = kit_cells.wired("sg13g2_dfrbpq_1", kit_netlist, ports, tied=(("RESET_B", "VDD"),))
    with pytest.raises(AtsynError, match="QN"):
        kit_cells.wrapper("ff_kit", ports, instances, {"sg13g2_dfrbpq_1": kit_netlist})
    text = kit_cells.wrapper("ff_kit", ports, instances, {"sg13g2_dfrbpq_1": kit_netlist}, (("QN", "Q"),))
    assert "X0 Q CLK D VDD VDD VSS sg13g2_dfrbpq_1" in text
