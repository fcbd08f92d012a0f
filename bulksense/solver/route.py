# =============================================================================
# route.py: Metal1 and Metal2 routing of a placed cell by CP-SAT
# =============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from bulksense import rules
from bulksense.solver import grid as G
from bulksense.solver.policy import LIMIT, proven, solve

# tracks a net may stray beyond the columns of its terminals
WINDOW = 2

# times the routing starts again with a failed net first
RESTARTS = 12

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
            metal = centred(x, y, G.M1_WIDTH // 2, G.CONT // 2 + rules.nm("M1.c1"))
            bar = (min(x - pad // 2, gate.left), y - pad // 2,
                   max(x + pad // 2, gate.right), y + pad // 2)
            cut = centred(x, y, G.CONT // 2, G.CONT // 2)
            found.append(Element(("gcon", gate.track, track), "gcon", (("gate", gate.track), node),
                                 (node,), (("Metal1", metal), ("GatPoly", bar), ("Cont", cut))))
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


def near(shapes_a, shapes_b, layer):
    least = None
    for layer_a, rect_a in shapes_a:
        if layer_a != layer:
            continue
        for layer_b, rect_b in shapes_b:
            if layer_b != layer:
                continue
            gap = distance(rect_a, rect_b)
            least = gap if least is None else min(least, gap)
    return least


def grid_nodes(nodes):
    return {node for node in nodes if node[0] in ("M1", "M2")}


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
            shared = grid_nodes(a.nodes) & grid_nodes(b.nodes)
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

    return Rules(apart, bridged, same_net, only, banned, landing)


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


def crossing_shortfall(problem, found, rules_found, jobs):
    """The first cut between two tracks that more nets must cross than its
    free rows can carry, as (track, nets, rows), or None."""
    grid = problem.grid
    free = {}
    for number, element in enumerate(found):
        if element.kind != "edge" or number in rules_found.banned or element.key[0] not in ("M1h", "M2h"):
            continue
        free.setdefault((element.key[0], element.key[1]), set()).add(element.key[2])
    for cut in range(len(grid.xs) - 1):
        crossing = sorted({job.net for job in jobs if job.name == job.net and
                           min(c for g in job.groups for c in g.columns) <= cut <
                           max(c for g in job.groups for c in g.columns)})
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
        self.owner = {}
        for shape in problem.fixed:
            for node in shape.nodes:
                self.owner[node] = shape.net
        self.fixed_owner = dict(self.owner)

    def draw(self, numbers, net):
        for number in numbers:
            self.chosen[number] = net
            for node in grid_nodes(self.found[number].nodes):
                self.owner[node] = net

    def free_for(self, number, net):
        """Whether an element may still be drawn on a net."""
        if number in self.chosen or number in self.rules.banned:
            return False
        if number in self.rules.only and net not in self.rules.only[number]:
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


def terminals(problem, found):
    """Candidate contacts of every diffusion and gate column, by group node."""
    out = {}
    for number, element in enumerate(found):
        if element.kind in ("dcon", "gcon"):
            out.setdefault(element.ends[0], []).append(number)
    return out


def build(problem, board, job, reserve):
    found, rules_found = board.found, board.rules
    grid = problem.grid
    model = cp_model.CpModel()
    net = job.net
    gate_tracks = {group.node[1] for group in job.groups if group.node[0] == "gate"}
    column_keys = {group.node[1:] for group in job.groups if group.node[0] == "col"}

    # element variables
    use = {}
    for number, element in enumerate(found):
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
        if not board.free_for(number, net):
            continue
        use[number] = model.NewBoolVar(f"{element.key}")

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
    for first, second in sorted(rules_found.apart):
        if first in use and second in use:
            model.Add(use[first] + use[second] <= 1)
    for (first, second), options in sorted(rules_found.bridged.items(), key=lambda item: str(item[0])):
        if isinstance(second, tuple):
            if first not in use:
                continue
            if problem.fixed[second[1]].net != net:
                model.Add(use[first] == 0)
                continue
            model.Add(use[first] <= sum(used(n) for n in sorted(options)))
            continue
        if first not in use and second not in use:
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
        if group.node[0] not in ("gate", "col"):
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
            pads = [use[n] for n in pads_at.get(node, [])]
            if not pads:
                break
            ends.append(pads)
        if len(ends) == 2:
            both = model.NewBoolVar(f"pads_{element.key}")
            for pads in ends:
                model.Add(sum(pads) >= both)
            model.Add(var <= sum(use[n] for n in neighbours) + both)
        else:
            model.Add(var <= sum(use[n] for n in neighbours))

    # connectivity: a flow from the first terminal to every other
    supply = [group.node for group in job.groups]
    if job.pin:
        supply.append(("pin", net))
    demand = len(supply) - 1
    balance = {}
    links = {}
    for number in use:
        element = found[number]
        if element.kind in ("edge", "drop", "via", "pin", "gcon", "dcon"):
            key = element.key[:3] if element.kind == "via" else \
                element.key[:4] if element.kind == "dcon" else element.key
            links.setdefault(key, []).append(number)

    # A second contact of a column carries no flow of its own: it stands on
    # a wire that does.
    def flow_link(ends, usage, name, carries=True):
        forward = model.NewIntVar(0, demand, f"f_{name}")
        backward = model.NewIntVar(0, demand, f"b_{name}")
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

    # terminals of later jobs keep room for their contacts
    for node, options, count in reserve:
        rows = {}
        for option in options:
            if not board.free_for(option, board.reserve_nets[option]):
                continue
            blockers = sorted(n for n in board.clash.get(option, ()) if n in use)
            row = found[option].key[3] if found[option].kind == "dcon" else found[option].key[2]
            if not blockers:
                rows[row] = 1
                continue
            if rows.get(row) == 1:
                continue
            opened = model.NewBoolVar(f"open_{found[option].key}")
            for n in blockers:
                model.AddImplication(use[n], opened.Not())
            rows.setdefault(row, []).append(opened)
        # a terminal already short of room fails in its own model
        if len(rows) < count:
            continue
        terms = []
        for row, opened in sorted(rows.items()):
            if opened == 1:
                terms.append(1)
                continue
            held = model.NewBoolVar(f"room_{node}_{row}")
            model.Add(sum(opened) >= held)
            terms.append(held)
        model.Add(sum(terms) >= count)

    # fewest wires, vias and contacts
    weights = {"edge": 2, "drop": 2, "via": 3, "pin": 0, "gcon": 1, "dcon": 1}
    model.Minimize(sum(weights[found[n].kind] * var for n, var in use.items()))
    return model, use


def route(problem, log=None, limits=None, cell=""):
    """A routing of every net, one model per net against the nets drawn
    before it, or None when it does not close within the restarts."""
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

    candidates = terminals(problem, found)
    need = {("col", column.row, column.track): column.need for column in problem.columns}
    net_of_node = {group.node: group.net for group in problem.groups}

    clash, at_node = clashes(found, rules_found)
    order = first_order(jobs)
    for attempt in range(RESTARTS + 1):
        board = Board(problem, found, rules_found, clash, at_node)
        board.reserve_nets = {number: net_of_node.get(found[number].ends[0])
                              for numbers in candidates.values() for number in numbers}
        failed = None
        for position, job in enumerate(order):
            later = [group for other in order[position + 1:] for group in other.groups
                     if group.node in candidates and group.net != job.net]
            reserve = [(group.node, candidates[group.node],
                        need.get(group.node, 1)) for group in later
                       if job.low <= group.columns[0] <= job.high]
            label = f"{grid.name}, {job.name}, pass {attempt}"
            try:
                model, use = build(problem, board, job, reserve)
            except RouteError as error:
                proven(log, cell, "route", label, str(error), limit)
                failed = job
                break
            solver, stats = solve(model, cell, "route", label, log=log, **extra)
            if stats.status != "OPTIMAL":
                failed = job
                break
            board.draw(sorted(n for n, var in use.items() if solver.Value(var)), job.net)
        if failed is None:
            return routing_of(board)
        # a net that fails with nothing drawn before it has no routing here
        if failed is order[0]:
            return None
        order = [failed] + [job for job in order if job is not failed]
    return None


def routing_of(board):
    chosen = {"pin": [], "gcon": [], "dcon": [], "other": []}
    for number in sorted(board.chosen):
        element = board.found[number]
        kind = element.kind if element.kind in chosen else "other"
        chosen[kind].append((element, board.chosen[number]))
    return Routing(tuple(chosen["other"]), tuple(chosen["pin"]),
                   tuple(chosen["gcon"] + chosen["dcon"]))
