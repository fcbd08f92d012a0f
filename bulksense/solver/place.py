# =============================================================================
# place.py: device columns and flips by CP-SAT
# =============================================================================

from dataclasses import dataclass

from ortools.sat.python import cp_model

from bulksense import rules
from bulksense.solver import grid as G
from bulksense.solver.policy import LIMIT, proven, solve

ROWS = ("N", "P")


@dataclass(frozen=True)
class Slot:
    name:  str
    row:   str
    start: int
    flip:  bool


@dataclass(frozen=True)
class Placement:
    grid:  G.Grid
    slots: dict

    def columns(self, obj):
        """Diffusion columns of an object: (track, net) from left to right."""
        slot = self.slots[obj.name]
        if not hasattr(obj, "fingers"):
            return [(slot.start, obj.net)]
        pitch = G.finger_tracks(obj.length)
        nets = obj.diffusions()
        if slot.flip:
            nets = nets[::-1]
        return [(slot.start + index * pitch, net) for index, net in enumerate(nets)]

    def gates(self, obj):
        slot = self.slots[obj.name]
        if not hasattr(obj, "fingers"):
            return []
        pitch = G.finger_tracks(obj.length)
        return [slot.start + pitch // 2 + index * pitch for index in range(obj.fingers)]

    def necks(self, obj):
        """Gate-row tracks of a necked gate, one per finger at its left end."""
        slot = self.slots[obj.name]
        pitch = G.finger_tracks(obj.length)
        return [slot.start + 1 + index * pitch for index in range(obj.fingers)]


# -----------------------------------------------------------------------------
# Object sizes
# -----------------------------------------------------------------------------

def span_of(obj):
    if hasattr(obj, "fingers"):
        return obj.fingers * G.finger_tracks(obj.length)
    return 0


def is_necked(obj):
    if not hasattr(obj, "fingers"):
        return False
    _bottom, top = G.activ_rows(obj.kind, obj.finger_width, G.ROWS)
    return G.necked(obj.kind, top, G.finger_tracks(obj.length))


def claimed(obj):
    """Gate columns a device claims, counted from its first column: every
    column under its gate, or only the neck's column of a necked gate."""
    step = G.finger_tracks(obj.length) // 2
    if is_necked(obj):
        return [finger * step for finger in range(obj.fingers)]
    return list(range(obj.fingers * step))


def half_of(obj):
    """Activ half length around the outer columns."""
    return G.COLUMN_HALF if hasattr(obj, "fingers") else G.TIE_HALF


def trails(devices):
    """Least number of diffusion trails that hold every device of a row:
    each device is an edge between its end nets, and each connected piece
    of that graph needs half its odd-degree nets in trails, and one at least."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    degree = {}
    for device in devices:
        left, right = end_nets(device, 0)
        degree[left] = degree.get(left, 0) + 1
        degree[right] = degree.get(right, 0) + 1
        parent[find(left)] = find(right)
    odd = {}
    for net, count in degree.items():
        odd.setdefault(find(net), 0)
        odd[find(net)] += count % 2
    return sum(max(1, count // 2) for count in odd.values())


def tracks_needed(netlist):
    """Least number of tracks: each row packed into its fewest diffusion
    trails, and every gate net given as many gate columns as it needs in
    its busier row."""
    needed = 1
    for row in ROWS:
        objects = [obj for obj in netlist.objects if obj.row == row]
        devices = [obj for obj in objects if hasattr(obj, "fingers")]
        ties = len(objects) - len(devices)
        if not objects:
            continue
        pieces = (trails(devices) if devices else 0) + ties
        total = sum(span_of(obj) for obj in objects)
        needed = max(needed, total + 2 * (pieces - 1) + 1)

    columns = {}
    for device in netlist.devices:
        entry = columns.setdefault(device.gate, {"N": 0, "P": 0})
        entry[device.row] += 2 * len(claimed(device))
    gates = sum(max(entry.values()) for entry in columns.values())
    return max(needed, gates + 1)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def end_nets(obj, flip):
    if not hasattr(obj, "fingers"):
        return obj.net, obj.net
    nets = obj.diffusions()
    if flip:
        nets = nets[::-1]
    return nets[0], nets[-1]


def chain(objects):
    """Objects of one row in an order that walks shared diffusion nets,
    each new trail starting on a net of odd degree where there is one."""
    left = list(objects)
    order = []
    current = None
    while left:
        pick = None
        if current is not None:
            pick = next((obj for obj in left if current in end_nets(obj, 0)), None)
        if pick is None:
            degree = {}
            for obj in left:
                for net in end_nets(obj, 0):
                    degree[net] = degree.get(net, 0) + 1
            odd = [obj for obj in left if any(degree[net] % 2 for net in end_nets(obj, 0))]
            pick = (odd or left)[0]
            first, last = end_nets(pick, 0)
            current = first if degree[first] % 2 or not degree[last] % 2 else last
        left.remove(pick)
        order.append(pick)
        first, last = end_nets(pick, 0)
        current = last if current == first else first
    return order


def chain_order(netlist):
    devices = [obj for obj in netlist.objects if hasattr(obj, "fingers")]
    ties = [obj for obj in netlist.objects if not hasattr(obj, "fingers")]
    return (chain([obj for obj in devices if obj.row == "N"]) +
            chain([obj for obj in devices if obj.row == "P"]) + ties)


def boundaries(grid, parity):
    """Diffusion boundaries: every second track, starting at the parity."""
    return list(range(parity, len(grid.xs), 2))


def allowed_starts(obj, grid, parity):
    """Boundary indices where an object's first diffusion column may stand."""
    tracks = boundaries(grid, parity)
    keep = rules.SIDE_KEEPOUT["Activ"] + half_of(obj)
    width = span_of(obj)
    starts = []
    for index, track in enumerate(tracks):
        last = track + width
        if last >= len(grid.xs):
            break
        if grid.xs[track] >= keep and grid.xs[last] <= grid.width - keep:
            starts.append(index)
    return starts


def local_devices(netlist, net):
    """Devices of a net that joins only diffusions of one row, and the
    boundaries of slack they are given: none for two devices that can meet
    on it, one per further device otherwise. Ports, tie nets and gate nets
    are not local."""
    if net in netlist.ports or any(tie.net == net for tie in netlist.ties):
        return [], 0
    devices = [obj for obj in netlist.devices if net in (obj.drain, obj.source, obj.gate)]
    if len(devices) < 2 or any(obj.gate == net for obj in devices):
        return [], 0
    if len({obj.row for obj in devices}) != 1:
        return [], 0
    if len(devices) == 2:
        at_end = all(net in end_nets(obj, 0) for obj in devices)
        return devices, 0 if at_end else 1
    return devices, len(devices) - 1


# nets that may cross one diffusion boundary: the Metal2 rows of a row
# height on the Metal2 pitch
CROSSING = 5


def build(netlist, grid, fixed_nets=(), parity=0, crossing_bound=CROSSING, local=False):
    """Column assignment: each device starts at one diffusion boundary of
    its row, each boundary holds one net, each gate column one gate net."""
    model = cp_model.CpModel()
    tracks = boundaries(grid, parity)
    count = len(tracks)
    columns = count - 1
    objects = netlist.objects
    nets = sorted({net for net in netlist.terminal_nets()})

    at = {}
    flip = {}
    for obj in objects:
        starts = allowed_starts(obj, grid, parity)
        if not starts:
            return None
        at[obj.name] = {b: model.NewBoolVar(f"at_{obj.name}_{b}") for b in starts}
        model.AddExactlyOne(at[obj.name].values())
        flip[obj.name] = model.NewBoolVar(f"flip_{obj.name}")
        if not hasattr(obj, "fingers") or obj.fingers % 2 == 0:
            model.Add(flip[obj.name] == 0)

    holds = {(row, b, net): model.NewBoolVar(f"net_{row}_{b}_{net}")
             for row in ROWS for b in range(count) for net in nets}
    for row in ROWS:
        for b in range(count):
            model.AddAtMostOne(holds[row, b, net] for net in nets)

    gate_nets = sorted({obj.gate for obj in netlist.devices})
    gated = {(c, net): model.NewBoolVar(f"gate_{c}_{net}") for c in range(columns) for net in gate_nets}
    for c in range(columns):
        model.AddAtMostOne(gated[c, net] for net in gate_nets)

    cover = {(row, c): [] for row in ROWS for c in range(columns)}
    for obj in objects:
        if not hasattr(obj, "fingers"):
            continue
        step = G.finger_tracks(obj.length) // 2
        unflipped = obj.diffusions()
        claims = claimed(obj)
        for b, literal in at[obj.name].items():
            for c in range(b, b + obj.fingers * step):
                cover[obj.row, c].append(literal)
            for offset in claims:
                model.AddImplication(literal, gated[b + offset, obj.gate])
            for finger in range(obj.fingers + 1):
                boundary = b + finger * step
                plain, turned = unflipped[finger], unflipped[obj.fingers - finger]
                if plain == turned:
                    model.AddImplication(literal, holds[obj.row, boundary, plain])
                else:
                    model.AddBoolOr([literal.Not(), flip[obj.name], holds[obj.row, boundary, plain]])
                    model.AddBoolOr([literal.Not(), flip[obj.name].Not(), holds[obj.row, boundary, turned]])
    for literals in cover.values():
        if len(literals) > 1:
            model.AddAtMostOne(literals)

    # a tie stands alone, both gate columns beside it empty in its row
    for row in ROWS:
        ties = [obj for obj in objects if obj.row == row and not hasattr(obj, "fingers")]
        for b in range(count):
            here = [at[tie.name][b] for tie in ties if b in at[tie.name]]
            if len(here) > 1:
                model.AddAtMostOne(here)
        for tie in ties:
            for b, literal in at[tie.name].items():
                model.AddImplication(literal, holds[row, b, tie.net])
                for c in (b - 1, b):
                    if 0 <= c < columns and cover[row, c]:
                        model.Add(sum(cover[row, c]) == 0).OnlyEnforceIf(literal)

    # ranges of the recipe stand left to right, meeting at most on a shared
    # diffusion boundary
    for index, (left, right) in enumerate(zip(netlist.ranges, netlist.ranges[1:])):
        cut = model.NewIntVar(0, count - 1, f"cut_{index}")
        for name in left:
            last = span_of(netlist.device(name)) // 2
            model.Add(sum(b * literal for b, literal in at[name].items()) + last <= cut)
        for name in right:
            model.Add(sum(b * literal for b, literal in at[name].items()) >= cut)

    # At a stated width, local nets keep their devices side by side, so that
    # their wire stays short and leaves the rows above to the nets that
    # pass. The window is not a rule, so a width search goes without it.
    for net in nets if local else ():
        devices, slack = local_devices(netlist, net)
        if not devices:
            continue
        window = sum(span_of(obj) for obj in devices) // 2 + slack
        low = model.NewIntVar(0, count - 1, f"window_{net}")
        for obj in devices:
            start = sum(b * literal for b, literal in at[obj.name].items())
            model.Add(start >= low)
            model.Add(start + span_of(obj) // 2 <= low + window)

    # net spans in tracks, bounded in sum
    spans = []
    ends = {}
    for net in nets:
        if net in fixed_nets:
            continue
        places = {}
        terminals = 0
        for obj in objects:
            rows_of_net = []
            if hasattr(obj, "fingers"):
                if net in obj.diffusions():
                    rows_of_net.append(obj.row)
                if obj.gate == net:
                    terminals += 1
                    for c in range(columns):
                        places[gated[c, net].Index()] = (gated[c, net], 2 * c + 1)
            elif obj.net == net:
                rows_of_net.append(obj.row)
            terminals += len(rows_of_net)
            for row in rows_of_net:
                for b in range(count):
                    places[holds[row, b, net].Index()] = (holds[row, b, net], 2 * b)
        if terminals < 2:
            continue
        least = model.NewIntVar(0, 2 * count, f"least_{net}")
        most = model.NewIntVar(0, 2 * count, f"most_{net}")
        for literal, position in places.values():
            model.Add(least <= position).OnlyEnforceIf(literal)
            model.Add(most >= position).OnlyEnforceIf(literal)
        spans.append(most - least)
        ends[net] = (least, most)

    # nets crossing each boundary, bounded by the Metal2 rows there
    for b in range(1, count - 1):
        position = 2 * b
        crossing = []
        for net, (least, most) in sorted(ends.items()):
            before = model.NewBoolVar(f"before_{net}_{b}")
            after = model.NewBoolVar(f"after_{net}_{b}")
            model.Add(least >= position).OnlyEnforceIf(before.Not())
            model.Add(most <= position).OnlyEnforceIf(after.Not())
            cross = model.NewBoolVar(f"cross_{net}_{b}")
            model.Add(cross >= before + after - 1)
            crossing.append(cross)
        if crossing:
            model.Add(sum(crossing) <= crossing_bound)

    # A loose bound: nets may spread over half the cell on average. Tighter
    # bounds were tried as a search and needed proofs that did not close.
    if spans:
        model.Add(sum(spans) <= len(spans) * (len(grid.xs) - 1) // 2)

    # objects are taken boundary by boundary from the left, in chain order,
    # which finds a packing far sooner than the default search on wide cells
    literals = []
    for b in range(count):
        for obj in chain_order(netlist):
            if b in at[obj.name]:
                literals.append(at[obj.name][b])
    model.AddDecisionStrategy(literals, cp_model.CHOOSE_FIRST, cp_model.SELECT_MAX_VALUE)

    return model, at, flip, spans, tracks


def place(netlist, grid, fixed_nets=(), log=None, limits=None, local=False):
    """A placement on the grid, or None when it is proven too narrow; with
    local, the devices of each local net stand side by side."""
    extra = limits or {}
    for parity in (0, 1):
        label = f"{grid.name}, parity {parity}"
        built = build(netlist, grid, fixed_nets, parity, local=local)
        if built is None:
            proven(log, netlist.cell, "place", label, "an object has no column inside the sides",
                   extra.get("limit", LIMIT))
            continue
        model, at, flip, _spans, tracks = built
        solver, stats = solve(model, netlist.cell, "place", label, log=log, fixed_search=True, **extra)
        if stats.status != "OPTIMAL":
            continue
        slots = {}
        for obj in netlist.objects:
            boundary = next(b for b, literal in at[obj.name].items() if solver.Value(literal))
            slots[obj.name] = Slot(obj.name, obj.row, tracks[boundary],
                                   bool(solver.Value(flip[obj.name])))
        return Placement(grid, slots)
    return None
