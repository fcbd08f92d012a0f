# =============================================================================
# rulecases.py: DRC test structures for the rule table
# =============================================================================

import os
import re
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bulksense import kit
from bulksense.rules import GRID_NM, LAYERS, RULES

AT_VALUE = "at value"
STEP     = "one step inside"
VARIANTS = (AT_VALUE, STEP)

TOP_CELL = "RULECASES"

# Cases are kept further apart than the 20 um latch-up reach, so that no tie
# of one case can serve the diffusion of another.
CASE_GAP = 25000
HALO     = 2000

# An area rule is drawn as a rectangle with this fixed side, and the value
# sets the other side.
AREA_SIDE = {
    "Act.d": 400,
    "Gat.e": 300,
    "pSD.k": 500,
    "M1.d":  300,
    "M2.d":  400,
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------


class Sketch:
    def __init__(self):
        self.boxes = []

    def rect(self, layer, left, bottom, right, top):
        if layer not in LAYERS:
            raise KeyError(f"layer {layer!r} is not in the layer table")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.boxes.append((layer, db.Box(left, bottom, right, top)))

    def bbox(self):
        box = db.Box()
        for _, shape in self.boxes:
            box += shape
        return box


def substrate_tie(s, x, y):
    s.rect("Activ", x, y, x + 400, y + 400)
    s.rect("pSD",   x - 100, y - 100, x + 500, y + 500)


def nwell_tie(s, x, y):
    s.rect("Activ",  x, y, x + 400, y + 400)
    s.rect("Cont",   x + 120, y + 120, x + 280, y + 280)
    s.rect("Metal1", x, y, x + 400, y + 400)


def contact(s, x, y):
    s.rect("Cont",   x, y, x + 160, y + 160)
    s.rect("Metal1", x - 100, y - 100, x + 260, y + 260)


def via_pads(s, x, y):
    s.rect("Metal1", x - 105, y - 105, x + 295, y + 295)
    s.rect("Metal2", x - 105, y - 105, x + 295, y + 295)


def transistor(s, gate_left, gate_right, cap_bottom=180, cap_top=180):
    s.rect("Activ",   0, 0, 1000, 400)
    s.rect("GatPoly", gate_left, -cap_bottom, gate_right, 400 + cap_top)


# -----------------------------------------------------------------------------
# Test structures
# -----------------------------------------------------------------------------

# Every builder draws one structure around its own origin, with the rule's
# dimension set to d (nm) and every other dimension clear of its limit.
# The helper shapes take fixed sizes, not the rule table, so that a wrong
# row of the table moves only its own case. Cont and Via1 are drawn at the
# only size the kit allows.

def nw_a(s, d):
    s.rect("NWell", 0, 0, d, 2000)


def nw_b(s, d):
    s.rect("NWell", 0, 0, 1000, 1200)
    s.rect("NWell", 1000 + d, 0, 2000 + d, 1200)
    nwell_tie(s, 300, 400)
    nwell_tie(s, 1300 + d, 400)
    s.rect("Metal1", 300, 400, 1700 + d, 800)


def nw_b1(s, d):
    s.rect("NWell", 0, 0, 1000, 1000)
    s.rect("NWell", 1000 + d, 0, 2000 + d, 1000)


def nw_c(s, d):
    s.rect("NWell", 0, 0, 2400, 1200)
    s.rect("Activ", d, 400, d + 400, 800)
    s.rect("pSD",   d - 200, 200, d + 600, 1000)
    nwell_tie(s, 1600, 400)


def nw_d(s, d):
    s.rect("NWell", 0, 0, 1000, 1200)
    s.rect("Activ", 1000 + d, 400, 1400 + d, 800)
    substrate_tie(s, 2000 + d, 400)


def nw_e(s, d):
    s.rect("NWell", 0, 0, 1200, 1200)
    nwell_tie(s, d, 400)


def nw_f(s, d):
    s.rect("NWell", 0, 0, 1000, 1200)
    substrate_tie(s, 1000 + d, 400)


def act_a(s, d):
    s.rect("Activ", 0, 0, d, 1000)
    substrate_tie(s, d + 600, 300)


def act_b(s, d):
    s.rect("Activ", 0, 0, 400, 400)
    s.rect("Activ", 400 + d, 0, 800 + d, 400)
    substrate_tie(s, 1400 + d, 0)


def act_d(s, d):
    s.rect("Activ", 0, 0, AREA_SIDE["Act.d"], d)
    substrate_tie(s, 1000, 0)


def gat_a(s, d):
    s.rect("GatPoly", 0, 0, d, 800)


def gat_b(s, d):
    s.rect("GatPoly", 0, 0, 300, 400)
    s.rect("GatPoly", 300 + d, 0, 600 + d, 400)


def gat_c(s, d):
    transistor(s, 435, 565, cap_top=d)
    substrate_tie(s, 1600, 0)


def gat_d(s, d):
    s.rect("Activ",   0, 0, 400, 400)
    s.rect("GatPoly", 400 + d, 0, 700 + d, 400)
    substrate_tie(s, -1000, 0)


def gat_e(s, d):
    s.rect("GatPoly", 0, 0, AREA_SIDE["Gat.e"], d)


def psd_a(s, d):
    s.rect("pSD", 0, 0, d, 1000)


def psd_b(s, d):
    s.rect("pSD", 0, 0, 600, 600)
    s.rect("pSD", 600 + d, 0, 1200 + d, 600)


def psd_c(s, d):
    s.rect("NWell", 0, 0, 2400, 1400)
    s.rect("Activ", 500, 500, 900, 900)
    s.rect("pSD",   500 - d, 200, 1200, 1200)
    nwell_tie(s, 1700, 500)


def psd_c1(s, d):
    s.rect("Activ", 0, 0, 400, 400)
    s.rect("pSD",   -d, -100, 500, 500)


def psd_d(s, d):
    s.rect("Activ", 0, 0, 400, 400)
    s.rect("Activ", 500 + d, 0, 900 + d, 400)
    s.rect("pSD",   400 + d, -100, 1000 + d, 500)


def psd_d1(s, d):
    s.rect("NWell", 0, 0, 2000, 1200)
    nwell_tie(s, 300, 400)
    s.rect("pSD", 700 + d, 300, 1300 + d, 900)


def psd_i(s, d):
    s.rect("NWell", -600, -600, 2900, 1000)
    transistor(s, 435, 565)
    s.rect("pSD", -300, -300, 1300, 400 + d)
    nwell_tie(s, 1900, 0)


def psd_j(s, d):
    transistor(s, 435, 565)
    s.rect("Activ", 300, 500 + d, 700, 900 + d)
    s.rect("pSD",   200, 400 + d, 800, 1000 + d)


def psd_k(s, d):
    s.rect("pSD", 0, 0, AREA_SIDE["pSD.k"], d)


def cnt_a(s, d):
    s.rect("GatPoly", 0, 0, 400, 400)
    s.rect("Cont",    120, 120, 120 + d, 120 + d)
    s.rect("Metal1",  0, 0, 400, 400)


def cnt_b(s, d):
    width = 460 + d
    s.rect("GatPoly", 0, 0, width, 300)
    s.rect("Cont",    70, 70, 230, 230)
    s.rect("Cont",    230 + d, 70, 390 + d, 230)
    s.rect("Metal1",  0, 0, width, 300)


def cnt_c(s, d):
    s.rect("Activ", 0, 0, 400, 400)
    contact(s, d, 120)
    substrate_tie(s, 1000, 0)


def cnt_d(s, d):
    s.rect("GatPoly", 0, 0, 400, 400)
    contact(s, d, 120)


def cnt_e(s, d):
    s.rect("Activ",   0, 0, 1000, 400)
    s.rect("GatPoly", 350, -180, 650, 630 + d)
    contact(s, 420, 400 + d)
    substrate_tie(s, 1600, 0)


def cnt_f(s, d):
    transistor(s, 290 + d, 420 + d)
    contact(s, 130, 120)
    substrate_tie(s, 1600, 0)


# The pSD edge can only come this close to a Cont where it crosses the Activ,
# so both Cnt.g cases are drawn as an abutted tie.

def cnt_g1(s, d):
    s.rect("Activ", 0, 0, 1200, 400)
    s.rect("pSD",   600, -100, 1300, 500)
    contact(s, 440 - d, 120)


def cnt_g2(s, d):
    s.rect("Activ", 0, 0, 1200, 400)
    s.rect("pSD",   600, -100, 1300, 500)
    contact(s, 600 + d, 120)


def m1_a(s, d):
    s.rect("Metal1", 0, 0, d, 600)


def m1_b(s, d):
    s.rect("Metal1", 0, 0, 300, 400)
    s.rect("Metal1", 300 + d, 0, 600 + d, 400)


# Metal1 is shifted sideways at the step, so the Cont pokes out while the
# Metal1 width stays at M1.a.

def m1_c(s, d):
    s.rect("GatPoly", -100, -100, 260, 260)
    s.rect("Cont",    0, 0, 160, 160)
    s.rect("Metal1",  -d, -220, 160 - d, 380)


# The end cap cases keep one side short on purpose. A short top side then
# makes two adjacent short sides, which the end cap rules forbid.

def m1_c1(s, d):
    s.rect("GatPoly", -100, -100, 260, 260)
    s.rect("Cont",    0, 0, 160, 160)
    s.rect("Metal1",  0, -50, 700, 160 + d)


def m1_d(s, d):
    s.rect("Metal1", 0, 0, AREA_SIDE["M1.d"], d)


# a 0.4 um line and a wire beside it over a 1.2 um run

def m1_e(s, d):
    s.rect("Metal1", 0, 0, 2000, 400)
    s.rect("Metal1", 400, 400 + d, 1600, 560 + d)


def v1_a(s, d):
    via_pads(s, 0, 0)
    s.rect("Via1", 0, 0, d, d)


def v1_b(s, d):
    width = 480 + d
    s.rect("Metal1", 0, 0, width, 300)
    s.rect("Metal2", 0, 0, width, 300)
    s.rect("Via1",   50, 55, 240, 245)
    s.rect("Via1",   240 + d, 55, 430 + d, 245)


def v1_c(s, d):
    s.rect("Via1",   0, 0, 190, 190)
    s.rect("Metal1", -d, -205, 200, 395)
    s.rect("Metal2", -105, -105, 295, 295)


def v1_c1(s, d):
    s.rect("Via1",   0, 0, 190, 190)
    s.rect("Metal1", -10, -50, 700, 190 + d)
    s.rect("Metal2", -105, -105, 295, 295)


def m2_a(s, d):
    s.rect("Metal2", 0, 0, d, 800)


def m2_b(s, d):
    s.rect("Metal2", 0, 0, 400, 400)
    s.rect("Metal2", 400 + d, 0, 800 + d, 400)


def m2_c(s, d):
    s.rect("Via1",   0, 0, 190, 190)
    s.rect("Metal2", -d, -50, 700, 240)
    s.rect("Metal1", -105, -105, 295, 295)


def m2_c1(s, d):
    s.rect("Via1",   0, 0, 190, 190)
    s.rect("Metal2", -5, -50, 700, 190 + d)
    s.rect("Metal1", -105, -105, 295, 295)


def m2_d(s, d):
    s.rect("Metal2", 0, 0, AREA_SIDE["M2.d"], d)


# a 0.5 um line and a wire beside it over a 1.2 um run

def m2_e(s, d):
    s.rect("Metal2", 0, 0, 2000, 500)
    s.rect("Metal2", 400, 500 + d, 1600, 700 + d)


# The reach runs from the near edge of the tie to the far edge of the
# diffusion, because the kit rules speak of any portion of the diffusion.

def lu_a(s, d):
    far = 700 + d
    s.rect("NWell", 0, -100, far + 400, 1100)
    nwell_tie(s, 300, 300)
    s.rect("Activ", far - 400, 300, far, 700)
    s.rect("pSD",   far - 600, 100, far + 200, 900)


def lu_b(s, d):
    s.rect("Activ", 0, 0, 400, 400)
    substrate_tie(s, d, 0)


BUILDERS = {
    "NW.a":   nw_a,
    "NW.b":   nw_b,
    "NW.b1":  nw_b1,
    "NW.c":   nw_c,
    "NW.d":   nw_d,
    "NW.e":   nw_e,
    "NW.f":   nw_f,
    "Act.a":  act_a,
    "Act.b":  act_b,
    "Act.d":  act_d,
    "Gat.a":  gat_a,
    "Gat.b":  gat_b,
    "Gat.c":  gat_c,
    "Gat.d":  gat_d,
    "Gat.e":  gat_e,
    "pSD.a":  psd_a,
    "pSD.b":  psd_b,
    "pSD.c":  psd_c,
    "pSD.c1": psd_c1,
    "pSD.d":  psd_d,
    "pSD.d1": psd_d1,
    "pSD.i":  psd_i,
    "pSD.j":  psd_j,
    "pSD.k":  psd_k,
    "Cnt.a":  cnt_a,
    "Cnt.b":  cnt_b,
    "Cnt.c":  cnt_c,
    "Cnt.d":  cnt_d,
    "Cnt.e":  cnt_e,
    "Cnt.f":  cnt_f,
    "Cnt.g1": cnt_g1,
    "Cnt.g2": cnt_g2,
    "M1.a":   m1_a,
    "M1.b":   m1_b,
    "M1.c":   m1_c,
    "M1.c1":  m1_c1,
    "M1.d":   m1_d,
    "M1.e":   m1_e,
    "V1.a":   v1_a,
    "V1.b":   v1_b,
    "V1.c":   v1_c,
    "V1.c1":  v1_c1,
    "M2.a":   m2_a,
    "M2.b":   m2_b,
    "M2.c":   m2_c,
    "M2.c1":  m2_c1,
    "M2.d":   m2_d,
    "M2.e":   m2_e,
    "LU.a":   lu_a,
    "LU.b":   lu_b,
}

# -----------------------------------------------------------------------------
# Case plan
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Case:
    rule:    str
    variant: str
    drawn:   int
    region:  db.Box

    @property
    def name(self):
        return f"{self.rule} {self.variant}"


def drawn_length(row, variant):
    if row.kind == "area":
        side = AREA_SIDE[row.name]
        if row.value % side or (row.value // side) % GRID_NM:
            raise ValueError(f"{row.name}: {row.value} nm2 is not a grid length times {side} nm")
        length = row.value // side
    else:
        length = row.value
    if variant == AT_VALUE:
        return length
    if row.kind == "reach":
        return length + GRID_NM
    return length - GRID_NM


def drawn_value(row, variant):
    length = drawn_length(row, variant)
    if row.kind == "area":
        return length * AREA_SIDE[row.name]
    return length


def sketch(row, variant):
    if row.name not in BUILDERS:
        raise KeyError(f"no test structure is drawn for rule {row.name}")
    s = Sketch()
    BUILDERS[row.name](s, drawn_length(row, variant))
    return s


def build(rules=RULES):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP_CELL)
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    cases = []
    y = 0
    for row in rules:
        x = 0
        row_height = 0
        for variant in VARIANTS:
            s = sketch(row, variant)
            bbox = s.bbox()
            shift = db.Trans(x - bbox.left, y - bbox.bottom)
            for layer, box in s.boxes:
                top.shapes(layers[layer]).insert(box.transformed(shift))
            placed = bbox.transformed(shift)
            # case names go on prBoundary text, which the deck does not read
            top.shapes(layers["prBoundary"]).insert(
                db.Text(f"{row.name} {variant}", db.Trans(placed.left, placed.bottom)))
            cases.append(Case(row.name, variant, drawn_value(row, variant),
                              placed.enlarged(HALO, HALO)))
            x = placed.right + CASE_GAP
            row_height = max(row_height, placed.height())
        y += row_height + CASE_GAP

    return layout, cases


def write(path, rules=RULES):
    layout, cases = build(rules)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cases


# -----------------------------------------------------------------------------
# Result database
# -----------------------------------------------------------------------------


class LyrdbError(Exception):
    pass


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    box:  db.Box


@dataclass(frozen=True)
class Report:
    path:       Path
    top_cell:   str
    categories: frozenset
    markers:    tuple


NUMBER   = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT    = rf"{NUMBER},{NUMBER}"
CONTOUR  = rf"\({POINT}(?:[;/]{POINT})*\)"
SHAPES   = re.compile(rf"{CONTOUR}(?:[|/]{CONTOUR})*")
PATH_END = re.compile(r"(?:\s+(?:w|bx|ex|r)=\S+)*")
POINTS   = re.compile(rf"({NUMBER}),({NUMBER})")

GEOMETRY_TYPES = ("polygon", "box", "edge", "edge-pair", "path")
OTHER_TYPES    = ("label", "text", "float")


def value_box(text, where):
    kind, sep, body = text.partition(":")
    kind = kind.strip()
    body = body.strip()
    if not sep or kind not in GEOMETRY_TYPES + OTHER_TYPES:
        raise LyrdbError(f"{where}: value {text[:60]!r} has no known type")
    if kind in OTHER_TYPES:
        return None

    shapes = SHAPES.match(body)
    rest = body[shapes.end():] if shapes else body
    if not shapes or (kind == "path" and not PATH_END.fullmatch(rest)) or (kind != "path" and rest):
        raise LyrdbError(f"{where}: {kind} value {body[:60]!r} is not readable")

    xs, ys = [], []
    for x, y in POINTS.findall(shapes.group(0)):
        xs.append(round(float(x) * 1000))
        ys.append(round(float(y) * 1000))
    return db.Box(min(xs), min(ys), max(xs), max(ys))


CATEGORY_PART = re.compile(r"'((?:[^'\\]|\\.)*)'|([^.']+)")


def category_name(text, where):
    parts = []
    position = 0
    while position < len(text):
        match = CATEGORY_PART.match(text, position)
        if not match:
            raise LyrdbError(f"{where}: category {text!r} is not readable")
        quoted, plain = match.groups()
        parts.append(re.sub(r"\\(.)", r"\1", quoted) if quoted is not None else plain)
        position = match.end()
        if position < len(text):
            if text[position] != ".":
                raise LyrdbError(f"{where}: category {text!r} is not readable")
            position += 1
    return ".".join(parts)


def category_names(element, parent=""):
    names = set()
    for category in element.findall("category"):
        name = category.findtext("name")
        if not name:
            continue
        path = f"{parent}.{name}" if parent else name
        names.add(path)
        inner = category.find("categories")
        if inner is not None:
            names |= category_names(inner, path)
    return names


def read_lyrdb(path, expect=()):
    path = Path(path)
    if not path.is_file():
        raise LyrdbError(f"result database {path} is missing")

    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LyrdbError(f"result database {path} is not readable XML ({error})") from None

    if root.tag != "report-database":
        raise LyrdbError(f"{path} is not a result database (root element <{root.tag}>)")
    for part in ("categories", "cells", "items"):
        if root.find(part) is None:
            raise LyrdbError(f"result database {path} has no <{part}> section")

    categories = category_names(root.find("categories"))
    expect = set(expect)
    if expect and not categories:
        raise LyrdbError(f"result database {path} holds no rule categories")
    missing = sorted(expect - categories)
    if missing:
        raise LyrdbError(f"result database {path} has no category for {', '.join(missing)}")

    markers = []
    for number, item in enumerate(root.find("items").findall("item"), 1):
        where = f"{path.name} item {number}"
        category = (item.findtext("category") or "").strip()
        if not category:
            raise LyrdbError(f"{where} names no category")
        rule = category_name(category, where)
        if rule not in categories:
            raise LyrdbError(f"{where} names category {rule}, which is not declared")
        values = item.find("values")
        boxes = [value_box(value.text or "", where) for value in
                 (values.findall("value") if values is not None else [])]
        boxes = [box for box in boxes if box is not None]
        if not boxes:
            raise LyrdbError(f"{where} ({rule}) carries no marker geometry")
        box = db.Box()
        for part in boxes:
            box += part
        markers.append(Marker(rule, (item.findtext("cell") or "").strip(), box))

    return Report(path, (root.findtext("top-cell") or "").strip(),
                  frozenset(categories), tuple(markers))


# -----------------------------------------------------------------------------
# Deck run
# -----------------------------------------------------------------------------

DECK_TIMEOUT = 1800


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class DeckRun:
    report:  Path
    log:     Path
    seconds: float


def run_deck(gds, run_dir, top=TOP_CELL, python=None, script=None, timeout=DECK_TIMEOUT):
    gds = Path(gds)
    run_dir = Path(run_dir)
    if not gds.is_file():
        raise DeckError(f"layout {gds} is missing")
    if python is None:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise DeckError("PYTHON_EXE is not set, and it is needed to run the kit deck")
    if script is None:
        script = kit.find_kit(needs=["drc_script"]).path("drc_script")
    if not Path(script).is_file():
        raise DeckError(f"deck script {script} is missing")
    if run_dir.exists() and any(run_dir.iterdir()):
        raise DeckError(f"run folder {run_dir} is not empty")
    run_dir.mkdir(parents=True, exist_ok=True)

    # Density is a whole-chip rule and would flag every sparse case layout,
    # so it is left out. Extra rules stay on because LU.a is only among them.
    command = [str(python), str(script), f"--path={gds}", f"--run_dir={run_dir}",
               f"--topcell={top}", "--no_density"]
    log = run_dir / "deck.log"
    start = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise DeckError(f"deck could not start ({error})") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"deck run on {gds} did not finish within {timeout} s") from None
    seconds = time.monotonic() - start
    log.write_text(done.stdout + done.stderr)

    # The script exits with 1 both for violations and for its own failures,
    # so the merged database, written last, is the proof of a full run.
    report = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    if done.returncode not in (0, 1) or not report.is_file():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise DeckError(f"deck run failed (exit {done.returncode}, log {log}):\n{tail}")
    return DeckRun(report, log, seconds)


# -----------------------------------------------------------------------------
# Attribution
# -----------------------------------------------------------------------------


def attribute(markers, cases):
    found = {case: [] for case in cases}
    strays = []
    for marker in markers:
        centre = marker.box.center()
        owners = [case for case in cases if case.region.contains(centre)]
        if not owners:
            strays.append(marker)
            continue
        owner = min(owners, key=lambda case: case.region.center().distance(centre))
        found[owner].append(marker)
    return found, strays
