# =============================================================================
# gds.py: write each recipe as a flat GDS cell
# =============================================================================

from pathlib import Path

import klayout.db as db


def write(recipe, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    recipe.build(layout)
    path = Path(folder) / f"{recipe.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # fixed time stamps, so two builds give the same bytes
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
