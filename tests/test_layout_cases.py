"""Properties of the planted layout cases in tests/cases; make cases runs their DRC and LVS in signoff."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from atsyn import layout
from atsyn.errors import AtsynError
from tests.listed import listed_misses

CASES = Path(__file__).parent / "cases"
ROOT = CASES.parents[1]


def built_or_fresh(name, tmp_path, row):
    """The layout that make cases built, when it is newer than its netlist and the generator; else a fresh one.
    The chain takes minutes to route, so the test reuses the build's copy."""
    built = ROOT / "build" / "cases" / "layout" / f"{name}.json"
    sources = [CASES / f"{name}.sp", *(ROOT / "atsyn").rglob("*.py"), ROOT / "rules" / "sg13g2_rules.json"]
    if built.is_file() and built.stat().st_mtime > max(source.stat().st_mtime for source in sources):
        return json.loads(built.read_text())
    data, _ = layout.build(CASES / f"{name}.sp", tmp_path / f"{name}.json", row)
    return data


def test_chain16_has_a_via_beside_each_output_strap(tmp_path, row):
    data = built_or_fresh("atsyn_case_chain16", tmp_path, row)
    outputs = [f"n{index}" for index in range(1, 16)] + ["Y"]
    half_pitch = (row.rule("Cnt.a") + 2 * row.rule("Cnt.f") + row.rule("Gat.a")) // 2
    n_top = row.n_band[1]
    misses = []
    for net in outputs:
        shapes = data["nets"][net]
        # the output's N diffusion contact, on the home track or the half-track row above it
        straps = [x for x, y in shapes["Cont"] if y <= n_top]
        assert straps, f"{net} has no contact on its N diffusion"
        if not any(abs(via_x - strap) < half_pitch for via_x, _ in shapes["Via1"] for strap in straps):
            misses.append(net)
    listed = listed_misses("atsyn_case_chain16")
    for net in misses:
        if net in listed:
            print(f"listed miss: {listed[net]}")
    assert set(misses) <= set(listed), f"new misses: {sorted(set(misses) - set(listed))}"


