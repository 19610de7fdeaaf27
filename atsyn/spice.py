"""Batch ngspice runs against the kit's low-voltage MOS models."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from atsyn import kit
from atsyn.errors import AtsynError


@dataclass(frozen=True)
class Corner:
    section: str
    supply: float
    temperature: float


CORNERS = {
    "typ_1p20V_25C": Corner("mos_tt", 1.2, 25.0),
    "slow_1p08V_125C": Corner("mos_ss", 1.08, 125.0),
}

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

DECK = "deck.sp"
TIMEOUT = 300.0

MEASURE = re.compile(r"^([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(\s|$)", re.I)


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise AtsynError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def spiceinit():
    models = kit.models_dir()
    osdi = kit.osdi_dir()
    lines = [
        "set num_threads=1",
        "set rndseed=1",
        f"setcs sourcepath = ( $sourcepath {models} )",
    ]
    for name in OSDI_MODELS:
        lines.append(f"osdi '{osdi / name}'")
    return "\n".join(lines) + "\n"


def prepare(deck_text, corner_name):
    """Put the corner's model section, supply and temperature after the title line."""
    settings = corner(corner_name)
    title, _, body = deck_text.partition("\n")
    header = [
        title,
        f".lib cornerMOSlv.lib {settings.section}",
        f".param supply={settings.supply:g}",
        f".temp {settings.temperature:g}",
    ]
    return "\n".join(header) + "\n" + body


def run(deck_text, folder, corner_name, measures=(), timeout=TIMEOUT):
    """Run one deck in its own folder and return its measures by lower-case name."""
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise AtsynError(f"ngspice run folder {folder} is not empty; every run needs a fresh one")
    folder.mkdir(parents=True, exist_ok=True)

    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK).write_text(prepare(deck_text, corner_name))

    # one thread for OpenMP as well
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        finished = subprocess.run(
            ["ngspice", "-b", DECK],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise AtsynError(f"ngspice is not on PATH; nothing was run in {folder}") from None
    except subprocess.TimeoutExpired:
        raise AtsynError(f"ngspice ran past {timeout:g} s in {folder} and was stopped") from None

    (folder / "ngspice.out").write_text(finished.stdout)
    (folder / "ngspice.err").write_text(finished.stderr)

    complaint = first_complaint(finished)
    if finished.returncode != 0:
        raise AtsynError(f"ngspice exited with {finished.returncode} in {folder}: {complaint or 'no error line'}")
    if complaint:
        raise AtsynError(f"ngspice complained in {folder}: {complaint}")

    values = parse_measures(finished.stdout, folder)
    missing = [name for name in measures if name.lower() not in values]
    if missing:
        raise AtsynError(f"ngspice gave no value for {', '.join(missing)} in {folder}")
    return values


def first_complaint(finished):
    # Warnings fail the run as well, because ngspice drops a line it cannot read with only a warning.
    for line in (finished.stdout + "\n" + finished.stderr).splitlines():
        if line.strip().lower().startswith(("error", "warning")):
            return line.strip()
    return None


def parse_measures(text, folder):
    values = {}
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Measurements for"):
            inside = True
            continue
        if not inside:
            continue
        if not stripped:
            if values:
                inside = False
            continue
        found = MEASURE.match(stripped)
        if not found:
            raise AtsynError(f"unreadable measure line in {folder}: {stripped}")
        values[found.group(1).lower()] = float(found.group(2))
    return values
