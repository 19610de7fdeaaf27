"""Exact routing: CP-SAT on the model, with the faults found in the drawn shapes added back as cuts."""

import dataclasses
import time

from atsyn.errors import AtsynError
from atsyn.route.finish import broken, floating, own_faults
from atsyn.route.model import Model, cp_model, terminal_groups, usable
from atsyn.route.negotiate import ITERATIONS, Negotiator
from atsyn.route.resources import KEEP

SEED = 1
# a fault found in the drawn shapes becomes a cut; past this many rounds the try is undecided
ROUNDS = 200
# conflicts spent shortening each routing found
POLISH = 200
# When negotiation leaves a few nets crowded, the solver reroutes them and every net within this many nm of
# them, the rest held as negotiated, before it searches the whole cell.
REACH = 1000
# conflicts and rounds of cuts for that local solve
LOCAL = 2000
LOCAL_ROUNDS = 20
# conflicts for the model's check of a negotiated routing
CHECK = 1000


class OffGrid(AtsynError):
    """A pre-route that names an element which this try's grid does not hold."""


@dataclasses.dataclass
class Result:
    status: str          # routed, unroutable or undecided
    routes: dict
    conflicts: int
    rounds: int
    seconds: float
    reason: str = ""
    found_by: str = ""           # negotiation, local solve or solver
    iterations: int = 0          # negotiation passes spent


