"""Monte Carlo report and the comparison with signoff's spec samples, on records and signoff files that we write."""

import csv
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from atsyn import cli
from atsyn.errors import AtsynError
from atsyn.mc import compare, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc"
LATCH = CASES / "latch.sp"
LATCH_BENCH = CASES / "latch_capture.sp"
ROW = "dfsstc_clk_to_q_3sigma"
FIGURE = "clk_to_q_ps"
TYP = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


def record(corner=TYP, count=50, values=None, missed=()):
    values = np.linspace(250.0, 280.0, count) if values is None else values
    samples, misses = [], []
    for number, value in enumerate(values, 1):
        failed = "captured = 0" if number in missed else ""
        figures = {"captured": 0.0 if failed else 1.0} | ({} if failed else {FIGURE: float(value)})
        samples.append({"sample": number, "missed": failed, "figures": figures})
        if failed:
            misses.append({"sample": number, "reason": failed, "largest": [
                {"device": "Xlatch.XMND", "parameter": "delvto", "deviation": 0.8, "sigmas": 66.6, "forced": True},
                {"device": "Xlatch.XMP1", "parameter": "factuo", "deviation": 0.05, "sigmas": 3.3, "forced": False}]})
    return {"command": f"atsyn mc bench netlist --corner {corner}", "commit": "abc1234", "corner": corner,
            "bench": str(LATCH_BENCH), "netlist": str(LATCH), "decks": 5, "workers": 2, "seconds": 60.0,
            "samples": samples, "misses": misses}


def write_json(path, found):
    path.write_text(json.dumps(found))
    return path


def signoff_folder(tmp_path, typ=(250.0, 280.0), slow=(390.0, 450.0), inputs=None, row=ROW, netlist="layout"):
    """A signoff run folder: report.json with the spec row, and spec/values.csv with mean minus and plus 3 sigma."""
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n")
    inputs = {str(bench): hashlib.sha256(bench.read_bytes()).hexdigest()} if inputs is None else inputs
    write_json(folder / "report.json", {
        "verdict": "PARTIAL", "figures": {f"spec.{row}": max(slow)},
        "checks": {"spec": {"status": "open", "items": [{"name": row, "status": "fail"}]}}, "inputs": inputs})
    with (folder / "spec" / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["dfsstc_capture", f"{TYP}, mean of 50 samples", 1.0, "", netlist])
        for corner, ends in ((TYP, typ), (SLOW, slow)):
            for value in ends:
                writer.writerow([row, f"{corner}, 3sigma of 50 samples", value, "ps", netlist])
    return folder, bench


# our samples

def test_our_spread_is_the_sample_sigma_of_the_first_samples():
    values = np.arange(100, dtype=float)
    found = compare.ours(record(count=100, values=values), FIGURE, 50)
    assert found.samples == 50 and found.mean == pytest.approx(24.5)
    assert found.sigma == pytest.approx(np.std(values[:50], ddof=1))


def test_samples_without_the_figure_are_left_out_and_named():
    found = compare.ours(record(missed=(3, 7)), FIGURE, 50)
    assert found.samples == 48 and "samples 3, 7" in found.source


def test_a_record_shorter_than_the_comparison_fails():
    with pytest.raises(AtsynError, match="not sample 41"):
        compare.ours(record(count=40), FIGURE, 50)


def test_a_sigma_needs_two_values():
    with pytest.raises(AtsynError, match="a sigma needs two"):
        compare.ours(record(count=2, missed=(1,)), FIGURE, 2)


@pytest.mark.parametrize("text, said", [("", "can't read"), ("{}", "lacks command"), ("not json", "can't read")])
def test_a_missing_or_garbled_record_fails(tmp_path, text, said):
    path = tmp_path / "run.json"
    if text:
        path.write_text(text)
    with pytest.raises(AtsynError, match=said):
        compare.read_record(path)


# signoff's samples

def test_signoff_mean_and_sigma_come_from_the_two_ends(tmp_path):
    folder, _ = signoff_folder(tmp_path, typ=(282.7, 249.1))
    found = compare.theirs(folder, ROW, TYP, 50)
    assert found.mean == pytest.approx(265.9) and found.sigma == pytest.approx(5.6)
    assert compare.theirs(folder, ROW, SLOW, 50).sigma == pytest.approx(10.0)


@pytest.mark.parametrize("change, said", [
    ({"netlist": "schematic"}, "holds 0 values"),
    ({"row": "other_row"}, "holds 0 values"),
])
def test_signoff_values_of_another_row_or_netlist_do_not_count(tmp_path, change, said):
    folder, _ = signoff_folder(tmp_path, **change)
    with pytest.raises(AtsynError, match=said):
        compare.theirs(folder, ROW, TYP, 50)


