"""The routing problem of one placement as a CP-SAT model: which net holds which element."""

import math

import numpy as np

from atsyn.errors import AtsynError

# how far beyond its terminals a net may run, in nm
WINDOW = 960


def cp_model():
    try:
        from ortools.sat.python import cp_model as module
    except ImportError:
        raise AtsynError("the Python package ortools is not installed; run make to set up .venv") from None
    return module


def terminal_groups(grid):
    """Each net's terminal groups, its first one the root of its tree."""
    nets = {}
    for number, group in enumerate(grid.groups):
        nets.setdefault(group.net, []).append(number)
    return nets


def usable(grid):
    """The nets that may hold each element: the element's own net for a contact or landing, within the net's
    window, and never an element that a supply keeps from it."""
    nets = terminal_groups(grid)

    # each element's own net, its reach in x, and the one supply, if only one, that keeps nets off it
    free, owner, left, right, clear, alone = [], [], [], [], [], []
    for element in grid.elements:
        free.append(element.group < 0)
        owner.append(grid.groups[element.group].net if element.group >= 0 else None)
        xs = [node[1] for node in element.nodes if node[0] != "group"]
        left.append(min(xs, default=math.inf))
        right.append(max(xs, default=-math.inf))
        clear.append(not element.blocked_for)
        alone.append(next(iter(element.blocked_for)) if len(element.blocked_for) == 1 else None)
    free, clear = np.array(free, dtype=bool), np.array(clear, dtype=bool)
    owner, alone = np.array(owner, dtype=object), np.array(alone, dtype=object)
    left, right = np.array(left, dtype=float), np.array(right, dtype=float)

    found = {}
    for net in sorted(nets):
        # A net may use elements no further than WINDOW beyond its outermost terminals, which keeps a wide
        # cell's model small. A proof of no routing holds within these windows.
        xs = [grid.elements[number].at[0] for group in nets[net] if grid.groups[group].kind != "pin"
              for number in grid.groups[group].members]
        low, high = min(xs) - WINDOW, max(xs) + WINDOW
        fits = (free | (owner == net)) & (left >= low) & (right <= high) & (clear | (alone == net))
        for number in np.flatnonzero(fits).tolist():
            found.setdefault(number, []).append(net)
    return found


