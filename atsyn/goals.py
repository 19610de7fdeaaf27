"""Width goals of the layout step: a kit cell's width from the kit's LEF, or a stated number of sites."""

import dataclasses
import re
import tomllib
from pathlib import Path

from atsyn import kit
from atsyn.errors import AtsynError

TABLE = Path(__file__).resolve().parents[1] / "cells" / "goals.toml"


@dataclasses.dataclass(frozen=True)
class Goal:
    sites: int
    source: str      # the kit cell, or the stated reason


def kit_size(name, lef_path=None):
    """Width and height of a kit cell in um, from the SIZE line of its MACRO in the kit's LEF."""
    text = Path(lef_path or kit.stdcell_lef()).read_text()
    found = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not found:
        raise AtsynError(f"the kit's LEF has no cell {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found.group(1), re.M)
    if not size:
        raise AtsynError(f"the kit's LEF gives no SIZE for {name}")
    return float(size.group(1)), float(size.group(2))


def kit_sites(name, site, lef_path=None):
    """Width of a kit cell in sites."""
    width = round(kit_size(name, lef_path)[0] * 1000)
    if width % site:
        raise AtsynError(f"{name} is {width} nm wide, not a whole number of {site} nm sites")
    return width // site


def goal(cell, site, table=TABLE, lef_path=None):
    """The goal of one cell; a missing or garbled entry is an error that names the cell."""
    path = Path(table)
    try:
        entries = tomllib.loads(path.read_text())
    except OSError as error:
        raise AtsynError(f"can't read the goal table {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise AtsynError(f"the goal table {path} is garbled: {error}") from None
    entry = entries.get(cell)
    if entry is None:
        raise AtsynError(f"{cell} has no width goal in {path}")
    if not isinstance(entry, dict) or set(entry) not in ({"kit"}, {"sites", "reason"}):
        raise AtsynError(f"the goal of {cell} in {path} must hold either kit, or sites and reason")
    if "kit" in entry:
        if not isinstance(entry["kit"], str):
            raise AtsynError(f"the goal of {cell} in {path} names no kit cell")
        return Goal(kit_sites(entry["kit"], site, lef_path), entry["kit"])
    sites, reason = entry["sites"], entry["reason"]
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1 or not isinstance(reason, str) or not reason:
        raise AtsynError(f"the goal of {cell} in {path} must be a whole number of sites with a reason")
    return Goal(sites, reason)
