"""Reading a cell's sized SPICE subcircuit."""

import dataclasses
import re
from pathlib import Path

from atsyn.errors import AtsynError

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
# the bulk of each device kind
BULKS = {"n": "VSS", "p": "VDD"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum]?)$", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w: int  # nm
    l: int  # nm
    model: str


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list
    path: str = ""

    def direction(self, port):
        if port in ("VDD", "VSS"):
            return "inout"
        on_diffusion = any(port in (device.drain, device.source) for device in self.devices)
        return "output" if on_diffusion else "input"

    @property
    def inputs(self):
        return [port for port in self.ports if self.direction(port) == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.direction(port) == "output"]


def value(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise AtsynError(f"{where}: can't read the number {text!r}")
    suffix = found.group(2).lower()
    return float(found.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def to_nm(metres, where):
    nm = metres * 1e9
    if abs(nm - round(nm)) > 1e-3:
        raise AtsynError(f"{where}: {metres} m is not a whole number of nanometres")
    return int(round(nm))


def _logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AtsynError(f"{path}:{number}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def parse(text, path="<text>", name=None):
    """The one subcircuit in text (or the one called name)."""
    cells = {}
    current = None
    for number, line in _logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise AtsynError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise AtsynError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise AtsynError(f"{where}: a port is named twice in {words[1]}")
            current = Cell(words[1], ports, [], str(path))
        elif keyword == ".ends":
            if not current:
                raise AtsynError(f"{where}: .ends without .subckt")
            cells[current.name] = current
            current = None
        elif keyword.startswith("."):
            if keyword in (".pininfo", ".param", ".global", ".include", ".lib", ".end"):
                continue
            raise AtsynError(f"{where}: atsyn can't read {words[0]}")
        elif keyword[0] in "xm":
            if not current:
                raise AtsynError(f"{where}: a device outside any .subckt")
            current.devices.append(_device(words, where))
        else:
            raise AtsynError(f"{where}: can't read {line!r}; only MOS devices (X or M lines) are allowed")
    if current:
        raise AtsynError(f"{path}: .subckt {current.name} has no .ends")
    if not cells:
        raise AtsynError(f"{path}: no .subckt found")
    if name is None:
        if len(cells) > 1:
            raise AtsynError(f"{path}: {len(cells)} subcircuits; name the one wanted")
        name = next(iter(cells))
    if name not in cells:
        raise AtsynError(f"{path}: no .subckt {name}")
    cell = cells[name]
    _check(cell, path)
    return cell


def _device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(nodes) != 5:
        raise AtsynError(f"{where}: a MOS line needs drain, gate, source, bulk and model, not {' '.join(words[1:])!r}")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise AtsynError(f"{where}: unknown device model {model!r}; atsyn draws {', '.join(MODELS)}")
    values = {}
    for param in params:
        key, _, text = param.partition("=")
        if not key or not text:
            raise AtsynError(f"{where}: can't read the parameter {param!r}")
        values[key.lower()] = text
    for key in values:
        if key not in ("w", "l", "m", "ng", "nf", "ad", "as", "pd", "ps"):
            raise AtsynError(f"{where}: unknown parameter {key!r}")
    if "w" not in values or "l" not in values:
        raise AtsynError(f"{where}: a device needs w and l")
    for key in ("m", "ng", "nf"):
        if key in values and value(values[key], where) != 1:
            raise AtsynError(f"{where}: {key}={values[key]} is not supported; draw parallel devices as lines of their own")
    name = words[0][1:] if words[0][0] in "xX" else words[0]
    return Device(name, MODELS[model], drain, gate, source, bulk,
                  to_nm(value(values["w"], where), where), to_nm(value(values["l"], where), where), model)


def _check(cell, path):
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise AtsynError(f"{path}: {cell.name} has no port {supply}")
    if not cell.devices:
        raise AtsynError(f"{path}: {cell.name} has no devices")
    used = {net for device in cell.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in cell.ports:
        if port not in used:
            raise AtsynError(f"{path}: port {port} of {cell.name} connects to no device")
    for device in cell.devices:
        if device.bulk != BULKS[device.kind]:
            raise AtsynError(f"{path}: {device.name}'s bulk is {device.bulk}, but a {device.model} in a row cell sits on {BULKS[device.kind]}")
    names = [device.name for device in cell.devices]
    if len(set(names)) != len(names):
        raise AtsynError(f"{path}: two devices share a name")
    for port in cell.ports:
        if port not in ("VDD", "VSS") and not any(port in (device.drain, device.gate, device.source) for device in cell.devices):
            raise AtsynError(f"{path}: port {port} of {cell.name} reaches only a bulk")

    # internal nets: driven, and going somewhere
    terminals = {}
    for device in cell.devices:
        for role, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source)):
            terminals.setdefault(net, []).append(role)
    for net, roles in sorted(terminals.items()):
        if net in cell.ports:
            continue
        if "gate" in roles and not {"drain", "source"} & set(roles):
            raise AtsynError(f"{path}: nothing drives {net} in {cell.name}; is it a missing port?")
        if len(roles) == 1:
            raise AtsynError(f"{path}: {net} in {cell.name} reaches one terminal only; is it a missing port?")


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise AtsynError(f"no netlist {path}")
    return parse(path.read_text(), path, name)
