import pytest

from test_solve import XOR2, Cell, Cross

from atsyn import geometry, netlist, place
from atsyn.geometry import Rect
from atsyn.route.model import cp_model
from atsyn.route import negotiate
from atsyn.route.negotiate import Negotiator
from atsyn.route.resources import Grid, Group
from atsyn.route.solve import Router


def negotiated(grid, cell=None):
    router = Router(grid, cell or Cell())
    return router, Negotiator(grid, router.usable).run()


def accepted(router, outcome):
    """The model's verdict on every Boolean fixed as negotiated; a check that ends undecided fails the test."""
    module = cp_model()
    solver, status = router.solve_holding(outcome, set(router.nets), 1000)
    assert status in (module.OPTIMAL, module.FEASIBLE, module.INFEASIBLE), solver.status_name(status)
    return status != module.INFEASIBLE


def xor2_grid(row):
    cell = netlist.read(XOR2)
    placement = place.place(cell, row)
    return Grid(row, placement.width, geometry.devices(row, placement), cell.ports), cell


def test_a_crossing_negotiates_a_hop_on_metal2(row):
    grid = Cross(row, metal2=True)
    router, outcome = negotiated(grid)
    assert outcome.clean
    assert any(grid.elements[number].kind == "m2" for number in outcome.routes["V"])
    assert accepted(router, outcome)

    result = Router(grid, Cell()).run(10000)
    assert (result.status, result.found_by) == ("routed", "negotiation")
    assert result.routes == outcome.routes


def test_without_metal2_negotiation_fails_and_the_solver_proves_it(row):
    grid = Cross(row, metal2=False)
    _, outcome = negotiated(grid)
    # the clash count stops falling at once, so the try ends STALL passes later
    assert not outcome.clean and outcome.reason == "crowding, no progress"
    assert outcome.iterations <= negotiate.STALL + 1

    result = Router(grid, Cell()).run(10000)
    assert (result.status, result.reason, result.found_by) == ("unroutable", "proven by the solver", "")


def test_a_via_without_its_wire_is_refused(row):
    grid = Cross(row, metal2=True)
    router, outcome = negotiated(grid)
    via = min(number for number in outcome.routes["V"] if grid.elements[number].kind == "via")
    node = next(node for node in grid.elements[via].nodes if node[0] == "m1")
    outcome.routes["V"] = [number for number in outcome.routes["V"]
                           if not (grid.elements[number].kind == "m1" and node in grid.elements[number].nodes)]
    outcome.flows = {}
    assert not accepted(router, outcome)


def test_two_nets_on_one_element_are_refused(row):
    grid = Cross(row, metal2=True)
    router, outcome = negotiated(grid)
    stub = next(number for number in outcome.routes["V"] if grid.elements[number].kind == "m2")
    outcome.routes["H"] = sorted(outcome.routes["H"] + [stub])
    outcome.flows = {}
    assert not accepted(router, outcome)


def test_xor2_negotiates_the_same_routes_twice_and_the_model_accepts_them(row):
    grid, cell = xor2_grid(row)
    router, first = negotiated(grid, cell)
    _, second = negotiated(xor2_grid(row)[0], cell)
    assert first.clean
    assert (first.routes, first.iterations) == (second.routes, second.iterations)
    assert accepted(router, first)


def test_a_floating_piece_comes_back_as_a_cut_and_is_never_drawn(row):
    from atsyn.errors import AtsynError
    from atsyn.route.finish import finish, floating

    grid = Cross(row, metal2=True)
    router, outcome = negotiated(grid)
    routes = {net: list(numbers) for net, numbers in outcome.routes.items()}
    # a Metal1 piece of H on the top track, away from its path along the middle
    spare = next(number for number, element in enumerate(grid.elements) if element.kind == "m1"
                 and all(node[2] == 3000 for node in element.nodes))
    routes["H"].append(spare)
    usable = router.by_net
    roots = {net: groups[0] for net, groups in router.nets.items()}
    (found,) = floating(grid, routes, usable, roots)
    net, held, unused, text = found
    assert (net, held) == ("H", [spare]) and unused
    assert floating(grid, outcome.routes, usable, roots) == []
    with pytest.raises(AtsynError, match="the routing of H is in 2 pieces"):
        finish(grid, routes)


