import json
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from atsyn import cli, draw, kit, measure, qa
from atsyn.errors import AtsynError
from tests.listed import listed_misses

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases" / "qa").glob("*.json"))
# kit cell: its signal pins
KIT_CELLS = {
    "sg13g2_inv_1": {"A", "Y"},
    "sg13g2_nand2_1": {"A", "B", "Y"},
    "sg13g2_xor2_1": {"A", "B", "X"},
    "sg13g2_dfrbpq_1": {"CLK", "D", "Q", "RESET_B"},
}


def one_cell_gds(source, name, folder, case=None):
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    layers = measure.kit_layers(draw.DRAWN)
    for layer, boxes in (case or {}).get("cut", {}).items():
        shapes = cell.shapes(layout.layer(*layers[layer]))
        assert not any(shape.is_text() for shape in shapes.each()), f"{layer} holds labels"
        before = db.Region(shapes)
        cut = db.Region()
        for box in boxes:
            cut.insert(db.Box(*box))
        assert not (before & cut).is_empty(), f"the cut on {layer} removes nothing"
        shapes.clear()
        shapes.insert(before - cut)
    for layer, boxes in (case or {}).get("add", {}).items():
        shapes = cell.shapes(layout.layer(*layers[layer]))
        for box in boxes:
            shapes.insert(db.Box(*box))
    for layer, texts in (case or {}).get("labels", {}).items():
        shapes = cell.shapes(layout.layer(*layers[layer]))
        for text, x, y in texts:
            shapes.insert(db.Text(text, db.Trans(x, y)))
    folder.mkdir(parents=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def outcome(job):
    try:
        return "clean", job()
    except AtsynError as error:
        return "error", str(error)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Every kit cell and planted case, run through the deck side by side, since each run starts its own klayout."""
    base = tmp_path_factory.mktemp("qa")
    source = db.Layout()
    source.read(str(kit.stdcell_gds()))
    jobs = {}
    for name in KIT_CELLS:
        gds = one_cell_gds(source, name, base / name)
        jobs[name] = lambda gds=gds, name=name: qa.check(gds, name, gds.parent / "run")
    for path in CASES:
        case = json.loads(path.read_text())
        gds = one_cell_gds(source, case["cell"], base / path.stem, case)
        jobs[path.stem] = lambda gds=gds, case=case: qa.check(gds, case["cell"], gds.parent / "run")

    garbage = base / "garbage" / "sg13g2_inv_1.gds"
    garbage.parent.mkdir()
    garbage.write_bytes(b"not a stream file\n" * 8)
    jobs["garbage"] = lambda: qa.check(garbage, "sg13g2_inv_1", garbage.parent / "run")
    jobs["command"] = lambda: cli.main(["qa", str(base / "sg13g2_inv_1" / "sg13g2_inv_1.gds"), "--folder", str(base / "command")])

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 4) as pool:
        futures = {name: pool.submit(outcome, job) for name, job in jobs.items()}
    return {name: future.result() for name, future in futures.items()}


def miss_lines(message):
    return [line.strip() for line in message.splitlines()[1:]]


# the kit's own cells

@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cell_passes(results, name):
    state, value = results[name]
    assert state == "clean", value
    assert set(value) == KIT_CELLS[name]
    pitch = measure.load_template()["metal1"]["pitch"]
    assert all(landing["y"] % pitch == 0 for landing in value.values())


def test_command_exits_zero_on_a_kit_cell(results):
    assert results["command"] == ("clean", 0)


# planted cases

def test_every_required_case_is_planted():
    names = {path.stem for path in CASES}
    assert {"pin_under_own_stub", "pin_narrower_than_landing", "pin_off_track", "rail_narrow", "width_8_5_sites",
            "nwell_short"} <= names


def _case_param(path):
    """A case that the deck misses stays in as a listed miss, which must go on failing until it is fixed."""
    listed = listed_misses(f"qa/{path.stem}")
    marks = [pytest.mark.xfail(strict=True, reason=line) for line in listed.values()]
    return pytest.param(path, id=path.stem, marks=marks)


@pytest.mark.parametrize("path", [_case_param(path) for path in CASES])
def test_planted_case(results, path):
    expected = json.loads(path.read_text())["misses"]
    state, value = results[path.stem]
    if not expected:
        assert state == "clean", value
        return
    assert state == "error", f"{path.stem} passed"
    lines = miss_lines(value)
    assert lines, value
    assert {line.split(":")[0] for line in lines} == {miss["rule"] for miss in expected}, value
    for miss in expected:
        assert any(line.startswith(f"{miss['rule']}: {miss['text']}") for line in lines), value


# inputs that cannot be read

@pytest.mark.parametrize("missing", ["template", "measures", "rules"])
def test_missing_input_file_fails(tmp_path, missing):
    inputs = {"rules": ROOT / "rules" / "sg13g2_rules.json", "template": measure.TEMPLATE, "measures": measure.MEASURES,
              missing: tmp_path / "nowhere.json"}
    with pytest.raises(AtsynError, match="nowhere.json"):
        qa.check(kit.stdcell_gds(), "sg13g2_inv_1", tmp_path / "run", **inputs)


def test_unreadable_measures_fail(tmp_path):
    measures = tmp_path / "kit_measures.json"
    measures.write_text(measure.MEASURES.read_text()[:200])
    with pytest.raises(AtsynError, match="not valid JSON"):
        qa.check(kit.stdcell_gds(), "sg13g2_inv_1", tmp_path / "run", measures=measures)


def test_missing_gds_stops_the_command(tmp_path, capsys):
    assert cli.main(["qa", str(tmp_path / "sg13g2_inv_1.gds"), "--folder", str(tmp_path / "run")]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("atsyn qa: error: no GDS at") and len(error.splitlines()) == 1


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AtsynError, match="klayout is not on PATH"):
        qa.check(kit.stdcell_gds(), "sg13g2_inv_1", tmp_path / "run")


def test_garbage_gds_fails(results):
    state, value = results["garbage"]
    assert state == "error" and "the QA deck failed on sg13g2_inv_1" in value


def test_deck_alone_stops_without_its_measures(tmp_path):
    layers = tmp_path / "layers.json"
    layers.write_text(json.dumps({name: list(pair) for name, pair in measure.kit_layers(draw.DRAWN).items()}))
    report = tmp_path / "qa.json"
    command = ["klayout", "-b", "-r", str(qa.DECK), "-rd", f"gds={kit.stdcell_gds()}", "-rd", "cell=sg13g2_inv_1",
               "-rd", "supplies=VDD,VSS", "-rd", f"rules={ROOT / 'rules' / 'sg13g2_rules.json'}",
               "-rd", f"template={measure.TEMPLATE}", "-rd", f"measures={tmp_path / 'nowhere.json'}",
               "-rd", f"layers={layers}", "-rd", f"report={report}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "no kit measures at" in done.stdout + done.stderr
    assert not report.exists()
