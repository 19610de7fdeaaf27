"""Delay of atsyn_xor2_1 against the kit's sg13g2_xor2_1 at one slew and load."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest

from atsyn import kit, netlist, spice
from atsyn import liberty as atsyn_liberty
from atsyn.errors import AtsynError
from tests import sizing
from tests.sizing import AGREEMENT, EDGE_WINDOWS, EDGES, LENGTH, LOAD, SLEW, WIDTH_GRID, WIDTHS

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "xor2_delay.sp"
SCHEMATIC = ROOT / "cells" / "atsyn_xor2_1.sp"

KIT_CELL = "sg13g2_xor2_1"

PINS = ("A", "B")
SIDES = (0, 1)


@dataclass(frozen=True)
class Cell:
    label: str
    subckt: str
    ports: tuple
    output: str
    netlist: Path


def ours():
    return Cell("ours", "atsyn_xor2_1", ("A", "B", "Y", "VDD", "VSS"), "Y", SCHEMATIC)


def kit_cell():
    netlist = kit.path(sizing.KIT_NETLIST)
    return Cell("kit", KIT_CELL, ("X", "A", "B", "VDD", "VSS"), "X", netlist)


def other(pin):
    return "B" if pin == "A" else "A"


def arcs():
    return [(pin, side, edge) for pin in PINS for side in SIDES for edge in EDGES]


def delay_name(cell, pin, side, edge):
    return f"{cell.label}_{pin.lower()}{side}_{edge}"


def charge_name(cell, pin, side, input_edge):
    return f"{cell.label}_{pin.lower()}{side}_charge_{input_edge}"


# bench

def instance(cell, pin):
    toggle = f"toggle_{cell.label}"
    output = f"out_{cell.label}"
    nodes = {pin: toggle, other(pin): "side", cell.output: output, "VDD": "vdd", "VSS": "vss"}
    return "\n".join([
        f"Vprobe_{cell.label} toggle {toggle} 0",
        f"X{cell.label} {' '.join(nodes[port] for port in cell.ports)} {cell.subckt}",
        f"Cload_{cell.label} {output} vss {{load}}",
    ])


def output_edge(side, input_edge):
    if side == 0:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def measures(cell, pin, side):
    output = f"out_{cell.label}"
    lines = []
    for input_edge in EDGES:
        start, stop = EDGE_WINDOWS[input_edge]
        edge = output_edge(side, input_edge)
        lines.append(
            f".meas tran {delay_name(cell, pin, side, edge)}"
            f" trig v(toggle) val={{supply/2}} {input_edge}=1 td={start:g}"
            f" targ v({output}) val={{supply/2}} {edge}=1 td={start:g}"
        )
        lines.append(
            f".meas tran {charge_name(cell, pin, side, input_edge)}"
            f" integ i(vprobe_{cell.label}) from={start:g} to={stop:g}"
        )
    return lines


def deck(cells, pin, side):
    includes = sorted({f".include {cell.netlist}" for cell in cells})
    return Template(BENCH.read_text()).substitute(
        includes="\n".join(includes),
        slew=f"{SLEW}n",
        load=f"{LOAD}p",
        side_level=side,
        instances="\n\n".join(instance(cell, pin) for cell in cells),
        measures="\n".join(line for cell in cells for line in measures(cell, pin, side)),
    )


def simulate(cells, corner, folder):
    """Delays in ns and input capacitances in fF, by cell label and arc."""
    supply = spice.corner(corner).supply
    delays = {cell.label: {} for cell in cells}
    capacitances = {cell.label: {} for cell in cells}
    for pin in PINS:
        for side in SIDES:
            wanted = ["input_slew"]
            for cell in cells:
                for edge in EDGES:
                    wanted += [delay_name(cell, pin, side, edge), charge_name(cell, pin, side, edge)]
            values = spice.run(deck(cells, pin, side), Path(folder) / f"{pin.lower()}{side}", corner, measures=wanted)

            sizing.check_ramp(values["input_slew"])

            for cell in cells:
                for edge in EDGES:
                    delays[cell.label][(pin, side, edge)] = values[delay_name(cell, pin, side, edge)] * 1e9
                    sign = 1.0 if edge == "rise" else -1.0
                    charge = sign * values[charge_name(cell, pin, side, edge)]
                    capacitances[cell.label][(pin, side, edge)] = charge / supply * 1e15
    return delays, capacitances


def mean_capacitances(capacitances):
    """Mean over both edges and both side states, by pin."""
    return {
        pin: sum(value for (name, _side, _edge), value in capacitances.items() if name == pin) / (len(SIDES) * len(EDGES))
        for pin in PINS
    }


# liberty

def liberty(corner, slew=SLEW, load=LOAD):
    """The kit cell's cell_rise and cell_fall at one point, and its pin capacitances."""
    library = sizing.library(corner)
    cell = library.one("cell", KIT_CELL)
    templates = atsyn_liberty.templates(library)

    delays = {}
    for timing in cell.one("pin", "X").all("timing"):
        condition = timing.attributes.get("when")
        if condition is None:
            continue
        pin = timing.attributes["related_pin"]
        sides = {f"!{other(pin)}": 0, other(pin): 1}
        if condition not in sides:
            raise AtsynError(f"the kit Liberty file for {corner} has an arc from {pin} when {condition!r}")
        side = sides[condition]
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                edge = table.kind.removeprefix("cell_")
                delays[(pin, side, edge)] = atsyn_liberty.table(table, templates.get(table.names[0])).at(slew, load)
    if sorted(delays) != sorted(arcs()):
        raise AtsynError(f"the kit Liberty file for {corner} has arcs {sorted(delays)}")

    capacitances = {pin: cell.one("pin", pin).number("capacitance") * 1e3 for pin in PINS}
    return delays, capacitances


