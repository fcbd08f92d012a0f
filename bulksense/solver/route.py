# =============================================================================
# route.py: Metal1 and Metal2 routing of a placed cell by CP-SAT
# =============================================================================

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from bulksense import rules
from bulksense.solver import grid as G
from bulksense.solver.policy import LIMIT, proven, solve

# tracks a net may stray beyond the columns of its terminals
WINDOW = 2

# rip-ups of one routing (a width and phase) before it is given up, and
# the most nets of one joint model
RIPUPS = 40
JOINT  = 4

ORIENTS = ("v", "h")


@dataclass(frozen=True)
class Element:
    key:    tuple
    kind:   str
    ends:   tuple
    nodes:  tuple
    shapes: tuple
    access: tuple = ()


@dataclass(frozen=True)
class Fixed:
    net:   str
    layer: str
    rect:  tuple
    nodes: tuple = ()


@dataclass(frozen=True)
class GateColumn:
    net:   str
    track: int
    left:  int
    right: int


@dataclass(frozen=True)
class Column:
    net:   str
    row:   str
    track: int
    rows:  tuple
    need:  int
    under: tuple = ()


@dataclass
class Group:
    net:     str
    node:    tuple
    members: tuple
    columns: tuple


@dataclass
class Problem:
    grid:     G.Grid
    nets:     list
    groups:   list
    fixed:    list
    pins:     set
    gates:    list = field(default_factory=list)
    columns:  list = field(default_factory=list)


@dataclass(frozen=True)
class Routing:
    wires:    tuple
    pins:     tuple
    contacts: tuple


