"""The direct check that a negotiated routing keeps the model's constraints."""

from test_solve import Cell, Cross

from atsyn.route.finish import broken
from atsyn.route.negotiate import Negotiator
from atsyn.route.solve import Router


def negotiated(row):
    grid = Cross(row, metal2=True)
    router = Router(grid, Cell())
    outcome = Negotiator(grid, router.usable).run()
    assert outcome.clean
    return grid, router, {net: list(numbers) for net, numbers in outcome.routes.items()}


def test_a_clean_negotiated_routing_passes(row):
    grid, router, routes = negotiated(row)
    assert broken(grid, routes, router.usable, router.nets) == []


def test_two_nets_on_one_element_fail(row):
    grid, router, routes = negotiated(row)
    stub = next(number for number in routes["V"] if grid.elements[number].kind == "m2")
    routes["H"].append(stub)
    assert any("both hold element" in text for text in broken(grid, routes, router.usable, router.nets))


def test_conflicting_elements_of_two_nets_fail(row):
    grid, router, routes = negotiated(row)
    first, second = next((a, b) for a, b in grid.between if a in routes["V"] and b not in routes["H"]
                         and "H" in router.usable.get(b, ()))
    routes["H"].append(second)
    assert any("hold conflicting elements" in text for text in broken(grid, routes, router.usable, router.nets))


def test_a_via_without_its_wire_fails(row):
    grid, router, routes = negotiated(row)
    via = min(number for number in routes["V"] if grid.elements[number].kind == "via")
    node = next(node for node in grid.elements[via].nodes if node[0] == "m1")
    routes["V"] = [number for number in routes["V"]
                   if not (grid.elements[number].kind == "m1" and node in grid.elements[number].nodes)]
    found = broken(grid, routes, router.usable, router.nets)
    assert any("has no wire of its net beside it" in text for text in found)
    assert any("V is not one tree" in text for text in found)


def test_a_net_missing_a_terminal_group_fails(row):
    grid, router, routes = negotiated(row)
    routes["H"] = routes["H"][:1]
    assert any("H is not one tree" in text for text in broken(grid, routes, router.usable, router.nets))
