"""Delay of atsyn_maj3_1 against the kit cells that synthesis maps a majority to."""

import argparse
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest

from atsyn import kit, netlist, spice
from atsyn.errors import AtsynError
from tests.test_xor2_sizing import interpolate, parse_group, tokens

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "maj3_delay.sp"
SCHEMATIC = ROOT / "cells" / "atsyn_maj3_1.sp"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SLEW = 0.0966  # ns, 20-80 %
LOAD = 0.0234  # pF
AGREEMENT = 0.15

# row template, nm
WIDTHS = {"n": (300, 1080), "p": (300, 1360)}
WIDTH_GRID = 5
LENGTH = 130

# The router fits a second gate-contact row only above P devices up to this width, and the mirror stage needs one.
MIRROR_P_MAX = 770

PINS = ("A", "B", "C")
PORTS = ("A", "B", "C", "Y", "VDD", "VSS")
EDGES = ("rise", "fall")

# the input rises at 1 ns and falls at 3 ns
EDGE_WINDOWS = {"rise": (0.5e-9, 2.5e-9), "fall": (2.5e-9, 4.5e-9)}

# Yosys 0.69 and ABC with the kit's typical Liberty: synth -top maj3; dfflibmap; abc; stat
MAPPING = (
    ("nand_ca", "sg13g2_nand2_1", {"Y": "ca_n", "A": "C", "B": "A"}),
    ("carry", "sg13g2_o21ai_1", {"Y": "carry_n", "A1": "C", "A2": "A", "B1": "B"}),
    ("output", "sg13g2_nand2_1", {"Y": "Y", "A": "ca_n", "B": "carry_n"}),
)


@dataclass(frozen=True)
class Cell:
    label: str
    subckt: str
    netlist: Path


def ours(schematic=SCHEMATIC):
    return Cell("ours", "atsyn_maj3_1", schematic)


def kit_mapping():
    return Cell("kit", "kit_maj3", kit.path(KIT_NETLIST))


