# =============================================================================
# bl_wellcap.py: island well capacitor from VNW to VSS
# =============================================================================

from bulksense.cells.recipe import Port, Recipe

RECIPE = Recipe(
    name="bl_wellcap",
    ports=[
        Port("VDD", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
        Port("VNW", "INOUT", "SIGNAL"),
        Port("VPW", "INOUT", "SIGNAL"),
    ],
)
