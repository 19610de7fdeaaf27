import dataclasses
from collections import Counter
from functools import lru_cache
from pathlib import Path

import pytest

from atsyn import netlist, place
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[1]
XOR2 = ROOT / "cells" / "atsyn_xor2_1.sp"
NETLISTS = ROOT / "tests" / "cases" / "netlists"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def xor2():
    return netlist.read(XOR2)


@pytest.fixture(scope="module")
def xor2_placement(xor2, row):
    return place.place(xor2, row)


def fingers(placement):
    return [finger for column in placement.columns for finger in (column.p, column.n) if finger]


def neighbours(placement, kind):
    placed = [index for index, column in enumerate(placement.columns) if column.side(kind)]
    return list(zip(placed, placed[1:]))


def shared(placement):
    return {(region.kind, region.left, region.right): region for region in placement.diffusions
            if region.left is not None and region.right is not None}


def columns_of(placement):
    return [(column.gate,
             column.p and (column.p.device, column.p.index, column.p.left, column.p.right),
             column.n and (column.n.device, column.n.index, column.n.left, column.n.right),
             column.x) for column in placement.columns]


# XOR2 columns

def test_columns_pair_p_and_n_of_one_gate(xor2_placement):
    for column in xor2_placement.columns:
        for finger in (column.p, column.n):
            if finger:
                assert finger.gate == column.gate
    assert all(column.p and column.n for column in xor2_placement.columns)


def test_every_device_placed_once(xor2, xor2_placement):
    placed = Counter(finger.device for finger in fingers(xor2_placement))
    assert placed == Counter(device.name for device in xor2.devices)
    assert set(placed.values()) == {1}


def test_fingers_keep_their_device_terminals(xor2, xor2_placement):
    devices = {device.name: device for device in xor2.devices}
    for finger in fingers(xor2_placement):
        device = devices[finger.device]
        assert finger.kind == device.kind
        assert finger.gate == device.gate
        assert {finger.left, finger.right} == {device.source, device.drain}
        assert (finger.w, finger.l) == (device.w, device.l)


def test_shared_diffusion_joins_one_net(xor2_placement):
    columns = xor2_placement.columns
    regions = shared(xor2_placement)
    assert regions
    for (kind, left, right), region in regions.items():
        assert (left, right) in neighbours(xor2_placement, kind)
        assert columns[left].side(kind).right == region.net == columns[right].side(kind).left


def test_breaks_where_nets_differ(xor2_placement):
    columns = xor2_placement.columns
    regions = shared(xor2_placement)
    ends = {(region.kind, region.left, region.right) for region in xor2_placement.diffusions}
    breaks = 0
    for kind in ("p", "n"):
        for left, right in neighbours(xor2_placement, kind):
            facing = columns[left].side(kind).right, columns[right].side(kind).left
            if facing[0] == facing[1]:
                assert (kind, left, right) in regions
            else:
                breaks += 1
                assert (kind, left, right) not in regions
                assert (kind, left, None) in ends and (kind, None, right) in ends
    assert breaks


# compaction

def test_gate_pitch_kept(xor2_placement, row):
    xs = [column.x for column in xor2_placement.columns]
    assert all(second - first >= place.gate_pitch(row) for first, second in zip(xs, xs[1:]))


def test_width_is_whole_sites(xor2_placement, row):
    assert xor2_placement.width > 0
    assert xor2_placement.width % row.site == 0
    assert 0 < xor2_placement.columns[0].x
    assert xor2_placement.columns[-1].x < xor2_placement.width


@pytest.mark.parametrize("shuffle", [
    lambda devices: devices[::-1],
    lambda devices: devices[1::2] + devices[::2],
], ids=["reversed", "odd_lines_first"])
def test_device_order_does_not_matter(xor2_placement, row, tmp_path, shuffle):
    lines = XOR2.read_text().splitlines()
    devices = [index for index, line in enumerate(lines) if line.lower().startswith(("x", "m"))]
    assert len(devices) == 10
    shuffled = list(lines)
    for index, source in zip(devices, shuffle(devices)):
        shuffled[index] = lines[source]
    path = tmp_path / "atsyn_xor2_1.sp"
    path.write_text("\n".join(shuffled) + "\n")
    assert columns_of(place.place(netlist.read(path), row)) == columns_of(xor2_placement)


