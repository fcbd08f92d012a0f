# =============================================================================
# test_cells.py: recipes, writers and their agreement with the CDL
# =============================================================================

import copy
import shutil

import klayout.db as db
import pytest

from bulksense import cdl, rules
from bulksense.cells import RECIPES
from bulksense.cells.recipe import Pin, RecipeError
from bulksense.primitives.geometry import Box
from bulksense.views import ViewError, check_pins
from bulksense.writers import gds, lef, verilog


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for name, recipe in RECIPES.items():
        path = gds.write(recipe, folder / "gds")
        paths[name] = (path, lef.write(recipe, path, folder / "lef"))
    return paths


# -----------------------------------------------------------------------------
# Recipes
# -----------------------------------------------------------------------------

def test_unknown_net_fails():
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    body = recipe.body

    def bad_body(plan):
        pins, labels = body(plan)
        return pins, labels + [("NX", Box("Metal1", 0, 0, 10, 10))]

    recipe.body = bad_body
    with pytest.raises(RecipeError, match="unknown net 'NX'"):
        recipe.resolve()


def test_pin_on_inner_net_fails():
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    recipe.nets = ["N1"]
    body = recipe.body

    def bad_body(plan):
        pins, labels = body(plan)
        return pins + [Pin("N1", Box("Metal1", 0, 0, 10, 10))], labels

    recipe.body = bad_body
    with pytest.raises(RecipeError, match="not a port"):
        recipe.resolve()


def test_cells_on_site_grid():
    for recipe in RECIPES.values():
        assert recipe.width % rules.SITE_WIDTH == 0


def test_build_repeats_byte_for_byte(tmp_path):
    for name, recipe in RECIPES.items():
        first = gds.write(recipe, tmp_path / "a").read_bytes()
        second = gds.write(recipe, tmp_path / "b").read_bytes()
        assert first == second, name


# -----------------------------------------------------------------------------
# LEF against CDL
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(RECIPES))
def test_lef_pins_equal_cdl_ports(name, built, root):
    _gds, lef_path = built[name]
    assert check_pins(lef_path, root / "cells" / f"{name}.cdl", name) == sorted(RECIPES[name].port_names)


@pytest.mark.parametrize("name", sorted(RECIPES))
def test_committed_lef_pins_equal_cdl_ports(name, root):
    check_pins(root / "views" / "lef" / f"{name}.lef", root / "cells" / f"{name}.cdl", name)


def test_lef_with_extra_pin_fails(cases, root):
    with pytest.raises(ViewError, match=r"not in the CDL \['B'\]"):
        check_pins(cases / "views_inv_extra_pin.lef", root / "cells" / "bl_inv_1.cdl", "bl_inv_1")


def test_lef_writer_refuses_label_off_pin(built, tmp_path):
    path, _lef = built["bl_inv_1"]
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("bl_inv_1")
    cell.shapes(layout.layer(*rules.LAYERS["Metal1.pin"])).insert(db.Text("A", db.Trans(700, 2000)))
    broken = tmp_path / "bl_inv_1.gds"
    layout.write(str(broken))
    with pytest.raises(lef.LefError, match="lies on no pin shape"):
        lef.abstract(RECIPES["bl_inv_1"], broken)


def test_lef_ports_take_the_whole_inverter(built):
    # every net of the inverter is a port, so its ports hold all its metal
    _gds, lef_path = built["bl_inv_1"]
    text = lef_path.read_text()
    assert "  OBS" not in text
    assert text.count("  PIN ") == len(RECIPES["bl_inv_1"].ports)


# -----------------------------------------------------------------------------
# CDL
# -----------------------------------------------------------------------------

def test_cdl_missing_ends_fails(cases):
    with pytest.raises(cdl.CdlError, match="has no .ENDS"):
        cdl.read(cases / "cdl_missing_ends.cdl")


def test_cdl_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no such CDL file"):
        cdl.read(tmp_path / "none.cdl")


def test_cdl_reads_cells(root):
    inverter = cdl.read(root / "cells" / "bl_inv_1.cdl", "bl_inv_1")
    assert inverter.ports == ["A", "Y", "VDD", "VSS", "VNW", "VPW"]
    assert len(inverter.devices) == 2
    assert cdl.read(root / "cells" / "bl_tapmon.cdl", "bl_tapmon").devices == []


# -----------------------------------------------------------------------------
# Verilog
# -----------------------------------------------------------------------------

def test_verilog_of_inverter():
    text = verilog.model(RECIPES["bl_inv_1"])
    assert "assign Y = ~A;" in text
    assert "module bl_inv_1 (Y, A);" in text


def test_verilog_refuses_unknown_input():
    recipe = copy.deepcopy(RECIPES["bl_inv_1"])
    recipe.function = "!B"
    with pytest.raises(verilog.VerilogError, match="not an input"):
        verilog.model(recipe)


# -----------------------------------------------------------------------------
# Cells as PCells of the library
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(RECIPES))
def test_cell_pcell_matches_recipe(name):
    from bulksense.primitives import pcells
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    placed = layout.create_cell(name, pcells.LIBRARY_NAME, {})
    direct = RECIPES[name].build(layout)
    for index in layout.layer_indexes():
        ours = db.Region(placed.begin_shapes_rec(index))
        theirs = db.Region(direct.begin_shapes_rec(index))
        assert (ours ^ theirs).is_empty(), layout.get_info(index)
