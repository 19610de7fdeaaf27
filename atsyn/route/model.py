"""The routing problem of one placement as a CP-SAT model: which net holds which element."""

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
    found = {}
    for net in sorted(nets):
        # A net may use elements no further than WINDOW beyond its outermost terminals, which keeps a wide
        # cell's model small. A proof of no routing holds within these windows.
        xs = [grid.elements[number].at[0] for group in nets[net] if grid.groups[group].kind != "pin"
              for number in grid.groups[group].members]
        low, high = min(xs) - WINDOW, max(xs) + WINDOW
        for number, element in enumerate(grid.elements):
            if element.group >= 0 and grid.groups[element.group].net != net:
                continue
            if any(not low <= node[1] <= high for node in element.nodes if node[0] != "group"):
                continue
            if element.blocked_for - {net}:
                continue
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
        self._variables()
        self._trees()
        self._pads()
        self._conflicts()
        self.model.minimize(sum(grid.elements[number].cost * var for (net, number), var in self.x.items()))

    def _variables(self):
        for net in sorted(self.nets):
            for number in range(len(self.grid.elements)):
                if net in self.usable.get(number, ()):
                    self.x[net, number] = self.model.new_bool_var(f"{net}:{number}")
        # the router has checked that every pre-routed element is usable by its net
        for net, numbers in sorted(self.fixed.items()):
            for number in numbers:
                self.model.add(self.x[net, number] == 1)

    def _trees(self):
        grid, model = self.grid, self.model
        for net in sorted(self.nets):
            groups = self.nets[net]
            root, sinks = groups[0], set(groups[1:])
            count = len(sinks)
            balance = {}
            for number, element in enumerate(grid.elements):
                var = self.x.get((net, number))
                if var is None:
                    continue
                flows = []
                first, second = element.nodes
                for tail, head in ((first, second), (second, first)):
                    # flow leaves a terminal group only along channel poly, which joins two gates
                    if tail[0] == "group" and tail[1] != root and element.kind != "poly" or head == ("group", root):
                        continue
                    flow = model.new_int_var(0, count, f"f:{net}:{number}:{tail}")
                    flows.append(flow)
                    self.flows[net, number, tail] = flow
                    balance.setdefault(head, []).append(flow)
                    balance.setdefault(tail, []).append(-flow)
                if not flows:
                    model.add(var == 0)
                    continue
                for flow in flows:
                    model.add(flow <= count * var)
                # Every element held carries flow. A dead-end stub carries one unit each way, and so can a piece
                # that floats; the router cuts those off after each solve.
                model.add(sum(flows) >= var)
            for node, terms in balance.items():
                if node == ("group", root):
                    model.add(sum(terms) == -count)
                elif node[0] == "group" and node[1] in sinks:
                    model.add(sum(terms) == 1)
                else:
                    model.add(sum(terms) == 0)
            for group in sinks:
                if ("group", group) not in balance:
                    raise AtsynError(f"{net} has a terminal group that no element reaches")
            for group in groups:
                if grid.groups[group].kind == "pin":
                    model.add(sum(self.x[net, number] for number in grid.groups[group].members
                                  if (net, number) in self.x) == 1)

    def _pads(self):
        """A contact pad or a landing with no wire of its net beside it is a piece under M1.d, so each needs one."""
        grid, model = self.grid, self.model
        for node, numbers in sorted(grid.adjacent.items()):
            if node[0] != "m1":
                continue
            wires = [number for number in numbers if grid.elements[number].kind == "m1"]
            pads = [number for number in numbers if grid.elements[number].kind in ("contact", "via", "pin")]
            for net in sorted(self.nets):
                held = [self.x[net, number] for number in wires if (net, number) in self.x]
                for number in pads:
                    if (net, number) in self.x:
                        model.add(self.x[net, number] <= sum(held))

    def _conflicts(self):
        model = self.model
        for number, nets in self.usable.items():
            if len(nets) > 1:
                model.add(sum(self.x[net, number] for net in nets) <= 1)
        for first, second in self.grid.between:
            for net in self.usable.get(first, []):
                others = [self.x[other, second] for other in self.usable.get(second, []) if other != net]
                if others:
                    model.add(self.x[net, first] + sum(others) <= 1)
        for first, second in self.grid.any:
            terms = [self.x[net, number] for number in (first, second) for net in self.usable.get(number, [])]
            if len(terms) > 1:
                model.add(sum(terms) <= 1)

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