class Router:
    def __init__(self, grid, cell, preroutes=None):
        self.grid = grid
        self.cell = cell
        self.fixed = {}
        for net, path in sorted((preroutes or {}).items()):
            self.fixed[net] = self._preroute(net, path)
        self._check_pins_of_preroutes()
        self.usable = usable(grid)
        self.nets = terminal_groups(grid)
        self.by_net = {}
        for number, nets in self.usable.items():
            for net in nets:
                self.by_net.setdefault(net, []).append(number)
        for net, numbers in sorted(self.fixed.items()):
            for number in numbers:
                if net not in self.usable.get(number, ()):
                    element = grid.elements[number]
                    raise AtsynError(f"pre-route of {net}: {element.kind} at {list(element.at or element.nodes[0][1:])} "
                                     f"is kept from it by a supply")
        self._model = None
        self.outcome = None

    @property
    def model(self):
        """The CP-SAT model, built on first use: most tries end in negotiation and never need it."""
        if self._model is None:
            self._model = Model(self.grid, self.fixed)
        return self._model

    # pre-routes
    def _preroute(self, net, path):
        """Elements that a net must hold, given as a path of [layer, x, y] points; layer is m1, m2, contact or pin.
        The solver adds what the net needs beyond them."""
        grid = self.grid
        if net not in {group.net for group in grid.groups}:
            raise AtsynError(f"pre-route for {net}, which {self.cell.name} does not route")

        def find(kind, nodes):
            for number in grid.adjacent.get(nodes[0], []):
                element = grid.elements[number]
                if element.kind == kind and set(nodes) <= set(element.nodes):
                    if kind in ("contact", "pin") and grid.groups[element.group].net != net:
                        continue
                    return number
            raise OffGrid(f"pre-route of {net}: no {kind} at {nodes}")

        for point in path:
            if len(point) != 3 or point[0] not in ("m1", "m2", "contact", "pin"):
                raise AtsynError(f"pre-route of {net}: can't read the point {point}")
        numbers, previous = [], None
        for layer, x, y in path:
            if layer in ("contact", "pin"):
                numbers.append(find(layer, [("m1", x, y)]))
                layer = "m1"
            if previous is not None:
                numbers += self._between(net, previous, (layer, x, y), find)
            previous = (layer, x, y)
        return sorted(set(numbers))

    def _between(self, net, before, after, find):
        (layer_a, x_a, y_a), (layer_b, x_b, y_b) = before, after
        if layer_a != layer_b:
            if (x_a, y_a) != (x_b, y_b):
                raise AtsynError(f"pre-route of {net}: a layer change must stay in place, not {before} to {after}")
            return [find("via", [("m1", x_a, y_a), ("m2", x_a, y_a)])]
        if x_a != x_b and y_a != y_b:
            raise AtsynError(f"pre-route of {net}: {before} to {after} is not straight")
        if y_a == y_b:
            axis = self.grid.metal2_x if layer_a == "m2" else self.grid.xs
        else:
            axis = self.grid.tracks if layer_a == "m2" else self.grid.rows
        low, high = sorted((x_a, x_b) if y_a == y_b else (y_a, y_b))
        stops = [value for value in axis if low <= value <= high]
        numbers = []
        for first, second in zip(stops, stops[1:]):
            nodes = [(layer_a, first, y_a), (layer_a, second, y_a)] if y_a == y_b else \
                [(layer_a, x_a, first), (layer_a, x_a, second)]
            numbers.append(find(layer_a, nodes))
        return numbers

    def _check_pins_of_preroutes(self):
        """A pre-routed pin whose stripe has Metal2 of another net within M2.b, or of its own net at a gap under
        M2.b, is refused."""
        space = self.grid.spacing["Metal2"]
        for net, numbers in sorted(self.fixed.items()):
            for number in numbers:
                element = self.grid.elements[number]
                if element.kind != "pin":
                    continue
                for other, others in sorted(self.fixed.items()):
                    for close in others:
                        if close == number:
                            continue
                        gaps = [keep.gap(metal) for keep in element.rects(KEEP)
                                for metal in self.grid.elements[close].rects("Metal2")]
                        # Metal2 of the pin's own net may overlap its stripe
                        if any(0 < gap < space or (gap == 0 and other != net) for gap in gaps):
                            raise AtsynError(f"pin {net}: the pre-route puts Metal2 of {other} within M2.b of its "
                                             f"only landing at {list(element.at)}")

    # solving
    def _solve(self, limit, first):
        module = cp_model()
        solver = module.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = max(1, limit)
        solver.parameters.stop_after_first_solution = first
        # Without the LP relaxation a conflict costs a fifth as much on these models (0.05 s against 0.28 s on
        # the full adder case), and the search for any routing needs no bound.
        solver.parameters.linearization_level = 0
        status = solver.solve(self.model.model)
        if status == module.MODEL_INVALID:
            raise AtsynError(f"the routing model of {self.cell.name} is invalid: {self.model.model.validate()}")
        return solver, status

    def solve_holding(self, outcome, nets, limit):
        """A solve with the negotiated Booleans of nets fixed by assumptions and the rest hinted."""
        model = self.model.model
        held = {(net, number) for net, numbers in outcome.routes.items() for number in numbers}
        model.clear_hints()
        model.clear_assumptions()
        model.add_assumptions([var if key in held else var.Not() for key, var in sorted(self.model.x.items())
                               if key[0] in nets])
        for key, var in sorted(self.model.x.items()):
            if key[0] not in nets:
                model.add_hint(var, key in held)
        for key, units in sorted(outcome.flows.items(), key=repr):
            if key in self.model.flows:
                model.add_hint(self.model.flows[key], units)
        try:
            return self._solve(limit, True)
        finally:
            model.clear_assumptions()

    def _neighbours(self, outcome):
        """The troubled nets and every net holding an element within REACH of theirs."""
        elements = self.grid.elements

        def xs(numbers):
            return [node[1] for number in numbers for node in elements[number].nodes if node[0] != "group"]

        spots = sorted(x for net in outcome.troubled for x in xs(outcome.routes.get(net, [])))
        if not spots:
            return set(self.nets)
        low, high = spots[0] - REACH, spots[-1] + REACH
        return {net for net, numbers in outcome.routes.items() if any(low <= x <= high for x in xs(numbers))} | set(
            outcome.troubled)

    def negotiate(self, passes=ITERATIONS):
        """The negotiated try alone, within passes. Its routing stands when it breaks none of the model's
        constraints and its drawn shapes are clean; otherwise the result says negotiated, and run() takes it up."""
        start = time.process_time()
        self.outcome = Negotiator(self.grid, self.usable, self.fixed).run(passes)
        reason = self.outcome.reason
        if self.outcome.clean:
            routes = self.outcome.routes
            faults = broken(self.grid, routes, self.usable, self.nets)
            if not faults and not self._faults(routes):
                return Result("routed", routes, 0, 0, time.process_time() - start, "", "negotiation",
                              self.outcome.iterations)
            reason = faults[0] if faults else "own faults in the drawn shapes"
        return Result("negotiated", {}, 0, 0, time.process_time() - start, reason, "", self.outcome.iterations)

    def run(self, budget):
        """Route within a budget of solver conflicts; the result says routed, unroutable or undecided.

        Negotiation goes first (unless negotiate() has run), then the solver. When negotiation leaves a few nets
        crowded, the solver reroutes them and their neighbours with the rest held. Failing that, the negotiated
        routing is only a hint. Each round of the solver then asks for any routing, which also decides whether one
        exists, and the faults that its drawn shapes show come back as cuts. The first clean routing is then
        shortened for at most POLISH conflicts. Only this last search may call a cell unroutable."""
        module = cp_model()
        start = time.process_time()
        used, rounds, iterations = 0, 0, 0

        def result(status, routes=None, reason="", found_by=""):
            return Result(status, routes or {}, used, rounds, time.process_time() - start, reason, found_by,
                          iterations)

        if self.outcome is None:
            first = self.negotiate()
            if first.status == "routed":
                return first
            used, rounds = first.conflicts, first.rounds
        outcome = self.outcome
        iterations = outcome.iterations
        if not outcome.clean:
            kept = set(self.nets) - self._neighbours(outcome)
            for _ in range(LOCAL_ROUNDS if kept else 0):
                if used >= budget:
                    break
                rounds += 1
                solver, status = self.solve_holding(outcome, kept, min(LOCAL, budget - used))
                used += solver.num_conflicts
                if status not in (module.OPTIMAL, module.FEASIBLE):
                    break
                routes = self.model.routes(solver)
                faults = self._faults(routes)
                if not faults:
                    return result("routed", routes, found_by="local solve")
                for net, held, unused, text in faults:
                    self.model.cut(net, held, unused)
        self.model.model.clear_hints()
        for (net, number), var in sorted(self.model.x.items()):
            self.model.model.add_hint(var, number in outcome.routes.get(net, ()))

        while True:
            if used >= budget:
                return result("undecided", reason="conflict budget spent")
            if rounds >= ROUNDS:
                return result("undecided", reason=f"{ROUNDS} rounds of cuts")
            rounds += 1
            solver, status = self._solve(budget - used, True)
            used += solver.num_conflicts
            if status == module.INFEASIBLE:
                return result("unroutable", reason="proven by the solver")
            if status not in (module.OPTIMAL, module.FEASIBLE):
                return result("undecided", reason="conflict budget spent")
            routes = self.model.routes(solver)
            faults = self._faults(routes)
            for net, held, unused, text in faults:
                self.model.cut(net, held, unused)
            self.model.hint(solver)
            if not faults:
                break

        if used < budget:
            solver, status = self._solve(min(POLISH, budget - used), False)
            used += solver.num_conflicts
            if status in (module.OPTIMAL, module.FEASIBLE):
                shorter = self.model.routes(solver)
                if not self._faults(shorter):
                    routes = shorter
        return result("routed", routes, found_by="solver")

    def _faults(self, routes):
        """Faults that the model does not see: notches and small pieces in the drawn shapes, and floating pieces."""
        roots = {net: groups[0] for net, groups in self.nets.items()}
        return own_faults(self.grid, routes, self.by_net) + floating(self.grid, routes, self.by_net, roots)
