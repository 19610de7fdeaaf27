import argparse
import json
from pathlib import Path

import pytest

from atsyn import goals, layout, route
from atsyn import row as row_module
from atsyn.errors import AtsynError
from atsyn.geometry import Rect

ROOT = Path(__file__).resolve().parents[1]
XOR2 = ROOT / "cells" / "atsyn_xor2_1.sp"
NETLISTS = ROOT / "tests" / "cases" / "netlists"
# test netlists have no goal of their own, so they are laid out from their least width
LEAST = goals.Goal(1, "a test netlist")
METAL = {"Metal1": ("M1.b", "M1.a", "M1.d"), "Metal2": ("M2.b", "M2.a", "M2.d")}


@pytest.fixture(scope="module")
def xor2(xor2_layout):
    return json.loads(xor2_layout.read_text())


def layer_faults(data, row, layer):
    space, width, area = METAL[layer]
    by_net = {net: [Rect(*rect) for rect in shapes[layer]] for net, shapes in data["nets"].items()}
    return route.check_layer(by_net, row.rule(space), row.rule(width), row.rules.nm2(area))


def access_point(row, x, y):
    points = row.template["access_points"]
    return (x - points["x_offset"]) % points["x_pitch"] == 0 and (y - points["y_offset"]) % points["y_pitch"] == 0


def off_grid(data, row):
    grid = row.rule("grid")
    shapes = [("devices", layer, rect) for layer, rects in data["devices"].items() for rect in rects]
    shapes += [(net, layer, item) for net, layers in data["nets"].items() for layer, items in layers.items() for item in items]
    return [shape for shape in shapes if any(value % grid for value in shape[2])]


def drawn_lengths(data, row):
    """Each finger's device, its L, and the widths of the GatPoly pieces across the middle of its Activ."""
    found = []
    for column in data["placement"]["columns"]:
        for kind in ("p", "n"):
            finger = column[kind]
            if not finger:
                continue
            low, high = row.device_span(kind, finger["w"])
            x, y = column["x"], (low + high) // 2
            widths = [x1 - x0 for x0, y0, x1, y1 in data["devices"]["GatPoly"] if x0 <= x <= x1 and y0 <= y <= y1]
            found.append((finger["device"], finger["l"], widths))
    return found


def holds(rects, x, y):
    return any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in rects)


# XOR2 layout

def test_on_grid_with_metal_inside_the_cell(xor2, row):
    width, height = xor2["width"], xor2["height"]
    bounds = {"Metal1": (row.rail_bottom_y - row.rail_half, row.rail_top_y + row.rail_half), "Metal2": (0, height)}
    assert width % row.site == 0 and height == row.height
    for net, shapes in xor2["nets"].items():
        for layer, (bottom, top) in bounds.items():
            for x0, y0, x1, y1 in shapes[layer]:
                assert 0 <= x0 < x1 <= width and bottom <= y0 < y1 <= top, (net, layer, [x0, y0, x1, y1])
    assert any(shapes["Metal2"] for shapes in xor2["nets"].values())
    assert off_grid(xor2, row) == []


def test_gates_as_long_as_their_devices(xor2, row):
    found = drawn_lengths(xor2, row)
    assert len(found) == 10
    assert [item for item in found if item[2] != [item[1]]] == []


@pytest.mark.parametrize("name", ["mixed_length", "split_length"])
def test_other_gate_lengths(row, tmp_path, name):
    data, _ = layout.build(NETLISTS / f"{name}.sp", tmp_path / f"{name}.json", row=row, goal=LEAST)
    assert [item for item in drawn_lengths(data, row) if item[2] != [item[1]]] == []
    assert off_grid(data, row) == []


def test_gate_length_off_the_centring_grid_fails(row, tmp_path):
    with pytest.raises(AtsynError, match="steps of 10 nm"):
        layout.build(NETLISTS / "odd_length.sp", tmp_path / "odd_length.json", row=row, goal=LEAST)