# folding

def test_wide_device_folds_into_equal_fingers(row):
    cell = netlist.read(NETLISTS / "wide_pmos.sp")
    placement = place.place(cell, row)
    pmos = [finger for finger in fingers(placement) if finger.device == "MP0"]
    assert len(pmos) > 1
    assert sorted(finger.index for finger in pmos) == list(range(len(pmos)))
    assert {finger.count for finger in pmos} == {len(pmos)}
    assert len({finger.w for finger in pmos}) == 1
    assert abs(sum(finger.w for finger in pmos) - 2500) <= 25
    for finger in pmos:
        assert finger.w <= row.max_width("p")
        low, high = row.device_span("p", finger.w)
        assert row.p_band[0] <= low and high <= row.p_band[1]

    columns = placement.columns
    for (kind, left, right), region in shared(placement).items():
        assert columns[left].side(kind).right == region.net == columns[right].side(kind).left


def test_narrow_device_fails(row):
    cell = netlist.read(NETLISTS / "narrow_nmos.sp")
    with pytest.raises(AtsynError, match=rf"MN0 is 200 nm wide; a contacted device needs at least {row.min_width} nm"):
        place.place(cell, row)


def _fingers(pairs):
    return [place.Finger(f"M{index}", 0, 1, "p", "G", left, right, 1000, 130) for index, (left, right) in enumerate(pairs)]


def test_breaks_ahead_counts_odd_nodes():
    # one trail covers VDD-a, VDD-b; a star with a third arm needs two
    assert place.breaks_ahead(_fingers([("VDD", "a"), ("VDD", "b")])) == 0
    assert place.breaks_ahead(_fingers([("VDD", "a"), ("VDD", "b"), ("VDD", "c")])) == 1
    # two parts need two trails; an end that can't continue makes every trail a break
    assert place.breaks_ahead(_fingers([("VDD", "a"), ("x", "y")])) == 1
    assert place.breaks_ahead(_fingers([("VDD", "a"), ("x", "y")]), end="a") == 1
    assert place.breaks_ahead(_fingers([("VDD", "a"), ("x", "y")]), end="z") == 2
    assert place.breaks_ahead([]) == 0


# candidates

def test_denser_candidate_ranks_second(xor2, row):
    found = place.candidates(xor2, row)
    least = min(found, key=lambda placement: (placement.width, placement.density))
    denser = next(placement for placement in found if placement.width == least.width and placement.density > least.density)
    for given in ([least, denser], [denser, least]):
        assert place.ranked(given) == [least, denser]
        assert [placement.rank for placement in given] == ([1, 2] if given[0] is least else [2, 1])


def test_density_counts_nets_across_each_cut():
    def side(gate, left, right):
        return (0, left, right, False, gate)
    # gates a b a, with net x on both outer ends: a and x cross the middle cuts together
    moves = ((side("a", "x", "VSS"), None), (side("b", "VSS", "z"), None), (side("a", "z", "x"), None))
    assert place._density(moves) == 2
    assert place._density(moves[:2]) == 0
    # a net still to come on the right crosses every cut after its first terminal
    assert place._density(moves[:2], open_nets={"a", "x"}) == 2


def test_mirror_full_adder_splits_into_four_stages(row):
    cell = netlist.read(ROOT / "tests" / "cases" / "atsyn_case_fa.sp")
    sizes = sorted(len(group) for group in place.stages(place.fold(cell, row)))
    assert sizes == [2, 2, 10, 14]


def test_candidates_are_capped_and_keep_every_device(row):
    cell = netlist.read(ROOT / "tests" / "cases" / "atsyn_case_fa.sp")
    found = place.candidates(cell, row, 5)
    assert 1 <= len(found) <= 5
    for placement in found:
        assert Counter(finger.device for finger in fingers(placement)) == Counter(device.name for device in cell.devices)


# split columns

