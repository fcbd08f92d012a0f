# =============================================================================
# test_grid_cases.py: grid features of the solver against check-layout
# =============================================================================

import copy
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bulksense import rules
from bulksense.cells import RECIPES
from bulksense.cells.recipe import Port, Recipe
from bulksense.rules import LAYERS, nm
from bulksense.solver import checker, route
from bulksense.solver import grid as G
from bulksense.solver import netlist as N
from bulksense.solver.generate import WIDEST
from bulksense.solver.place import is_necked
from bulksense.writers import gds, lef
from test_checker import write_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "grid_cases.cdl"
STEP = rules.GRID_NM
SIDES = ("left", "bottom", "right", "top")

PORTS = [Port("D", "INOUT"), Port("G", "INPUT"),
         Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

BUILT = ("grid_pmos_l500", "grid_pmos_l2000", "grid_split", "grid_split_widest",
         "grid_neck", "grid_neck_beside", "grid_neck_highest", "grid_dogbone")

# -----------------------------------------------------------------------------
# Listed misses
# -----------------------------------------------------------------------------

# (case, reason): cases that show a fault of the solver
KNOWN_MISSES = []

MISSES = dict(KNOWN_MISSES)

# The layout follows Python's string hash, so each build runs in a fresh
# interpreter under one of these seeds. The step cases read the first; each
# other one showed a floating piece in one case at least.
SEEDS = (0, 5, 17, 23, 31, 48)


def marks(case):
    if case not in MISSES:
        return []
    return [pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSES[case]}")]


def listed(case, *values):
    return pytest.param(*values, id=case, marks=marks(case))


def known(case):
    """A test that stands on KNOWN_MISSES under its case name."""
    def marked(test):
        for mark in marks(case):
            test = mark(test)
        return test
    return marked


def test_known_misses_name_cases():
    names = ({f"split-{kind}" for kind in WIDEST} | {"repeat"}
             | {f"{name}@{seed}" for name in BUILT for seed in SEEDS})
    assert set(MISSES) <= names
    assert len(MISSES) == len(KNOWN_MISSES)


# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------

def recipe_of(name, schematic=SCHEMATIC):
    return Recipe(name=name, ports=copy.deepcopy(PORTS), island=False, schematic=str(schematic))


def netlist_of(name):
    recipe = recipe_of(name)
    return N.read(recipe.schematic_path, name, recipe.port_names, widest=WIDEST)


def build_at(seed, folder, names=BUILT):
    """Build cases in a fresh interpreter under one string hash seed."""
    environment = dict(os.environ, PYTHONHASHSEED=str(seed), PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, __file__, str(folder), *names], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finished(builds):
    folders = {}
    for seed, (folder, process) in builds.items():
        out, _err = process.communicate()
        assert process.returncode == 0, f"hash seed {seed}: {out}"
        folders[seed] = folder
    return folders


@pytest.fixture(scope="module")
def seeded(tmp_path_factory):
    builds = {}
    for seed in SEEDS:
        folder = tmp_path_factory.mktemp(f"seed{seed}")
        builds[seed] = (folder, build_at(seed, folder))
    return finished(builds)


@pytest.fixture(scope="module")
def built(seeded):
    def path(name):
        return seeded[SEEDS[0]] / f"{name}.gds"
    return path


def violations(path):
    return [violation for report in checker.check_file(path) for violation in report.violations]


def one_step_past(violation):
    """Whether a violation measures one grid step short of its rule; the
    end cap rows state only the sides that fall short."""
    if "least" not in violation.message:
        return True
    limit = nm(violation.rule)
    return f"{(limit - STEP) / 1000:.3f} um, least {limit / 1000:.3f} um" in violation.message


# -----------------------------------------------------------------------------
# Shapes of a built cell
# -----------------------------------------------------------------------------

class Drawn:
    """A built cell read back as boxes per layer, to move one edge by a grid
    step and write the cell again."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def boxes(self, layer):
        boxes = []
        for shape in self.shapes(layer).each():
            assert shape.is_box(), f"{layer} shape {shape} is not a box"
            boxes.append(shape.box)
        return boxes

    def region(self, layer):
        return db.Region(self.shapes(layer)).merged()

    def replace(self, layer, change):
        """Redraw a layer with change(box) for each box; returns how many changed."""
        boxes = self.boxes(layer)
        self.shapes(layer).clear()
        changed = 0
        for box in boxes:
            new = change(box)
            changed += new != box
            self.shapes(layer).insert(new)
        return changed

    def write(self, path):
        self.layout.write(str(path))
        return path

    # contacts and gates

    def contacts(self, on):
        """Contacts on diffusion or on GatPoly, leaving out the rail ties."""
        width = self.cell.bbox().width()
        ties = db.Region()
        for band in ("substrate tie strip", "NWell tie strip"):
            _layer, (low, high), _over = rules.KIT_BANDS[band]
            ties.insert(db.Box(-width, low, 2 * width, high))
        base = self.region(on)
        if on == "Activ":
            base -= self.region("GatPoly")
        return [cut for cut in self.boxes("Cont")
                if (db.Region(cut) & ties).is_empty() and not (db.Region(cut) & base).is_empty()]

    def gates(self):
        return [polygon.bbox() for polygon in (self.region("GatPoly") & self.region("Activ")).each()]


def edge_of(box, side):
    return {"left": box.left, "bottom": box.bottom, "right": box.right, "top": box.top}[side]


def span_of(box, side):
    return (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)


def strip(box, side, depth):
    """The band of a given depth outside one side of a box."""
    if side == "left":
        return db.Box(box.left - depth, box.bottom, box.left, box.top)
    if side == "right":
        return db.Box(box.right, box.bottom, box.right + depth, box.top)
    if side == "bottom":
        return db.Box(box.left, box.bottom - depth, box.right, box.bottom)
    return db.Box(box.left, box.top, box.right, box.top + depth)


def margin(region, box, side, most=4000):
    """How far a layer reaches past one side of a box, over the box's span."""
    depth = 0
    while depth < most and (db.Region(strip(box, side, depth + STEP)) - region).is_empty():
        depth += STEP
    return depth


def clearance(region, box, side, most=4000):
    """How far one side of a box stands from a layer, over the box's span."""
    depth = 0
    while depth < most and (db.Region(strip(box, side, depth + STEP)) & region).is_empty():
        depth += STEP
    return depth


def moved(box, side, by):
    """The box with one side moved outward by `by` (inward when negative)."""
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if side == "left":
        left -= by
    elif side == "right":
        right += by
    elif side == "bottom":
        bottom -= by
    else:
        top += by
    return db.Box(left, bottom, right, top)


def move_side(drawn, layer, side, at, span, by):
    """Move every box side of a layer that lies on the line `at` over the span."""
    def change(box):
        low, high = span_of(box, side)
        if edge_of(box, side) != at or high <= span[0] or low >= span[1]:
            return box
        return moved(box, side, by)
    count = drawn.replace(layer, change)
    assert count, f"no {layer} side {side} at {at}"


def tight(drawn, layer, targets, value, sides=SIDES):
    """The first (target, side) where a layer reaches exactly value past the target."""
    region = drawn.region(layer)
    for target in targets:
        for side in sides:
            if margin(region, target, side) == value:
                return target, side
    raise AssertionError(f"no {layer} reaching exactly {value} nm past any of {targets}")


def shorten(drawn, layer, targets, value, sides=SIDES):
    """Pull the layer in by a grid step where it reaches exactly value past a target."""
    target, side = tight(drawn, layer, targets, value, sides)
    out = edge_of(target, side) + (value if side in ("right", "top") else -value)
    move_side(drawn, layer, side, out, span_of(target, side), -STEP)


# -----------------------------------------------------------------------------
# One step past each rule
# -----------------------------------------------------------------------------

def contact_end_cap(drawn):
    shorten(drawn, "Metal1", drawn.contacts("Activ"), nm("M1.c1"))


def contact_enclosure(drawn):
    shorten(drawn, "Activ", drawn.contacts("Activ"), nm("Cnt.c"))


def poly_pad(drawn):
    shorten(drawn, "GatPoly", drawn.contacts("GatPoly"), nm("Cnt.d"))


def gate_end_cap(drawn, sides=("bottom", "top")):
    shorten(drawn, "GatPoly", drawn.gates(), nm("Gat.c"), sides)


def finger_side(drawn, side):
    gate = drawn.gates()[0]
    move_side(drawn, "Activ", side, edge_of(gate, side), span_of(gate, side), STEP)


def dogbone_cuts(drawn):
    gates = drawn.gates()
    bottom = min(gate.bottom for gate in gates)
    top = max(gate.top for gate in gates)
    cuts = [cut for cut in drawn.contacts("Activ") if cut.top > top or cut.bottom < bottom]
    assert cuts, "no contact beyond its finger"
    return cuts


def dogbone_enclosure(drawn):
    cut = dogbone_cuts(drawn)[0]
    side = "top" if cut.top > max(gate.top for gate in drawn.gates()) else "bottom"
    shorten(drawn, "Activ", [cut], nm("Cnt.c"), (side,))


def dogbone_toward_gate(drawn):
    cut = dogbone_cuts(drawn)[0]
    gate = min(drawn.gates(), key=lambda box: abs(box.center().x - cut.center().x))
    side = "right" if gate.center().x > cut.center().x else "left"
    column = [box for box in drawn.boxes("Activ") if box.contains(cut.center())
              and box.top >= cut.top + nm("Cnt.c") and box.bottom <= cut.bottom - nm("Cnt.c")
              and box.width() == 2 * G.COLUMN_HALF]
    assert column, f"no column Activ around {cut}"
    move_side(drawn, "Activ", side, edge_of(column[0], side), span_of(column[0], side), STEP)


def necks(drawn):
    boxes = [box for box in drawn.boxes("GatPoly") if box.width() == G.NECK and box.top == rules.GATE_ROW]
    assert boxes, "no neck"
    return boxes


def neck_narrower(drawn):
    neck = necks(drawn)[0]
    move_side(drawn, "GatPoly", "right", neck.right, span_of(neck, "right"), -STEP)


def neck_toward_column(drawn):
    neck = necks(drawn)[0]
    activ = drawn.region("Activ")
    sides = [side for side in ("left", "right") if clearance(activ, neck, side) == nm("Gat.d")]
    assert sides, f"no Activ at Gat.d beside the neck {neck}"
    shift = -STEP if sides[0] == "left" else STEP
    assert drawn.replace("GatPoly", lambda box: box.moved(shift, 0) if box == neck else box) == 1


STEPS = [
    # contacted long PMOS: the column contact, its Metal1 end cap, the poly
    # pad, the gate's end cap past the finger, and the finger on its row's
    # bottom line inside NWell and the PMOS implant
    ("grid_pmos_l500", "Cnt.c", contact_enclosure),
    ("grid_pmos_l500", "M1.c1", contact_end_cap),
    ("grid_pmos_l500", "Cnt.d", poly_pad),
    ("grid_pmos_l500", "Gat.c", gate_end_cap),
    ("grid_pmos_l500", "NW.c", lambda drawn: finger_side(drawn, "bottom")),
    ("grid_pmos_l500", "pSD.i", lambda drawn: finger_side(drawn, "bottom")),
    ("grid_pmos_l2000", "Cnt.c", contact_enclosure),
    ("grid_pmos_l2000", "M1.c1", contact_end_cap),
    ("grid_pmos_l2000", "Cnt.d", poly_pad),
    ("grid_pmos_l2000", "Gat.c", gate_end_cap),
    ("grid_pmos_l2000", "NW.c", lambda drawn: finger_side(drawn, "bottom")),
    ("grid_pmos_l2000", "pSD.i", lambda drawn: finger_side(drawn, "bottom")),

    # split fingers share their middle column, so their Activ is one piece
    # and Act.b does not apply; the widest fingers fill the NMOS row
    ("grid_split", "Cnt.c", contact_enclosure),
    ("grid_split", "M1.c1", contact_end_cap),
    ("grid_split", "Gat.c", gate_end_cap),
    ("grid_split_widest", "NW.d", lambda drawn: finger_side(drawn, "top")),
    ("grid_split_widest", "pSD.j", lambda drawn: finger_side(drawn, "bottom")),

    # necks: the stripe stopped at its end cap, the neck's width, the pad
    # it reaches, and its space to the dogbone beside it
    ("grid_neck", "Gat.c", lambda drawn: gate_end_cap(drawn, ("top",))),
    ("grid_neck", "Gat.a", neck_narrower),
    ("grid_neck", "Cnt.d", poly_pad),
    ("grid_neck_highest", "Gat.a", neck_narrower),
    ("grid_neck_beside", "Gat.d", neck_toward_column),

    # dogbones: the grown Activ around the contact, its space to the gate,
    # and the contact's Metal1 end cap
    ("grid_dogbone", "Cnt.c", dogbone_enclosure),
    ("grid_dogbone", "Gat.d", dogbone_toward_gate),
    ("grid_dogbone", "M1.c1", contact_end_cap),
]


# -----------------------------------------------------------------------------
# Cases built by the solver
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", BUILT)
def test_case_is_clean(name, built):
    reports = checker.check_file(built(name))
    assert [violation.line() for report in reports for violation in report.violations] == []
    assert [note for report in reports for note in report.notes] == []


CLEAN_AT = [listed(f"{name}@{seed}", name, seed) for seed in SEEDS[1:] for name in BUILT]


@pytest.mark.parametrize("name, seed", CLEAN_AT)
def test_case_is_clean_at_every_hash_seed(name, seed, seeded):
    assert [violation.line() for violation in violations(seeded[seed] / f"{name}.gds")] == []


@known("repeat")
def test_builds_repeat_whatever_the_hash_seed(seeded):
    first = {name: (seeded[SEEDS[0]] / f"{name}.gds").read_bytes() for name in BUILT}
    changed = sorted({f"{name} at seed {seed}" for seed in SEEDS[1:] for name in BUILT
                      if (seeded[seed] / f"{name}.gds").read_bytes() != first[name]})
    assert changed == []


@pytest.mark.parametrize("name, length", [("grid_pmos_l500", 500), ("grid_pmos_l2000", 2000)])
def test_long_pmos_is_contacted(name, length, built):
    device, = netlist_of(name).devices
    assert (device.kind, device.length, device.body, device.fingers) == ("pmos", length, "VDD", 1)
    drawn = Drawn(built(name))
    gate, = drawn.gates()
    assert gate.width() == length
    assert len(drawn.contacts("Activ")) >= 2
    assert len(drawn.contacts("GatPoly")) == 1


def test_wide_nmos_is_split(built):
    device, = netlist_of("grid_split").devices
    assert (device.fingers, device.finger_width) == (2, 750)
    assert device.diffusions() == ["VSS", "D", "VSS"]
    gates = Drawn(built("grid_split")).gates()
    assert [(gate.height(), gate.width()) for gate in gates] == [(750, 130)] * 2


def test_widest_fingers_fill_the_nmos_row(built):
    device, = netlist_of("grid_split_widest").devices
    assert (device.fingers, device.finger_width) == (2, WIDEST["nmos"])
    gates = Drawn(built("grid_split_widest")).gates()
    assert {(gate.bottom, gate.top) for gate in gates} == {(rules.NMOS_LOWEST, rules.NMOS_HIGHEST)}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_past_the_widest_takes_two_fingers(kind):
    # the least width past the widest that halves on the grid
    widest = WIDEST[kind]
    single = N.Device("M0", kind, "D", "G", "S", "B", widest, 130, 1)
    assert N.split(single, WIDEST).fingers == 1
    assert N.split(dataclasses.replace(single, width=widest + 2 * STEP), WIDEST).fingers == 2


def test_split_fingers_keep_the_least_activ_width():
    device = N.Device("M0", "pmos", "D", "G", "S", "B", WIDEST["pmos"] + STEP, 130, 1)
    split = N.split(device, WIDEST)
    assert (split.fingers, split.finger_width) == (3, 415)
    assert split.finger_width >= nm("Act.a")


def test_width_with_no_split_on_the_grid_is_refused():
    # 965 nm splits into 193 fingers of 5 nm only, far below Act.a
    device = N.Device("M0", "nmos", "D", "G", "S", "B", WIDEST["nmos"] + STEP, 130, 1)
    with pytest.raises(N.NetlistError, match="does not split into fingers"):
        N.split(device, WIDEST)


def test_long_nmos_is_necked(built):
    device, = netlist_of("grid_neck").devices
    assert is_necked(device)
    drawn = Drawn(built("grid_neck"))
    gate, = drawn.gates()
    poly = drawn.region("GatPoly")
    between = db.Box(0, gate.top + nm("Gat.c"), drawn.cell.bbox().right, rules.GATE_ROW - G.GATE_PAD // 2)
    pieces = [polygon.bbox() for polygon in (poly & db.Region(between)).each()]
    assert [(piece.width(), piece.bottom, piece.top) for piece in pieces] == [
        (G.NECK, between.bottom, between.top)]
    joined = poly.interacting(db.Region(gate))
    assert joined.count() == 1 and joined.bbox().top >= rules.GATE_ROW
    assert not (joined & db.Region(drawn.contacts("GatPoly"))).is_empty()


def test_neck_stops_one_step_past_the_pads():
    # the highest necked finger leaves Gat.b between its end cap and the pads
    device, = netlist_of("grid_neck_highest").devices
    _bottom, top = G.activ_rows("nmos", device.finger_width, G.ROWS)
    assert top + nm("Gat.c") + nm("Gat.b") == rules.GATE_ROW - G.GATE_PAD // 2
    assert is_necked(device)
    assert not is_necked(dataclasses.replace(device, width=device.width + STEP))


def test_short_gate_is_not_necked():
    device, = netlist_of("grid_dogbone").devices
    assert G.finger_tracks(device.length) == 2
    assert not is_necked(device)


def test_narrow_column_grows_a_dogbone(built):
    device, = netlist_of("grid_dogbone").devices
    assert device.finger_width == 150
    drawn = Drawn(built("grid_dogbone"))
    gate, = drawn.gates()
    assert gate.height() == 150
    for cut in dogbone_cuts(drawn):
        top = cut.top + margin(drawn.region("Activ"), cut, "top")
        assert top == cut.top + nm("Cnt.c")
        assert top > gate.top


# -----------------------------------------------------------------------------
# One step past each rule
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, rule, step", STEPS, ids=[f"{name}-{rule}" for name, rule, _step in STEPS])
def test_one_step_past_is_reported(name, rule, step, built, tmp_path):
    drawn = Drawn(built(name))
    step(drawn)
    lines = [violation.line() for violation in violations(drawn.write(tmp_path / f"{name}.gds"))
             if violation.rule == rule and one_step_past(violation)]
    assert lines, f"{rule} one step past is not reported"


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_missing_case_fails():
    with pytest.raises(N.NetlistError, match="no subcircuit grid_absent"):
        netlist_of("grid_absent")


def test_garbled_case_fails(tmp_path):
    text = SCHEMATIC.read_text().replace("w=1.5u", "w=1.5q")
    (tmp_path / "grid_cases.cdl").write_text(text)
    with pytest.raises(N.NetlistError, match="cannot read the length"):
        recipe_of("grid_split", tmp_path / "grid_cases.cdl").solve()


# -----------------------------------------------------------------------------
# Seam between two wires
# -----------------------------------------------------------------------------

def wire(x, length=1000):
    return ("Metal1", (x - G.M1_WIDTH // 2, 0, x + G.M1_WIDTH // 2, length))


@pytest.mark.parametrize("gap, expected", [(G.M1_SPACE, []), (G.M1_SPACE - STEP, ["M1.b"])])
def test_wires_of_two_nets_at_the_space(gap, expected, tmp_path):
    # adjacent tracks stand exactly M1.b apart
    assert G.PITCH - G.M1_WIDTH == G.M1_SPACE
    second = G.M1_WIDTH + gap
    texts = [("Metal1.pin", "A", 0, 500), ("Metal1.pin", "B", second, 500)]
    reported = violations(write_cell(tmp_path, "SEAM", [wire(0), wire(second)], texts))
    assert [violation.rule for violation in reported] == expected
    assert all(one_step_past(violation) for violation in reported)


@pytest.mark.parametrize("joined", [True, False])
def test_joining_wire_left_open(joined, tmp_path):
    far = 2 * G.PITCH
    boxes = [wire(0), wire(far)]
    if joined:
        boxes.append(("Metal1", (0, 420, far, 420 + G.M1_WIDTH)))
    texts = [("Metal1.pin", "A", 0, 200), ("Metal1.txt", "A", far, 200)]
    messages = [violation.message for violation in violations(write_cell(tmp_path, "SEAM", boxes, texts))]
    assert messages == ([] if joined else ["A is open, 2 separate pieces carry it"])


# -----------------------------------------------------------------------------
# Metal2 L-turn on adjacent rows
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def turn():
    """Two Metal2 legs whose ends stand diagonally under M2.b on adjacent
    rows, and the two edges that turn the corner between them."""
    grid = G.make_grid(4 * rules.SITE_WIDTH, 0, island=False)
    elements = route.elements(grid)
    number = {element.key: index for index, element in enumerate(elements)}
    column, row = 2, 0
    legs = (number[("M2h", column - 1, row)], number[("M2v", column + 1, row + 1)])
    corner = (number[("M2h", column, row)], number[("M2v", column + 1, row)])
    return grid, elements, route.conflicts(elements, []), legs, corner


def board_of(grid, elements, conflicts):
    clash, at_node = route.clashes(elements, conflicts)
    problem = route.Problem(grid, ["A", "B"], [], [], set())
    return route.Board(problem, elements, conflicts, clash, at_node)


def metal2(elements, numbers):
    return [rect for number in numbers for layer, rect in elements[number].shapes if layer == "Metal2"]


def test_turn_legs_stand_diagonally_under_the_space(turn):
    _grid, elements, _conflicts, legs, _corner = turn
    first, second = metal2(elements, legs)
    gap = route.distance(first, second)
    assert round(gap) == 198 and gap < G.M2_SPACE
    assert first[2] < second[0] and first[3] < second[1]


def test_turn_legs_are_bridged_by_their_corner(turn):
    _grid, _elements, conflicts, legs, corner = turn
    pair = tuple(sorted(legs))
    assert pair not in conflicts.apart
    assert set(corner) <= conflicts.bridged[pair]


def test_turn_leg_is_free_only_for_its_own_net(turn):
    grid, elements, conflicts, legs, corner = turn
    board = board_of(grid, elements, conflicts)
    board.draw([legs[0]], "A")
    assert board.free_for(legs[1], "A")
    assert not board.free_for(legs[1], "B")
    board.draw(list(corner), "A")
    assert board.free_for(legs[1], "A")


def turn_cell(tmp_path, elements, numbers, nets):
    boxes = [("Metal2", rect) for rect in metal2(elements, numbers)]
    texts = []
    for net, number in nets:
        left, bottom, right, top = metal2(elements, [number])[0]
        texts.append(("Metal2.pin", net, (left + right) // 2, (bottom + top) // 2))
    return sorted({violation.rule for violation in violations(write_cell(tmp_path, "TURN", boxes, texts))})


def longer(elements, legs):
    """Each leg one edge longer away from the corner, for M2.d."""
    number = {element.key: index for index, element in enumerate(elements)}
    first, second = elements[legs[0]].key, elements[legs[1]].key
    return [number[("M2h", first[1] - 1, first[2])], number[("M2v", second[1], second[2] + 1)]]


def test_turn_on_one_net_is_clean(turn, tmp_path):
    _grid, elements, _conflicts, legs, corner = turn
    numbers = list(legs) + list(corner) + longer(elements, legs)
    assert turn_cell(tmp_path, elements, numbers, [("A", legs[0])]) == []


def test_legs_of_two_nets_fail(turn, tmp_path):
    _grid, elements, _conflicts, legs, _corner = turn
    numbers = list(legs) + longer(elements, legs)
    assert turn_cell(tmp_path, elements, numbers, [("A", legs[0]), ("B", legs[1])]) == ["M2.b"]


# -----------------------------------------------------------------------------
# LEF ports and pin landings
# -----------------------------------------------------------------------------

LEF_CELLS = ["bl_inv_1", "bl_pbbics"]


def lef_regions(text):
    """Rectangles of each PIN's PORT and of OBS, by layer."""
    regions = {}
    owner = layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            assert owner and layer, f"RECT with no PIN or OBS and LAYER before it: {line}"
            box = db.Box(*(round(float(word) * 1000) for word in words[1:5]))
            regions.setdefault(owner, {}).setdefault(layer, db.Region()).insert(box)
        elif words == ["END"] and owner == "OBS" or words[:2] == ["END", owner]:
            owner = layer = None
    return {owner: {layer: region.merged() for layer, region in layers.items()}
            for owner, layers in regions.items()}


def net_metals(path, cell_name):
    """Metal of each labelled net, joined by check-layout's own connectivity."""
    layout = checker.read(path)
    geometry = checker.Geometry(layout, layout.cell(cell_name))
    nets = checker.Nets(geometry)
    components = {}
    for metal, name, point in geometry.labels:
        components.setdefault(name, set()).add(nets.component[nets.metal_piece(metal, point)])
    metals = {}
    for name, held in components.items():
        metals[name] = {layer: db.Region() for layer in lef.METALS}
        for index, (layer, polygon) in enumerate(nets.pieces):
            if layer in lef.METALS and nets.component[index] in held:
                metals[name][layer].insert(polygon)
    drawn = {layer: geometry[layer] for layer in lef.METALS}
    return metals, drawn


@pytest.fixture(scope="module")
def abstracts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    made = {}
    for name in LEF_CELLS:
        recipe = RECIPES[name]
        path = gds.write(recipe, folder)
        made[name] = (recipe, path, lef.write(recipe, path, folder).read_text())
    return made


def check_ports(recipe, path, text):
    regions = lef_regions(text)
    metals, _drawn = net_metals(path, recipe.name)
    for port in recipe.port_names:
        for layer in lef.METALS:
            written = regions.get(port, {}).get(layer, db.Region())
            assert (written ^ metals[port][layer].merged()).is_empty(), f"{port} on {layer}"


@pytest.mark.parametrize("name", LEF_CELLS)
def test_lef_port_holds_its_whole_net(name, abstracts):
    check_ports(*abstracts[name])


@pytest.mark.parametrize("name", LEF_CELLS)
def test_lef_port_short_of_a_shape_fails(name, abstracts):
    recipe, path, text = abstracts[name]
    lines = text.splitlines()
    port = lines.index(f"  PIN {recipe.port_names[0]}")
    rect = next(index for index in range(port, len(lines)) if lines[index].strip().startswith("RECT"))
    with pytest.raises(AssertionError, match=f"{recipe.port_names[0]} on Metal"):
        check_ports(recipe, path, "\n".join(lines[:rect] + lines[rect + 1:]))


@pytest.mark.parametrize("name", LEF_CELLS)
def test_lef_rect_outside_a_port_fails(name, abstracts):
    recipe, path, text = abstracts[name]
    garbled = text.replace("    PORT\n      LAYER", "    PORT\n      LAYR", 1)
    with pytest.raises(AssertionError, match="RECT with no PIN or OBS and LAYER"):
        check_ports(recipe, path, garbled)


def check_obstruction(recipe, path, text):
    regions = lef_regions(text)
    metals, drawn = net_metals(path, recipe.name)
    assert set(regions) - {"OBS"} == set(recipe.port_names)
    for layer in lef.METALS:
        ports = db.Region()
        for port in recipe.port_names:
            ports += metals[port][layer]
        rest = drawn[layer] - ports
        written = regions.get("OBS", {}).get(layer, db.Region())
        assert (written ^ rest).is_empty(), layer
        assert (written & ports).is_empty(), layer
    return regions


@pytest.mark.parametrize("name", LEF_CELLS)
def test_lef_obstruction_holds_every_other_metal(name, abstracts):
    check_obstruction(*abstracts[name])


def free_spot(region, width, height, bounds):
    """A box of the given size at M2.b from every shape of a region."""
    keep = region.sized(G.M2_SPACE)
    for y in range(bounds.bottom, bounds.top - height, 10 * STEP):
        for x in range(bounds.left, bounds.right - width, 10 * STEP):
            box = db.Box(x, y, x + width, y + height)
            if (db.Region(box) & keep).is_empty():
                return box
    raise AssertionError("no free spot")


@pytest.mark.parametrize("name", LEF_CELLS)
@pytest.mark.parametrize("layer", lef.METALS)
def test_lef_puts_unlabelled_metal_in_the_obstruction(name, layer, abstracts, tmp_path):
    recipe, path, _text = abstracts[name]
    drawn = Drawn(path)
    bounds = drawn.region("prBoundary").bbox()
    spot = free_spot(drawn.region(layer), 200, 200, bounds)
    drawn.shapes(layer).insert(spot)
    changed = drawn.write(tmp_path / f"{name}.gds")
    regions = check_obstruction(recipe, changed, lef.abstract(recipe, changed))
    assert (db.Region(spot) - regions["OBS"][layer]).is_empty()


def grid_of(recipe):
    """The grid whose tracks hold every pin pad of a solved recipe."""
    solution = recipe.solution()
    for phase in (0, 1):
        grid = G.make_grid(solution.width, phase, recipe.island)
        if all((pad.left + pad.right) // 2 in grid.xs for _net, pad in solution.pins):
            return grid
    raise AssertionError(f"{recipe.name}: no grid holds the pin pads")


@pytest.mark.parametrize("name", LEF_CELLS)
def test_pin_landing_refuses_metal2_of_another_net(name):
    recipe = RECIPES[name]
    grid = grid_of(recipe)
    elements = route.elements(grid)
    conflicts = route.conflicts(elements, [])
    for net, pad in recipe.solution().pins:
        rect = (pad.left, pad.bottom, pad.right, pad.top)
        pin, = [number for number, element in enumerate(elements)
                if element.kind == "pin" and element.shapes[0][1] == rect]
        reached = sorted({a if b == pin else b for a, b in conflicts.landing if pin in (a, b)})
        edges = [number for number in reached
                 if elements[number].kind == "edge" and elements[number].key[0].startswith("M2")]
        assert edges, f"no Metal2 edge reaches the landing of {net}"
        place = elements[pin].nodes[0][1:]
        assert any(place not in {node[1:] for node in elements[number].nodes} for number in edges), \
            f"every Metal2 edge near {net} stands over its pin"

        board = board_of(grid, elements, conflicts)
        other = next(port for port in recipe.port_names if port != net)
        assert all(board.free_for(number, other) for number in edges)
        board.draw([pin], net)
        assert [number for number in edges if board.free_for(number, other)] == []
        assert all(board.free_for(number, net) for number in edges)


# -----------------------------------------------------------------------------
# Builds in a fresh interpreter
# -----------------------------------------------------------------------------

if __name__ == "__main__":
    for case in sys.argv[2:]:
        gds.write(recipe_of(case), sys.argv[1])
