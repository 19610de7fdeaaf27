"""Delay of atsyn_fa_1 against the kit cells that synthesis maps a full adder to."""

import argparse
import sys
from pathlib import Path

import pytest

from atsyn import netlist, spice
from atsyn.errors import AtsynError
from tests import sizing

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "atsyn_fa_1.sp"
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
CORNER = "typ_1p20V_25C"

# The router fits a second gate-contact row above P devices up to 0.77 um and a third below N devices up to 0.35 um.
MIRROR_P_MAX = 770
MIRROR_N_MAX = 350

# Yosys 0.69 and ABC with the kit's typical Liberty: synth -top fa; dfflibmap; abc; stat
FA = sizing.Design("atsyn_fa_1", ROOT / "benches" / "fa_delay.sp", sizing.Mapping("kit_fa", (
    ("generate", "sg13g2_and2_1", {"X": "g", "A": "A", "B": "CI"}),
    ("propagate", "sg13g2_xor2_1", {"X": "p", "A": "A", "B": "CI"}),
    ("carry", "sg13g2_a21o_1", {"X": "CO", "A1": "B", "A2": "p", "B1": "g"}),
    ("sum", "sg13g2_xor2_1", {"X": "S", "A": "B", "B": "p"}),
)))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fa_typ")
    return sizing.simulate(FA, [sizing.ours(FA), sizing.kit_mapping(FA)], CORNER, folder)


@pytest.fixture(scope="module")
def typical_liberty():
    return sizing.mapping_delays(FA, CORNER)


def mirror(cell):
    return [device for device in cell.devices if not {"S", "CO"} & {device.drain, device.source}]


def test_schematic_fits_row_template():
    sizing.check_row_template(SCHEMATIC, PORTS, 28)


def test_mirror_stages_keep_the_contact_rows():
    devices = mirror(netlist.read(SCHEMATIC))
    assert len(devices) == 24
    assert all(device.w <= MIRROR_P_MAX for device in devices if device.kind == "p")
    assert all(device.w <= MIRROR_N_MAX for device in devices if device.kind == "n")


def test_total_gate_width_within_kit_mapping():
    ours_width = sum(device.w for device in netlist.read(SCHEMATIC).devices)
    assert ours_width <= sizing.kit_gate_width(FA.mapping)


def test_mapping_is_full_adder():
    for code in range(8):
        levels = {pin: bool(code >> index & 1) for index, pin in enumerate(("A", "B", "CI"))}
        nets = sizing.evaluate(FA.mapping, CORNER, levels)
        assert nets["S"] == (sum(levels.values()) % 2 == 1), levels
        assert nets["CO"] == (sum(levels.values()) >= 2), levels


def test_arcs_follow_the_function():
    arcs = sizing.arcs(FA)
    assert len(sizing.states(FA)) == 12
    assert sum(arc.output == "S" for arc in arcs) == 24
    assert sum(arc.output == "CO" for arc in arcs) == 12
    assert all(arc.edge == arc.output_edge for arc in arcs if arc.output == "CO")
    assert {arc.edge == arc.output_edge for arc in arcs if arc.output == "S"} == {True, False}


def test_kit_mapping_bench_agrees_with_liberty(typical, typical_liberty):
    sizing.check_kit_bench(FA, typical[0], typical_liberty)


def test_worst_delay_within_kit_mapping(typical, typical_liberty):
    sizing.check_worst_within_kit(typical[0], typical_liberty)


def garble(text, garbling):
    if garbling == "truncated":
        return text[:text.index("XMP8 sn con") + len("XMP8 sn con")]
    old, new = {
        "no_model": (" sg13_lv_pmos", ""),
        "no_ends": (".ends atsyn_fa_1", ""),
        "width_unit": ("u l=", "q l="),
        "ports_swapped": (" S CO ", " CO S "),
    }[garbling]
    return sizing.replace_once(text, old, new)


def run_first_state(schematic, folder, design=FA):
    return sizing.run_first_state(design, schematic, CORNER, folder)


@pytest.mark.parametrize("garbling", ["truncated", "no_model", "no_ends", "width_unit"])
def test_garbled_schematic_fails(tmp_path, garbling):
    garbled = tmp_path / "atsyn_fa_1.sp"
    garbled.write_text(garble(SCHEMATIC.read_text(), garbling))
    with pytest.raises(AtsynError):
        netlist.read(garbled)
    with pytest.raises(AtsynError):
        run_first_state(garbled, tmp_path / "run")


def test_swapped_ports_fail(tmp_path):
    # a schematic with S and CO swapped in its port list is still a valid subcircuit, so only the bench can refuse it
    swapped = tmp_path / "atsyn_fa_1.sp"
    swapped.write_text(garble(SCHEMATIC.read_text(), "ports_swapped"))
    assert netlist.read(swapped).ports != PORTS
    with pytest.raises(AtsynError, match="ports"):
        run_first_state(swapped, tmp_path / "run")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(AtsynError):
        run_first_state(tmp_path / "atsyn_fa_1.sp", tmp_path / "run")


def test_bent_ramp_fails(tmp_path):
    bench = tmp_path / "fa_delay.sp"
    text = FA.bench.read_text()
    if "{slew/0.6}" not in text:
        raise AtsynError("the bench has no ramp of slew/0.6 to bend")
    bench.write_text(text.replace("{slew/0.6}", "{slew/0.5}"))
    bent = sizing.Design(FA.name, bench, FA.mapping)
    with pytest.raises(AtsynError, match="20-80 %"):
        run_first_state(SCHEMATIC, tmp_path / "run", bent)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER, choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, required=True, help="fresh folder for the ngspice runs")
    arguments = parser.parse_args()
    try:
        sizing.report(FA, arguments.corner, arguments.folder)
    except AtsynError as error:
        sys.exit(f"error: {error}")
