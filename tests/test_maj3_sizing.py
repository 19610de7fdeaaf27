"""Delay of atsyn_maj3_1 against the kit cells that synthesis maps a majority to."""

import argparse
import sys
from pathlib import Path

import pytest

from atsyn import netlist, spice
from atsyn.errors import AtsynError
from tests import sizing

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "atsyn_maj3_1.sp"
PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]

# The router fits a second gate-contact row only above P devices up to this width, and the mirror stage needs one.
MIRROR_P_MAX = 770

# Yosys 0.69 and ABC with the kit's typical Liberty: synth -top maj3; dfflibmap; abc; stat
MAJ3 = sizing.Design("atsyn_maj3_1", ROOT / "benches" / "maj3_delay.sp", sizing.Mapping("kit_maj3", (
    ("nand_ca", "sg13g2_nand2_1", {"Y": "ca_n", "A": "C", "B": "A"}),
    ("carry", "sg13g2_o21ai_1", {"Y": "carry_n", "A1": "C", "A2": "A", "B1": "B"}),
    ("output", "sg13g2_nand2_1", {"Y": "Y", "A": "ca_n", "B": "carry_n"}),
)))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("maj3_typ")
    return sizing.simulate(MAJ3, [sizing.ours(MAJ3), sizing.kit_mapping(MAJ3)], "typ_1p20V_25C", folder)


@pytest.fixture(scope="module")
def typical_liberty():
    return sizing.mapping_delays(MAJ3, "typ_1p20V_25C")


def test_schematic_fits_row_template():
    sizing.check_row_template(SCHEMATIC, PORTS, 12)


def test_mirror_stage_widths():
    cell = netlist.read(SCHEMATIC)
    mirror = [device for device in cell.devices if "Y" not in (device.drain, device.source)]
    assert len(mirror) == 10
    for kind in ("n", "p"):
        assert len({device.w for device in mirror if device.kind == kind}) == 1, kind
    assert all(device.w <= MIRROR_P_MAX for device in mirror if device.kind == "p")


def test_total_gate_width_within_kit_mapping():
    ours_width = sum(device.w for device in netlist.read(SCHEMATIC).devices)
    assert ours_width <= sizing.kit_gate_width(MAJ3.mapping)


def test_mapping_is_majority():
    for code in range(8):
        levels = {pin: bool(code >> index & 1) for index, pin in enumerate("ABC")}
        assert sizing.evaluate(MAJ3.mapping, "typ_1p20V_25C", levels)["Y"] == (sum(levels.values()) >= 2), levels


def test_arcs_follow_the_function():
    assert len(sizing.states(MAJ3)) == 6
    assert len(sizing.arcs(MAJ3)) == 12
    assert all(arc.edge == arc.output_edge for arc in sizing.arcs(MAJ3))


def test_kit_mapping_bench_agrees_with_liberty(typical, typical_liberty):
    sizing.check_kit_bench(MAJ3, typical[0], typical_liberty)


def test_worst_delay_within_kit_mapping(typical, typical_liberty):
    sizing.check_worst_within_kit(typical[0], typical_liberty)


def garble(text, garbling):
    if garbling == "truncated":
        return text[:text.index("XMP2 yn C") + len("XMP2 yn C")]
    old, new = {
        "no_model": (" sg13_lv_nmos", ""),
        "no_ends": (".ends atsyn_maj3_1", ""),
        "width_unit": ("u l=", "q l="),
    }[garbling]
    return sizing.replace_once(text, old, new)


def run_first_state(schematic, folder):
    return sizing.run_first_state(MAJ3, schematic, "typ_1p20V_25C", folder)


@pytest.mark.parametrize("garbling", ["truncated", "no_model", "no_ends", "width_unit"])
def test_garbled_schematic_fails(tmp_path, garbling):
    garbled = tmp_path / "atsyn_maj3_1.sp"
    garbled.write_text(garble(SCHEMATIC.read_text(), garbling))
    with pytest.raises(AtsynError):
        netlist.read(garbled)
    with pytest.raises(AtsynError):
        run_first_state(garbled, tmp_path / "run")


def test_missing_schematic_fails(tmp_path):
    missing = tmp_path / "atsyn_maj3_1.sp"
    with pytest.raises(AtsynError):
        netlist.read(missing)
    with pytest.raises(AtsynError):
        run_first_state(missing, tmp_path / "run")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, required=True, help="fresh folder for the ngspice runs")
    arguments = parser.parse_args()
    try:
        sizing.report(MAJ3, arguments.corner, arguments.folder)
    except AtsynError as error:
        sys.exit(f"error: {error}")
