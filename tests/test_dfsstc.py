"""Sizing rules of atsyn_dfsstc_1, and its capture and slow-clock-fall benches."""

import itertools
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from atsyn import liberty, netlist, spice
from atsyn.errors import AtsynError
from atsyn.views import verilog

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "atsyn_dfsstc_1.sp"
CAPTURE = ROOT / "benches" / "capture_dfsstc.sp"
SLOW_FALL = ROOT / "benches" / "slow_clock_fall_dfsstc.sp"
FALLING_EDGE = ROOT / "benches" / "falling_edge_dfsstc.sp"
CONFIG = "signoff/atsyn.toml"
SLOW_LIBERTY = ROOT / "lib" / "atsyn_slow_1p08V_125C.lib"

PORTS = ["D", "CLK", "Q", "QN", "VDD", "VSS"]
MASTER_NETS = {"cp", "cpn", "m", "mb"}
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# layout generator: poly lanes over P devices up to this width, and room for the two poly pads of a split column
LANE_P_MAX = 610
SPLIT_GAP = 920

EDGE_FIGURES = ["clk_to_q_rise_ps", "clk_to_q_fall_ps", "clk_to_q_rise_after_hold_ps", "clk_to_q_fall_after_hold_ps"]
FIGURES = ["captured", "clk_to_q_ps", *EDGE_FIGURES]
DELAYS = ["rise_delay", "fall_delay", "rise_after_hold_delay", "fall_after_hold_delay"]

# rising clock edges of the capture bench, in ns, and the level captured at each
EDGES = [1, 3, 5, 7, 9]
CAPTURES = [0, 1, 0, 1, 0]


# schematic

def test_schematic_ports_and_devices():
    cell = netlist.read(SCHEMATIC)
    assert cell.ports == PORTS
    assert len(cell.devices) == 24
    assert cell.inputs == ["D", "CLK"] and cell.outputs == ["Q", "QN"]


def test_master_keeps_the_paper_ratio(row):
    """The paper's rule for the p-latch at twice its scale: the clocked p-device twice as wide as the cross-coupled
    p-devices, the inverter on cp and the clamps, which are twice the least width. The input pair takes the widest
    N finger and the keepers the least width."""
    master = {device.name: device for device in netlist.read(SCHEMATIC).devices if {device.drain, device.source} & MASTER_NETS}
    assert len(master) == 11
    scale = 2 * row.min_width
    assert [device.kind for device in master.values() if device.gate == "CLK"] == ["p"]
    assert master["MP1"].w == 2 * scale
    for name in ("MP2", "MP3", "MN3", "MP4", "MN4", "MN5"):
        assert master[name].w == scale, name
    assert (master["MN1"].gate, master["MN2"].gate) == ("db", "D")
    assert master["MN1"].w == master["MN2"].w == row.max_width("n")
    keepers = [device for device in master.values() if device.kind == "n" and {device.gate, device.drain} == {"m", "mb"}]
    assert sorted(device.name for device in keepers) == ["MN13", "MN14"]
    assert all(device.w == row.min_width and device.source == "VSS" for device in keepers)


