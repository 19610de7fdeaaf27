"""ngspice decks of the characteriser: a table row of copies in one transient, and every input state at rest."""

import dataclasses
import re
from pathlib import Path

from atsyn import function
from atsyn.errors import AtsynError

# slew thresholds, as a share of the swing
LOWER, UPPER = 0.2, 0.8

# The ramp starts a little after zero so that every measure has an instant of rest before it.
START = 0.1e-9
# Time for the output to settle after the input ramp ends, grown with the heaviest load. Each window
# is checked to end at a rail, so a cell too slow for it stops with its deck named.
SETTLE = 1.0e-9
SETTLE_PER_FARAD = 5.0e4  # 15 ns more at 0.3 pF
# Settled means within this share of the swing from the rail. At 0.3 pF and 1.2 V a miss of 0.1 % leaves out
# 0.4 fJ, under a tenth of the internal energy of the XOR2.
SETTLED = 0.001
# The time step is left to ngspice's truncation error control, held tight by trtol. On the XOR2's fastest row
# this kept delays and slews within 0.1 ps of a run with 1 ps steps, in a twentieth of the time.
STEP = 50e-12
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

EDGES = ("rise", "fall")


@dataclasses.dataclass(frozen=True)
class Cell:
    """What a deck needs of a cell: its netlist, ports and functions."""
    name: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    trees: dict
    storage: object = None  # function.Storage of a clocked cell


@dataclasses.dataclass(frozen=True)
class Row:
    """One deck of a delay table: one input pin, one side state, one slew, every load."""
    cell: str
    pin: str
    side: tuple  # ((pin, level), ...)
    slew_index: int
    slew: float  # s, 20-80 %
    loads: tuple  # F
    moved: tuple  # ((output, edge when pin rises), ...)
    times: tuple  # start of the rise window, of the fall window, end

    @property
    def name(self):
        side = "".join(f"{pin}{level}" for pin, level in self.side) or "alone"
        return f"{self.pin}_{side}_s{self.slew_index}"

    @property
    def side_text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side) or "no side inputs"


@dataclasses.dataclass(frozen=True)
class Deck:
    cell: str
    name: str
    text: str
    measures: tuple
    # a second deck made from the first one's run folder, run after it in the same job
    follow: object = None
    # whether the run's printed lines are wanted, as for a search that its control block runs
    printed: bool = False


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


def output_edge(rise_edge, input_edge):
    return rise_edge if input_edge == "rise" else flipped(rise_edge)


def node(name, copy):
    return f"{name.lower()}_{copy}"


def check_netlist(cell):
    """The extracted netlist must hold the cell's subcircuit with the schematic's ports in order."""
    path = Path(cell.netlist)
    if not path.is_file():
        raise AtsynError(f"no extracted netlist {path}; run signoff extract first")
    text = path.read_text(errors="replace")
    heads = re.findall(r"(?im)^\s*\.subckt\s+(\S+)([^\n]*)$", text)
    found = [words.split() for name, words in heads if name == cell.name]
    if len(found) != 1:
        raise AtsynError(f"{path} holds {len(found)} subcircuits named {cell.name}, not one")
    ports = [word for word in found[0] if "=" not in word]
    if tuple(ports) != tuple(cell.ports):
        raise AtsynError(f"{path}: {cell.name} has ports {' '.join(ports)}, but the schematic {' '.join(cell.ports)}")
    if not re.search(r"(?im)^\s*\.ends\b", text):
        raise AtsynError(f"{path}: the subcircuit {cell.name} has no .ends")


def instance(cell, copy, nodes):
    """One copy of the cell, its supply on a source of its own so that its current can be read alone."""
    wired = dict(nodes, VDD=f"vdd_{copy}", VSS="0")
    missing = [port for port in cell.ports if port not in wired]
    if missing:
        raise AtsynError(f"{cell.name}: the deck connects no node to {', '.join(missing)}")
    return [f"Vdd_{copy} vdd_{copy} 0 {{supply}}",
            f"X{copy} {' '.join(wired[port] for port in cell.ports)} {cell.name}"]


def row(cell, pin, side, slew_index, slew, loads):
    moved = function.response(cell.trees, pin, side)
    if not moved:
        return None
    ramp = slew / (UPPER - LOWER)
    half = ramp + SETTLE + SETTLE_PER_FARAD * max(loads)
    times = (START, START + half, START + 2 * half)
    return Row(cell.name, pin, tuple(side), slew_index, float(slew), tuple(float(load) for load in loads),
               tuple(sorted(moved.items())), times)


