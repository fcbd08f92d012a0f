# =============================================================================
# wellcap.py: island well capacitor, sizing, netlists and MIM comparison
# =============================================================================

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from bulksense import kit as kit_files
from bulksense import rules
from bulksense.characterise.run import batch, environment
from bulksense.study.island import INVERTER_WIDTH, PER_WELLCAP
from bulksense.primitives.geometry import contact_count, cut_positions
from bulksense.solver import checker

KIT_NAME = "ihp-sg13g2"

# well capacitance each monitored inverter needs for a 40 mV droop at ss
NEED_PER_INVERTER_FF = 10.8
SIZING_CORNER        = "ss"

# .ac point; the PSP models are quasi-static, so C = Im(I) / (2 pi f) at 1 V ac
FREQUENCY = 1e6

ROW_HEIGHT_UM     = rules.ROW_HEIGHT / 1000.0


class WellcapError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    mos:     str        # section of cornerMOSlv.lib
    mim:     str        # section of cornerCAP.lib
    vdd:     float
    temp:    float


# The MIM follows its low section at ss, because the droop budget is set by
# the least capacitance, and its high section at ff.
CORNERS = {
    "tt": Corner("tt", "mos_tt", "cap_typ", 1.20, 25),
    "ss": Corner("ss", "mos_ss", "cap_bcs", 1.08, 125),
    "ff": Corner("ff", "mos_ff", "cap_wcs", 1.32, -40),
}

# the isolation box junction is the kit's only NWell-to-substrate diode, and
# only the typical diode section holds it
JUNCTION_SECTION = "dio_tt"
JUNCTION_BOXES = {           # name: (l, w) in um
    "box_small": (10.0, 10.0),
    "box_large": (20.0, 20.0),
    "box_long":  (10.0, 40.0),
}


# -----------------------------------------------------------------------------
# Devices and decks
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str         # nmos, pmos or mim
    width:  float       # um
    length: float       # um


# VNW is the node of each device's own source, so every device is measured alone.
CARDS = {
    "nmos": "x{name} 0 {node} 0 0 sg13_lv_nmos w={w:.4g}u l={l:.4g}u ng=1",
    "pmos": "x{name} {node} 0 {node} {node} sg13_lv_pmos w={w:.4g}u l={l:.4g}u ng=1",
    "mim":  "x{name} {node} 0 cap_cmim w={w:.4g}u l={l:.4g}u",
}


def check_name(name):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise WellcapError(f"device name {name!r} must be lower case letters, digits and _")
    return name


def lib_sections(path):
    path = Path(path)
    if not path.is_file():
        raise WellcapError(f"{path}: no such model library")
    found = re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(errors="replace"), re.I | re.M)
    return {name.lower() for name in found}


def require_section(path, section):
    if section.lower() not in lib_sections(path):
        raise WellcapError(f"{Path(path).name} has no section {section}")


def deck_head(title, corner, models, kinds, junction=False):
    models = Path(models)
    sections = []
    if kinds & {"nmos", "pmos"}:
        sections.append(("cornerMOSlv.lib", corner.mos))
    if "mim" in kinds:
        sections.append(("cornerCAP.lib", corner.mim))
    if junction:
        sections.append(("cornerDIO.lib", JUNCTION_SECTION))
    for library, section in sections:
        require_section(models / library, section)

    lines = [f"* {title}, corner {corner.name}"]
    lines += [f".lib {models / library} {section}" for library, section in sections]
    lines += [f".temp {corner.temp:g}", ""]
    return lines


def deck_tail(lines, sources):
    """Control block measuring each source v<name>; the deck and its result names."""
    results = []
    control = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in sources:
        control.append(f"let c_{name} = -imag(i(v{name})) / (2 * pi * {FREQUENCY:g})")
        control.append(f"echo result c_{name} $&c_{name}")
        results.append(f"c_{name}")
    control.append("op")
    for name in sources:
        control.append(f"let i_{name} = -i(v{name})")
        control.append(f"echo result i_{name} $&i_{name}")
        results.append(f"i_{name}")
    control += ["quit", ".endc"]

    lines = lines + [""] + control + [".end"]
    return "\n".join(lines) + "\n", results


