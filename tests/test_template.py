# =============================================================================
# test_template.py: row template against the kit's LEF and GDS
# =============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from bulksense import kit, rules, template
from bulksense.template import TemplateError

CASES = Path(__file__).parent / "cases"

NW_B1 = rules.nm("NW.b1")


@pytest.fixture(scope="module")
def kit_lef():
    return kit.read_lef(kit.find_kit(needs=["stdcell_lef"]).path("stdcell_lef"))


@pytest.fixture(scope="module")
def kit_cells():
    return kit.read_gds(kit.find_kit(needs=["gds"]).path("gds"), ("NWell", "Activ", "pSD", "GatPoly", "Metal1"))


def layout_of(cells):
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(*rules.LAYERS["prBoundary"])
    nwell = layout.layer(*rules.LAYERS["NWell"])
    for name, width, left, right in cells:
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(db.Box(0, 0, width, rules.ROW_HEIGHT))
        if left is not None:
            cell.shapes(nwell).insert(db.Box(-left, 1750, width + right, 4170))
    return kit.cells_of(layout)


# -----------------------------------------------------------------------------
# Site
# -----------------------------------------------------------------------------

def test_site_matches_kit(kit_lef):
    assert template.check_site(kit_lef) == {"site": "CoreSite", "width": 480, "height": 3780}


@pytest.mark.parametrize("change", [
    {"row_height": rules.ROW_HEIGHT + 5},
    {"row_height": rules.ROW_HEIGHT - 5},
    {"site_width": rules.SITE_WIDTH + 5},
    {"site_width": rules.SITE_WIDTH - 5},
])
def test_site_off_by_a_grid_step_fails(kit_lef, change):
    with pytest.raises(TemplateError, match="SITE CoreSite is"):
        template.check_site(kit_lef, **change)


def test_site_missing_fails():
    lef = kit.parse_lef("END LIBRARY", "empty.lef")
    with pytest.raises(TemplateError, match="no SITE CoreSite"):
        template.check_site(lef)


# -----------------------------------------------------------------------------
# Rails
# -----------------------------------------------------------------------------

def test_rails_match_kit(kit_lef):
    checked = template.check_rails(kit_lef)
    assert set(checked.rails) == set(kit_lef.macros)
    half = rules.RAIL_WIDTH // 2
    for name, rails in checked.rails.items():
        width = kit_lef.macros[name].width
        assert rails["VSS"].bottom == -half and rails["VSS"].top == half, name
        assert rails["VDD"].bottom == rules.ROW_HEIGHT - half, name
        assert rails["VDD"].top == rules.ROW_HEIGHT + half, name
        assert rails["VSS"].left <= 0 and rails["VSS"].right >= width, name


@pytest.mark.parametrize("change", [
    {"rail_width": rules.RAIL_WIDTH + 5},
    {"rail_width": rules.RAIL_WIDTH - 5},
    {"row_height": rules.ROW_HEIGHT + 5},
])
def test_rails_off_by_a_grid_step_fail(kit_lef, change):
    with pytest.raises(TemplateError, match="rail is y ="):
        template.check_rails(kit_lef, **change)


def test_case_rails_pass():
    checked = template.check_rails(kit.read_lef(CASES / "lef_template.lef"))
    assert checked.rails["case_cell"]["VSS"] == kit.Rect(0, -220, 960, 220)
    assert checked.past_side == ()


def test_case_narrow_rail_fails():
    with pytest.raises(TemplateError) as error:
        template.check_rails(kit.read_lef(CASES / "lef_rail_400.lef"))
    message = str(error.value)
    assert "case_cell: VSS rail is y = -0.2 um to 0.2 um (0.4 um wide)" in message
    assert "VDD" not in message


def test_rail_not_full_width_fails():
    text = """
    MACRO short_rail SIZE 0.96 BY 3.78 ;
      PIN VSS USE GROUND ; PORT LAYER Metal1 ; RECT 0 -0.22 0.955 0.22 ; END END VSS
      PIN VDD USE POWER ; PORT LAYER Metal1 ; RECT 0 3.56 0.96 4 ; END END VDD
    END short_rail
    END LIBRARY
    """
    with pytest.raises(TemplateError, match="short_rail: VSS has 0 Metal1 RECTs across"):
        template.check_rails(kit.parse_lef(text))


def test_rail_pin_missing_fails():
    text = """
    MACRO one_rail SIZE 0.96 BY 3.78 ;
      PIN VDD USE POWER ; PORT LAYER Metal1 ; RECT 0 3.56 0.96 4 ; END END VDD
    END one_rail
    END LIBRARY
    """
    with pytest.raises(TemplateError, match="one_rail: no VSS pin"):
        template.check_rails(kit.parse_lef(text))


