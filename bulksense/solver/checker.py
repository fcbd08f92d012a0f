# =============================================================================
# checker.py: independent rule and net check of written cells
# =============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bulksense.rules import LAYERS, PIN_PURPOSE, RULES, TEXT_PURPOSE, WIDE_LINE

TOOL = "check-layout"

EXIT_CLEAN     = 0
EXIT_VIOLATION = 1
EXIT_UNJUDGED  = 2

GDS_HEADER = b"\x00\x06\x00\x02"

# The reach rules grow each tie by a polygon inscribed in the circle, so a
# diagonal reach is judged about 1.5 nm short and never long.
CIRCLE_POINTS = 256

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

DRAWN = [name for name, (_, datatype) in LAYERS.items()
         if datatype == 0 and name != "prBoundary"]

LABEL_LAYERS = {LAYERS[purpose]: metal
                for table in (PIN_PURPOSE, TEXT_PURPOSE)
                for metal, purpose in table.items()}

CONDUCTORS = ["diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"]
METALS     = ("Metal1", "Metal2")

CONNECTIONS = [
    ("diffusion", "Cont"),
    ("GatPoly",   "Cont"),
    ("Cont",      "Metal1"),
    ("Metal1",    "Via1"),
    ("Via1",      "Metal2"),
]

# derived layers named in the rule table
DERIVED = {
    "gate":          lambda layers: layers["GatPoly"] & layers["Activ"],
    "diffusion":     lambda layers: layers["Activ"] - layers["GatPoly"],
    "P+Activ":       lambda layers: layers["Activ"] & layers["pSD"],
    "N+Activ":       lambda layers: layers["Activ"] - layers["pSD"],
    "PFET gate":     lambda layers: layers["gate"] & layers["pSD"],
    "NFET gate":     lambda layers: layers["gate"] - layers["pSD"],
    "NWell tie":     lambda layers: layers["N+Activ"] & layers["NWell"],
    "substrate tie": lambda layers: layers["P+Activ"] - layers["NWell"],
}

# the well each tie serves, and so the diffusion its reach rule covers
TIE_WELL = {
    "NWell tie":     "in NWell",
    "substrate tie": "in PWell",
}

CONT_ON = {
    "Cont on GatPoly":   "GatPoly",
    "Cont on Activ":     "Activ",
    "Cont on nSD-Activ": "N+Activ",
    "Cont on pSD-Activ": "P+Activ",
}

SIDES = ("left", "bottom", "right", "top")
OPPOSITE = {frozenset(("left", "right")), frozenset(("bottom", "top"))}


class CheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------


@dataclass
class Violation:
    cell:    str
    rule:    str
    x:       float
    y:       float
    message: str

    def line(self):
        return f"{TOOL} {self.cell}: {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class CellReport:
    cell:       str
    violations: list = field(default_factory=list)
    notes:      list = field(default_factory=list)

    def lines(self):
        return ([violation.line() for violation in self.violations]
                + [f"{TOOL} {self.cell}: {note}" for note in self.notes])


def um(value, dbu):
    return f"{value * dbu:.3f}"


# -----------------------------------------------------------------------------
# Cell geometry
# -----------------------------------------------------------------------------


class Geometry:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.regions = {}
        self.labels = []

        known = set(LAYERS.values())
        foreign = []
        drawn_layers = 0
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            number = (info.layer, info.datatype)
            if cell.begin_shapes_rec(index).at_end():
                continue
            if number not in known:
                foreign.append(f"{number[0]}/{number[1]}")
            elif number in LABEL_LAYERS:
                metal = LABEL_LAYERS[number]
                for text in db.Texts(cell.begin_shapes_rec(index)).each():
                    self.labels.append((metal, text.string, db.Point(text.x, text.y)))
            elif number != LAYERS["prBoundary"]:
                drawn_layers += 1

        if foreign:
            raise CheckError(f"cell {cell.name} holds layers outside the rule table "
                             f"({', '.join(sorted(foreign))}), so it cannot be judged")
        if not drawn_layers:
            raise CheckError(f"cell {cell.name} is empty")

        for name in DRAWN:
            index = layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()

    def __getitem__(self, name):
        if name not in self.regions:
            if name not in DERIVED:
                raise CheckError(f"layer {name!r} is neither drawn nor derived")
            self.regions[name] = DERIVED[name](self).merged()
        return self.regions[name]

    def in_well(self, region, where):
        if where == "in NWell":
            return region & self["NWell"]
        if where == "in PWell":
            return region - self["NWell"]
        raise CheckError(f"well {where!r} is not known")

    def length_of(self, value):
        """A length in nm in database units."""
        scaled = value / (self.dbu * 1000.0)
        if abs(scaled - round(scaled)) > 1e-6:
            raise CheckError(f"{value} nm does not fall on the database unit {self.dbu} um")
        return round(scaled)

    def length(self, row):
        scaled = row.value / (self.dbu * 1000.0)
        if row.kind == "area":
            scaled /= self.dbu * 1000.0
        if abs(scaled - round(scaled)) > 1e-6:
            raise CheckError(f"{row.name} value {row.value} does not fall on the "
                             f"database unit {self.dbu} um")
        return round(scaled)


# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------


class UnionFind:
    def __init__(self, count):
        self.parent = list(range(count))

    def add(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def overlapping(first, second):
    if not first.bbox().overlaps(second.bbox()):
        return False
    return not (db.Region(first) & db.Region(second)).is_empty()


class Nets:
    def __init__(self, geometry):
        self.pieces = []
        for layer in CONDUCTORS:
            for polygon in geometry[layer].each():
                self.pieces.append((layer, polygon))
        self.union = UnionFind(len(self.pieces))

        by_layer = {}
        for index, (layer, _) in enumerate(self.pieces):
            by_layer.setdefault(layer, []).append(index)
        for lower, upper in CONNECTIONS:
            for first in by_layer.get(lower, []):
                for second in by_layer.get(upper, []):
                    if overlapping(self.pieces[first][1], self.pieces[second][1]):
                        self.union.join(first, second)

        self.component = [self.union.find(index) for index in range(len(self.pieces))]

        # wells join the nets of their own N+ ties, for the NWell spacing rows
        ties = geometry["NWell tie"]
        self.wells = []
        for well in geometry["NWell"].each():
            node = self.union.add()
            self.wells.append((well, node))
            tied = db.Region(well) & ties
            for index in by_layer.get("diffusion", []):
                if not (db.Region(self.pieces[index][1]) & tied).is_empty():
                    self.union.join(node, index)

    def well_net(self, point):
        for well, node in self.wells:
            if well.inside(point):
                return self.union.find(node)
        return None

    def metal_piece(self, metal, point):
        for index, (layer, polygon) in enumerate(self.pieces):
            if layer == metal and polygon.inside(point):
                return index
        return None


def check_nets(geometry, nets, cell):
    found = []
    notes = []
    dbu = geometry.dbu

    def report(point, message):
        found.append(Violation(cell, "net", point.x * dbu, point.y * dbu, message))

    names = {}
    places = {}
    for metal, name, point in geometry.labels:
        index = nets.metal_piece(metal, point)
        if index is None:
            report(point, f"label {name} lies on no {metal} shape")
            continue
        component = nets.component[index]
        names.setdefault(component, set()).add(name)
        places.setdefault(component, point)

    groups = {}
    for index, component in enumerate(nets.component):
        groups.setdefault(component, []).append(index)

    holders = {}
    idle_diffusion = 0
    for component, members in groups.items():
        layers = {nets.pieces[index][0] for index in members}
        box = db.Box()
        for index in members:
            box += nets.pieces[index][1].bbox()
        carried = sorted(names.get(component, ()))
        if len(carried) > 1:
            report(places[component], f"short between {', '.join(carried[:-1])} and {carried[-1]}")
        for name in carried:
            holders.setdefault(name, []).append(box)
        if carried:
            continue
        if layers == {"diffusion"}:
            idle_diffusion += 1
        elif layers & set(METALS):
            metals = " and ".join(layer for layer in METALS if layer in layers)
            report(box.center(), f"floating {metals} piece, it carries no label")
        else:
            parts = " and ".join(layer for layer in CONDUCTORS if layer in layers)
            report(box.center(), f"floating {parts} piece, no metal and no label")

    for name, boxes in sorted(holders.items()):
        if len(boxes) > 1:
            smallest = min(boxes, key=lambda box: box.area())
            report(smallest.center(), f"{name} is open, {len(boxes)} separate pieces carry it")

    if idle_diffusion:
        notes.append(f"note: {idle_diffusion} diffusion piece(s) without contact, "
                     "taken as series nodes between gates")
    return found, notes


# -----------------------------------------------------------------------------
# Rule checks
# -----------------------------------------------------------------------------


class RuleChecker:
    def __init__(self, geometry, nets, cell):
        self.geometry = geometry
        self.nets = nets
        self.cell = cell
        self.found = []

    # markers

    def mark(self, row, box, message):
        centre = box.center()
        dbu = self.geometry.dbu
        self.found.append(Violation(self.cell, row.name, centre.x * dbu, centre.y * dbu, message))

    def mark_pairs(self, row, pairs, wording):
        limit = um(self.geometry.length(row), self.geometry.dbu)
        for pair in pairs.each():
            distance = um(pair.distance(), self.geometry.dbu)
            self.mark(row, pair.bbox(), f"{wording} {distance} um, least {limit} um")

    def mark_region(self, row, region, message):
        for polygon in region.merged().each():
            self.mark(row, polygon.bbox(), message)

    def cannot(self, row):
        raise CheckError(f"rule {row.name} ({row.kind} of {', '.join(row.layers)}"
                         f"{', ' + row.about if row.about else ''}) has no check")

    # dispatch

    def run(self, row):
        checks = {
            "width":     self.width,
            "space":     self.space,
            "enclosure": self.enclosure,
            "extension": self.extension,
            "area":      self.area,
        }
        if row.kind not in checks:
            self.cannot(row)
        checks[row.kind](row)

    # width

    def width(self, row):
        if len(row.layers) != 1:
            self.cannot(row)
        layer = row.layers[0]
        value = self.geometry.length(row)
        if row.about == "also the largest":
            for polygon in self.geometry[layer].each():
                box = polygon.bbox()
                if not polygon.is_box():
                    self.mark(row, box, f"{layer} is not a rectangle")
                elif box.width() != value or box.height() != value:
                    self.mark(row, box, f"{layer} is {um(box.width(), self.geometry.dbu)} by "
                                        f"{um(box.height(), self.geometry.dbu)} um, it must be "
                                        f"exactly {um(value, self.geometry.dbu)} um square")
        elif row.about:
            self.cannot(row)
        else:
            self.mark_pairs(row, self.geometry[layer].width_check(value), f"{layer} width")

    # space

    def space(self, row):
        if len(row.layers) == 1:
            layer = row.layers[0]
            if row.about in ("same net", "different nets") and layer == "NWell":
                self.well_space(row)
            elif row.about == "beside a wide line":
                self.wide_space(row)
            elif row.about:
                self.cannot(row)
            else:
                pairs = self.geometry[layer].space_check(self.geometry.length(row))
                self.mark_pairs(row, pairs, f"{layer} space")
            return

        first, second = row.layers
        one, other = self.geometry[first], self.geometry[second]
        wording = f"{first} to {second}"
        overlap_fails = False

        if row.about in CONT_ON:
            on = self.geometry[CONT_ON[row.about]]
            if first == "Cont":
                one = one.interacting(on)
            elif second == "Cont":
                other = other.interacting(on)
            else:
                self.cannot(row)
            wording = f"{row.about} to {second if first == 'Cont' else first}"
            overlap_fails = True
        elif row.about in ("in NWell", "in PWell"):
            other = self.geometry.in_well(other, row.about)
            wording = f"{first} to {second} {row.about}"
        elif row.about in TIE_WELL:
            other = self.geometry[row.about]
            wording = f"{first} to {row.about}"
        elif row.about:
            self.cannot(row)

        value = self.geometry.length(row)
        if (first, second) == ("pSD", "N+Activ"):
            # N+Activ is cut out of Activ by pSD, so the cut edge of an abutted
            # tie touches pSD by construction. Zero distance is taken only
            # where a real Activ edge lies on the pSD edge.
            never = db.ZeroDistanceMode.NeverIncludeZeroDistance
            pairs = one.separation_check(other, value, zero_distance_mode=never)
            touching = (other.edges() & self.geometry["Activ"].edges()) & one.edges()
            for edge in touching.each():
                self.mark(row, edge.bbox(), f"{wording} 0.000 um, least {um(value, self.geometry.dbu)} um")
        else:
            pairs = one.separation_check(other, value)
        self.mark_pairs(row, pairs, wording)

        if overlap_fails:
            self.mark_region(row, one & other, f"{wording}: the two shapes overlap")

    def wide_space(self, row):
        """Space to the part of a layer wider than the rule's line, where the
        two run side by side for more than the rule's run."""
        if row.name not in WIDE_LINE:
            self.cannot(row)
        layer = row.layers[0]
        wide, run = WIDE_LINE[row.name]
        half = self.geometry.length_of(wide) // 2
        drawn = self.geometry[layer]
        lines = drawn.sized(-half).sized(half)
        pairs = drawn.separation_check(lines, self.geometry.length(row), False,
                                       db.Metrics.Projection, None,
                                       self.geometry.length_of(run) + 1, None)
        self.mark_pairs(row, pairs, f"{layer} beside a line wider than {wide / 1000:g} um:")

    def well_space(self, row):
        value = self.geometry.length(row)
        pairs = self.geometry["NWell"].space_check(value)
        if row.about == "same net":
            self.mark_pairs(row, pairs, "NWell space")
            return

        kept = db.EdgePairs()
        for pair in pairs.each():
            first = self.nets.well_net(pair.first.bbox().center())
            second = self.nets.well_net(pair.second.bbox().center())
            if first is None or second is None:
                raise CheckError(f"{row.name}: an NWell edge at {pair.bbox().center()} "
                                 "belongs to no well")
            if first != second:
                kept.insert(pair)
        self.mark_pairs(row, kept, "NWell space between wells on different nets")

    # enclosure

    def enclosure(self, row):
        if len(row.layers) != 2:
            self.cannot(row)
        outer_name, inner_name = row.layers
        outer, inner = self.geometry[outer_name], self.geometry[inner_name]
        measured = None

        if row.about == "end cap":
            self.end_caps(row, outer_name, inner_name)
            return
        if row.about in CONT_ON and inner_name == "Cont":
            inner = inner.interacting(self.geometry[CONT_ON[row.about]])
        elif row.about in ("in NWell", "in PWell") and inner_name == "P+Activ":
            # measured on the whole Activ, so that the cut of an abutted tie
            # does not count as an edge of the P+Activ
            inner = self.geometry.in_well(inner, row.about)
            measured = self.geometry.in_well(self.geometry["Activ"], row.about).interacting(inner)
        elif row.about in TIE_WELL:
            inner = inner.interacting(outer)
        elif row.about:
            self.cannot(row)
        elif outer_name in ("NWell", "Activ", "GatPoly"):
            inner = inner.interacting(outer)

        if measured is None:
            measured = inner
        value = self.geometry.length(row)
        if value > 0:
            self.mark_pairs(row, outer.enclosing_check(measured, value),
                            f"{outer_name} enclosure of {inner_name}")
        self.mark_region(row, inner - outer, f"{inner_name} is not wholly inside {outer_name}")

    def end_caps(self, row, outer_name, inner_name):
        outer = self.geometry[outer_name]
        value = self.geometry.length(row)
        for polygon in self.geometry[inner_name].each():
            cut = polygon.bbox()
            # cuts that are no square or not covered fail their own rows
            if not polygon.is_box() or not (db.Region(cut) - outer).is_empty():
                continue
            strips = {
                "left":   db.Box(cut.left - value, cut.bottom, cut.left, cut.top),
                "bottom": db.Box(cut.left, cut.bottom - value, cut.right, cut.bottom),
                "right":  db.Box(cut.right, cut.bottom, cut.right + value, cut.top),
                "top":    db.Box(cut.left, cut.top, cut.right, cut.top + value),
            }
            short = [side for side in SIDES if not (db.Region(strips[side]) - outer).is_empty()]
            if len(short) <= 1 or (len(short) == 2 and frozenset(short) in OPPOSITE):
                continue
            self.mark(row, cut, f"{outer_name} end cap of {inner_name} below "
                                f"{um(value, self.geometry.dbu)} um on {' and '.join(short)} sides")

    # extension

    def extension(self, row):
        if len(row.layers) != 2 or row.about not in ("", "end cap"):
            self.cannot(row)
        over_name, base_name = row.layers
        over, base = self.geometry[over_name], self.geometry[base_name]
        value = self.geometry.length(row)
        self.mark_pairs(row, base.enclosed_check(over, value),
                        f"{over_name} extension over {base_name}")
        self.mark_region(row, over.inside(base), f"{over_name} lies wholly inside {base_name}")

    # area

    def area(self, row):
        if len(row.layers) != 1 or row.about:
            self.cannot(row)
        layer = row.layers[0]
        value = self.geometry.length(row)
        square = self.geometry.dbu * self.geometry.dbu
        for polygon in self.geometry[layer].each():
            if polygon.area() < value:
                self.mark(row, polygon.bbox(), f"{layer} area {polygon.area() * square:.4f} um2, "
                                               f"least {value * square:.4f} um2")

    # reach

    def reach(self, row):
        if len(row.layers) != 2 or row.layers[1] not in TIE_WELL or row.about:
            self.cannot(row)
        subject_name, tie_name = row.layers
        well = TIE_WELL[tie_name]
        subject = self.geometry.in_well(self.geometry[subject_name], well)
        ties = self.geometry[tie_name]
        value = self.geometry.length(row)
        circle = db.Polygon([db.Point(round(value * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                      round(value * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                             for step in range(CIRCLE_POINTS)])

        # an NWell tie serves only its own well, the substrate is one piece
        if well == "in NWell":
            groups = [(subject & db.Region(part), ties & db.Region(part), "in its well")
                      for part in self.geometry["NWell"].each()]
        else:
            groups = [(subject, ties, "in the cell")]

        for members, own_ties, scope in groups:
            if members.is_empty():
                continue
            if own_ties.is_empty():
                self.mark(row, members.bbox(), f"{subject_name} {well} has no {tie_name} {scope}")
                continue
            reached = own_ties.minkowski_sum(circle).merged()
            for polygon in members.each():
                beyond = db.Region(polygon) - reached
                if not beyond.is_empty():
                    self.mark(row, beyond.bbox(), f"{subject_name} {well} lies partly beyond "
                                                  f"{um(value, self.geometry.dbu)} um of every {tie_name}")


# -----------------------------------------------------------------------------
# Cells and files
# -----------------------------------------------------------------------------


def check_cell(layout, cell, tapless=False, nets=True):
    geometry = Geometry(layout, cell)
    connections = Nets(geometry)
    report = CellReport(cell.name)
    checker = RuleChecker(geometry, connections, cell.name)

    reach_rows = [row for row in RULES if row.kind == "reach"]
    for row in RULES:
        if row.kind != "reach":
            checker.run(row)
    if tapless:
        names = ", ".join(row.name for row in reach_rows)
        report.notes.append(f"{names} not judged: tapless cell, its ties stand in the row")
    else:
        for row in reach_rows:
            checker.reach(row)
    report.violations = checker.found

    if nets:
        found, notes = check_nets(geometry, connections, cell.name)
        report.violations += found
        report.notes += notes
    return report


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError("file is missing")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"file is not readable ({error.strerror})") from None
    if header != GDS_HEADER:
        raise CheckError("file is not GDS")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"file is not readable ({str(error).splitlines()[0]})") from None
    if not layout.top_cells():
        raise CheckError("file holds no cell")
    return layout


def check_file(path, tapless=(), nets=True):
    layout = read(path)
    return [check_cell(layout, cell, cell.name in tapless, nets)
            for cell in sorted(layout.top_cells(), key=lambda cell: cell.name)]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m bulksense.solver.checker",
        description="Check the top cells of GDS files against the rule table and their nets.")
    parser.add_argument("--tapless", action="append", default=[], metavar="CELL",
                        help="cell whose well ties stand in the row (repeat for more cells)")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    options = parser.parse_args(argv)

    tapless = set(options.tapless)
    cells = 0
    violations = 0
    unjudged = False
    seen = set()
    for path in options.gds:
        try:
            reports = check_file(path, tapless)
        except CheckError as error:
            print(f"{TOOL}: {path}: {error}", file=sys.stderr)
            unjudged = True
            continue
        for report in reports:
            seen.add(report.cell)
            cells += 1
            violations += len(report.violations)
            for line in report.lines():
                print(line)

    for name in sorted(tapless - seen):
        print(f"{TOOL}: --tapless {name} names no checked cell", file=sys.stderr)
        unjudged = True
    print(f"{TOOL}: {cells} cells, {violations} violations")

    if unjudged:
        return EXIT_UNJUDGED
    return EXIT_VIOLATION if violations else EXIT_CLEAN


if __name__ == "__main__":
    sys.exit(main())