def test_split_column_offered_at_the_room_limit(row):
    placement = place.place(netlist.read(NETLISTS / "split_edge.sp"), row)
    assert len(placement.columns) == 1 and placement.columns[0].split
    assert (placement.columns[0].p.gate, placement.columns[0].n.gate) == ("A", "B")
    assert placement.notes == []


def test_split_column_refused_one_grid_step_short(row):
    placement = place.place(netlist.read(NETLISTS / "split_tight.sp"), row)
    assert len(placement.columns) == 2 and not any(column.split for column in placement.columns)
    assert placement.notes == ["no split column for MP0 and MN0: MP0 (845 nm) and MN0 (640 nm) leave 915 nm between "
                               "their Activ, 920 nm needed for two poly contacts"]


def test_split_room_needs_two_contacts_and_gat_b(row):
    p = place.Finger("MP0", 0, 1, "p", "A", "VDD", "Y", 840, 130)
    n = place.Finger("MN0", 0, 1, "n", "B", "VSS", "Y", 640, 130)
    need = 2 * (row.rule("Cnt.a") // 2 + row.rule("Cnt.d") + row.rule("Gat.d")) + row.rule("Cnt.a") + 2 * row.rule("Cnt.d") \
        + row.rule("Gat.b")
    assert need == 920
    assert place.split_room(row, p, n) is None
    assert "915 nm between" in place.split_room(row, dataclasses.replace(p, w=845), n)


def test_candidates_share_no_columns_and_all_build(row):
    from atsyn import geometry

    cell = netlist.read(ROOT / "tests" / "cases" / "atsyn_case_fa.sp")
    found = place.candidates(cell, row)
    columns = [id(column) for placement in found for column in placement.columns]
    assert len(columns) == len(set(columns))
    for placement in found:
        geometry.devices(row, placement)


# slack for P-to-N joins

def test_join_growth_against_the_hand_figure(row):
    # minimum pad 0.16 um, M1.b 0.18 um, a 0.16 um wire, and half a contacted pitch (0.13 + 2 x 0.11 + 0.16) / 2:
    # 0.08 + 0.18 + 0.08 - 0.255 = 0.085 um
    half_pitch = (row.rule("Gat.a") + 2 * row.rule("Cnt.f") + row.rule("Cnt.a")) // 2
    assert half_pitch == 255
    assert row.join_growth(half_pitch) == 85
    assert row.join_growth(half_pitch + 85) == 0
    assert row.join_growth(half_pitch + 80) == 5


def _join(net, left, right, rows_left, crossing):
    return place.Join(net, left, right, rows_left, crossing)


@pytest.mark.parametrize("flip", [False, True])
def test_slack_for_one_join_goes_to_the_cut_with_tracks_to_spare(flip):
    spare = (_join("X", 0, 1, 2, 0), 90)
    tight = (_join("Y", 4, 5, 1, 1), 90)
    needs = [tight, spare] if flip else [spare, tight]
    assert [join.net for join, _ in place.allot(needs, 100)] == ["X"]
    assert [join.net for join, _ in place.allot(needs, 180)] == ["X", "Y"]


def test_a_join_whose_cut_is_short_of_tracks_takes_no_slack():
    short = (_join("Z", 2, 3, 1, 2), 90)
    assert place.allot([short], 10000) == []
    assert place.allot([(_join("Z", 2, 3, 2, 2), 90)], 89) == []


def test_full_adder_joins_and_the_ones_that_take_slack(row):
    cell = netlist.read(CASES / "atsyn_case_fa.sp")
    first = place.candidates(cell, row)[0]
    found = {join.net: join for join in place.joins(row, first.columns, first.diffusions)}
    # con joins in the middle, where A, B and CI cross; S and CO at the run ends, where nothing does
    assert found["con"].crossing == 3 and found["con"].spare < 0
    assert found["S"].crossing == 0 and found["CO"].crossing == 0
    wider = place.widen(row, first, first.width + row.site)
    assert sorted(join.net for join in wider.joins) == ["CO", "S"]
    # at the least width only the rounding slack is shared out
    least = place.widen(row, first, first.width)
    assert {join.net for join in least.joins} <= {"CO", "S"}


# search bounds and measures

def _parallel(count):
    """count P and count N fingers of one gate, alternating between the supply and Y."""
    def finger(kind, number, supply):
        ends = (supply, "Y") if number % 2 == 0 else ("Y", supply)
        return place.Finger(f"M{kind.upper()}{number}", 0, 1, kind, "A", *ends, 500, 130)
    return [finger("p", number, "VDD") for number in range(count)], [finger("n", number, "VSS") for number in range(count)]


@pytest.mark.parametrize("limit, scored", [(None, 144), (144, 144), (143, 143), (1, 1)])
def test_exhaustive_walk_scores_at_most_search_limit_orders(monkeypatch, limit, scored):
    # three parallel fingers a side have 144 least-cost orders
    if limit is not None:
        monkeypatch.setattr(place, "SEARCH_LIMIT", limit)
    calls = []

    def counting(extents, end):
        calls.append(end)
        return score(extents, end)
    score = place._score
    monkeypatch.setattr(place, "_score", counting)
    p_edges, n_edges = _parallel(3)
    found = place._exhaustive(p_edges, n_edges, set(), 1000)
    assert len(calls) == scored
    assert len(found) == scored


def _by_every_state(p_edges, n_edges, splits):
    """Every least-cost order, from the least cost of every state, best by density, span and order found."""
    moves = place._Moves(p_edges, n_edges, splits)

    @lru_cache(maxsize=None)
    def least(state):
        if moves.complete(state):
            return 0
        return min(cost + least(next_state) for cost, move, next_state in moves.moves(state))

    found = []

    def walk(state, rest, order):
        if moves.complete(state):
            found.append((place._density(order), place._span(order), len(found), order))
        for cost, move, next_state in moves.moves(state):
            if cost + least(next_state) == rest:
                walk(next_state, rest - cost, order + (move,))

    start = (0, 0, None, None)
    walk(start, least(start), ())
    return [order for *key, order in sorted(found)]


@pytest.mark.parametrize("path", [XOR2, ROOT / "tests" / "cases" / "atsyn_case_fa.sp"], ids=["xor2", "fa"])
def test_exhaustive_finds_every_least_cost_order(row, path):
    fingers = place.fold(netlist.read(path), row)
    splits, refused = place._splits(row, fingers)
    groups = [group for group in place.stages(fingers) + [fingers] if len(group) <= 2 * place.LOOSE_LIMIT]
    assert len(groups) >= 3
    for group in groups:
        p_edges = [finger for finger in group if finger.kind == "p"]
        n_edges = [finger for finger in group if finger.kind == "n"]
        expected = _by_every_state(p_edges, n_edges, splits)
        assert len(expected) < place.SEARCH_LIMIT
        assert place._exhaustive(p_edges, n_edges, splits, len(expected) + 1) == expected


def test_extended_measures_match_joined_columns(row):
    cell = netlist.read(ROOT / "tests" / "cases" / "atsyn_case_fa.sp")
    fingers = place.fold(cell, row)
    splits, refused = place._splits(row, fingers)
    groups = place.stages(fingers)
    variants = []
    for group in groups:
        orders = place._orders(group, splits, 3)
        variants.append([place._Run.of(columns) for order in orders for columns in (order, place._flipped(order))])
    nets_of = [set(found[0].extents) for found in variants]
    tails, checked = {}, 0
    for first in range(len(groups)):
        for run in variants[first][:2]:
            left = [index for index in range(len(groups)) if index != first]
            for index in left:
                open_nets = set().union(*(nets_of[other] for other in left if other != index))
                measures = place._extended(run, index, left, variants, nets_of, tails)
                for variant, measured in zip(variants[index], measures):
                    joined = (run + variant).columns
                    moves = place._as_moves(joined)
                    assert measured == (place._density(moves, open_nets), place._breaks(joined), place._span(moves))
                    checked += 1
    assert checked > 50


def test_most_counts_half_open_intervals():
    for intervals in ([(0, 3), (2, 5)], [(2, 5), (0, 3)]):
        assert place._most(intervals, 5) == 2
    assert place._most([(0, 2), (2, 5)], 5) == 1
    assert place._most([], 0) == 0
    with pytest.raises(ValueError, match="not within places 0 to 5"):
        place._most([(0, 6)], 5)
    with pytest.raises(ValueError, match=r"interval \[3, 1\)"):
        place._most([(3, 1)], 5)


# stage moves after the beam

def _inverter(name, gate, out):
    return place.Column(place.Finger(f"MP{name}", 0, 1, "p", gate, out, "VDD", 640, 130),
                        place.Finger(f"MN{name}", 0, 1, "n", gate, out, "VSS", 420, 130))


def _stages():
    """Two output inverters on s and t, a stage of other nets, and the latch that drives s and t."""
    first, second = _inverter("1", "s", "y1"), _inverter("2", "t", "y2")
    other = [_inverter("3", "u", "v"), _inverter("4", "v", "w")]
    latch = [place.Column(place.Finger("MP5", 0, 1, "p", "s", "VDD", "t", 640, 130),
                          place.Finger("MN5", 0, 1, "n", "s", "VSS", "t", 420, 130))]
    return [place._Run.of(columns) for columns in ([first], [second], other, latch)]


def _measured(runs):
    columns = place._joined(runs).columns
    moves = place._as_moves(columns)
    return place._density(moves), place._breaks(columns), place._span(moves)


def _latch_neighbours(runs):
    devices = [column.p.device for run in runs for column in run.columns]
    at = devices.index("MP5")
    return {devices[index] for index in (at - 1, at + 1) if 0 <= index < len(devices)}


@pytest.mark.parametrize("density_first", [False, True])
def test_order_key_matches_the_joined_columns(density_first):
    runs = _stages()
    for order in ([0, 1, 2, 3], [3, 2, 1, 0], [1, 3, 0, 2]):
        chosen = [runs[index] for index in order]
        density, breaks, span = _measured(chosen)
        expected = (density, breaks, span) if density_first else (breaks, density, span)
        assert place._order_key(place._joined(chosen), density_first) == expected


@pytest.mark.parametrize("first", [0, 1])
def test_moves_put_both_inverters_beside_their_latch(first):
    runs = _stages()
    start = [runs[first], runs[1 - first], runs[2], runs[3]]
    assert _measured(start)[0] == 3
    moved = place._moved(start, True)
    assert _measured(moved)[0] == 1
    assert _latch_neighbours(moved) == {"MP1", "MP2"}


def test_moves_stop_at_their_limit():
    start = _stages()
    assert place._moved(start, True, limit=0) == start
    # the latch goes between its inverters first, and the other stage turns round second
    assert _measured(place._moved(start, True, limit=1)) == (1, 6, 3)
    assert _measured(place._moved(start, True, limit=2)) == (1, 4, 3)
    assert _measured(place._moved(start, True, limit=3)) == (1, 4, 3)


def test_moves_need_stages():
    with pytest.raises(ValueError, match="no stages"):
        place._moved([], True)


# split-free candidates

def test_a_cell_that_may_split_keeps_candidates_without_splits(row):
    found = place.candidates(netlist.read(CASES / "atsyn_case_split.sp"), row, 1)
    assert [placement.splits for placement in found] == [1, 0]
    assert found[0].width < found[1].width


def test_a_cell_with_no_split_pair_keeps_one_family(xor2, row):
    found = place.candidates(xor2, row, 1)
    assert len(found) == 1 and found[0].splits == 0


def test_sstc_flip_flop_has_a_split_free_order_with_its_inverters_beside_the_slave(row):
    cell = netlist.read(CASES / "atsyn_case_dfsstc.sp")
    found = place.candidates(cell, row)
    best = min((placement for placement in found if not placement.splits), key=lambda placement: placement.density)
    assert best.density == 4 < min(placement.density for placement in found if placement.splits)
    devices = [{finger.device for finger in (column.p, column.n) if finger} for column in best.columns]
    inverters = [index for index, names in enumerate(devices) if names & {"MP7", "MP8"}]
    assert inverters in ([0, 1], [len(devices) - 2, len(devices) - 1])
    beside = devices[2] if inverters == [0, 1] else devices[-3]
    assert beside & {"MN6", "MN7", "MN8", "MN9", "MN10", "MP5", "MP6"}
