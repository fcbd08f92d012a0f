# =============================================================================
# template.py: row template checks against the kit
# =============================================================================

from dataclasses import dataclass

import klayout.db as db

from bulksense import rules

BAND_CELLS = ("sg13g2_inv_1", "sg13g2_fill_1")


class TemplateError(Exception):
    pass


def um(value):
    return f"{value / 1000:g} um"


def raise_on(problems, title):
    if problems:
        raise TemplateError(f"{title}:\n  " + "\n  ".join(problems))


# -----------------------------------------------------------------------------
# Site and rails
# -----------------------------------------------------------------------------

def check_site(lef, site="CoreSite", row_height=rules.ROW_HEIGHT, site_width=rules.SITE_WIDTH):
    if site not in lef.sites:
        raise TemplateError(f"{lef.source}: no SITE {site} to compare the row template with")
    found = lef.sites[site]

    problems = []
    if found.height != row_height:
        problems.append(f"row height {um(row_height)}, SITE {site} is {um(found.height)} high")
    if found.width != site_width:
        problems.append(f"site width {um(site_width)}, SITE {site} is {um(found.width)} wide")
    raise_on(problems, f"row template disagrees with {lef.source}")

    return {"site": site, "width": found.width, "height": found.height}


@dataclass(frozen=True)
class Rails:
    rails:     dict
    past_side: tuple


def check_rails(lef, rail_width=rules.RAIL_WIDTH, row_height=rules.ROW_HEIGHT):
    if not lef.macros:
        raise TemplateError(f"{lef.source}: no MACRO to compare the rails with")

    measured = {}
    past_side = []
    problems = []
    for macro in lef.macros.values():
        rails = {}
        for pin, centre in (("VSS", 0), ("VDD", row_height)):
            if pin not in macro.pins:
                problems.append(f"{macro.name}: no {pin} pin")
                continue
            found = macro.full_width(pin)
            if len(found) != 1:
                problems.append(f"{macro.name}: {pin} has {len(found)} Metal1 RECTs across "
                                f"the full width {um(macro.width)}, expected 1")
                continue
            rail = found[0]
            rails[pin] = rail
            if rail.height != rail_width or rail.centre_y != centre:
                problems.append(f"{macro.name}: {pin} rail is y = {um(rail.bottom)} to {um(rail.top)} "
                                f"({um(rail.height)} wide), expected {um(rail_width)} "
                                f"centred on y = {um(centre)}")

            # A rail reaching past the cell side still abuts its neighbour's
            # rail of the same net, so it is listed rather than failed.
            if rail.left != 0 or rail.right != macro.width:
                past_side.append(f"{macro.name} {pin} x = {um(rail.left)} to {um(rail.right)}, "
                                 f"cell width {um(macro.width)}")
        measured[macro.name] = rails
    raise_on(problems, f"rails in {lef.source} disagree with the row template")

    return Rails(measured, tuple(past_side))


# -----------------------------------------------------------------------------
# Bands along the rails
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Band:
    layer:  str
    bottom: int
    top:    int
    over:   tuple

    def __str__(self):
        return (f"{self.layer} y = {um(self.bottom)} to {um(self.top)}, "
                f"over the sides by {um(self.over[0])} and {um(self.over[1])}")


def uncovered(low, high, covered):
    runs = []
    position = low
    for start, end in sorted(covered):
        if start > position:
            runs.append((position, min(start, high)))
        position = max(position, end)
    if position < high:
        runs.append((position, high))
    return [(start, end) for start, end in runs if end > start]


def full_width_bands(region, boundary, layer):
    if region.is_empty():
        return []
    extent = region.bbox()

    # y ranges where the layer covers the whole cell width
    column = db.Region(db.Box(boundary.left, extent.bottom, boundary.right, extent.top))
    holes = [(gap.bbox().bottom, gap.bbox().top) for gap in (column - region).each()]
    rows = uncovered(extent.bottom, extent.top, holes)

    # how far each of them reaches past the sides, split where that changes
    bands = []
    for bottom, top in rows:
        inside = region & db.Region(db.Box(extent.left, bottom, extent.right, top))
        levels = {bottom, top}
        for edge in inside.edges().each():
            levels.update((edge.p1.y, edge.p2.y))
        levels = sorted(level for level in levels if bottom <= level <= top)

        for low, high in zip(levels, levels[1:]):
            slab = db.Region(db.Box(extent.left, low, extent.right, high))
            holes = [(gap.bbox().left, gap.bbox().right) for gap in (slab - region).each()]
            left, right = next(run for run in uncovered(extent.left, extent.right, holes)
                               if run[0] <= boundary.left and run[1] >= boundary.right)
            over = (boundary.left - left, right - boundary.right)
            if bands and bands[-1].top == low and bands[-1].over == over:
                bands[-1] = Band(layer, bands[-1].bottom, high, over)
            else:
                bands.append(Band(layer, low, high, over))
    return bands