def test_signoff_values_with_one_end_or_a_garbled_value_fail(tmp_path):
    folder, _ = signoff_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "282" not in line and "280.0" not in line) + "\n")
    with pytest.raises(AtsynError, match="holds 1 values"):
        compare.theirs(folder, ROW, TYP, 50)
    path.write_text("\n".join(lines).replace("280.0", "2 80") + "\n")
    with pytest.raises(AtsynError, match="can't read signoff's values"):
        compare.theirs(folder, ROW, TYP, 50)
    path.unlink()
    with pytest.raises(AtsynError, match="can't read signoff's values"):
        compare.theirs(folder, ROW, TYP, 50)


def test_signoff_values_of_another_sample_count_do_not_count(tmp_path):
    folder, _ = signoff_folder(tmp_path)
    with pytest.raises(AtsynError, match="holds 0 values"):
        compare.theirs(folder, ROW, TYP, 200)


def test_signoff_report_must_hold_the_row_and_be_of_todays_inputs(tmp_path):
    folder, bench = signoff_folder(tmp_path)
    compare.signoff_report(folder, ROW, [str(bench)])
    with pytest.raises(AtsynError, match="no figure for the spec row other"):
        compare.signoff_report(folder, "other", [])
    with pytest.raises(AtsynError, match="lists no input"):
        compare.signoff_report(folder, ROW, [str(LATCH)])
    gone = str(tmp_path / "gone.sp")
    found = json.loads((folder / "report.json").read_text())
    write_json(folder / "report.json", found | {"inputs": found["inputs"] | {gone: "0" * 64}})
    with pytest.raises(AtsynError, match="can't read .*gone.sp"):
        compare.signoff_report(folder, ROW, [gone])
    bench.write_text("* bench, changed\n")
    with pytest.raises(AtsynError, match="has changed since signoff's run"):
        compare.signoff_report(folder, ROW, [str(bench)])


def test_a_signoff_report_without_spec_or_missing_fails(tmp_path):
    folder, _ = signoff_folder(tmp_path)
    found = json.loads((folder / "report.json").read_text())
    found["checks"] = {"drc": {"status": "pass"}}
    write_json(folder / "report.json", found)
    with pytest.raises(AtsynError, match="holds no spec check"):
        compare.signoff_report(folder, ROW, [])
    (folder / "report.json").write_text("{")
    with pytest.raises(AtsynError, match="can't read signoff's report"):
        compare.signoff_report(folder, ROW, [])
    with pytest.raises(AtsynError, match="can't read signoff's report"):
        compare.signoff_report(tmp_path / "nothing", ROW, [])


# the verdict

@pytest.mark.parametrize("mine, theirs, agree", [
    (13.4, 10.0, True), (13.6, 10.0, False),
    (6.6, 10.0, True), (6.4, 10.0, False),
    (10.0, 7.5, True), (10.0, 7.3, False),
])
def test_the_sigmas_must_agree_within_35_percent_of_signoffs(mine, theirs, agree):
    spread = (compare.Spread(50, 0.0, mine, "ours"), compare.Spread(50, 0.0, theirs, "signoff"))
    assert compare.judge(*spread)[1] == agree


def test_a_zero_signoff_sigma_gives_no_comparison():
    with pytest.raises(AtsynError, match="no comparison"):
        compare.judge(compare.Spread(50, 0.0, 1.0, "ours"), compare.Spread(50, 0.0, 0.0, "signoff"))


def compare_command(tmp_path, found, folder, bench):
    path = write_json(tmp_path / "run.json", found)
    return cli.main(["mc-compare", str(path), "--signoff", str(folder), "--row", ROW, "--figure", FIGURE,
                     "--input", str(bench)])


def test_the_command_passes_agreeing_engines_and_fails_the_others(tmp_path, capsys):
    values = np.linspace(250.0, 280.0, 50)
    ends = (values.mean() - 3 * values.std(ddof=1), values.mean() + 3 * values.std(ddof=1))
    folder, bench = signoff_folder(tmp_path, typ=ends)
    assert compare_command(tmp_path, record(values=values), folder, bench) == 0
    assert "+0.0 % from signoff's" in capsys.readouterr().out
    assert compare_command(tmp_path, record(values=values * 1.4 - 100), folder, bench) == 2
    assert "the engines disagree" in capsys.readouterr().err


