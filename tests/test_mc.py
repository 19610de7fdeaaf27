"""Monte Carlo driver: the kit's sigmas, the wrapper against the kit, the matched pair, and samples that miss."""

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from atsyn import cli, kit, spice
from atsyn.errors import AtsynError
from atsyn.mc import deck, draws, model, run
from atsyn.mc.model import MODELS, PARAMETERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc"
CORNER = "typ_1p20V_25C"
SUPPLY = spice.corner(CORNER).supply

PAIR_BENCH = CASES / "pair_offset.sp"
LATCH = CASES / "latch.sp"
LATCH_BENCH = CASES / "latch_capture.sp"
# a threshold shift that keeps the D-side input device off at every gate level, found on the latch schematic
FORCED = draws.Shift(3, "Xlatch.XMND", "delvto", 0.8)

# matched-pair limits
PAIRS = 200
SHRINK = (2.5, 6.5)
AGAINST_KIT = 0.15
AGAINST_PELGROM = 0.30
KIT_SEED = 1


@pytest.fixture(scope="module")
def kit_model():
    return model.read()


def device(path="x.XM1", kind="sg13_lv_nmos", w=0.5e-6, l=0.13e-6, m=1.0, drawn=True):
    return draws.Device(path, kind, w, l, m, drawn)


def write(path, text):
    path.write_text(text)
    return path


# sigmas and draw forms read from the kit

def test_sigmas_come_from_the_kit_lines(kit_model):
    models = kit.models_dir()
    for kind in MODELS:
        for parameter in PARAMETERS:
            sigma = kit_model.sigma(kind, parameter)
            for text, name in ((sigma.source, model.SIGMA_FILE), (sigma.form, model.MODEL_FILE)):
                path, number, line = text.split(":", 2)
                assert Path(path) == models / name
                assert Path(path).read_text().splitlines()[int(number) - 1].strip() == line.strip()
                assert sigma.name in line
            assert sigma.value > 0
            assert sigma.scaled == (parameter in ("delvto", "factuo"))
            assert f"{parameter}='agauss" in sigma.form or f"{parameter[1]}='agauss" in sigma.form


def garbled(tmp_path, old, new, name=model.SIGMA_FILE):
    source = kit.models_dir() / name
    text = source.read_text()
    assert old in text
    return write(tmp_path / name, text.replace(old, new, 1))


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


@pytest.mark.parametrize("old, new, said", [
    ("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.00x39", "can't read the sigma"),
    ("sg13g2_lv_pmos_dl_mm      = 2e-9", "sg13g2_lv_pmos_dl_mm      = -2e-9", "must be positive"),
    ("sg13g2_lv_pmos_factuo_mm  = 0.0033", "sg13g2_lv_pmos_factuo_mm  0.0033", "can't read the sigma"),
])
def test_a_garbled_sigma_line_stops_the_driver_with_the_line_named(tmp_path, old, new, said):
    copy = garbled(tmp_path, old, new)
    with pytest.raises(AtsynError, match=re.escape(f"{copy}:{line_of(copy, new)}: ") + ".*" + re.escape(said)):
        model.read(sigma_file=copy)


def test_a_missing_or_repeated_sigma_stops_the_driver(tmp_path):
    line = ".param sg13g2_lv_nmos_dw_mm      = 4e-9"
    copy = garbled(tmp_path, line, "")
    with pytest.raises(AtsynError, match="sets no sg13g2_lv_nmos_dw_mm"):
        model.read(sigma_file=copy)
    copy = garbled(tmp_path, line, line + "\n" + line)
    with pytest.raises(AtsynError, match=re.escape(f"{copy}:{line_of(copy, line) + 1}: ") + ".*second time"):
        model.read(sigma_file=copy)


def test_a_draw_of_another_form_in_the_kit_model_stops_the_driver(tmp_path):
    old = "delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)"
    copy = garbled(tmp_path, old, "delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(l*w*1e12)", model.MODEL_FILE)
    with pytest.raises(AtsynError, match=re.escape(f"{copy}:{line_of(copy, 'sqrt(l*w*1e12)')}: ") + ".*does not reproduce"):
        model.read(model_file=copy)