def test_rails_without_macros_fail():
    with pytest.raises(TemplateError, match="no MACRO"):
        template.check_rails(kit.Lef("empty.lef"))


# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------

def test_bands_match_kit(kit_cells):
    measured = template.check_bands(kit_cells)
    assert set(measured) == set(template.BAND_CELLS)
    expected = set(template.template_bands().values())
    for name, bands in measured.items():
        assert set(bands) == expected, name


def shifted(name, bottom=0, top=0, over=0):
    bands = dict(rules.KIT_BANDS)
    layer, (low, high), reach = bands[name]
    bands[name] = (layer, (low + bottom, high + top), reach + over)
    return bands


@pytest.mark.parametrize("change", [
    {"kit_bands": shifted("PMOS implant", bottom=5)},
    {"kit_bands": shifted("NWell tie strip", top=-5)},
    {"kit_bands": shifted("substrate tie implant", over=5)},
    {"kit_bands": shifted("substrate tie strip", over=-5)},
    {"nwell_band": (rules.NWELL_BAND[0] - 5, rules.NWELL_BAND[1])},
    {"nwell_over": rules.NWELL_OVER_X + 5},
])
def test_bands_off_by_a_grid_step_fail(kit_cells, change):
    with pytest.raises(TemplateError, match="is not drawn"):
        template.check_bands(kit_cells, **change)


def test_band_missing_from_template_fails(kit_cells):
    bands = dict(rules.KIT_BANDS)
    del bands["NWell tie strip"]
    with pytest.raises(TemplateError, match="draws Activ y = 3.63 um to 3.93 um"):
        template.check_bands(kit_cells, kit_bands=bands)


def test_band_cell_missing_fails(kit_cells):
    with pytest.raises(TemplateError, match="missing_cell: not in the kit GDS"):
        template.check_bands(kit_cells, names=("missing_cell",))


def test_band_layers_not_read_fail():
    cells = layout_of([("bare", 480, 240, 240)])
    with pytest.raises(TemplateError, match="layers Activ, pSD were not read"):
        template.check_bands(cells, names=("bare",))


def test_band_reach_measured_per_side():
    region = db.Region(db.Box(-70, 1760, 1510, 3600)) + db.Region(db.Box(-300, 1760, 0, 2000))
    bands = template.full_width_bands(region.merged(), db.Box(0, 0, 1440, 3780), "pSD")
    assert bands == [
        template.Band("pSD", 1760, 2000, (300, 70)),
        template.Band("pSD", 2000, 3600, (70, 70)),
    ]


# -----------------------------------------------------------------------------
# Well break
# -----------------------------------------------------------------------------

def test_wellbreak_against_every_kit_cell(kit_cells):
    result = template.check_wellbreak(kit_cells)
    assert set(result.overhangs) == set(kit_cells)
    assert result.worst == 300
    assert result.cells == ("sg13g2_dlhq_1", "sg13g2_slgcp_1")
    assert result.gap == 1860
    assert result.gap >= NW_B1


def test_wellbreak_at_the_limit_passes(kit_cells):
    worst = template.check_wellbreak(kit_cells).worst
    needed = NW_B1 + worst + rules.NWELL_OVER_X
    assert template.check_wellbreak(kit_cells, wellbreak_width=needed).gap == NW_B1
    island = rules.WELLBREAK_WIDTH - worst - NW_B1
    assert template.check_wellbreak(kit_cells, island_over=island).gap == NW_B1


def test_wellbreak_5nm_narrow_fails(kit_cells):
    worst = template.check_wellbreak(kit_cells).worst
    needed = NW_B1 + worst + rules.NWELL_OVER_X
    with pytest.raises(TemplateError, match="leaves 1.795 um between NWells .* below NW.b1 1.8 um"):
        template.check_wellbreak(kit_cells, wellbreak_width=needed - 5)


def test_wellbreak_5nm_larger_island_overhang_fails(kit_cells):
    worst = template.check_wellbreak(kit_cells).worst
    island = rules.WELLBREAK_WIDTH - worst - NW_B1 + 5
    with pytest.raises(TemplateError, match="leaves 1.795 um between NWells"):
        template.check_wellbreak(kit_cells, island_over=island)


def test_wellbreak_template_overhang_stale_fails(kit_cells):
    with pytest.raises(TemplateError, match=r"worst kit NWell overhang is 0.3 um \(sg13g2_dlhq_1, "
                                            r"sg13g2_slgcp_1\), the template holds 0.295 um"):
        template.check_wellbreak(kit_cells, kit_over=rules.KIT_NWELL_OVERHANG - 5)


