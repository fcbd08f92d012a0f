# =============================================================================
# __init__.py: recipes of the library cells, in build order
# =============================================================================

from bulksense.cells import bl_inv_1, bl_tapmon

RECIPES = {
    recipe.name: recipe
    for recipe in (bl_inv_1.RECIPE, bl_tapmon.RECIPE)
}