def test_the_command_line_names_a_garbled_sigma_line(tmp_path, capsys):
    copy = garbled(tmp_path, "sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = 0..005")
    status = cli.main(["mc", str(LATCH_BENCH), str(LATCH), "--count", "1", "--mismatch", str(copy),
                       "--folder", str(tmp_path / "runs")])
    assert status == 2
    assert f"{copy}:{line_of(copy, '0..005')}:" in capsys.readouterr().err


# draws

def test_delvto_and_factuo_shrink_with_the_root_of_m_w_l(kit_model):
    small, large, twice = device(), device(w=2.0e-6, l=0.52e-6), device(m=2.0)
    for parameter, index in (("delvto", 0), ("factuo", 1)):
        sigma = kit_model.sigma("sg13_lv_nmos", parameter).value
        assert draws.scale(small, kit_model)[index] == pytest.approx(sigma / np.sqrt(0.5 * 0.13))
        assert draws.scale(small, kit_model)[index] / draws.scale(large, kit_model)[index] == pytest.approx(4.0)
        assert draws.scale(small, kit_model)[index] / draws.scale(twice, kit_model)[index] == pytest.approx(np.sqrt(2))
    for parameter, index in (("dw", 2), ("dl", 3)):
        assert draws.scale(small, kit_model)[index] == kit_model.sigma("sg13_lv_nmos", parameter).value
        assert draws.scale(large, kit_model)[index] == draws.scale(small, kit_model)[index]


def test_draws_repeat_for_a_sample_and_differ_between_samples_and_devices(kit_model):
    found = [device("x.A"), device("x.B", "sg13_lv_pmos")]
    first, again, other = (draws.draw(sample, found, kit_model) for sample in (7, 7, 8))
    assert np.array_equal(first.deviations, again.deviations)
    assert not np.allclose(first.deviations, other.deviations)
    assert not np.allclose(first.sigmas[0], first.sigmas[1])


def test_devices_of_one_sample_draw_independently(kit_model):
    found = [device("x.A"), device("x.B")]
    vt = np.array([draws.draw(sample, found, kit_model).sigmas[:, 0] for sample in range(1, 401)])
    assert abs(np.corrcoef(vt[:, 0], vt[:, 1])[0, 1]) < 0.2
    assert 0.85 < vt.std() < 1.15


def test_a_device_outside_the_kit_mismatch_draws_nothing(kit_model):
    found = draws.draw(1, [device("x.A", drawn=False), device("x.B")], kit_model)
    assert not found.deviations[0].any() and found.deviations[1].all()


def test_bad_samples_and_shifts_are_refused(kit_model):
    with pytest.raises(AtsynError, match="start at 1"):
        draws.draw(0, [device()], kit_model)
    with pytest.raises(AtsynError, match="no such device"):
        draws.draw(1, [device()], kit_model, [draws.Shift(1, "x.XM9", "delvto", 0.1)])
    with pytest.raises(AtsynError, match="unknown mismatch parameter"):
        draws.draw(1, [device()], kit_model, [draws.Shift(1, "x.XM1", "vth0", 0.1)])
    with pytest.raises(AtsynError, match="can't read --shift"):
        run.parse_shift("3:x.XM1:delvto")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_puts_the_larger_deviation_first_in_either_order(kit_model, order):
    found = [device("x.A"), device("x.B")]
    shifts = [draws.Shift(1, found[order[0]].path, "delvto", 0.2), draws.Shift(1, found[order[1]].path, "dl", 20e-9)]
    rows = draws.largest(draws.draw(1, found, kit_model, shifts), count=2)
    assert [row[0] for row in rows] == [found[order[0]].path, found[order[1]].path]
    assert all(row[4] for row in rows)
    assert "forced" in draws.describe(rows[0])


# decks

