import argparse
import json

import klayout.db as db
import pytest

from atsyn import kit, measure
from atsyn.errors import AtsynError


def _run(*argv):
    parser = argparse.ArgumentParser()
    measure.add_arguments(parser)
    measure.run(parser.parse_args(list(argv)))


def _planted_gds(tmp_path, change):
    source = db.Layout()
    source.read(str(kit.stdcell_gds()))
    layout = db.Layout()
    layout.dbu = source.dbu
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        layout.create_cell(name).copy_tree(source.cell(name))
    planted = layout.create_cell("planted_inv_1")
    planted.copy_tree(source.cell("sg13g2_inv_1"))
    change(layout, planted, measure.kit_layers())
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    return path


def _write_template(tmp_path, change):
    template = json.loads(measure.TEMPLATE.read_text())
    change(template)
    path = tmp_path / "template.json"
    path.write_text(json.dumps(template))
    return path


# the committed measures

def test_committed_measures_equal_a_fresh_measurement(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    _run("--out", str(first))
    _run("--out", str(second))

    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() == measure.MEASURES.read_bytes()


def test_measures_are_the_kit_figures():
    measures = measure.measure()

    # figures read from sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 in the kit's GDS
    assert next(iter(measures)) == "generated"
    assert {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"} <= set(measures["cells"])
    assert measures["prboundary"] == {"layer": [189, 4], "height": 3780}
    for side, centre in (("bottom", 0), ("top", 3780)):
        assert measures["rails"][side] == {"width": 440, "y_centre": centre, "past_left": 0, "past_right": 0}
    assert measures["substrate_tie"] == {
        "activ": {"y_low": -150, "y_high": 150, "past_left": 0, "past_right": 0},
        "psd": {"y_low": -180, "y_high": 180, "past_left": 70, "past_right": 70},
    }
    assert measures["well_tie"] == {
        "activ": {"y_low": 3630, "y_high": 3930, "past_left": 0, "past_right": 0},
        "psd_over": False,
    }
    assert measures["tie_contacts"] == {
        "size": 160,
        "bottom_y_centre": 0,
        "top_y_centre": 3780,
        "x_offset": 240,
        "x_pitch": 480,
        "x_offset_right": 240,
    }
    assert measures["nwell"] == {"y_low": 1750, "y_high": 4170, "past_left": 240, "past_right": 240}
    assert measures["psd_p_devices"] == {"y_low": 1760, "y_high": 3600, "past_left": 70, "past_right": 70}


def test_measures_hold_exactly_the_loaded_fields():
    measures = measure.load_measures()

    assert set(dict(measure._flatten(measures))) == set(measure.MEASURE_FIELDS)


# failing measurements

def test_planted_cell_with_a_narrow_rail_fails_naming_both_cells(tmp_path):
    def narrow_top_rail(layout, cell, layers):
        # Cutting 20 nm off each edge of the top rail leaves it 400 wide about y = 3780.
        shapes = cell.shapes(layout.layer(*layers["Metal1"]))
        metal1 = db.Region(shapes)
        metal1 -= db.Region(db.Box(-1000, 3560, 3000, 3580))
        metal1 -= db.Region(db.Box(-1000, 3980, 3000, 4000))
        shapes.clear()
        shapes.insert(metal1)

    gds = _planted_gds(tmp_path, narrow_top_rail)

    with pytest.raises(AtsynError, match="rails.top.width: sg13g2_inv_1 has 440, planted_inv_1 has 400"):
        measure.measure(gds, ("sg13g2_inv_1", "sg13g2_nand2_1", "planted_inv_1"))


def test_planted_cell_with_two_nwells_fails_naming_the_cell_and_feature(tmp_path):
    def second_nwell(layout, cell, layers):
        cell.shapes(layout.layer(*layers["NWell"])).insert(db.Box(0, 5000, 480, 5480))

    gds = _planted_gds(tmp_path, second_nwell)

    with pytest.raises(AtsynError, match="planted_inv_1: NWell: found 2 shapes, expected one"):
        measure.measure(gds, ("sg13g2_inv_1", "sg13g2_nand2_1", "planted_inv_1"))


def test_planted_cell_without_psd_fails_naming_the_cell_and_layer(tmp_path):
    def no_psd(layout, cell, layers):
        cell.shapes(layout.layer(*layers["pSD"])).clear()

    gds = _planted_gds(tmp_path, no_psd)

    with pytest.raises(AtsynError, match=r"planted_inv_1: no pSD \(14/0\) shapes"):
        measure.measure(gds, ("sg13g2_inv_1", "sg13g2_nand2_1", "planted_inv_1"))


def test_missing_gds_fails(tmp_path):
    absent = tmp_path / "absent.gds"

    with pytest.raises(AtsynError, match="no GDS at .*absent.gds"):
        _run("--gds", str(absent), "--out", str(tmp_path / "measures.json"))
    assert not (tmp_path / "measures.json").exists()


def test_missing_cell_fails():
    with pytest.raises(AtsynError, match="no cell sg13g2_nocell"):
        measure.measure(None, ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nocell"))


def test_fewer_than_three_cells_fail():
    with pytest.raises(AtsynError, match="three cells or more"):
        measure.measure(None, ("sg13g2_inv_1", "sg13g2_nand2_1"))


def test_unknown_kit_fails():
    with pytest.raises(AtsynError, match="unknown kit 'nokit'"):
        kit.stdcell_gds("nokit")


# the row template

def test_template_matches_the_kit_lef():
    measure.check_template(measure.load_template())


def test_wrong_metal1_pitch_fails_the_lef_check(tmp_path):
    path = _write_template(tmp_path, lambda template: template["metal1"].update(pitch=400))

    with pytest.raises(AtsynError, match=r"metal1\.pitch: template 400, kit 420"):
        measure.check_template(measure.load_template(path))


def test_wrong_site_width_fails_the_lef_check(tmp_path):
    path = _write_template(tmp_path, lambda template: template["site"].update(width=400))

    with pytest.raises(AtsynError, match=r"site\.width: template 400, kit 480"):
        measure.check_template(measure.load_template(path))


def test_tech_lef_without_a_metal1_pitch_fails(tmp_path):
    lines = kit.tech_lef().read_text().splitlines(keepends=True)
    start = lines.index(next(line for line in lines if line.split() == ["LAYER", "Metal1"]))
    pitch = next(number for number in range(start, len(lines)) if lines[number].split()[:1] == ["PITCH"])
    del lines[pitch]
    tech_lef = tmp_path / "tech.lef"
    tech_lef.write_text("".join(lines))

    with pytest.raises(AtsynError, match="LAYER Metal1 has 0 PITCH statements"):
        measure.check_template(measure.load_template(), tech_lef=tech_lef)


def test_rail_layer_that_is_not_routing_fails_the_lef_check(tmp_path):
    path = _write_template(tmp_path, lambda template: template["rails"].update(layer="Cont"))

    with pytest.raises(AtsynError, match=r"rails\.layer: .*LAYER Cont is CUT, not a routing layer"):
        measure.check_template(measure.load_template(path))


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "template.json"
    path.write_text('{"name": "sg13g2_9t", "height": 3780,')

    with pytest.raises(AtsynError, match="is not valid JSON"):
        measure.load_template(path)


def test_template_without_a_field_fails(tmp_path):
    path = _write_template(tmp_path, lambda template: template["metal2"].pop("pitch"))

    with pytest.raises(AtsynError, match="has no field metal2.pitch"):
        measure.load_template(path)


def test_template_with_a_wrong_type_fails(tmp_path):
    path = _write_template(tmp_path, lambda template: template.update(height="3780"))

    with pytest.raises(AtsynError, match="field height is '3780', expected an integer"):
        measure.load_template(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(AtsynError, match="no row template at"):
        measure.load_template(tmp_path / "absent.json")
    with pytest.raises(AtsynError, match="no kit measures at"):
        measure.load_measures(tmp_path / "absent.json")


def test_measures_without_a_field_fail(tmp_path):
    measures = json.loads(measure.MEASURES.read_text())
    del measures["tie_contacts"]["x_pitch"]
    path = tmp_path / "measures.json"
    path.write_text(json.dumps(measures))

    with pytest.raises(AtsynError, match="has no field tie_contacts.x_pitch"):
        measure.load_measures(path)
