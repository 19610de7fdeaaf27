"""atsyn mc-report: reports/monte_carlo.md from our run records, with signoff's samples beside ours."""

from pathlib import Path

from atsyn.cells_report import commit
from atsyn.errors import AtsynError
from atsyn.mc import compare, deck, draws
from atsyn.mc.compare import LIMIT

ROOT = Path(__file__).resolve().parents[2]
# at most this many failed samples in GOAL_SAMPLES at each corner
GOAL_MISSES = 1
GOAL_SAMPLES = 200


def goal_key(cell):
    return f"figure:capture_goal:{cell}"


def pending_keys(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AtsynError(f"can't read {path}: {error}") from None
    return {line.split()[0] for line in lines if line.split() and not line.startswith("#")}


def bench_of(record):
    try:
        cells = deck.read_cells(record["netlist"])
        return cells, deck.read_bench(record["bench"], cells)
    except AtsynError as error:
        raise AtsynError(f"can't read the bench of the run at {record['corner']}: {error}") from None


def cell_of(record):
    """The cells under test, by name."""
    cells, bench = bench_of(record)
    return "+".join(sorted({cell.name for _, cell in deck.instances(bench, cells)}))


def judged(record):
    """Whether the record is long enough for the goal, and whether it meets it."""
    if len(record["samples"]) < GOAL_SAMPLES:
        return False, None
    return True, len(record["misses"]) * GOAL_SAMPLES <= GOAL_MISSES * len(record["samples"])


def unlisted(records, keys):
    """Corners whose runs miss the goal without a row on the open list."""
    return [f"{cell_of(record)} at {record['corner']}: {len(record['misses'])} failed in {len(record['samples'])}"
            for record in records if judged(record) == (True, False) and goal_key(cell_of(record)) not in keys]


def device_notes(record):
    """Type, size and gate net of each device under test, by its path in the bench."""
    cells, bench = bench_of(record)
    notes = {}
    for instance, cell in deck.instances(bench, cells):
        for device in cell.transistors:
            where = f"{cell.path}: {device.name}"
            width, length = (deck.parameter(device, name, 0.0, where) for name in ("w", "l"))
            # extracted nets carry the piece after a double underscore (m__a_519_138t2)
            gate = device.nodes[1].split("__")[0]
            kind = "nmos" if device.model.endswith("nmos") else "pmos"
            notes[f"{instance}.{device.name}".lower()] = f"{kind} {width * 1e6:.2f}/{length * 1e6:.2f}, gate {gate}"
    return notes


def miss_lines(record):
    notes = device_notes(record) if record["misses"] else {}
    lines = []
    for miss in record["misses"]:
        lines.append(f"- sample {miss['sample']} at {record['corner']}: {miss['reason']}")
        for row in miss["largest"]:
            text = draws.describe((row["device"], row["parameter"], row["deviation"], row["sigmas"], row["forced"]))
            note = notes.get(row["device"].lower())
            lines.append(f"  - {text}" + (f" ({note})" if note else ""))
    return lines


def number(value, digits=1):
    return f"{value:.{digits}f}"


def summary_rows(records, figure):
    rows = []
    for record in records:
        found, absent = compare.values(record, figure)
        counted, met = judged(record)
        goal = ("met" if met else "missed") if counted else f"not judged under {GOAL_SAMPLES} samples"
        numbers = [sample["sample"] for sample in record["samples"]]
        # a sigma needs two values, and the rest one
        if len(found) > 1:
            spread = compare.spread(found, record["corner"])
            figures = [number(spread.mean), number(spread.sigma, 2), number(found.min()), number(found.max()),
                       number(spread.mean + 3 * spread.sigma)]
        else:
            figures = [number(found.mean()), "none", number(found.min()), number(found.max()), "none"] if len(found) \
                else ["none"] * 5
        rows.append(f"| {record['corner']} | {min(numbers)} to {max(numbers)} | {len(record['misses'])} | {goal} | "
                    f"{' | '.join(figures)} | {len(absent)} |")
    return rows


def comparison_rows(records, figure, signoff, row, count):
    lines = []
    for record in records:
        mine = compare.ours(record, figure, count)
        theirs = compare.theirs(signoff, row, record["corner"], count)
        difference, agree = compare.judge(mine, theirs)
        gated = record["corner"] == compare.GATED_CORNER
        verdict = ("agrees" if agree else "disagrees") if gated else "not gated"
        lines.append(f"| {record['corner']} | {number(mine.mean)} | {number(mine.sigma, 2)} | {number(theirs.mean)} | "
                     f"{number(theirs.sigma, 2)} | {100 * difference:+.1f} % | {verdict} |")
    return lines


def markdown(records, figure, command, made_at, signoff=None, row=None, count=50):
    cell = cell_of(records[0])
    bench = records[0]["bench"]
    lines = [f"Generated by `{command}` at {made_at}; do not edit.", "",
             f"# Monte Carlo of {cell}", "",
             f"Each sample runs `{bench}` on the extracted `{cell}` with its own per-device draws from the kit's "
             f"mismatch sigmas (`atsyn mc`, see `doc/monte_carlo.rst`). A sample fails when it does not capture or "
             f"when ngspice gives no value for a required figure. The goal is at most {GOAL_MISSES} failed sample in "
             f"{GOAL_SAMPLES} at each corner. Figures are those of `{figure}` in ps, and sigma is the sample standard "
             f"deviation.", "",
             "| Corner | Samples | Failed | Goal | Mean | Sigma | Least | Greatest | Mean + 3 sigma | Without a value |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    lines += summary_rows(records, figure)

    if signoff:
        lines += ["", "## Against signoff's samples", "",
                  f"Our samples 1 to {count} against signoff's {count} samples of its spec row `{row}`, which runs the "
                  f"same bench under the kit's own statistical sections. signoff's mean and sigma are read from the "
                  f"two ends, mean minus and plus three sigma, that it writes to `spec/values.csv`. At "
                  f"{compare.GATED_CORNER} the two sigmas must agree within {100 * LIMIT:.0f} % of signoff's.", "",
                  "| Corner | Our mean | Our sigma | signoff's mean | signoff's sigma | Sigma difference | Verdict |",
                  "|---|---|---|---|---|---|---|"]
        lines += comparison_rows(records, figure, signoff, row, count)

    lines += ["", "## Failed samples", ""]
    failed = [line for record in records for line in miss_lines(record)]
    lines += failed or ["No sample failed."]
    if failed:
        lines += ["", "Each failed sample lists its five largest deviations, ranked in units of each device's own sigma."]

    lines += ["", "## Runs", "", "| Corner | Command | Commit | Decks | Workers | Time, s |", "|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['corner']} | `{record['command']}` | {record['commit']} | {record.get('decks', '')} | "
                     f"{record.get('workers', '')} | {record.get('seconds', '')} |")
    return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("records", nargs="+", help="run records of atsyn mc, one a corner")
    parser.add_argument("--figure", required=True, help="the bench figure to summarise")
    parser.add_argument("--signoff", help="signoff's run folder, to put its spec samples beside ours")
    parser.add_argument("--row", help="signoff's spec row of the figure, with statistic 3sigma")
    parser.add_argument("--count", type=int, default=50, help="samples of each engine in the comparison (default 50)")
    parser.add_argument("--input", action="append", default=[], help="a file that signoff's run must have read as "
                        "it is now (repeat)")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--command", default="atsyn mc-report", help="the command to name in the first line")
    parser.add_argument("--out", help="write the report here; it is printed otherwise")


def run(args):
    records = [compare.read_record(path) for path in args.records]
    corners = [record["corner"] for record in records]
    if len(set(corners)) != len(corners):
        raise AtsynError(f"two records of one corner: {', '.join(corners)}")
    cells = {cell_of(record) for record in records}
    if len(cells) != 1:
        raise AtsynError(f"the records are of several cells: {', '.join(sorted(cells))}")
    if args.signoff:
        if not args.row:
            raise AtsynError("--signoff needs --row, signoff's spec row of the figure")
        compare.signoff_report(args.signoff, args.row, args.input)

    text = markdown(records, args.figure, args.command, commit(), args.signoff, args.row, args.count)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
        print(f"wrote {args.out}")
        for record in records:
            for line in miss_lines(record):
                print(line)
    else:
        print(text, end="")

    missing = unlisted(records, pending_keys(args.pending))
    if missing:
        raise AtsynError(f"the capture goal is missed and not on {args.pending} ({goal_key(cell_of(records[0]))}): "
                         f"{'; '.join(missing)}")
