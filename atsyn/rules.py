"""The design-rule table: every rule value the generator uses, read from the kit's DRC decks."""

import json
import re
from decimal import Decimal
from pathlib import Path

from atsyn import kit
from atsyn.errors import AtsynError

RULES = (
    "grid",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "NW.c", "NW.d",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j",
)

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2_rules.json"
GENERATED = "by python3 -m atsyn rules from the kit's DRC decks; do not edit"

# drc folder layout
RUNSET = "ihp-sg13g2.drc"
VALUES = "rule_decks/sg13g2_tech_default.json"
EXTRA = "rule_decks/sg13g2_maximal.drc"

# The extra deck's V1.c1 check keeps only vias of the drawn size and repeats the side
# enclosure next to the endcap one; those two literals must track V1.a and V1.c.
COMPANIONS = {"V1.c1": {"size": "V1.a", "side": "V1.c"}}

# The kit's JSON has no Mn_c1, so M2.c1 takes the number typed into the extra deck's
# check instead, and that number must agree with the check's message.
WITHOUT_KEY = ("M2.c1",)

LITERAL = r"\d+(?:\.\d+)?"
NUMBER = re.compile(r"(?<![\w.])" + LITERAL)
STRING = re.compile(r"\"[^\"]*\"|'[^']*'")
INCLUDE = re.compile(r"^# %include (\S+)\s*$")
OUTPUT = re.compile(r"\.output\(\s*(?:([\"'])(.*?)\1)?")
KEY_READ = re.compile(r"^\s*(\w+) = drc_rules\['(\w+)'\]\.to_f\s*$")
TEMPLATE = re.compile(r"^([A-Za-z]+)#\{(\w+)\}\.(\w+)$")
BLOCK_START = re.compile(r"^-> (?:\(;[\w, ]*\) )?do\s*$")
EXTRA_OUTPUT = re.compile(r"\.output\(\"([^\"]*)\", \"([^\"]*)\"\)")
MESSAGE_NUMBER = re.compile(r"= (" + LITERAL + r")$")

# extra deck check forms
EXTRA_FORMS = (
    ("measure", "value", re.compile(r"\.ext_(?:enclosed|separation)\(\w+, (" + LITERAL + r")\.um(?![\w.])")),
    ("area", "value", re.compile(r"\.ext_with_area\(\[\[\"<\", (" + LITERAL + r")\.um2\]\]\)")),
    ("endcap", "value", re.compile(
        r"(?<![\w.])enclosed\(\w+, projection, whole_edges, one_side_allowed, two_opposite_sides_allowed\) < ("
        + LITERAL + r")\.um(?![\w.])")),
    ("endcap", "side", re.compile(r"(?<![\w.])enclosed\(\w+\) < (" + LITERAL + r")\.um(?![\w.])")),
    ("endcap", "size", re.compile(r"\[\[\"==\", (" + LITERAL + r")\.um\]\]")),
    ("measure", "angle", re.compile(r"\bmax_angle: (\d+)(?![\w.])")),
)
COVER = re.compile(r"^\w+\.ext_not\(\w+\)$")
ALIAS = re.compile(r"^(\w+)\.dup$")


def json_key(name):
    if name.startswith("M2."):
        return "Mn_" + name[3:]
    return name.replace(".", "_")


def same(number, value):
    return Decimal(str(number)) == Decimal(str(value))


def blank_strings(text):
    return STRING.sub(lambda found: '"' + " " * (len(found.group()) - 2) + '"', text)


def read_lines(drc_dir, relative):
    path = drc_dir / relative
    if not path.is_file():
        raise AtsynError(f"the kit has no {relative} in {drc_dir}")
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AtsynError(f"can't read {relative}: {error}") from error


# rule values

def refuse_duplicates(pairs):
    seen = {}
    for key, value in pairs:
        if key in seen:
            raise AtsynError(f"{VALUES} gives {key} twice")
        seen[key] = value
    return seen


