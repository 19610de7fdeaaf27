"""atsyn mc: a bench on a netlist for a range of samples, each sample a copy with its own draws, copies batched into decks."""

import dataclasses
import json
import shlex
import shutil
import time
from pathlib import Path

from atsyn import spice
from atsyn.char.characterise import commit, workers
from atsyn.errors import AtsynError
from atsyn.mc import deck, draws, model as kit_model
from atsyn.mc.model import PARAMETERS
from atsyn.netlist import value

BATCH = 10
# a flag figure passes at or above this
FLAG = 0.5


@dataclasses.dataclass
class Sample:
    number: int
    figures: dict
    missed: str  # why the sample is a miss, or empty
    largest: list  # the five largest deviations, see draws.largest


@dataclasses.dataclass
class Result:
    corner: str
    bench: str
    netlist: str
    samples: list
    model: kit_model.Model
    decks: int
    workers: int

    @property
    def misses(self):
        return [sample for sample in self.samples if sample.missed]


@dataclasses.dataclass(frozen=True)
class Job:
    bench: deck.Bench
    cells: dict
    wrapper: str
    corner: str
    folder: Path
    copies: tuple  # (sample, deviations)


def tag(sample):
    return f"s{sample}"


def run_job(job):
    """Measures of each sample of a batch. When the batch deck fails, each sample runs alone, so one sample
    that ngspice can't finish is one miss and the others still count."""
    names = job.bench.measure_names
    failing = [deck.measure_name(name, tag(sample)) for sample, _ in job.copies for name in names]
    note = f"samples {job.copies[0][0]} to {job.copies[-1][0]}"
    text = deck.build(job.bench, job.cells, [(tag(sample), rows) for sample, rows in job.copies], job.wrapper, note)
    try:
        values = spice.run(text, job.folder, job.corner, may_fail=failing)
        return {sample: (deck.figures(values, tag(sample), names), "") for sample, _ in job.copies}
    except AtsynError as error:
        if len(job.copies) == 1:
            sample = job.copies[0][0]
            return {sample: ({}, f"the deck failed: {error}")}
    found = {}
    for sample, rows in job.copies:
        alone = dataclasses.replace(job, folder=job.folder / f"sample_{sample}", copies=((sample, rows),))
        found.update(run_job(alone))
    return found


def run_each(jobs, count):
    return spice.in_pool(run_job, jobs, count)


def judge(figures, error, names, must_pass, may_fail):
    if error:
        return error
    missing = [name for name in names if name not in figures and name not in may_fail]
    if missing:
        return f"no value for {', '.join(missing)}"
    if must_pass:
        if must_pass not in figures:
            return f"no value for {must_pass}"
        if figures[must_pass] < FLAG:
            return f"{must_pass} = {figures[must_pass]:g}"
    return ""


def simulate(bench_path, netlist_path, corner, first, count, folder, batch=BATCH, count_workers=None,
             must_pass=None, may_fail=(), shifts=(), model=None):
    """Run samples first to first + count - 1 and judge each one."""
    spice.corner(corner)
    if count < 1:
        raise AtsynError(f"--count must be at least 1, not {count}")
    if batch < 1:
        raise AtsynError(f"--batch must be at least 1, not {batch}")
    numbers = list(range(first, first + count))
    model = model or kit_model.read()
    cells = deck.read_cells(netlist_path)
    bench = deck.read_bench(bench_path, cells)
    names = bench.measure_names
    may_fail = {name.lower() for name in may_fail}
    must_pass = must_pass.lower() if must_pass else None
    for name in sorted(may_fail | ({must_pass} if must_pass else set())):
        if name not in names:
            raise AtsynError(f"{bench_path} has no measure {name}; it has {', '.join(names)}")
    for shift in shifts:
        if shift.sample not in numbers:
            raise AtsynError(f"a shift for sample {shift.sample}, which is outside samples {numbers[0]} to {numbers[-1]}")

    found_devices = deck.devices(bench, cells)
    drawn = {sample: draws.draw(sample, found_devices, model, shifts) for sample in numbers}

    # only the batch folders of an earlier run are removed, so a folder given by mistake loses nothing else
    folder = Path(folder)
    for old in folder.glob("samples_*"):
        shutil.rmtree(old)
    jobs = []
    for start in range(0, len(numbers), batch):
        part = numbers[start:start + batch]
        jobs.append(Job(bench, cells, model.wrapper, corner, folder / f"samples_{part[0]}_{part[-1]}",
                        tuple((sample, drawn[sample].deviations) for sample in part)))
    count_workers = count_workers or workers()

    samples = []
    for found in run_each(jobs, count_workers):
        for sample, (figures, error) in found.items():
            missed = judge(figures, error, names, must_pass, may_fail)
            samples.append(Sample(sample, figures, missed, draws.largest(drawn[sample])))
    if samples and all(sample.missed.startswith("the deck failed") for sample in samples):
        raise AtsynError(f"no sample ran; sample {samples[0].number}: {samples[0].missed}")
    return Result(corner, str(bench_path), str(netlist_path), samples, model, len(jobs), count_workers)