class Lines(Grid):
    """Metal1 wires at given costs and diffusion groups with a contact at each of their points, placed by hand."""

    def __init__(self, row, wires, groups):
        self.row = row
        self.elements, self.adjacent, self.groups = [], {}, []
        self.spacing = {"Metal1": row.rule("M1.b"), "Metal2": row.rule("M2.b"), "Cont": row.rule("Cnt.b"),
                        "Via1": row.rule("V1.b")}
        self._sizes()
        self.limit = {}
        self.fixed, self.fixed_contacts = {}, {}
        for (x0, y0), (x1, y1), cost in wires:
            self._add("m1", (("m1", x0, y0), ("m1", x1, y1)), [("Metal1", self._wire(x0, y0, x1, y1))], cost)
        for net, points in groups:
            group = len(self.groups)
            members = [self._add("contact", (("m1", x, y), ("group", group)), [("Metal1", Rect.around(x, y, 130, 105)),
                                 ("Cont", Rect.around(x, y, 80, 80))], 50, group, (x, y)) for x, y in points]
            self.groups.append(Group(net, "diffusion", members))
        self._conflicts()


def shared(grid):
    """Every element usable by every net, so that only the search keeps a net off another net's terminals."""
    nets = sorted({group.net for group in grid.groups})
    return {number: nets for number in range(len(grid.elements))}


def test_a_net_never_runs_through_another_nets_terminal(row):
    # V joins (1000, 2000) to (3000, 2000); the two contacts of H's diffusion bridge (2000, 2000) to (3000, 2000)
    wires = [((1000, 2000), (2000, 2000), 1000)]
    groups = [("V", [(1000, 2000)]), ("V", [(3000, 2000)]), ("H", [(2000, 2000), (3000, 2000)])]
    grid = Lines(row, wires, groups)
    outcome = Negotiator(grid, shared(grid)).run()
    assert (outcome.clean, outcome.reason, outcome.troubled) == (False, "unfinished nets", ["V"])

    # a long way round, dearer than the contacts of H, is taken instead
    around = [((2000, 2000), (2000, 4000), 2000), ((2000, 4000), (3000, 4000), 1000), ((3000, 4000), (3000, 2000), 2000)]
    grid = Lines(row, wires + around, groups)
    outcome = Negotiator(grid, shared(grid)).run()
    assert outcome.clean
    assert sorted(grid.elements[number].kind for number in outcome.routes["V"]) == ["contact"] * 2 + ["m1"] * 4
    assert all(("group", 2) not in grid.elements[number].nodes for number in outcome.routes["V"])


@pytest.mark.parametrize("first", ["bottom", "left"])
def test_of_two_equal_paths_the_one_through_the_lower_numbered_element_is_taken(row, first):
    # two ways of equal cost round a square, from the bottom left corner to the top right one
    sides = {"bottom": ((1000, 1000), (3000, 1000)), "left": ((1000, 1000), (1000, 3000)),
             "top": ((1000, 3000), (3000, 3000)), "right": ((3000, 1000), (3000, 3000))}
    order = ["bottom", "top", "left", "right"] if first == "bottom" else ["left", "right", "bottom", "top"]
    grid = Lines(row, [(*sides[side], 2000) for side in order], [("V", [(1000, 1000)]), ("V", [(3000, 3000)])])
    outcome = Negotiator(grid, shared(grid)).run()
    taken = {order[number] for number in outcome.routes["V"] if grid.elements[number].kind == "m1"}
    assert outcome.clean
    assert taken == ({"bottom", "right"} if first == "bottom" else {"left", "top"})


def test_present_cost_stops_growing_after_the_last_pass_of_a_normal_try(row, monkeypatch):
    monkeypatch.setattr(negotiate, "STALL", 10 ** 6)
    grid = Cross(row, metal2=False)
    router = Router(grid, Cell())
    before = Negotiator(grid, router.usable)
    before.run(negotiate.ITERATIONS - 2)
    assert before.present < negotiate.PRESENT_CAP
    after = Negotiator(grid, router.usable)
    outcome = after.run(negotiate.ITERATIONS + 5)
    assert after.present == negotiate.PRESENT_CAP and not outcome.clean