def test_bench_and_netlist_forms_that_the_driver_cannot_copy_are_refused(tmp_path):
    cells = deck.read_cells(LATCH)
    bench = LATCH_BENCH.read_text()
    cases = [
        (bench.replace(".tran", ".control\nrun\n.endc\n.tran"), ".control is not supported"),
        (bench.replace(".tran", ".include other.sp\n.tran"), "includes nothing"),
        (bench.replace(".tran", ".param vdd=1.0 settle=2n\n.tran"), "sets vdd"),
        (bench.replace(".tran", ".param supply={2*vdd}\n.tran"), "sets vdd"),
        (bench.replace("q_first", "at"), "may not be called at"),
        (bench.replace("mc_latch\n", "other_latch\n"), "instantiates none"),
        (re.sub(r"(?m)^\.meas.*\n", "", bench), "no .meas line"),
    ]
    for number, (text, said) in enumerate(cases):
        with pytest.raises(AtsynError, match=re.escape(said)):
            deck.read_bench(write(tmp_path / f"bench{number}.sp", text), cells)

    netlist = LATCH.read_text()
    for number, (text, said) in enumerate([
        (netlist.replace("sg13_lv_nmos w=1.0u l=0.13u", "sg13_hv_nmos w=1.0u l=0.45u"), "not sg13_hv_nmos"),
        (netlist.replace("w=1.0u l=0.13u", "l=0.13u"), "has no w"),
        (netlist + ".subckt outer A\nXin A A A A A A A mc_latch\n.ends\n", "needs flat cells"),
        (netlist.replace(".ends", ""), "has no .ends"),
    ]):
        with pytest.raises(AtsynError, match=re.escape(said)):
            deck.read_cells(write(tmp_path / f"netlist{number}.sp", text))


def test_a_supply_default_of_the_bench_gives_way_to_the_corner(tmp_path):
    bench = write(tmp_path / "bench.sp", LATCH_BENCH.read_text().replace(".tran", ".param vdd=0.6\n.tran"))
    assert not any("0.6" in line for line in deck.read_bench(bench, deck.read_cells(LATCH)).settings)
    result = run.simulate(bench, LATCH, CORNER, 1, 1, tmp_path / "runs", count_workers=1, must_pass="captured",
                          may_fail=["clk_to_q"])
    assert not result.misses and result.samples[0].figures["q_second"] > 0.9 * SUPPLY


def test_a_copy_renames_nodes_sources_and_measures_but_not_ground_or_parameters():
    text = "trig v(q) val='0.5*vdd' rise=2 targ v(0,q_first) val=0.1 at=q_first from=i(Vsense)"
    renamed = deck.rename(text, "s4", {"q_first", "q"})
    assert renamed == ("trig v(xmc_s4.q) val='0.5*vdd' rise=2 targ v(0,xmc_s4.q_first) val=0.1 at=q_first__s4 "
                       "from=i(V.xmc_s4.Vsense)")


def test_failed_measures_are_left_out_only_when_they_may_fail():
    printed = """  Measurements for Transient Analysis


Error: measure  never  when(WHEN) : out of interval
 .meas tran never when v(a)=2 failed!

Netlist line no. 9:
Undefined parameter [never]
Netlist line no. 9:
 Expression err: never*2}
Netlist line no. 9:
Cannot compute substitute
good                =  1.200000e+00
uses                =   failed

"""
    assert spice.parse_measures(printed, "here", {"never", "uses"}) == {"good": 1.2}
    with pytest.raises(AtsynError, match="unreadable measure line"):
        spice.parse_measures(printed, "here", {"never"})


@pytest.mark.parametrize("flag, missed", [(0.5, ""), (0.49, "captured = 0.49")])
def test_a_flag_passes_from_one_half(flag, missed):
    assert run.judge({"captured": flag, "late": 1.0}, "", ["captured", "late"], "captured", set()) == missed
    assert run.judge({"captured": 1.0}, "", ["captured", "late"], "captured", set()) == "no value for late"
    assert run.judge({"captured": 1.0}, "", ["captured", "late"], "captured", {"late"}) == ""


# the wrapper against the kit's subcircuits

def currents(tmp_path, copies, section=None):
    cells = deck.read_cells(CASES / "device.sp")
    bench = deck.read_bench(CASES / "device_bias.sp", cells)
    text = deck.build(bench, cells, copies, model.read().wrapper)
    values = spice.run(text, tmp_path / "run", CORNER, section=section)
    return {tag: deck.figures(values, tag, bench.measure_names) for tag, _ in copies}, bench.measure_names


