# =============================================================================
# rules.py: SG13G2 layout rules and row template of the library
# =============================================================================

from dataclasses import dataclass

GRID_NM = 5

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.txt": (8, 25),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.txt": (10, 25),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

PIN_PURPOSE = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin"}
TEXT_PURPOSE = {"Metal1": "Metal1.txt", "Metal2": "Metal2.txt"}

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

# Values are in nm, areas in nm2. A max rule (kind "reach") is a largest
# allowed distance; every other kind is a least value.

KINDS = ("width", "space", "enclosure", "extension", "area", "reach")


@dataclass(frozen=True)
class Rule:
    name:   str
    kind:   str
    layers: tuple
    value:  int
    about:  str = ""


RULES = [
    Rule("NW.a",   "width",     ("NWell",),             620),
    Rule("NW.b",   "space",     ("NWell",),             620,  "same net"),
    Rule("NW.b1",  "space",     ("NWell",),            1800,  "different nets"),
    Rule("NW.c",   "enclosure", ("NWell", "P+Activ"),   310),
    Rule("NW.d",   "space",     ("NWell", "N+Activ"),   310),
    Rule("NW.e",   "enclosure", ("NWell", "N+Activ"),   240,  "NWell tie"),
    Rule("NW.f",   "space",     ("NWell", "P+Activ"),   240,  "substrate tie"),
    Rule("Act.a",  "width",     ("Activ",),             150),
    Rule("Act.b",  "space",     ("Activ",),             210),
    Rule("Act.d",  "area",      ("Activ",),          122000),
    Rule("Gat.a",  "width",     ("GatPoly",),           130),
    Rule("Gat.b",  "space",     ("GatPoly",),           180),
    Rule("Gat.c",  "extension", ("GatPoly", "Activ"),   180,  "end cap"),
    Rule("Gat.d",  "space",     ("GatPoly", "Activ"),    70),
    Rule("Gat.e",  "area",      ("GatPoly",),         90000),
    Rule("pSD.a",  "width",     ("pSD",),               310),
    Rule("pSD.b",  "space",     ("pSD",),               310),
    Rule("pSD.c",  "enclosure", ("pSD", "P+Activ"),     180,  "in NWell"),
    Rule("pSD.c1", "enclosure", ("pSD", "P+Activ"),      30,  "in PWell"),
    Rule("pSD.d",  "space",     ("pSD", "N+Activ"),     180,  "in PWell"),
    Rule("pSD.d1", "space",     ("pSD", "N+Activ"),      30,  "in NWell"),
    Rule("pSD.i",  "enclosure", ("pSD", "PFET gate"),   300),
    Rule("pSD.j",  "space",     ("pSD", "NFET gate"),   300),
    Rule("pSD.k",  "area",      ("pSD",),            250000),
    Rule("Cnt.a",  "width",     ("Cont",),              160,  "also the largest"),
    Rule("Cnt.b",  "space",     ("Cont",),              180),
    Rule("Cnt.c",  "enclosure", ("Activ", "Cont"),       70),
    Rule("Cnt.d",  "enclosure", ("GatPoly", "Cont"),     70),
    Rule("Cnt.e",  "space",     ("Cont", "Activ"),      140,  "Cont on GatPoly"),
    Rule("Cnt.f",  "space",     ("Cont", "GatPoly"),    110,  "Cont on Activ"),
    Rule("Cnt.g1", "space",     ("pSD", "Cont"),         90,  "Cont on nSD-Activ"),
    Rule("Cnt.g2", "enclosure", ("pSD", "Cont"),         90,  "Cont on pSD-Activ"),
    Rule("M1.a",   "width",     ("Metal1",),            160),
    Rule("M1.b",   "space",     ("Metal1",),            180),
    Rule("M1.c",   "enclosure", ("Metal1", "Cont"),       0),
    Rule("M1.c1",  "enclosure", ("Metal1", "Cont"),      50,  "end cap"),
    Rule("M1.d",   "area",      ("Metal1",),          90000),
    Rule("M1.e",   "space",     ("Metal1",),            220,  "beside a wide line"),
    Rule("V1.a",   "width",     ("Via1",),              190,  "also the largest"),
    Rule("V1.b",   "space",     ("Via1",),              220),
    Rule("V1.c",   "enclosure", ("Metal1", "Via1"),      10),
    Rule("V1.c1",  "enclosure", ("Metal1", "Via1"),      50,  "end cap"),
    Rule("M2.a",   "width",     ("Metal2",),            200),
    Rule("M2.b",   "space",     ("Metal2",),            210),
    Rule("M2.c",   "enclosure", ("Metal2", "Via1"),       5),
    Rule("M2.c1",  "enclosure", ("Metal2", "Via1"),      50,  "end cap"),
    Rule("M2.d",   "area",      ("Metal2",),         144000),
    Rule("M2.e",   "space",     ("Metal2",),            240,  "beside a wide line"),
    Rule("LU.a",   "reach",     ("P+Activ", "NWell tie"),     20000),
    Rule("LU.b",   "reach",     ("N+Activ", "substrate tie"), 20000),
]