def row_deck(cell, row):
    ramp = row.slew / (UPPER - LOWER)
    rise_at, fall_at, end = row.times
    side = dict(row.side)
    lines = [
        f"* {cell.name} {row.pin} rise and fall with {row.side_text}, slew {row.slew * 1e9:g} ns, one copy a load",
        f".include {Path(cell.netlist).resolve()}",
        OPTIONS,
        "",
        "* straight ramp up, then down, both rail to rail",
        f"Vdrive drive 0 pwl(0 0 {rise_at:.6g} 0 {rise_at + ramp:.6g} {{supply}} {fall_at:.6g} {{supply}} {fall_at + ramp:.6g} 0)",
        "Vhigh high 0 {supply}",
    ]
    measures = []

    def measure(text):
        measures.append(text.split()[2])
        lines.append(text)

    for copy, load in enumerate(row.loads):
        nodes = {pin: ("high" if level else "0") for pin, level in side.items()}
        nodes[row.pin] = f"in_{copy}"
        nodes.update({output: node(output, copy) for output in cell.outputs})
        lines += ["", f"* copy {copy}, {load * 1e12:g} pF",
                  f"Vprobe_{copy} drive in_{copy} 0", *instance(cell, copy, nodes)]
        lines += [f"Cload_{output.lower()}_{copy} {node(output, copy)} 0 {load:.6g}" for output in cell.outputs]

        for at, instant in enumerate(row.times):
            measure(f".meas tran rest{at}_{copy} find i(vdd_{copy}) at={instant:.6g}")
        for input_edge, (start, stop) in zip(EDGES, ((rise_at, fall_at), (fall_at, end))):
            tag = input_edge[0]
            measure(f".meas tran energy_{tag}_{copy} integ i(vdd_{copy}) from={start:.6g} to={stop:.6g}")
            measure(f".meas tran charge_{tag}_{copy} integ i(vprobe_{copy}) from={start:.6g} to={stop:.6g}")
            for output, rise_edge in row.moved:
                edge = output_edge(rise_edge, input_edge)
                net = node(output, copy)
                first, second = (LOWER, UPPER) if edge == "rise" else (UPPER, LOWER)
                suffix = f"{output.lower()}_{tag}_{copy}"
                measure(f".meas tran delay_{suffix} trig v(drive) val={{supply/2}} {input_edge}=1"
                        f" targ v({net}) val={{supply/2}} {edge}=1 td={start:.6g}")
                measure(f".meas tran slew_{suffix} trig v({net}) val={{{first}*supply}} {edge}=1 td={start:.6g}"
                        f" targ v({net}) val={{{second}*supply}} {edge}=1 td={start:.6g}")
                measure(f".meas tran final_{suffix} find v({net}) at={stop:.6g}")

    # a little past the last measure, which ngspice otherwise may find out of its interval
    lines += ["", f".tran {STEP:.6g} {end + STEP:.6g}", ".end", ""]
    return Deck(cell.name, row.name, "\n".join(lines), tuple(measures))


def rest_deck(cell):
    """Every input state at rest, one copy each, for leakage and a check of the function. Each input held
    high has a source of its own, because gate leakage from the inputs counts as the cell's."""
    lines = [f"* {cell.name} every input state at rest", f".include {Path(cell.netlist).resolve()}", OPTIONS]
    measures = []
    for copy, state in enumerate(function.states(cell.inputs)):
        nodes = {pin: (f"{pin.lower()}_{copy}" if level else "0") for pin, level in state.items()}
        nodes.update({output: node(output, copy) for output in cell.outputs})
        lines += ["", f"* copy {copy}, {function.condition(state)}", *instance(cell, copy, nodes)]
        lines += [f"Vin_{pin.lower()}_{copy} {pin.lower()}_{copy} 0 {{supply}}" for pin, level in state.items() if level]
        probes = {f"supply_{copy}": f"i(vdd_{copy})"}
        probes.update({f"input_{pin.lower()}_{copy}": f"i(vin_{pin.lower()}_{copy})" for pin, level in state.items() if level})
        probes.update({f"level_{output.lower()}_{copy}": f"v({node(output, copy)})" for output in cell.outputs})
        for name, probe in probes.items():
            lines.append(f".meas tran {name} find {probe} at=1n")
            measures.append(name)
    lines += ["", ".tran 10p 1n", ".end", ""]
    return Deck(cell.name, "rest", "\n".join(lines), tuple(measures))
