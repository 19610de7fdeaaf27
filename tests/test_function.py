"""Cell functions: parsing, their spelling in the views, and the arcs that follow from them."""

from pathlib import Path

import pytest

from atsyn import function, netlist
from atsyn.errors import AtsynError

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("text, liberty", [
    ("A | B & C", "(A|(B&C))"),
    ("A ^ B & C", "(A^(B&C))"),
    ("A & B ^ C", "((A&B)^C)"),
    ("!(A | B) & ~C", "(!(A|B)&!C)"),
])
def test_binding(text, liberty):
    assert function.spell(function.parse(text), "liberty") == liberty


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "A + B", "& A", ""])
def test_garbled_function_fails(text):
    with pytest.raises(AtsynError):
        function.parse(text)


def test_majority_arcs():
    cell = netlist.read(ROOT / "cells" / "atsyn_maj3_1.sp")
    trees = function.read(cell)
    assert function.sense(trees, cell.inputs, "Y", "A") == "positive_unate"
    moving = [side for side in function.sides(cell.inputs, "A") if function.response(trees, "A", side)]
    assert moving == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]


def test_sense_both_ways():
    trees = {"Y": function.parse("!A & B"), "Z": function.parse("A ^ B")}
    assert function.sense(trees, ["A", "B"], "Y", "A") == "negative_unate"
    assert function.sense(trees, ["A", "B"], "Y", "B") == "positive_unate"
    assert function.sense(trees, ["A", "B"], "Z", "A") == "non_unate"


@pytest.mark.parametrize("toml, message", [
    ("", "gives no function for atsyn_xor2_1"),
    ('[atsyn_xor2_1]\nZ = "A ^ B"\n', "has outputs Y"),
    ('[atsyn_xor2_1]\nY = "A ^ C"\n', "names C, which are no inputs"),
    ('[atsyn_xor2_1\nY = "A ^ B"\n', "functions.toml"),
])
def test_function_file_must_match_the_netlist(tmp_path, toml, message):
    source = ROOT / "cells" / "atsyn_xor2_1.sp"
    (tmp_path / "atsyn_xor2_1.sp").write_text(source.read_text())
    (tmp_path / "functions.toml").write_text(toml)
    with pytest.raises(AtsynError, match=message):
        function.read(netlist.read(tmp_path / "atsyn_xor2_1.sp"))


def test_missing_function_file_fails(tmp_path):
    (tmp_path / "atsyn_xor2_1.sp").write_text((ROOT / "cells" / "atsyn_xor2_1.sp").read_text())
    with pytest.raises(AtsynError, match="no function file"):
        function.read(netlist.read(tmp_path / "atsyn_xor2_1.sp"))


# clocked cells

DFF = ROOT / "cells" / "atsyn_dfsstc_1.sp"
STATE = '[atsyn_dfsstc_1.state]\nname = "IQ"\nclock = "CLK"\nedge = "rise"\nnext = "D"\n'


def dff_with(tmp_path, toml):
    (tmp_path / "atsyn_dfsstc_1.sp").write_text(DFF.read_text())
    (tmp_path / "functions.toml").write_text(toml)
    return netlist.read(tmp_path / "atsyn_dfsstc_1.sp")


def test_flip_flop_state_and_outputs():
    cell = netlist.read(DFF)
    storage = function.storage(cell)
    trees = function.read(cell)
    assert (storage.name, storage.clock, storage.edge, storage.data) == ("IQ", "CLK", "rise", ["D"])
    assert function.liberty(trees["Q"], storage) == "IQ"
    assert function.liberty(trees["QN"], storage) == "IQN"
    assert function.storage(netlist.read(ROOT / "cells" / "atsyn_xor2_1.sp")) is None


@pytest.mark.parametrize("state, message", [
    (STATE.replace('edge = "rise"', 'edge = "both"'), "not rise or fall"),
    (STATE.replace('clock = "CLK"', 'clock = "CK"'), "is no input"),
    (STATE.replace('next = "D"', 'next = "D & E"'), "names E, which are no inputs"),
    (STATE.replace('next = "D"', 'next = "D & CLK"'), "names its own clock"),
    (STATE.replace('name = "IQ"', 'name = "Q"'), "no new name"),
    (STATE.replace('next = "D"\n', ''), "exactly name, clock, edge and next"),
    (STATE.replace('next = "D"', 'next = "D &"'), "a function ends"),
])
def test_garbled_state_fails(tmp_path, state, message):
    cell = dff_with(tmp_path, '[atsyn_dfsstc_1]\nQ = "IQ"\nQN = "!IQ"\n\n' + state)
    with pytest.raises(AtsynError, match=message):
        function.read(cell)


def test_clocked_output_names_no_input(tmp_path):
    cell = dff_with(tmp_path, '[atsyn_dfsstc_1]\nQ = "IQ"\nQN = "!D"\n\n' + STATE)
    with pytest.raises(AtsynError, match="names D, which are not its state IQ"):
        function.read(cell)


def test_flip_flop_without_state_reads_as_logic_and_fails(tmp_path):
    cell = dff_with(tmp_path, '[atsyn_dfsstc_1]\nQ = "IQ"\nQN = "!IQ"\n')
    with pytest.raises(AtsynError, match="names IQ, which are no inputs"):
        function.read(cell)
