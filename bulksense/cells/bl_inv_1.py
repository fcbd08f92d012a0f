# =============================================================================
# bl_inv_1.py: tapless inverter, drive 1, for monitored islands
# =============================================================================

from bulksense import rules
from bulksense.cells.recipe import Pin, Port, Recipe
from bulksense.primitives.geometry import mos_stack, via_stack

# -----------------------------------------------------------------------------
# Sizes and placement (nm)
# -----------------------------------------------------------------------------

WN, WP, L = 740, 1120, 130

ACTIV_LEFT   = 315
NMOS_BOTTOM  = 600
PMOS_BOTTOM  = 2060
POLY_CONTACT = (415, 1700)

A_PAD  = (200, 1520, 560, 1880)
Y_WIDE = (845, 1105)


class Inverter(Recipe):

    def body(self, plan):
        nmos = mos_stack("nmos", 1, WN, L).moved(ACTIV_LEFT, NMOS_BOTTOM)
        pmos = mos_stack("pmos", 1, WP, L).moved(ACTIV_LEFT, PMOS_BOTTOM)
        plan.boxes += nmos.boxes + pmos.boxes

        # one gate stripe from the NMOS end cap to the PMOS end cap
        gate_n = nmos.terminals["gates"][0]
        gate_p = pmos.terminals["gates"][0]
        plan.add("GatPoly", gate_n.left, gate_n.bottom, gate_n.right, gate_p.top)

        # input contact on a poly pad left of the gate
        contact = via_stack("GatPoly", "Metal1").moved(*POLY_CONTACT)
        plan.boxes += contact.boxes
        pad = contact.terminals["GatPoly"][0]
        plan.add("GatPoly", pad.right, pad.bottom, gate_n.right, pad.top)
        a_pin = plan.add("Metal1", *A_PAD)

        # sources to the rails
        source_n = nmos.terminals["d0"][0]
        source_p = pmos.terminals["d0"][0]
        plan.add("Metal1", source_n.left, 0, source_n.right, source_n.top)
        plan.add("Metal1", source_p.left, source_p.bottom, source_p.right, rules.ROW_HEIGHT)

        # output strap, wide enough for a Via1
        drain_n = nmos.terminals["d1"][0]
        drain_p = pmos.terminals["d1"][0]
        y_pin = plan.add("Metal1", Y_WIDE[0], drain_n.bottom, Y_WIDE[1], drain_p.top)

        self.nwell_band(plan)
        self.kit_band(plan, "PMOS implant")
        self.kit_band(plan, "substrate tie implant")
        return [Pin("A", a_pin), Pin("Y", y_pin)], []


RECIPE = Inverter(
    name="bl_inv_1",
    sites=3,
    ports=[
        Port("A", "INPUT"),
        Port("Y", "OUTPUT"),
        Port("VDD", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
        Port("VNW", "INOUT", "SIGNAL"),
        Port("VPW", "INOUT", "SIGNAL"),
    ],
    function="!A",
)