def deck_text(corner, devices, models, junction=False):
    """ngspice deck and the result names its control block echoes."""
    kinds = {device.kind for device in devices}
    unknown = kinds - set(CARDS)
    if unknown:
        raise WellcapError(f"unknown device kinds {sorted(unknown)}")
    names = [check_name(device.name) for device in devices]
    if len(set(names)) != len(names):
        raise WellcapError("two devices share a name")

    lines = deck_head("well capacitor", corner, models, kinds, junction)
    sources = []
    for device in devices:
        node = f"n_{device.name}"
        lines.append(CARDS[device.kind].format(name=device.name, node=node,
                                               w=device.width, l=device.length))
        lines.append(f"v{device.name} {node} 0 dc {corner.vdd:g} ac 1")
        sources.append(device.name)
    if junction:
        for name, (length, width) in JUNCTION_BOXES.items():
            lines.append(f"x{name} n_{name} 0 ddnwpsub l={length:g}u w={width:g}u")
            lines.append(f"v{name} n_{name} 0 dc {corner.vdd:g} ac 1")
            sources.append(name)

    return deck_tail(lines, sources)


# -----------------------------------------------------------------------------
# Netlists of the cell
# -----------------------------------------------------------------------------

CELL = "bl_wellcap"
DRIVEN_PORT = "VNW"

# every other port held at this fraction of the corner's supply, an ac ground
HELD_PORTS = {"VSS": 0.0, "VPW": 0.0, "VDD": 1.0}

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def netlist_card(words, source):
    """One device of the subcircuit as ngspice takes it."""
    kind = words[0][0].lower()
    if kind in "mx":
        if len(words) < 6 or words[5] not in TRANSISTORS:
            raise WellcapError(f"{source}: {words[0]} is not a four-terminal "
                               f"{' or '.join(sorted(TRANSISTORS))}")
        # the kit's transistors are subcircuits, so CDL M cards become instances
        return ("x" + words[0] if kind == "m" else words[0]), True
    if kind in "cr":
        if len(words) != 4 or not NUMBER.fullmatch(words[3]):
            raise WellcapError(f"{source}: cannot read {' '.join(words)!r}")
        return words[0], False
    raise WellcapError(f"{source}: cannot read {words[0]!r}")


def netlist_subcircuit(path, cell=CELL):
    """Ports of the cell and its device lines, ready for ngspice."""
    path = Path(path)
    if not path.is_file():
        raise WellcapError(f"{path}: no such netlist of {cell}")
    ports, body, transistors, closed = None, [], 0, False
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        source = f"{path}:{number}"
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if keyword == ".ends":
            closed = True
            break
        name, transistor = netlist_card(words, source)
        transistors += transistor
        body.append(" ".join([name] + words[1:]))
    if ports is None:
        raise WellcapError(f"{path}: no .subckt {cell}")
    if not closed:
        raise WellcapError(f"{path}: {cell} has no .ends")
    if not transistors:
        raise WellcapError(f"{path}: {cell} holds no transistor")
    missing = [port for port in [DRIVEN_PORT, *HELD_PORTS] if port not in ports]
    unknown = [port for port in ports if port != DRIVEN_PORT and port not in HELD_PORTS]
    if missing or unknown:
        raise WellcapError(f"{path}: {cell} has ports {ports}, not {[DRIVEN_PORT, *HELD_PORTS]}")
    return ports, body


def netlist_deck_text(corner, netlist, models, cell=CELL):
    """Deck driving the cell's VNW, with the netlist's subcircuit inline."""
    ports, body = netlist_subcircuit(netlist, cell)
    name = check_name(cell)
    lines = deck_head(f"{cell} from {Path(netlist).name}", corner, models, {"nmos", "pmos"})
    lines += [f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""]
    nodes = {DRIVEN_PORT: f"n_{name}"}
    for port, level in HELD_PORTS.items():
        nodes[port] = f"n_{port.lower()}" if level else "0"
    lines.append(f"x{name} {' '.join(nodes[port] for port in ports)} {cell}")
    lines.append(f"v{name} {nodes[DRIVEN_PORT]} 0 dc {corner.vdd:g} ac 1")
    for port, level in HELD_PORTS.items():
        if level:
            lines.append(f"v{port.lower()} {nodes[port]} 0 dc {level * corner.vdd:g}")
    return deck_tail(lines, [name])


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

