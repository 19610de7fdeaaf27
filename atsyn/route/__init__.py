"""In-cell routing on Metal1, Metal2 stubs and contacts, decided exactly by CP-SAT."""

from atsyn.errors import AtsynError
from atsyn.route.finish import Routing, check_layer, finish
from atsyn.route.resources import SUPPLIES, Grid
from atsyn.route.solve import Result, Router

__all__ = ["Grid", "Result", "Router", "Routing", "SUPPLIES", "Unroutable", "check_layer", "route"]


class Unroutable(AtsynError):
    """No routing was found for the cell within its tries."""


def route(row, cell, placement, devices, budget, preroutes=None, rich=True):
    """One try: the routing and the solver's result, or None and a result that says why not. Without rich,
    gates are contacted on track 4 alone and Metal2 runs only vertically."""
    grid = Grid(row, placement.width, devices, cell.ports, rich)
    router = Router(grid, cell, preroutes)
    result = router.run(budget)
    routing = finish(grid, result.routes) if result.status == "routed" else None
    return routing, result
