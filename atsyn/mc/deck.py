"""Bench decks of several samples: each sample is a copy of the bench in its own subcircuit, with its own cell copies."""

import dataclasses
import re
from pathlib import Path

from atsyn.errors import AtsynError
from atsyn.mc.draws import Device
from atsyn.mc.model import MODELS, SHIFTS, WRAPPERS, PARAMETERS
from atsyn.netlist import value

# dot lines that hold for the whole deck, once
GLOBAL = (".param", ".option", ".options", ".tran", ".dc", ".ac", ".op", ".noise", ".model", ".func", ".global", ".csparam")
# .meas words that a measure may not be called, because renaming it would rename them too
MEASURE_WORDS = {"trig", "targ", "val", "rise", "fall", "cross", "td", "at", "find", "when", "from", "to", "param", "par",
                 "last", "avg", "rms", "min", "max", "pp", "integ", "integral", "deriv", "derivative", "goal", "weight"}
# a .param line that sets only vdd or supply to a plain number
SUPPLY_DEFAULT = re.compile(r"(?i)^\.param\s+(vdd|supply)\s*=\s*[-+]?[\d.]+(e[-+]?\d+)?\s*$")
REFERENCE = re.compile(r"(?<![\w.])([vi])\(\s*([^()]*?)\s*\)|(?<![\w.])([a-z_][\w.]*)", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Transistor:
    """One kit device line of a cell."""
    name: str
    nodes: tuple  # drain, gate, source, bulk
    model: str
    parameters: tuple  # the line's own name=value words


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    header: str  # the .subckt line, continuations joined
    body: tuple  # text lines and Transistors, in order
    path: str

    @property
    def transistors(self):
        return [line for line in self.body if isinstance(line, Transistor)]


@dataclasses.dataclass(frozen=True)
class Measure:
    analysis: str
    name: str
    rest: str


@dataclasses.dataclass(frozen=True)
class Bench:
    title: str
    path: str
    settings: tuple  # GLOBAL lines
    subcircuits: tuple  # the bench's own .subckt blocks, as text
    elements: tuple  # element lines
    initial: tuple  # .ic and .nodeset lines
    measures: tuple

    @property
    def measure_names(self):
        return [measure.name for measure in self.measures]


def logical_lines(text, path):
    """(line number, text) with continuations joined and comments left out."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]\s|^[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AtsynError(f"{path}:{number}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def transistor(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = tuple(word for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise AtsynError(f"{where}: a kit device needs drain, gate, source, bulk and model, not {' '.join(words[1:])!r}")
    names = [word.split("=", 1)[0].lower() for word in parameters]
    for wanted in ("w", "l"):
        if wanted not in names:
            raise AtsynError(f"{where}: {words[0]} has no {wanted}")
    for word in parameters:
        key, _, text = word.partition("=")
        if key.lower() in set(SHIFTS.values()):
            raise AtsynError(f"{where}: {words[0]} sets {key}, which is the driver's own")
        if not text:
            raise AtsynError(f"{where}: can't read the parameter {word!r}")
    return Transistor(words[0], tuple(nodes[:4]), nodes[4].lower(), parameters)


def parameter(device, name, default, where):
    for word in device.parameters:
        key, _, text = word.partition("=")
        if key.lower() == name:
            return value(text.strip("'{}"), where)
    return default


def read_cells(path):
    """Every .subckt of a netlist file, with its kit devices picked out."""
    path = Path(path)
    if not path.is_file():
        raise AtsynError(f"no netlist {path}")
    cells, current, header, body = {}, None, "", []
    for number, line in logical_lines(path.read_text(), path):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise AtsynError(f"{where}: .subckt inside .subckt {current}")
            current, header, body = words[1], line, []
        elif keyword == ".ends":
            if not current:
                raise AtsynError(f"{where}: .ends without .subckt")
            cells[current.lower()] = Cell(current, header, tuple(body), str(path))
            current = None
        elif keyword == ".end":
            break
        elif not current:
            raise AtsynError(f"{where}: {words[0]} outside any .subckt; the netlist must hold subcircuits only")
        elif keyword[0] == "x" and model_of(line) in MODELS:
            body.append(transistor(words, where))
        elif keyword[0] == "x" and re.match(r"sg13_\w*mos", model_of(line)):
            raise AtsynError(f"{where}: the driver draws mismatch for {' and '.join(MODELS)} only, not {model_of(line)}")
        else:
            body.append(line)
    if current:
        raise AtsynError(f"{path}: .subckt {current} has no .ends")
    if not cells:
        raise AtsynError(f"{path}: no .subckt found")

    # flat cells only, so that every device of a copy has one draw
    for cell in cells.values():
        for line in cell.body:
            if isinstance(line, str) and line[0] in "xX" and model_of(line) in cells:
                raise AtsynError(f"{path}: {cell.name} instantiates {model_of(line)}; the driver needs flat cells")
    if not any(cell.transistors for cell in cells.values()):
        raise AtsynError(f"{path} holds no {' or '.join(MODELS)} device")
    return cells


def read_bench(path, cells):
    path = Path(path)
    if not path.is_file():
        raise AtsynError(f"no bench deck {path}")
    text = path.read_text()
    title = text.splitlines()[0].strip() if text.strip() else ""
    if not title:
        raise AtsynError(f"{path}: a deck starts with its title line")
    lines = logical_lines("\n".join(text.splitlines()[1:]), path)

    settings, subcircuits, elements, initial, measures = [], [], [], [], []
    inside = None
    for number, line in lines:
        number += 1
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if inside is not None:
            inside.append(line)
            if keyword == ".ends":
                name = inside[0].split()[1].lower()
                # a copy of a cell under test is dropped; the netlist's own is used
                if name not in cells:
                    subcircuits.append("\n".join(inside))
                inside = None
            continue
        if keyword == ".subckt":
            inside = [line]
        elif keyword == ".end":
            break
        elif keyword == ".lib":
            # the corner's model section stands in for the bench's
            continue
        elif keyword in (".control", ".endc", ".print", ".plot", ".save", ".probe"):
            raise AtsynError(f"{where}: {words[0]} is not supported; the driver reads every figure from .meas lines")
        elif keyword in (".include", ".inc"):
            raise AtsynError(f"{where}: the driver supplies the models and cells; a bench includes nothing")
        elif keyword == ".temp":
            raise AtsynError(f"{where}: the corner sets the temperature")
        elif keyword in GLOBAL:
            if keyword == ".param" and re.search(r"(?i)(^|\s)(vdd|supply)\s*=", line[len(words[0]):]):
                # A bench may keep a supply default for other runs, as signoff's corner overrides it too. It is
                # dropped only when the line sets nothing else, so that no other parameter is lost with it.
                if not SUPPLY_DEFAULT.match(line):
                    raise AtsynError(f"{where}: the corner sets vdd and supply; keep a default for them on a "
                                     f".param line of its own")
                continue
            settings.append(line)
        elif keyword in (".ic", ".nodeset"):
            initial.append(line)
        elif keyword in (".meas", ".measure"):
            if len(words) < 4:
                raise AtsynError(f"{where}: can't read the measure {line!r}")
            name = words[2].lower()
            if name in MEASURE_WORDS:
                raise AtsynError(f"{where}: a measure may not be called {words[2]}")
            measures.append(Measure(words[1], name, " ".join(words[3:])))
        elif keyword.startswith("."):
            raise AtsynError(f"{where}: the driver can't copy {words[0]}")
        else:
            elements.append(line)
    if inside is not None:
        raise AtsynError(f"{path}: .subckt {inside[0].split()[1]} has no .ends")
    names = [measure.name for measure in measures]
    if len(set(names)) != len(names):
        raise AtsynError(f"{path}: two measures share a name")
    if not measures:
        raise AtsynError(f"{path} has no .meas line, so a sample would give no figure")
    bench = Bench(title, str(path), tuple(settings), tuple(subcircuits), tuple(elements), tuple(initial), tuple(measures))
    if not instances(bench, cells):
        raise AtsynError(f"{path} instantiates none of {', '.join(cell.name for cell in cells.values())}")
    return bench


def model_of(line):
    return [word for word in line.split() if "=" not in word][-1].lower()


def instances(bench, cells):
    """The bench's instances of cells under test, as (instance name, cell)."""
    return [(line.split()[0], cells[model_of(line)]) for line in bench.elements
            if line[0] in "xX" and model_of(line) in cells]


def devices(bench, cells):
    """Every kit device under test, in bench order, each named by its instance path."""
    found = []
    for instance, cell in instances(bench, cells):
        for device in cell.transistors:
            where = f"{cell.path}: {device.name}"
            found.append(Device(f"{instance}.{device.name}", device.model,
                                parameter(device, "w", None, where), parameter(device, "l", None, where),
                                parameter(device, "m", 1.0, where), parameter(device, "mm_ok", 1.0, where) == 1.0))
    return found


def copy_name(tag):
    return f"atsyn_mc_copy_{tag}"


def copy_instance(tag):
    return f"xmc_{tag}"


def measure_name(name, tag):
    return f"{name}__{tag}"


def rename(text, tag, measures):
    """Node and source references of one copy, and its measures' own names."""
    instance = copy_instance(tag)

    def replace(found):
        if found.group(1):
            kind, names = found.group(1).lower(), [name.strip() for name in found.group(2).split(",")]
            if kind == "v":
                names = [name if name.lower() in ("0", "gnd") else f"{instance}.{name}" for name in names]
            else:
                names = [f"{name[0]}.{instance}.{name}" for name in names]
            return f"{found.group(1)}({','.join(names)})"
        word = found.group(3)
        return measure_name(word, tag) if word.lower() in measures else word

    return REFERENCE.sub(replace, text)


def device_line(device, wrapper, deviations):
    shifts = " ".join(f"{SHIFTS[name]}={deviation:.9g}" for name, deviation in zip(PARAMETERS, deviations))
    return f"{device.name} {' '.join(device.nodes)} {wrapper} {' '.join(device.parameters)} {shifts}"


def cell_copy(cell, name, deviations):
    """The cell under a new name, its kit devices on our wrapper with one row of deviations each, or left as they are."""
    header = re.sub(r"(?i)^(\.subckt\s+)\S+", lambda found: found.group(1) + name, cell.header)
    lines, row = [header], 0
    for line in cell.body:
        if isinstance(line, Transistor):
            if deviations is None:
                lines.append(f"{line.name} {' '.join(line.nodes)} {line.model} {' '.join(line.parameters)}")
            else:
                lines.append(device_line(line, WRAPPERS[line.model], deviations[row]))
            row += 1
        else:
            lines.append(line)
    lines.append(".ends")
    return lines


def build(bench, cells, copies, wrapper="", note=""):
    """One deck of many copies of the bench. Each copy is (tag, deviations by device in devices() order, or None)."""
    measures = set(bench.measure_names)
    lines = [bench.title, f"* {note}" if note else "* bench copies made by atsyn mc", ".param vdd='supply'"]
    if any(deviations is not None for _, deviations in copies):
        lines.append(wrapper.rstrip())
    lines += list(bench.subcircuits) + list(bench.settings)
    found = instances(bench, cells)
    for tag, deviations in copies:
        start = 0
        renamed = {}
        for instance, cell in found:
            name = f"{cell.name}__{tag}__{instance}".lower()
            count = len(cell.transistors)
            rows = None if deviations is None else deviations[start:start + count]
            lines += cell_copy(cell, name, rows)
            renamed[instance.lower()] = name
            start += count
        lines.append(f".subckt {copy_name(tag)}")
        for line in bench.elements:
            if line.split()[0].lower() in renamed:
                model = model_of(line)
                words = line.split()
                at = max(index for index, word in enumerate(words) if word.lower() == model)
                words[at] = renamed[line.split()[0].lower()]
                line = " ".join(words)
            lines.append(line)
        lines += [".ends", f"{copy_instance(tag)} {copy_name(tag)}"]
        lines += [rename(line, tag, measures) for line in bench.initial]
        for measure in bench.measures:
            lines.append(f".meas {measure.analysis} {measure_name(measure.name, tag)} {rename(measure.rest, tag, measures)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def figures(values, tag, names):
    """One copy's measures by their bench names; a measure that failed is absent."""
    return {name: values[measure_name(name, tag)] for name in names if measure_name(name, tag) in values}
