# =============================================================================
# grid.py: tracks, rows and drawing values of the in-cell solver
# =============================================================================

import math
from dataclasses import dataclass

from bulksense import rules
from bulksense.rules import nm

# -----------------------------------------------------------------------------
# Values the solver draws with
# -----------------------------------------------------------------------------

M1_WIDTH  = nm("M1.a")
M1_SPACE  = nm("M1.b")
M2_WIDTH  = nm("M2.a")
M2_SPACE  = nm("M2.b")
VIA_SIZE  = nm("V1.a")
VIA_SPACE = nm("V1.b")
CONT      = nm("Cnt.a")

SPACE = {"Metal1": M1_SPACE, "Metal2": M2_SPACE, "Via1": VIA_SPACE,
         "GatPoly": nm("Gat.b"), "Cont": nm("Cnt.b")}

# track pitch: one wire and one space of Metal1
PITCH = M1_WIDTH + M1_SPACE

# half sizes of a Via1 landing, side and end cap
V1_M1_SIDE = VIA_SIZE // 2 + nm("V1.c")
V1_M1_CAP  = VIA_SIZE // 2 + nm("V1.c1")
V1_M2_SIDE = VIA_SIZE // 2 + nm("M2.c")
V1_M2_CAP  = VIA_SIZE // 2 + nm("M2.c1")

# Activ half length around a contact column, and around a tie
COLUMN_HALF = CONT // 2 + nm("Cnt.c")
TIE_LENGTH  = 440
TIE_HALF    = TIE_LENGTH // 2


class GridError(ValueError):
    pass


def finger_tracks(length):
    """Tracks between the two contact columns of one finger (always even)."""
    needed = length + 2 * nm("Cnt.f") + CONT
    return 2 * math.ceil(needed / (2 * PITCH))


# -----------------------------------------------------------------------------
# Tracks and rows
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    width:     int
    height:    int
    phase:     int
    xs:        tuple
    ys:        tuple
    gate_row:  int
    bulk_rows: tuple

    @property
    def name(self):
        return f"{self.width / 1000:g} um, phase {self.phase}"

    def row_of(self, y):
        return self.ys.index(y)


def tracks(width, phase):
    """Track centres, symmetric about the cell middle: phase 0 puts a track
    on the middle, phase 1 puts the middle between two tracks."""
    middle = width // 2
    offset = 0 if phase == 0 else PITCH // 2
    keep = rules.SIDE_KEEPOUT["Metal1"] + M1_WIDTH // 2
    xs = []
    x = middle - offset
    while x >= keep:
        xs.append(x)
        x -= PITCH
    x = middle - offset + PITCH
    while x <= width - keep:
        xs.append(x)
        x += PITCH
    return tuple(sorted(xs))


def rows(anchors, pitch=PITCH):
    """Rows from each anchor upward at the pitch; a row that would come
    nearer than the pitch to the next anchor is left out."""
    anchors = sorted(anchors)
    ys = []
    for low, high in zip(anchors, anchors[1:]):
        y = low
        while high - y >= pitch or y == low:
            ys.append(y)
            y += pitch
    ys.append(anchors[-1])
    return tuple(ys)


def make_grid(width, phase, island=True):
    low = rules.VPW_TRACK
    high = rules.VNW_TRACK
    vpw = (low[0] + low[1]) // 2
    vnw = (high[0] + high[1]) // 2
    ys = rows([vpw, rules.GATE_ROW, vnw])
    bulk = ((ys.index(vpw), "VPW"), (ys.index(vnw), "VNW")) if island else ()
    return Grid(width, rules.ROW_HEIGHT, phase, tracks(width, phase), ys,
                ys.index(rules.GATE_ROW), bulk)


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

def activ_rows(kind, width):
    """Bottom and top of a finger's Activ in its row."""
    if kind == "nmos":
        bottom = rules.NMOS_BOTTOM
        if bottom + width > rules.NMOS_HIGHEST:
            bottom = rules.NMOS_HIGHEST - width
        if bottom < rules.NMOS_LOWEST:
            raise GridError(f"NMOS finger of {width} nm does not fit the row "
                            f"({rules.NMOS_HIGHEST - rules.NMOS_LOWEST} nm at most)")
        return bottom, bottom + width
    if kind == "pmos":
        top = rules.PMOS_BOTTOM + width
        if top > rules.PMOS_HIGHEST:
            raise GridError(f"PMOS finger of {width} nm does not fit the row "
                            f"({rules.PMOS_HIGHEST - rules.PMOS_BOTTOM} nm at most)")
        return rules.PMOS_BOTTOM, top
    raise GridError(f"no device row for {kind!r}")


def tie_centre(kind):
    track = rules.VPW_TRACK if kind == "ptap" else rules.VNW_TRACK
    return (track[0] + track[1]) // 2