def parse_shift(text):
    """SAMPLE:DEVICE:PARAMETER=VALUE, for example 3:xlatch.XMN1:delvto=0.8"""
    try:
        sample, device, rest = text.split(":", 2)
        parameter, number = rest.split("=", 1)
        return draws.Shift(int(sample), device, parameter.lower(), value(number, f"--shift {text}"))
    except (ValueError, AtsynError):
        raise AtsynError(f"can't read --shift {text!r}; write SAMPLE:DEVICE:PARAMETER=VALUE, with PARAMETER one of "
                         f"{', '.join(PARAMETERS)}") from None


def record(result, command, made_at, seconds):
    return {
        "generator": "atsyn mc (atsyn/mc)",
        "command": command,
        "commit": made_at,
        "corner": result.corner,
        "bench": result.bench,
        "netlist": result.netlist,
        "decks": result.decks,
        "workers": result.workers,
        "seconds": round(seconds, 1),
        "sigmas": [dataclasses.asdict(sigma) for sigma in result.model.sigmas.values()],
        "samples": [{"sample": sample.number, "missed": sample.missed, "figures": sample.figures}
                    for sample in result.samples],
        "misses": [{"sample": sample.number, "reason": sample.missed,
                    "largest": [dict(zip(("device", "parameter", "deviation", "sigmas", "forced"), row))
                                for row in sample.largest]} for sample in result.misses],
    }


def add_arguments(parser):
    parser.add_argument("bench", help="bench deck; it instantiates the cells by name and prints figures with .meas")
    parser.add_argument("netlist", help="netlist of the cells under test, flat subcircuits")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(spice.CORNERS))
    parser.add_argument("--first", type=int, default=1, help="first sample (default 1)")
    parser.add_argument("--count", type=int, default=50, help="samples to run (default 50)")
    parser.add_argument("--batch", type=int, default=BATCH, help=f"samples a deck (default {BATCH})")
    parser.add_argument("--workers", type=int, help="ngspice processes at once, one thread each (default: as nproc)")
    parser.add_argument("--pass", dest="must_pass", help="a 0/1 figure that a sample must print as 1")
    parser.add_argument("--may-fail", action="append", default=[], help="a measure that may fail (repeat or comma list)")
    parser.add_argument("--shift", action="append", default=[], help="SAMPLE:DEVICE:PARAMETER=VALUE added to a draw")
    parser.add_argument("--mismatch", help="sigma file (default the kit's sg13g2_moslv_mismatch.lib)")
    parser.add_argument("--folder", help="run folders (default build/mc/BENCH_CORNER)")
    parser.add_argument("--out", help="JSON record of the run (default FOLDER.json)")


def run(args):
    started = time.monotonic()
    label = f"{Path(args.bench).stem}_{args.corner}"
    folder = Path(args.folder or f"build/mc/{label}")
    out = Path(args.out or f"{folder}.json")
    may_fail = [name for text in args.may_fail for name in text.split(",") if name]
    shifts = [parse_shift(text) for text in args.shift]
    command = shlex.join(["atsyn", "mc", args.bench, args.netlist, "--corner", args.corner, "--first", str(args.first),
                          "--count", str(args.count)] + (["--pass", args.must_pass] if args.must_pass else [])
                         + [word for name in may_fail for word in ("--may-fail", name)]
                         + [word for text in args.shift for word in ("--shift", text)])
    made_at = commit()
    model = kit_model.read(sigma_file=args.mismatch)
    result = simulate(args.bench, args.netlist, args.corner, args.first, args.count, folder, batch=args.batch,
                      count_workers=args.workers, must_pass=args.must_pass, may_fail=may_fail, shifts=shifts,
                      model=model)
    seconds = time.monotonic() - started
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record(result, command, made_at, seconds), indent=1) + "\n")

    print(f"{len(result.samples)} samples at {args.corner}, {len(result.misses)} missed, {result.decks} decks on "
          f"{result.workers} workers in {seconds:.0f} s; wrote {out}")
    for sample in result.misses:
        print(f"miss: sample {sample.number}: {sample.missed}")
        for row in sample.largest:
            print(f"  {draws.describe(row)}")