def test_with_zero_deviations_the_wrapper_draws_the_kit_current(tmp_path):
    found, names = currents(tmp_path, [("wrapped", np.zeros((6, 4))), ("kit", None)])
    assert len(names) == 6
    for name in names:
        kit_current, wrapped = found["kit"][name], found["wrapped"][name]
        assert abs(kit_current) > 1e-7, name
        assert abs(wrapped - kit_current) <= 1e-6 * abs(kit_current), (name, wrapped, kit_current)


def test_each_deviation_moves_the_current_its_own_way(tmp_path):
    shifts = {"delvto": 0.05, "factuo": 0.05, "dw": 20e-9, "dl": 10e-9}
    copies = [("none", np.zeros((6, 4)))]
    for index, parameter in enumerate(PARAMETERS):
        rows = np.zeros((6, 4))
        rows[:, index] = shifts[parameter]
        copies.append((parameter, rows))
    found, names = currents(tmp_path, copies)
    # Drain current magnitude goes down for a positive delvto (either polarity) and up for more mobility or width.
    # A longer gate has no one sign at this length (the NMOS current rises near threshold), so it need only move.
    signs = {"delvto": -1, "factuo": 1, "dw": 1, "dl": 0}
    for parameter, sign in signs.items():
        for name in names:
            change = abs(found[parameter][name]) / abs(found["none"][name]) - 1
            assert (sign * change if sign else abs(change)) > 1e-3, (parameter, name, change)


# the matched pair

def pair_offsets(tmp_path, size):
    result = run.simulate(PAIR_BENCH, CASES / f"pair_{size}.sp", CORNER, 1, PAIRS, tmp_path / size,
                          batch=PAIRS, count_workers=1)
    assert not result.misses and result.decks == 1
    return np.array([sample.figures["offset"] for sample in result.samples])


def kit_offsets(tmp_path, size):
    """The same pairs under the kit's own mismatch section, where ngspice draws every device."""
    cells = deck.read_cells(CASES / f"pair_{size}.sp")
    bench = deck.read_bench(PAIR_BENCH, cells)
    tags = [f"s{sample}" for sample in range(1, PAIRS + 1)]
    title, _, body = deck.build(bench, cells, [(tag, None) for tag in tags]).partition("\n")
    # ngspice seeds agauss from .option seed only; the rndseed of .spiceinit comes too late for it
    text = f"{title}\n.option seed={KIT_SEED}\n{body}"
    values = spice.run(text, tmp_path / f"kit_{size}", CORNER, section="mos_tt_mismatch")
    return np.array([deck.figures(values, tag, ["offset"])["offset"] for tag in tags])


def test_matched_pair(tmp_path, kit_model):
    small, large = (pair_offsets(tmp_path, size) for size in ("small", "large"))
    small_spread, large_spread = small.std(ddof=1), large.std(ddof=1)
    kit_spread = kit_offsets(tmp_path, "small").std(ddof=1)
    # Pelgrom: the offset of two devices, each with a delvto sigma of A / sqrt(W L)
    pelgrom = np.sqrt(2) * kit_model.sigma("sg13_lv_nmos", "delvto").value / np.sqrt(0.5 * 0.13)
    print(f"\nmatched pair, {PAIRS} pairs each: offset sigma {small_spread * 1e3:.2f} mV at 0.5/0.13, "
          f"{large_spread * 1e3:.2f} mV at 2.0/0.52, kit section {kit_spread * 1e3:.2f} mV, "
          f"Pelgrom {pelgrom * 1e3:.2f} mV")

    shrink = small_spread / large_spread if large_spread else np.inf
    print(f"shrink {shrink:.2f}, against the kit {small_spread / kit_spread - 1:+.1%}, "
          f"against Pelgrom {small_spread / pelgrom - 1:+.1%}")
    assert SHRINK[0] <= shrink <= SHRINK[1], f"matched pair: offset spread shrinks {shrink:.2f} times"
    assert abs(small_spread / kit_spread - 1) <= AGAINST_KIT, "matched pair: offset spread against the kit's section"
    assert abs(small_spread / pelgrom - 1) <= AGAINST_PELGROM, "matched pair: offset spread against Pelgrom"


