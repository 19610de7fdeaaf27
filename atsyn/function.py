"""Cell functions from cells/functions.toml, and the input states and arcs that follow from them."""

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from atsyn.errors import AtsynError

FUNCTIONS = "functions.toml"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!~&|^()]))")
# binding from loose to tight, as in Verilog
BINARY = (("|", "or"), ("^", "xor"), ("&", "and"))


def parse(text):
    """A tree of tuples: ("pin", name), ("not", x), or (operator, left, right)."""
    words = []
    position = 0
    while position < len(text.rstrip()):
        found = TOKEN.match(text, position)
        if not found:
            raise AtsynError(f"function {text!r}: can't read {text[position:].strip()!r}")
        words.append(found.group(1) or found.group(2))
        position = found.end()
    tree, rest = _binary(words, 0)
    if rest:
        raise AtsynError(f"function {text!r}: {' '.join(rest)!r} is left over")
    return tree


def _binary(words, level):
    if level == len(BINARY):
        return _unary(words)
    symbol, name = BINARY[level]
    tree, words = _binary(words, level + 1)
    while words and words[0] == symbol:
        right, words = _binary(words[1:], level + 1)
        tree = (name, tree, right)
    return tree, words


def _unary(words):
    if not words:
        raise AtsynError("a function ends where a pin or '(' is needed")
    first, rest = words[0], words[1:]
    if first in ("!", "~"):
        inner, rest = _unary(rest)
        return ("not", inner), rest
    if first == "(":
        inner, rest = _binary(rest, 0)
        if not rest or rest[0] != ")":
            raise AtsynError("a function has an unclosed '('")
        return inner, rest[1:]
    if first in "&|^)":
        raise AtsynError(f"a function has {first!r} where a pin or '(' is needed")
    return ("pin", first), rest


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(branch) for branch in tree[1:]))


def spell(tree, style):
    """Fully bracketed, because Liberty and Verilog bind ^ and & in opposite orders."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return ("!" if style == "liberty" else "~") + spell(tree[1], style)
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    joiner = symbol if style == "liberty" else f" {symbol} "
    return f"({spell(tree[1], style)}{joiner}{spell(tree[2], style)})"


@dataclasses.dataclass(frozen=True)
class Storage:
    """A clocked state: its name, the clock pin and the edge that loads it, and the next state."""
    name: str
    clock: str
    edge: str  # "rise" or "fall"
    next: tuple  # tree of the inputs

    @property
    def inverse(self):
        return f"{self.name}N"

    @property
    def data(self):
        """The pins of the next state, in a fixed order."""
        return sorted(pins(self.next))


def _entry(cell, path):
    path = Path(path) if path else Path(cell.path).parent / FUNCTIONS
    if not path.is_file():
        raise AtsynError(f"no function file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AtsynError(f"{path}: {error}") from None
    if cell.name not in table:
        raise AtsynError(f"{path} gives no function for {cell.name}")
    return path, dict(table[cell.name])


def storage(cell, path=None):
    """The cell's clocked state, or None for a combinational cell."""
    path, given = _entry(cell, path)
    state = given.get("state")
    if state is None:
        return None
    if not isinstance(state, dict) or sorted(state) != ["clock", "edge", "name", "next"]:
        raise AtsynError(f"{path}: the state of {cell.name} needs exactly name, clock, edge and next")
    name, clock, edge = state["name"], state["clock"], state["edge"]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)) or name in cell.ports:
        raise AtsynError(f"{path}: the state of {cell.name} is named {name!r}, which is no new name")
    if clock not in cell.inputs:
        raise AtsynError(f"{path}: the clock {clock!r} of {cell.name} is no input")
    if edge not in ("rise", "fall"):
        raise AtsynError(f"{path}: the clock edge of {cell.name} is {edge!r}, not rise or fall")
    tree = parse(str(state["next"]))
    stray = pins(tree) - set(cell.inputs)
    if stray:
        raise AtsynError(f"{path}: the next state of {cell.name} names {', '.join(sorted(stray))}, which are no inputs")
    if clock in pins(tree):
        raise AtsynError(f"{path}: the next state of {cell.name} names its own clock")
    return Storage(name, clock, edge, tree)


def liberty(tree, storage=None):
    """The Liberty spelling of an output, where the complement of a state is its own variable."""
    if storage and tree == ("not", ("pin", storage.name)):
        return storage.inverse
    return spell(tree, "liberty")


def read(cell, path=None):
    """{output: tree} for one cell, from functions.toml beside its netlist, checked against its inputs and outputs.
    A clocked cell's outputs are functions of its state."""
    path, given = _entry(cell, path)
    found = storage(cell, path)
    given.pop("state", None)
    if sorted(given) != sorted(cell.outputs):
        raise AtsynError(f"{path}: {cell.name} has outputs {', '.join(cell.outputs)}, but functions for {', '.join(given)}")
    known = {found.name} if found else set(cell.inputs)
    trees = {}
    for output in cell.outputs:
        tree = parse(given[output])
        stray = pins(tree) - known
        if stray:
            what = f"which are not its state {found.name}" if found else "which are no inputs"
            raise AtsynError(f"{path}: the function of {cell.name} {output} names {', '.join(sorted(stray))}, {what}")
        trees[output] = tree
    return trees


# states and arcs

def states(inputs):
    """Every input state, the first input as the most significant bit."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def condition(state):
    """A state as a Liberty when string, such as "!A&B"."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def sides(inputs, pin):
    """Every state of the other inputs, as tuples of (name, level)."""
    others = [name for name in inputs if name != pin]
    return [tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def response(trees, pin, side):
    """{output: its edge when pin rises} for the outputs that pin moves in this side state."""
    low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
    moved = {}
    for output, tree in trees.items():
        before, after = evaluate(tree, low), evaluate(tree, high)
        if before != after:
            moved[output] = "rise" if after else "fall"
    return moved


def sense(trees, inputs, output, pin):
    edges = {response(trees, pin, side).get(output) for side in sides(inputs, pin)} - {None}
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    if edges:
        return "non_unate"
    return None
