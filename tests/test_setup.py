import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("klayout", "ngspice", "magic", "netgen", "signoff", "sed", "head")


def make(environment):
    done = subprocess.run([shutil.which("make"), "--no-print-directory", "-C", str(ROOT), "library"], env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, [line for line in done.stderr.splitlines() if line.startswith("atsyn:")], done.stderr


def path_without(tmp_path, missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    for tool in TOOLS:
        if tool != missing:
            (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


def test_pdk_root_without_the_kit_stops_make(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    status, lines, text = make({**os.environ, "PDK_ROOT": str(nokit)})
    assert status != 0
    assert len(lines) == 1 and "PDK_ROOT" in lines[0] and "Traceback" not in text


@pytest.mark.parametrize("tool", ["klayout", "ngspice"])
def test_missing_tool_stops_make(tmp_path, tool):
    status, lines, text = make({**os.environ, "PATH": path_without(tmp_path, tool)})
    assert status != 0
    assert len(lines) == 1 and lines[0].startswith(f"atsyn: {tool} ") and "Traceback" not in text


def test_the_check_passes_here():
    done = subprocess.run([str(ROOT / "scripts" / "check-machine")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr


def test_block_without_the_flow_scripts_stops_make(tmp_path):
    done = subprocess.run([shutil.which("make"), "--no-print-directory", "-C", str(ROOT), "block",
                           f"FLOW_HOME={tmp_path}"], capture_output=True, text=True, timeout=60)
    lines = [line for line in done.stderr.splitlines() if line.startswith("atsyn:")]
    assert done.returncode != 0
    assert len(lines) == 1 and "FLOW_HOME" in lines[0]