# samples that miss

@pytest.mark.parametrize("batch", [4, 1])
def test_a_latch_that_never_flips_is_one_miss_and_the_run_goes_on(tmp_path, batch):
    result = run.simulate(LATCH_BENCH, LATCH, CORNER, 1, 4, tmp_path / "runs", batch=batch, count_workers=2,
                          must_pass="captured", may_fail=["clk_to_q"], shifts=[FORCED])
    assert [sample.number for sample in result.samples] == [1, 2, 3, 4]
    assert [sample.number for sample in result.misses] == [3]
    miss = result.misses[0]
    assert miss.missed == "captured = 0"
    assert miss.figures["q_second"] < 0.1 * SUPPLY and "clk_to_q" not in miss.figures
    assert miss.largest[0][:2] == ("Xlatch.XMND", "delvto") and miss.largest[0][4]
    assert all("clk_to_q" in sample.figures for sample in result.samples if sample.number != 3)


def test_without_the_shift_the_latch_captures_in_every_sample(tmp_path):
    result = run.simulate(LATCH_BENCH, LATCH, CORNER, 1, 4, tmp_path / "runs", batch=4, count_workers=1,
                          must_pass="captured", may_fail=["clk_to_q"])
    assert not result.misses


def test_a_sample_whose_deck_fails_is_one_miss_and_the_others_still_run(tmp_path):
    # a negative channel width, which the PSP model refuses
    shift = draws.Shift(2, "Xlatch.XMP1", "dw", -1e-6)
    result = run.simulate(LATCH_BENCH, LATCH, CORNER, 1, 3, tmp_path / "runs", batch=3, count_workers=1,
                          must_pass="captured", may_fail=["clk_to_q"], shifts=[shift])
    assert [sample.number for sample in result.misses] == [2]
    assert result.misses[0].missed.startswith("the deck failed")


def test_a_run_where_no_sample_runs_fails(tmp_path):
    shift = [draws.Shift(1, "Xlatch.XMP1", "dw", -1e-6)]
    with pytest.raises(AtsynError, match="no sample ran"):
        run.simulate(LATCH_BENCH, LATCH, CORNER, 1, 1, tmp_path / "runs", count_workers=1, shifts=shift)


def test_the_command_line_writes_the_record_and_prints_the_miss(tmp_path, capsys):
    out = tmp_path / "latch.json"
    status = cli.main(["mc", str(LATCH_BENCH), str(LATCH), "--count", "3", "--first", "2", "--pass", "captured",
                       "--may-fail", "clk_to_q", "--shift", "3:Xlatch.XMND:delvto=0.8", "--folder",
                       str(tmp_path / "runs"), "--out", str(out), "--workers", "1"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "3 samples" in printed and "1 missed" in printed
    assert "miss: sample 3: captured = 0" in printed and "Xlatch.XMND delvto +" in printed
    record = json.loads(out.read_text())
    assert [sample["sample"] for sample in record["samples"]] == [2, 3, 4]
    assert record["misses"][0]["largest"][0]["device"] == "Xlatch.XMND"
    assert len(record["sigmas"]) == 8 and all(":" in sigma["source"] for sigma in record["sigmas"])


@pytest.mark.parametrize("count, batch, said", [(0, 1, "--count must be at least 1"), (1, 0, "--batch must be at least 1")])
def test_a_run_needs_one_sample_and_one_sample_a_deck(tmp_path, count, batch, said):
    with pytest.raises(AtsynError, match=said):
        run.simulate(LATCH_BENCH, LATCH, CORNER, 1, count, tmp_path / "runs", batch=batch)


def test_the_command_line_refuses_an_unknown_measure_and_a_shift_outside_the_run(tmp_path, capsys):
    common = ["mc", str(LATCH_BENCH), str(LATCH), "--count", "2", "--folder", str(tmp_path / "runs")]
    assert cli.main(common + ["--pass", "captured_all"]) == 2
    assert "has no measure captured_all" in capsys.readouterr().err
    assert cli.main(common + ["--shift", "5:Xlatch.XMND:delvto=0.8"]) == 2
    assert "outside samples 1 to 2" in capsys.readouterr().err
