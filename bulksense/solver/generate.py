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
    routed: list
    pins:   list
    labels: list
    stats:  list


# widest finger each device row holds
WIDEST = {"nmos": rules.NMOS_HIGHEST - rules.NMOS_LOWEST,
          "pmos": rules.PMOS_HIGHEST - rules.PMOS_BOTTOM}


def least_sites(needed):
    sites = 1
    while max(len(G.tracks(sites * rules.SITE_WIDTH, phase)) for phase in (0, 1)) < needed:
        sites += 1
    return sites


def generate(recipe, limits=None, echo=None):
    """Place and route a recipe's netlist at its stated width, or at the
    least width that admits both."""
    netlist = N.read(recipe.schematic_path, recipe.name, recipe.port_names, recipe.ties,
                     widest=WIDEST, contacts=recipe.contacts, ranges=recipe.ranges)
    pinned = ("VSS", "VDD") + (("VPW", "VNW") if recipe.island else ())
    needed = tracks_needed(netlist)
    stats = Log(echo)
    limits = limits or {}

    first = least_sites(needed)
    widths = range(first, first + MAX_EXTRA_SITES + 1)
    if recipe.stated_sites:
        if recipe.stated_sites < first:
            raise GenerateError(f"{recipe.name}: stated width of {recipe.stated_sites} sites is below "
                                f"the proven lower bound of {first} sites ({needed} tracks needed)")
        if first > 1:
            proven(stats, recipe.name, "place", f"{first - 1} sites",
                   f"lower bound: {needed} tracks needed", limits.get("limit", LIMIT))
        widths = [recipe.stated_sites]
    for sites in widths:
        width = sites * rules.SITE_WIDTH
        for phase in (0, 1):
            grid = G.make_grid(width, phase, recipe.island)
            if len(grid.xs) < needed:
                proven(stats, recipe.name, "place", grid.name,
                       f"{len(grid.xs)} tracks, {needed} needed", limits.get("limit", LIMIT))
                continue
            placement = place(netlist, grid, fixed_nets=pinned, log=stats, limits=limits,
                              local=bool(recipe.stated_sites))
            if placement is None:
                continue
            problem, drawn = layout.problem(netlist, placement, pinned)
            routing = route(problem, log=stats, limits=limits, cell=recipe.name)
            if routing is None:
                continue
            routed, pins = layout.routed_shapes(routing)
            return Solution(width, drawn.boxes, routed, pins,
                            layout.inner_labels(netlist, routed), stats)
    raise GenerateError(f"{recipe.name}: no placement and routing at "
                        f"{', '.join(str(sites) for sites in widths)} sites")
