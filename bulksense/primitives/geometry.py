# =============================================================================
# geometry.py: shape plans of the MOS stack, ties and via stack
# =============================================================================

from dataclasses import dataclass, field

from bulksense.rules import nm

# -----------------------------------------------------------------------------
# Common
# -----------------------------------------------------------------------------


class ParameterError(ValueError):
    pass


@dataclass
class Box:
    layer:  str
    left:   int
    bottom: int
    right:  int
    top:    int

    def moved(self, dx, dy):
        return Box(self.layer, self.left + dx, self.bottom + dy,
                   self.right + dx, self.top + dy)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


@dataclass
class Plan:
    boxes:     list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)

    def add(self, layer, left, bottom, right, top):
        box = Box(layer, left, bottom, right, top)
        self.boxes.append(box)
        return box

    def moved(self, dx, dy):
        return Plan([b.moved(dx, dy) for b in self.boxes],
                    {name: [b.moved(dx, dy) for b in boxes]
                     for name, boxes in self.terminals.items()})


def _require(condition, parameter, message):
    if not condition:
        raise ParameterError(f"{parameter}: {message}")


def _grid(parameter, value):
    _require(isinstance(value, int), parameter, f"must be a whole number of nm, got {value!r}")
    _require(value % 5 == 0, parameter, f"{value} nm is off the 5 nm grid")


