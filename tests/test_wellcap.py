# =============================================================================
# test_wellcap.py: island junction, well capacitor and its measurement
# =============================================================================

import re
from pathlib import Path

import klayout.db as db
import pytest

from bulksense import cdl, rules
from bulksense.solver.netlist import device
from bulksense.study import junction, wellcap
from bulksense.study.junction import JunctionError
from bulksense.study.wellcap import Corner, Device, WellcapError

EPSILON_OX = 3.9 * 8.854e-12        # F/m

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "bl_wellcap.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "bl_wellcap.spice"
LAYOUT = ROOT / "build" / "gds" / "bl_wellcap.gds"

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------


def write_gds(path, boxes, cell="top", layer=(31, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def oxide_capacitance(models, kind):
    """Cox of sg13g2_lv_<kind> at tt, F/m2."""
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    toxo = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}_toxo'", parameters)
    corner_lib = (models / "cornerMOSlv.lib").read_text()
    section = re.search(r"\.LIB mos_tt\s*$(.*?)\.ENDL", corner_lib, re.M | re.S).group(1)
    factor = re.search(rf"sg13g2_lv_{kind}_toxo\s*=\s*(\S+)", section)
    return EPSILON_OX / (float(toxo.group(1)) * float(factor.group(1)))


TT = wellcap.CORNERS["tt"]

# -----------------------------------------------------------------------------
# NWell geometry
# -----------------------------------------------------------------------------


def test_rectangle_gives_its_area_and_perimeter(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [(0, 0, 2000, 3500)])
    area, perimeter = junction.nwell_geometry(gds, "top")
    assert area == pytest.approx(7.0, abs=1e-9)
    assert perimeter == pytest.approx(11.0, abs=1e-9)


def test_overlapping_rectangles_are_merged(tmp_path):
    gds = write_gds(tmp_path / "two.gds", [(0, 0, 2000, 1000), (1000, 0, 3000, 2000)])
    area, perimeter = junction.nwell_geometry(gds, "top")
    assert area == pytest.approx(5.0, abs=1e-9)
    assert perimeter == pytest.approx(10.0, abs=1e-9)


def test_missing_file_or_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [(0, 0, 1000, 1000)])
    with pytest.raises(JunctionError, match="no cell"):
        junction.nwell_geometry(gds, "other")
    with pytest.raises(JunctionError, match="no such layout"):
        junction.nwell_geometry(tmp_path / "none.gds", "top")


def test_cell_without_nwell_fails(tmp_path):
    gds = write_gds(tmp_path / "activ.gds", [(0, 0, 1000, 1000)], layer=(1, 0))
    with pytest.raises(JunctionError, match="no NWell"):
        junction.nwell_geometry(gds, "top")


# -----------------------------------------------------------------------------
# Junction values
# -----------------------------------------------------------------------------


def test_junction_terms_run_low_to_high():
    for low, high in (junction.AREA_FF_PER_UM2, junction.PERIMETER_FF_PER_UM, junction.CORNER_FF_PER_WELL):
        assert 0 < low < high


def test_island_junction_returns_low_then_high():
    area_low, area_high = junction.AREA_FF_PER_UM2
    side_low, side_high = junction.PERIMETER_FF_PER_UM
    assert junction.island_junction(100.0, 0.0, wells=0) == pytest.approx((100 * area_low, 100 * area_high))
    assert junction.island_junction(0.0, 40.0, wells=0) == pytest.approx((40 * side_low, 40 * side_high))
    low, high = junction.island_junction(40.0, 30.0)
    assert low < high
    with pytest.raises(JunctionError):
        junction.island_junction(-1.0, 30.0)


# -----------------------------------------------------------------------------
# Capacitance measurement
# -----------------------------------------------------------------------------


def test_missing_model_section_fails(tmp_path):
    corner = Corner("nokit", "mos_nokit", "cap_typ", 1.2, 25)
    with pytest.raises(WellcapError, match="no section mos_nokit"):
        wellcap.measure(corner, [Device("big", "nmos", 10.0, 10.0)], tmp_path)


def test_failed_ngspice_run_fails(tmp_path):
    devices = [Device("big", "nmos", 10.0, 10.0)]
    with pytest.raises(WellcapError, match="ngspice exit 3"):
        wellcap.measure(TT, devices, tmp_path / "a", ngspice=fake_ngspice(tmp_path, "exit 3"))
    with pytest.raises(WellcapError, match="gave no c_big"):
        wellcap.measure(TT, devices, tmp_path / "b", ngspice=fake_ngspice(tmp_path, "exit 0"))
    zeros = "echo 'result c_big 0'; echo 'result i_big 0'"
    with pytest.raises(WellcapError, match="not a capacitance"):
        wellcap.measure(TT, devices, tmp_path / "c", ngspice=fake_ngspice(tmp_path, zeros))


