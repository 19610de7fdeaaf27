"""Liberty text, and the Verilog models and datasheets read from it, on made-up tables."""

from pathlib import Path

import numpy as np
import pytest

from atsyn import function, liberty, netlist
from atsyn.char import characterise, library
from atsyn.errors import AtsynError
from atsyn.views import datasheet, verilog

ROOT = Path(__file__).resolve().parents[1]
XOR2 = ROOT / "cells" / "atsyn_xor2_1.sp"
SLEWS = np.array([0.0186, 0.0966, 0.174]) * 1e-9
LOADS = np.array([0.001, 0.0234, 0.039]) * 1e-12
COMMIT = "0123456789ab"


def made_up(corner, slews=SLEWS, loads=LOADS, function="(A^B)"):
    def plane(base):
        """Flat in both axes but for 1 ns a ns of slew and 1 ns a pF, so that bilinear interpolation is exact."""
        return base + slews[:, None] + 1e3 * loads[None, :]

    def flat(value):
        return np.full((len(slews), len(loads)), value)

    arcs = [characterise.Arc("Y", pin, "non_unate",
                             {"rise": plane(0.2e-9 + shift), "fall": plane(0.1e-9 + shift)},
                             {"rise": plane(0.15e-9), "fall": plane(0.12e-9)},
                             {"rise": flat(9e-15), "fall": flat(11e-15)})
            for pin, shift in (("A", 0.0), ("B", 0.01e-9))]
    result = characterise.Result("atsyn_xor2_1", 14.5152, ("A", "B"), ("Y",), {"Y": function},
                                 {"A": {"rise": 4.6e-15, "fall": 4.5e-15}, "B": {"rise": 4.8e-15, "fall": 4.9e-15}},
                                 [("!A&!B", 163e-12), ("!A&B", 129e-12), ("A&!B", 110e-12), ("A&B", 100e-12)], arcs)
    supply = {"typ_1p20V_25C": 1.2, "slow_1p08V_125C": 1.08}[corner]
    table_grid = characterise.Grid(corner, supply, slews, loads)
    return library.text(table_grid, [result], f"atsyn char atsyn_xor2_1 --corner {corner}", COMMIT)


@pytest.fixture
def libs(tmp_path):
    paths = []
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        path = tmp_path / f"atsyn_{corner}.lib"
        path.write_text(made_up(corner))
        paths.append(path)
    return paths


def test_liberty_units(libs):
    group = liberty.read(libs[0])
    cell = group.one("cell", "atsyn_xor2_1")
    assert cell.one("pin", "A").number("capacitance") == pytest.approx(0.00455)
    assert cell.number("cell_leakage_power") == pytest.approx((163 + 129 + 110 + 100) / 4)
    power = cell.one("pin", "Y").all("internal_power")[0]
    energy = liberty.table(power.all("rise_power")[0], liberty.templates(group)["energy_7x7"])
    assert energy.values[0, 0] == pytest.approx(0.009)
    assert group.attributes["comment"] == f"made by atsyn char atsyn_xor2_1 --corner typ_1p20V_25C at commit {COMMIT}"


def test_verilog_delays_at_a_grid_point(libs):
    text = verilog.model(XOR2, libs[0])
    # 0.2 ns + 0.0966 ns + 1 ns/pF * 0.0234 pF
    assert "(A => Y) = (0.320, 0.220);" in text
    assert "(B => Y) = (0.330, 0.230);" in text
    assert "a point of its tables" in text
    assert "assign Y = (A ^ B);" in text


def test_verilog_delays_interpolated(tmp_path):
    path = tmp_path / "atsyn_typ_1p20V_25C.lib"
    path.write_text(made_up("typ_1p20V_25C", slews=SLEWS[[0, 2]], loads=LOADS[[0, 2]]))
    text = verilog.model(XOR2, path)
    assert "(A => Y) = (0.320, 0.220);" in text
    assert "interpolated between points of its tables" in text


def test_verilog_point_outside_tables_fails(tmp_path):
    path = tmp_path / "atsyn_typ_1p20V_25C.lib"
    path.write_text(made_up("typ_1p20V_25C", slews=SLEWS[[1, 2]], loads=LOADS[[0, 2]]))
    group = liberty.read(path)
    # still inside: 0.0966 is the first slew
    verilog.arc_delays(group, "atsyn_xor2_1")
    path.write_text(made_up("typ_1p20V_25C", slews=SLEWS[[1, 2]] * 1.01, loads=LOADS[[0, 2]]))
    with pytest.raises(AtsynError, match="outside the table index"):
        verilog.arc_delays(liberty.read(path), "atsyn_xor2_1")


