from pathlib import Path

import pytest

from atsyn import netlist
from atsyn.errors import AtsynError

NETLISTS = Path(__file__).resolve().parent / "cases" / "netlists"


# good subcircuit

def test_nand2_reads():
    cell = netlist.read(NETLISTS / "nand2.sp")
    assert cell.name == "nand2"
    assert cell.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert [device.name for device in cell.devices] == ["MP0", "MP1", "MN0", "MN1"]
    first = cell.devices[2]
    assert (first.kind, first.drain, first.gate, first.source, first.bulk) == ("n", "Y", "A", "mid", "VSS")
    assert (first.w, first.l, first.model) == (640, 130, "sg13_lv_nmos")
    assert {device.w for device in cell.devices if device.kind == "p"} == {840}


def test_nand2_port_directions():
    cell = netlist.read(NETLISTS / "nand2.sp")
    directions = {port: cell.direction(port) for port in cell.ports}
    assert directions == {"A": "input", "B": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["Y"]


def test_second_subcircuit_read_by_name():
    cell = netlist.read(NETLISTS / "two_subckts.sp", name="second")
    assert cell.name == "second"
    assert [device.w for device in cell.devices] == [1120, 740]


# units

def test_units_read_the_same():
    cell = netlist.read(NETLISTS / "units.sp")
    n_devices = [device for device in cell.devices if device.kind == "n"]
    assert len(n_devices) == 3
    assert {(device.w, device.l) for device in n_devices} == {(500, 130)}


@pytest.mark.parametrize("text", ["0.5u", "500n", "5e-7", "0.5U", "500N", "5E-7"])
def test_value_to_nm(text):
    assert netlist.to_nm(netlist.value(text, "here"), "here") == 500


def test_width_off_the_nm_grid_fails():
    with pytest.raises(AtsynError, match="not a whole number of nanometres"):
        netlist.read(NETLISTS / "fraction_width.sp")


# broken netlists

@pytest.mark.parametrize("name, message", [
    ("garbled_device", r"garbled_device\.sp:4: a MOS line needs drain, gate, source, bulk and model"),
    ("unknown_model", r"unknown device model 'sg13_xx_nmos'"),
    ("no_vss", r"no_vss has no port VSS"),
    ("unused_port", r"port B of unused_port connects to no device"),
    ("gate_only_net", r"nothing drives en in gate_only_net"),
    ("two_subckts", r"2 subcircuits; name the one wanted"),
    ("wrong_bulk", r"MN0's bulk is VDD, but a sg13_lv_nmos in a row cell sits on VSS"),
])
def test_broken_netlist_fails(name, message):
    with pytest.raises(AtsynError, match=message):
        netlist.read(NETLISTS / f"{name}.sp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(AtsynError, match="no netlist .*absent.sp"):
        netlist.read(tmp_path / "absent.sp")


def test_unknown_subcircuit_name_fails():
    with pytest.raises(AtsynError, match="no .subckt third"):
        netlist.read(NETLISTS / "two_subckts.sp", name="third")
