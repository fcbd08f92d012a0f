# =============================================================================
# layout.py: shapes of a placed and routed cell
# =============================================================================

from dataclasses import dataclass

from bulksense import rules
from bulksense.primitives.geometry import Box, tap_strip
from bulksense.rules import nm
from bulksense.solver import grid as G
from bulksense.solver.place import is_necked
from bulksense.solver.route import Column, Fixed, GateColumn, Group, Problem

END_CAP = nm("Gat.c")


class LayoutError(ValueError):
    pass


@dataclass
class Drawn:
    boxes:   list
    fixed:   list
    groups:  list
    gates:   list
    columns: list


def box(layer, rect):
    return Box(layer, *rect)


# -----------------------------------------------------------------------------
# Devices and ties
# -----------------------------------------------------------------------------

def device_rows(obj, grid):
    return G.activ_rows(obj.kind, obj.finger_width, grid.ys)


def draw_devices(netlist, placement):
    grid = placement.grid
    xs = grid.xs
    drawn = Drawn([], [], [], [], [])
    devices = list(netlist.devices)

    # device Activ, and the columns each device brings
    columns = {}
    for obj in devices:
        bottom, top = device_rows(obj, grid)
        cols = placement.columns(obj)
        for track, net in cols:
            entry = columns.setdefault((obj.row, track), {"net": net, "rows": [], "kind": obj.kind,
                                                          "contacts": 1})
            if entry["net"] != net:
                raise LayoutError(f"{netlist.cell}: column {track} of row {obj.row} "
                                  f"holds {entry['net']} and {net}")
            entry["rows"].append((bottom, top))
            entry["contacts"] = max(entry["contacts"], netlist.contacts.get(obj.name, 1))
        left, right = xs[cols[0][0]], xs[cols[-1][0]]
        drawn.boxes.append(box("Activ", (left - G.COLUMN_HALF, bottom, right + G.COLUMN_HALF, top)))

    # contact columns, grown to a dogbone where no contact fits
    for (row, track), entry in sorted(columns.items()):
        x = xs[track]
        bottom = min(low for low, _ in entry["rows"])
        top = max(high for _, high in entry["rows"])
        try:
            bottom, top = G.dogbone(entry["kind"], bottom, top, grid.ys)
        except G.GridError as error:
            raise LayoutError(f"{netlist.cell}: column {track} of row {row}: {error}") from None
        drawn.boxes.append(box("Activ", (x - G.COLUMN_HALF, bottom, x + G.COLUMN_HALF, top)))
        rows_in = tuple(G.contact_rows(grid.ys, bottom, top))
        if len(rows_in) < entry["contacts"]:
            raise LayoutError(f"{netlist.cell}: column {track} of row {row} holds "
                              f"{len(rows_in)} contact rows, {entry['contacts']} stated")
        under = tuple(j for j, y in enumerate(grid.ys) if bottom <= y <= top)
        drawn.columns.append(Column(entry["net"], row, track, rows_in, entry["contacts"], under))
        drawn.groups.append(Group(entry["net"], ("col", row, track), (), (track,)))

    # gates: a stripe per finger, up to the gate row or stopped with a neck
    gates = {}
    y = rules.GATE_ROW
    for obj in devices:
        bottom, top = device_rows(obj, grid)
        half = obj.length // 2
        neck = is_necked(obj)
        for finger, track in enumerate(placement.gates(obj)):
            x = xs[track]
            if neck:
                stripe = (x - half, bottom - END_CAP, x + half, top + END_CAP)
                left = x - half
                neck_box = (left, top, left + G.NECK, y)
                drawn.boxes.append(box("GatPoly", neck_box))
                drawn.fixed.append(Fixed(obj.gate, "GatPoly", neck_box))
                reach = (left, left + G.NECK)
                column = placement.necks(obj)[finger]
            else:
                if obj.row == "N":
                    stripe = (x - half, bottom - END_CAP, x + half, max(top + END_CAP, y))
                else:
                    stripe = (x - half, min(bottom - END_CAP, y), x + half, top + END_CAP)
                reach = (x - half, x + half)
                column = track
            drawn.boxes.append(box("GatPoly", stripe))
            drawn.fixed.append(Fixed(obj.gate, "GatPoly", stripe))
            gates.setdefault(column, []).append((obj.gate, reach))

    for track, entries in sorted(gates.items()):
        nets = {net for net, _ in entries}
        if len(nets) != 1:
            raise LayoutError(f"{netlist.cell}: gate column {track} holds nets {sorted(nets)}")
        net = nets.pop()
        left = min(low for _, (low, _high) in entries)
        right = max(high for _, (_low, high) in entries)
        drawn.gates.append(GateColumn(net, track, left, right))
        drawn.groups.append(Group(net, ("gate", track), (), (track,)))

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
    return Problem(grid, nets, groups, drawn.fixed, pins, drawn.gates, drawn.columns), drawn


def routed_shapes(routing):
    """Boxes of the routing, each with its net, and the pin pads."""
    boxes, pins = [], []
    for element, net in routing.wires + routing.contacts:
        boxes += [(box(layer, rect), net) for layer, rect in element.shapes]
    for element, net in routing.pins:
        pad = box(*element.shapes[0])
        boxes.append((pad, net))
        pins.append((net, pad))
    return boxes, pins


def inner_labels(netlist, routed):
    """A text label on the first Metal1 shape of every net that is not a port."""
    labels = []
    seen = set(netlist.ports)
    for shape, net in routed:
        if net in seen or shape.layer != "Metal1":
            continue
        seen.add(net)
        labels.append((net, shape))
    return labels
