"""Checking a drawn cell against the kit's template figures with the KLayout deck under klayout -b."""

import json
import shutil
from decimal import Decimal
from pathlib import Path

from atsyn import measure, netlist
from atsyn import rules as rules_module
from atsyn.draw import run_macro
from atsyn.errors import AtsynError
from atsyn.route.resources import STRIPE_HALF, STRIPE_LENGTH

DECK = Path(__file__).resolve().parent.parent / "klayout" / "cell_qa.drc"
CHECKS = (
    "prboundary",
    "rails",
    "substrate_tie",
    "well_tie",
    "tie_contacts",
    "nwell",
    "psd_p_devices",
    "pin_label",
    "pin_access",
    "pin_stripe",
    "rail_keep",
)


def _microns(nanometres):
    return format(Decimal(nanometres) / 1000, "f")


def _misses(path, cell):
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise AtsynError(f"cannot read the QA report {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise AtsynError(f"the QA report {path} is not JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(data, dict):
        data = {}
    checks, misses = data.get("checks"), data.get("misses")
    if data.get("cell") != cell or not isinstance(checks, list) or not isinstance(misses, list):
        raise AtsynError(f"unparsed QA report {path}: it needs the cell {cell}, a list of checks and a list of misses")
    unknown = sorted(set(checks) - set(CHECKS))
    if unknown:
        raise AtsynError(f"unparsed QA report {path}: unknown checks {', '.join(unknown)}")

    lines = []
    for entry in misses:
        fields = (entry.get("rule"), entry.get("text"), entry.get("x"), entry.get("y")) if isinstance(entry, dict) else ()
        if (len(fields) != 4 or fields[0] not in CHECKS or not isinstance(fields[1], str)
                or not all(isinstance(value, int) and not isinstance(value, bool) for value in fields[2:])):
            raise AtsynError(f"unparsed miss in the QA report {path}: {entry!r}")
        rule, text, x, y = fields
        lines.append(f"{rule}: {text} at ({_microns(x)}, {_microns(y)}) um")
    not_run = [check for check in CHECKS if check not in checks]
    if not_run and not lines:
        raise AtsynError(f"the QA report {path} has no misses but these checks did not run: {', '.join(not_run)}")
    return lines, not_run


def check(gds, cell, folder, rules=rules_module.TABLE, template=measure.TEMPLATE, measures=measure.MEASURES):
    """Run the deck on one cell; return the Via1 landing found on each signal pin, or fail listing every miss."""
    if not shutil.which("klayout"):
        raise AtsynError("klayout is not on PATH")
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise AtsynError(f"no GDS at {gds}")
    rules_module.load(rules)
    measure.load_template(template)
    measure.load_measures(measures)

    report = folder / "qa.json"
    if report.exists():
        report.unlink()
    paths = {"gds": gds, "rules": rules, "template": template, "measures": measures, "report": report}
    values = {"cell": cell, "supplies": ",".join(sorted(netlist.SUPPLIES)),
              "stripe": f"{2 * STRIPE_HALF},{STRIPE_LENGTH}",
              **{key: Path(value).resolve() for key, value in paths.items()}}
    done = run_macro(DECK, values, folder, "qa.log", f"checking {cell}")
    if done.returncode != 0 or not report.is_file():
        errors = [line[len("ERROR: "):] for line in done.stderr.splitlines() if line.startswith("ERROR: ")]
        reason = errors[0] if errors else done.stderr[-2000:].strip() or "no report written"
        raise AtsynError(f"the QA deck failed on {cell} in {gds} (exit {done.returncode}): {reason}; see {folder / 'qa.log'}")

    lines, not_run = _misses(report, cell)
    if lines:
        tail = f"\n  not run after these misses: {', '.join(not_run)}" if not_run else ""
        raise AtsynError(f"{cell} misses the template:\n  " + "\n  ".join(lines) + tail)
    return json.loads(report.read_text()).get("landings", {})


def add_arguments(parser):
    parser.add_argument("gds", help="drawn cell, build/gds/NAME.gds")
    parser.add_argument("--cell", help="cell to check (default NAME)")
    parser.add_argument("--folder", help="run folder (default build/qa/NAME)")


def run(args):
    name = Path(args.gds).stem
    cell = args.cell or name
    check(args.gds, cell, args.folder or f"build/qa/{name}")
    print(f"{cell}: meets the template in all {len(CHECKS)} checks")
