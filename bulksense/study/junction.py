# =============================================================================
# junction.py: NWell-to-substrate junction of an island
# =============================================================================

import math
from pathlib import Path

import klayout.db as db

from bulksense import rules


class JunctionError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Junction values
# -----------------------------------------------------------------------------

# Neither the SG13G2 Process Specification Rev. 1.2 (section 2, Process
# Control Parameters) nor the SG13G2 Layout Rules Rev. 0.4 gives an
# NWell-to-substrate capacitance. The values come from the kit's only model of
# that junction, the outer diode of the isolbox device in the SG13G2 ngspice
# diode models (isolbox, subcircuit ddnwpsub, models doutcaparea_mod and
# doutcapcorner_mod, PWell:block width 0). The model has no process spread,
# so low and high span the library corners only (tt 1.20 V 25 C, ss 1.08 V
# 125 C, ff 1.32 V -40 C, the NWell reverse biased at VDD), rounded outwards.
# python -m bulksense.study.wellcap prints the value at each corner.
SOURCE = ("SG13G2 ngspice diode models, isolbox device (ddnwpsub junction), "
          "evaluated at the tt, ss and ff library corners")

#                          low      high
AREA_FF_PER_UM2      = (0.0216,  0.0389)
PERIMETER_FF_PER_UM  = (0.330,   0.364)
CORNER_FF_PER_WELL   = (3.61,    3.96)

# The isolbox sidewall includes the nBuLay edge, which lies deeper than the
# bottom of a plain NWell, so the perimeter term is an upper estimate.


def island_junction(area_um2, perimeter_um, wells=1):
    """Low and high junction capacitance (fF) of an island's NWell."""
    for name, value in (("area", area_um2), ("perimeter", perimeter_um), ("wells", wells)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise JunctionError(f"{name} {value!r} must be a finite number, not below zero")
    return tuple(area_um2 * area + perimeter_um * perimeter + wells * corner
                 for area, perimeter, corner in zip(AREA_FF_PER_UM2, PERIMETER_FF_PER_UM,
                                                    CORNER_FF_PER_WELL))


# -----------------------------------------------------------------------------
# NWell of a drawn cell
# -----------------------------------------------------------------------------

def nwell_geometry(gds_path, cell):
    """Merged NWell area (um2) and perimeter (um) of a cell, with its children."""
    path = Path(gds_path)
    if not path.is_file():
        raise JunctionError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise JunctionError(f"{path}: no cell {cell}")
    index = layout.find_layer(*rules.LAYERS["NWell"])
    region = db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index))
    region.merge()
    if region.is_empty():
        raise JunctionError(f"{path}: cell {cell} draws no NWell")
    dbu = layout.dbu
    return region.area() * dbu * dbu, region.perimeter() * dbu
