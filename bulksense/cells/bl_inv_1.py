# =============================================================================
# bl_inv_1.py: tapless inverter, drive 1, for monitored islands
# =============================================================================

from bulksense.cells.recipe import Port, Recipe

RECIPE = Recipe(
    name="bl_inv_1",
    ports=[
        Port("A", "INPUT"),
        Port("Y", "OUTPUT"),
        Port("VDD", "INOUT", "POWER"),
        Port("VSS", "INOUT", "GROUND"),
        Port("VNW", "INOUT", "SIGNAL"),
        Port("VPW", "INOUT", "SIGNAL"),
    ],
    contacts={"MN0": 2, "MP0": 2},
    function="!A",
    peer="sg13g2_inv_1",
)