def test_large_nmos_in_inversion_against_cox(tmp_path):
    models, _, _ = wellcap.find_models()
    expected = oxide_capacitance(models, "nmos") * 10e-6 * 10e-6

    measured = wellcap.measure(TT, [Device("big", "nmos", 10.0, 10.0)], tmp_path).capacitance["big"]

    # PSP's poly depletion and inversion-charge centroid take about 18 % off the
    # oxide value at VDD, so the band is 0.8 to 1.0 of Cox times the area.
    assert 0.8 * expected <= measured <= expected


def test_mim_side_is_the_least_that_meets_the_need():
    side = wellcap.mim_side(10.8, 1.35, 0.04)
    assert 1.35 * side ** 2 + 0.04 * 4 * side >= 10.8
    smaller = side - 0.005
    assert 1.35 * smaller ** 2 + 0.04 * 4 * smaller < 10.8


# -----------------------------------------------------------------------------
# Proposed cell
# -----------------------------------------------------------------------------


def test_drawn_cell_is_clean_and_matches_its_cdl(root):
    layout, cell, report = wellcap.check_drawing(4)
    assert report.violations == []

    subcircuit = cdl.read(root / "cells" / "bl_wellcap.cdl", "bl_wellcap")
    assert subcircuit.ports == ["VDD", "VSS", "VNW", "VPW"]
    cards = sorted((device(words, "bl_wellcap") for words in subcircuit.devices), key=lambda card: card.kind)
    drawn = wellcap.gates(layout, cell)
    assert [card.kind for card in cards] == [kind for kind, _, _ in drawn]
    for card, (_, width, length) in zip(cards, drawn):
        assert (card.width, card.length) == (round(width * 1000), round(length * 1000))
    assert [(card.drain, card.gate, card.source, card.body) for card in cards] == [
        ("VSS", "VNW", "VSS", "VPW"), ("VNW", "VSS", "VNW", "VNW")]


# -----------------------------------------------------------------------------
# Netlists of the cell
# -----------------------------------------------------------------------------

NETLIST_HEAD = ".subckt bl_wellcap VDD VSS VNW VPW\n"
NMOS_CARD = "X1 VSS VNW VSS VPW sg13_lv_nmos w=0.96u l=0.9u\n"


def test_schematic_netlist_matches_the_device_cards(tmp_path):
    devices = [Device("nmos", "nmos", 0.96, 0.90), Device("pmos", "pmos", 1.24, 0.90)]
    cards = wellcap.measure(TT, devices, tmp_path / "cards")
    capacitance, leakage = wellcap.measure_netlist(TT, SCHEMATIC, tmp_path / "netlist")
    assert capacitance == pytest.approx(sum(cards.capacitance.values()), rel=1e-4)
    assert leakage == pytest.approx(sum(cards.leakage.values()), rel=1e-3)


