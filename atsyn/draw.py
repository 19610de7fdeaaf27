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
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}
TIME_LIMIT = 300


def run_macro(script, values, folder, log, what):
    """A KLayout Ruby script under klayout -b in its own run folder, given the kit's layer table; the log is kept."""
    if not shutil.which("klayout"):
        raise AtsynError("klayout is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    layers = folder / "layers.json"
    layers.write_text(json.dumps({name: list(pair) for name, pair in measure.kit_layers(DRAWN).items()}, indent=1))
    command = ["klayout", "-b", "-r", str(script)]
    for key, value in {**values, "layers": layers.resolve()}.items():
        command += ["-rd", f"{key}={value}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise AtsynError(f"{what} took over {TIME_LIMIT} s; see {folder}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def draw(layout, out, folder, rules=rules_module.TABLE, template=measure.TEMPLATE, measures=measure.MEASURES):
    layout, out, folder = Path(layout), Path(out), Path(folder)
    if not layout.is_file():
        raise AtsynError(f"no layout source {layout}")
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    paths = {"layout": layout, "rules": rules, "template": template, "measures": measures, "out": out}
    done = run_macro(MACRO, {key: Path(value).resolve() for key, value in paths.items()}, folder, "draw.log",
                     f"drawing {layout}")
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
