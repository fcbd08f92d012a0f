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


# a contact column's Activ keeps Gat.d from every gate beside it, also where
# the column grows a dogbone or is taller than the finger next to it
COLUMN_CLEAR = COLUMN_HALF + nm("Gat.d")


def finger_tracks(length):
    """Tracks between the two contact columns of one finger (always even)."""
    needed = length + 2 * max(COLUMN_CLEAR, nm("Cnt.f") + CONT // 2)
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


VPW_ROW = sum(rules.VPW_TRACK) // 2
VNW_ROW = sum(rules.VNW_TRACK) // 2
ROWS    = rows([VPW_ROW, rules.GATE_ROW, VNW_ROW])


def make_grid(width, phase, island=True):
    vpw, vnw = VPW_ROW, VNW_ROW
    ys = ROWS
    bulk = ((ys.index(vpw), "VPW"), (ys.index(vnw), "VNW")) if island else ()
    return Grid(width, rules.ROW_HEIGHT, phase, tracks(width, phase), ys,
                ys.index(rules.GATE_ROW), bulk)


# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

def row_limits(kind):
    if kind == "nmos":
        return rules.NMOS_LOWEST, rules.NMOS_HIGHEST
    if kind == "pmos":
        return rules.PMOS_BOTTOM, rules.PMOS_HIGHEST
    raise GridError(f"no device row for {kind!r}")


def contact_rows(ys, bottom, top):
    """Grid rows where a contact fits inside Activ from bottom to top."""
    return [j for j, y in enumerate(ys) if y - COLUMN_HALF >= bottom and y + COLUMN_HALF <= top]


def activ_rows(kind, width, ys=None):
    """Bottom and top of a finger's Activ in its row. A finger stands on
    its row's bottom line; one that would hold no contact there is raised
    onto the lowest contact row it can hold."""
    lowest, highest = row_limits(kind)
    if width > highest - lowest:
        raise GridError(f"{kind.upper()} finger of {width} nm does not fit the row "
                        f"({highest - lowest} nm at most)")
    bottom = rules.NMOS_BOTTOM if kind == "nmos" else rules.PMOS_BOTTOM
    bottom = min(bottom, highest - width)
    if ys is None or contact_rows(ys, bottom, bottom + width) or width < 2 * COLUMN_HALF:
        return bottom, bottom + width
    for y in sorted(ys):
        raised = y + COLUMN_HALF - width
        if raised >= bottom and raised + width <= highest:
            return raised, raised + width
    return bottom, bottom + width


def dogbone(kind, bottom, top, ys):
    """Activ of a contact column too short for a contact: grown to the
    nearest contact row that stays inside the device row."""
    if contact_rows(ys, bottom, top):
        return bottom, top
    lowest, highest = row_limits(kind)
    best = None
    for y in ys:
        low, high = min(bottom, y - COLUMN_HALF), max(top, y + COLUMN_HALF)
        if low < lowest or high > highest:
            continue
        if best is None or high - low < best[1] - best[0]:
            best = (low, high)
    if best is None:
        raise GridError(f"{kind.upper()} column from {bottom} to {top} nm has no contact row within reach")
    return best


# poly pad of a contact on the gate row
GATE_PAD = CONT + 2 * nm("Cnt.d")
NECK     = nm("Gat.a")


def necked(kind, top, tracks):
    """A long NMOS gate whose end cap clears the gate row's pads by Gat.b
    stops at its end cap and reaches the gate row by a neck."""
    if kind != "nmos" or tracks <= 2:
        return False
    return top + nm("Gat.c") + nm("Gat.b") <= rules.GATE_ROW - GATE_PAD // 2


def tie_centre(kind):
    track = rules.VPW_TRACK if kind == "ptap" else rules.VNW_TRACK
    return (track[0] + track[1]) // 2
