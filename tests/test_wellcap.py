# =============================================================================
# test_wellcap.py: island junction, well capacitor and its measurement
# =============================================================================

import re

import klayout.db as db
import pytest

from bulksense import cdl
from bulksense.solver.netlist import device
from bulksense.study import junction, wellcap
from bulksense.study.junction import JunctionError
from bulksense.study.wellcap import Corner, Device, WellcapError

EPSILON_OX = 3.9 * 8.854e-12        # F/m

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
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    toxo = float(re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", parameters).group(1))
    corner_lib = (models / "cornerMOSlv.lib").read_text()
    section = re.search(r"\.LIB mos_tt\s*$(.*?)\.ENDL", corner_lib, re.M | re.S).group(1)
    factor = float(re.search(r"sg13g2_lv_nmos_toxo\s*=\s*(\S+)", section).group(1))
    cox = EPSILON_OX / (toxo * factor)                  # F/m2
    expected = cox * 10e-6 * 10e-6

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