def test_pins_hold_labels_on_access_points(xor2, row):
    assert list(xor2["pins"]) == xor2["ports"] == ["A", "B", "Y", "VDD", "VSS"]
    for port, pin in xor2["pins"].items():
        x, y = pin["label"]
        assert access_point(row, x, y), (port, pin["label"])
        assert 0 < x < xor2["width"], (port, pin["label"])
        assert holds(pin["shapes"], x, y), (port, pin["label"])


def test_pin_directions(xor2):
    found = {port: (pin["direction"], pin["use"]) for port, pin in xor2["pins"].items()}
    assert found == {"A": ("input", "signal"), "B": ("input", "signal"), "Y": ("output", "signal"),
                     "VDD": ("inout", "power"), "VSS": ("inout", "ground")}


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_nets_keep_apart(xor2, row, layer):
    assert layer_faults(xor2, row, layer) == []


def test_supply_labels_on_access_points_in_an_odd_width_cell(row, tmp_path):
    data, _ = layout.build(NETLISTS / "wide_pmos.sp", tmp_path / "wide_pmos.json", row=row, goal=LEAST)
    assert data["width"] // row.site % 2 == 1
    for port in ("VDD", "VSS"):
        x, y = data["pins"][port]["label"]
        assert access_point(row, x, y), (port, data["pins"][port]["label"])


# working folder

def test_row_loads_from_another_folder(row, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert row_module.load().rules_hash == row.rules_hash


# pre-routes

def run_layout(tmp_path, preroutes):
    path = tmp_path / "preroute.json"
    path.write_text(json.dumps(preroutes))
    parser = argparse.ArgumentParser()
    layout.add_arguments(parser)
    layout.run(parser.parse_args([str(XOR2), "--out", str(tmp_path / "xor2.json"), "--preroute", str(path)]))


@pytest.mark.parametrize("preroutes, message", [
    ({"A": [["m1", 480, 1680], ["m1", 960, 2100]]}, r"\('m1', 480, 1680\) to \('m1', 960, 2100\) is not straight"),
    ({"A": [["m1", 480, 1680], ["m2", 960, 1680]]}, r"a layer change must stay in place"),
    ({"Z": [["m1", 480, 1680], ["m1", 960, 1680]]}, r"pre-route for Z, which atsyn_xor2_1 does not route"),
])
def test_bad_preroute_fails(tmp_path, preroutes, message):
    with pytest.raises(AtsynError, match=message):
        run_layout(tmp_path, preroutes)
    assert not (tmp_path / "xor2.json").exists()


# layer check

def bar(x, length, width):
    return Rect(x, 0, x + width, length)


def test_spacing_fault_under_m1_b(row):
    space, width = row.rule("M1.b"), 2 * row.rule("M1.a")
    length = 4 * width
    near = {"A": [bar(0, length, width)], "B": [bar(width + space - 2 * row.rule("grid"), length, width)]}
    apart = {"A": [bar(0, length, width)], "B": [bar(width + space, length, width)]}
    faults = route.check_layer(near, space, row.rule("M1.a"), row.rules.nm2("M1.d"))
    assert faults and all("A and B: space" in fault for fault in faults)
    assert route.check_layer(apart, space, row.rule("M1.a"), row.rules.nm2("M1.d")) == []


def test_touching_nets_fault(row):
    width = 2 * row.rule("M1.a")
    touching = {"A": [bar(0, 4 * width, width)], "B": [bar(width // 2, 4 * width, width)]}
    faults = route.check_layer(touching, row.rule("M1.b"), row.rule("M1.a"), row.rules.nm2("M1.d"))
    assert any("A and B touch" in fault for fault in faults)


def test_area_fault_under_m1_d(row):
    area, width, grid = row.rules.nm2("M1.d"), row.rule("M1.a"), row.rule("grid")
    under = (area - 1) // width // grid * grid
    over = under + grid
    assert under * width < area <= over * width
    small = route.check_layer({"A": [bar(0, under, width)]}, row.rule("M1.b"), width, area)
    assert len(small) == 1 and small[0].startswith("A: area")
    assert route.check_layer({"A": [bar(0, over, width)]}, row.rule("M1.b"), width, area) == []