def test_the_command_refuses_a_run_at_another_corner_or_without_signoff(tmp_path, capsys):
    folder, bench = signoff_folder(tmp_path)
    assert compare_command(tmp_path, record(corner=SLOW), folder, bench) == 2
    assert "compared at typ_1p20V_25C" in capsys.readouterr().err
    assert compare_command(tmp_path, record(), tmp_path / "no_signoff", bench) == 2
    assert "can't read signoff's report" in capsys.readouterr().err


# the report

@pytest.mark.parametrize("count, missed, verdict", [
    (200, (), (True, True)), (200, (5,), (True, True)), (200, (5, 9), (True, False)),
    (199, (5, 9), (False, None)), (400, (5, 9), (True, True)), (400, (5, 9, 11), (True, False)),
])
def test_the_goal_is_at_most_one_failed_sample_in_200(count, missed, verdict):
    assert report.judged(record(count=count, missed=missed)) == verdict


def test_a_missed_goal_must_stand_on_the_open_list(tmp_path):
    records = [record(count=200, missed=(5, 9)), record(SLOW, count=200, missed=(5,))]
    assert report.unlisted(records, set()) == [f"mc_latch at {TYP}: 2 failed in 200"]
    assert report.unlisted(records, {"figure:capture_goal:mc_latch"}) == []
    (tmp_path / "pending").write_text("# rows\nfigure:capture_goal:mc_latch  2 in 200\n\n")
    assert report.pending_keys(tmp_path / "pending") == {"figure:capture_goal:mc_latch"}
    with pytest.raises(AtsynError, match="can't read"):
        report.pending_keys(tmp_path / "none")


def test_the_report_names_its_command_commit_runs_and_failed_devices(tmp_path):
    typ = record(count=200, missed=(5,))
    first = np.delete(np.linspace(250.0, 280.0, 200)[:50], 4)
    folder, _ = signoff_folder(tmp_path, typ=(first.mean() - 3 * first.std(ddof=1), first.mean() + 3 * first.std(ddof=1)))
    text = report.markdown([typ, record(SLOW, count=200)], FIGURE, "make mc", "def5678", folder, ROW)
    lines = text.splitlines()
    assert lines[0] == "Generated by `make mc` at def5678; do not edit."
    rows = [line for line in lines if line.startswith(f"| {TYP} |")]
    assert rows[0].startswith(f"| {TYP} | 1 to 200 | 1 | met | ")
    assert "| agrees |" in rows[1] and "| not gated |" in text
    assert f"- sample 5 at {TYP}: captured = 0" in lines
    assert "  - Xlatch.XMND delvto +800.00 mV (+66.6 sigma) forced (nmos 0.80/0.13, gate D)" in lines
    assert f"| {TYP} | `atsyn mc bench netlist --corner {TYP}` | abc1234 |" in text


def test_a_report_without_failures_says_so():
    text = report.markdown([record(count=50)], FIGURE, "make mc-ci", "def5678")
    assert "No sample failed." in text and "not judged under 200 samples" in text
    assert "Against signoff" not in text


@pytest.mark.parametrize("count, missed, figures", [
    (2, (2,), "| 250.0 | none | 250.0 | 250.0 | none | 1 |"),
    (1, (1,), "| none | none | none | none | none | 1 |"),
])
def test_a_report_of_runs_with_fewer_than_two_values_gives_no_sigma(count, missed, figures):
    text = report.markdown([record(count=count, missed=missed)], FIGURE, "make mc-ci", "def5678")
    assert figures in text and f"- sample {missed[0]} at {TYP}: captured = 0" in text


def report_command(tmp_path, records, *extra):
    paths = [str(write_json(tmp_path / f"run{number}.json", found)) for number, found in enumerate(records)]
    (tmp_path / "pending").write_text("")
    return cli.main(["mc-report", *paths, "--figure", FIGURE, "--pending", str(tmp_path / "pending"),
                     "--out", str(tmp_path / "report.md"), *extra])


def test_the_report_command_fails_on_an_unlisted_miss_or_two_runs_of_one_corner(tmp_path, capsys):
    assert report_command(tmp_path, [record(count=200, missed=(5, 9))]) == 2
    assert "the capture goal is missed" in capsys.readouterr().err
    assert report_command(tmp_path, [record(), record()]) == 2
    assert "two records of one corner" in capsys.readouterr().err
    assert report_command(tmp_path, [record()], "--signoff", str(tmp_path)) == 2
    assert "--signoff needs --row" in capsys.readouterr().err
    assert report_command(tmp_path, [record(), record(SLOW)]) == 0
    assert (tmp_path / "report.md").read_text().startswith("Generated by `atsyn mc-report`")
