from pathlib import Path

import pytest

from atsyn import geometry, netlist, place
from atsyn.geometry import Rect

NETLISTS = Path(__file__).resolve().parent / "cases" / "netlists"
XOR2 = Path(__file__).resolve().parents[1] / "cells" / "atsyn_xor2_1.sp"

NAND2 = """* nand2 with P devices {width} wide
.subckt nand2 A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w={width} l=0.13u
XMP1 Y B VDD VDD sg13_lv_pmos w={width} l=0.13u
XMN0 Y A mid VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 mid B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends nand2
"""


def gate_rows(row, tmp_path, width):
    path = tmp_path / "nand2.sp"
    path.write_text(NAND2.format(width=width))
    placement = place.place(netlist.read(path), row)
    return [terminal.rows for terminal in geometry.devices(row, placement).terminals if terminal.kind == "gate"]


def widest_below_row_5(row):
    """The widest P device whose Activ keeps Cnt.e from a contact and Gat.d from a pad on track 5."""
    y = row.track_y(5)
    bottom = max(y + row.rule("Cnt.a") // 2 + row.rule("Cnt.e"), y + row.rule("Cnt.a") // 2 + row.rule("Cnt.d") + row.rule("Gat.d"))
    return row.track_y(row.p_home) + row.contact_reach - bottom


def test_gates_beside_narrow_p_devices_take_a_second_contact_row(row, tmp_path):
    widest = widest_below_row_5(row)
    assert widest == 770
    track_4, half, track_5 = row.track_y(4), (row.track_y(4) + row.track_y(5)) // 2, row.track_y(5)
    assert gate_rows(row, tmp_path, f"{widest / 1000}u") == [[track_4, half, track_5]] * 2
    assert gate_rows(row, tmp_path, f"{(widest + 5) / 1000}u") == [[track_4, half]] * 2


def test_gates_beside_p_devices_up_to_0_98_um_take_row_4_5(row, tmp_path):
    track_4, half = row.track_y(4), (row.track_y(4) + row.track_y(5)) // 2
    assert gate_rows(row, tmp_path, "0.98u") == [[track_4, half]] * 2
    assert gate_rows(row, tmp_path, "0.985u") == [[track_4]] * 2


def test_half_track_rows_lie_between_the_signal_tracks(row):
    tracks = [row.track_y(track) for track in row.signal_tracks]
    assert row.half_rows == [y + row.track_pitch // 2 for y in tracks[:-1]]
    assert row.route_rows == sorted(tracks + row.half_rows)


def test_half_track_rows_carry_metal1_but_no_via_or_pin(row, tmp_path):
    from atsyn.route import Grid

    path = tmp_path / "nand2.sp"
    path.write_text(NAND2.format(width="0.84u"))
    cell = netlist.read(path)
    placement = place.place(cell, row)
    devices = geometry.devices(row, placement)
    tracks = {row.track_y(track) for track in row.signal_tracks}
    rich, plain = (Grid(row, placement.width, devices, cell.ports, rich) for rich in (True, False))
    on_half = lambda grid, kind: [element for element in grid.elements if element.kind == kind
                                  and any(node[0] == "m1" and node[2] in row.half_rows for node in element.nodes)]
    assert on_half(rich, "m1") and not on_half(plain, "m1")
    assert not on_half(rich, "via") and not on_half(rich, "pin")
    assert all(element.at[1] in tracks for element in rich.elements if element.kind in ("via", "pin"))


def test_no_gate_row_near_a_diffusion_contact(row, tmp_path):
    path = tmp_path / "nand2.sp"
    path.write_text(NAND2.format(width="0.74u"))
    devices = geometry.devices(row, place.place(netlist.read(path), row))
    half, pad = row.rule("Cnt.a") // 2, row.rule("Cnt.a") // 2 + row.rule("Cnt.d")
    cuts = [Rect.around(terminal.x, y, half, half) for terminal in devices.terminals
            if terminal.kind == "diffusion" for y in terminal.rows]
    for terminal in devices.terminals:
        if terminal.kind == "gate":
            for y in terminal.rows:
                assert all(Rect.around(terminal.x, y, pad, pad).gap(cut) >= row.rule("Cnt.f") for cut in cuts)


def test_a_gate_takes_no_two_contacts_on_neighbouring_rows(row, tmp_path):
    from atsyn.route import Grid

    path = tmp_path / "nand2.sp"
    path.write_text(NAND2.format(width="0.74u"))
    cell = netlist.read(path)
    placement = place.place(cell, row)
    grid = Grid(row, placement.width, geometry.devices(row, placement), cell.ports)
    gates = {number: element.at for number, element in enumerate(grid.elements)
             if element.kind == "contact" and grid.groups[element.group].kind == "gate"}
    pairs = {(first, second) for first, second in grid.any if first in gates and second in gates}
    neighbours = [(first, second) for first in gates for second in gates if first < second
                  and gates[first][0] == gates[second][0] and abs(gates[first][1] - gates[second][1]) == row.track_pitch]
    assert neighbours and set(neighbours) <= pairs


# split columns and channel poly

def split_grid(row, name="split_edge.sp"):
    from atsyn.route import Grid

    cell = netlist.read(NETLISTS / name)
    placement = place.place(cell, row)
    devices = geometry.devices(row, placement)
    return placement, devices, Grid(row, placement.width, devices, cell.ports)


def test_split_gate_halves_are_contacted_clear_of_both_devices(row):
    placement, devices, grid = split_grid(row)
    assert placement.columns[0].split
    halves = {terminal.net: terminal for terminal in devices.terminals if terminal.kind == "gate"}
    assert set(halves) == {"A", "B"}
    n_top, p_bottom = row.device_span("n", 640)[1], row.device_span("p", 840)[0]
    pad = row.rule("Cnt.a") // 2 + row.rule("Cnt.d")
    for terminal in halves.values():
        assert terminal.cuts
        for track_y, (y, stem) in terminal.cuts.items():
            assert abs(y - track_y) <= row.track_pitch
            assert y - pad - n_top >= row.rule("Gat.d") and p_bottom - (y + pad) >= row.rule("Gat.d")
    # at the room limit each half has one contact height, B's below A's by two pads and Gat.b
    (low,), (high,) = ({y for y, stem in halves[net].cuts.values()} for net in ("B", "A"))
    assert high - low == 2 * pad + row.rule("Gat.b")


def test_split_halves_closer_than_gat_b_conflict(row):
    placement, devices, grid = split_grid(row, "../atsyn_case_split.sp")
    halves = {net: [number for number, element in enumerate(grid.elements) if element.kind == "contact"
                    and grid.groups[element.group].net == net and grid.groups[element.group].kind == "gate"]
              for net in ("A", "B")}
    conflicts = set(grid.between) | set(grid.any)
    kept, apart = 0, 0
    for first in halves["A"]:
        for second in halves["B"]:
            gap = min(a.gap(b) for a in grid.elements[first].rects("GatPoly") for b in grid.elements[second].rects("GatPoly"))
            pair = (min(first, second), max(first, second))
            if gap < row.rule("Gat.b"):
                kept += 1
                assert pair in conflicts
            else:
                apart += 1
    assert kept and apart


def test_channel_poly_joins_neighbouring_fingers_of_one_gate(row):
    from atsyn.route import Grid

    cell = netlist.read(NETLISTS / "wide_pmos.sp")
    placement = place.place(cell, row)
    devices = geometry.devices(row, placement)
    grid = Grid(row, placement.width, devices, cell.ports)
    strips = [element for element in grid.elements if element.kind == "poly"]
    assert strips
    for element in strips:
        assert {grid.groups[node[1]].net for node in element.nodes} == {"A"}
        for rect in element.rects("GatPoly"):
            assert all(rect.gap(activ) >= row.rule("Gat.d") for activ in devices.activ)


# offset gate contacts

def test_offset_contact_figures_against_the_hand_sum(row):
    # Metal1 pad turned narrow side on, M1.b and a 0.16 um wire: 0.08 + 0.18 + 0.08 = 0.34 um from the gate;
    # the 0.30 um poly pad, Gat.b and half the next gate: 0.15 + 0.18 + 0.065 = 0.395 um to the next gate
    assert geometry.offset_reach(row) == 340
    assert geometry.offset_room(row, 130) == 395


@pytest.mark.parametrize("gap, offered", [(735, True), (730, False)])
def test_an_offset_contact_needs_a_gap_of_0_735_um(row, gap, offered):
    x = 2000
    own = [Rect(x - 65, 500, x + 65, 3300)]
    others = [Rect(x + gap - 65, 500, x + gap + 65, 3300)]
    found = geometry._offsets(row, 10000, x, own, others, [], [])
    assert any(offset_x > x for offset_x, _, _ in found) is offered
    # the other side is open, so it always has one
    assert any(offset_x < x for offset_x, _, _ in found)


def test_an_offset_contact_keeps_cnt_f_from_a_diffusion_contact(row):
    x = 2000
    own = [Rect(x - 65, 500, x + 65, 3300)]
    free = [item for item in geometry._offsets(row, 10000, x, own, [], [], []) if item[0] > x]
    offset_x, y, _ = free[0]
    half = row.rule("Cnt.a") // 2
    pad_half = half + row.rule("Cnt.d")
    # a diffusion contact just Cnt.f beyond the pad's edge leaves the offset, one grid step nearer takes it
    far = offset_x + pad_half + row.rule("Cnt.f") + half
    for cut_x, kept in ((far, True), (far - row.rule("grid"), False)):
        cuts = [Rect.around(cut_x, y, half, half)]
        found = geometry._offsets(row, 10000, x, own, [], [], cuts)
        assert ((offset_x, y) in {(item[0], item[1]) for item in found}) is kept


# thin wires

def test_thin_wires_meet_landings_and_pads_without_a_notch(row, tmp_path):
    import klayout.db as db
    from atsyn.route import Grid
    cell = netlist.read(XOR2)
    placement = place.place(cell, row)
    grid = Grid(row, placement.width, geometry.devices(row, placement), cell.ports)
    assert row.wire_half == row.rule("M1.a") // 2
    m2 = grid.metal2_x[1]
    thin = min(x for x in grid.xs if x not in grid.metal2_set and x > m2 + row.track_pitch)
    y0 = grid.tracks[2]
    y1 = grid.rows[grid.rows.index(y0) + 1]

    def element(kind, nodes):
        found = [number for number in grid.adjacent[nodes[0]] if grid.elements[number].kind == kind
                 and set(nodes) <= set(grid.elements[number].nodes)]
        assert found, (kind, nodes)
        return [grid.elements[number] for number in found]

    along = [("m1", x, y0) for x in grid.xs if m2 <= x <= thin]
    wires = [element("m1", pair)[0] for pair in zip(along, along[1:])]
    up = element("m1", [("m1", thin, y0), ("m1", thin, y1)])[0]
    assert up.rects("Metal1")[0].x1 - up.rects("Metal1")[0].x0 == row.rule("M1.a")
    for via in element("via", [("m1", m2, y0), ("m2", m2, y0)]):
        region = db.Region([db.Box(*rect.list()) for item in wires + [up, via] for rect in item.rects("Metal1")]).merged()
        assert region.space_check(row.rule("M1.b")).is_empty()


# the poly lane and the hanging under it

def test_a_p_device_of_0_61_um_hangs_from_track_6_and_0_62_um_does_not(row):
    # track 6 plus a contact's reach, down to the P band's lower edge: 2.52 + 0.15 - 2.06 = 0.61 um
    track6 = row.track_y(row.p_hang_track("lane"))
    assert track6 + row.contact_reach - row.p_band[0] == 610
    assert row.hangs_from(610, "lane")
    assert not row.hangs_from(620, "lane")
    assert row.device_span("p", 620, "lane")[0] == row.p_band[0]


def test_the_lane_needs_gat_b_below_it_and_gat_d_above(row):
    bottom, top = row.lane
    assert top == row.measures["well_tie"]["activ"]["y_low"] - row.rule("Gat.d")
    assert top - bottom == row.rule("Gat.a")
    assert row.lane_passes(bottom - row.rule("Gat.b"))
    assert not row.lane_passes(bottom - row.rule("Gat.b") + 5)
    # a P gate hung from track 7 ends 0.18 um above its device and is 20 nm too high for the lane
    home_end = row.device_span("p", 500)[1] + row.rule("Gat.c")
    assert not row.lane_passes(home_end)
    assert row.lane_passes(row.device_span("p", 500, "lane")[1] + row.rule("Gat.c"))


def test_under_the_lane_each_p_gate_has_a_riser_into_it(row):
    cell = netlist.read(NETLISTS / "nand2.sp")
    placement = place.candidates(cell, row, hang="lane")[0]
    found = geometry.devices(row, placement)
    assert found.lane and all(len(run) > 1 for run in found.lane)
    risers = [terminal.riser for terminal in found.terminals if terminal.kind == "gate"]
    assert risers and all(riser.y1 == row.lane[1] for riser in risers)
    home = geometry.devices(row, place.candidates(cell, row)[0])
    assert home.lane == [] and not any(terminal.riser for terminal in home.terminals)


def test_channel_poly_meets_a_gate_line_that_ends_at_its_row_without_a_neck(row):
    import klayout.db as db

    from atsyn.route import Grid

    cell = netlist.read(NETLISTS / "wide_pmos.sp")
    placement = place.place(cell, row)
    devices = geometry.devices(row, placement)
    grid = Grid(row, placement.width, devices, cell.ports)
    strips = [element for element in grid.elements if element.kind == "poly" and element.group >= 0]
    ending = [element for element in strips
              if any(line.y0 == element.at[1] or line.y1 == element.at[1] for line in devices.poly)]
    assert ending
    for element in strips:
        poly = db.Region()
        for rect in element.rects("GatPoly") + devices.poly:
            poly.insert(db.Box(*rect.list()))
        assert poly.merged().width_check(row.rule("Gat.a")).is_empty()
