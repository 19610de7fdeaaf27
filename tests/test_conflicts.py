"""Conflicts and supply blocks of the routing grid against a plain search over every pair of shapes."""

import itertools
import math
import random
from pathlib import Path

import pytest

from atsyn import geometry, netlist, place
from atsyn.geometry import Rect
from atsyn.route.resources import KEEP, Element, Grid

ROOT = Path(__file__).resolve().parents[1]
MAJ3 = ROOT / "tests" / "cases" / "atsyn_case_maj3.sp"

# layer pair: rule, and what a pair closer than the rule forbids
RULES = {("Metal1", "Metal1"): ("M1.b", "between"), ("Metal2", "Metal2"): ("M2.b", "between"),
         ("Metal2", KEEP): ("M2.b", "merge"), ("Cont", "Cont"): ("Cnt.b", "cut"), ("Via1", "Via1"): ("V1.b", "cut"),
         ("GatPoly", "GatPoly"): ("Gat.b", "poly")}


def gap(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    return math.hypot(dx, dy)


def all_pairs(grid, row):
    """between and any as the grid should have them, and the kinds of pair seen (rule kind, forbids)."""
    between, anyone, seen = set(), set(), set()
    shapes = [(number, layer, rect) for number, element in enumerate(grid.elements) for layer, rect in element.shapes]
    for (layer_a, layer_b), (rule, kind) in RULES.items():
        on_a = [shape for shape in shapes if shape[1] == layer_a]
        on_b = [shape for shape in shapes if shape[1] == layer_b]
        pairs = itertools.combinations(on_a, 2) if layer_a == layer_b else itertools.product(on_a, on_b)
        for (first, _, rect_a), (second, _, rect_b) in pairs:
            distance = gap(rect_a, rect_b)
            if first == second or distance >= row.rule(rule):
                continue
            if kind in ("poly", "merge"):
                forbids = "between" if distance == 0 else "any"
            elif kind == "cut":
                forbids = "between" if rect_a == rect_b else "any"
            else:
                forbids = kind
            (between if forbids == "between" else anyone).add((min(first, second), max(first, second)))
            seen.add((kind, forbids))
    return sorted(between - anyone), sorted(anyone), seen


def bare(row, elements):
    """A grid of the given elements alone, with its conflicts."""
    grid = Grid.__new__(Grid)
    grid.row = row
    grid.spacing = {"Metal1": row.rule("M1.b"), "Metal2": row.rule("M2.b"), "Cont": row.rule("Cnt.b"),
                     "Via1": row.rule("V1.b")}
    grid.elements = elements
    grid._conflicts()
    return grid


def element(number, shapes):
    return Element("m1", (("m1", number, 0), ("m1", number, 1)), shapes, 0)


def random_elements(row, count, seed):
    """Elements of one to three shapes on the ruled layers, on the grid, some long and some drawn alike."""
    step = row.rule("grid")
    layers = sorted({layer for pair in RULES for layer in pair})
    generator = random.Random(seed)
    drawn, elements = [], []
    for number in range(count):
        shapes = []
        for _ in range(generator.randint(1, 3)):
            if drawn and generator.random() < 0.1:
                shapes.append(generator.choice(drawn))
                continue
            x, y = generator.randrange(0, 6000, step), generator.randrange(0, 3000, step)
            width = generator.choice([generator.randrange(step, 400, step), generator.randrange(400, 3000, step)])
            height = generator.randrange(step, 400, step)
            shapes.append((generator.choice(layers), Rect(x, y, x + width, y + height)))
        drawn += shapes
        elements.append(element(number, shapes))
    return elements


@pytest.fixture(scope="module")
def maj3(row):
    """The majority case at its least width, first candidate, rich resources."""
    cell = netlist.read(MAJ3)
    ranked = place.candidates(cell, row)
    width = ranked[0].width
    devices = geometry.devices(row, place.widen(row, ranked[0], width))
    return Grid(row, width, devices, cell.ports, True)


def test_random_grid_matches_all_pairs(row):
    grid = bare(row, random_elements(row, 400, seed=7))
    between, anyone, seen = all_pairs(grid, row)
    assert (grid.between, grid.any) == (between, anyone)
    assert seen == {("between", "between"), ("merge", "between"), ("merge", "any"), ("cut", "between"), ("cut", "any"),
                    ("poly", "between"), ("poly", "any")}


def test_case_grid_matches_all_pairs(row, maj3):
    between, anyone, seen = all_pairs(maj3, row)
    assert (maj3.between, maj3.any) == (between, anyone)
    assert seen == {("between", "between"), ("merge", "between"), ("merge", "any"), ("cut", "between"), ("cut", "any"),
                    ("poly", "between"), ("poly", "any")}


def test_case_grid_supply_blocks_match_all_pairs(maj3):
    expected = []
    for item in maj3.elements:
        expected.append({net for net, shapes in maj3.fixed.items() for layer, rect in item.shapes
                         for fixed_layer, fixed in shapes if fixed_layer == layer and gap(rect, fixed) < maj3.spacing[layer]})
    assert [item.blocked_for for item in maj3.elements] == expected
    assert {"VDD", "VSS"} <= set().union(*expected)


@pytest.mark.parametrize("layer_a, layer_b, rule, kind", [("Metal1", "Metal1", "M1.b", "between"),
                                                         ("Metal2", KEEP, "M2.b", "merge"),
                                                         (KEEP, "Metal2", "M2.b", "merge")])
@pytest.mark.parametrize("diagonal", [False, True])
def test_spacing_rule_is_the_limit(row, layer_a, layer_b, rule, kind, diagonal):
    space, step = row.rule(rule), row.rule("grid")
    # side by side, the gap is the rule; corner to corner, the least step whose diagonal reaches it
    reach = step * math.ceil(space / math.sqrt(2) / step) if diagonal else space
    for offset, expected in ((reach, []), (reach - step, [(0, 1)])):
        dy = offset + 300 if diagonal else 0
        grid = bare(row, [element(0, [(layer_a, Rect(0, 0, 300, 300))]),
                          element(1, [(layer_b, Rect(300 + offset, dy, 600 + offset, 300 + dy))])])
        assert (grid.between, grid.any) == ((expected, []) if kind == "between" else ([], expected))


def test_metal2_over_a_stripe_may_be_its_own_nets(row):
    """Metal2 that overlaps a pin's stripe may join it in one net; Metal2 a step away may not be held with it."""
    step = row.rule("grid")
    stripe = Rect(0, 0, 210, 770)
    for rect, expected in ((Rect(100, 300, 600, 500), ([(0, 1)], [])), (Rect(210 + step, 300, 600, 500), ([], [(0, 1)]))):
        grid = bare(row, [element(0, [("Metal2", stripe), (KEEP, stripe)]), element(1, [("Metal2", rect)])])
        assert (grid.between, grid.any) == expected


def test_a_layer_without_spacing_fails(row):
    grid = Grid.__new__(Grid)
    grid.row, grid.spacing = row, {"Metal1": row.rule("M1.b")}
    grid.elements = [element(0, [("Metal1", Rect(0, 0, 100, 100))])]
    with pytest.raises(KeyError):
        grid._conflicts()
