# =============================================================================
# recipe.py: row template and drawing of a library cell
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bulksense import cdl, rules
from bulksense.primitives.geometry import Box, Plan, rail_tie
from bulksense.primitives.pcells import draw, layer_index

SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"

BULK_PORTS = ("VNW", "VPW")

# rail that holds the body of each device type in a tapped cell, by the
# ending of the model name
TAPPED_BODY = {
    "nmos": "VSS",
    "pmos": "VDD",
}


class RecipeError(ValueError):
    pass


@dataclass
class Port:
    name:      str
    direction: str
    use:       str = "SIGNAL"


@dataclass
class Pin:
    net:   str
    box:   Box


@dataclass
class Recipe:
    name:     str
    ports:    list
    nets:     list = field(default_factory=list)
    island:   bool = True
    function: str = ""
    peer:     str = ""
    ties:     tuple = ()
    schematic: str = ""
    contacts: dict = field(default_factory=dict)
    stated_sites: int = 0
    ranges:   list = field(default_factory=list)
    _solution: object = field(default=None, repr=False, compare=False)

    # -------------------------------------------------------------------------
    # Solved layout
    # -------------------------------------------------------------------------

    @property
    def schematic_path(self):
        return Path(self.schematic) if self.schematic else SCHEMATICS / f"{self.name}.cdl"

    def solve(self, limits=None):
        from bulksense.solver.generate import generate
        self._solution = generate(self, limits=limits)
        return self._solution

    def solution(self):
        if self._solution is None:
            self.solve()
        return self._solution

    @property
    def width(self):
        return self.solution().width

    @property
    def sites(self):
        return self.width // rules.SITE_WIDTH

    @property
    def port_names(self):
        return [port.name for port in self.ports]

    # -------------------------------------------------------------------------
    # Template
    # -------------------------------------------------------------------------

    def template(self):
        width, height = self.width, rules.ROW_HEIGHT
        half_rail = rules.RAIL_WIDTH // 2
        plan = Plan()
        pins = [
            Pin("VSS", plan.add("Metal1", 0, -half_rail, width, half_rail)),
            Pin("VDD", plan.add("Metal1", 0, height - half_rail, width, height + half_rail)),
        ]
        plan.add("prBoundary", 0, 0, width, height)
        if self.island:
            low, high = rules.VPW_TRACK
            pins.append(Pin("VPW", plan.add("Metal2", 0, low, width, high)))
            low, high = rules.VNW_TRACK
            pins.append(Pin("VNW", plan.add("Metal2", 0, low, width, high)))
        else:
            self.rail_ties(plan)
        return plan, pins

    def rail_ties(self, plan):
        for band in ("substrate tie strip", "NWell tie strip"):
            _layer, (low, high), _over = rules.KIT_BANDS[band]
            strip = rail_tie(self.width, high - low, rules.TIE_CONT_PITCH, rules.TIE_CONT_KEEPOUT)
            plan.boxes += strip.moved(0, (low + high) // 2).boxes

    def nwell_band(self, plan):
        low, high = rules.NWELL_BAND
        plan.add("NWell", -rules.NWELL_OVER_X, low, self.width + rules.NWELL_OVER_X, high)

    def kit_band(self, plan, band):
        layer, (low, high), over = rules.KIT_BANDS[band]
        plan.add(layer, -over, low, self.width + over, high)

    # -------------------------------------------------------------------------
    # Cell body, from the solver
    # -------------------------------------------------------------------------

    def body(self, plan):
        """Add the cell's devices and wires; return (pins, labels)."""
        solution = self.solution()
        plan.boxes += solution.boxes + [shape for shape, _net in solution.routed]
        self.nwell_band(plan)
        self.kit_band(plan, "substrate tie implant")
        if any(box.layer == "GatPoly" for box in solution.boxes):
            self.kit_band(plan, "PMOS implant")
        return [Pin(net, pad) for net, pad in solution.pins], solution.labels

    # -------------------------------------------------------------------------
    # Checks and drawing
    # -------------------------------------------------------------------------

    def check_tapped(self):
        bulk = [name for name in self.port_names if name in BULK_PORTS]
        if bulk:
            raise RecipeError(f"{self.name}: a tapped cell ties its wells to the rails, "
                              f"so it has no port {', '.join(bulk)}")
        subcircuit = cdl.read(self.schematic_path, self.name)
        for words in subcircuit.devices:
            if len(words) < 6:
                continue
            name, body, model = words[0], words[4], words[5]
            rail = TAPPED_BODY.get(model.rsplit("_", 1)[-1])
            if rail and body != rail:
                raise RecipeError(f"{self.name}: {name} ({model}) has its body on {body}, "
                                  f"a tapped cell holds it on {rail}")

    def resolve(self):
        if not self.island:
            self.check_tapped()
        plan, pins = self.template()
        body_pins, labels = self.body(plan)
        pins = pins + body_pins
        known = set(self.port_names) | set(self.nets)
        for pin in pins:
            if pin.net not in known:
                raise RecipeError(f"{self.name}: pin on unknown net {pin.net!r}")
            if pin.net not in self.port_names:
                raise RecipeError(f"{self.name}: pin on {pin.net!r}, which is not a port")
        for net, _box in labels:
            if net not in known:
                raise RecipeError(f"{self.name}: label on unknown net {net!r}")
        missing = set(self.port_names) - {pin.net for pin in pins}
        if missing:
            raise RecipeError(f"{self.name}: ports without a pin: {sorted(missing)}")
        return plan, pins, labels

    def draw(self, cell):
        plan, pins, labels = self.resolve()
        layout = cell.layout()
        draw(plan, cell, layout)
        for pin in pins:
            layer = pin.box.layer
            pin_layer = layer_index(layout, rules.PIN_PURPOSE[layer])
            shape = db.Box(pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)
            cell.shapes(pin_layer).insert(shape)
            cell.shapes(pin_layer).insert(db.Text(pin.net, db.Trans(shape.center())))
        for net, box in labels:
            text_layer = layer_index(layout, rules.TEXT_PURPOSE[box.layer])
            centre = db.Box(box.left, box.bottom, box.right, box.top).center()
            cell.shapes(text_layer).insert(db.Text(net, db.Trans(centre)))
        return cell

    def build(self, layout):
        cell = layout.create_cell(self.name)
        self.draw(cell)
        return cell