@pytest.mark.parametrize("order", [
    [("near", 960, 250, 240), ("far", 960, 240, 300)],
    [("far", 960, 240, 300), ("near", 960, 250, 240)],
])
def test_worst_of_two_cells_in_both_orders(order):
    result = template.check_wellbreak(layout_of(order), kit_over=300)
    assert result.overhangs == {"near": 250, "far": 300}
    assert (result.worst, result.cells, result.gap) == (300, ("far",), 1860)


@pytest.mark.parametrize("left, right", [(300, 100), (100, 300)])
def test_worst_side_of_one_cell(left, right):
    result = template.check_wellbreak(layout_of([("one", 960, left, right)]), kit_over=300)
    assert result.worst == 300


@pytest.mark.parametrize("overhangs", [
    {"near": 250, "far": 305},
    {"far": 305, "near": 250},
])
def test_worst_of_two_values_in_both_orders(overhangs):
    assert template.worst_overhang(overhangs) == (305, ("far",))


def test_worst_of_tied_cells_names_both():
    assert template.worst_overhang({"b": 300, "a": 300, "c": 240}) == (300, ("a", "b"))


def test_cell_at_the_limit_passes():
    cells = layout_of([("near", 960, 240, 240), ("wide", 960, 360, 240)])
    assert template.check_wellbreak(cells, kit_over=360).gap == NW_B1


def test_cell_past_the_limit_fails():
    cells = layout_of([("near", 960, 240, 240), ("wide", 960, 365, 240)])
    with pytest.raises(TemplateError, match=r"1.795 um between NWells \(0.365 um from wide"):
        template.check_wellbreak(cells, kit_over=365)


def test_cell_without_nwell_is_left_out():
    cells = layout_of([("bare", 480, None, None), ("well", 960, 240, 240)])
    assert template.check_wellbreak(cells, kit_over=240).overhangs == {"well": 240}


def test_no_nwell_at_all_fails():
    with pytest.raises(TemplateError, match="no cell with NWell"):
        template.check_wellbreak(layout_of([("bare", 480, None, None)]))


def test_nwell_not_read_fails():
    cells = {"bare": kit.GdsCell("bare", db.Box(0, 0, 480, 3780), {})}
    with pytest.raises(TemplateError, match="bare: NWell was not read"):
        template.check_wellbreak(cells)


# -----------------------------------------------------------------------------
# Side keep-outs
# -----------------------------------------------------------------------------

def side_cell(name, left, right, width=960, layer="Metal1"):
    shapes = {layer: db.Region(db.Box(left, 1000, width - right, 1200))}
    return kit.GdsCell(name, db.Box(0, 0, width, 3780), shapes)


def test_kit_side_nearest_matches_rule_module(kit_cells):
    nearest = template.side_nearest(kit_cells)
    assert {layer: gap for layer, (gap, _name) in nearest.items()} == rules.KIT_SIDE_NEAREST


def test_keepouts_meet_the_kit(kit_cells):
    nearest = template.side_nearest(kit_cells)
    assert template.check_keepouts({layer: gap for layer, (gap, _name) in nearest.items()})


@pytest.mark.parametrize("left, right, setter", [(100, 300, "a"), (300, 100, "a")])
def test_side_nearest_takes_either_side(left, right, setter):
    cells = {"a": side_cell("a", left, right), "b": side_cell("b", 200, 200)}
    assert template.side_nearest(cells, ("Metal1",)) == {"Metal1": (100, setter)}


def test_side_nearest_takes_the_nearer_cell():
    cells = {"a": side_cell("a", 150, 150), "b": side_cell("b", 120, 140)}
    assert template.side_nearest(cells, ("Metal1",)) == {"Metal1": (120, "b")}
    cells = {"a": side_cell("a", 120, 140), "b": side_cell("b", 150, 150)}
    assert template.side_nearest(cells, ("Metal1",)) == {"Metal1": (120, "a")}


def test_side_nearest_needs_the_layer():
    with pytest.raises(template.TemplateError, match="GatPoly was not read"):
        template.side_nearest({"a": side_cell("a", 100, 100)}, ("GatPoly",))


def test_keepout_one_step_short_fails():
    keepouts = dict(rules.SIDE_KEEPOUT)
    keepouts["Metal1"] = rules.SIDE_KEEPOUT["Metal1"] - rules.GRID_NM
    with pytest.raises(template.TemplateError, match="Metal1 keeps"):
        template.check_keepouts(rules.KIT_SIDE_NEAREST, keepouts)
