# =============================================================================
# bl_pbbics.py: bulk current sensor on an island NWell
# =============================================================================

from bulksense.cells.recipe import Port, Recipe

RECIPE = Recipe(
    name="bl_pbbics",
    ports=[
        Port("BULK", "INOUT", "SIGNAL"),
        Port("RESET_N", "INPUT"),
        Port("FLAG_OUT", "OUTPUT"),
        Port("VDD", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
    ],
    island=False,
    stated_sites=82,
)
