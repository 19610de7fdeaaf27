import argparse
import json
import shutil
from decimal import Decimal

import pytest

from atsyn import kit, rules
from atsyn.errors import AtsynError


@pytest.fixture
def table():
    return json.loads(rules.TABLE.read_text(encoding="utf-8"))


@pytest.fixture
def drc_copy(tmp_path):
    copy = tmp_path / "drc"
    shutil.copytree(kit.drc_dir(), copy, ignore=shutil.ignore_patterns("images", "docs"))
    return copy


def edit_line(path, number, old, new):
    lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
    assert old in lines[number - 1]
    lines[number - 1] = lines[number - 1].replace(old, new)
    path.write_text("".join(lines), encoding="utf-8")


def run_cli(*argv):
    parser = argparse.ArgumentParser()
    rules.add_arguments(parser)
    rules.run(parser.parse_args(argv))


# committed table

def test_committed_table_matches_a_fresh_run(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    run_cli("--drc-dir", str(kit.drc_dir()), "--out", str(first))
    run_cli("--out", str(second))
    assert first.read_bytes() == second.read_bytes() == rules.TABLE.read_bytes()


def test_table_covers_every_rule_with_a_check(table):
    assert list(table)[0] == "generated"
    assert set(table["rules"]) == set(rules.RULES)
    for name, entry in table["rules"].items():
        assert entry["checks"], name
        assert entry["json_key"] == rules.json_key(name)


# broken decks

def test_removed_check_fails(drc_copy, table):
    check = table["rules"]["Gat.c"]["checks"][0]
    deck = drc_copy / check["deck"]
    lines = deck.read_text(encoding="utf-8").splitlines(keepends=True)
    output = check["line"] - 1
    start = max(number for number in range(output) if lines[number].startswith("-> "))
    end = min(number for number in range(output, len(lines)) if lines[number].startswith("end.()"))
    del lines[start:end + 1]
    deck.write_text("".join(lines), encoding="utf-8")
    assert '"Gat.c"' not in deck.read_text(encoding="utf-8")

    with pytest.raises(AtsynError, match=r"Gat\.c"):
        rules.build(drc_copy)


def test_changed_number_fails(drc_copy, table):
    entry = table["rules"]["Gat.c"]
    check = entry["checks"][0]
    value = Decimal(str(entry["value"]))
    changed = value - Decimal(str(table["rules"]["grid"]["value"]))
    edit_line(drc_copy / check["deck"], check["number_line"], f"{value}.um", f"{changed}.um")

    with pytest.raises(AtsynError, match=r"Gat\.c") as failure:
        rules.build(drc_copy)
    assert str(changed) in str(failure.value)
    assert str(value) in str(failure.value)


def test_changed_message_fails(drc_copy, table):
    entry = table["rules"]["Gat.c"]
    check = entry["checks"][0]
    changed = Decimal(str(entry["value"])) + 1
    edit_line(drc_copy / check["deck"], check["line"], f"= {entry['value']}\"", f"= {changed}\"")

    with pytest.raises(AtsynError, match=r"Gat\.c.*message"):
        rules.build(drc_copy)


def test_changed_companion_fails(drc_copy, table):
    check = table["rules"]["V1.c1"]["checks"][0]
    companion = check["companions"]["V1.c"]
    value = Decimal(str(companion["number"]))
    edit_line(drc_copy / check["deck"], companion["line"], f"< {value}.um", f"< {value * 2}.um")

    with pytest.raises(AtsynError, match=r"V1\.c1"):
        rules.build(drc_copy)


def test_unrecognised_form_fails(drc_copy, table):
    check = table["rules"]["Gat.c"]["checks"][0]
    edit_line(drc_copy / check["deck"], check["number_line"], ".ext_enclosed(", ".ext_overlap(")

    with pytest.raises(AtsynError, match=r"Gat\.c"):
        rules.build(drc_copy)


@pytest.mark.parametrize("relative", [
    "rule_decks/feol/5_8_gatpoly.drc",
    rules.EXTRA,
    rules.VALUES,
    rules.RUNSET,
])
def test_missing_file_fails(drc_copy, relative):
    (drc_copy / relative).unlink()
    with pytest.raises(AtsynError, match=relative):
        rules.build(drc_copy)


@pytest.mark.parametrize("rule", ["Gat.c", "M2.a"])
def test_json_without_used_key_fails(drc_copy, rule):
    path = drc_copy / rules.VALUES
    data = json.loads(path.read_text(encoding="utf-8"))
    del data["drc_rules"][rules.json_key(rule)]
    path.write_text(json.dumps(data, indent=4), encoding="utf-8")

    with pytest.raises(AtsynError, match=rule.replace(".", r"\.")):
        rules.build(drc_copy)


def test_garbled_json_fails(drc_copy):
    path = drc_copy / rules.VALUES
    path.write_text(path.read_text(encoding="utf-8")[:200], encoding="utf-8")
    with pytest.raises(AtsynError, match="can't parse"):
        rules.build(drc_copy)


# load

def test_load_reads_values_by_deck_name(table):
    loaded = rules.load()
    for name in rules.RULES:
        entry = table["rules"][name]
        assert loaded[name] == entry["value"]
        if entry["unit"] == "um":
            assert loaded.nm(name) == round(entry["value"] * 1000)
        else:
            assert loaded.nm2(name) == round(entry["value"] * 1000000)


def test_load_refuses_unknown_rule_and_wrong_unit():
    loaded = rules.load()
    with pytest.raises(AtsynError, match="Gat.z"):
        loaded["Gat.z"]
    with pytest.raises(AtsynError, match="um2"):
        loaded.nm("Gat.e")


def test_load_fails_on_garbled_file(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"kit": "ihp-sg13g2", "rules": {', encoding="utf-8")
    with pytest.raises(AtsynError, match="can't read"):
        rules.load(path)


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(AtsynError, match="does not exist"):
        rules.load(tmp_path / "absent.json")


def test_load_fails_on_incomplete_table(tmp_path, table):
    del table["rules"]["Gat.c"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table), encoding="utf-8")
    with pytest.raises(AtsynError, match="does not hold"):
        rules.load(path)


def test_wrong_kit_name_fails():
    with pytest.raises(AtsynError, match="nokit"):
        kit.root("nokit")
