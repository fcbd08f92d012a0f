# =============================================================================
# test_checker.py: independent layout checker against rule cases and cells
# =============================================================================

import ast
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bulksense import rulecases
from bulksense.cells import RECIPES
from bulksense.rulecases import AT_VALUE, STEP, VARIANTS
from bulksense.rules import LAYERS, RULES, Rule
from bulksense.solver import checker
from bulksense.writers import gds

CASES = [(row, variant) for row in RULES for variant in VARIANTS]

# -----------------------------------------------------------------------------
# Listed misses
# -----------------------------------------------------------------------------

KNOWN_MISSES = []

MISSES = {(rule, variant): reason for rule, variant, reason in KNOWN_MISSES}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------


def write_cell(folder, name, boxes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    for layer, text, x, y in texts:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def found(path, nets=True, tapless=()):
    return [violation for report in checker.check_file(path, tapless, nets)
            for violation in report.violations]


def net_messages(path):
    return [violation.message for violation in found(path) if violation.rule == "net"]


def nwell_tie(x):
    return [("Activ",  (x, 400, x + 400, 800)),
            ("Cont",   (x + 120, 520, x + 280, 680)),
            ("Metal1", (x, 400, x + 400, 800))]


def case_problem(row, variant, violations):
    seen = sorted({violation.rule for violation in violations})
    if variant == AT_VALUE and seen:
        return f"{row.name} {variant} is flagged: {', '.join(seen)}"
    if variant == STEP and row.name not in seen:
        return f"{row.name} {variant} is not flagged (seen: {', '.join(seen) or 'none'})"
    return None


# -----------------------------------------------------------------------------
# Independence
# -----------------------------------------------------------------------------

def test_imports_only_rules_and_klayout():
    tree = ast.parse(Path(checker.__file__).read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            assert node.level == 0, "relative import in checker.py"
            modules.add(node.module)
    outside = [name for name in modules
               if name not in ("klayout.db", "bulksense.rules")
               and name.split(".")[0] not in sys.stdlib_module_names]
    assert not outside, f"checker.py imports {outside}"
    assert "bulksense.rules" in modules


# -----------------------------------------------------------------------------
# Rule cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("row, variant", CASES,
                         ids=[f"{row.name}-{variant.replace(' ', '-')}" for row, variant in CASES])
def test_rule_case(tmp_path, row, variant):
    sketch = rulecases.sketch(row, variant)
    boxes = [(layer, (box.left, box.bottom, box.right, box.top)) for layer, box in sketch.boxes]
    path = write_cell(tmp_path, "CASE", boxes)
    # the cases carry no labels, so only the rule table is judged here
    problem = case_problem(row, variant, found(path, nets=False))
    reason = MISSES.get((row.name, variant))
    if reason is None:
        assert problem is None, problem
    elif problem is None:
        pytest.fail(f"listed miss {row.name} {variant} now passes, so it must leave KNOWN_MISSES")
    else:
        pytest.xfail(f"listed miss: {reason} ({problem})")


def test_known_misses_name_cases():
    names = {(row.name, variant) for row, variant in CASES}
    assert set(MISSES) <= names
    assert len(MISSES) == len(KNOWN_MISSES)


def test_gate_inside_activ_fails(tmp_path):
    boxes = [("Activ", (0, 0, 1000, 1000)), ("GatPoly", (300, 300, 700, 700))]
    path = write_cell(tmp_path, "CASE", boxes)
    messages = [violation.message for violation in found(path, nets=False, tapless=("CASE",))]
    assert messages == ["GatPoly lies wholly inside Activ"]


def test_unknown_row_is_not_judged(tmp_path, monkeypatch):
    path = write_cell(tmp_path, "LONE", [("Metal1", (0, 0, 400, 400))])
    monkeypatch.setattr(checker, "RULES", RULES + [Rule("Foo.a", "reach", ("Metal1", "Metal2"), 100)])
    assert checker.main([str(path)]) == checker.EXIT_UNJUDGED


# -----------------------------------------------------------------------------
# Wells
# -----------------------------------------------------------------------------

WELLS = [("NWell", (0, 0, 1000, 1200)), ("NWell", (1620, 0, 2620, 1200))]


def test_tied_wells_on_one_net_pass(tmp_path):
    boxes = WELLS + nwell_tie(300) + nwell_tie(1920) + [("Metal1", (300, 400, 2320, 800))]
    path = write_cell(tmp_path, "WELLS", boxes, [("Metal1.pin", "VNW", 1310, 600)])
    assert found(path) == []


def test_tied_wells_on_two_nets_fail(tmp_path):
    texts = [("Metal1.pin", "VNW1", 500, 600), ("Metal1.pin", "VNW2", 2120, 600)]
    path = write_cell(tmp_path, "WELLS", WELLS + nwell_tie(300) + nwell_tie(1920), texts)
    assert [violation.rule for violation in found(path)] == ["NW.b1"]


def test_tie_in_another_well_does_not_serve(tmp_path):
    boxes = [("NWell", (0, 0, 1200, 1200)),
             ("Activ", (400, 400, 800, 800)),
             ("pSD",   (220, 220, 980, 980)),
             ("NWell", (3200, 0, 4400, 1200))] + nwell_tie(3600)
    path = write_cell(tmp_path, "WELLS", boxes)
    assert [violation.rule for violation in found(path, nets=False)] == ["LU.a"]


# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------

def test_two_nets_pass(tmp_path):
    boxes = [("Metal1", (0, 0, 400, 1000)),
             ("Via1",   (105, 705, 295, 895)),
             ("Metal2", (0, 600, 400, 1000)),
             ("Metal1", (1000, 0, 1400, 1000))]
    texts = [("Metal2.pin", "A", 200, 800), ("Metal1.txt", "A", 200, 200),
             ("Metal1.pin", "B", 1200, 500)]
    assert found(write_cell(tmp_path, "NETS", boxes, texts)) == []


def test_short_fails(tmp_path):
    texts = [("Metal1.pin", "A", 200, 200), ("Metal1.pin", "B", 1200, 200)]
    path = write_cell(tmp_path, "NETS", [("Metal1", (0, 0, 1400, 400))], texts)
    assert net_messages(path) == ["short between A and B"]


def test_open_fails(tmp_path):
    boxes = [("Metal1", (0, 0, 400, 400)), ("Metal1", (1000, 0, 1400, 400))]
    texts = [("Metal1.pin", "A", 200, 200), ("Metal1.txt", "A", 1200, 200)]
    path = write_cell(tmp_path, "NETS", boxes, texts)
    assert net_messages(path) == ["A is open, 2 separate pieces carry it"]


def test_floating_metal_fails(tmp_path):
    boxes = [("Metal1", (0, 0, 400, 400)), ("Metal1", (1000, 0, 1400, 400))]
    path = write_cell(tmp_path, "NETS", boxes, [("Metal1.pin", "A", 200, 200)])
    floating = [violation for violation in found(path) if violation.rule == "net"]
    assert [violation.message for violation in floating] == ["floating Metal1 piece, it carries no label"]
    assert (floating[0].x, floating[0].y) == (1.2, 0.2)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_missing_file_is_not_judged(tmp_path, capsys):
    assert checker.main([str(tmp_path / "missing.gds")]) == checker.EXIT_UNJUDGED
    assert "missing.gds: file is missing" in capsys.readouterr().err


def test_text_file_is_not_judged(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("no layout in here\n")
    assert checker.main([str(path)]) == checker.EXIT_UNJUDGED
    assert "notes.gds: file is not GDS" in capsys.readouterr().err


def test_file_without_cell_is_not_judged(tmp_path, capsys):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    assert checker.main([str(path)]) == checker.EXIT_UNJUDGED
    assert "nothing.gds: file holds no cell" in capsys.readouterr().err


def test_empty_cell_is_not_judged(tmp_path, capsys):
    path = write_cell(tmp_path, "BLANK", [])
    assert checker.main([str(path)]) == checker.EXIT_UNJUDGED
    assert "BLANK.gds: cell BLANK is empty" in capsys.readouterr().err


def test_tapless_cell_skips_latch_up(tmp_path, capsys):
    path = write_cell(tmp_path, "LONE", [("Activ", (0, 0, 400, 400))])
    assert checker.main([str(path)]) == checker.EXIT_VIOLATION
    assert "LU.b at" in capsys.readouterr().out
    assert checker.main(["--tapless", "LONE", str(path)]) == checker.EXIT_CLEAN
    out = capsys.readouterr().out
    assert "check-layout LONE: LU.a, LU.b not judged: tapless cell, its ties stand in the row" in out
    assert out.splitlines()[-1] == "check-layout: 1 cells, 0 violations"


def test_tapless_name_of_no_cell_is_not_judged(tmp_path, capsys):
    path = write_cell(tmp_path, "LONE", [("Activ", (0, 0, 400, 400))])
    assert checker.main(["--tapless", "OTHER", "--tapless", "LONE", str(path)]) == checker.EXIT_UNJUDGED
    assert "--tapless OTHER names no checked cell" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Library cells
# -----------------------------------------------------------------------------

def test_library_cells_are_clean(tmp_path, capsys):
    paths = [str(gds.write(recipe, tmp_path)) for recipe in RECIPES.values()]
    status = checker.main(["--tapless", "bl_inv_1", "--tapless", "bl_wellcap", *paths])
    out = capsys.readouterr().out
    assert status == checker.EXIT_CLEAN, out
    assert f"check-layout: {len(RECIPES)} cells, 0 violations" in out
    assert "check-layout bl_inv_1: LU.a, LU.b not judged" in out
