# =============================================================================
# test_primitives.py: parameter checks of the primitives and their PCells
# =============================================================================

import klayout.db as db
import pytest

from bulksense.primitives import pcells
from bulksense.primitives.geometry import (ParameterError, mos_stack, rail_tie,
                                           tap_strip, via_stack)
from bulksense.rules import nm


def layers(plan):
    return {box.layer for box in plan.boxes}


def test_mos_stack_shares_diffusion():
    single = mos_stack("nmos", 1, 740, 130)
    double = mos_stack("nmos", 2, 740, 130, [True, False, True])
    activ = [b for b in double.boxes if b.layer == "Activ"][0]
    single_activ = [b for b in single.boxes if b.layer == "Activ"][0]
    assert activ.width == 2 * single_activ.width - 2 * (nm("Cnt.c") + nm("Cnt.a") + nm("Cnt.f")) + nm("Gat.b")
    assert double.terminals["d1"] == []


def test_pmos_draws_implant_and_well():
    assert {"pSD", "NWell"} <= layers(mos_stack("pmos", 1, 1120, 130))
    assert not {"pSD", "NWell"} & layers(mos_stack("nmos", 1, 740, 130))


def test_contacts_fill_width():
    plan = mos_stack("pmos", 1, 1120, 130)
    assert sum(1 for b in plan.boxes if b.layer == "Cont") == 6


@pytest.mark.parametrize("arguments, parameter", [
    (("nmos", 1, 295, 130), "W"),
    (("nmos", 0, 740, 130), "fingers"),
    (("nmos", 1, 740, 125), "L"),
    (("nmos", 1, 741, 130), "W"),
    (("nfet", 1, 740, 130), "type"),
])
def test_mos_stack_rejects(arguments, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}:"):
        mos_stack(*arguments)


def test_least_contacted_width_passes():
    mos_stack("nmos", 1, 2 * nm("Cnt.c") + nm("Cnt.a"), 130)


def test_tap_strip_rejects_short_strip():
    with pytest.raises(ParameterError, match="^length:"):
        tap_strip("ptap", 400)
    tap_strip("ptap", 410)


def test_rail_tie_keeps_contacts_from_the_ends():
    plan = rail_tie(960, 300, 480, 90)
    assert [(b.left, b.bottom, b.right, b.top) for b in plan.boxes] == [
        (0, -150, 960, 150),
        (160, -80, 320, 80),
        (640, -80, 800, 80),
    ]


def test_rail_tie_at_its_limits_passes():
    least_side = nm("Cnt.b") // 2
    pitch = nm("Cnt.a") + nm("Cnt.b")
    plan = rail_tie(2 * least_side + nm("Cnt.a") + pitch, 300, pitch, least_side)
    cuts = [b for b in plan.boxes if b.layer == "Cont"]
    assert [b.left for b in cuts] == [least_side, least_side + pitch]
    rail_tie(410, 2 * nm("Cnt.c") + nm("Cnt.a"), 480, least_side)


@pytest.mark.parametrize("arguments, parameter", [
    ((960, 300, 480, 85), "side"),
    ((960, 290, 480, 90), "height"),
    ((960, 305, 480, 90), "height"),
    ((960, 300, 335, 90), "pitch"),
    ((405, 300, 480, 90), "length"),
    ((962, 300, 480, 90), "length"),
    ((960, 300, 480.0, 90), "pitch"),
])
def test_rail_tie_rejects(arguments, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}:"):
        rail_tie(*arguments)


def test_via_stack_rejects_unknown_layer():
    with pytest.raises(ParameterError, match="^bottom/top:"):
        via_stack("Metal9", "Metal2")
    with pytest.raises(ParameterError, match="^rows:"):
        via_stack("Metal1", "Metal2", rows=0)


def test_via_stack_enclosures():
    plan = via_stack("Metal1", "Metal2")
    cut = [b for b in plan.boxes if b.layer == "Via1"][0]
    metal1 = plan.terminals["Metal1"][0]
    assert cut.left - metal1.left == nm("V1.c1")
    assert cut.bottom - metal1.bottom == nm("V1.c")


def test_pcells_in_library():
    library = pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mos_stack", pcells.LIBRARY_NAME,
                              {"type": "pmos", "fingers": 2, "w": 1.12, "l": 0.13})
    assert cell is not None
    assert not cell.bbox().empty()
    assert library.layout().pcell_names() is not None


def test_pcell_bad_parameter_is_reported():
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mos_stack", pcells.LIBRARY_NAME, {"fingers": 0})
    # KLayout keeps a PCell that failed as a cell with no shapes and logs the error
    assert cell.bbox().area() == 0