def template_bands(kit_bands=rules.KIT_BANDS, nwell_band=rules.NWELL_BAND,
                   nwell_over=rules.NWELL_OVER_X):
    bands = {name: Band(layer, y[0], y[1], (over, over))
             for name, (layer, y, over) in kit_bands.items()}
    bands["NWell band"] = Band("NWell", nwell_band[0], nwell_band[1], (nwell_over, nwell_over))
    return bands


def check_bands(cells, names=BAND_CELLS, kit_bands=rules.KIT_BANDS,
                nwell_band=rules.NWELL_BAND, nwell_over=rules.NWELL_OVER_X):
    expected = template_bands(kit_bands, nwell_band, nwell_over)
    layers = sorted({band.layer for band in expected.values()})

    measured = {}
    problems = []
    for name in names:
        if name not in cells:
            problems.append(f"{name}: not in the kit GDS")
            continue
        cell = cells[name]
        missing = [layer for layer in layers if layer not in cell.shapes]
        if missing:
            problems.append(f"{name}: layers {', '.join(missing)} were not read from the GDS")
            continue

        drawn = []
        for layer in layers:
            drawn += full_width_bands(cell.shapes[layer], cell.boundary, layer)
        measured[name] = drawn

        for label, band in expected.items():
            if band not in drawn:
                same_layer = [str(other) for other in drawn if other.layer == band.layer]
                problems.append(f"{name}: {label} ({band}) is not drawn, the full-width "
                                f"{band.layer} bands are: {'; '.join(same_layer) or 'none'}")
        for band in drawn:
            if band not in expected.values():
                problems.append(f"{name}: draws {band}, which the template does not hold")
    raise_on(problems, "rail bands disagree with the kit GDS")

    return measured


# -----------------------------------------------------------------------------
# Well break
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class WellBreak:
    worst:     int
    cells:     tuple
    gap:       int
    least:     int
    overhangs: dict


def nwell_overhangs(cells):
    overhangs = {}
    for name, cell in cells.items():
        nwell = cell.shapes.get("NWell")
        if nwell is None:
            raise TemplateError(f"{name}: NWell was not read from the GDS")
        if nwell.is_empty():
            continue
        extent = nwell.bbox()
        overhangs[name] = max(cell.boundary.left - extent.left, extent.right - cell.boundary.right)
    return overhangs


def worst_overhang(overhangs):
    if not overhangs:
        raise TemplateError("no cell with NWell to measure an overhang on")
    worst = max(overhangs.values())
    return worst, tuple(sorted(name for name, value in overhangs.items() if value == worst))


def check_wellbreak(cells, wellbreak_width=rules.WELLBREAK_WIDTH, island_over=rules.NWELL_OVER_X,
                    kit_over=rules.KIT_NWELL_OVERHANG, least=None):
    if least is None:
        least = rules.nm("NW.b1")

    overhangs = nwell_overhangs(cells)
    worst, setters = worst_overhang(overhangs)
    gap = wellbreak_width - worst - island_over

    problems = []
    if gap < least:
        problems.append(f"a {um(wellbreak_width)} well break leaves {um(gap)} between NWells "
                        f"({um(worst)} from {', '.join(setters)}, {um(island_over)} from the "
                        f"island cell), below NW.b1 {um(least)}")
    if worst != kit_over:
        problems.append(f"the worst kit NWell overhang is {um(worst)} ({', '.join(setters)}), "
                        f"the template holds {um(kit_over)}")
    raise_on(problems, "well break fails against the kit")

    return WellBreak(worst, setters, gap, least, overhangs)


# -----------------------------------------------------------------------------
# Side keep-outs
# -----------------------------------------------------------------------------

SIDE_RULES = {"Activ": "Act.b", "GatPoly": "Gat.b", "Metal1": "M1.b", "Metal2": "M2.b"}


def side_nearest(cells, layers=tuple(rules.KIT_SIDE_NEAREST)):
    """Least distance from a side to a shape that does not span the cell,
    over all cells, per layer, with the cell that sets it."""
    nearest = {}
    for layer in layers:
        best = None
        for name, cell in sorted(cells.items()):
            region = cell.shapes.get(layer)
            if region is None:
                raise TemplateError(f"{name}: {layer} was not read from the GDS")
            for polygon in region.each():
                box = polygon.bbox()
                if box.left <= cell.boundary.left and box.right >= cell.boundary.right:
                    continue
                for gap in (box.left - cell.boundary.left, cell.boundary.right - box.right):
                    if best is None or gap < best[0]:
                        best = (gap, name)
        if best is None:
            raise TemplateError(f"no cell draws {layer} away from its sides")
        nearest[layer] = best
    return nearest


def check_keepouts(nearest, keepouts=rules.SIDE_KEEPOUT):
    problems = []
    for layer, rule_name in SIDE_RULES.items():
        if layer not in keepouts:
            problems.append(f"no side keep-out for {layer}")
            continue
        space = rules.nm(rule_name)
        least = -(-space // 2)
        if layer in nearest:
            least = max(least, space - nearest[layer])
        if keepouts[layer] < least:
            problems.append(f"{layer} keeps {um(keepouts[layer])} from a side, "
                            f"{um(least)} is needed for {rule_name}")
    raise_on(problems, "side keep-outs too small")
    return True
