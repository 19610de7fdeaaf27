"""Characteriser: hand and second-simulation checks, the worst side state, and failures that must stop it."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from atsyn import function, liberty, netlist, spice
from atsyn.char import characterise, decks, library
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CORNER = "typ_1p20V_25C"
SUPPLY = spice.corner(CORNER).supply

# two slews and two loads of the kit's indices, so that 0.0966 ns and 23.4 fF is a grid point
SLEWS = np.array([0.0186e-9, 0.0966e-9])
LOADS = np.array([0.001e-12, 0.0234e-12])
SMALL = characterise.Grid(CORNER, SUPPLY, SLEWS, LOADS)

INVERTER = """* inverter for characteriser tests
.subckt atsyn_test_inv A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
.ends atsyn_test_inv
"""


def run_ngspice(text, folder, measures):
    return spice.run(text, folder, CORNER, measures=measures)


def cell_folders(tmp_path, netlists, functions):
    """A cells folder and an extracted folder, the latter holding the given netlists as they are."""
    cells, extracted = tmp_path / "cells", tmp_path / "extracted"
    cells.mkdir()
    extracted.mkdir()
    for name, (schematic, netlist_text) in netlists.items():
        (cells / f"{name}.sp").write_text(schematic)
        (extracted / f"{name}.spice").write_text(netlist_text)
    (cells / "functions.toml").write_text(functions)
    return cells, extracted


def small_run(tmp_path, names, cells, extracted, table_grid=SMALL):
    return characterise.characterise(names, CORNER, tmp_path / "runs", schematics=cells, extracted=extracted,
                                     lefs=ROOT / "lef", count=2, table_grid=table_grid)


def inverter_run(tmp_path, netlist_text, name="atsyn_test_inv"):
    schematic = INVERTER.replace("atsyn_test_inv", name)
    cells, extracted = cell_folders(tmp_path, {name: (schematic, netlist_text.replace("atsyn_test_inv", name))},
                                    f'[{name}]\nY = "!A"\n')
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY 3.78 ;\nEND {name}\n")
    return characterise.characterise([name], CORNER, tmp_path / "runs", schematics=cells, extracted=extracted,
                                     lefs=lef, count=2, table_grid=characterise.Grid(CORNER, SUPPLY, SLEWS[:1], LOADS[:1]))


@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    """atsyn_xor2_1 on the small grid, its schematic standing in for the extracted netlist."""
    folder = tmp_path_factory.mktemp("xor2")
    source = (CELLS / "atsyn_xor2_1.sp").read_text()
    cells, extracted = cell_folders(folder, {"atsyn_xor2_1": (source, source)}, (CELLS / "functions.toml").read_text())
    table_grid, results, count = small_run(folder, ["atsyn_xor2_1"], cells, extracted)
    lib = folder / "atsyn.lib"
    lib.write_text(library.text(table_grid, results, "atsyn char atsyn_xor2_1 --corner typ_1p20V_25C", "0123456789ab"))
    return results[0], extracted / "atsyn_xor2_1.spice", lib, count


# hand and second-simulation checks

def hand_energy(netlist, folder, side_level, input_edge, load):
    """Supply energy of one Y rise: C V2 of the load plus the charge that the cell took for itself, times V."""
    ramp = 0.0966e-9 / 0.6
    low, high = ("0", "{supply}") if input_edge == "rise" else ("{supply}", "0")
    text = "\n".join([
        "* one xor2 output rise, its load charge taken apart from the supply's",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        "Vdd vdd 0 {supply}",
        f"Va a 0 pwl(0 {low} 0.1n {low} {0.1e-9 + ramp:.6g} {high})",
        f"Vb b 0 {{{side_level}*supply}}",
        "X0 a b y vdd 0 atsyn_xor2_1",
        "Vprobe y load 0",
        f"Cload load 0 {load:g}",
        ".tran 1p 10n",
        ".meas tran supply integ i(vdd) from=0.1n to=10n",
        ".meas tran into_load integ i(vprobe) from=0.1n to=10n",
        ".end",
    ])
    values = run_ngspice(text, folder, ["supply", "into_load"])
    internal_charge = -values["supply"] - values["into_load"]
    return load * SUPPLY ** 2 + SUPPLY * internal_charge


def test_energy_against_load_and_internal_charge(xor2, tmp_path):
    result, netlist, _lib, _count = xor2
    load = LOADS[1]
    arc = next(arc for arc in result.arcs if arc.pin == "A")
    table = arc.energy["rise"][1, 1] + load * SUPPLY ** 2
    # Y rises when A rises with B low, and when A falls with B high
    hand = max(hand_energy(netlist, tmp_path / "b0", 0, "rise", load), hand_energy(netlist, tmp_path / "b1", 1, "fall", load))
    assert table == pytest.approx(hand, rel=0.2)
    assert arc.energy["rise"][1, 1] > 0 and arc.energy["fall"][1, 1] > 0


def test_pin_capacitance_against_time_constant(xor2, tmp_path):
    """Behind 100 kOhm a pin reaches half swing after R C ln 2, which gives its capacitance a second way."""
    result, netlist, _lib, _count = xor2
    resistance = 1e5
    text = "\n".join([
        "* xor2 pin A charged through a resistor, B low",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        "Vdd vdd 0 {supply}",
        "Vstep s 0 pwl(0 0 0.1n 0 0.101n {supply} 20n {supply} 20.001n 0)",
        f"Rseries s a {resistance:g}",
        "X0 a 0 y vdd 0 atsyn_xor2_1",
        "Cload y 0 1f",
        ".tran 1p 40n",
        ".meas tran up trig v(s) val={supply/2} rise=1 targ v(a) val={supply/2} rise=1",
        ".meas tran down trig v(s) val={supply/2} fall=1 targ v(a) val={supply/2} fall=1",
        ".end",
    ])
    values = run_ngspice(text, tmp_path / "rc", ["up", "down"])
    second = (values["up"] + values["down"]) / 2 / (resistance * math.log(2))
    stated = sum(result.capacitance["A"].values()) / 2
    assert stated == pytest.approx(second, rel=0.2)


def test_leakage_against_operating_point(xor2, tmp_path):
    """Every state again by a DC operating point, supply and inputs held high together."""
    result, netlist, _lib, _count = xor2
    lines = ["* xor2 leakage at a DC operating point", f".include {netlist}", "Vdd vdd 0 {supply}", "Vsweep sweep 0 0"]
    names = []
    for copy, (when, _watts) in enumerate(result.leakage):
        levels = {pin: not word.startswith("!") for word in when.split("&") for pin in [word.lstrip("!")]}
        nodes = {pin: f"{pin.lower()}{copy}" if high else "0" for pin, high in levels.items()}
        lines.append(f"X{copy} {nodes['A']} {nodes['B']} y{copy} vdd{copy} 0 atsyn_xor2_1")
        lines.append(f"Vdd{copy} vdd{copy} 0 {{supply}}")
        currents = [f"i(vdd{copy})"]
        for pin, high in levels.items():
            if high:
                lines.append(f"V{pin}{copy} {nodes[pin]} 0 {{supply}}")
                currents.append(f"i(v{pin}{copy})")
        total = " + ".join(currents)
        lines.append(f".meas dc state{copy} find par('{total}') at=0.5")
        names.append(f"state{copy}")
    lines += [".dc Vsweep 0 1 1", ".end"]
    values = run_ngspice("\n".join(lines), tmp_path / "op", names)
    for copy, (when, watts) in enumerate(result.leakage):
        assert watts == pytest.approx(-SUPPLY * values[f"state{copy}"], rel=0.05), when


def test_deck_count(xor2):
    # two pins, two side states each, two slews, and the deck at rest
    assert xor2[3] == 2 * 2 * 2 + 1


# worst side state

def fabricated(cell, rows, delays):
    """Measures for rows as ngspice would print them, with the given Y delay for each row's rising Y."""
    results = []
    for row, delay in zip(rows, delays):
        values = {}
        for copy in range(len(row.loads)):
            values.update({f"rest{at}_{copy}": -1e-10 for at in range(3)})
            for tag in "rf":
                values.update({f"energy_{tag}_{copy}": -1e-23, f"charge_{tag}_{copy}": (1 if tag == "r" else -1) * 5e-15})
                for output, rise_edge in row.moved:
                    edge = decks.output_edge(rise_edge, "rise" if tag == "r" else "fall")
                    suffix = f"{output.lower()}_{tag}_{copy}"
                    values[f"delay_{suffix}"] = delay if edge == "rise" else 50e-12
                    values[f"slew_{suffix}"] = 2 * delay if edge == "rise" else 40e-12
                    values[f"final_{suffix}"] = SUPPLY if edge == "rise" else 0.0
        results.append(values)
    return results


