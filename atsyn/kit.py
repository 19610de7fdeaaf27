"""Where the process kit keeps what atsyn reads."""

import os
from pathlib import Path

from atsyn.errors import AtsynError

KIT = "ihp-sg13g2"


def root(kit=KIT):
    if kit != KIT:
        raise AtsynError(f"unknown kit {kit!r}: atsyn supports only {KIT}")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise AtsynError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(base) / kit
    if not path.is_dir():
        raise AtsynError(f"{path} does not exist; PDK_ROOT must name the folder that holds {kit}")
    return path


def path(relative, kit=KIT):
    found = root(kit) / relative
    if not found.exists():
        raise AtsynError(f"the kit has no {found}")
    return found


def drc_dir(kit=KIT):
    return path("libs.tech/klayout/tech/drc", kit)


def stdcell_gds(kit=KIT):
    return path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", kit)


def tech_lef(kit=KIT):
    return path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", kit)


def stdcell_lef(kit=KIT):
    return path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", kit)


def layer_map(kit=KIT):
    return path("libs.tech/klayout/tech/sg13g2.map", kit)


def stdcell_lib(corner="typ_1p20V_25C", kit=KIT):
    return path(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib", kit)


def models_dir(kit=KIT):
    return path("libs.tech/ngspice/models", kit)


def osdi_dir(kit=KIT):
    return path("libs.tech/ngspice/osdi", kit)
