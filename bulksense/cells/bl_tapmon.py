# =============================================================================
# bl_tapmon.py: island well ties to the Metal2 bulk tracks
# =============================================================================

from bulksense.cells.recipe import Port, Recipe

RECIPE = Recipe(
    name="bl_tapmon",
    ports=[
        Port("VDD", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
        Port("VNW", "INOUT", "SIGNAL"),
        Port("VPW", "INOUT", "SIGNAL"),
    ],
    ties=(("ptap", "VPW"), ("ntap", "VNW")),
)
