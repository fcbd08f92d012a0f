# =============================================================================
# generate.py: width search over placement and routing of one cell
# =============================================================================

from dataclasses import dataclass

from bulksense import rules
from bulksense.solver import grid as G
from bulksense.solver import layout, netlist as N
from bulksense.solver.place import place, tracks_needed
from bulksense.solver.policy import LIMIT, Log, proven
from bulksense.solver.route import route

# sites tried above the least width before the search gives up
MAX_EXTRA_SITES = 12


class GenerateError(RuntimeError):
    pass


@dataclass
class Solution:
    width:  int
    boxes:  list
    pins:   list
    labels: list
    stats:  list


def least_sites(needed):
    sites = 1
    while max(len(G.tracks(sites * rules.SITE_WIDTH, phase)) for phase in (0, 1)) < needed:
        sites += 1
    return sites


def generate(recipe, limits=None, echo=None):
    """Place and route a recipe's netlist at the least width that admits both."""
    netlist = N.read(recipe.schematic_path, recipe.name, recipe.port_names, recipe.ties)
    pinned = ("VSS", "VDD") + (("VPW", "VNW") if recipe.island else ())
    needed = tracks_needed(netlist)
    stats = Log(echo)
    limits = limits or {}

    first = least_sites(needed)
    for sites in range(first, first + MAX_EXTRA_SITES + 1):
        width = sites * rules.SITE_WIDTH
        for phase in (0, 1):
            grid = G.make_grid(width, phase, recipe.island)
            if len(grid.xs) < needed:
                proven(stats, recipe.name, "place", grid.name,
                       f"{len(grid.xs)} tracks, {needed} needed", limits.get("limit", LIMIT))
                continue
            placement = place(netlist, grid, fixed_nets=pinned, log=stats, limits=limits)
            if placement is None:
                continue
            problem, drawn = layout.problem(netlist, placement, pinned)
            routing = route(problem, log=stats, limits=limits, cell=recipe.name)
            if routing is None:
                continue
            boxes, pins = layout.routed_shapes(routing)
            return Solution(width, drawn.boxes + boxes, pins,
                            layout.inner_labels(netlist, drawn), stats)
    raise GenerateError(f"{recipe.name}: no placement and routing from {first} to "
                        f"{first + MAX_EXTRA_SITES} sites")