RESULT = re.compile(r"^result\s+(\S+)\s+(\S+)\s*$")


def parse_results(text, expected, source):
    values = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        if not match:
            raise WellcapError(f"{source}: cannot read {line.strip()!r}")
        name, word = match.groups()
        if name not in expected:
            raise WellcapError(f"{source}: result {name} was not asked for")
        if name in values:
            raise WellcapError(f"{source}: result {name} appears twice")
        try:
            value = float(word)
        except ValueError:
            raise WellcapError(f"{source}: result {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise WellcapError(f"{source}: result {name} is not finite")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise WellcapError(f"{source}: ngspice gave no {', '.join(missing)}")
    return values


def run_deck(text, expected, folder, spiceinit, pdk_root, ngspice="ngspice"):
    if shutil.which(ngspice) is None:
        raise WellcapError(f"{ngspice} is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / "wellcap.sp"
    deck.write_text(text)
    output, problem, _ = batch(deck.name, folder, environment(pdk_root), ngspice)
    if problem:
        raise WellcapError(f"{deck}: {problem}")
    return parse_results(output, expected, str(folder / "wellcap.log"))


@dataclass
class Measurement:
    corner:      Corner
    capacitance: dict = field(default_factory=dict)     # name -> F
    leakage:     dict = field(default_factory=dict)     # name -> A, drawn from VNW
    junction:    dict = field(default_factory=dict)     # box name -> F


def find_models(pdk_root=None):
    found = kit_files.find_kit(KIT_NAME, pdk_root, needs=["models", "spiceinit"])
    return found.path("models"), found.path("spiceinit"), found.root.parent


def collect(corner, values, names):
    result = Measurement(corner)
    for name in names:
        capacitance = values[f"c_{name}"]
        if not capacitance > 0:
            raise WellcapError(f"{corner.name}: {name} measures {capacitance:g} F, not a capacitance")
        result.capacitance[name] = capacitance
        result.leakage[name] = values[f"i_{name}"]
    return result


def measure(corner, devices, folder, junction=False, pdk_root=None, ngspice="ngspice"):
    models, spiceinit, root = find_models(pdk_root)
    text, expected = deck_text(corner, devices, models, junction)
    values = run_deck(text, expected, Path(folder) / corner.name, spiceinit, root, ngspice)
    names = [device.name for device in devices] + (list(JUNCTION_BOXES) if junction else [])
    result = collect(corner, values, names)
    for name in JUNCTION_BOXES if junction else ():
        result.junction[name] = result.capacitance.pop(name)
        result.leakage.pop(name)
    return result


def measure_netlist(corner, netlist, folder, cell=CELL, pdk_root=None, ngspice="ngspice"):
    """Capacitance (F) and leakage (A) of the cell from VNW, every other port held."""
    models, spiceinit, root = find_models(pdk_root)
    text, expected = netlist_deck_text(corner, netlist, models, cell)
    values = run_deck(text, expected, Path(folder) / corner.name, spiceinit, root, ngspice)
    result = collect(corner, values, [check_name(cell)])
    return result.capacitance[cell], result.leakage[cell]


def junction_terms(boxes):
    """Area, perimeter and fixed terms (fF/um2, fF/um, fF) of the box junction."""
    matrix = [[length * width, 2 * (length + width), 1.0] for length, width in JUNCTION_BOXES.values()]
    values = [boxes[name] * 1e15 for name in JUNCTION_BOXES]
    try:
        terms = numpy.linalg.solve(numpy.array(matrix), numpy.array(values))
    except numpy.linalg.LinAlgError:
        raise WellcapError("junction boxes do not separate area, perimeter and fixed terms") from None
    return tuple(float(term) for term in terms)


# -----------------------------------------------------------------------------
# bl_wellcap drawing
# -----------------------------------------------------------------------------

# All in nm. Each capacitor is one wide gate. The NMOS gate (VNW) takes its
# contact at the left end of the gap between the rows, below the PMOS
# diffusion, and the PMOS gate (VSS) at the right end, above the NMOS
# diffusion. Each gate stops Gat.b short of the other's contact tab, which
# costs 120 nm of L against gates that span the cell.
CONT      = rules.nm("Cnt.a")
SD_COLUMN = (180, 340)          # S/D contact columns from each side
TAB       = (90, 390)           # poly tab of each gate contact, from its side
TAB_CONT  = (160, 320)
TAB_Y     = (1550, 1850)
GATE_END  = 450                 # gate edge next to its own S/D column
GATE_TAB  = TAB[1] + rules.nm("Gat.b")
NMOS_Y    = (rules.NMOS_LOWEST, rules.NMOS_HIGHEST)
PMOS_Y    = (rules.PMOS_BOTTOM, rules.PMOS_HIGHEST)
ACTIV_X   = 110                 # pSD.c from the PMOS implant, which ends 70 nm past the side
RUNNER_X  = (90, GATE_END + rules.nm("Gat.a"))   # poly from the tab into its gate
NMOS_RUNNER = (1510, 1700)      # Gat.d over the NMOS Activ
PMOS_RUNNER = (1800, 1990)      # Gat.b over the NMOS gate end, Gat.d under the PMOS Activ
VIA_Y     = (3175, 3365)


def layer(layout, name):
    number, datatype = rules.LAYERS[name]
    return layout.layer(number, datatype)


def draw_wellcap(layout, sites, name="bl_wellcap"):
    width = sites * rules.SITE_WIDTH
    cell = layout.create_cell(name)
    end = rules.nm("Gat.c")

    def box(layer_name, left, bottom, right, top):
        cell.shapes(layer(layout, layer_name)).insert(db.Box(left, bottom, right, top))

    def mirror(left, right):
        return width - right, width - left

    # frame, rails, tracks and bands
    box("prBoundary", 0, 0, width, rules.ROW_HEIGHT)
    half = rules.RAIL_WIDTH // 2
    for net, y in (("VSS", 0), ("VDD", rules.ROW_HEIGHT)):
        for drawn in ("Metal1", "Metal1.pin"):
            box(drawn, 0, y - half, width, y + half)
        cell.shapes(layer(layout, "Metal1.pin")).insert(db.Text(net, db.Trans(width // 2, y)))
    for net, (bottom, top) in (("VPW", rules.VPW_TRACK), ("VNW", rules.VNW_TRACK)):
        for drawn in ("Metal2", "Metal2.pin"):
            box(drawn, 0, bottom, width, top)
        label = db.Text(net, db.Trans(width // 2, (bottom + top) // 2))
        cell.shapes(layer(layout, "Metal2.pin")).insert(label)
    box("NWell", -rules.NWELL_OVER_X, rules.NWELL_BAND[0], width + rules.NWELL_OVER_X, rules.NWELL_BAND[1])
    for band in ("substrate tie implant", "PMOS implant"):
        _, (bottom, top), over = rules.KIT_BANDS[band]
        box("pSD", -over, bottom, width + over, top)

    # NMOS capacitor
    nmos_gate = (GATE_END, width - GATE_TAB)
    box("Activ", ACTIV_X, NMOS_Y[0], width - ACTIV_X, NMOS_Y[1])
    box("GatPoly", nmos_gate[0], NMOS_Y[0] - end, nmos_gate[1], NMOS_Y[1] + end)
    box("GatPoly", RUNNER_X[0], NMOS_RUNNER[0], RUNNER_X[1], NMOS_RUNNER[1])
    box("GatPoly", TAB[0], TAB_Y[0], TAB[1], TAB_Y[1])

    # PMOS capacitor
    pmos_gate = (GATE_TAB, width - GATE_END)
    box("Activ", ACTIV_X, PMOS_Y[0], width - ACTIV_X, PMOS_Y[1])
    box("GatPoly", pmos_gate[0], PMOS_Y[0] - end, pmos_gate[1], PMOS_Y[1] + end)
    left, right = mirror(*RUNNER_X)
    box("GatPoly", left, PMOS_RUNNER[0], right, PMOS_RUNNER[1])
    left, right = mirror(*TAB)
    box("GatPoly", left, TAB_Y[0], right, TAB_Y[1])

    # contacts
    tab_cut = (TAB_Y[0] + rules.nm("Cnt.d"), TAB_Y[1] - rules.nm("Cnt.d"))
    box("Cont", TAB_CONT[0], tab_cut[0], TAB_CONT[1], tab_cut[1])
    left, right = mirror(*TAB_CONT)
    box("Cont", left, tab_cut[0], right, tab_cut[1])
    columns = {}
    for row, (bottom, top) in (("nmos", NMOS_Y), ("pmos", PMOS_Y)):
        count = contact_count(top - bottom)
        cuts = cut_positions(bottom, top - bottom, count, CONT, rules.nm("Cnt.b"))
        columns[row] = (cuts[0], cuts[-1] + CONT)
        for x in (SD_COLUMN, mirror(*SD_COLUMN)):
            for y in cuts:
                box("Cont", x[0], y, x[1], y + CONT)

    # Metal1: VSS on the left S/D column and the right strap, VNW on the
    # left strap and the right S/D column, each VNW piece with a Via1 pad
    cap = rules.nm("M1.c1")
    box("Metal1", SD_COLUMN[0], 0, SD_COLUMN[1], columns["nmos"][1] + cap)
    left, right = mirror(TAB_CONT[0], SD_COLUMN[1])
    box("Metal1", left, 0, right, tab_cut[1] + cap)
    pad_top = VIA_Y[1] + rules.nm("V1.c")
    box("Metal1", TAB_CONT[0], tab_cut[0] - cap, SD_COLUMN[1], pad_top)
    left, right = mirror(*SD_COLUMN)
    box("Metal1", left, columns["pmos"][0] - cap, right, pad_top)
    via = rules.nm("V1.a")
    centre = (SD_COLUMN[0] + SD_COLUMN[1]) // 2
    for middle in (centre, width - centre):
        via_left = middle - via // 2
        via_left -= via_left % rules.GRID_NM
        box("Via1", via_left, VIA_Y[0], via_left + via, VIA_Y[1])
        box("Metal1", via_left - rules.nm("V1.c1"), VIA_Y[0] - rules.nm("V1.c"),
            via_left + via + rules.nm("V1.c1"), pad_top)

    return cell


def gates(layout, cell):
    """Drawn gates as (kind, W, L) in um, read back from the shapes."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()

    gate = region("GatPoly") & region("Activ")
    nwell = region("NWell")
    found = []
    for polygon in gate.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise WellcapError(f"{cell.name}: a gate is not a rectangle")
        kind = "pmos" if not (db.Region(polygon) & nwell).is_empty() else "nmos"
        found.append((kind, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return sorted(found)


def check_drawing(sites):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_wellcap(layout, sites)
    report = checker.check_cell(layout, cell, tapless=True, nets=True)
    return layout, cell, report


# -----------------------------------------------------------------------------
# MIM
# -----------------------------------------------------------------------------

# cited from SG13G2 Layout Rules Rev. 0.4, sections 5.21 (TopVia1),
# 5.22 (TopMetal1) and 6.11 (MIM); um and um2
MIM_RULES = {
    "MIM.a":  1.14,     # least MIM width
    "MIM.b":  0.60,     # least MIM space
    "MIM.c":  0.60,     # least Metal5 enclosure of MIM
    "MIM.d":  0.36,     # least MIM enclosure of TopVia1
    "MIM.e":  0.60,     # least TopMetal1 space to MIM
    "MIM.f":  1.30,     # least MIM area per device
    "MIM.g":  5625.0,   # largest MIM area per device
    "TV1.a":  0.42,     # TopVia1 width, least and largest
    "TV1.d":  0.42,     # least TopMetal1 enclosure of TopVia1
    "TM1.a":  1.64,     # least TopMetal1 width
    "TM1.b":  1.64,     # least TopMetal1 space
}


def mim_card(models, section):
    """Area (fF/um2) and perimeter (fF/um) terms of cmim_core in one section."""
    corner_lib = Path(models) / "cornerCAP.lib"
    text = corner_lib.read_text(errors="replace") if corner_lib.is_file() else ""
    block = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text, re.I | re.M | re.S)
    if not block:
        raise WellcapError(f"cornerCAP.lib has no section {section}")
    carea = re.search(r"\.param\s+cap_carea\s*=\s*(\S+)", block.group(1))
    if not carea:
        raise WellcapError(f"cornerCAP.lib section {section} sets no cap_carea")
    area = product(carea.group(1), f"cap_carea of {section}")
    model_lib = Path(models) / "capacitors_mod.lib"
    card = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)",
                     model_lib.read_text(errors="replace") if model_lib.is_file() else "", re.I)
    if not card:
        raise WellcapError("capacitors_mod.lib holds no cmim_core model")
    side = re.search(r"\bCJSW\s*=\s*(\S+)", card.group(1), re.I)
    if not side:
        raise WellcapError("cmim_core has no CJSW")
    return area * 1e15, product(side.group(1), "CJSW of cmim_core") * 1e15


def product(text, what):
    try:
        value = 1.0
        for factor in text.split("*"):
            value *= float(factor)
    except ValueError:
        raise WellcapError(f"{what} is {text!r}, not a product of numbers") from None
    return value


def mim_side(need_ff, area_ff, perimeter_ff):
    """Side of the least square MIM that gives need_ff, on the 5 nm grid."""
    side = (-4 * perimeter_ff + math.sqrt(16 * perimeter_ff ** 2 + 4 * area_ff * need_ff)) / (2 * area_ff)
    side = math.ceil(side * 200 - 1e-9) / 200
    side = max(side, MIM_RULES["MIM.a"])
    if side * side < MIM_RULES["MIM.f"]:
        side = math.ceil(math.sqrt(MIM_RULES["MIM.f"]) * 200) / 200
    return side


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

CANDIDATE_SITES = (3, 4, 5)
LARGE_SIDE = 10.0                   # um, the hand-calculation and MIM test size


def study(folder, pdk_root=None, ngspice="ngspice"):
    figures = {}

    # candidate cells, each drawn and checked
    candidates = {}
    for sites in CANDIDATE_SITES:
        layout, cell, report = check_drawing(sites)
        if report.violations:
            raise WellcapError(f"bl_wellcap of {sites} sites fails the rule check:\n"
                               + "\n".join(report.lines()))
        candidates[sites] = gates(layout, cell)

    devices = [Device("nmos_large", "nmos", LARGE_SIDE, LARGE_SIDE),
               Device("pmos_large", "pmos", LARGE_SIDE, LARGE_SIDE),
               Device("mim_large", "mim", LARGE_SIDE, LARGE_SIDE)]
    for sites, drawn in candidates.items():
        for index, (kind, width, length) in enumerate(drawn):
            devices.append(Device(f"{kind}_{sites}s_{index}", kind, width, length))

    models, _, _ = find_models(pdk_root)
    results = {name: measure(corner, devices, folder, junction=True, pdk_root=pdk_root, ngspice=ngspice)
               for name, corner in CORNERS.items()}

    # per-cell capacitance of every candidate, and the choice
    def cell_ff(result, sites):
        return sum(result.capacitance[f"{kind}_{sites}s_{index}"]
                   for index, (kind, _, _) in enumerate(candidates[sites])) * 1e15

    best = None
    for sites in CANDIDATE_SITES:
        served = min(2, int(cell_ff(results[SIZING_CORNER], sites) // NEED_PER_INVERTER_FF))
        if served == 0:
            continue
        length = sites * rules.SITE_WIDTH / 1000.0 / served
        if best is None or length < best[2] - 1e-9:
            best = (sites, served, length)
    if best is None:
        raise WellcapError(f"no candidate reaches {NEED_PER_INVERTER_FF} fF at {SIZING_CORNER}")
    sites, served, per_inverter = best
    chosen = candidates[sites]

    for name, result in results.items():
        prefix = f"{name}."
        figures[prefix + "vdd_v"] = result.corner.vdd
        figures[prefix + "temp_c"] = result.corner.temp
        for kind in ("nmos", "pmos"):
            index, (_, width, length) = next((index, entry) for index, entry in enumerate(chosen)
                                             if entry[0] == kind)
            key = f"{kind}_{sites}s_{index}"
            figures[prefix + f"{kind}_ff_per_um2"] = result.capacitance[key] * 1e15 / (width * length)
            figures[prefix + f"{kind}_large_ff_per_um2"] = (
                result.capacitance[f"{kind}_large"] * 1e15 / LARGE_SIDE ** 2)
            figures[prefix + f"{kind}_leakage_pa"] = result.leakage[key] * 1e12
        area, perimeter = mim_card(models, result.corner.mim)
        figures[prefix + "mim_card_ff_per_um2"] = area
        figures[prefix + "mim_card_ff_per_um"] = perimeter
        figures[prefix + "mim_ff_per_um2"] = result.capacitance["mim_large"] * 1e15 / LARGE_SIDE ** 2
        for candidate in CANDIDATE_SITES:
            figures[prefix + f"cell_{candidate}_sites_ff"] = cell_ff(result, candidate)
        figures[prefix + "cell_ff"] = cell_ff(result, sites)
        figures[prefix + "cell_leakage_pa"] = sum(
            result.leakage[f"{kind}_{sites}s_{index}"] for index, (kind, _, _) in enumerate(chosen)) * 1e12
        junction = junction_terms(result.junction)
        figures[prefix + "junction_ff_per_um2"] = junction[0]
        figures[prefix + "junction_ff_per_um"] = junction[1]
        figures[prefix + "junction_corner_ff"] = junction[2]

    figures["cell.sites"] = sites
    figures["cell.width_um"] = sites * rules.SITE_WIDTH / 1000.0
    figures["cell.inverters_served"] = served
    figures["cell.need_ff"] = served * NEED_PER_INVERTER_FF
    for kind, width, length in chosen:
        figures[f"cell.{kind}_w_um"] = width
        figures[f"cell.{kind}_l_um"] = length
    figures["cell.row_um_per_inverter"] = per_inverter
    figures["cell.share_of_bl_inv_1_pct"] = 100.0 * per_inverter / INVERTER_WIDTH

    # MIM needed per inverter at the sizing corner
    area, perimeter = mim_card(models, CORNERS[SIZING_CORNER].mim)
    footprint = INVERTER_WIDTH * ROW_HEIGHT_UM
    for count in (1, 2):
        side = mim_side(count * NEED_PER_INVERTER_FF, area, perimeter)
        plate = side + 2 * MIM_RULES["MIM.c"]
        figures[f"mim.{count}_inverter.side_um"] = side
        figures[f"mim.{count}_inverter.mim_um2"] = side * side
        figures[f"mim.{count}_inverter.metal5_um2"] = plate * plate
        figures[f"mim.{count}_inverter.share_of_footprint_pct"] = 100.0 * plate * plate / (count * footprint)
    plate = NEED_PER_INVERTER_FF / area
    figures["mim.large_plate_um2_per_inverter"] = plate
    figures["mim.large_plate_share_of_footprint_pct"] = 100.0 * plate / footprint
    figures["mim.large_plate_extra_row_um_per_inverter"] = max(0.0, plate / ROW_HEIGHT_UM - INVERTER_WIDTH)
    figures["mim.inverter_footprint_um2"] = footprint
    for name, value in MIM_RULES.items():
        figures[f"mim.rule.{name}"] = value
    return figures


def netlist_study(netlist, folder, cell=CELL, pdk_root=None, ngspice="ngspice"):
    """The cell's capacitance at every corner, from one netlist file."""
    figures = {}
    for name, corner in CORNERS.items():
        capacitance, leakage = measure_netlist(corner, netlist, folder, cell, pdk_root, ngspice)
        figures[f"{name}.cell_ff"] = capacitance * 1e15
        figures[f"{name}.cell_ff_per_inverter"] = capacitance * 1e15 / PER_WELLCAP
        figures[f"{name}.cell_leakage_pa"] = leakage * 1e12
    return figures


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bulksense.study.wellcap",
                                     description="Size the island well capacitor and compare it with a MIM.")
    parser.add_argument("--work", type=Path, default=None,
                        help="folder for the ngspice decks (default: a temporary folder)")
    parser.add_argument("--netlist", type=Path, default=None,
                        help=f"measure only {CELL} from this netlist, the schematic CDL "
                             "or the extracted SPICE, at every corner")
    args = parser.parse_args(argv)

    def run(folder):
        return study(folder) if args.netlist is None else netlist_study(args.netlist, folder)

    os.environ["PDK"] = KIT_NAME
    try:
        if args.work is None:
            with tempfile.TemporaryDirectory(prefix="wellcap_") as folder:
                figures = run(folder)
        else:
            figures = run(args.work)
    except (WellcapError, kit_files.KitError, checker.CheckError) as error:
        print(f"wellcap: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