# A wide line is wider than this, and the rule holds where an edge runs
# beside it for more than the run.
WIDE_LINE = {"M1.e": (300, 1000), "M2.e": (390, 1000)}

_BY_NAME = {rule.name: rule for rule in RULES}


def rule(name):
    try:
        return _BY_NAME[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the rule table") from None


def nm(name):
    return rule(name).value


def um(name):
    return rule(name).value / 1000.0


# -----------------------------------------------------------------------------
# Row template
# -----------------------------------------------------------------------------

# Kit values (row, site, rail) are read back from the kit's LEF by a test.
# All numbers in nm.

ROW_HEIGHT    = 3780
SITE_WIDTH    = 480
RAIL_WIDTH    = 440
SITE_2H       = ("bl_site_2h", 480, 7560)

NWELL_BAND    = (1750, 4170)
NWELL_OVER_X  = 240

KIT_BANDS = {
    "substrate tie strip":   ("Activ", (-150, 150),  0),
    "substrate tie implant": ("pSD",   (-180, 180),  70),
    "NWell tie strip":       ("Activ", (3630, 3930), 0),
    "PMOS implant":          ("pSD",   (1760, 3600), 70),
}

# The tie strips of a tapped cell lie on the kit's strip bands and run to
# both sides, so that they join a neighbour's strip: stopping at the Activ
# keep-out would leave 0.105 um to a kit cell's strip, below Act.b. Their
# contacts stand one in each site, as the kit's do at 0.16 um from a side,
# and keep half of Cnt.b from a side at least.
TIE_CONT_PITCH     = SITE_WIDTH
KIT_TIE_CONT_SIDE  = 160
TIE_CONT_KEEPOUT   = max(-(-nm("Cnt.b") // 2), nm("Cnt.b") - KIT_TIE_CONT_SIDE)

# bulk tracks on Metal2: y ranges, placed so that a Via1 on Metal1 kept
# M1.b clear of the rail can land on them
VPW_TRACK     = (410, 610)
VNW_TRACK     = (3170, 3370)

# well break and the kit's worst NWell overhang past a cell side
WELLBREAK_WIDTH     = 2400
KIT_NWELL_OVERHANG  = 300

# least distance between drain diffusions of a DICE pair
D_PAIR = 3000

# -----------------------------------------------------------------------------
# Device rows of a single-height cell
# -----------------------------------------------------------------------------

# NMOS Activ keeps pSD.j from the substrate tie implant and NW.d from the
# NWell band; PMOS Activ keeps NW.c inside the band and pSD.i inside the PMOS
# implant. Devices stand on their row's bottom line where they fit.
NMOS_BOTTOM      = 600
NMOS_LOWEST      = KIT_BANDS["substrate tie implant"][1][1] + nm("pSD.j")
NMOS_HIGHEST     = NWELL_BAND[0] - nm("NW.d")
PMOS_BOTTOM      = NWELL_BAND[0] + nm("NW.c")
PMOS_HIGHEST     = KIT_BANDS["PMOS implant"][1][1] - nm("pSD.i")

# every gate column takes its poly contact on this line, between the rows
GATE_ROW         = 1700

# least distance of each layer from a cell side: half the layer's spacing,
# so that a cell abuts its own mirror image, and no less than the spacing
# minus the kit's nearest shape (Activ 0.11, GatPoly 0.105, Metal1 0.105 um)
SIDE_KEEPOUT = {
    "Activ":   105,
    "GatPoly":  90,
    "Metal1":   90,
    "Metal2":  105,
}
KIT_SIDE_NEAREST = {
    "Activ":   110,
    "GatPoly": 105,
    "Metal1":  105,
}
