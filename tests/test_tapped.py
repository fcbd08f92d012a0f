# =============================================================================
# test_tapped.py: tapped row template, ties under both rails
# =============================================================================

import dataclasses
import itertools
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bulksense import cdl, kit, rules, template
from bulksense.cells.recipe import Port, Recipe, RecipeError
from bulksense.primitives.geometry import rail_tie
from bulksense.primitives.pcells import draw
from bulksense.rules import nm
from bulksense.solver import checker
from bulksense.writers import gds, lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SITES = (2, 3)
RAILS = {"substrate tie strip": 0, "NWell tie strip": rules.ROW_HEIGHT}

# kit cells that signoff's abutment check places beside the library's cells
SIGNOFF = tomllib.loads((ROOT / "signoff" / "bulksense.toml").read_text())
NEIGHBOURS = tuple(SIGNOFF["library"]["abuts"]) + template.BAND_CELLS

SUPPLIES = [Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]

INVERTER = """
.SUBCKT tapped_inv {ports}
MN0 Y A VSS {nmos} sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD {pmos} sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_cells():
    return kit.read_gds(kit.find_kit(needs=["gds"]).path("gds"), tuple(checker.DRAWN))


def tapped_empty():
    return Recipe(name="tapped_empty", ports=list(SUPPLIES), island=False, ties=(),
                  schematic=str(CASES / "tapped_empty.cdl"))


def widened(sites):
    # The solver returns the least width, one site. A cell with no devices
    # draws the same at any width, so its solution is widened.
    recipe = tapped_empty()
    recipe._solution = dataclasses.replace(recipe.solve(), width=sites * rules.SITE_WIDTH)
    return recipe


def boxes_of(plan, layer):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in plan.boxes if box.layer == layer)


def tapped_inverter(folder, nmos="VSS", pmos="VDD", ports=("A", "Y", "VDD", "VSS")):
    path = Path(folder) / "tapped_inv.cdl"
    path.write_text(INVERTER.format(ports=" ".join(ports), nmos=nmos, pmos=pmos))
    known = {port.name: port for port in SUPPLIES}
    return Recipe(name="tapped_inv", island=False, schematic=str(path),
                  ports=[known.get(name, Port(name, "INOUT")) for name in ports])


def violations(path):
    reports = checker.check_file(path)
    return [violation for report in reports for violation in report.violations], reports


def placed(recipe, placements):
    """Top cells that each place the recipe's cell at a list of transforms."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = recipe.build(layout)
    for name, transforms in placements.items():
        top = layout.create_cell(name)
        for transform in transforms:
            top.insert(db.CellInstArray(cell.cell_index(), transform))
    return layout


# -----------------------------------------------------------------------------
# Solver
# -----------------------------------------------------------------------------

def test_solver_takes_a_cell_with_no_devices():
    solution = tapped_empty().solve()
    assert solution.width == rules.SITE_WIDTH
    assert (solution.boxes, solution.pins, solution.labels) == ([], [], [])


# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sites", SITES)
def test_strips_lie_on_the_kit_bands(sites):
    recipe = widened(sites)
    plan, _pins = recipe.template()
    expected = []
    for band in RAILS:
        layer, (low, high), over = rules.KIT_BANDS[band]
        assert layer == "Activ"
        expected.append((-over, low, recipe.width + over, high))
    assert boxes_of(plan, "Activ") == sorted(expected)


@pytest.mark.parametrize("sites", SITES)
def test_one_contact_centred_in_each_site(sites):
    recipe = widened(sites)
    plan, _pins = recipe.template()
    half = nm("Cnt.a") // 2
    lefts = [rules.KIT_TIE_CONT_SIDE + site * rules.TIE_CONT_PITCH for site in range(sites)]
    expected = sorted((left, y - half, left + 2 * half, y + half)
                      for y in RAILS.values() for left in lefts)
    assert boxes_of(plan, "Cont") == expected
    assert rules.TIE_CONT_PITCH >= nm("Cnt.a") + nm("Cnt.b")
    assert lefts[0] >= rules.TIE_CONT_KEEPOUT
    assert recipe.width - lefts[-1] - 2 * half >= rules.TIE_CONT_KEEPOUT


