# =============================================================================
# island.py: island composition and its NWell junction
# =============================================================================

import math

from bulksense.study import junction as well_junction

# cell widths, um
INVERTER_WIDTH = 1.44
TAPMON_WIDTH   = 0.96
WELLCAP_WIDTH  = 1.92

# monitored inverters served by one bl_wellcap
PER_WELLCAP    = 2
TAPMONS        = 2

# largest island one bl_pbbics watches: the 50 ps strike at the SET threshold of the
# last inverter is flagged at ss up to this many bl_inv_1 (island_size bench of
# signoff/strike_chains.toml, bulksense sensor study, section 5.3)
LARGEST_ISLAND = 6

# NWell band of an island row, um
BAND_LOW       = 1.75
BAND_HIGH      = 4.17
BAND_OVERHANG  = 0.24


def wellcaps(inverters):
    return math.ceil(inverters / PER_WELLCAP)


def row_width(inverters):
    """Island row of the monitored inverters, their capacitors and two tapmon cells, um."""
    return (inverters * INVERTER_WIDTH + wellcaps(inverters) * WELLCAP_WIDTH
            + TAPMONS * TAPMON_WIDTH)


def nwell(inverters):
    """Drawn NWell area (um2) and perimeter (um) of a one-row island."""
    width = row_width(inverters) + 2 * BAND_OVERHANG
    height = BAND_HIGH - BAND_LOW
    return width * height, 2 * (width + height)


def junction(inverters):
    """Low and high NWell junction capacitance of the island, fF."""
    area, perimeter = nwell(inverters)
    return well_junction.island_junction(area, perimeter)
