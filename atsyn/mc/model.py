"""The kit's mismatch model for the low-voltage devices: sigmas, their area scaling, and our wrapper subcircuit."""

import dataclasses
import re
from pathlib import Path

from atsyn import kit
from atsyn.errors import AtsynError
from atsyn.netlist import value

SIGMA_FILE = "sg13g2_moslv_mismatch.lib"
MODEL_FILE = "sg13g2_moslv_mod_mismatch.lib"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("delvto", "factuo", "dw", "dl")

# our wrapper's name for each kit model, and its parameter for each deviation
WRAPPERS = {model: model.replace("sg13_", "atsyn_mc_") for model in MODELS}
SHIFTS = {"delvto": "vt_shift", "factuo": "mobility_shift", "dw": "width_shift", "dl": "length_shift"}

# How the kit's mismatch subcircuits draw each parameter. The driver reproduces exactly these forms, so a kit
# line of any other form stops it. Each group 1 is the kit's sigma parameter.
SWITCH = r",\s*\(mm_ok != 1 \? 0 : 1\)\)'$"
AREA = r"/sqrt\(m\*l\*w\*1e12\)"
FORMS = {
    "dw": (re.compile(r"^\+\s*w='agauss\(w,\s*(\w+)" + SWITCH), "+ w='w+width_shift'"),
    "dl": (re.compile(r"^\+\s*l='agauss\(l,\s*(\w+)" + SWITCH), "+ l='l+length_shift'"),
    "delvto": (re.compile(r"^\+\s*delvto='agauss\(0,\s*(\w+)" + AREA + SWITCH), "+ delvto='vt_shift'"),
    "factuo": (re.compile(r"^\+\s*factuo='agauss\(1,\s*(\w+)" + AREA + SWITCH), "+ factuo='1+mobility_shift'"),
}
SCALED = {"delvto": True, "factuo": True, "dw": False, "dl": False}
NEW_PARAMETERS = "+ " + " ".join(f"{name}=0" for name in SHIFTS.values())

PARAM_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Sigma:
    model: str
    parameter: str  # delvto, factuo, dw or dl
    name: str  # the kit's parameter
    value: float  # delvto in V and factuo as a share, both at 1 um2 of gate; dw and dl in m
    scaled: bool  # divided by sqrt(m W L) with W and L in um
    source: str  # file:line: text of the value
    form: str  # file:line: text of the kit's draw


@dataclasses.dataclass(frozen=True)
class Model:
    sigmas: dict  # (model, parameter): Sigma
    wrapper: str  # subcircuit text of both wrappers

    def sigma(self, model, parameter):
        return self.sigmas[(model, parameter)]


def where(path, number, line):
    return f"{path}:{number}: {line.strip()}"


def subcircuit(lines, name, path):
    """Line numbers and text of one .subckt block, .subckt to .ends."""
    start = next((index for index, line in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise AtsynError(f"{path} has no .subckt {name}")
    stop = next((index for index in range(start + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[index], re.I)), None)
    if stop is None:
        raise AtsynError(f"{path}: .subckt {name} has no .ends")
    return [(index + 1, lines[index]) for index in range(start, stop + 1)]


def read_forms(path, model):
    """The kit's sigma name and source line for each parameter of one model, and our wrapper made from the same block."""
    block = subcircuit(Path(path).read_text().splitlines(), model, path)
    instances = sum(1 for _, line in block if re.match(r"^\s*N", line))
    if not instances:
        raise AtsynError(f"{path}: .subckt {model} instantiates no PSP model")

    found = {parameter: [] for parameter in PARAMETERS}
    wrapper = []
    for number, line in block:
        text = line.rstrip()
        matched = None
        for parameter, (form, replacement) in FORMS.items():
            hit = form.match(text.strip())
            if hit:
                matched = parameter
                found[parameter].append((hit.group(1), where(path, number, text)))
                wrapper.append("              " + replacement)
        if matched:
            continue
        if "agauss" in text or "gauss(" in text:
            raise AtsynError(f"{where(path, number, text)}: a mismatch draw of a form the driver does not reproduce")
        if text.strip() and not text.lstrip().startswith("*"):
            wrapper.append(text)

    forms = {}
    for parameter, hits in found.items():
        if len(hits) != instances:
            raise AtsynError(f"{path}: .subckt {model} draws {parameter} on {len(hits)} of its {instances} PSP instances")
        names = {name for name, _ in hits}
        if len(names) != 1:
            raise AtsynError(f"{path}: .subckt {model} draws {parameter} from {', '.join(sorted(names))}")
        forms[parameter] = hits[0]

    # the header keeps the kit's parameters, and ours follow them
    wrapper[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){model}\b", rf"\g<1>{WRAPPERS[model]}", wrapper[0])
    header = 1
    while header < len(wrapper) and wrapper[header].lstrip().startswith("+"):
        header += 1
    wrapper.insert(header, NEW_PARAMETERS)
    return forms, "\n".join(wrapper) + "\n"


def read_values(path, names):
    """The value and source line of each named .param in the kit's sigma file."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        mentioned = [name for name in names if re.search(rf"\b{name}\b", line)]
        if not mentioned or line.lstrip().startswith("*"):
            continue
        found = PARAM_LINE.match(line)
        if not found or found.group(1) not in names:
            raise AtsynError(f"{where(path, number, line)}: can't read the sigma {mentioned[0]} from this line")
        name = found.group(1)
        try:
            number_value = value(found.group(2), where(path, number, line))
        except AtsynError:
            raise AtsynError(f"{where(path, number, line)}: can't read the sigma {name} from this line") from None
        if not number_value > 0:
            raise AtsynError(f"{where(path, number, line)}: the sigma {name} must be positive")
        if name in values:
            raise AtsynError(f"{where(path, number, line)}: {name} is set a second time; first at {values[name][1]}")
        values[name] = (number_value, where(path, number, line))
    missing = [name for name in names if name not in values]
    if missing:
        raise AtsynError(f"{path} sets no {', '.join(missing)}")
    return values


def read(sigma_file=None, model_file=None):
    """Sigmas from the kit's mismatch files (or copies of them), each with the lines it came from."""
    models = kit.models_dir()
    sigma_file = Path(sigma_file or models / SIGMA_FILE)
    model_file = Path(model_file or models / MODEL_FILE)
    for path in (sigma_file, model_file):
        if not path.is_file():
            raise AtsynError(f"no mismatch file {path}")

    forms, wrappers = {}, []
    for model in MODELS:
        model_forms, text = read_forms(model_file, model)
        forms[model] = model_forms
        wrappers.append(text)

    names = sorted({name for model_forms in forms.values() for name, _ in model_forms.values()})
    values = read_values(sigma_file, names)
    sigmas = {}
    for model, model_forms in forms.items():
        for parameter, (name, form) in model_forms.items():
            number, source = values[name]
            sigmas[(model, parameter)] = Sigma(model, parameter, name, number, SCALED[parameter], source, form)
    return Model(sigmas, "\n".join(wrappers))
