# =============================================================================
# layout.py: shapes of a placed and routed cell
# =============================================================================

from dataclasses import dataclass

from bulksense import rules
from bulksense.primitives.geometry import Box, contact_count, cut_positions, tap_strip
from bulksense.rules import nm
from bulksense.solver import grid as G
from bulksense.solver.route import Fixed, GateColumn, Group, Problem

CONT      = nm("Cnt.a")
CONT_GAP  = nm("Cnt.b")
END_CAP   = nm("Gat.c")


class LayoutError(ValueError):
    pass


@dataclass
class Drawn:
    boxes:  list
    fixed:  list
    groups: list
    gates:  list
    labels: list


def box(layer, rect):
    return Box(layer, *rect)


def covered_rows(grid, bottom, top):
    half = G.M1_WIDTH // 2
    return [j for j, y in enumerate(grid.ys) if bottom + half <= y <= top - half]


# -----------------------------------------------------------------------------
# Devices and ties
# -----------------------------------------------------------------------------

def device_rows(obj):
    return G.activ_rows(obj.kind, obj.finger_width)


def draw_devices(netlist, placement):
    grid = placement.grid
    xs = grid.xs
    drawn = Drawn([], [], [], [], [])
    devices = [obj for obj in netlist.devices]

    # diffusion columns, shared where two devices meet
    columns = {}
    for obj in devices:
        bottom, top = device_rows(obj)
        cols = placement.columns(obj)
        for track, net in cols:
            entry = columns.setdefault((obj.row, track), {"net": net, "rows": []})
            if entry["net"] != net:
                raise LayoutError(f"{netlist.cell}: column {track} of row {obj.row} "
                                  f"holds {entry['net']} and {net}")
            entry["rows"].append((bottom, top))
        left, right = xs[cols[0][0]], xs[cols[-1][0]]
        drawn.boxes.append(box("Activ", (left - G.COLUMN_HALF, bottom, right + G.COLUMN_HALF, top)))

    for (row, track), entry in sorted(columns.items()):
        x = xs[track]
        bottom = min(low for low, _ in entry["rows"])
        top = max(high for _, high in entry["rows"])
        drawn.boxes.append(box("Activ", (x - G.COLUMN_HALF, bottom, x + G.COLUMN_HALF, top)))
        count = contact_count(top - bottom)
        if count < 1:
            raise LayoutError(f"{netlist.cell}: column {track} of row {row} is too narrow for a contact")
        ys = [bottom + y for y in cut_positions(0, top - bottom, count, CONT, CONT_GAP)]
        for y in ys:
            drawn.boxes.append(box("Cont", (x - CONT // 2, y, x + CONT // 2, y + CONT)))
        strip = [x - G.M1_WIDTH // 2, ys[0] - nm("M1.c1"), x + G.M1_WIDTH // 2, ys[-1] + CONT + nm("M1.c1")]
        rows_in = covered_rows(grid, strip[1], strip[3])
        if not rows_in:
            nearest = min(range(len(grid.ys)), key=lambda j: abs(grid.ys[j] - (strip[1] + strip[3]) // 2))
            strip[1] = min(strip[1], grid.ys[nearest] - G.M1_WIDTH // 2)
            strip[3] = max(strip[3], grid.ys[nearest] + G.M1_WIDTH // 2)
            rows_in = [nearest]
        nodes = tuple(("M1", track, j) for j in rows_in)
        drawn.fixed.append(Fixed(entry["net"], "Metal1", tuple(strip), nodes))
        drawn.boxes.append(box("Metal1", strip))
        drawn.groups.append(Group(entry["net"], ("strip", row, track), nodes, (track,)))

    # gates: one poly stripe per finger, joined to a contact on the gate row
    gates = {}
    for obj in devices:
        bottom, top = device_rows(obj)
        for track in placement.gates(obj):
            gates.setdefault(track, []).append((obj, bottom, top))
    y = rules.GATE_ROW
    for track, entries in sorted(gates.items()):
        x = xs[track]
        nets = {obj.gate for obj, _, _ in entries}
        if len(nets) != 1:
            raise LayoutError(f"{netlist.cell}: gate column {track} holds nets {sorted(nets)}")
        net = nets.pop()
        length = max(obj.length for obj, _, _ in entries)
        for obj, bottom, top in entries:
            half = obj.length // 2
            if obj.row == "N":
                stripe = (x - half, bottom - END_CAP, x + half, max(top + END_CAP, y))
            else:
                stripe = (x - half, min(bottom - END_CAP, y), x + half, top + END_CAP)
            drawn.boxes.append(box("GatPoly", stripe))
            drawn.fixed.append(Fixed(net, "GatPoly", stripe))
        drawn.gates.append(GateColumn(net, track, length))
        drawn.groups.append(Group(net, ("gate", track), (), (track,)))

    return drawn
    return drawn


def draw_ties(netlist, placement, drawn):
    grid = placement.grid
    for tie in netlist.ties:
        track = placement.slots[tie.name].start
        x = grid.xs[track]
        y = G.tie_centre(tie.kind)
        strip = tap_strip(tie.kind, G.TIE_LENGTH)
        activ = strip.boxes[0]
        strip = strip.moved(x - G.TIE_HALF, y - activ.height // 2)
        drawn.boxes += strip.boxes

        # Metal1 as tall as a Via1 landing over the whole strip, for M1.d
        metal = (x - G.TIE_HALF, y - G.V1_M1_SIDE, x + G.TIE_HALF, y + G.V1_M1_SIDE)
        drawn.boxes.append(box("Metal1", metal))
        node = ("M1", track, grid.row_of(y))
        drawn.fixed.append(Fixed(tie.net, "Metal1", metal, (node,)))
        drawn.groups.append(Group(tie.net, ("tie", track), (node,), (track,)))
        if tie.kind == "ptap":
            # the tie's implant reaches down to the substrate tie implant,
            # because a gap between them would be narrower than pSD.b
            implant = [b for b in strip.boxes if b.layer == "pSD"][0]
            drawn.boxes.append(box("pSD", (implant.left, 0, implant.right, implant.top)))


# -----------------------------------------------------------------------------
# Routing problem and routed shapes
# -----------------------------------------------------------------------------

def problem(netlist, placement, pinned, rails=("VSS", "VDD")):
    """The routing problem of a placed cell, and the shapes drawn so far."""
    grid = placement.grid
    drawn = draw_devices(netlist, placement)
    draw_ties(netlist, placement, drawn)

    half = rules.RAIL_WIDTH // 2
    for net, y in zip(rails, (0, grid.height)):
        drawn.fixed.append(Fixed(net, "Metal1", (0, y - half, grid.width, y + half)))
        drawn.groups.append(Group(net, ("rail", net), (), ()))
    for row, net in grid.bulk_rows:
        y = grid.ys[row]
        nodes = tuple(("M2", i, row) for i in range(len(grid.xs)))
        drawn.fixed.append(Fixed(net, "Metal2", (0, y - G.M2_WIDTH // 2, grid.width, y + G.M2_WIDTH // 2), nodes))
        drawn.groups.append(Group(net, ("bulk", net), nodes, ()))

    # a net only on its full-width rail or track needs no route
    terminals = {group.net for group in drawn.groups if group.columns}
    groups = [group for group in drawn.groups if group.net in terminals]
    nets = sorted({group.net for group in drawn.groups} | set(netlist.ports))
    pins = {net for net in netlist.ports if net not in pinned}
    return Problem(grid, nets, groups, drawn.fixed, pins, drawn.gates), drawn


def routed_shapes(routing):
    boxes, pins = [], []
    for element, _net in routing.wires:
        boxes += [box(layer, rect) for layer, rect in element.shapes]
    for element, _net in routing.contacts:
        boxes += [box(layer, rect) for layer, rect in element.shapes]
    for element, net in routing.pins:
        pad = box(*element.shapes[0])
        boxes.append(pad)
        pins.append((net, pad))
    return boxes, pins


def inner_labels(netlist, drawn):
    """A text label on one fixed shape of every net that is not a port."""
    labels = []
    seen = set(netlist.ports)
    for shape in drawn.fixed:
        if shape.net in seen or shape.layer != "Metal1":
            continue
        seen.add(shape.net)
        labels.append((shape.net, box(shape.layer, shape.rect)))
    return labels
