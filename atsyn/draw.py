"""Drawing a cell's GDS from its layout source with the Ruby macro under klayout -b."""

import json
import shutil
import subprocess
from pathlib import Path

from atsyn import measure
from atsyn import rules as rules_module
from atsyn.errors import AtsynError

MACRO = Path(__file__).resolve().parent.parent / "klayout" / "draw_cell.rb"
DRAWN = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}
TIME_LIMIT = 300


def draw(layout, out, folder, rules=rules_module.TABLE, template=measure.TEMPLATE, measures=measure.MEASURES):
    if not shutil.which("klayout"):
        raise AtsynError("klayout is not on PATH")
    layout, out, folder = Path(layout), Path(out), Path(folder)
    if not layout.is_file():
        raise AtsynError(f"no layout source {layout}")
    folder.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    layers = folder / "layers.json"
    layers.write_text(json.dumps({name: list(pair) for name, pair in measure.kit_layers(DRAWN).items()}, indent=1))
    if out.exists():
        out.unlink()
    command = ["klayout", "-b", "-r", str(MACRO)]
    for key, value in (("layout", layout), ("rules", rules), ("template", template), ("measures", measures),
                       ("layers", layers), ("out", out)):
        command += ["-rd", f"{key}={Path(value).resolve()}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise AtsynError(f"drawing {layout} took over {TIME_LIMIT} s; see {folder}") from None
    (folder / "draw.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise AtsynError(f"drawing {layout} failed (exit {done.returncode}); see {folder / 'draw.log'}:\n{done.stderr[-2000:]}")
    return out


def add_arguments(parser):
    parser.add_argument("layout", help="layout source, layout/NAME.json")
    parser.add_argument("--out", help="GDS (default build/gds/NAME.gds)")
    parser.add_argument("--folder", help="run folder (default build/draw/NAME)")


def run(args):
    name = Path(args.layout).stem
    out = draw(args.layout, args.out or f"build/gds/{name}.gds", args.folder or f"build/draw/{name}")
    print(f"wrote {out}")
