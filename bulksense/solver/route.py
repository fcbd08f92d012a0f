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
    net:    str
    track:  int
    length: int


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
        x_gate = grid.xs[gate.track]
        for track in (gate.track - 1, gate.track, gate.track + 1):
            if not 0 <= track < len(grid.xs):
                continue
            x = grid.xs[track]
            node = ("M1", track, grid.gate_row)
            metal = centred(x, y, G.M1_WIDTH // 2, G.CONT // 2 + rules.nm("M1.c1"))
            bar = (min(x - pad // 2, x_gate - gate.length // 2), y - pad // 2,
                   max(x + pad // 2, x_gate + gate.length // 2), y + pad // 2)
            cut = centred(x, y, G.CONT // 2, G.CONT // 2)
            found.append(Element(("gcon", gate.track, track), "gcon", (("gate", gate.track), node),
                                 (node,), (("Metal1", metal), ("GatPoly", bar), ("Cont", cut))))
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


def conflicts(found, fixed):
    """Pairwise rules between elements, and between elements and fixed shapes.

    Returns (apart, bridged, same_net, only, banned): pairs that may not
    both be drawn, pairs that need a bridging edge, pairs that must share a
    net, nets each element is held to, and elements that may never be drawn.
    """
    clean = Cleanliness()
    edges_between = {}
    for number, element in enumerate(found):
        if element.kind == "edge":
            edges_between[frozenset(element.nodes)] = number

    items = []
    for number, element in enumerate(found):
        for layer, rect in element.shapes:
            items.append((("e", number), layer, rect))
        for layer, rect in element.access:
            items.append((("a", number), layer, rect))
    for number, shape in enumerate(fixed):
        items.append((("f", number), shape.layer, shape.rect))
    index = Index(items)

    apart, same_net = set(), set()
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
                    banned.add(number)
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
                apart.add(pair)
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
            if options:
                bridged.setdefault(pair, set()).update(options)
            else:
                apart.add(pair)

    return apart, bridged, same_net, only, banned


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def column_spans(problem):
    """Least and greatest column of each net's terminals."""
    spans = {}
    for group in problem.groups:
        for column in group.columns:
            low, high = spans.get(group.net, (column, column))
            spans[group.net] = (min(low, column), max(high, column))
    return spans


def windows(problem):
    count = len(problem.grid.xs)
    return {net: (max(0, low - WINDOW), min(count - 1, high + WINDOW))
            for net, (low, high) in column_spans(problem).items()}


def columns_of(element):
    return {node[1] for node in element.nodes if node[0] in ("M1", "M2")}


def build(problem, found, rules_found, bound=None):
    apart, bridged, same_net, only, banned = rules_found
    grid = problem.grid
    model = cp_model.CpModel()
    window = windows(problem)
    gate_net = {gate.track: gate.net for gate in problem.gates}

    groups_of = {}
    for group in problem.groups:
        groups_of.setdefault(group.net, []).append(group)
    fixed_owner = {}
    for shape in problem.fixed:
        for node in shape.nodes:
            fixed_owner[node] = shape.net
    routed = [net for net in problem.nets
              if len(groups_of.get(net, [])) + (net in problem.pins) >= 2]

    # element variables, one per net the element may carry
    use = {}
    for number, element in enumerate(found):
        if number in banned:
            continue
        nets = set(routed)
        if element.kind == "drop":
            nets &= {element.key[2]}
        if element.kind == "pin":
            nets &= problem.pins
        if element.kind == "gcon":
            nets &= {gate_net.get(element.key[1])}
        if number in only:
            nets &= only[number]
        for node in grid_nodes(element.nodes):
            if node in fixed_owner:
                nets &= {fixed_owner[node]}
        cols = columns_of(element)
        nets = {net for net in nets if net in window and
                all(window[net][0] <= col <= window[net][1] for col in cols)}
        for net in sorted(nets):
            use[number, net] = model.NewBoolVar(f"{element.key}_{net}")

    by_element = {}
    for (number, net), var in use.items():
        by_element.setdefault(number, {})[net] = var

    def used(number):
        return sum(by_element.get(number, {}).values())

    for number, nets in by_element.items():
        if len(nets) > 1:
            model.AddAtMostOne(nets.values())

    # node ownership
    owner = {}
    for number, nets in by_element.items():
        for node in grid_nodes(found[number].nodes):
            for net, var in nets.items():
                if (node, net) not in owner:
                    owner[node, net] = model.NewBoolVar(f"own_{node}_{net}")
                model.AddImplication(var, owner[node, net])
    per_node = {}
    for (node, net), var in owner.items():
        per_node.setdefault(node, []).append((net, var))
    for node, entries in per_node.items():
        if node in fixed_owner:
            for net, var in entries:
                model.Add(var == (1 if net == fixed_owner[node] else 0))
        elif len(entries) > 1:
            model.AddAtMostOne(var for _net, var in entries)

    # via variants and pins at one node: at most one of each
    variants = {}
    for number, element in enumerate(found):
        if element.kind in ("via", "pin") and number in by_element:
            variants.setdefault((element.kind,) + element.key[1:3], []).append(number)
    for numbers in variants.values():
        if len(numbers) > 1:
            model.Add(sum(used(n) for n in numbers) <= 1)

    # pairwise rules
    for first, second in sorted(apart):
        if first in by_element and second in by_element:
            model.Add(used(first) + used(second) <= 1)
    for (first, second), options in sorted(bridged.items(), key=lambda item: str(item[0])):
        fixed_pair = isinstance(second, tuple)
        if first not in by_element or (not fixed_pair and second not in by_element):
            continue
        present = [n for n in sorted(options) if n in by_element]
        bridge = sum(used(n) for n in present) if present else 0
        if fixed_pair:
            model.Add(used(first) <= bridge)
        else:
            model.Add(used(first) + used(second) - 1 <= bridge)
    for first, second in sorted(same_net):
        if first not in by_element or second not in by_element:
            continue
        for net, var in by_element[first].items():
            other = by_element[second].get(net, 0)
            model.Add(var + used(second) - other <= 1)

    # incidence of wires at each node
    incident = {}
    for number, element in enumerate(found):
        if element.kind in ("edge", "drop") and number in by_element:
            for node in element.nodes:
                incident.setdefault(node, []).append(number)

    def wires_at(node, net):
        return sum(by_element[n].get(net, 0) for n in incident.get(node, []))

    # a via and a pin stand on metal of their own net, never alone
    for number, nets in by_element.items():
        element = found[number]
        if element.kind not in ("via", "pin"):
            continue
        for net, var in nets.items():
            for node in grid_nodes(element.nodes):
                if fixed_owner.get(node) == net:
                    continue
                model.Add(wires_at(node, net) >= var)

    # every gate column takes one poly contact, which leaves on a Metal1
    # wire, for the Metal1 area
    contacts = {}
    for number, nets in by_element.items():
        element = found[number]
        if element.kind != "gcon":
            continue
        contacts.setdefault(element.key[1], []).append(number)
        for net, var in nets.items():
            model.Add(wires_at(element.nodes[0], net) >= var)
    for gate in problem.gates:
        if gate.track not in contacts:
            raise RouteError(f"gate column {gate.track} ({gate.net}) has no room for a poly contact")
        model.Add(sum(used(n) for n in contacts[gate.track]) == 1)

    # a Metal2 edge meets another of its net, or a fixed track, for the
    # Metal2 area
    m2 = [n for n in by_element if found[n].key[0] in ("M2v", "M2h")]
    touching = {}
    for number in m2:
        for node in found[number].nodes:
            touching.setdefault(node, []).append(number)
    for number in m2:
        neighbours = {other for node in found[number].nodes for other in touching[node]} - {number}
        for net, var in by_element[number].items():
            if any(fixed_owner.get(node) == net for node in found[number].nodes):
                continue
            model.Add(var <= sum(by_element[n].get(net, 0) for n in sorted(neighbours)))

    contact_nodes = {}
    for number, nets in by_element.items():
        if found[number].kind == "gcon":
            for net in nets:
                contact_nodes.setdefault(net, set()).add(found[number].nodes[0])

    # connectivity: one flow per net from its first group to every other
    links = {}
    for number, element in enumerate(found):
        if element.kind in ("edge", "drop", "via", "pin", "gcon") and number in by_element:
            key = element.key[:3] if element.kind == "via" else element.key
            links.setdefault(key, []).append(number)
    for net in routed:
        groups = list(groups_of.get(net, []))
        supply_nodes = [group.node for group in groups]
        if net in problem.pins:
            supply_nodes.append(("pin", net))
        demand = len(supply_nodes) - 1
        balance = {}

        through = {}
        stubs = []

        def flow_link(ends, usage, name, stub=False):
            forward = model.NewIntVar(0, demand, f"f_{name}_{net}")
            backward = model.NewIntVar(0, demand, f"b_{name}_{net}")
            if usage is not None:
                model.Add(forward + backward <= demand * usage)
                if stub:
                    stubs.append((ends, forward + backward, usage))
                else:
                    model.Add(forward + backward >= usage)
            a, b = ends
            balance.setdefault(a, []).append(-forward + backward)
            balance.setdefault(b, []).append(forward - backward)
            through.setdefault(a, []).append(forward + backward)
            through.setdefault(b, []).append(forward + backward)

        for key, numbers in links.items():
            usage = sum(by_element[n].get(net, 0) for n in numbers)
            if isinstance(usage, int):
                continue
            ends = found[numbers[0]].ends
            if ends[0] == ("pin",):
                ends = (("pin", net), ends[1])
            flow_link(ends, usage, "_".join(map(str, key)), stub=key[0] in ("M1h", "M1v"))
        for group in groups:
            for member in group.members:
                flow_link((group.node, member), None, f"g_{group.node}_{member}")

        # A Metal1 edge carries flow, or hangs as a single stub from a poly
        # contact's node that flow passes through, to give it its area.
        carries = {}
        for ends, flow, usage in stubs:
            held = []
            for node in ends:
                if node not in contact_nodes.get(net, ()):
                    continue
                if node not in carries:
                    carries[node] = model.NewBoolVar(f"carry_{node}_{net}")
                    model.Add(sum(through[node]) >= 2 * carries[node])
                held.append(carries[node])
            model.Add(flow + sum(held) >= usage)

        for node, terms in balance.items():
            if node == supply_nodes[0]:
                model.Add(sum(terms) == -demand)
            elif node in supply_nodes:
                model.Add(sum(terms) == 1)
            else:
                model.Add(sum(terms) == 0)
        for node in supply_nodes:
            if node not in balance:
                raise RouteError(f"{net}: terminal {node} has no wire that can reach it")

    # pins: exactly one for every net that has none drawn
    for net in sorted(problem.pins):
        pads = [by_element[n][net] for n in by_element
                if found[n].kind == "pin" and net in by_element[n]]
        if not pads:
            raise RouteError(f"no place for a pin of {net}")
        model.Add(sum(pads) == 1)

    # wire length and via count, bounded per net
    for net in routed:
        groups = groups_of.get(net, [])
        columns = [c for group in groups for c in group.columns] or [0]
        length = 2 * (max(columns) - min(columns) + len(grid.ys)) + 3 * len(groups) + 4
        wires = [by_element[n][net] for n in by_element
                 if found[n].kind in ("edge", "drop") and net in by_element[n]]
        vias = [by_element[n][net] for n in by_element
                if found[n].kind == "via" and net in by_element[n]]
        if wires:
            model.Add(sum(wires) <= length)
        if vias:
            model.Add(sum(vias) <= 2 * len(groups) + 2)

    # wires and vias of all nets, bounded in sum by the search
    cost = [var for number, nets in by_element.items()
            if found[number].kind in ("edge", "drop", "via") for var in nets.values()]
    if bound is not None and cost:
        model.Add(sum(cost) <= bound)

    return model, use, cost


def lower_bound(problem):
    """Tracks each net must cross, summed over the nets."""
    return sum(high - low for low, high in column_spans(problem).values())


def route(problem, log=None, limits=None, cell=""):
    """A routing whose wires and vias number no more than the least bound
    of a fixed list that admits one, or None when none exists."""
    found = elements(problem.grid) + [element for element in gate_contacts(problem.grid, problem.gates)
                                      if inside_sides(element.shapes, problem.grid.width)]
    rules_found = conflicts(found, problem.fixed)
    extra = limits or {}

    def attempt(bound):
        label = f"{problem.grid.name}, wires and vias {'free' if bound is None else bound}"
        try:
            model, use, cost = build(problem, found, rules_found, bound)
        except RouteError as error:
            # a terminal with no element that can reach it is a proof too
            proven(log, cell, "route", label, str(error), extra.get("limit", LIMIT))
            return None
        solver, stats = solve(model, cell, "route", label, log=log, **extra)
        if stats.status != "OPTIMAL":
            return None
        chosen = {"pin": [], "gcon": [], "other": []}
        for (number, net), var in sorted(use.items(), key=lambda item: (item[0][0], item[0][1])):
            if solver.Value(var):
                kind = found[number].kind
                chosen[kind if kind in chosen else "other"].append((found[number], net))
        routing = Routing(tuple(chosen["other"]), tuple(chosen["pin"]), tuple(chosen["gcon"]))
        return routing, sum(solver.Value(var) for var in cost)

    found_free = attempt(None)
    if found_free is None:
        return None
    routing, total = found_free
    least = lower_bound(problem)
    for step in STEPS:
        bound = least + step
        if bound >= total:
            break
        tighter = attempt(bound)
        if tighter is not None:
            return tighter[0]
    return routing


# slack over the lower bound tried in turn after a free solve
STEPS = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256)