def fingers(device, row):
    count = math.ceil(device.w / row.max_width(device.kind))
    return [device.w // count] * count


def test_sizes_leave_poly_lanes_and_split_columns(row):
    """Every device but the clocked p-device fits under a poly lane and may share a split column; that one takes a
    column of its own."""
    devices = [device for device in netlist.read(SCHEMATIC).devices if device.name != "MP1"]
    spans = {kind: [row.device_span(kind, width) for device in devices if device.kind == kind
                    for width in fingers(device, row)] for kind in ("p", "n")}
    assert all(device.w <= LANE_P_MAX for device in devices if device.kind == "p")
    for (p_bottom, _), (_, n_top) in itertools.product(spans["p"], spans["n"]):
        assert p_bottom - n_top >= SPLIT_GAP


@pytest.mark.parametrize("old, new", [
    (".ends atsyn_dfsstc_1", ""),
    (" sg13_lv_pmos", ""),
    ("w=1.92u", "w=1.92q"),
    ("XMN13 mb m VSS VSS", "XMN13 mb m VSS"),
    ("XMN10 sn CLK VSS VSS", "XMN10 sn CLK VSS"),
])
def test_garbled_schematic_fails(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    garbled = tmp_path / "atsyn_dfsstc_1.sp"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(AtsynError):
        netlist.read(garbled)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(AtsynError):
        netlist.read(tmp_path / "atsyn_dfsstc_1.sp")


# the benches in signoff

def signoff_sim(bench, root=ROOT, config=CONFIG, *extra):
    done = subprocess.run(["signoff", "sim", config, bench, "--schematic", "--samples", "0", *extra],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = {}
    for corner, figures in re.findall(rf"(?m)^{bench} (\S+): (.*)$", done.stdout):
        printed[corner] = [tuple(pair.split("=", 1)) for pair in figures.split(", ")]
    assert printed, done.stdout
    return printed


def test_capture_bench_prints_one_of_each_figure():
    printed = signoff_sim("capture_dfsstc")
    assert sorted(printed) == sorted(CORNERS)
    for corner, pairs in printed.items():
        names = [name for name, _ in pairs]
        for figure in FIGURES:
            assert names.count(figure) == 1, (corner, figure)
        values = dict(pairs)
        assert float(values["captured"]) == 1
        assert float(values["clk_to_q_ps"]) == max(float(values[name]) for name in EDGE_FIGURES)


def test_capture_bench_with_d_tied_low_is_not_captured(tmp_path):
    bench = re.sub(r"(?m)^Vdata d 0 pwl\(.*\n(\+.*\n)*", "Vdata d 0 0\n", CAPTURE.read_text())
    assert "Vdata d 0 0\n" in bench and "after_hold-ramp" not in bench
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "capture_dfsstc.sp").write_text(bench)
    (tmp_path / "d_low.toml").write_text(f"""kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[cell]]
name = "atsyn_dfsstc_1"
schematic = "{SCHEMATIC}"
layout = ""

[[bench]]
name = "capture_dfsstc"
deck = "benches/capture_dfsstc.sp"
may_fail = {EDGE_FIGURES + ["clk_to_q_ps"] + DELAYS}
""")
    values = dict(signoff_sim("capture_dfsstc", tmp_path, "d_low.toml")["typ_1p20V_25C"])
    assert float(values["captured"]) == 0
    assert values["clk_to_q_ps"] == "none"


@pytest.mark.parametrize("corner", CORNERS)
def test_q_holds_through_the_slowest_clock_fall(corner):
    values = dict(signoff_sim("slow_clock_fall_dfsstc", ROOT, CONFIG, "--corner", corner)[corner])
    assert float(values["held"]) == 1


def falling_edge_row(config=ROOT / CONFIG):
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", []) if row["name"] == "dfsstc_falling_edge_push"]
    assert len(rows) == 1, f"{config} holds {len(rows)} rows dfsstc_falling_edge_push"
    return rows[0]


def test_falling_edge_row_runs_at_the_slow_liberty_setup():
    """The row's clock runs at twice the slow Liberty's setup of a falling D plus 100 ps, both pins at 0.0186 ns."""
    row = falling_edge_row()
    assert row["corners"] == ["slow_1p08V_125C"]
    setup = re.fullmatch(r"([\d.]+)p", row["at"]["setup"])
    assert setup, row["at"]
    listed = verilog.limits(liberty.read(SLOW_LIBERTY), "atsyn_dfsstc_1", slew=0.0186)[("D", "fall")]["setup"]
    assert float(setup.group(1)) == pytest.approx(listed * 1e3, abs=0.5)


# the benches' own checks, on stand-ins whose Q and QN are ideal sources

def stand_in(q, qn, name="atsyn_dfsstc_1"):
    """A subcircuit that plays Q and QN as given: a start level and (time in ns, level) steps, levels in vdd."""
    def wave(start, steps):
        points, level = [f"0 {{{start}*vdd}}"], start
        for time, new in steps:
            points += [f"{time - 0.025:g}n {{{level}*vdd}}", f"{time + 0.025:g}n {{{new}*vdd}}"]
            level = new
        return " ".join(points)
    return "\n".join([f".subckt {name} {' '.join(PORTS)}",
                      f"Vq Q VSS pwl({wave(*q)})", f"Vqn QN VSS pwl({wave(*qn)})", f".ends {name}"])


def flip_flop(delays=(0.2, 0.3, 0.2, 0.3), high=1.0, low=0.0):
    """Q and QN of a flip-flop that captures as the bench wants, stepping after the edges at 3, 5, 7 and 9 ns."""
    q = [(edge + delay, high if level else low) for edge, delay, level in zip(EDGES[1:], delays, CAPTURES[1:])]
    qn = [(edge + delay, 0.0 if level else 1.0) for edge, delay, level in zip(EDGES[1:], delays, CAPTURES[1:])]
    return (low, q), (1.0, qn)


def run_bench(bench, cell, folder, corner="typ_1p20V_25C"):
    """The deck as signoff builds it: the cell after the title, the corner's vdd last. Failed measures read None."""
    title, _, body = bench.read_text().partition("\n")
    body = re.sub(r"(?m)^\.end\s*\Z", "", body.rstrip() + "\n")
    text = "\n".join([title, cell, body, f".param vdd={spice.corner(corner).supply:g}", ".end"])
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / spice.DECK).write_text(spice.prepare(text, corner))
    done = subprocess.run(["ngspice", "-b", spice.DECK], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error", line, re.I) and "measure" not in line.lower()]
    if done.returncode or errors:
        raise AtsynError(f"ngspice failed in {folder}: {errors[:1] or done.returncode}")
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        values[name.lower()] = None if value == "failed" else float(value)
    for name in re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.meas\w*\s+\w+\s+(\S+).*failed!)", output):
        values[(name[0] or name[1]).lower()] = None
    return values


def capture(tmp_path, q, qn):
    return run_bench(CAPTURE, stand_in(q, qn), tmp_path / "run")


def test_stand_in_flip_flop_is_captured(tmp_path):
    values = capture(tmp_path, *flip_flop())
    assert values["captured"] == 1
    assert values["clk_to_q_rise_ps"] == pytest.approx(200, abs=1)
    assert values["clk_to_q_fall_after_hold_ps"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("delays", [(0.15, 0.25, 0.15, 0.25), (0.25, 0.15, 0.25, 0.15), (0.1, 0.1, 0.1, 0.32),
                                    (0.33, 0.1, 0.1, 0.1)])
def test_clock_to_q_is_the_slower_edge(tmp_path, delays):
    values = capture(tmp_path, *flip_flop(delays))
    assert values["clk_to_q_ps"] == pytest.approx(max(delays) * 1e3, abs=1)


@pytest.mark.parametrize("high, low, captured", [(0.91, 0.0, 1), (0.89, 0.0, 0), (1.0, 0.09, 1), (1.0, 0.11, 0)])
def test_q_must_come_within_ten_percent_of_its_rail(tmp_path, high, low, captured):
    (_, q), qn = flip_flop(high=high, low=low)
    assert capture(tmp_path, (low, q), qn)["captured"] == captured


def test_qn_must_be_opposite(tmp_path):
    q, _ = flip_flop()
    assert capture(tmp_path, q, (0.0, []))["captured"] == 0


def test_q_must_start_from_the_opposite_level(tmp_path):
    # Q follows D at 2 ns, while CLK is low, so it stands at 1 before the edge that should bring it there
    (low, q), qn = flip_flop()
    early = [(2.2, 1.0)] + q[1:]
    assert capture(tmp_path, (low, early), qn)["captured"] == 0


def test_q_after_the_sample_time_is_not_captured(tmp_path):
    assert capture(tmp_path, *flip_flop(delays=(1.1, 0.3, 0.2, 0.3)))["captured"] == 0


def test_an_edge_that_never_comes_fails_the_slower_edge_figure(tmp_path):
    # Q rises while CLK is low before the edge at 7 ns, so that edge has no clock-to-Q of its own; ngspice's max()
    # would pass over it, and the figure must fail instead
    steps = [(3.2, 1.0), (5.3, 0.0), (6.0, 1.0), (9.3, 0.0)]
    values = capture(tmp_path, (0.0, steps), (1.0, [(time, 1.0 - level) for time, level in steps]))
    assert values["captured"] == 0
    assert values["rise_after_hold_delay"] is None and values["clk_to_q_rise_after_hold_ps"] is None
    assert values["clk_to_q_rise_ps"] == pytest.approx(200, abs=1)
    assert values["clk_to_q_fall_after_hold_ps"] == pytest.approx(300, abs=1)
    assert values["clk_to_q_ps"] is None


def test_two_edges_that_never_come_fail_the_slower_edge_figure(tmp_path):
    (low, q), (high, qn) = flip_flop()
    values = capture(tmp_path, (low, q[:2]), (high, qn[:2]))
    assert values["captured"] == 0
    assert values["clk_to_q_rise_after_hold_ps"] is None and values["clk_to_q_fall_after_hold_ps"] is None
    assert values["clk_to_q_ps"] is None


@pytest.mark.parametrize("peak, dip, held", [(0.09, 0.91, 1), (0.11, 0.91, 0), (0.09, 0.89, 0)])
def test_slow_fall_bench_takes_an_excursion_past_ten_percent_as_lost(tmp_path, peak, dip, held):
    q = (0.0, [(4.0, peak), (4.5, 0.0), (7.7, 1.0), (10.0, dip), (10.5, 1.0)])
    qn = (1.0, [(7.7, 0.0)])
    assert run_bench(SLOW_FALL, stand_in(q, qn), tmp_path / "run")["held"] == held


def test_missing_bench_or_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_bench(tmp_path / "none.sp", stand_in(*flip_flop()), tmp_path / "run")
    with pytest.raises(AtsynError):
        run_bench(CAPTURE, "", tmp_path / "empty")


# the falling-edge bench's figures, each of its two copies played by a stand-in of its own

FAST_PERIOD, SLOW_PERIOD = 2 * 0.606 + 0.1, 4.0  # ns, with the bench's default setup


def toggling(period, delays, high=1.0, low=0.0):
    """Q and QN of a copy that stores 1, 0, 1, 0 and 1 at its second to sixth edges, each after its delay in ns."""
    q = [(1 + period * edge + delay, high if edge % 2 else low) for edge, delay in enumerate(delays, 1)]
    qn = [(time, 0.0 if edge % 2 else 1.0) for edge, (time, _level) in enumerate(q, 1)]
    return (low, q), (1.0, qn)


def falling_edge(tmp_path, fast, slow):
    bench = FALLING_EDGE.read_text()
    for copy, name in (("Xdut d clk q qn", "stand_in_fast"), ("Xref d_slow clk_slow q_slow qn_slow", "stand_in_slow")):
        assert f"{copy} vdd vss atsyn_dfsstc_1" in bench
        bench = bench.replace(f"{copy} vdd vss atsyn_dfsstc_1", f"{copy} vdd vss {name}")
    copy = tmp_path / "falling_edge.sp"
    copy.write_text(bench)
    cells = stand_in(*fast, name="stand_in_fast") + "\n" + stand_in(*slow, name="stand_in_slow")
    return run_bench(copy, cells, tmp_path / "run")


@pytest.mark.parametrize("fast, slow", [((0.40, 0.38), (0.36, 0.36)), ((0.38, 0.40), (0.36, 0.36)),
                                        ((0.40, 0.40), (0.36, 0.38)), ((0.40, 0.40), (0.38, 0.36))])
def test_falling_edge_share_is_the_slower_store(tmp_path, fast, slow):
    values = falling_edge(tmp_path, toggling(FAST_PERIOD, (0.3, fast[0], 0.3, fast[1], 0.3)),
                          toggling(SLOW_PERIOD, (0.3, slow[0], 0.3, slow[1], 0.3)))
    assert values["clk_to_q_share_pct"] == pytest.approx(100 * 0.40 / 0.36, abs=0.2)
    assert values["clk_to_q_fall_ps"] == pytest.approx(400, abs=1)
    assert values["stored"] == 1


def test_falling_edge_store_that_never_comes_fails(tmp_path):
    (low, q), (high, qn) = toggling(FAST_PERIOD, (0.3, 0.4, 0.3, 0.4, 0.3))
    values = falling_edge(tmp_path, ((low, q[:3]), (high, qn[:3])), toggling(SLOW_PERIOD, (0.3, 0.36, 0.3, 0.36, 0.3)))
    assert values["clk_to_q_share_pct"] is None and values["clk_to_q_fall_ps"] is None
    assert values["stored"] == 0


@pytest.mark.parametrize("high, low, stored", [(0.91, 0.0, 1), (0.89, 0.0, 0), (1.0, 0.09, 1), (1.0, 0.11, 0)])
def test_falling_edge_store_must_reach_ten_percent_of_its_rail(tmp_path, high, low, stored):
    fast = toggling(FAST_PERIOD, (0.3, 0.4, 0.3, 0.4, 0.3), high=high, low=low)
    values = falling_edge(tmp_path, fast, toggling(SLOW_PERIOD, (0.3, 0.36, 0.3, 0.36, 0.3)))
    assert values["stored"] == stored