@functools.cache
def kit_subckt(name):
    """One cell of the kit's netlist; the atsyn reader takes it alone, as other cells have ng=2."""
    lines = kit.path(KIT_NETLIST).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise AtsynError(f"the kit netlist has {len(starts)} subcircuits {name}")
    for end in range(starts[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return netlist.parse("\n".join(lines[starts[0]:end + 1]), f"{KIT_NETLIST} ({name})")
    raise AtsynError(f"{name} has no .ends in the kit netlist")


def others(pin):
    return tuple(name for name in PINS if name != pin)


def states():
    """The toggled pin and the side pin held high; the third pin is low, so Y follows the toggled pin."""
    return [(pin, high) for pin in PINS for high in others(pin)]


def low(pin, high):
    return next(name for name in others(pin) if name != high)


def arcs():
    return [(pin, high, edge) for pin, high in states() for edge in EDGES]


def label(pin, high):
    return f"{pin} ({high}=1, {low(pin, high)}=0)"


def delay_name(cell, pin, high, edge):
    return f"{cell.label}_{pin.lower()}{high.lower()}_{edge}"


def charge_name(cell, pin, high, edge):
    return f"{cell.label}_{pin.lower()}{high.lower()}_charge_{edge}"


# bench

def mapping_subckt():
    lines = [f".subckt kit_maj3 {' '.join(PORTS)}"]
    for name, cell, pins in MAPPING:
        nodes = {**pins, "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"X{name} {' '.join(nodes[port] for port in kit_subckt(cell).ports)} {cell}")
    lines.append(".ends kit_maj3")
    return "\n".join(lines)


def instance(cell, pin, high):
    toggle = f"toggle_{cell.label}"
    output = f"out_{cell.label}"
    nodes = {pin: toggle, high: "high", low(pin, high): "low", "Y": output, "VDD": "vdd", "VSS": "vss"}
    return "\n".join([
        f"Vprobe_{cell.label} toggle {toggle} 0",
        f"X{cell.label} {' '.join(nodes[port] for port in PORTS)} {cell.subckt}",
        f"Cload_{cell.label} {output} vss {{load}}",
    ])


def measures(cell, pin, high):
    output = f"out_{cell.label}"
    lines = []
    for edge in EDGES:
        start, stop = EDGE_WINDOWS[edge]
        lines.append(
            f".meas tran {delay_name(cell, pin, high, edge)}"
            f" trig v(toggle) val={{supply/2}} {edge}=1 td={start:g}"
            f" targ v({output}) val={{supply/2}} {edge}=1 td={start:g}"
        )
        lines.append(
            f".meas tran {charge_name(cell, pin, high, edge)}"
            f" integ i(vprobe_{cell.label}) from={start:g} to={stop:g}"
        )
    return lines


def deck(cells, pin, high):
    includes = sorted({f".include {cell.netlist}" for cell in cells})
    return Template(BENCH.read_text()).substitute(
        includes="\n".join(includes),
        mapping=mapping_subckt(),
        slew=f"{SLEW}n",
        load=f"{LOAD}p",
        instances="\n\n".join(instance(cell, pin, high) for cell in cells),
        measures="\n".join(line for cell in cells for line in measures(cell, pin, high)),
    )


def run_state(cells, pin, high, corner, folder):
    # ngspice takes a width of 0.50q for 0.50 m without a word, so our schematic goes through the atsyn reader first
    for cell in cells:
        if cell.label == "ours":
            netlist.read(cell.netlist, cell.subckt)

    wanted = ["input_slew"]
    for cell in cells:
        for edge in EDGES:
            wanted += [delay_name(cell, pin, high, edge), charge_name(cell, pin, high, edge)]
    values = spice.run(deck(cells, pin, high), folder, corner, measures=wanted)

    # a template edit that bends the ramp would shift every delay
    if abs(values["input_slew"] * 1e9 - SLEW) > 1e-3 * SLEW:
        raise AtsynError(f"the bench ramp has a 20-80 % time of {values['input_slew'] * 1e9:.4f} ns, not {SLEW} ns")
    return values


def simulate(cells, corner, folder):
    """Delays in ns and input capacitances in fF, by cell label and arc."""
    supply = spice.corner(corner).supply
    delays = {cell.label: {} for cell in cells}
    capacitances = {cell.label: {} for cell in cells}
    for pin, high in states():
        values = run_state(cells, pin, high, corner, Path(folder) / f"{pin.lower()}{high.lower()}")
        for cell in cells:
            for edge in EDGES:
                delays[cell.label][(pin, high, edge)] = values[delay_name(cell, pin, high, edge)] * 1e9
                sign = 1.0 if edge == "rise" else -1.0
                charge = sign * values[charge_name(cell, pin, high, edge)]
                capacitances[cell.label][(pin, high, edge)] = charge / supply * 1e15
    return delays, capacitances


def mean_capacitances(capacitances):
    """Mean over both edges and both side states, by pin."""
    return {
        pin: sum(value for (name, _high, _edge), value in capacitances.items() if name == pin) / (2 * len(EDGES))
        for pin in PINS
    }


# liberty

LOGIC_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!*&+|()]))")
LOGIC_WORDS = {"!": "not", "*": "and", "&": "and", "+": "or", "|": "or", "(": "(", ")": ")"}


def holds(expression, levels):
    """Truth of a Liberty function or when string; ! binds before * and &, which bind before + and |."""
    words = []
    position = 0
    while position < len(expression.rstrip()):
        found = LOGIC_TOKEN.match(expression, position)
        if not found:
            raise AtsynError(f"Liberty expression {expression!r} not understood at {expression[position:]!r}")
        position = found.end()
        name, operator = found.groups()
        if name is not None:
            if name not in levels:
                raise AtsynError(f"Liberty expression {expression!r} names {name}, which has no level")
            words.append(str(bool(levels[name])))
        else:
            words.append(LOGIC_WORDS[operator])
    # the words are only True, False, not, and, or and brackets, so eval meets no names
    try:
        return eval(" ".join(words), {"__builtins__": {}}, {})
    except SyntaxError:
        raise AtsynError(f"Liberty expression {expression!r} not understood") from None


def library(corner):
    """The kit's Liberty cells by name."""
    text = re.sub(r"\\[ \t]*\n", " ", kit.stdcell_lib(corner).read_text())
    stream = tokens(text)
    if next(stream) != "library":
        raise AtsynError("the kit Liberty file does not start with a library group")
    while next(stream) != "{":
        pass
    _library, groups = parse_group(stream)
    return {group[1][0]: group for group in groups if group[0] == "cell"}


