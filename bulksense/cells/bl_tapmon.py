# =============================================================================
# bl_tapmon.py: island well ties to the Metal2 bulk tracks
# =============================================================================

from bulksense import rules
from bulksense.cells.recipe import Port, Recipe
from bulksense.primitives.geometry import tap_strip, via_stack

# -----------------------------------------------------------------------------
# Placement (nm)
# -----------------------------------------------------------------------------

TIE_LEFT   = 260
TIE_LENGTH = 440
VIA_X      = 480
METAL_X    = (260, 700)

# pSD stem that joins the tie implant to the substrate tie band, kept
# pSD.b clear of the stem of an abutted copy
STEM_X     = (230, 730)


class Tapmon(Recipe):

    def tie(self, plan, kind, track):
        low, high = track
        centre = (low + high) // 2
        strip = tap_strip(kind, TIE_LENGTH)
        activ = strip.boxes[0]
        strip = strip.moved(TIE_LEFT, centre - activ.height // 2)
        plan.boxes += strip.boxes
        via = via_stack("Metal1", "Metal2", endcap="x").moved(VIA_X, centre)
        plan.boxes += [box for box in via.boxes if box.layer == "Via1"]
        landing = via.terminals["Metal1"][0]
        plan.add("Metal1", METAL_X[0], landing.bottom, METAL_X[1], landing.top)
        return strip

    def body(self, plan):
        ptap = self.tie(plan, "ptap", rules.VPW_TRACK)
        self.tie(plan, "ntap", rules.VNW_TRACK)

        implant = [box for box in ptap.boxes if box.layer == "pSD"][0]
        self.kit_band(plan, "substrate tie implant")
        plan.add("pSD", STEM_X[0], 0, STEM_X[1], implant.top)
        self.nwell_band(plan)
        return [], []


RECIPE = Tapmon(
    name="bl_tapmon",
    sites=2,
    ports=[
        Port("VDD", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
        Port("VNW", "INOUT", "SIGNAL"),
        Port("VPW", "INOUT", "SIGNAL"),
    ],
)