def _pieces(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    return [polygon.area() for polygon in region.merged().each()]


def test_hop_grows_its_small_pieces_to_the_area_rules(tmp_path, row):
    preroutes = json.loads((CASES / "atsyn_case_hop.route.json").read_text())
    data, _ = layout.build(CASES / "atsyn_case_hop.sp", tmp_path / "hop.json", row, preroutes=preroutes)
    net = data["nets"]["A"]

    # the hop and the one-contact pin, whose Via1 is the hop's lower one: the pin's stripe and the hop are one
    # Metal2 piece
    assert sorted(map(tuple, net["Via1"])) == [(480, row.track_y(3)), (480, row.track_y(4))]
    assert len(net["Cont"]) == 1
    assert tuple(data["pins"]["A"]["label"]) in map(tuple, net["Via1"])

    # a landing alone and a one-pitch stub are both under their rules before growth
    landing = (row.rule("V1.a") + 2 * row.rule("V1.c1")) * (row.rule("V1.a") + 2 * row.rule("V1.c"))
    assert landing < row.rules.nm2("M1.d")
    stub = row.rule("M2.a") * (row.track_pitch + row.rule("V1.a") + 2 * row.rule("M2.c1"))
    assert stub < row.rules.nm2("M2.d")
    assert min(_pieces(net["Metal1"])) >= row.rules.nm2("M1.d")
    assert min(_pieces(net["Metal2"])) >= row.rules.nm2("M2.d")
    assert len(_pieces(net["Metal2"])) == 1


def test_another_nets_metal2_over_a_pins_only_landing_is_refused(tmp_path, row):
    case = "atsyn_case_pin_other"
    preroutes = json.loads((CASES / f"{case}.route.json").read_text())
    with pytest.raises(AtsynError, match=r"pin A: the pre-route puts Metal2 of Y within M2.b of its only landing"):
        layout.build(CASES / f"{case}.sp", tmp_path / f"{case}.json", row, preroutes=preroutes)
    assert not (tmp_path / f"{case}.json").exists()


def test_own_metal2_over_a_pins_only_landing_joins_its_stripe(tmp_path, row):
    """The pre-route's Metal2 hop of A overlaps A's stripe, which the pre-route check lets stand."""
    case = "atsyn_case_pin_own"
    preroutes = json.loads((CASES / f"{case}.route.json").read_text())
    try:
        data, _ = layout.build(CASES / f"{case}.sp", tmp_path / f"{case}.json", row, preroutes=preroutes)
    except AtsynError as error:
        assert "the pre-route puts Metal2" not in str(error)
        listed = listed_misses(case)
        assert "width" in listed, f"new miss: {str(error).splitlines()[0]}"
        print(f"listed miss: {listed['width']}")
        return
    assert len(_pieces(data["nets"]["A"]["Metal2"])) == 1


def test_two_one_contact_pins_side_by_side_on_track_4(tmp_path, row):
    preroutes = json.loads((CASES / "atsyn_case_pins2.route.json").read_text())
    data, _ = layout.build(CASES / "atsyn_case_pins2.sp", tmp_path / "pins2.json", row, preroutes=preroutes)
    labels = [tuple(data["pins"][port]["label"]) for port in ("A", "B")]
    assert [y for _, y in labels] == [row.track_y(4)] * 2
    for port in ("A", "B"):
        assert len(data["nets"][port]["Cont"]) == 1
        assert min(_pieces(data["nets"][port]["Metal1"])) >= row.rules.nm2("M1.d")


def test_unequal_devices_share_a_diffusion_contacted_on_the_narrower_ones_rows(tmp_path, row):
    data, _ = layout.build(CASES / "atsyn_case_share.sp", tmp_path / "share.json", row)
    shared = [region for region in data["placement"]["diffusions"]
              if region["side"] == "p" and region["left"] is not None and region["right"] is not None]
    assert len(shared) == 1 and shared[0]["contacted"]
    widths = sorted(data["placement"]["columns"][index]["p"]["w"] for index in (shared[0]["left"], shared[0]["right"]))
    assert widths == [640, 1000]


def test_split_column_is_recorded_and_its_poly_cut_in_the_channel(tmp_path, row):
    data, _ = layout.build(CASES / "atsyn_case_split.sp", tmp_path / "split.json", row)
    (column,) = data["placement"]["columns"]
    assert column["split"] and column["gate"] is None
    assert (column["p"]["gate"], column["n"]["gate"]) == ("A", "B")
    poly = db.Region()
    for x0, y0, x1, y1 in data["devices"]["GatPoly"]:
        poly.insert(db.Box(x0, y0, x1, y1))
    halves = sorted((polygon.bbox() for polygon in poly.merged().each()), key=lambda box: box.bottom)
    assert len(halves) == 2
    assert halves[1].bottom - halves[0].top >= row.rule("Gat.b")
    # the lower half holds B's gate contact, the upper one A's
    for box, net in zip(halves, ("B", "A")):
        assert [box.contains(db.Point(*point)) for point in data["nets"][net]["Cont"]] == [True]


def test_metal2_figures_agree_with_the_drawn_rectangles(tmp_path, row):
    data, report = layout.build(ROOT / "cells" / "atsyn_maj3_1.sp", tmp_path / "maj3.json", row)
    figures = report.metal2
    metal2_width = max(row.rule("M2.a"), row.rule("V1.a") + 2 * row.rule("M2.c"))

    # a second way: the layout source's rectangles, horizontal ones merged for the runs, all for the area
    longest, area = 0, 0
    for shapes in data["nets"].values():
        lying, every = db.Region(), db.Region()
        for x0, y0, x1, y1 in shapes["Metal2"]:
            every.insert(db.Box(x0, y0, x1, y1))
            if x1 - x0 > y1 - y0:
                lying.insert(db.Box(x0, y0, x1, y1))
        for polygon in lying.merged().each():
            pitches, rest = divmod(polygon.bbox().width() - metal2_width, row.metal2_pitch)
            assert rest == 0
            longest = max(longest, pitches)
        area += every.merged().area()
    assert longest >= 1
    assert figures.longest == longest
    assert figures.area == area
    assert figures.share == pytest.approx(area / (data["width"] * data["height"]), rel=1e-9)


def test_the_layout_does_not_depend_on_the_order_of_the_netlist(tmp_path, row):
    source = (ROOT / "cells" / "atsyn_xor2_1.sp").read_text().splitlines()
    devices = [line for line in source if line.startswith("X")]
    assert len(devices) > 2
    shuffled = [line for line in source if not line.startswith("X")]
    at = shuffled.index(next(line for line in shuffled if line.startswith(".ends")))
    shuffled[at:at] = devices[::2][::-1] + devices[1::2]
    assert shuffled != source
    (tmp_path / "in_order").mkdir()
    (tmp_path / "shuffled").mkdir()
    (tmp_path / "in_order" / "atsyn_xor2_1.sp").write_text("\n".join(source) + "\n")
    (tmp_path / "shuffled" / "atsyn_xor2_1.sp").write_text("\n".join(shuffled) + "\n")
    first, _ = layout.build(tmp_path / "in_order" / "atsyn_xor2_1.sp", tmp_path / "a.json", row)
    second, _ = layout.build(tmp_path / "shuffled" / "atsyn_xor2_1.sp", tmp_path / "b.json", row)
    first.pop("generated")
    second.pop("generated")
    assert first == second


def test_a_device_wider_than_its_band_folds_into_equal_fingers(tmp_path, row):
    data = built_or_fresh("atsyn_case_fold", tmp_path, row)
    fingers = {}
    for column in data["placement"]["columns"]:
        for kind in ("p", "n"):
            finger = column[kind]
            fingers.setdefault(finger["device"], []).append((finger["fingers"], finger["w"]))
    for device, found in fingers.items():
        count, width = found[0]
        assert count == len(found) > 1 and all(item == (count, width) for item in found), device
        assert width <= row.max_width("p" if device.startswith("MP") else "n")
