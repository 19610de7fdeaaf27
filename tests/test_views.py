import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from atsyn import draw, measure, netlist
from atsyn.errors import AtsynError
from atsyn.views import cdl, lef

ROOT = Path(__file__).resolve().parents[1]
XOR2 = ROOT / "cells" / "atsyn_xor2_1.sp"
INPUTS = {"rules": ROOT / "rules" / "sg13g2_rules.json", "template": ROOT / "template" / "sg13g2_9t.json",
          "measures": ROOT / "template" / "kit_measures.json"}
PIN = re.compile(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;$", re.MULTILINE)


@pytest.fixture(scope="module")
def xor2():
    return netlist.read(XOR2)


@pytest.fixture(scope="module")
def xor2_gds(xor2_layout, tmp_path_factory):
    folder = tmp_path_factory.mktemp("draw")
    return draw.draw(xor2_layout, folder / "atsyn_xor2_1.gds", folder / "run", **INPUTS)


def moved_label(gds, port, to, out, layer="Metal1.text"):
    """A copy of the GDS with one label moved to a point, or deleted when to is None."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("atsyn_xor2_1")
    index = layout.find_layer(*measure.kit_layers(draw.DRAWN)[layer])
    labels = [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string == port]
    assert len(labels) == 1
    if to is None:
        labels[0].delete()
    else:
        labels[0].text_trans = db.Trans(*to)
    layout.write(str(out))
    return out


# CDL

def test_cdl_text(xor2):
    lines = cdl.text(xor2, "cells/atsyn_xor2_1.sp").splitlines()
    assert ".SUBCKT atsyn_xor2_1 A B Y VDD VSS" in lines
    assert "*.PININFO A:I B:I Y:O VDD:B VSS:B" in lines
    devices = [line for line in lines if line.startswith("M")]
    assert len(devices) == len(xor2.devices) == 10
    assert sorted(line.split()[0] for line in devices) == sorted(device.name for device in xor2.devices)
    assert "MP4 Y nor pup VDD sg13_lv_pmos W=1.105u L=0.13u M=1" in devices
    assert lines[-1] == ".ENDS"


def test_cdl_reads_back(xor2, tmp_path):
    path = tmp_path / "atsyn_xor2_1.cdl"
    path.write_text(cdl.text(xor2, "cells/atsyn_xor2_1.sp"))
    again = netlist.read(path)
    assert again.ports == xor2.ports
    assert sorted(again.devices, key=lambda device: device.name) == sorted(xor2.devices, key=lambda device: device.name)


# LEF

def test_lef_of_drawn_xor2(xor2, xor2_gds, tmp_path, row):
    text = lef.write(xor2_gds, xor2, tmp_path / "atsyn_xor2_1.lef", row.site).read_text()
    assert "  SIZE 3.84 BY 3.78 ;" in text.splitlines()
    assert "  SITE CoreSite ;" in text.splitlines()
    pins = {port: (direction, use) for port, direction, use in PIN.findall(text)}
    assert list(pins) == xor2.ports
    assert pins == {"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
                    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    # supplies on their Metal1 rails, signals on their Metal2 stripes; a signal's Metal1 is an obstruction
    for port in xor2.ports:
        block = text.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]
        metal = "Metal1" if port in ("VDD", "VSS") else "Metal2"
        assert f"      LAYER {metal} ;" in block and "RECT" in block
        assert block.count("LAYER") == 1
    obstructions = text.split("  OBS\n", 1)[1]
    assert "    LAYER Metal1 ;" in obstructions and "    LAYER Metal2 ;" in obstructions


def test_label_off_every_pin_fails(xor2, xor2_gds, tmp_path, row):
    gds = moved_label(xor2_gds, "A", (5000, 1890), tmp_path / "off_pin.gds")
    with pytest.raises(AtsynError, match="the label A sits on no Metal1.pin shape"):
        lef.write(gds, xor2, tmp_path / "off_pin.lef", row.site)
    assert not (tmp_path / "off_pin.lef").exists()


def test_stripe_label_off_its_stripe_fails(xor2, xor2_gds, tmp_path, row):
    gds = moved_label(xor2_gds, "A", (5000, 1890), tmp_path / "off_stripe.gds", "Metal2.text")
    with pytest.raises(AtsynError, match="the label A sits on no Metal2.pin shape"):
        lef.write(gds, xor2, tmp_path / "off_stripe.lef", row.site)
    assert not (tmp_path / "off_stripe.lef").exists()


def test_signal_without_a_stripe_label_fails(xor2, xor2_gds, tmp_path, row):
    gds = moved_label(xor2_gds, "Y", None, tmp_path / "no_stripe_label.gds", "Metal2.text")
    # The stripe then carries no label, which the writer names first.
    with pytest.raises(AtsynError, match="the Metal2.pin shape at .* carries no label"):
        lef.write(gds, xor2, tmp_path / "no_stripe_label.lef", row.site)
    assert not (tmp_path / "no_stripe_label.lef").exists()


def test_label_on_another_pin_fails(xor2, xor2_layout, xor2_gds, tmp_path, row):
    y_label = json.loads(xor2_layout.read_text())["pins"]["Y"]["label"]
    gds = moved_label(xor2_gds, "A", y_label, tmp_path / "on_y.gds")
    # A label on the wrong port's shape would give both ports one pin, a short in the abstract.
    with pytest.raises(AtsynError):
        lef.write(gds, xor2, tmp_path / "on_y.lef", row.site)


# drawing

def test_draw_without_layout_fails(tmp_path):
    with pytest.raises(AtsynError, match="no layout source"):
        draw.draw(tmp_path / "absent.json", tmp_path / "absent.gds", tmp_path / "run", **INPUTS)
    assert not (tmp_path / "absent.gds").exists()


def test_draw_of_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "atsyn_xor2_1", "width": 3840,\n')
    with pytest.raises(AtsynError, match=r"drawing .*garbled.json failed \(exit [1-9]\d*\)"):
        draw.draw(garbled, tmp_path / "garbled.gds", tmp_path / "run", **INPUTS)
    assert "is not JSON" in (tmp_path / "run" / "draw.log").read_text()
    assert not (tmp_path / "garbled.gds").exists()
