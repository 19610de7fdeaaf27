"""Batch ngspice runs against the kit's low-voltage MOS models."""

import multiprocessing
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

FAILED_MEASURE = re.compile(r"^error:\s*measure\s+(\S+)", re.I)
FAILED_LINE = re.compile(r"^\.meas\w*\s+\S+\s+(\S+)\s.*failed!$", re.I)
CHATTER = re.compile(r"^(netlist line no\. \d+:|undefined parameter \[|expression err:|cannot compute substitute)", re.I)
FAILED_VALUE = re.compile(r"^([a-z_][a-z0-9_.]*)\s*=\s*failed$", re.I)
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


def prepare(deck_text, corner_name, section=None):
    """Put the corner's model section (or the one given), supply and temperature after the title line."""
    settings = corner(corner_name)
    title, _, body = deck_text.partition("\n")
    header = [
        title,
        f".lib cornerMOSlv.lib {section or settings.section}",
        f".param supply={settings.supply:g}",
        f".temp {settings.temperature:g}",
    ]
    return "\n".join(header) + "\n" + body


def run(deck_text, folder, corner_name, measures=(), timeout=TIMEOUT, may_fail=(), section=None):
    """Run one deck in its own folder and return its measures by lower-case name.

    A measure named in may_fail may fail without failing the run; it is then left out of the result.
    """
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise AtsynError(f"ngspice run folder {folder} is not empty; every run needs a fresh one")
    folder.mkdir(parents=True, exist_ok=True)

    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK).write_text(prepare(deck_text, corner_name, section))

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

    may_fail = {name.lower() for name in may_fail}
    complaint = first_complaint(finished, may_fail)
    if finished.returncode != 0:
        said = complaint or next((line.strip() for line in finished.stderr.splitlines() if line.strip()), "no error line")
        raise AtsynError(f"ngspice exited with {finished.returncode} in {folder}: {said}")
    if complaint:
        raise AtsynError(f"ngspice complained in {folder}: {complaint}")

    values = parse_measures(finished.stdout, folder, may_fail)
    missing = [name for name in measures if name.lower() not in values]
    if missing:
        raise AtsynError(f"ngspice gave no value for {', '.join(missing)} in {folder}")
    return values


def first_complaint(finished, may_fail=frozenset()):
    # Warnings fail the run as well, because ngspice drops a line it cannot read with only a warning.
    for line in (finished.stdout + "\n" + finished.stderr).splitlines():
        failed = FAILED_MEASURE.match(line.strip())
        if failed and failed.group(1).lower() in may_fail:
            continue
        if line.strip().lower().startswith(("error", "warning")):
            return line.strip()
    return None


def parse_measures(text, folder, may_fail=frozenset()):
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
        failed = FAILED_VALUE.match(stripped) or FAILED_MEASURE.match(stripped) or FAILED_LINE.match(stripped)
        if failed and failed.group(1).lower() in may_fail:
            continue
        # what ngspice prints about a .meas param that used a failed measure; that one then prints as failed
        if not failed and CHATTER.match(stripped):
            continue
        if not found:
            raise AtsynError(f"unreadable measure line in {folder}: {stripped}")
        values[found.group(1).lower()] = float(found.group(2))
    return values


def in_pool(function, jobs, count):
    """function over jobs on a pool of count processes, each result in the order of jobs as soon as it and those
    before it are done. The first failure stops the run."""
    if count <= 1 or len(jobs) <= 1:
        yield from map(function, jobs)
        return
    with multiprocessing.get_context("fork").Pool(count) as pool:
        yield from pool.imap(function, jobs)