class RouteError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def centred(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def via_shapes(x, y, orient, bulk):
    m1 = centred(x, y, G.V1_M1_SIDE, G.V1_M1_CAP) if orient == "v" else \
        centred(x, y, G.V1_M1_CAP, G.V1_M1_SIDE)
    m2 = centred(x, y, G.V1_M2_CAP, G.V1_M2_SIDE) if bulk else \
        centred(x, y, G.V1_M2_SIDE, G.V1_M2_CAP)
    cut = centred(x, y, G.VIA_SIZE // 2, G.VIA_SIZE // 2)
    return (("Metal1", m1), ("Via1", cut), ("Metal2", m2))


def inside_sides(shapes, width):
    for layer, (left, _bottom, right, _top) in shapes:
        keep = rules.SIDE_KEEPOUT.get(layer, 0)
        if left < keep or right > width - keep:
            return False
    return True


def elements(grid):
    """Every wire, via and pin that the router may draw."""
    xs, ys = grid.xs, grid.ys
    half1, half2 = G.M1_WIDTH // 2, G.M2_WIDTH // 2
    bulk_rows = {row for row, _net in grid.bulk_rows}
    found = []

    for j, y in enumerate(ys):
        for i in range(len(xs) - 1):
            for layer, tag, half in (("Metal1", "M1", half1), ("Metal2", "M2", half2)):
                a, b = (tag, i, j), (tag, i + 1, j)
                found.append(Element((tag + "h", i, j), "edge", (a, b), (a, b),
                                     ((layer, (xs[i] - half, y - half, xs[i + 1] + half, y + half)),)))
    for i, x in enumerate(xs):
        for j in range(len(ys) - 1):
            for layer, tag, half in (("Metal1", "M1", half1), ("Metal2", "M2", half2)):
                a, b = (tag, i, j), (tag, i, j + 1)
                found.append(Element((tag + "v", i, j), "edge", (a, b), (a, b),
                                     ((layer, (x - half, ys[j] - half, x + half, ys[j + 1] + half)),)))
        low, high = ("M1", i, 0), ("M1", i, len(ys) - 1)
        found.append(Element(("drop", i, "VSS"), "drop", (("rail", "VSS"), low), (low,),
                             (("Metal1", (x - half1, 0, x + half1, ys[0] + half1)),)))
        found.append(Element(("drop", i, "VDD"), "drop", (("rail", "VDD"), high), (high,),
                             (("Metal1", (x - half1, ys[-1] - half1, x + half1, grid.height)),)))
        for j, y in enumerate(ys):
            m1, m2 = ("M1", i, j), ("M2", i, j)
            for orient in ORIENTS:
                shapes = via_shapes(x, y, orient, j in bulk_rows)
                found.append(Element(("via", i, j, orient), "via", (m1, m2), (m1, m2), shapes))
                access = (("Metal2", centred(x, y, G.V1_M2_SIDE, G.V1_M2_CAP)),)
                found.append(Element(("pin", i, j, orient), "pin", (("pin",), m1), (m1,),
                                     (shapes[0],), access))
    return [element for element in found
            if inside_sides(element.shapes, grid.width)]


def gate_contacts(grid, gates):
    """Poly contacts on the gate row: over the gate, or one track aside
    with a poly bar back to the gate."""
    found = []
    y = grid.ys[grid.gate_row]
    pad = G.CONT + 2 * rules.nm("Cnt.d")
    for gate in gates:
        for track in (gate.track - 1, gate.track, gate.track + 1):
            if not 0 <= track < len(grid.xs):
                continue
            x = grid.xs[track]
            node = ("M1", track, grid.gate_row)
            bar = (min(x - pad // 2, gate.left), y - pad // 2,
                   max(x + pad // 2, gate.right), y + pad // 2)
            cut = centred(x, y, G.CONT // 2, G.CONT // 2)
            for orient in ORIENTS:
                cap = G.CONT // 2 + rules.nm("M1.c1")
                metal = centred(x, y, G.M1_WIDTH // 2, cap) if orient == "v" else \
                    centred(x, y, cap, G.M1_WIDTH // 2)
                found.append(Element(("gcon", gate.track, track, orient), "gcon",
                                     (("gate", gate.track), node), (node,),
                                     (("Metal1", metal), ("GatPoly", bar), ("Cont", cut))))
    return found


def column_contacts(grid, columns):
    """Diffusion contacts: one per grid row inside each column's Activ,
    with its Metal1 end caps along or across the column."""
    found = []
    cap = G.CONT // 2 + rules.nm("M1.c1")
    side = G.M1_WIDTH // 2
    for column in columns:
        x = grid.xs[column.track]
        for j in column.rows:
            y = grid.ys[j]
            node = ("M1", column.track, j)
            cut = centred(x, y, G.CONT // 2, G.CONT // 2)
            for orient in ORIENTS:
                pad = centred(x, y, side, cap) if orient == "v" else centred(x, y, cap, side)
                found.append(Element(("dcon", column.row, column.track, j, orient), "dcon",
                                     (("col", column.row, column.track), node), (node,),
                                     (("Metal1", pad), ("Cont", cut))))
    return found


# -----------------------------------------------------------------------------
# Conflicts
# -----------------------------------------------------------------------------

def distance(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


class Cleanliness:
    """Whether a union of rectangles on one layer has no spacing fault."""

    def __init__(self):
        self.seen = {}

    def __call__(self, layer, rects):
        left = min(rect[0] for rect in rects)
        bottom = min(rect[1] for rect in rects)
        key = (layer, tuple(sorted((r[0] - left, r[1] - bottom, r[2] - left, r[3] - bottom)
                                   for r in rects)))
        if key not in self.seen:
            region = db.Region()
            for rect in key[1]:
                region.insert(db.Box(*rect))
            region.merge()
            self.seen[key] = region.space_check(G.SPACE[layer]).is_empty()
        return self.seen[key]


def grid_nodes(nodes):
    """Metal nodes of an element, in a fixed order."""
    return tuple(sorted(node for node in nodes if node[0] in ("M1", "M2")))


class Index:
    def __init__(self, items, cell=600):
        self.cell = cell
        self.buckets = {}
        for number, (_owner, layer, rect) in enumerate(items):
            for key in self.keys(rect, 0):
                self.buckets.setdefault((layer, key), []).append(number)
        self.items = items

    def keys(self, rect, margin):
        c = self.cell
        for bx in range((rect[0] - margin) // c, (rect[2] + margin) // c + 1):
            for by in range((rect[1] - margin) // c, (rect[3] + margin) // c + 1):
                yield bx, by

    def around(self, layer, rect, margin):
        found = set()
        for key in self.keys(rect, margin):
            found.update(self.buckets.get((layer, key), ()))
        return found


@dataclass
class Rules:
    apart:    set
    bridged:  dict
    same_net: set
    only:     dict
    banned:   set
    landing:  set
    runs:     list


def wide_runs(found, fixed):
    """Windows of consecutive Metal1 edges along a row whose union runs
    beside a wide fixed line (a rail) under M1.e's space for more than its
    run. One net may not draw every edge of a window."""
    wide, run = rules.WIDE_LINE["M1.e"]
    space = rules.nm("M1.e")
    lines = [shape.rect for shape in fixed if shape.layer == "Metal1"
             and min(shape.rect[2] - shape.rect[0], shape.rect[3] - shape.rect[1]) > wide]

    def beside(rect):
        for line in lines:
            if rect[2] <= line[0] or line[2] <= rect[0]:
                continue
            if max(line[1] - rect[3], rect[1] - line[3]) < space:
                return True
        return False

    rows = {}
    for number, element in enumerate(found):
        if element.key[0] == "M1h" and beside(element.shapes[0][1]):
            rows.setdefault(element.key[2], []).append(number)
    windows = []
    for row in sorted(rows):
        numbers = sorted(rows[row], key=lambda number: found[number].key[1])
        for start, first in enumerate(numbers):
            for end in range(start, len(numbers)):
                last = numbers[end]
                if found[last].key[1] - found[first].key[1] != end - start:
                    break
                if found[last].shapes[0][1][2] - found[first].shapes[0][1][0] > run:
                    windows.append(tuple(numbers[start:end + 1]))
                    break
    return windows


def conflicts(found, fixed):
    """Pairwise rules between elements, and between elements and fixed shapes:
    pairs that may not both be drawn, pairs that need a bridging edge, pairs
    that must share a net, nets each element is held to, elements that may
    never be drawn, and pin landings with the Metal2 near them."""
    clean = Cleanliness()
    edges_between = {}
    edges_at = {}
    for number, element in enumerate(found):
        if element.kind == "edge":
            edges_between[frozenset(element.nodes)] = number
            for node in element.nodes:
                edges_at.setdefault(node, []).append(number)

    items = []
    for number, element in enumerate(found):
        for layer, rect in element.shapes:
            items.append((("e", number), layer, rect))
        for layer, rect in element.access:
            items.append((("a", number), layer, rect))
    for number, shape in enumerate(fixed):
        items.append((("f", number), shape.layer, shape.rect))
    index = Index(items)

    apart, same_net, landing = set(), set(), set()
    bridged = {}
    only = {}
    banned = set()

    def bridges(nodes_a, nodes_b):
        out = []
        for a in nodes_a:
            for b in nodes_b:
                number = edges_between.get(frozenset((a, b)))
                if number is not None:
                    out.append(number)
        return out

    # Two edges that turn a corner between a and b. The legs of an L-turn
    # on adjacent rows stand under the spacing diagonally, and the deck
    # judges the corner's union, so the pair is allowed with its corner.
    def corners(first, second, layer, rects):
        out = set()
        for a in grid_nodes(found[first].nodes):
            for c in edges_at.get(a, ()):
                middle = set(found[c].nodes) - {a}
                for m in middle:
                    for b in grid_nodes(found[second].nodes):
                        d = edges_between.get(frozenset((m, b)))
                        if d is None or c in (first, second) or d in (first, second):
                            continue
                        extra = [r for l, r in found[c].shapes + found[d].shapes if l == layer]
                        if clean(layer, rects + extra):
                            out.update((c, d))
        return out

    for position, (owner, layer, rect) in enumerate(items):
        space = G.SPACE[layer]
        for other in index.around(layer, rect, space):
            if other <= position:
                continue
            owner_b, layer_b, rect_b = items[other]
            gap = distance(rect, rect_b)
            if gap >= space:
                continue
            kinds = (owner[0], owner_b[0])
            if owner[1] == owner_b[1] and owner[0] == owner_b[0]:
                continue
            if "f" in kinds and kinds != ("f", "f"):
                shape = fixed[owner[1]] if owner[0] == "f" else fixed[owner_b[1]]
                mine = owner_b if owner[0] == "f" else owner
                number = mine[1]
                if mine[0] == "a":
                    only[number] = only.get(number, {shape.net}) & {shape.net}
                    continue
                element = found[number]
                rect_e = rect_b if owner[0] == "f" else rect
                if gap == 0:
                    only[number] = only.get(number, {shape.net}) & {shape.net}
                    if not clean(layer, [shape.rect, rect_e]):
                        banned.add(number)
                    continue
                options = [c for c in bridges(grid_nodes(element.nodes), set(shape.nodes))
                           if c != number and clean(layer, [shape.rect, rect_e]
                                                    + [r for l, r in found[c].shapes if l == layer])]
                # within spacing of a fixed shape, an element may only be
                # drawn on that shape's net, with a bridge
                only[number] = only.get(number, {shape.net}) & {shape.net}
                if options:
                    key = (number, ("f", owner[1] if owner[0] == "f" else owner_b[1]))
                    bridged.setdefault(key, set()).update(options)
                else:
                    banned.add(number)
                continue
            if kinds == ("f", "f"):
                continue
            first, second = owner[1], owner_b[1]
            if first == second:
                continue
            pair = (min(first, second), max(first, second))
            if "a" in kinds:
                landing.add(pair)
                continue
            a, b = found[first], found[second]
            rects = [r for l, r in a.shapes + b.shapes if l == layer]
            shared = set(grid_nodes(a.nodes)) & set(grid_nodes(b.nodes))
            if layer == "Via1":
                if not shared or gap > 0:
                    apart.add(pair)
                continue
            if gap == 0:
                if not clean(layer, rects):
                    apart.add(pair)
                elif not shared:
                    same_net.add(pair)
                continue
            options = [c for c in bridges(grid_nodes(a.nodes), grid_nodes(b.nodes))
                       if c not in pair and clean(layer, rects + [r for l, r in found[c].shapes if l == layer])]
            if not options and layer in ("Metal1", "Metal2"):
                options = sorted(corners(first, second, layer, rects))
            if options:
                bridged.setdefault(pair, set()).update(options)
            else:
                apart.add(pair)

    return Rules(apart, bridged, same_net, only, banned, landing, wide_runs(found, fixed))


# -----------------------------------------------------------------------------
# Jobs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    """One routing model: a net, or one terminal of a net that owns a
    full-width rail or track, which joins that terminal to it."""
    net:    str
    groups: tuple
    pin:    bool
    low:    int
    high:   int

    @property
    def name(self):
        if len(self.groups) == 2 and self.groups[1].node[0] in ("rail", "bulk"):
            return f"{self.net} at {self.groups[0].node[0]} {self.groups[0].columns[0]}"
        return self.net


def jobs_of(problem):
    count = len(problem.grid.xs)
    groups_of = {}
    for group in problem.groups:
        groups_of.setdefault(group.net, []).append(group)
    jobs = []
    for net in sorted(groups_of):
        groups = groups_of[net]
        wide = [group for group in groups if group.node[0] in ("rail", "bulk")]
        local = [group for group in groups if group.node[0] not in ("rail", "bulk")]
        pin = net in problem.pins
        if wide:
            for group in local:
                low = max(0, min(group.columns) - WINDOW)
                high = min(count - 1, max(group.columns) + WINDOW)
                jobs.append(Job(net, (group, wide[0]), False, low, high))
            continue
        if len(local) + pin < 2:
            continue
        columns = [column for group in local for column in group.columns]
        low = max(0, min(columns) - WINDOW)
        high = min(count - 1, max(columns) + WINDOW)
        jobs.append(Job(net, tuple(local), pin, low, high))
    return jobs


def first_order(jobs):
    """Joins to a rail or track first, then nets from the narrowest."""
    wide = [job for job in jobs if job.name != job.net]
    nets = [job for job in jobs if job.name == job.net]
    return (sorted(wide, key=lambda job: (job.low, job.name)) +
            sorted(nets, key=lambda job: (job.high - job.low, job.net)))


# -----------------------------------------------------------------------------
# Crossing count
# -----------------------------------------------------------------------------

def m2_capacity(ys, free):
    """Most Metal2 wires that fit side by side on the free rows."""
    pitch = G.M2_WIDTH + G.M2_SPACE
    count, last = 0, None
    for j in sorted(free):
        if last is None or ys[j] - ys[last] >= pitch:
            count += 1
            last = j
    return count


def reach(group):
    """Tracks where a terminal can be met: a gate anywhere its poly contact
    may stand, one track either side, a diffusion column or tie on its own."""
    low, high = min(group.columns), max(group.columns)
    if group.node[0] == "gate":
        return low - 1, high + 1
    return low, high


def crossing_shortfall(problem, found, rules_found, jobs):
    """The first cut between two tracks that more nets must cross in metal
    than its free rows can carry, as (track, nets, rows), or None. A net
    must cross a cut when one of its terminals lies wholly on each side."""
    grid = problem.grid
    free = {}
    for number, element in enumerate(found):
        if element.kind != "edge" or number in rules_found.banned or element.key[0] not in ("M1h", "M2h"):
            continue
        free.setdefault((element.key[0], element.key[1]), set()).add(element.key[2])
    spans = {}
    for job in jobs:
        if job.name != job.net:
            continue
        reaches = [reach(group) for group in job.groups]
        spans[job.net] = (min(high for _low, high in reaches), max(low for low, _high in reaches))
    for cut in range(len(grid.xs) - 1):
        crossing = sorted(net for net, (left, right) in spans.items() if left <= cut < right)
        rows = len(free.get(("M1h", cut), ())) + m2_capacity(grid.ys, free.get(("M2h", cut), ()))
        if len(crossing) > rows:
            return cut, crossing, rows
    return None


# -----------------------------------------------------------------------------
# Model of one job
# -----------------------------------------------------------------------------

def clashes(found, rules_found):
    """Elements that may not stand beside each element on another net, and
    the elements at each grid node."""
    clash = {}

    def link(a, b):
        clash.setdefault(a, set()).add(b)
        clash.setdefault(b, set()).add(a)

    for a, b in rules_found.apart | rules_found.same_net | rules_found.landing:
        link(a, b)
    for (a, b) in rules_found.bridged:
        if not isinstance(b, tuple):
            link(a, b)
    at_node = {}
    for number, element in enumerate(found):
        for node in grid_nodes(element.nodes):
            at_node.setdefault(node, []).append(number)
    for numbers in at_node.values():
        for a in numbers:
            for b in numbers:
                if a < b:
                    link(a, b)
    return clash, at_node


class Board:
    """What is drawn so far: elements with their nets, and node owners."""

    def __init__(self, problem, found, rules_found, clash, at_node):
        self.found = found
        self.rules = rules_found
        self.clash = clash
        self.at_node = at_node
        self.chosen = {}
        self.access = {}
        self.fixed_owner = {}
        for shape in problem.fixed:
            for node in shape.nodes:
                self.fixed_owner[node] = shape.net

        # Every grid row over a diffusion column, and the gate row over each
        # gate, is held for its own net while contacts are chosen, so no
        # contact of another net takes a terminal's way in.
        self.held = {}
        for column in problem.columns:
            for j in column.under or column.rows:
                self.held[("M1", column.track, j)] = column.net
        for gate in problem.gates:
            self.held[("M1", gate.track, problem.grid.gate_row)] = gate.net
        for node in self.fixed_owner:
            self.held.pop(node, None)
        self.static_owner = {**self.held, **self.fixed_owner}
        self.owner = dict(self.static_owner)
        self.reserved = {}
        self.claimed = {}
        self.first = {}

        # each element's pair rules, so a model reads only its own
        self.apart_of = {}
        for a, b in rules_found.apart:
            self.apart_of.setdefault(a, []).append(b)
            self.apart_of.setdefault(b, []).append(a)
        self.bridged_of = {}
        for key, options in rules_found.bridged.items():
            first, second = key
            self.bridged_of.setdefault(first, []).append((key, options))
            if not isinstance(second, tuple):
                self.bridged_of.setdefault(second, []).append((key, options))

    def release(self):
        """Drops the holds over terminals, keeping fixed shapes and drawn
        elements."""
        self.held = {}
        self.static_owner = dict(self.fixed_owner)
        self.erase([])

    def footprint(self, numbers):
        """Elements that may not be drawn on another net beside these."""
        out = set(numbers)
        for number in numbers:
            out |= self.clash.get(number, set())
        return out

    def reserve(self, planned, net_of):
        """Keeps every planned route's footprint for its net, and its very
        elements for its job, so that another job of the net does not take
        them."""
        for name, numbers in sorted(planned.items()):
            for number in self.footprint(numbers):
                self.reserved.setdefault(number, set()).add(net_of[name])
            for number in numbers:
                self.claimed[number] = name

    def unreserve(self):
        self.reserved = {}
        self.claimed = {}

    def draw(self, numbers, net):
        for number in numbers:
            self.chosen[number] = net
            for node in grid_nodes(self.found[number].nodes):
                self.owner[node] = net

    def erase(self, numbers):
        for number in numbers:
            del self.chosen[number]
        self.owner = {**self.held, **self.fixed_owner}
        for number, net in self.chosen.items():
            for node in grid_nodes(self.found[number].nodes):
                self.owner[node] = net

    def free_for(self, number, net, drawn=True, job=None):
        """Whether an element may still be drawn on a net, by a job where one
        is named; with drawn false, as if no net's wires were drawn yet."""
        if number in self.rules.banned:
            return False
        if number in self.rules.only and net not in self.rules.only[number]:
            return False
        if not drawn:
            return all(self.static_owner.get(node, net) == net
                       for node in grid_nodes(self.found[number].nodes))
        if number in self.chosen:
            return False
        if any(other != net for other in self.reserved.get(number, ())):
            return False
        if job is not None and self.claimed.get(number, job) != job:
            return False
        for node in grid_nodes(self.found[number].nodes):
            if self.owner.get(node, net) != net:
                return False
        for other in self.clash.get(number, ()):
            if other in self.chosen:
                if self.chosen[other] != net:
                    return False
                pair = (min(number, other), max(number, other))
                if pair in self.rules.apart:
                    return False
        return True


def columns_of(element):
    return {node[1] for node in element.nodes if node[0] in ("M1", "M2")}


def candidates(board, job, drawn=True):
    """Elements a job may draw in its window."""
    net = job.net
    gate_tracks = {group.node[1] for group in job.groups if group.node[0] == "gate"}
    column_keys = {group.node[1:] for group in job.groups if group.node[0] == "col"}
    out = []
    for number, element in enumerate(board.found):
        cols = columns_of(element)
        if cols and not all(job.low <= col <= job.high for col in cols):
            continue
        if element.kind == "drop" and element.key[2] != net:
            continue
        if element.kind == "pin" and not job.pin:
            continue
        if element.kind == "gcon" and element.key[1] not in gate_tracks:
            continue
        if element.kind == "dcon" and element.key[1:3] not in column_keys:
            continue
        if board.free_for(number, net, drawn, job.name):
            out.append(number)
    return out


def supply_of(job):
    supply = [group.node for group in job.groups]
    if job.pin:
        supply.append(("pin", job.net))
    return supply


def blockers(board, job):
    """Numbers drawn on other nets that stand in the way of the route the
    job would take on an empty board."""
    path = maze(board.found, candidates(board, job, drawn=False), job, supply_of(job),
                board.apart_of, board.access, fixed=board.fixed_owner)
    found = set()
    for number in path:
        for other in sorted(board.clash.get(number, set()) | {number}):
            if board.chosen.get(other, job.net) != job.net:
                found.add(other)
    return found


def add_job(model, problem, board, job, tag="", prefer=None):
    """Variables and rules of one job in a model; its element variables."""
    found = board.found
    grid = problem.grid
    net = job.net

    # element variables
    use = {number: model.NewBoolVar(f"{tag}{found[number].key}")
           for number in candidates(board, job)}

    def used(number):
        if number in use:
            return use[number]
        return 1 if board.chosen.get(number) == net else 0

    # via variants and pins at one node: at most one of each
    variants = {}
    for number in use:
        element = found[number]
        if element.kind in ("via", "pin"):
            variants.setdefault((element.kind,) + element.key[1:3], []).append(number)
    for numbers in variants.values():
        if len(numbers) > 1:
            model.AddAtMostOne(use[n] for n in numbers)

    # pairwise rules among this net's elements and what it has drawn
    for first in sorted(use):
        for second in board.apart_of.get(first, ()):
            if second in use and first < second:
                model.Add(use[first] + use[second] <= 1)
    seen = set()
    for number in sorted(use):
        for key, options in board.bridged_of.get(number, ()):
            if key in seen:
                continue
            seen.add(key)
            first, second = key
            if isinstance(second, tuple):
                if problem.fixed[second[1]].net != net:
                    model.Add(use[first] == 0)
                    continue
                model.Add(use[first] <= sum(used(n) for n in sorted(options)))
                continue
            model.Add(used(first) + used(second) - 1 <= sum(used(n) for n in sorted(options)))

    # wires at each node
    incident = {}
    for number in use:
        if found[number].kind in ("edge", "drop"):
            for node in found[number].nodes:
                incident.setdefault(node, []).append(number)

    def wires_at(node):
        return sum(use[n] for n in incident.get(node, []))

    pads_at = {}
    for number in use:
        if found[number].kind in ("via", "pin", "dcon", "gcon"):
            for node in grid_nodes(found[number].nodes):
                if node[0] == "M1":
                    pads_at.setdefault(node, []).append(number)
    held_pads = set()
    for group in job.groups:
        for number in board.access.get(group.node, ()):
            held_pads.add(found[number].nodes[0])

    # a contact drawn for a terminal stands on a wire of its net
    for node in sorted(held_pads):
        model.Add(wires_at(node) >= 1)

    # a via, pin or contact stands on a wire of its net
    for number, var in use.items():
        element = found[number]
        if element.kind not in ("via", "pin", "dcon", "gcon"):
            continue
        for node in grid_nodes(element.nodes):
            if board.fixed_owner.get(node) == net:
                continue
            if element.kind in ("dcon", "gcon") or node[0] == "M1" or node[0] == "M2":
                model.Add(wires_at(node) >= var)

    # terminals: one poly contact per gate column, the stated contacts per
    # diffusion column
    contacts = {}
    for number in use:
        if found[number].kind in ("dcon", "gcon"):
            contacts.setdefault(found[number].ends[0], []).append(number)
    need = {column.row + str(column.track): column.need for column in problem.columns}
    for group in job.groups:
        if group.node[0] not in ("gate", "col") or group.node in board.access:
            continue
        options = contacts.get(group.node, [])
        if not options:
            raise RouteError(f"{net}: {group.node[0]} {group.columns[0]} has no room for a contact")
        if group.node[0] == "gate":
            model.AddExactlyOne(use[n] for n in options)
        else:
            stated = need.get(group.node[1] + str(group.node[2]), 1)
            # two orientations at one row are one contact
            rows = {}
            for n in options:
                rows.setdefault(found[n].key[3], []).append(use[n])
            for literals in rows.values():
                model.AddAtMostOne(literals)
            model.Add(sum(use[n] for n in options) >= stated)

    # Metal1 and Metal2 area: an edge meets another edge of its net, a
    # fixed shape of its net, or (Metal1) stands between two pads
    for number, var in use.items():
        element = found[number]
        if element.kind != "edge":
            continue
        if any(board.fixed_owner.get(node) == net for node in element.nodes):
            continue
        neighbours = sorted({n for node in element.nodes for n in incident.get(node, [])} - {number})
        drawn = sum(1 for node in element.nodes for n in board.at_node.get(node, ())
                    if board.chosen.get(n) == net and found[n].kind == "edge")
        if drawn:
            continue
        if element.key[0].startswith("M2"):
            model.Add(var <= sum(use[n] for n in neighbours))
            continue
        ends = []
        for node in element.nodes:
            pads = [use[n] for n in pads_at.get(node, [])] + ([1] if node in held_pads else [])
            if not pads:
                break
            ends.append(pads)
        if len(ends) == 2:
            both = model.NewBoolVar(f"{tag}pads_{element.key}")
            for pads in ends:
                model.Add(sum(pads) >= both)
            model.Add(var <= sum(use[n] for n in neighbours) + both)
        else:
            model.Add(var <= sum(use[n] for n in neighbours))

    # connectivity: a flow from the first terminal to every other
    supply = supply_of(job)
    demand = len(supply) - 1
    balance = {}
    links = {}
    for number in use:
        element = found[number]
        if element.kind in ("edge", "drop", "via", "pin", "gcon", "dcon"):
            key = element.key[:3] if element.kind in ("via", "gcon") else \
                element.key[:4] if element.kind == "dcon" else element.key
            links.setdefault(key, []).append(number)

    # A second contact of a column carries no flow of its own: it stands on
    # a wire that does.
    def flow_link(ends, usage, name, carries=True):
        forward = model.NewIntVar(0, demand, f"{tag}f_{name}")
        backward = model.NewIntVar(0, demand, f"{tag}b_{name}")
        if usage is not None:
            model.Add(forward + backward <= demand * usage)
            if carries:
                model.Add(forward + backward >= usage)
        a, b = ends
        balance.setdefault(a, []).append(-forward + backward)
        balance.setdefault(b, []).append(forward - backward)

    for key, numbers in sorted(links.items(), key=lambda item: str(item[0])):
        usage = sum(use[n] for n in numbers)
        ends = found[numbers[0]].ends
        if ends[0] == ("pin",):
            ends = (("pin", net), ends[1])
        flow_link(ends, usage, "_".join(map(str, key)), carries=key[0] != "dcon")
    for group in job.groups:
        for member in group.members:
            flow_link((group.node, member), None, f"g_{group.node}_{member}")
        for number in board.access.get(group.node, ()):
            flow_link((group.node, found[number].nodes[0]), None, f"t_{found[number].key}")
    for node, terms in sorted(balance.items(), key=lambda item: str(item[0])):
        if node == supply[0]:
            model.Add(sum(terms) == -demand)
        elif node in supply:
            model.Add(sum(terms) == 1)
        else:
            model.Add(sum(terms) == 0)
    for node in supply:
        if node not in balance:
            raise RouteError(f"{net}: terminal {node} has no wire that can reach it")

    # one pin pad
    if job.pin:
        pads = [use[n] for n in use if found[n].kind == "pin"]
        if not pads:
            raise RouteError(f"no place for a pin of {net}")
        model.AddExactlyOne(pads)

    path = set(prefer) if prefer else maze(found, list(use), job, supply, board.apart_of, board.access,
                                           fixed=board.fixed_owner)
    for number, var in sorted(use.items()):
        model.AddHint(var, number in path)

    # wire length and via count, bounded per net
    groups = len(job.groups) + job.pin
    length = 2 * (job.high - job.low + len(grid.ys)) + 3 * groups + 4
    wires = [var for n, var in use.items() if found[n].kind in ("edge", "drop")]
    vias = [var for n, var in use.items() if found[n].kind == "via"]
    if wires:
        model.Add(sum(wires) <= length)
    if vias:
        model.Add(sum(vias) <= 2 * groups + 2)
    return use


def build(problem, board, jobs, prefer=None):
    """One model for one or more jobs. Jobs of different nets never stand
    beside each other; jobs of one net keep apart wherever their shapes
    would need a bridge between them."""
    model = cp_model.CpModel()
    prefer = prefer or {}
    uses = [add_job(model, problem, board, job, f"{index}_", prefer.get(job.name))
            for index, job in enumerate(jobs)]
    rules_found = board.rules
    for a in range(len(jobs)):
        for b in range(a + 1, len(jobs)):
            same = jobs[a].net == jobs[b].net
            for x, var in sorted(uses[a].items()):
                others = set(board.clash.get(x, ())) | {x}
                for y in sorted(others):
                    if y not in uses[b]:
                        continue
                    pair = (min(x, y), max(x, y))
                    if same and x != y and pair not in rules_found.apart and pair not in rules_found.bridged:
                        continue
                    model.Add(var + uses[b][y] <= 1)

    # M1.e: no window beside a rail drawn whole by one net
    for window in rules_found.runs:
        for net in sorted({job.net for job in jobs}):
            mine = [index for index, job in enumerate(jobs) if job.net == net]
            drawn = sum(1 for number in window if board.chosen.get(number) == net)
            free = [number for number in window
                    if board.chosen.get(number) != net and any(number in uses[index] for index in mine)]
            if drawn + len(free) < len(window):
                continue
            terms = [uses[index][number] for number in free for index in mine if number in uses[index]]
            model.Add(sum(terms) <= len(window) - 1 - drawn)
    return model, uses


# -----------------------------------------------------------------------------
# Maze hint
# -----------------------------------------------------------------------------

COST = {"edge": 2, "drop": 2, "via": 6, "pin": 1, "gcon": 1, "dcon": 1}


# Ways a maze path stands at a metal node: on a wire of the node, on a pad
# (a via, pin or contact) that still needs a wire there, or on a single
# Metal2 edge after a pad, which needs a second edge for M2.d.
ON_WIRE, ON_PAD, ON_ONE_EDGE = 0, 1, 2


# elements of a path looked back on for its own pairs and runs
LOOK_BACK = 6


def maze(found, use, job, supply, apart_of=None, access=None, price=None, whole=False, fixed=None,
         runs_of=None):
    """Elements of a tree that joins the terminals by shortest paths over
    the elements a model may use, each path kept clear of the pairs that may
    not stand together with the tree so far. Like the model, a path puts a
    wire at every metal node that holds a pad, and no Metal2 run of one
    edge between two pads, except on a fixed shape of the net. It only seeds
    the model, which proves or mends it against every rule. price, where
    given, adds to each element's cost; with whole, a terminal left
    unreached gives None. With runs_of (the M1.e windows of each edge), a
    path also keeps clear of its own last few elements where they may not
    stand together, and fills no window with them."""
    access = access or {}
    fixed = fixed or {}
    graph = {}

    def join(a, b, number):
        graph.setdefault(a, []).append((b, number))
        graph.setdefault(b, []).append((a, number))

    for number in sorted(use):
        ends = found[number].ends
        if ends[0] == ("pin",):
            ends = (("pin", job.net), ends[1])
        join(ends[0], ends[1], number)
    for group in job.groups:
        for member in group.members:
            join(group.node, member, None)
        for number in access.get(group.node, ()):
            join(group.node, found[number].nodes[0], None)

    def bare(node):
        return node[0] in ("M1", "M2") and fixed.get(node) != job.net

    def step_to(state, number, other):
        """The state at the far end of a step, or None where the rules
        refuse it. A single Metal2 edge keeps its number, so that the path
        cannot turn back over it and count it twice."""
        node, way, edge = state
        kind = None if number is None else found[number].kind
        if kind in ("edge", "drop"):
            if way == ON_ONE_EDGE and number == edge:
                return None
            if not bare(other):
                return (other, ON_WIRE, None)
            if found[number].key[0].startswith("M2") and way == ON_PAD and bare(node):
                return (other, ON_ONE_EDGE, number)
            return (other, ON_WIRE, None)
        if bare(node) and way != ON_WIRE:
            return None
        return (other, ON_PAD if bare(other) else ON_WIRE, None)

    def behind(state):
        """The last elements of the best path to a state."""
        out = set()
        while len(out) < LOOK_BACK and best[state][1] is not None:
            _cost, state, number = best[state]
            if number is not None:
                out.add(number)
        return out

    def own_clash(state, number):
        pairs = apart_of.get(number, ()) if apart_of else ()
        windows = runs_of.get(number, ())
        if not pairs and not windows:
            return False
        recent = behind(state) | chosen
        if any(other in recent for other in pairs):
            return True
        return any(all(other == number or other in recent for other in window) for window in windows)

    tree_nodes = {supply[0]}
    chosen = set()
    for target in supply[1:]:
        if target in tree_nodes:
            continue
        starts = [(node, ON_WIRE, None) for node in sorted(tree_nodes, key=str)]
        best = {state: (0, None, None) for state in starts}
        heap = [(0, str(state), state) for state in starts]
        heapq.heapify(heap)
        reached = None
        while heap:
            cost, _name, state = heapq.heappop(heap)
            node = state[0]
            if cost > best[state][0]:
                continue
            if node == target:
                reached = state
                break
            # a pin is an end of the tree, never a way between two pads
            if node[0] == "pin" and node != supply[0]:
                continue
            for other, number in graph.get(node, ()):
                following = step_to(state, number, other)
                if following is None:
                    continue
                step = 0 if number is None else COST[found[number].kind]
                if price is not None and number is not None:
                    step += price(number)
                if number is not None and number in chosen:
                    step = 0
                elif number is not None and apart_of and any(n in chosen for n in apart_of.get(number, ())):
                    continue
                elif number is not None and runs_of is not None and own_clash(state, number):
                    continue
                total = cost + step
                if following not in best or total < best[following][0]:
                    best[following] = (total, state, number)
                    heapq.heappush(heap, (total, str(following), following))
        if reached is None:
            if whole:
                return None
            break
        state = reached
        while best[state][1] is not None:
            _cost, previous, number = best[state]
            if number is not None:
                chosen.add(number)
            tree_nodes.add(state[0])
            state = previous
    return chosen


def prepared(problem, log=None, limits=None, cell=""):
    """The board with every terminal's contacts drawn, and the jobs, or
    None where the crossing count or the contacts model refuses the grid.
    Once contacts are chosen, the holds over the terminals are released, as
    the plan keeps each net's way instead."""
    grid = problem.grid
    found = elements(grid) + [element for element in
                              gate_contacts(grid, problem.gates) + column_contacts(grid, problem.columns)
                              if inside_sides(element.shapes, grid.width)]
    rules_found = conflicts(found, problem.fixed)
    extra = limits or {}
    limit = extra.get("limit", LIMIT)
    jobs = jobs_of(problem)

    shortfall = crossing_shortfall(problem, found, rules_found, jobs)
    if shortfall is not None:
        cut, nets, rows = shortfall
        proven(log, cell, "route", grid.name,
               f"crossing count: {len(nets)} nets cross between tracks {cut} and {cut + 1}, "
               f"{rows} rows free", limit)
        return None

    clash, at_node = clashes(found, rules_found)
    board = Board(problem, found, rules_found, clash, at_node)
    try:
        terminals = access(problem, board, jobs, log, cell, extra)
    except RouteError as error:
        proven(log, cell, "route", f"{grid.name}, contacts", str(error), limit)
        return None
    if terminals is None:
        return None
    for node, numbers in sorted(terminals.items(), key=lambda item: str(item[0])):
        board.draw(numbers, board_net(problem, node))
    board.access = dict(terminals)
    board.first = dict(terminals)
    board.release()
    return board, jobs


def route(problem, log=None, limits=None, cell=""):
    """A routing of every net, one model per net against the nets drawn
    before it, or None when it does not close within the restarts."""
    grid = problem.grid
    extra = limits or {}
    limit = extra.get("limit", LIMIT)
    ready = prepared(problem, log, limits, cell)
    if ready is None:
        return None
    board, jobs = ready
    found = board.found
    terminals = board.first

    # Nets are routed in turn. One that fails rips up the nets drawn in its
    # window, is routed first, and they follow it again. One that fails a
    # second time is routed together with those nets in one model. The
    # rip-ups are bounded by count.
    # a ripped-up net takes back its first contacts where they are still free
    def restore(job):
        for item in job.groups:
            numbers = terminals.get(item.node)
            if numbers is None or item.node in board.access:
                continue
            if all(board.free_for(n, item.net) for n in numbers):
                board.draw(numbers, item.net)
                board.access[item.node] = numbers

    # The plan of every net by negotiated congestion seeds each model, and
    # while it holds, each net keeps clear of the others' planned routes.
    # The import stands here because negotiate imports this module.
    from bulksense.solver.negotiate import plan
    planned, _rounds = plan(board, jobs)
    if planned:
        board.reserve(planned, {job.name: job.net for job in jobs})

    queue = first_order(jobs)
    drawn = []
    ripups = 0
    tries = {}
    failures = {}

    # A job may move its own terminals' contacts: they are lifted while it
    # is solved, and put back if it fails.
    def attempt(group, prefer=None):
        if prefer is None and planned:
            prefer = {job.name: planned[job.name] for job in group}
        names = " + ".join(job.name for job in group)
        for job in group:
            tries[job.name] = tries.get(job.name, 0) + 1
        label = f"{grid.name}, {names}, try {tries[group[0].name]}"
        lifted = {}
        for job in group:
            for item in job.groups:
                if item.node in board.access:
                    lifted[item.node] = (board.access.pop(item.node), item.net)
                    board.erase(lifted[item.node][0])
        solved = None
        try:
            model, uses = build(problem, board, group, prefer)
            solver, stats = solve(model, cell, "route", label, log=log, hint_search=True, **extra)
            if stats.status == "OPTIMAL":
                solved = [joined(found, job, board.access, [n for n, var in sorted(use.items())
                                                            if solver.Value(var)])
                          for job, use in zip(group, uses)]
        except RouteError as error:
            proven(log, cell, "route", label, f"{error}, with the nets drawn before it", limit)
        if solved is None:
            for node, (numbers, net) in sorted(lifted.items(), key=lambda item: str(item[0])):
                board.access[node] = numbers
                board.draw(numbers, net)
        return solved

    while queue:
        job = queue.pop(0)
        found_numbers = attempt([job])
        if found_numbers is not None:
            board.draw(found_numbers[0], job.net)
            drawn.append((job, found_numbers[0]))
            continue
        # the first failure ends the plan's reservations, and the job is
        # tried again without them before any rip-up
        if board.reserved:
            board.unreserve()
            queue.insert(0, job)
            continue
        failures[job.name] = failures.get(job.name, 0) + 1
        blocking = blockers(board, job)
        in_way = [(len(blocking & set(numbers)), index) for index, (_other, numbers) in enumerate(drawn)]
        chosen_ways = sorted((-count, index) for count, index in in_way if count)[:JOINT - 1]
        victims = [drawn[index] for _count, index in sorted(chosen_ways, key=lambda item: item[1])]
        if not victims or ripups >= RIPUPS:
            return None
        ripups += 1
        for other, numbers in victims:
            board.erase(numbers)
        for other, _numbers in victims:
            restore(other)
        drawn = [item for item in drawn if item not in victims]
        if failures[job.name] == 1:
            queue = [job] + [other for other, _numbers in victims] + queue
            continue

        # The nets taken up keep their last routing as the model's hint. A
        # joint model holds JOINT nets at most, so its size stays bounded.
        group = [job] + [other for other, _numbers in victims]
        solved = attempt(group, {other.name: numbers for other, numbers in victims})
        if solved is None:
            return None
        for other, numbers in zip(group, solved):
            board.draw(numbers, other.net)
            drawn.append((other, numbers))
    return routing_of(board)


def joined(found, job, access, numbers):
    """The elements of an answer that reach the job's terminals. Flow may
    circle in a closed loop of wires that joins no terminal; such a piece
    is dropped, which takes no shape from a piece that stays and so breaks
    no rule."""
    graph = {}

    def join(a, b, number):
        graph.setdefault(a, []).append((b, number))
        graph.setdefault(b, []).append((a, number))

    for number in numbers:
        ends = found[number].ends
        if ends[0] == ("pin",):
            ends = (("pin", job.net), ends[1])
        join(ends[0], ends[1], number)
        if found[number].kind == "via":
            join(found[number].nodes[0], found[number].nodes[1], number)
    for group in job.groups:
        for member in group.members:
            join(group.node, member, None)
        for number in access.get(group.node, ()):
            join(group.node, found[number].nodes[0], None)

    reached = set()
    seen = set()
    stack = [group.node for group in job.groups]
    while stack:
        node = stack.pop()
        if node in seen:
            continue
        seen.add(node)
        for other, number in graph.get(node, ()):
            if number is not None:
                reached.add(number)
            stack.append(other)
    return [number for number in numbers if number in reached]


ACCESS_ORIENT = {"dcon": "v", "gcon": "h"}


def board_net(problem, node):
    return next(group.net for group in problem.groups if group.node == node)


def access(problem, board, jobs, log, cell, extra):
    """Contacts of every routed terminal, chosen together before any wire: a
    poly contact per gate column and the stated contacts per diffusion
    column, each with a free Metal1 wire at its node, none beside a contact
    of another net."""
    found = board.found
    model = cp_model.CpModel()
    net_of = {group.node: group.net for job in jobs for group in job.groups}
    need = {("col", column.row, column.track): column.need for column in problem.columns}

    # Contacts keep their Metal1 end caps along the diffusion column and
    # along the gate row, so they leave the tracks between them free.
    pick = {}
    for number, element in enumerate(found):
        if element.kind not in ("dcon", "gcon") or element.ends[0] not in net_of:
            continue
        if element.key[-1] != ACCESS_ORIENT[element.kind]:
            continue
        if board.free_for(number, net_of[element.ends[0]]):
            pick[number] = model.NewBoolVar(f"{element.key}")
    options = {}
    for number in pick:
        options.setdefault(found[number].ends[0], []).append(number)
    for node in sorted(net_of, key=str):
        if node[0] not in ("gate", "col"):
            continue
        if not options.get(node):
            raise RouteError(f"{net_of[node]}: {node[0]} {node[-1]} has no room for a contact")
        if node[0] == "gate":
            model.AddExactlyOne(pick[n] for n in options[node])
            continue
        rows = {}
        for n in options[node]:
            rows.setdefault(found[n].key[3], []).append(pick[n])
        for literals in rows.values():
            model.AddAtMostOne(literals)
        model.Add(sum(pick[n] for n in options[node]) >= need[node])

    def net(number):
        return net_of[found[number].ends[0]]

    for number in sorted(pick):
        for other in sorted(board.clash.get(number, ())):
            if other not in pick or other <= number:
                continue
            pair = (number, other)
            if net(number) != net(other) or pair in board.rules.apart:
                model.Add(pick[number] + pick[other] <= 1)

    # a way out: a Metal1 wire at the contact's node that no contact of
    # another net stands beside
    escapes = {}
    for number in sorted(pick):
        node = found[number].nodes[0]
        ways = []
        for edge in board.at_node.get(node, ()):
            if found[edge].kind != "edge" or not found[edge].key[0].startswith("M1"):
                continue
            if not board.free_for(edge, net(number)):
                continue
            key = (edge, net(number))
            if key not in escapes:
                escapes[key] = model.NewBoolVar(f"escape_{found[edge].key}_{net(number)}")
                for other in sorted(board.clash.get(edge, ())):
                    if other in pick and net(other) != net(number):
                        model.Add(escapes[key] + pick[other] <= 1)
            ways.append(escapes[key])
        model.Add(sum(ways) >= pick[number])

    solver, stats = solve(model, cell, "route", f"{problem.grid.name}, contacts", log=log, **extra)
    if stats.status != "OPTIMAL":
        return None
    chosen = {}
    for number in sorted(pick):
        if solver.Value(pick[number]):
            chosen.setdefault(found[number].ends[0], []).append(number)
    return chosen


def routing_of(board):
    chosen = {"pin": [], "gcon": [], "dcon": [], "other": []}
    for number in sorted(board.chosen):
        element = board.found[number]
        kind = element.kind if element.kind in chosen else "other"
        chosen[kind].append((element, board.chosen[number]))
    return Routing(tuple(chosen["other"]), tuple(chosen["pin"]),
                   tuple(chosen["gcon"] + chosen["dcon"]))