@pytest.mark.parametrize("delays", [(80e-12, 120e-12), (120e-12, 80e-12)])
def test_worst_side_state_is_kept(delays):
    cell = xor2_cell()
    table_grid = characterise.Grid(CORNER, SUPPLY, SLEWS[:1], LOADS[:1])
    rows = characterise.plan(cell, table_grid)
    assert [row.name for row in rows] == ["A_B0_s0", "A_B1_s0", "B_A0_s0", "B_A1_s0"]
    arcs, _capacitance = characterise.gather(cell, rows, fabricated(cell, rows, delays + delays), table_grid)
    arc = next(arc for arc in arcs if arc.pin == "A")
    assert arc.delay["rise"][0, 0] == max(delays)
    assert arc.slew["rise"][0, 0] == 2 * max(delays)
    assert arc.sense == "non_unate"


def xor2_cell():
    source = CELLS / "atsyn_xor2_1.sp"
    schematic = netlist.read(source)
    return decks.Cell("atsyn_xor2_1", source, tuple(schematic.ports), tuple(schematic.inputs), tuple(schematic.outputs),
                      function.read(schematic))


@pytest.mark.parametrize("share, fails", [(0.0009, False), (0.0011, True)])
def test_unsettled_output_stops(share, fails):
    cell = xor2_cell()
    table_grid = characterise.Grid(CORNER, SUPPLY, SLEWS[:1], LOADS[:1])
    rows = characterise.plan(cell, table_grid)
    results = fabricated(cell, rows, [80e-12] * len(rows))
    results[2]["final_y_r_0"] = SUPPLY * (1 - share)
    if fails:
        with pytest.raises(AtsynError, match="deck B_A0_s0: Y of copy 0 ends its window"):
            characterise.gather(cell, rows, results, table_grid)
    else:
        characterise.gather(cell, rows, results, table_grid)