def contact_count(length, pitch_space=None):
    """Contacts of width Cnt.a that fit in a diffusion of this length."""
    space = pitch_space if pitch_space is not None else nm("Cnt.b")
    usable = length - 2 * nm("Cnt.c")
    return max(0, (usable + space) // (nm("Cnt.a") + space))


def cut_positions(start, length, count, size, space):
    """Cuts of one size and spacing, centred in a length, on the grid."""
    used = count * size + (count - 1) * space
    first = start + (length - used) // 2
    first -= first % 5
    return [first + i * (size + space) for i in range(count)]


# -----------------------------------------------------------------------------
# MOS stack
# -----------------------------------------------------------------------------

MOS_TYPES = ("nmos", "pmos")


def mos_stack(kind, fingers, width, length, contacts=None):
    """Plan of a MOS stack with its Activ at x >= 0, y in [0, width].

    contacts holds one flag per diffusion (fingers + 1); an uncontacted
    inner diffusion is shared at the least poly spacing.
    """
    _require(kind in MOS_TYPES, "type", f"must be one of {MOS_TYPES}, got {kind!r}")
    _require(isinstance(fingers, int) and fingers >= 1, "fingers",
             f"must be at least 1, got {fingers!r}")
    _grid("W", width)
    _grid("L", length)
    _require(length >= nm("Gat.a"), "L", f"{length} nm is below Gat.a ({nm('Gat.a')} nm)")
    least_width = 2 * nm("Cnt.c") + nm("Cnt.a")
    _require(width >= least_width, "W",
             f"{width} nm is below the least contacted width ({least_width} nm)")
    if contacts is None:
        contacts = [True] * (fingers + 1)
    _require(len(contacts) == fingers + 1, "contacts",
             f"needs {fingers + 1} flags, got {len(contacts)}")
    _require(contacts[0] and contacts[-1], "contacts", "the outer diffusions must be contacted")

    plan = Plan()
    cont = nm("Cnt.a")
    to_gate = nm("Cnt.f")
    edge = nm("Cnt.c") + cont + to_gate

    # diffusion columns and gates along x
    x = 0
    gates = []
    columns = []
    for index in range(fingers + 1):
        if index == 0:
            columns.append(nm("Cnt.c"))
            x = edge
        else:
            gates.append(x)
            x += length
            if index == fingers:
                columns.append(x + to_gate)
                x += to_gate + cont + nm("Cnt.c")
            elif contacts[index]:
                columns.append(x + to_gate)
                x += 2 * to_gate + cont
            else:
                columns.append(None)
                x += nm("Gat.b")
    activ_length = x

    plan.add("Activ", 0, 0, activ_length, width)
    for gate_left in gates:
        plan.add("GatPoly", gate_left, -nm("Gat.c"), gate_left + length, width + nm("Gat.c"))

    # contacts and their Metal1
    count = contact_count(width)
    ys = cut_positions(0, width, count, cont, nm("Cnt.b"))
    for index, column in enumerate(columns):
        if column is None:
            plan.terminals[f"d{index}"] = []
            continue
        for y in ys:
            plan.add("Cont", column, y, column + cont, y + cont)
        metal = plan.add("Metal1", column, ys[0] - nm("M1.c1"),
                         column + cont, ys[-1] + cont + nm("M1.c1"))
        plan.terminals[f"d{index}"] = [metal]
    plan.terminals["gates"] = [b for b in plan.boxes if b.layer == "GatPoly"]

    # implant and well
    if kind == "pmos":
        psd = max(nm("pSD.c"), nm("pSD.i"))
        plan.add("pSD", -psd, -psd, activ_length + psd, width + psd)
        well = nm("NW.c")
        plan.add("NWell", -well, -well, activ_length + well, width + well)
    return plan


# -----------------------------------------------------------------------------
# Tap strip
# -----------------------------------------------------------------------------

TAP_TYPES = ("ptap", "ntap")


def tap_strip(kind, length, pitch=None):
    """Plan of a tie strip with its Activ at x in [0, length], y >= 0."""
    _require(kind in TAP_TYPES, "type", f"must be one of {TAP_TYPES}, got {kind!r}")
    _grid("length", length)
    cont = nm("Cnt.a")
    height = 2 * nm("Cnt.c") + cont
    least = height
    _require(length >= least, "length", f"{length} nm is below the least tie length ({least} nm)")
    _require(length * height >= nm("Act.d"), "length",
             f"{length} nm gives an Activ area below Act.d")
    space = nm("Cnt.b") if pitch is None else pitch - cont
    _require(space >= nm("Cnt.b"), "pitch", f"contact pitch below Cnt.a + Cnt.b")

    plan = Plan()
    plan.add("Activ", 0, 0, length, height)
    count = contact_count(length, space)
    xs = cut_positions(0, length, count, cont, space)
    y = nm("Cnt.c")
    for x in xs:
        plan.add("Cont", x, y, x + cont, y + cont)
    metal = plan.add("Metal1", xs[0] - nm("M1.c1"), y, xs[-1] + cont + nm("M1.c1"), y + cont)
    plan.terminals["tie"] = [metal]
    if kind == "ptap":
        enclosure = nm("pSD.c1")
        plan.add("pSD", -enclosure, -enclosure, length + enclosure, height + enclosure)
    else:
        enclosure = nm("NW.e")
        plan.add("NWell", -enclosure, -enclosure, length + enclosure, height + enclosure)
    return plan


# -----------------------------------------------------------------------------
# Rail tie
# -----------------------------------------------------------------------------


def rail_tie(length, height, pitch, side):
    """Plan of a tie strip centred on y = 0, its Activ at x in [0, length].

    The Activ runs to both ends, where it joins the strip of an abutted
    cell; the contacts stand at the pitch, at least side from either end.
    """
    for parameter, value in (("length", length), ("height", height),
                             ("pitch", pitch), ("side", side)):
        _grid(parameter, value)
    cont = nm("Cnt.a")
    least_height = 2 * nm("Cnt.c") + cont
    _require(height >= least_height, "height",
             f"{height} nm is below the least tie height ({least_height} nm)")
    _require(height % 10 == 0, "height", f"{height} nm cannot be centred on the 5 nm grid")
    _require(pitch >= cont + nm("Cnt.b"), "pitch", f"{pitch} nm is below Cnt.a + Cnt.b")
    half_space = -(-nm("Cnt.b") // 2)
    _require(side >= half_space, "side",
             f"{side} nm is below half of Cnt.b ({half_space} nm), so contacts of "
             "abutted strips would come too close")
    _require(side >= nm("Cnt.c"), "side", f"{side} nm is below Cnt.c ({nm('Cnt.c')} nm)")
    least_length = 2 * side + cont
    _require(length >= least_length, "length",
             f"{length} nm holds no contact {side} nm from both ends")
    _require(length * height >= nm("Act.d"), "length",
             f"{length} nm gives an Activ area below Act.d")

    plan = Plan()
    half = height // 2
    activ = plan.add("Activ", 0, -half, length, half)
    count = (length - least_length) // pitch + 1
    for x in cut_positions(0, length, count, cont, pitch - cont):
        plan.add("Cont", x, -cont // 2, x + cont, cont // 2)
    plan.terminals["tie"] = [activ]
    return plan


# -----------------------------------------------------------------------------
# Via stack
# -----------------------------------------------------------------------------

# cut layer, cut size and spacing, and the enclosures of bottom and top
VIA_LAYERS = {
    ("Activ", "Metal1"):   ("Cont", "Cnt.a", "Cnt.b", ("Cnt.c", "Cnt.c"), ("M1.c", "M1.c1")),
    ("GatPoly", "Metal1"): ("Cont", "Cnt.a", "Cnt.b", ("Cnt.d", "Cnt.d"), ("M1.c", "M1.c1")),
    ("Metal1", "Metal2"):  ("Via1", "V1.a",  "V1.b",  ("V1.c", "V1.c1"),  ("M2.c", "M2.c1")),
}


def via_stack(bottom, top, rows=1, columns=1, endcap="x"):
    """Plan of a via array centred on (0, 0); end caps lie along endcap."""
    _require((bottom, top) in VIA_LAYERS, "bottom/top",
             f"no via from {bottom!r} to {top!r}; known: {sorted(VIA_LAYERS)}")
    _require(isinstance(rows, int) and rows >= 1, "rows", f"must be at least 1, got {rows!r}")
    _require(isinstance(columns, int) and columns >= 1, "columns",
             f"must be at least 1, got {columns!r}")
    _require(endcap in ("x", "y"), "endcap", f"must be 'x' or 'y', got {endcap!r}")
    cut_layer, size_rule, space_rule, bottom_rules, top_rules = VIA_LAYERS[(bottom, top)]
    size, space = nm(size_rule), nm(space_rule)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left, low = -(span_x // 2), -(span_y // 2)
    left -= left % 5
    low -= low % 5

    plan = Plan()
    for row in range(rows):
        for column in range(columns):
            x = left + column * (size + space)
            y = low + row * (size + space)
            plan.add(cut_layer, x, y, x + size, y + size)
    for layer, (side, cap) in ((bottom, bottom_rules), (top, top_rules)):
        ex, ey = (nm(cap), nm(side)) if endcap == "x" else (nm(side), nm(cap))
        box = plan.add(layer, left - ex, low - ey, left + span_x + ex, low + span_y + ey)
        plan.terminals[layer] = [box]
    return plan