def pins_of(cell):
    return {group[1][0]: group for group in cell[3] if group[0] == "pin"}


def evaluate(cells, levels):
    """Levels of every net of the mapping, from the Liberty functions."""
    levels = dict(levels)
    for _name, cell, pins in MAPPING:
        output = pins_of(cells[cell])["Y"]
        levels[pins["Y"]] = holds(output[2]["function"], {pin: levels[net] for pin, net in pins.items() if pin != "Y"})
    return levels


def timing(cell, related, levels, cell_name):
    """The arc from related to Y whose when condition holds, else the one without a condition."""
    groups = [group for group in pins_of(cell)["Y"][3] if group[0] == "timing" and group[2]["related_pin"] == related]
    matching = [group for group in groups if "when" in group[2] and holds(group[2]["when"], levels)]
    plain = [group for group in groups if "when" not in group[2]]
    found = matching or plain
    if len(found) != 1:
        raise AtsynError(f"{cell_name} has {len(found)} Liberty arcs from {related} for {levels}")
    return {table[0]: table for table in found[0][3]}


def net_load(cells, net, edge):
    if net == "Y":
        return LOAD
    load = 0.0
    for _name, cell, pins in MAPPING:
        for pin, connected in pins.items():
            if connected == net and pin != "Y":
                load += float(pins_of(cells[cell])[pin][2][f"{edge}_capacitance"])
    return load


def mapping_delays(corner):
    """Y delays of the kit mapping in ns, chained through its cells' tables as a timer would."""
    cells = library(corner)
    delays = {}
    for pin, high, edge in arcs():
        sides = {high: 1, low(pin, high): 0}
        before = evaluate(cells, {**sides, pin: edge == "fall"})
        after = evaluate(cells, {**sides, pin: edge == "rise"})
        arrivals = {pin: (0.0, SLEW)}
        for name, cell, pins in MAPPING:
            output = pins["Y"]
            if before[output] == after[output]:
                continue
            moving = [port for port, net in pins.items() if port != "Y" and before[net] != after[net]]
            if len(moving) != 1:
                raise AtsynError(f"{name} has {len(moving)} switching inputs in {label(pin, high)}, not one")
            related = moving[0]
            time, slew = arrivals[pins[related]]
            side_levels = {port: before[net] for port, net in pins.items() if port not in ("Y", related)}
            tables = timing(cells[cell], related, side_levels, cell)
            output_edge = "rise" if after[output] else "fall"
            load = net_load(cells, output, output_edge)
            arrivals[output] = (
                time + interpolate(tables[f"cell_{output_edge}"], slew, load),
                interpolate(tables[f"{output_edge}_transition"], slew, load),
            )
        if "Y" not in arrivals or after["Y"] != (edge == "rise"):
            raise AtsynError(f"the kit mapping's Y does not {edge} with {label(pin, high)}")
        delays[(pin, high, edge)] = arrivals["Y"][0]
    return delays


def mapping_capacitances(corner):
    """Input capacitance of the kit mapping in fF, the sum of the cell pins on each input."""
    cells = library(corner)
    return {
        pin: sum(
            float(pins_of(cells[cell])[port][2]["capacitance"]) * 1e3
            for _name, cell, pins in MAPPING for port, net in pins.items() if net == pin and port != "Y"
        )
        for pin in PINS
    }


# tests

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("maj3_typ")
    return simulate([ours(), kit_mapping()], "typ_1p20V_25C", folder)


@pytest.fixture(scope="module")
def typical_liberty():
    return mapping_delays("typ_1p20V_25C")


def test_schematic_fits_row_template():
    cell = netlist.read(SCHEMATIC)
    assert cell.ports == list(PORTS)
    assert len(cell.devices) == 12
    for device in cell.devices:
        low_width, high_width = WIDTHS[device.kind]
        assert low_width <= device.w <= high_width, device
        assert device.w % WIDTH_GRID == 0, device
        assert device.l == LENGTH, device