@pytest.mark.parametrize("margin, fails", [(-1e-12, False), (1e-12, True)])
def test_crossing_past_its_window_stops(margin, fails):
    cell = xor2_cell()
    table_grid = characterise.Grid(CORNER, SUPPLY, SLEWS[:1], LOADS[:1])
    rows = characterise.plan(cell, table_grid)
    start, stop = rows[0].times[:2]
    delay = stop - (start + rows[0].slew / 0.6 / 2) + margin
    results = fabricated(cell, rows, [delay] + [80e-12] * (len(rows) - 1))
    if fails:
        with pytest.raises(AtsynError, match="deck A_B0_s0: Y of copy 0 crosses half swing only after its window"):
            characterise.gather(cell, rows, results, table_grid)
    else:
        characterise.gather(cell, rows, results, table_grid)


@pytest.mark.parametrize("level, fails", [(0.09, False), (0.11, True), (0.89, True), (0.91, False)])
def test_output_level_at_rest(level, fails):
    cell = xor2_cell()
    # copy 1 is A low and B high, where Y is high; copy 0 has Y low
    wanted = 1 if level > 0.5 else 0
    copy = 1 if wanted else 0
    values = {f"supply_{index}": -1e-10 for index in range(4)}
    values.update({f"input_{pin}_{index}": 0.0 for index in range(4) for pin in "ab"})
    values.update({f"level_y_{index}": SUPPLY * ((index in (1, 2)) * 1.0) for index in range(4)})
    values[f"level_y_{copy}"] = level * SUPPLY
    table_grid = characterise.Grid(CORNER, SUPPLY, SLEWS[:1], LOADS[:1])
    if fails:
        with pytest.raises(AtsynError, match="but its function gives"):
            characterise.leakage(cell, values, table_grid)
    else:
        assert len(characterise.leakage(cell, values, table_grid)) == 4


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_takes_the_larger_point_by_point(first, second):
    tables = [np.array([[first, 5.0]]), np.array([[second, 3.0]])]
    assert worst_equal(characterise.worst(tables), np.array([[2.0, 5.0]]))


def worst_equal(found, wanted):
    return found.shape == wanted.shape and bool((found == wanted).all())


def test_worst_of_nothing_fails():
    with pytest.raises(AtsynError, match="no side state"):
        characterise.worst([])


# failures that must stop a cell