class Model:
    """A Boolean for each net and element it may use, a flow that keeps each net one connected tree over its
    terminal groups and its pin landing, and the conflicts between nets."""

    def __init__(self, grid, fixed=None):
        module = cp_model()
        self.grid = grid
        self.model = module.CpModel()
        self.nets = terminal_groups(grid)
        self.x = {}
        self.flows = {}     # (net, element, tail node) -> flow variable
        self.usable = usable(grid)
        self.fixed = dict(fixed or {})
        self.by_net = {net: [] for net in self.nets}
        for number, nets in sorted(self.usable.items()):
            for net in nets:
                self.by_net[net].append(number)
        self._variables()
        self._trees()
        self._pads()
        self._conflicts()
        costs = [grid.elements[number].cost for net, number in self.x]
        self.model.minimize(module.LinearExpr.weighted_sum(list(self.x.values()), costs))

    def _variables(self):
        new = self.model.new_bool_var
        for net in sorted(self.nets):
            for number in self.by_net[net]:
                self.x[net, number] = new(f"{net}:{number}")
        # the router has checked that every pre-routed element is usable by its net
        for net, numbers in sorted(self.fixed.items()):
            for number in numbers:
                self.model.add(self.x[net, number] == 1)

    def _trees(self):
        module = cp_model()
        grid, model = self.grid, self.model
        total, weighted = module.LinearExpr.sum, module.LinearExpr.weighted_sum
        for net in sorted(self.nets):
            groups = self.nets[net]
            root, sinks = groups[0], set(groups[1:])
            count = len(sinks)
            balance = {}    # node -> (flows, signs)
            for number in self.by_net[net]:
                element = grid.elements[number]
                var = self.x[net, number]
                flows = []
                first, second = element.nodes
                for tail, head in ((first, second), (second, first)):
                    # flow leaves a terminal group only along channel poly, which joins two gates
                    if tail[0] == "group" and tail[1] != root and element.kind != "poly" or head == ("group", root):
                        continue
                    flow = model.new_int_var(0, count, f"f:{net}:{number}:{tail}")
                    flows.append(flow)
                    self.flows[net, number, tail] = flow
                    for node, sign in ((head, 1), (tail, -1)):
                        terms, signs = balance.setdefault(node, ([], []))
                        terms.append(flow)
                        signs.append(sign)
                if not flows:
                    model.add(var == 0)
                    continue
                for flow in flows:
                    model.add(flow <= count * var)
                # Every element held carries flow. A dead-end stub carries one unit each way, and so can a piece
                # that floats; the router cuts those off after each solve.
                model.add(total(flows) >= var)
            for node, (terms, signs) in balance.items():
                if node == ("group", root):
                    model.add(weighted(terms, signs) == -count)
                elif node[0] == "group" and node[1] in sinks:
                    model.add(weighted(terms, signs) == 1)
                else:
                    model.add(weighted(terms, signs) == 0)
            for group in sinks:
                if ("group", group) not in balance:
                    raise AtsynError(f"{net} has a terminal group that no element reaches")
            for group in groups:
                if grid.groups[group].kind == "pin":
                    model.add(total([self.x[net, number] for number in grid.groups[group].members
                                     if (net, number) in self.x]) == 1)

    def _pads(self):
        """A contact pad or a landing with no wire of its net beside it is a piece under M1.d, so each needs one."""
        total = cp_model().LinearExpr.sum
        grid, model = self.grid, self.model
        for node, numbers in sorted(grid.adjacent.items()):
            if node[0] != "m1":
                continue
            pads = [number for number in numbers if grid.elements[number].kind in ("contact", "via", "pin")]
            nets = sorted({net for number in pads for net in self.usable.get(number, ())})
            wires = [number for number in numbers if grid.elements[number].kind == "m1"]
            for net in nets:
                held = total([self.x[net, number] for number in wires if (net, number) in self.x])
                for number in pads:
                    if (net, number) in self.x:
                        model.add(self.x[net, number] <= held)

    def _conflicts(self):
        module = cp_model()
        add, total = self.model.add, module.LinearExpr.sum
        for number, nets in self.usable.items():
            if len(nets) > 1:
                add(total([self.x[net, number] for net in nets]) <= 1)

        # A net on first leaves no other net on second: x <= 1 - (the other nets on second). These pairs are most
        # of the model, so each right side is built once for its element and net and shared by all its pairs.
        room = {}
        for first, second in self.grid.between:
            users = self.usable.get(second)
            if not users:
                continue
            for net in self.usable.get(first, ()):
                if users == [net]:
                    continue
                key = (second, net if net in users else None)
                if key not in room:
                    room[key] = 1 - total([self.x[other, second] for other in users if other != key[1]])
                add(self.x[net, first] <= room[key])

        for first, second in self.grid.any:
            terms = [self.x[net, number] for number in (first, second) for net in self.usable.get(number, [])]
            if len(terms) > 1:
                add(total(terms) <= 1)

    def cut(self, net, held, unused):
        """Not all of held without one of unused: a sound cut for a fault that only those elements can mend."""
        literals = [self.x[net, number].Not() for number in held]
        literals += [self.x[net, number] for number in unused if (net, number) in self.x]
        self.model.add_bool_or(literals)

    def hint(self, solver):
        """The solver's last solution as a complete hint."""
        self.model.clear_hints()
        for var in list(self.x.values()) + list(self.flows.values()):
            self.model.add_hint(var, solver.value(var))

    def routes(self, solver):
        found = {}
        for (net, number), var in self.x.items():
            if solver.boolean_value(var):
                found.setdefault(net, set()).add(number)
        return {net: sorted(numbers) for net, numbers in found.items()}

