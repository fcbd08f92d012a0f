# =============================================================================
# __init__.py: recipes of the library cells, in build order
# =============================================================================

from bulksense.cells import bl_inv_1, bl_pbbics, bl_tapmon, bl_wellcap

RECIPES = {
    recipe.name: recipe
    for recipe in (bl_inv_1.RECIPE, bl_tapmon.RECIPE, bl_wellcap.RECIPE, bl_pbbics.RECIPE)
}
