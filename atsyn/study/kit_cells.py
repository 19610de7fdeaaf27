"""The kit side of a comparison: the kit cells, their extraction by signoff, and one subcircuit with our cell's ports."""

import json
import re
import subprocess
import tomllib
from pathlib import Path

from atsyn import function, kit
from atsyn.goals import kit_size
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "atsyn.toml"
SUPPLIES = ("VDD", "VSS")


def subckt_ports(path, name):
    """Ports of the subcircuit name in a netlist file, in order."""
    path = Path(path)
    if not path.is_file():
        raise AtsynError(f"no netlist {path}")
    heads = re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s([^\n]*)$", path.read_text(errors="replace"))
    if len(heads) != 1:
        raise AtsynError(f"{path} holds {len(heads)} subcircuits named {name}, not one")
    return [word for word in heads[0].split() if "=" not in word]


# synthesis

def verilog(name, inputs, trees):
    outputs = list(trees)
    lines = [f"module {name}({', '.join([*inputs, *outputs])});", f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};"]
    lines += [f"  assign {output} = {function.spell(tree, 'verilog')};" for output, tree in trees.items()]
    return "\n".join(lines + ["endmodule", ""])


def synthesise(name, inputs, trees, folder, corner="typ_1p20V_25C"):
    """The kit cells that Yosys and ABC map the functions to with the kit's Liberty, as (cell, {pin: net})
    with our port names on the ports' nets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source, netlist, statistics = folder / f"{name}.v", folder / f"{name}.json", folder / f"{name}.stat"
    source.write_text(verilog(name, inputs, trees))
    library = kit.stdcell_lib(corner)
    script = (f"read_verilog {source.name}; synth -top {name}; dfflibmap -liberty {library}; abc -liberty {library}; "
              f"opt_clean; tee -q -o {statistics.name} stat -liberty {library}; write_json {netlist.name}")
    try:
        finished = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise AtsynError("yosys is not on PATH; the kit mapping needs it") from None
    (folder / f"{name}.yosys.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        said = next((line for line in (finished.stderr + finished.stdout).splitlines() if "ERROR" in line), "no error line")
        raise AtsynError(f"yosys exited with {finished.returncode} mapping {name}: {said}")
    return mapped(json.loads(netlist.read_text()), name)


def mapped(netlist, name):
    """Instances of a Yosys JSON netlist, each net named for its port or for its bit."""
    try:
        module = netlist["modules"][name]
    except KeyError:
        raise AtsynError(f"the Yosys netlist holds no module {name}") from None
    nets = {}
    for port, entry in module["ports"].items():
        if len(entry["bits"]) != 1:
            raise AtsynError(f"{name} port {port} is {len(entry['bits'])} bits wide")
        bit = entry["bits"][0]
        if bit in nets:
            raise AtsynError(f"Yosys joined ports {nets[bit]} and {port} of {name}; a wire between ports needs a buffer")
        if not isinstance(bit, int):
            raise AtsynError(f"Yosys ties port {port} of {name} to {bit}; a constant output needs a tie cell")
        nets[bit] = port
    instances = []
    for entry in module["cells"].values():
        if not entry["type"].startswith("sg13g2_"):
            raise AtsynError(f"Yosys left a {entry['type']} in {name}, which is no kit cell")
        pins = {}
        for pin, bits in entry["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise AtsynError(f"{entry['type']} pin {pin} in {name} is tied to {bits}; a tie needs a cell")
            pins[pin] = nets.get(bits[0], f"n{bits[0]}")
        instances.append((entry["type"], pins))
    if not instances:
        raise AtsynError(f"Yosys mapped {name} to no cell")
    return sorted(instances, key=lambda instance: (instance[0], sorted(instance[1].items())))


def wired(cell, netlist, ports, renamed=(), tied=()):
    """One kit cell on our ports: a pin renamed to ours, a pin tied to a supply, or a pin of the same name."""
    renamed, tied = dict(renamed), dict(tied)
    pins = {}
    for pin in subckt_ports(netlist, cell):
        if pin in SUPPLIES:
            continue
        net = tied.get(pin) or renamed.get(pin) or (pin if pin in ports else None)
        if net is None:
            raise AtsynError(f"{cell} pin {pin} is neither renamed to a port of ours nor tied")
        pins[pin] = net
    return [(cell, pins)]


# extraction

def extract(names, folder):
    """Extract kit cells with signoff, with the same parasitics as our library's cells."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parasitics = tomllib.loads(CONFIG.read_text())["library"]["parasitics"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise AtsynError(f"can't read library.parasitics from {CONFIG}: {error}") from None
    config = folder / "kit_cells.toml"
    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"']
    for name in names:
        lines += ["", "[[cell]]", f'name = "{name}"', f'parasitics = "{parasitics}"']
    config.write_text("\n".join(lines) + "\n")
    extracted = folder / "extracted"
    command = ["signoff", "extract", str(config), *names, "--to", str(extracted)]
    try:
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise AtsynError("signoff is not on PATH; the kit cells are extracted with it") from None
    if finished.returncode != 0:
        said = "; ".join(line for line in finished.stdout.splitlines() if line.startswith("FAIL")) or finished.stderr.strip()
        raise AtsynError(f"signoff extract failed on the kit cells: {said}")
    return {name: extracted / f"{name}.spice" for name in names}


# one subcircuit with our ports

def wrapper(name, ports, instances, netlists, complements=()):
    """A subcircuit called name with our ports, holding the kit instances, each as (cell, {kit pin: net}).
    An output in complements is made by an ideal inverter from the output it complements."""
    lines = [f"* {name}: kit cells extracted by signoff, wired to the ports of our cell"]
    lines += [f".include {Path(netlists[cell]).resolve()}" for cell in sorted({cell for cell, _pins in instances})]
    lines += ["", f".subckt {name} {' '.join(ports)}"]
    reached = set()
    for index, (cell, pins) in enumerate(instances):
        order = subckt_ports(netlists[cell], cell)
        missing = [pin for pin in order if pin not in pins and pin not in SUPPLIES]
        if missing or set(pins) - set(order):
            raise AtsynError(f"{cell} in {name} has ports {' '.join(order)}, but is wired on {' '.join(sorted(pins))}")
        nets = [pins.get(pin, pin) for pin in order]
        reached.update(nets)
        lines.append(f"X{index} {' '.join(nets)} {cell}")
    for output, source in complements:
        lines.append(f"B{output.lower()} {output} VSS v=v(VDD,VSS)-v({source},VSS)")
        reached.add(output)
    unreached = [port for port in ports if port not in reached]
    if unreached:
        raise AtsynError(f"{name}: no kit cell reaches {', '.join(unreached)}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def area(instances, lef_path=None):
    """Sum of the kit cells' LEF areas, um2."""
    total = 0.0
    for cell, _pins in instances:
        width, height = kit_size(cell, lef_path)
        total += width * height
    return total
