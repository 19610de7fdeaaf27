"""atsyn mc-compare: a figure's sigma from our driver's samples against signoff's spec samples at one corner."""

import csv
import dataclasses
import hashlib
import json
from pathlib import Path

import numpy as np

from atsyn import spice
from atsyn.errors import AtsynError

# the engines must agree within this share of signoff's sigma, at this corner
LIMIT = 0.35
GATED_CORNER = "typ_1p20V_25C"


@dataclasses.dataclass(frozen=True)
class Spread:
    samples: int  # samples that gave the figure
    mean: float
    sigma: float
    source: str


def read_record(path):
    """One run record of atsyn mc."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AtsynError(f"can't read the Monte Carlo record {path}: {error}") from None
    missing = [field for field in ("command", "commit", "corner", "bench", "netlist", "samples", "misses") if field not in found]
    if missing:
        raise AtsynError(f"{path} is no atsyn mc record; it lacks {', '.join(missing)}")
    return found


def values(record, figure, first=1, count=None):
    """The figure of samples first to first + count - 1 (every sample when count is None) and the samples that
    lack it. Every sample asked for must be in the record."""
    by_number = {sample["sample"]: sample for sample in record["samples"]}
    numbers = sorted(by_number) if count is None else list(range(first, first + count))
    absent = [number for number in numbers if number not in by_number]
    if absent:
        raise AtsynError(f"the record of {record['corner']} holds samples {min(by_number, default=0)} to "
                         f"{max(by_number, default=0)}, so not sample {absent[0]}")
    found = [by_number[number]["figures"].get(figure) for number in numbers]
    return (np.array([value for value in found if value is not None]),
            [number for number, value in zip(numbers, found) if value is None])


def spread(found, source):
    if len(found) < 2:
        raise AtsynError(f"{source} has {len(found)} values, and a sigma needs two")
    return Spread(len(found), float(np.mean(found)), float(np.std(found, ddof=1)), source)


def ours(record, figure, count):
    found, absent = values(record, figure, 1, count)
    source = f"atsyn mc samples 1 to {count} at {record['corner']}"
    if absent:
        source += f", {len(absent)} without {figure} left out (samples {', '.join(map(str, absent))})"
    return spread(found, source)


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise AtsynError(f"can't read {path}: {error}") from None


def signoff_report(folder, row, inputs=()):
    """signoff's report.json of a run that held the spec check and this row, made from these input files."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AtsynError(f"can't read signoff's report {path}: {error}; run signoff run signoff/atsyn.toml "
                         f"--only spec") from None
    spec = report.get("checks", {}).get("spec")
    if not spec:
        raise AtsynError(f"{path} holds no spec check; run signoff run signoff/atsyn.toml --only spec")
    if row not in [item.get("name") for item in spec.get("items", [])] or f"spec.{row}" not in report.get("figures", {}):
        raise AtsynError(f"{path} has no figure for the spec row {row}")
    recorded = report.get("inputs", {})
    for name in inputs:
        if name not in recorded:
            raise AtsynError(f"{path} lists no input {name}, so its samples may be of another cell or bench")
        if recorded[name] != digest(name):
            raise AtsynError(f"{name} has changed since signoff's run in {path}; run signoff again")
    return report


def theirs(folder, row, corner, count):
    """Mean and sigma of signoff's samples from spec/values.csv, where a 3sigma row holds the mean minus and plus
    three sigma at each corner."""
    spice.corner(corner)
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise AtsynError(f"can't read signoff's values {path}: {error}") from None
    where = f"{corner}, 3sigma of {count} samples"
    try:
        found = sorted(float(line["value"]) for line in rows
                       if line["row"] == row and line["where"] == where and line["netlist"] == "layout")
    except (KeyError, TypeError, ValueError) as error:
        raise AtsynError(f"can't read signoff's values {path}: {error!r}") from None
    if len(found) != 2:
        raise AtsynError(f"{path} holds {len(found)} values of {row} on the layout at '{where}', not the two ends "
                         f"of mean plus and minus three sigma")
    low, high = found
    return Spread(count, (low + high) / 2, (high - low) / 6, f"signoff's spec row {row} at {corner} ({path})")


def judge(mine, signoff, limit=LIMIT):
    """Our sigma's difference from signoff's as a share of signoff's, and the verdict."""
    if not signoff.sigma > 0:
        raise AtsynError(f"{signoff.source} gives a sigma of {signoff.sigma:g}, so no comparison can be made")
    difference = mine.sigma / signoff.sigma - 1
    return difference, abs(difference) <= limit


def add_arguments(parser):
    parser.add_argument("record", help="our run record (atsyn mc --out) at the corner")
    parser.add_argument("--signoff", default="build/signoff/atsyn", help="signoff's run folder, with report.json")
    parser.add_argument("--row", required=True, help="signoff's spec row of the figure, with statistic 3sigma")
    parser.add_argument("--figure", required=True, help="the bench figure in our record")
    parser.add_argument("--count", type=int, default=50, help="samples of each engine (default 50)")
    parser.add_argument("--input", action="append", default=[], help="a file that signoff's run must have read as "
                        "it is now (repeat)")


def run(args):
    record = read_record(args.record)
    if record["corner"] != GATED_CORNER:
        raise AtsynError(f"{args.record} is a run at {record['corner']}; the engines are compared at {GATED_CORNER}")
    signoff_report(args.signoff, args.row, args.input)
    mine = ours(record, args.figure, args.count)
    signoff = theirs(args.signoff, args.row, record["corner"], args.count)
    difference, agree = judge(mine, signoff)
    for found in (mine, signoff):
        print(f"{args.figure}: mean {found.mean:.2f}, sigma {found.sigma:.2f} over {found.samples} samples, "
              f"{found.source}")
    print(f"our sigma is {100 * difference:+.1f} % from signoff's; the limit is {100 * LIMIT:.0f} %")
    if not agree:
        raise AtsynError(f"the engines disagree on the sigma of {args.figure} at {record['corner']}: "
                         f"{mine.sigma:.2f} against {signoff.sigma:.2f}, {100 * difference:+.1f} %")
