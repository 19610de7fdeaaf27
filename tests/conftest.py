import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

XOR2 = ROOT / "cells" / "atsyn_xor2_1.sp"
NETLISTS = ROOT / "tests" / "cases" / "netlists"


@pytest.fixture(scope="session")
def row():
    from atsyn import row as row_module

    return row_module.load()


@pytest.fixture(scope="session")
def xor2_layout(row, tmp_path_factory):
    from atsyn import layout

    out = tmp_path_factory.mktemp("layout") / "atsyn_xor2_1.json"
    layout.build(XOR2, out, row=row)
    return out