def test_failed_measure_stops_with_deck_named(tmp_path):
    # A gigaohm in the output leaves the load uncharged, so the row's delay measure has nothing to find.
    slow = INVERTER.replace("XMN0 Y A", "XMN0 Yin A").replace("XMP0 Y A", "XMP0 Yin A").replace(".ends", "Rslow Yin Y 1e9\n.ends")
    with pytest.raises(AtsynError, match=r"atsyn_test_inv at typ_1p20V_25C, deck A_alone_s0"):
        inverter_run(tmp_path, slow)


def test_pool_failure_names_its_deck(tmp_path):
    good = decks.Deck("cell", "good", "* fine\nVa a 0 {supply}\nR1 a 0 1k\n.tran 1p 10p\n.meas tran top max v(a)\n.end\n", ("top",))
    bad = decks.Deck("cell", "never", "* unreachable\nVa a 0 {supply}\nR1 a 0 1k\n.tran 1p 10p\n"
                     ".meas tran hit when v(a)=5\n.end\n", ("hit",))
    jobs = [(good, tmp_path / "good", CORNER), (bad, tmp_path / "never", CORNER)]
    with pytest.raises(AtsynError, match="deck never"):
        list(characterise.run_each(jobs, 2))


@pytest.mark.parametrize("garbling", ["device", "truncated", "ports"])
def test_garbled_extracted_netlist_fails(tmp_path, garbling):
    text = INVERTER
    if garbling == "device":
        text = text.replace("XMN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u", "XMN0 Y A VSS sg13_lv_nmos w=0.50u l=")
    elif garbling == "truncated":
        text = text.split(".ends")[0]
    else:
        text = text.replace(".subckt atsyn_test_inv A Y VDD VSS", ".subckt atsyn_test_inv Y A VDD VSS")
    with pytest.raises(AtsynError, match="atsyn_test_inv"):
        inverter_run(tmp_path, text)


def test_wrong_function_fails(tmp_path):
    cells, extracted = cell_folders(tmp_path, {"atsyn_test_inv": (INVERTER, INVERTER)}, '[atsyn_test_inv]\nY = "A"\n')
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "atsyn_test_inv.lef").write_text("  SIZE 1.44 BY 3.78 ;\n")
    with pytest.raises(AtsynError, match="but its function gives"):
        characterise.characterise(["atsyn_test_inv"], CORNER, tmp_path / "runs", schematics=cells, extracted=extracted,
                                  lefs=lef, count=1, table_grid=characterise.Grid(CORNER, SUPPLY, SLEWS[:1], LOADS[:1]))


def test_missing_kit_liberty_fails_naming_it(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AtsynError, match=re.escape("sg13g2_stdcell_typ_1p20V_25C.lib")):
        characterise.grid(CORNER)


@pytest.mark.parametrize("count", [6, 8])
def test_kit_liberty_without_7_by_7_template_fails(count):
    index = ", ".join(str(0.01 * (at + 1)) for at in range(count))
    text = ("library (kit) {\n  lu_table_template (delay) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            f'    index_1 ("{index}");\n    index_2 ("0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007");\n  }}\n}}\n')
    with pytest.raises(AtsynError, match="kit.lib has 0 7 by 7 delay templates"):
        liberty.delay_indices(liberty.parse(text), "kit.lib")


def test_grid_reads_the_kit_indices():
    table_grid = characterise.grid(CORNER)
    assert len(table_grid.slews) == 7 and len(table_grid.loads) == 7
    assert table_grid.slews[1] == pytest.approx(0.0966e-9) and table_grid.loads[1] == pytest.approx(0.0234e-12)


# Liberty text

def test_liberty_reads_back(xor2):
    result, _netlist, lib, _count = xor2
    group = liberty.read(lib)
    cell = group.one("cell", "atsyn_xor2_1")
    assert cell.number("area") == pytest.approx(14.5152)
    assert cell.one("pin", "Y").attributes["function"] == "(A^B)"
    timing = next(item for item in cell.one("pin", "Y").all("timing") if item.attributes["related_pin"] == "A")
    table = liberty.table(timing.all("cell_rise")[0], liberty.templates(group)["delay_7x7"])
    arc = next(arc for arc in result.arcs if arc.pin == "A")
    assert table.values == pytest.approx(arc.delay["rise"] * 1e9, rel=1e-5)
    states = [item.attributes["when"] for item in cell.all("leakage_power")]
    assert states == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert lib.read_text().startswith("/* atsyn_typ_1p20V_25C: generated by atsyn char")
