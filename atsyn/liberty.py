"""Reading Liberty files: the kit's for its table indices, ours for the views made from them."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from atsyn.errors import AtsynError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    names: list
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.names[:1] == [name]]
        if len(found) != 1:
            raise AtsynError(f"{self.kind} {' '.join(self.names)} has {len(found)} {kind} groups named {name}")
        return found[0]

    def number(self, key):
        if key not in self.attributes:
            raise AtsynError(f"{self.kind} {' '.join(self.names)} has no {key}")
        return float(self.attributes[key])


@dataclasses.dataclass(frozen=True)
class Table:
    slews: np.ndarray  # ns
    loads: np.ndarray  # pF
    values: np.ndarray  # slews by loads

    def at(self, slew, load):
        """Bilinear inside the grid; a point outside it is an error."""
        row, across = _bracket(self.slews, slew, "slew")
        column, down = _bracket(self.loads, load, "load")
        corners = self.values[row:row + 2, column:column + 2]
        near = corners[0, 0] + down * (corners[0, 1] - corners[0, 0])
        far = corners[1, 0] + down * (corners[1, 1] - corners[1, 0])
        return float(near + across * (far - near))

    def on_grid(self, slew, load):
        return bool(np.isclose(self.slews, slew, rtol=0, atol=1e-9).any() and np.isclose(self.loads, load, rtol=0, atol=1e-9).any())


@dataclasses.dataclass(frozen=True)
class Vector:
    index: np.ndarray  # ns
    values: np.ndarray

    def at(self, slew):
        """Linear inside the index; a point outside it is an error."""
        low, across = _bracket(self.index, slew, "slew")
        return float(self.values[low] + across * (self.values[low + 1] - self.values[low]))


def _bracket(axis, value, name):
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise AtsynError(f"{name} {value:g} lies outside the table index {axis[0]:g} to {axis[-1]:g}")
    low = int(min(np.searchsorted(axis, value, side="right") - 1, len(axis) - 2))
    low = max(low, 0)
    return low, (value - axis[low]) / (axis[low + 1] - axis[low])


def tokens(text):
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            if text[position:].strip():
                raise AtsynError(f"Liberty text not understood near {text[position:position + 40]!r}")
            return
        position = found.end()
        _comment, string, punctuation, word = found.groups()
        if string is not None:
            yield string[1:-1]
        elif punctuation is not None:
            yield punctuation
        elif word is not None:
            yield word


def _body(stream, group):
    for token in stream:
        if token == "}":
            return group
        following = next(stream, None)
        if following == ":":
            value = next(stream, None)
            if next(stream, None) != ";":
                raise AtsynError(f"Liberty attribute {token} does not end with ';'")
            group.attributes[token] = value
        elif following == "(":
            arguments = []
            for item in stream:
                if item == ")":
                    break
                if item != ",":
                    arguments.append(item)
            after = next(stream, None)
            if after == "{":
                group.groups.append(_body(stream, Group(token, arguments)))
            elif after == ";":
                group.complex.setdefault(token, []).append(arguments)
            else:
                raise AtsynError(f"Liberty statement {token} ends with {after!r}")
        else:
            raise AtsynError(f"Liberty statement {token} is followed by {following!r}")
    raise AtsynError("Liberty text ends inside a group")


def parse(text, where="<text>"):
    stream = tokens(re.sub(r"\\[ \t]*\r?\n", " ", text))
    try:
        if next(stream, None) != "library" or next(stream, None) != "(":
            raise AtsynError(f"{where} does not start with a library group")
        names = []
        for token in stream:
            if token == ")":
                break
            names.append(token)
        if next(stream, None) != "{":
            raise AtsynError(f"{where}: the library group has no body")
        library = _body(stream, Group("library", names))
    except AtsynError as error:
        raise AtsynError(f"{where}: {error}") from None
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise AtsynError(f"no Liberty file {path}")
    return parse(path.read_text(), str(path))


def numbers(text):
    try:
        return np.array([float(value) for value in text.replace("\\", " ").split(",")])
    except ValueError:
        raise AtsynError(f"Liberty numbers not understood: {text[:60]!r}") from None


def table(group, template):
    """A 2-D table group, with its own indices or else its template's."""
    indices = []
    for key in ("index_1", "index_2"):
        source = group if key in group.complex else template
        if key not in source.complex:
            raise AtsynError(f"{group.kind} has no {key} and its template none either")
        indices.append(numbers(source.complex[key][0][0]))
    values = np.array([numbers(row) for row in group.complex.get("values", [[]])[0]])
    if values.shape != (len(indices[0]), len(indices[1])):
        raise AtsynError(f"{group.kind} holds {values.shape} values for a {len(indices[0])} by {len(indices[1])} index")
    return Table(indices[0], indices[1], values)


def vector(group, template):
    """A 1-D table group, with its own index or else its template's."""
    source = group if "index_1" in group.complex else template
    if source is None or "index_1" not in source.complex:
        raise AtsynError(f"{group.kind} has no index_1 and its template none either")
    index = numbers(source.complex["index_1"][0][0])
    values = numbers(group.complex.get("values", [[""]])[0][0])
    if values.shape != index.shape:
        raise AtsynError(f"{group.kind} holds {len(values)} values for an index of {len(index)}")
    return Vector(index, values)


def templates(library):
    return {group.names[0]: group for group in library.groups if group.kind.endswith("_template")}


def delay_indices(library, where):
    """Slew and load indices of the library's one 7 by 7 delay template."""
    found = []
    for group in library.groups:
        if group.kind != "lu_table_template":
            continue
        if (group.attributes.get("variable_1"), group.attributes.get("variable_2")) != ("input_net_transition", "total_output_net_capacitance"):
            continue
        slews, loads = (numbers(group.complex[key][0][0]) for key in ("index_1", "index_2"))
        if len(slews) == 7 and len(loads) == 7:
            found.append((group.names[0], slews, loads))
    if len(found) != 1:
        raise AtsynError(f"{where} has {len(found)} 7 by 7 delay templates of slew by load, not one")
    _name, slews, loads = found[0]
    for name, axis in (("slew", slews), ("load", loads)):
        if (np.diff(axis) <= 0).any() or axis[0] <= 0:
            raise AtsynError(f"{where}: the {name} index {list(axis)} is not positive and rising")
    return slews, loads


def constraint_indices(library, where):
    """Constrained and related pin slew indices of the library's one 4 by 4 constraint template."""
    found = []
    for group in library.groups:
        if group.kind != "lu_table_template":
            continue
        if (group.attributes.get("variable_1"), group.attributes.get("variable_2")) != ("constrained_pin_transition", "related_pin_transition"):
            continue
        constrained, related = (numbers(group.complex[key][0][0]) for key in ("index_1", "index_2"))
        if len(constrained) == 4 and len(related) == 4:
            found.append((constrained, related))
    if len(found) != 1:
        raise AtsynError(f"{where} has {len(found)} 4 by 4 constraint templates of constrained by related pin slew, not one")
    constrained, related = found[0]
    for name, axis in (("constrained pin", constrained), ("related pin", related)):
        if (np.diff(axis) <= 0).any() or axis[0] <= 0:
            raise AtsynError(f"{where}: the {name} index {list(axis)} is not positive and rising")
    return constrained, related
