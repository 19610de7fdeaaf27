"""Properties of the planted layout cases in tests/cases; make cases runs their DRC and LVS in signoff."""

import json
from pathlib import Path

import klayout.db as db

from atsyn import layout

CASES = Path(__file__).parent / "cases"


def listed_misses(case):
    misses = {}
    for line in (CASES / "misses.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, item = line.split()[:2]
            if name == case:
                misses[item.rstrip(":")] = line
    return misses


def test_chain16_has_a_via_beside_each_output_strap(tmp_path, row):
    data, _ = layout.build(CASES / "atsyn_case_chain16.sp", tmp_path / "chain16.json", row)
    outputs = [f"n{index}" for index in range(1, 16)] + ["Y"]
    half_pitch = (row.rule("Cnt.a") + 2 * row.rule("Cnt.f") + row.rule("Gat.a")) // 2
    home = row.track_y(row.n_home)
    misses = []
    for net in outputs:
        shapes = data["nets"][net]
        straps = [x for x, y in shapes["Cont"] if y == home]
        assert straps, f"{net} has no contact on the N home track"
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

    # the hop and the one-contact pin
    assert sorted(map(tuple, net["Via1"])) == [(480, row.track_y(3)), (480, row.track_y(4))]
    assert len(net["Cont"]) == 1
    assert data["pins"]["A"]["label"] == [480, row.track_y(3)]

    # a landing alone and a one-pitch stub are both under their rules before growth
    landing = (row.rule("V1.a") + 2 * row.rule("V1.c1")) * (row.rule("V1.a") + 2 * row.rule("V1.c"))
    assert landing < row.rules.nm2("M1.d")
    stub = row.rule("M2.a") * (row.track_pitch + row.rule("V1.a") + 2 * row.rule("M2.c1"))
    assert stub < row.rules.nm2("M2.d")
    assert min(_pieces(net["Metal1"])) >= row.rules.nm2("M1.d")
    assert min(_pieces(net["Metal2"])) >= row.rules.nm2("M2.d")
    assert len(_pieces(net["Metal2"])) == 1