# tests

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xor2_typ")
    return simulate([ours(), kit_cell()], "typ_1p20V_25C", folder)


@pytest.fixture(scope="module")
def typical_liberty():
    return liberty("typ_1p20V_25C")


def test_schematic_fits_row_template():
    cell = netlist.read(SCHEMATIC)
    assert len(cell.devices) == 10
    for device in cell.devices:
        low, high = WIDTHS[device.kind]
        assert low <= device.w <= high, device
        assert device.w % WIDTH_GRID == 0, device
        assert device.l == LENGTH, device


def test_kit_cell_bench_agrees_with_liberty(typical, typical_liberty):
    delays, _capacitances = typical
    table, _pins = typical_liberty
    for arc in arcs():
        simulated = delays["kit"][arc]
        assert abs(simulated - table[arc]) <= AGREEMENT * table[arc], (arc, simulated, table[arc])


def test_worst_delay_within_kit_liberty(typical, typical_liberty):
    delays, _capacitances = typical
    table, _pins = typical_liberty
    assert max(delays["ours"].values()) <= max(table.values())


def test_every_arc_within_kit_liberty(typical, typical_liberty):
    delays, _capacitances = typical
    table, _pins = typical_liberty
    slower = {arc: (delays["ours"][arc], table[arc]) for arc in arcs() if delays["ours"][arc] > table[arc]}
    assert not slower


def test_kit_cell_input_capacitance_agrees_with_liberty(typical, typical_liberty):
    _delays, capacitances = typical
    _table, pins = typical_liberty
    simulated = mean_capacitances(capacitances["kit"])
    for pin in PINS:
        assert abs(simulated[pin] - pins[pin]) <= AGREEMENT * pins[pin], (pin, simulated[pin], pins[pin])


@pytest.mark.parametrize("broken", ["Rload a", "Rload a 0 {1k"])
def test_run_rejects_syntax_error(tmp_path, broken):
    folder = tmp_path / "syntax"
    text = f"* broken deck\nVsupply a 0 {{supply}}\n{broken}\n.tran 1p 10p\n.meas tran top max v(a)\n.end\n"
    with pytest.raises(AtsynError, match=re.escape(str(folder))):
        spice.run(text, folder, "typ_1p20V_25C", measures=["top"])


def test_run_rejects_failed_measure(tmp_path):
    folder = tmp_path / "measure"
    text = "* unreachable level\nVsupply a 0 {supply}\nRload a 0 1k\n.tran 1p 10p\n.meas tran never when v(a)=5\n.end\n"
    with pytest.raises(AtsynError, match=re.escape(str(folder))):
        spice.run(text, folder, "typ_1p20V_25C", measures=["never"])


def test_run_rejects_missing_measure(tmp_path):
    folder = tmp_path / "missing"
    text = "* other measure\nVsupply a 0 {supply}\nRload a 0 1k\n.tran 1p 10p\n.meas tran top max v(a)\n.end\n"
    with pytest.raises(AtsynError, match=re.escape(str(folder))):
        spice.run(text, folder, "typ_1p20V_25C", measures=["delay"])


def test_run_returns_measures(tmp_path):
    text = "* supply level\nVsupply a 0 {supply}\nRload a 0 1k\n.tran 1p 10p\n.meas tran top max v(a)\n.end\n"
    values = spice.run(text, tmp_path / "slow", "slow_1p08V_125C", measures=["top"])
    assert values == {"top": pytest.approx(1.08)}


# table for the design note

def report(corner, folder):
    delays, capacitances = simulate([ours(), kit_cell()], corner, folder)
    table, pins = liberty(corner)
    print(f"corner {corner}, slew {SLEW} ns, load {LOAD * 1e3:g} fF, delays in ps")
    print(f"{'arc':<20} {'ours':>8} {'kit sim':>8} {'kit lib':>8}")
    for pin, side, edge in arcs():
        arc = (pin, side, edge)
        label = f"{pin} ({other(pin)}={side}) Y {edge}"
        print(f"{label:<20} {delays['ours'][arc] * 1e3:8.1f} {delays['kit'][arc] * 1e3:8.1f} {table[arc] * 1e3:8.1f}")
    print(
        f"{'worst':<20} {max(delays['ours'].values()) * 1e3:8.1f}"
        f" {max(delays['kit'].values()) * 1e3:8.1f} {max(table.values()) * 1e3:8.1f}"
    )
    print("input capacitance in fF, mean of rise and fall over both side states")
    mean = {label: mean_capacitances(capacitances[label]) for label in ("ours", "kit")}
    for pin in PINS:
        print(f"{pin:<20} {mean['ours'][pin]:8.2f} {mean['kit'][pin]:8.2f} {pins[pin]:8.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, required=True, help="fresh folder for the ngspice runs")
    arguments = parser.parse_args()
    try:
        report(arguments.corner, arguments.folder)
    except AtsynError as error:
        sys.exit(f"error: {error}")