def read_values(drc_dir):
    lines = read_lines(drc_dir, VALUES)
    try:
        data = json.loads("\n".join(lines), object_pairs_hook=refuse_duplicates)
    except json.JSONDecodeError as error:
        raise AtsynError(f"can't parse {VALUES}: {error}") from error
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise AtsynError(f"{VALUES} has no drc_rules object")
    return values, lines


def json_entry(rule, values, lines):
    key = json_key(rule)
    if key not in values:
        if rule in WITHOUT_KEY:
            return {"value": None, "json_key": key, "json_line": None, "value_from": EXTRA}
        raise AtsynError(f"{rule}: {VALUES} lacks the key {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AtsynError(f"{rule}: {VALUES} gives {key} as {value!r}, not a number")
    pattern = re.compile(r'(?:^|[{,])\s*"' + re.escape(key) + r'"\s*:')
    found = [number for number, line in enumerate(lines, 1) if pattern.search(line)]
    if len(found) != 1:
        raise AtsynError(f"{rule}: can't find the one line of {VALUES} that holds {key}")
    return {"value": value, "json_key": key, "json_line": found[0], "value_from": VALUES}


# check names

def output_names(relative, lines):
    outputs = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("#"):
            continue
        for found in OUTPUT.finditer(line):
            name = found.group(2)
            if name is None and line[found.end():].strip() == "" and index + 1 < len(lines):
                following = STRING.search(lines[index + 1])
                if following and lines[index + 1][:following.start()].strip() == "":
                    name = following.group()[1:-1]
            if name is None:
                raise AtsynError(f"can't read the check name in {relative} line {index + 1}: {line.strip()}")
            outputs.append((index, name))
    return outputs


def loop_names(relative, lines, index, template):
    found = TEMPLATE.match(template)
    if not found:
        return None
    prefix, variable, suffix = found.groups()

    # layer numbering
    start = None
    for line in lines[:index]:
        numbering = re.match(r"^\s*" + variable + r"\s*=\s*(\w+) \+ (\w+)\s*$", line)
        if numbering and "index" in numbering.groups():
            other = numbering.group(1) if numbering.group(2) == "index" else numbering.group(2)
            for definition in lines[:index]:
                constant = re.match(r"^\s*" + other + r"\s*=\s*(\d+)\s*$", definition)
                if constant:
                    start = int(constant.group(1))
    # loop length
    count = None
    for line in lines[:index]:
        header = re.match(r"^\s*(\w+)(?:\.zip\(\w+\))?\.each_with_index do \|.*\bindex\|\s*$", line)
        if header:
            for definition in lines[:index]:
                items = re.match(r"^\s*" + header.group(1) + r"\s*=\s*\[(.*)\]\s*$", definition)
                if items:
                    count = len([item for item in items.group(1).split(",") if item.strip()])
    if start is None or count is None:
        raise AtsynError(f"can't work out which layers {template} names in {relative} line {index + 1}")
    return [f"{prefix}{start + step}.{suffix}" for step in range(count)]


def checked_names(relative, lines, index, name):
    if "#{" not in name:
        return [name]
    pattern = re.compile("^" + ".+".join(re.escape(part) for part in re.split(r"#\{\w+\}", name)) + "$")
    if not any(pattern.match(rule) for rule in RULES):
        return []
    names = loop_names(relative, lines, index, name)
    if names is None:
        raise AtsynError(f"can't expand the check name {name} in {relative} line {index + 1}")
    return names


# main deck checks

def main_check(rule, key, relative, lines, index, template):
    starts = [number for number in range(index) if "Executing rule" in lines[number]]
    if not starts:
        raise AtsynError(f"{rule}: no 'Executing rule' line before {relative} line {index + 1}")
    block = range(starts[-1] + 1, index)

    reads = [(number, KEY_READ.match(lines[number])) for number in block if "drc_rules" in lines[number]]
    if len(reads) != 1 or not reads[0][1]:
        raise AtsynError(f"{rule}: the check at {relative} line {index + 1} does not read one drc_rules key")
    read_line, read = reads[0]
    variable, read_key = read.groups()
    if read_key != key:
        raise AtsynError(f"{rule}: {relative} line {read_line + 1} reads drc_rules['{read_key}'], not {key}")

    used = False
    for number in block:
        code = lines[number].strip()
        if number == read_line or not code or code.startswith("#"):
            continue
        if NUMBER.search(blank_strings(code)):
            raise AtsynError(f"{rule}: {relative} line {number + 1} types a number into the check: {code}")
        used = used or re.search(r"\b" + variable + r"\.um\b", code) is not None
    if not used:
        raise AtsynError(f"{rule}: the check at {relative} line {index + 1} does not use {variable}")

    check = {
        "deck": relative,
        "line": index + 1,
        "text": lines[index].strip(),
        "form": "drc_rules",
        "key_line": read_line + 1,
        "key_text": lines[read_line].strip(),
    }
    if template != rule:
        check["template"] = template
    return check, "um"


# extra deck checks

def match_forms(code):
    blanked = blank_strings(code)
    taken = []
    for form, role, pattern in EXTRA_FORMS:
        for found in pattern.finditer(code):
            span = found.span(1)
            if blanked[span[0]:span[1]] != found.group(1):
                continue
            if not any(start <= span[0] < end for start, end in (item[3] for item in taken)):
                unit = "um2" if form == "area" else "um"
                taken.append((form, role, (found.group(1), unit), span))
    for found in NUMBER.finditer(blanked):
        if not any(start <= found.start() < end for start, end in (item[3] for item in taken)):
            return taken, found.group()
    return taken, None


def definition_line(lines, name):
    pattern = re.compile(r"^" + name + r" = ")
    found = [number for number, line in enumerate(lines) if pattern.match(line)]
    return found[0] if len(found) == 1 else None


def extra_check(rule, value, lines, index, lookup):
    relative = EXTRA
    output = EXTRA_OUTPUT.search(lines[index])
    if not output:
        raise AtsynError(f"{rule}: can't read the output at {relative} line {index + 1}")
    message = MESSAGE_NUMBER.search(output.group(2))
    if not message:
        raise AtsynError(f"{rule}: the message at {relative} line {index + 1} does not end in '= number'")

    starts = [number for number in range(index + 1) if BLOCK_START.match(lines[number])]
    if not starts or any(lines[number].startswith("end.()") for number in range(starts[-1], index)):
        raise AtsynError(f"{rule}: no '-> do' block ends at {relative} line {index + 1}")
    start = starts[-1]
    body = [number for number in range(start + 1, index) if lines[number].strip()]

    # follow a bare variable
    alias = ALIAS.match(lines[body[0]].strip()) if len(body) == 1 else None
    if alias:
        defined = definition_line(lines, alias.group(1))
        if defined is None:
            raise AtsynError(f"{rule}: can't find the one line that defines {alias.group(1)} in {relative}")
        scanned = [defined]
    else:
        scanned = list(range(start, index + 1))

    found = []
    for number in scanned:
        taken, stray = match_forms(lines[number])
        if stray is not None:
            raise AtsynError(f"{rule}: unrecognised number {stray} in {relative} line {number + 1}: "
                             f"{lines[number].strip()}")
        found.extend((number, form, role, literal) for form, role, literal, _ in taken)

    values = [item for item in found if item[2] == "value"]
    if len(values) == 1:
        number_line, form, _, (literal, unit) = values[0]
    elif not found and not alias and len(body) == 1 and COVER.match(lines[body[0]].strip()):
        # A zero enclosure is checked as a plain NOT of the two layers, so the check holds no number.
        number_line, form, literal, unit = body[0], "cover", "0", "um"
    else:
        raise AtsynError(f"{rule}: unrecognised check form at {relative} lines {start + 1}-{index + 1}")

    if value is None:
        value, source = literal, f"{relative} line {number_line + 1}"
    else:
        source = VALUES
        if not same(literal, value):
            raise AtsynError(f"{rule}: {relative} line {number_line + 1} checks {literal}, "
                             f"but {VALUES} gives {value}")
    if not same(message.group(1), value):
        raise AtsynError(f"{rule}: the message at {relative} line {index + 1} says {message.group(1)}, "
                         f"but {source} gives {value}")

    check = {
        "deck": relative,
        "line": index + 1,
        "text": lines[index].strip(),
        "form": form,
        "number": float(literal),
        "number_line": number_line + 1,
        "number_text": lines[number_line].strip(),
        "message_number": float(message.group(1)),
    }
    if alias:
        check["variable"] = alias.group(1)

    others = [item for item in found if item[2] in ("side", "size")]
    if others:
        companions = COMPANIONS.get(rule)
        if companions is None:
            raise AtsynError(f"{rule}: unrecognised numbers in the check at {relative} lines {start + 1}-{index + 1}")
        check["companions"] = {}
        for number, _, role, (literal, _) in others:
            companion = companions[role]
            wanted = lookup(companion)
            if not same(literal, wanted):
                raise AtsynError(f"{rule}: {relative} line {number + 1} uses {literal} for {companion}, "
                                 f"but {VALUES} gives {wanted}")
            check["companions"][companion] = {"number": float(literal), "line": number + 1}
    return check, unit


# grid check

def grid_check(value, decks):
    checks = []
    for relative, lines in decks.items():
        for index, line in enumerate(lines):
            typed = re.match(r"^\s*GRID = (" + LITERAL + r")\.nm\s*$", line)
            if typed:
                checks.append(grid_output(value, relative, lines, index, typed.group(1)))
    if len(checks) != 1:
        raise AtsynError(f"grid: expected one 'GRID = N.nm' line in the main decks, found {len(checks)}")
    return checks[0]


def grid_output(value, relative, lines, typed_line, nanometres):
    outputs = [index for index, line in enumerate(lines) if ".ongrid(" in line and ".output(" in line]
    if len(outputs) != 1:
        raise AtsynError(f"grid: expected one ongrid output in {relative}, found {len(outputs)}")
    index = outputs[0]

    argument = re.search(r"\.ongrid\((\w+)\)", lines[index])
    if not argument:
        raise AtsynError(f"grid: can't read the ongrid argument in {relative} line {index + 1}")
    if argument.group(1) != "GRID":
        default = re.compile(r"^\s*def \w+\(.*\b" + argument.group(1) + r" = GRID\)\s*$")
        if not any(default.match(line) for line in lines):
            raise AtsynError(f"grid: {relative} line {index + 1} checks against {argument.group(1)}, not GRID")

    closing = [number for number in range(index + 1, len(lines)) if lines[number].strip() == ")"]
    message = " ".join(lines[index:closing[0]]) if closing else ""
    said = re.search(r"grid of (" + LITERAL + r") nm", message)
    if not said:
        raise AtsynError(f"grid: the message after {relative} line {index + 1} does not name the grid")

    typed = Decimal(nanometres) / 1000
    if not same(typed, value):
        raise AtsynError(f"grid: {relative} line {typed_line + 1} sets {typed} um, but {VALUES} gives {value}")
    if not same(Decimal(said.group(1)) / 1000, value):
        raise AtsynError(f"grid: the message after {relative} line {index + 1} says {said.group(1)} nm, "
                         f"but {VALUES} gives {value}")
    return {
        "deck": relative,
        "line": index + 1,
        "text": lines[index].strip(),
        "form": "grid",
        "number": float(typed),
        "number_line": typed_line + 1,
        "number_text": lines[typed_line].strip(),
        "message_number": float(Decimal(said.group(1)) / 1000),
    }


# table

def main_decks(drc_dir):
    includes = [INCLUDE.match(line) for line in read_lines(drc_dir, RUNSET)]
    names = [found.group(1) for found in includes if found]
    if not names:
        raise AtsynError(f"{RUNSET} includes no rule decks")
    return {relative: read_lines(drc_dir, relative) for relative in names}


def build(drc_dir):
    drc_dir = Path(drc_dir)
    if not drc_dir.is_dir():
        raise AtsynError(f"{drc_dir} is not a folder")
    values, value_lines = read_values(drc_dir)
    decks = main_decks(drc_dir)
    extra = read_lines(drc_dir, EXTRA)

    found = {rule: [] for rule in RULES}
    for relative, lines in decks.items():
        for index, name in output_names(relative, lines):
            for checked in checked_names(relative, lines, index, name):
                if checked in found:
                    found[checked].append(("main", relative, lines, index, name))
    for index, name in output_names(EXTRA, extra):
        if name in found:
            found[name].append(("extra", EXTRA, extra, index, name))

    def lookup(companion):
        return json_entry(companion, values, value_lines)["value"]

    rules = {}
    for rule in RULES:
        entry = json_entry(rule, values, value_lines)
        if rule == "grid":
            entry["checks"] = [grid_check(entry["value"], decks)]
            entry["unit"] = "um"
            rules[rule] = entry
            continue
        if not found[rule]:
            raise AtsynError(f"{rule}: no deck line outputs this rule")

        checks, units = [], set()
        for kind, relative, lines, index, name in found[rule]:
            if kind == "main":
                if entry["value"] is None:
                    raise AtsynError(f"{rule}: {relative} line {index + 1} checks it, "
                                     f"but {VALUES} lacks the key {entry['json_key']}")
                check, unit = main_check(rule, entry["json_key"], relative, lines, index, name)
            else:
                check, unit = extra_check(rule, entry["value"], lines, index, lookup)
                if entry["value"] is None:
                    entry["value"] = check["number"]
            checks.append(check)
            units.add(unit)
        if len(units) != 1:
            raise AtsynError(f"{rule}: the decks check it in different units {sorted(units)}")
        entry["unit"] = units.pop()
        entry["checks"] = checks
        rules[rule] = entry

    return {
        "generated": GENERATED,
        "kit": kit.KIT,
        "json": VALUES,
        "rules": rules,
    }


def dump(table):
    return json.dumps(table, indent=2, sort_keys=True, ensure_ascii=False) + "\n"


def write(table, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dump(table), encoding="utf-8")


# reading the table

class Rules:
    def __init__(self, entries, source):
        self.entries = entries
        self.source = source

    def entry(self, name):
        if name not in self.entries:
            raise AtsynError(f"{self.source} has no rule {name!r}")
        return self.entries[name]

    def __getitem__(self, name):
        return self.entry(name)["value"]

    def __contains__(self, name):
        return name in self.entries

    def unit(self, name):
        return self.entry(name)["unit"]

    def nm(self, name):
        return self.whole(name, "um", 1000)

    def nm2(self, name):
        return self.whole(name, "um2", 1000000)

    def whole(self, name, unit, scale):
        if self.unit(name) != unit:
            raise AtsynError(f"{name} is given in {self.unit(name)}, not {unit}")
        scaled = self[name] * scale
        if abs(scaled - round(scaled)) > 1e-6:
            raise AtsynError(f"{name} = {self[name]} {unit} is not a whole number of nanometres")
        return int(round(scaled))


def load(path=TABLE):
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError as error:
        raise AtsynError(f"{path} does not exist; run python3 -m atsyn rules") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AtsynError(f"can't read the rule table {path}: {error}") from error

    entries = data.get("rules") if isinstance(data, dict) else None
    if not isinstance(entries, dict) or data.get("kit") != kit.KIT:
        raise AtsynError(f"{path} is not an {kit.KIT} rule table")
    if set(entries) != set(RULES):
        raise AtsynError(f"{path} does not hold the rules atsyn uses; run python3 -m atsyn rules")
    for name, entry in entries.items():
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or entry.get("unit") not in ("um", "um2"):
            raise AtsynError(f"{path}: the entry for {name} has no value and unit")
    return Rules(entries, path)


# command line

def add_arguments(parser):
    parser.add_argument("--drc-dir", type=Path, help="the kit's KLayout drc folder (default: from PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=TABLE, help=f"table to write (default: {TABLE.name} in rules/)")


def run(args):
    drc_dir = args.drc_dir if args.drc_dir is not None else kit.drc_dir()
    table = build(drc_dir)
    write(table, args.out)
    print(f"wrote {args.out}: {len(table['rules'])} rules")
