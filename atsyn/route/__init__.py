"""In-cell routing on poly, Metal1, Metal2 stubs and contacts: negotiated first, decided exactly by CP-SAT."""

from atsyn.errors import AtsynError
from atsyn.route.finish import Routing, check_layer, finish
from atsyn.route.resources import SUPPLIES, Grid
from atsyn.route.solve import Result, Router

__all__ = ["Grid", "Result", "Router", "Routing", "SUPPLIES", "Unroutable", "check_layer", "finish"]


class Unroutable(AtsynError):
    """No routing was found for the cell within its tries."""

