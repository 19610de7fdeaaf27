import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from atsyn import layout, search
from atsyn.errors import AtsynError
from atsyn.geometry import Rect
from atsyn.route.resources import Grid, Group
from atsyn.route import solve
from atsyn.route.solve import Router

ROOT = Path(__file__).resolve().parents[1]
XOR2 = ROOT / "cells" / "atsyn_xor2_1.sp"
PITCH = 1000


class Cross(Grid):
    """Metal1 nodes a micron apart, the middle column at half that; H joins left to right and V bottom to top,
    so they cross. With metal2, V may hop over H on a Metal2 stub up the middle column."""

    def __init__(self, row, metal2):
        self.row = row
        self.elements, self.adjacent, self.groups = [], {}, []
        self.spacing = {"Metal1": row.rule("M1.b"), "Metal2": row.rule("M2.b"), "Cont": row.rule("Cnt.b"),
                        "Via1": row.rule("V1.b")}
        self._sizes()
        self.limit = {}
        self.fixed, self.fixed_contacts = {}, {}
        points = [PITCH, 2 * PITCH, 3 * PITCH]
        middle = [PITCH * step // 2 for step in range(2, 7)]
        for y in points:
            for x0, x1 in zip(points, points[1:]):
                self._add("m1", (("m1", x0, y), ("m1", x1, y)), [("Metal1", self._wire(x0, y, x1, y))], x1 - x0)
        for x, ys in ((PITCH, points), (2 * PITCH, middle), (3 * PITCH, points)):
            for y0, y1 in zip(ys, ys[1:]):
                self._add("m1", (("m1", x, y0), ("m1", x, y1)), [("Metal1", self._wire(x, y0, x, y1))], y1 - y0)
        if metal2:
            x, low, high = 2 * PITCH, middle[1], middle[3]
            self._add("m2", (("m2", x, low), ("m2", x, high)),
                      [("Metal2", Rect(x - 100, low - 150, x + 100, high + 150))], 2 * (high - low))
            for y in (low, high):
                self._add("via", (("m1", x, y), ("m2", x, y)), [("Metal1", Rect.around(x, y, 145, 105)),
                          ("Via1", Rect.around(x, y, 95, 95)), ("Metal2", Rect.around(x, y, 100, 145))], 600, at=(x, y))
        for net, ends in (("H", [(PITCH, 2 * PITCH), (3 * PITCH, 2 * PITCH)]), ("V", [(2 * PITCH, PITCH), (2 * PITCH, 3 * PITCH)])):
            for x, y in ends:
                group = len(self.groups)
                number = self._add("contact", (("m1", x, y), ("group", group)),
                                   [("Metal1", Rect.around(x, y, 130, 105)), ("Cont", Rect.around(x, y, 80, 80))], 50, group, (x, y))
                self.groups.append(Group(net, "diffusion", [number]))
        self._conflicts()


class Cell:
    name = "cross"
    ports = ()


def test_a_crossing_routes_on_metal2(row):
    grid = Cross(row, metal2=True)
    result = Router(grid, Cell()).run(10000)
    assert result.status == "routed"
    assert any(grid.elements[number].kind == "m2" for number in result.routes["V"] + result.routes["H"])


def test_a_crossing_without_metal2_is_proven_unroutable(row):
    result = Router(Cross(row, metal2=False), Cell()).run(10000)
    assert (result.status, result.reason) == ("unroutable", "proven by the solver")


def test_a_spent_budget_fails_naming_the_goal_and_the_widths_not_tried(row, tmp_path, monkeypatch):
    # passes for one try of one pass and no conflicts: XOR2 is still crowded when its try ends
    monkeypatch.setattr(search, "START_PASSES", 1)
    passes = search.GRID_PASSES + 1
    with pytest.raises(AtsynError, match=r"atsyn_xor2_1 has no routing up to 12 sites \(goal 8 sites\)") as failure:
        layout.build(XOR2, tmp_path / "xor2.json", row=row, passes=passes, conflicts=0)
    text = str(failure.value)
    assert re.search(r"  8 sites: no routing by negotiation; \d+ candidates not tried, the width's passes spent", text)
    assert "  9 sites: not tried; the passes were spent" in text
    assert "try: 8 sites, candidate 1, home hanging, negotiation: negotiated" in text
    assert not (tmp_path / "xor2.json").exists()


def test_two_runs_give_the_same_routing(row, tmp_path, xor2_layout):
    layout.build(XOR2, tmp_path / "again.json", row=row)
    assert (tmp_path / "again.json").read_text() == xor2_layout.read_text()


def test_without_ortools_layout_names_the_package(tmp_path):
    blocker = tmp_path / "ortools"
    blocker.mkdir()
    (blocker / "__init__.py").write_text("raise ImportError('ortools blocked for this test')\n")
    environment = {**os.environ, "PYTHONPATH": f"{tmp_path}{os.pathsep}{ROOT}"}
    done = subprocess.run([sys.executable, "-m", "atsyn", "layout", str(XOR2), "--out", str(tmp_path / "x.json")],
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert done.stderr.strip().splitlines() == [
        "atsyn layout: error: the Python package ortools is not installed; run make to set up .venv"]


def test_the_layout_report_names_the_goal_and_each_try(xor2_layout):
    report = xor2_layout.with_suffix(".txt").read_text().splitlines()
    assert report[0].startswith("atsyn_xor2_1: goal 8 sites (sg13g2_xor2_1); routed at 8 sites, candidate ")
    assert report[2].startswith("  Metal2: longest horizontal piece ")
    assert "  8 sites: routed by negotiation" in report
    assert any(line.startswith("  try: 8 sites, candidate ") for line in report)


def test_pin_stripes_keep_clear_of_other_nets_metal2(row, xor2_layout):
    """Each signal pin has a Metal2 stripe of the block router's Via2 size over its landing, inside the rail keep,
    with other nets' Metal2 at least M2.b away."""
    data = json.loads(xor2_layout.read_text())
    for port in ("A", "B", "Y"):
        x, y = data["pins"][port]["label"]
        stripe = Rect(*data["pins"][port]["stripe"])
        assert stripe.x0 <= x <= stripe.x1 and stripe.y0 <= y <= stripe.y1
        assert (stripe.x1 - stripe.x0, stripe.y1 - stripe.y0) == (210, 770)
        keep = 145 + row.rule("M2.b")
        assert keep <= stripe.y0 and stripe.y1 <= row.height - keep
        assert [x, y] in data["nets"][port]["Via1"]
        others = [Rect(*rect) for net, shapes in data["nets"].items() if net != port for rect in shapes["Metal2"]]
        assert all(stripe.gap(rect) >= row.rule("M2.b") for rect in others), port