@pytest.mark.parametrize("sites", SITES)
def test_rails_cover_the_contacts_with_end_caps(sites):
    plan, pins = widened(sites).template()
    rails = {pin.net: pin.box for pin in pins}
    cap = nm("M1.c1")
    for left, bottom, right, top in boxes_of(plan, "Cont"):
        rail = rails["VSS"] if bottom < rules.ROW_HEIGHT // 2 else rails["VDD"]
        assert rail.left <= left - cap and right + cap <= rail.right
        assert rail.bottom <= bottom - cap and top + cap <= rail.top


@pytest.mark.parametrize("sites", SITES)
def test_no_bulk_tracks(sites, tmp_path):
    recipe = widened(sites)
    plan, pins = recipe.template()
    assert boxes_of(plan, "Metal2") == []
    assert sorted(pin.net for pin in pins) == ["VDD", "VSS"]
    text = lef.write(recipe, gds.write(recipe, tmp_path), tmp_path).read_text()
    assert "Metal2" not in text
    assert "PIN VNW" not in text and "PIN VPW" not in text


def test_kit_tie_contacts_match_rule_module(kit_cells):
    half = nm("Cnt.a") // 2
    nearest = None
    for name, cell in kit_cells.items():
        for polygon in cell.shapes["Cont"].each():
            box = polygon.bbox()
            if box.center().y not in RAILS.values():
                continue
            left = box.left - cell.boundary.left
            assert (left - rules.KIT_TIE_CONT_SIDE) % rules.TIE_CONT_PITCH == 0, name
            assert box.width() == 2 * half, name
            gap = min(left, cell.boundary.right - box.right)
            nearest = gap if nearest is None else min(nearest, gap)
    assert nearest == rules.KIT_TIE_CONT_SIDE


# -----------------------------------------------------------------------------
# Check-layout
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sites", SITES)
def test_check_layout_clean(sites, tmp_path, capsys):
    path = gds.write(widened(sites), tmp_path)
    assert checker.main([str(path)]) == checker.EXIT_CLEAN
    assert capsys.readouterr().out.splitlines() == ["check-layout: 1 cells, 0 violations"]
    found, reports = violations(path)
    assert found == []
    assert reports[0].notes == []


def test_one_site_falls_below_the_implant_area(tmp_path):
    path = gds.write(widened(1), tmp_path)
    found, _reports = violations(path)
    assert [violation.rule for violation in found] == ["pSD.k"]


def test_tapped_inverter_from_the_solver_is_clean(tmp_path):
    path = gds.write(tapped_inverter(tmp_path), tmp_path)
    found, reports = violations(path)
    assert [violation.line() for violation in found] == []
    assert reports[0].notes == []


@pytest.mark.parametrize("sites", SITES)
def test_abuts_itself_in_every_flip(sites):
    recipe = widened(sites)
    width, height = recipe.width, rules.ROW_HEIGHT

    # side by side in a row, each cell as drawn or mirrored about its middle
    def at(x, mirrored):
        return db.Trans(db.Trans.M90, x + width, 0) if mirrored else db.Trans(db.Trans.R0, x, 0)

    placements = {f"side_{left:d}{right:d}": [at(0, left), at(width, right)]
                  for left, right in itertools.product((False, True), repeat=2)}

    # the flipped row above and below, sharing a rail
    placements["above"] = [at(0, False), db.Trans(db.Trans.M0, 0, 2 * height)]
    placements["below"] = [at(0, False), db.Trans(db.Trans.M0, 0, 0)]

    # rules only: the two VSS rails of a stacked pair join in the power grid
    layout = placed(recipe, placements)
    for name in placements:
        report = checker.check_cell(layout, layout.cell(name), nets=False)
        assert [violation.line() for violation in report.violations] == [], name


