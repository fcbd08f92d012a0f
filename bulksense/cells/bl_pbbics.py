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
    nets=["FLAG", "FLAG_B", "FLAG_INT", "HOLD", "MIR", "N2", "NB", "OUT1", "RST", "S2", "SETP", "TAIL"],
    island=False,
    stated_sites=89,
    ranges=[["XM15", "XM16", "XM17", "XM27", "XM18", "XM19"],
            ["XM22", "XM23", "XM24", "XM21", "XM26", "XM20", "XM25", "XM28"],
            ["XM8", "XM7", "XM9", "XM6", "XM5", "XM12", "XM13", "XM14"],
            ["XM1", "XM2", "XM3", "XM4", "XM10", "XM11"]],
)