def test_verilog_refuses_a_stale_function(tmp_path):
    path = tmp_path / "atsyn_typ_1p20V_25C.lib"
    path.write_text(made_up("typ_1p20V_25C", function="(A&B)"))
    with pytest.raises(AtsynError, match="characterise again"):
        verilog.model(XOR2, path)


def test_datasheet_names_every_run(libs):
    text = datasheet.sheet(XOR2, libs)
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        assert f"| `atsyn char atsyn_xor2_1 --corner {corner}` | `{COMMIT}` |" in text
    assert "| A to Y | rise | 320.0 | 320.0 |" in text
    assert "| A | input | 4.55 | 4.55 |" in text
    assert "| !A !B | 163.0 | 163.0 |" in text


def test_datasheet_needs_the_run(libs):
    libs[1].write_text(libs[1].read_text().replace("  comment :", "  note :"))
    with pytest.raises(AtsynError, match="does not name the run"):
        datasheet.sheet(XOR2, libs)


def test_datasheet_refuses_a_repeated_corner(libs):
    with pytest.raises(AtsynError, match="repeat a corner"):
        datasheet.sheet(XOR2, [libs[0], libs[0]])


def test_garbled_liberty_fails(libs):
    libs[0].write_text(libs[0].read_text().rsplit("}", 2)[0])
    with pytest.raises(AtsynError, match="ends inside a group"):
        verilog.model(XOR2, libs[0])


def test_ports_in_schematic_order(libs):
    text = verilog.model(XOR2, libs[0])
    assert f"module atsyn_xor2_1 ({', '.join(p for p in netlist.read(XOR2).ports if p not in ('VDD', 'VSS'))});" in text


# a clocked cell

DFF = ROOT / "cells" / "atsyn_dfsstc_1.sp"
CONSTRAINED = np.array([0.0186, 0.51636]) * 1e-9


def made_up_clocked(corner, hold=True):
    cell = netlist.read(DFF)
    storage = function.storage(cell)

    def plane(base):
        return base + SLEWS[:, None] + 1e3 * LOADS[None, :]

    def flat(value):
        return np.full((len(SLEWS), len(LOADS)), value)

    arcs = [characterise.Arc(output, "CLK", "non_unate", {"rise": plane(0.2e-9), "fall": plane(0.25e-9)},
                             {"rise": plane(0.05e-9), "fall": plane(0.06e-9)}, {"rise": flat(5e-15), "fall": flat(6e-15)},
                             "rising_edge") for output in ("Q", "QN")]
    # 1 ns a ns of data slew and 0.5 ns a ns of clock slew, so that the specify point interpolates exactly
    setup = 0.3e-9 + CONSTRAINED[:, None] + 0.5 * CONSTRAINED[None, :]
    constraints = [characterise.Constraint("D", "CLK", "setup_rising", {"rise": setup, "fall": setup + 0.05e-9}, 1e-12)]
    if hold:
        constraints.append(characterise.Constraint("D", "CLK", "hold_rising", {"rise": setup - 0.2e-9, "fall": setup - 0.25e-9}, 1e-12))
    per_slew = np.linspace(1e-15, 2e-15, len(SLEWS))
    pin_energy = {"CLK": [("!D&!Q", {"rise": per_slew, "fall": 2 * per_slew}), ("D&Q", {"rise": 3 * per_slew, "fall": 4 * per_slew}),
                          ("D&!Q", {"fall": 5 * per_slew}), ("!D&Q", {"fall": 6 * per_slew})],
                  "D": [("!CLK", {"rise": 7 * per_slew, "fall": 8 * per_slew}), ("CLK", {"rise": 9 * per_slew, "fall": 10 * per_slew})]}
    states = ["!D&!CLK&!Q", "!D&CLK&!Q", "D&!CLK&!Q", "D&CLK&!Q", "!D&!CLK&Q", "!D&CLK&Q", "D&!CLK&Q", "D&CLK&Q"]
    leakage = [(when, (100 + 10 * at) * 1e-12) for at, when in enumerate(states)]
    result = characterise.Result("atsyn_dfsstc_1", 48.9888, ("D", "CLK"), ("Q", "QN"), {"Q": "IQ", "QN": "IQN"},
                                 {"D": {"rise": 3e-15, "fall": 3.2e-15}, "CLK": {"rise": 4e-15, "fall": 3.8e-15}},
                                 leakage, arcs, storage, constraints, pin_energy)
    supply = {"typ_1p20V_25C": 1.2, "slow_1p08V_125C": 1.08}[corner]
    table_grid = characterise.Grid(corner, supply, SLEWS, LOADS, CONSTRAINED, CONSTRAINED)
    return library.text(table_grid, [result], f"atsyn char atsyn_dfsstc_1 --corner {corner}", COMMIT)