def test_mirror_stage_widths():
    cell = netlist.read(SCHEMATIC)
    mirror = [device for device in cell.devices if "Y" not in (device.drain, device.source)]
    assert len(mirror) == 10
    for kind in ("n", "p"):
        assert len({device.w for device in mirror if device.kind == kind}) == 1, kind
    assert all(device.w <= MIRROR_P_MAX for device in mirror if device.kind == "p")


def test_total_gate_width_within_kit_mapping():
    ours_width = sum(device.w for device in netlist.read(SCHEMATIC).devices)
    kit_width = sum(device.w for _name, cell, _pins in MAPPING for device in kit_subckt(cell).devices)
    assert ours_width <= kit_width


def test_mapping_is_majority():
    cells = library("typ_1p20V_25C")
    for code in range(8):
        levels = {pin: bool(code >> index & 1) for index, pin in enumerate(PINS)}
        assert evaluate(cells, levels)["Y"] == (sum(levels.values()) >= 2), levels


def test_kit_mapping_bench_agrees_with_liberty(typical, typical_liberty):
    delays, _capacitances = typical
    for arc in arcs():
        simulated = delays["kit"][arc]
        table = typical_liberty[arc]
        assert abs(simulated - table) <= AGREEMENT * table, (arc, simulated, table)


def test_worst_delay_within_kit_mapping(typical, typical_liberty):
    delays, _capacitances = typical
    assert max(delays["ours"].values()) <= max(typical_liberty.values())


def garble(text, garbling):
    if garbling == "truncated":
        return text[:text.index("XMP2 yn C") + len("XMP2 yn C")]
    old, new = {
        "no_model": (" sg13_lv_nmos", ""),
        "no_ends": (".ends atsyn_maj3_1", ""),
        "width_unit": ("u l=", "q l="),
    }[garbling]
    if old not in text:
        raise AtsynError(f"the schematic has no {old!r} to garble")
    return text.replace(old, new, 1)


@pytest.mark.parametrize("garbling", ["truncated", "no_model", "no_ends", "width_unit"])
def test_garbled_schematic_fails(tmp_path, garbling):
    garbled = tmp_path / "atsyn_maj3_1.sp"
    garbled.write_text(garble(SCHEMATIC.read_text(), garbling))
    with pytest.raises(AtsynError):
        netlist.read(garbled)
    with pytest.raises(AtsynError):
        run_state([ours(garbled)], "A", "B", "typ_1p20V_25C", tmp_path / "run")


def test_missing_schematic_fails(tmp_path):
    missing = tmp_path / "atsyn_maj3_1.sp"
    with pytest.raises(AtsynError):
        netlist.read(missing)
    with pytest.raises(AtsynError):
        run_state([ours(missing)], "A", "B", "typ_1p20V_25C", tmp_path / "run")


# table for the design note

def report(corner, folder):
    delays, capacitances = simulate([ours(), kit_mapping()], corner, folder)
    table = mapping_delays(corner)
    print(f"corner {corner}, slew {SLEW} ns, load {LOAD * 1e3:g} fF, delays in ps")
    print(f"{'arc':<24} {'ours':>8} {'kit sim':>8} {'kit lib':>8}")
    for pin, high, edge in arcs():
        arc = (pin, high, edge)
        name = f"{label(pin, high)} Y {edge}"
        print(f"{name:<24} {delays['ours'][arc] * 1e3:8.1f} {delays['kit'][arc] * 1e3:8.1f} {table[arc] * 1e3:8.1f}")
    print(
        f"{'worst':<24} {max(delays['ours'].values()) * 1e3:8.1f}"
        f" {max(delays['kit'].values()) * 1e3:8.1f} {max(table.values()) * 1e3:8.1f}"
    )
    print("input capacitance in fF, mean of rise and fall over both side states")
    mean = {name: mean_capacitances(capacitances[name]) for name in ("ours", "kit")}
    pins = mapping_capacitances(corner)
    for pin in PINS:
        print(f"{pin:<24} {mean['ours'][pin]:8.2f} {mean['kit'][pin]:8.2f} {pins[pin]:8.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, required=True, help="fresh folder for the ngspice runs")
    arguments = parser.parse_args()
    try:
        report(arguments.corner, arguments.folder)
    except AtsynError as error:
        sys.exit(f"error: {error}")