def test_netlist_deck_drives_vnw_and_holds_the_rest(tmp_path):
    models, _, _ = wellcap.find_models()
    text, results = wellcap.netlist_deck_text(TT, SCHEMATIC, models)
    assert results == ["c_bl_wellcap", "i_bl_wellcap"]
    assert "xMN0 VSS VNW VSS VPW sg13_lv_nmos" in text
    assert "xbl_wellcap n_vdd 0 n_bl_wellcap 0 bl_wellcap\n" in text
    assert "vbl_wellcap n_bl_wellcap 0 dc 1.2 ac 1\n" in text
    assert "vvdd n_vdd 0 dc 1.2\n" in text


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "build" / "extracted" / "bl_wellcap.spice"
    with pytest.raises(WellcapError, match="no such netlist of bl_wellcap"):
        wellcap.measure_netlist(TT, missing, tmp_path / "run")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt bl_wellcap"),
    ("\x00\x9f\x12garbage\n", "no .subckt bl_wellcap"),
    (".subckt bl_wellcap_2 VDD VSS VNW VPW\n" + NMOS_CARD + ".ends\n", "no .subckt bl_wellcap"),
    (NETLIST_HEAD + NMOS_CARD, "has no .ends"),
    (NETLIST_HEAD + "Cw0 VDD VNW 1e-16\n.ends\n", "holds no transistor"),
    (NETLIST_HEAD + "X1 VSS VNW VSS sg13_lv_nmos w=0.96u\n.ends\n", "not a four-terminal"),
    (NETLIST_HEAD + "X1 VSS VNW VSS VPW sg13_lv_nfet w=0.96u\n.ends\n", "not a four-terminal"),
    (NETLIST_HEAD + NMOS_CARD + "Cw0 VDD VNW one\n.ends\n", "cannot read 'Cw0 VDD VNW one'"),
    (NETLIST_HEAD + NMOS_CARD + ".param a=1\n.ends\n", "cannot read '.param'"),
    (".subckt bl_wellcap VDD VSS VNW\n" + NMOS_CARD + ".ends\n", "has ports"),
    (".subckt bl_wellcap VDD VSS VNW VPW BULK\n" + NMOS_CARD + ".ends\n", "has ports"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "bl_wellcap.spice"
    netlist.write_bytes(text.encode("latin-1"))
    with pytest.raises(WellcapError, match=re.escape(message)):
        wellcap.measure_netlist(TT, netlist, tmp_path / "run")


def test_netlist_that_ngspice_rejects_fails(tmp_path):
    netlist = tmp_path / "bl_wellcap.spice"
    netlist.write_text(NETLIST_HEAD + "X1 VSS VNW VSS VPW sg13_lv_nmos w=0.96u l=nolength\n.ends\n")
    with pytest.raises(WellcapError, match="ngspice"):
        wellcap.measure_netlist(TT, netlist, tmp_path / "run")


def test_command_reports_a_missing_netlist(tmp_path, capsys):
    missing = tmp_path / "bl_wellcap.spice"
    assert wellcap.main(["--netlist", str(missing), "--work", str(tmp_path / "run")]) == 1
    assert f"{missing}: no such netlist of bl_wellcap" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Extracted cell, after make library
# -----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make library first"
    capacitance, _ = wellcap.measure_netlist(TT, EXTRACTED, tmp_path_factory.mktemp("extracted"))
    return capacitance


def drawn_gate_areas(path):
    """GatPoly over Activ, um2, split by NWell into nmos and pmos."""
    assert path.is_file(), f"{path} is missing: run make library first"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("bl_wellcap")
    assert cell is not None, f"{path} holds no bl_wellcap"

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.LAYERS[name]))).merged()

    gate = region("GatPoly") & region("Activ")
    nwell = region("NWell")
    square = layout.dbu ** 2
    return {"nmos": (gate - nwell).area() * square, "pmos": (gate & nwell).area() * square}


def test_extracted_against_oxide_times_drawn_gate_area(extracted, tmp_path):
    models, _, _ = wellcap.find_models()
    areas = drawn_gate_areas(LAYOUT)
    assert areas["nmos"] > 0 and areas["pmos"] > 0

    # Inversion at VDD is short of the oxide value (poly depletion and the
    # charge centroid in PSP), by more in the PMOS. Each kind's fraction is
    # read from a 10 by 10 um gate, so the band holds the cell's gate edges,
    # overlaps and wiring.
    large = wellcap.measure(TT, [Device("nmos", "nmos", 10.0, 10.0), Device("pmos", "pmos", 10.0, 10.0)],
                            tmp_path)
    hand = 0.0
    for kind, area in areas.items():
        oxide = oxide_capacitance(models, kind) * area * 1e-12
        inversion = large.capacitance[kind] / (oxide_capacitance(models, kind) * 100e-12)
        assert 0.6 < inversion <= 1.0, f"{kind} inversion fraction {inversion:.3f}"
        hand += inversion * oxide
    assert 0.9 * hand <= extracted <= 1.1 * hand, f"{extracted * 1e15:.2f} fF against {hand * 1e15:.2f} fF"


# The extracted cards carry pre_layout=0, which takes off the gate overlap
# that stands in for wiring on the schematic's cards (about 1.3 fF), and the
# extracted wiring capacitance from VNW adds about 1.4 fF. The band is 3 %,
# below either term alone on the drawn cell, so losing one of them fails.
SCHEMATIC_BAND = 0.03


def test_extracted_against_the_schematic(extracted, tmp_path):
    schematic, _ = wellcap.measure_netlist(TT, SCHEMATIC, tmp_path)
    assert abs(extracted / schematic - 1) <= SCHEMATIC_BAND


@pytest.mark.parametrize("change", ["without wiring", "pre-layout cards"])
def test_extracted_with_one_term_lost_falls_outside_the_band(tmp_path, change):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make library first"
    lines = EXTRACTED.read_text().splitlines()
    if change == "without wiring":
        lines = [line for line in lines if not re.match(r"[CR]", line)]
    else:
        lines = [line.replace("pre_layout=0", "pre_layout=1") for line in lines]
    changed = tmp_path / "bl_wellcap.spice"
    changed.write_text("\n".join(lines) + "\n")
    schematic, _ = wellcap.measure_netlist(TT, SCHEMATIC, tmp_path / "schematic")
    capacitance, _ = wellcap.measure_netlist(TT, changed, tmp_path / "changed")
    assert abs(capacitance / schematic - 1) > SCHEMATIC_BAND
