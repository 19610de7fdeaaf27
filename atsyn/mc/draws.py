"""Per-device mismatch draws, each sample from its own NumPy generator seeded with the sample number."""

import dataclasses

import numpy as np

from atsyn.errors import AtsynError
from atsyn.mc.model import PARAMETERS

UNITS = {"delvto": (1e3, "mV"), "factuo": (1e2, "%"), "dw": (1e9, "nm"), "dl": (1e9, "nm")}


@dataclasses.dataclass(frozen=True)
class Device:
    path: str  # bench instance and device, xdut.XM1
    model: str
    w: float  # m
    l: float  # m
    m: float
    drawn: bool  # the kit leaves devices with mm_ok other than 1 without mismatch


@dataclasses.dataclass(frozen=True)
class Shift:
    """A deviation added to one device's draw in one sample."""
    sample: int
    device: str
    parameter: str
    value: float


@dataclasses.dataclass(frozen=True)
class Draw:
    sample: int
    devices: tuple
    deviations: np.ndarray  # devices by PARAMETERS: V, factor, m, m
    sigmas: np.ndarray  # the same, in units of each device's sigma
    shifted: frozenset  # (device index, parameter index) with a forced shift


def scale(device, model):
    """One sigma of each parameter for this device; delvto and factuo shrink with the root of the gate area."""
    area = device.m * device.w * device.l * 1e12
    if not area > 0:
        raise AtsynError(f"{device.path} has no gate area (m {device.m:g}, w {device.w:g} m, l {device.l:g} m)")
    sigmas = [model.sigma(device.model, parameter) for parameter in PARAMETERS]
    return np.array([sigma.value / np.sqrt(area) if sigma.scaled else sigma.value for sigma in sigmas])


def draw(sample, devices, model, shifts=()):
    if sample < 1:
        raise AtsynError(f"sample numbers start at 1, not {sample}")
    devices = tuple(devices)
    generator = np.random.default_rng(sample)
    normal = generator.standard_normal((len(devices), len(PARAMETERS)))
    normal[[not device.drawn for device in devices]] = 0.0
    scales = np.array([scale(device, model) for device in devices]).reshape(len(devices), len(PARAMETERS))
    deviations = normal * scales

    index = {device.path.lower(): number for number, device in enumerate(devices)}
    shifted = set()
    for shift in shifts:
        if shift.sample != sample:
            continue
        if shift.device.lower() not in index:
            raise AtsynError(f"sample {sample} shifts {shift.device}, but the bench has no such device; "
                             f"it has {', '.join(device.path for device in devices)}")
        if shift.parameter not in PARAMETERS:
            raise AtsynError(f"unknown mismatch parameter {shift.parameter!r}; known: {', '.join(PARAMETERS)}")
        at = (index[shift.device.lower()], PARAMETERS.index(shift.parameter))
        deviations[at] += shift.value
        shifted.add(at)
    return Draw(sample, devices, deviations, deviations / scales, frozenset(shifted))


def largest(found, count=5):
    """The count largest deviations of a sample in sigmas, as (device, parameter, deviation, sigmas, shifted)."""
    order = np.argsort(-np.abs(found.sigmas), axis=None, kind="stable")[:count]
    rows = []
    for flat in order:
        device, parameter = np.unravel_index(flat, found.sigmas.shape)
        rows.append((found.devices[device].path, PARAMETERS[parameter], float(found.deviations[device, parameter]),
                     float(found.sigmas[device, parameter]), (device, parameter) in found.shifted))
    return rows


def describe(row):
    path, parameter, deviation, sigmas, shifted = row
    factor, unit = UNITS[parameter]
    text = f"{path} {parameter} {deviation * factor:+.2f} {unit} ({sigmas:+.1f} sigma)"
    return text + " forced" if shifted else text