@pytest.fixture
def clocked_libs(tmp_path):
    paths = []
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        path = tmp_path / f"atsyn_{corner}.lib"
        path.write_text(made_up_clocked(corner))
        paths.append(path)
    return paths


def test_clocked_verilog(clocked_libs):
    text = verilog.model(DFF, clocked_libs[0])
    assert "always @(posedge CLK) IQ <= D;" in text
    assert "assign QN = ~IQ;" in text
    # 0.2 ns + 0.0966 ns + 1 ns/pF * 0.0234 pF
    assert "(posedge CLK => (Q +: D)) = (0.320, 0.370);" in text
    assert "(posedge CLK => (QN -: D)) = (0.320, 0.370);" in text
    # 0.3 ns + 0.0966 ns + 0.5 * 0.0966 ns; fall 0.05 ns more; hold 0.2 ns and 0.25 ns less
    assert "$setuphold(posedge CLK, posedge D, 0.445, 0.245);" in text
    assert "$setuphold(posedge CLK, negedge D, 0.495, 0.195);" in text


def test_clocked_verilog_needs_setup_and_hold(tmp_path):
    path = tmp_path / "atsyn_typ_1p20V_25C.lib"
    path.write_text(made_up_clocked("typ_1p20V_25C", hold=False))
    with pytest.raises(AtsynError, match="has setup but needs setup and hold"):
        verilog.model(DFF, path)


def test_clocked_liberty_groups(clocked_libs):
    cell = liberty.read(clocked_libs[0]).one("cell", "atsyn_dfsstc_1")
    ff = cell.all("ff")[0]
    assert (ff.names, ff.attributes["clocked_on"], ff.attributes["next_state"]) == (["IQ", "IQN"], "CLK", "D")
    group = liberty.read(clocked_libs[0])
    timing = cell.one("pin", "D").all("timing")[0]
    table = liberty.table(timing.all("rise_constraint")[0], liberty.templates(group)["constraint_4x4"])
    assert table.values[1, 0] == pytest.approx(0.3 + 0.51636 + 0.5 * 0.0186)
    powers = cell.one("pin", "CLK").all("internal_power")
    assert [item.attributes["when"] for item in powers] == ["!D&!Q", "D&Q", "D&!Q", "!D&Q"]
    energy = liberty.vector(powers[2].all("fall_power")[0], liberty.templates(group)["energy_7"])
    assert energy.at(0.0966) == pytest.approx(5 * 1.5e-3)


def test_clocked_datasheet(clocked_libs):
    text = datasheet.sheet(DFF, clocked_libs)
    assert "| rise | 1 | 1 | 0 |" in text
    assert "| setup of D | rise | 444.9 | 444.9 |" in text
    assert "| hold of D | fall | 194.9 | 194.9 |" in text
    assert "| CLK to Q | rise | 320.0 | 320.0 |" in text
    # held: the mean of (1 + 2) / 2 and (3 + 4) / 2 times 1.5 fJ
    assert "| D held | 3.75 | 3.75 |" in text
    # toggling: 4 arc tables of 5 and 6 fJ, D's own edges with CLK low (7 + 8) and the held falling edges (2 + 4)
    # times 1.5 fJ, over four
    assert f"| D toggling while CLK is idle | {(2 * 11 + 1.5 * (15 + 6)) / 4:.2f} |" in text
    assert "just after the active edge |" not in text and "No row is given for D changing while CLK is high" in text
    assert "hold at typ_1p20V_25C and slow_1p08V_125C only; no other supply or temperature" in text
    assert "| mean with Q = 1 | 155.0 | 155.0 |" in text
    assert "| CLK | input | 3.90 | 3.90 |" in text


def test_clocked_datasheet_needs_the_energies(clocked_libs):
    clocked_libs[1].write_text(clocked_libs[1].read_text().replace('when : "D&!Q";', 'when : "D&Q";'))
    with pytest.raises(AtsynError, match="lacks the CLK and D energies"):
        datasheet.sheet(DFF, clocked_libs)