@pytest.mark.parametrize("name", NEIGHBOURS)
def test_abuts_kit_cells_in_every_flip(name, kit_cells):
    recipe = widened(2)
    layout = db.Layout()
    layout.dbu = 0.001
    ours = recipe.build(layout)
    neighbour = layout.create_cell(name)
    for layer, region in kit_cells[name].shapes.items():
        neighbour.shapes(layout.layer(*rules.LAYERS[layer])).insert(region)

    # the kit cell on the left, each of the two as drawn or mirrored
    width = kit_cells[name].boundary.width()
    for kit_mirrored, ours_mirrored in itertools.product((False, True), repeat=2):
        pair = layout.create_cell(f"{name}_{kit_mirrored:d}{ours_mirrored:d}")
        left = db.Trans(db.Trans.M90, width, 0) if kit_mirrored else db.Trans(db.Trans.R0, 0, 0)
        right = (db.Trans(db.Trans.M90, width + recipe.width, 0) if ours_mirrored
                 else db.Trans(db.Trans.R0, width, 0))
        pair.insert(db.CellInstArray(neighbour.cell_index(), left))
        pair.insert(db.CellInstArray(ours.cell_index(), right))
        report = checker.check_cell(layout, pair, nets=False)
        assert [violation.line() for violation in report.violations] == [], pair.name


@pytest.mark.parametrize("side, clean", [
    (rules.TIE_CONT_KEEPOUT, True),
    (rules.TIE_CONT_KEEPOUT - rules.GRID_NM, False),
])
def test_keepout_holds_cnt_b_across_the_side(side, clean):
    # Two strips end to end, their contacts at the keep-out from both ends.
    # rail_tie refuses a smaller keep-out, so contacts 5 nm nearer both sides
    # are drawn by overlapping the strips by 10 nm.
    pitch, cont = rules.TIE_CONT_PITCH, nm("Cnt.a")
    _layer, (low, high), _over = rules.KIT_BANDS["substrate tie strip"]
    length = 2 * rules.TIE_CONT_KEEPOUT + cont + pitch
    step = length - 2 * (rules.TIE_CONT_KEEPOUT - side)
    strip = rail_tie(length, high - low, pitch, rules.TIE_CONT_KEEPOUT)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strips")
    for x in (0, step):
        draw(strip.moved(x, 0), cell, layout)
    end = step + length
    half = rules.RAIL_WIDTH // 2
    cell.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(db.Box(0, -half, end, half))
    cell.shapes(layout.layer(*rules.LAYERS["Metal1.pin"])).insert(db.Text("VSS", db.Trans(end // 2, 0)))
    _layer, (low, high), over = rules.KIT_BANDS["substrate tie implant"]
    cell.shapes(layout.layer(*rules.LAYERS["pSD"])).insert(db.Box(-over, low, end + over, high))

    rules_seen = {violation.rule for violation in checker.check_cell(layout, cell).violations}
    assert rules_seen == (set() if clean else {"Cnt.b"})


# -----------------------------------------------------------------------------
# Recipe checks
# -----------------------------------------------------------------------------

def test_bodies_on_the_rails_pass(tmp_path):
    tapped_inverter(tmp_path).check_tapped()


@pytest.mark.parametrize("nmos, pmos, device", [
    ("VDD", "VDD", "MN0"),
    ("VSS", "VSS", "MP0"),
    ("VPW", "VDD", "MN0"),
])
def test_body_off_its_rail_fails(nmos, pmos, device, tmp_path):
    recipe = tapped_inverter(tmp_path, nmos, pmos)
    with pytest.raises(RecipeError, match=f"{device} .* has its body on"):
        recipe.resolve()


@pytest.mark.parametrize("bulk", ["VNW", "VPW"])
def test_bulk_port_fails(bulk, tmp_path):
    recipe = tapped_inverter(tmp_path, ports=("A", "Y", "VDD", "VSS", bulk))
    with pytest.raises(RecipeError, match=f"no port {bulk}"):
        recipe.resolve()


def test_missing_schematic_fails(tmp_path):
    recipe = tapped_empty()
    recipe.schematic = str(tmp_path / "tapped_empty.cdl")
    with pytest.raises(cdl.CdlError, match="no such CDL file"):
        recipe.resolve()


def test_garbled_schematic_fails():
    recipe = tapped_empty()
    recipe.schematic = str(CASES / "cdl_missing_ends.cdl")
    with pytest.raises(cdl.CdlError, match="has no .ENDS"):
        recipe.resolve()
