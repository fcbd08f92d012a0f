# =============================================================================
# test_rulecases.py: rule test structures, lyrdb reader and attribution
# =============================================================================

import sys

import klayout.db as db
import pytest

from bulksense import rulecases
from bulksense.rulecases import AT_VALUE, STEP, Case, DeckError, LyrdbError, Marker
from bulksense.rules import GRID_NM, LAYERS, RULES, Rule


@pytest.fixture(scope="module")
def plan():
    return rulecases.build()


# -----------------------------------------------------------------------------
# Case plan
# -----------------------------------------------------------------------------

def test_every_rule_has_both_cases(plan):
    _, cases = plan
    names = [(case.rule, case.variant) for case in cases]
    assert len(names) == len(set(names)) == 2 * len(RULES)
    assert {rule for rule, _ in names} == {row.name for row in RULES}


def test_drawn_values_sit_at_and_just_past_the_limit(plan):
    _, cases = plan
    drawn = {(case.rule, case.variant): case.drawn for case in cases}
    for row in RULES:
        assert drawn[(row.name, AT_VALUE)] == row.value
        step = drawn[(row.name, STEP)]
        if row.kind == "reach":
            assert step == row.value + GRID_NM
        elif row.kind == "area":
            assert step == row.value - GRID_NM * rulecases.AREA_SIDE[row.name]
        else:
            assert step == row.value - GRID_NM


def test_cases_keep_apart(plan):
    _, cases = plan
    for index, first in enumerate(cases):
        for second in cases[index + 1:]:
            assert not first.region.overlaps(second.region), (first.name, second.name)


def test_shapes_lie_on_grid(plan):
    layout, _ = plan
    top = layout.cell(rulecases.TOP_CELL)
    for name, number in LAYERS.items():
        for shape in top.shapes(layout.layer(*number)).each():
            box = shape.bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % GRID_NM == 0, (name, str(box))


def test_unknown_rule_has_no_structure():
    with pytest.raises(KeyError, match="no test structure is drawn for rule Foo.a"):
        rulecases.build([Rule("Foo.a", "width", ("Activ",), 100)])


def test_area_off_grid_fails():
    with pytest.raises(ValueError, match="Act.d"):
        rulecases.build([Rule("Act.d", "area", ("Activ",), 122001)])


def single_layer_region(row, variant):
    sketch = rulecases.sketch(row, variant)
    region = db.Region()
    for layer, box in sketch.boxes:
        if layer == row.layers[0]:
            region.insert(box)
    return region.merged()


# A width, space or area rule on one layer is measured here without the deck,
# so a builder that draws the wrong dimension fails before the deck runs.

@pytest.mark.parametrize("row", [row for row in RULES if len(row.layers) == 1
                                 and row.kind in ("width", "space", "area")],
                         ids=lambda row: row.name)
def test_single_layer_case_dimension(row):
    for variant, flagged in ((AT_VALUE, False), (STEP, True)):
        region = single_layer_region(row, variant)
        if row.kind == "width":
            errors = region.width_check(row.value).count()
        elif row.kind == "space":
            errors = region.space_check(row.value).count()
        else:
            errors = sum(1 for polygon in region.each() if polygon.area() < row.value)
        assert bool(errors) == flagged, (row.name, variant)


# -----------------------------------------------------------------------------
# Result database
# -----------------------------------------------------------------------------

def test_read_two_markers(cases):
    report = rulecases.read_lyrdb(cases / "lyrdb_two_markers.lyrdb", expect=["Act.a", "NW.a"])
    assert report.top_cell == "RULECASES"
    assert report.categories == {"Act.a", "NW.a"}
    assert [(marker.rule, marker.cell) for marker in report.markers] == \
        [("Act.a", "RULECASES"), ("NW.a", "RULECASES")]
    assert report.markers[0].box == db.Box(0, 0, 145, 1000)
    assert report.markers[1].box == db.Box(30000, 2000, 30615, 4000)


def test_missing_database_fails(tmp_path):
    with pytest.raises(LyrdbError, match="is missing"):
        rulecases.read_lyrdb(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("name, message", [
    ("lyrdb_truncated.lyrdb",      "not readable XML"),
    ("lyrdb_wrong_root.lyrdb",     "not a result database"),
    ("lyrdb_no_items.lyrdb",       "no <items> section"),
    ("lyrdb_bad_value.lyrdb",      "polygon value .* is not readable"),
    ("lyrdb_untyped_value.lyrdb",  "has no known type"),
    ("lyrdb_undeclared.lyrdb",     "category M9.z, which is not declared"),
    ("lyrdb_no_geometry.lyrdb",    "carries no marker geometry"),
])
def test_garbled_database_fails(cases, name, message):
    with pytest.raises(LyrdbError, match=message):
        rulecases.read_lyrdb(cases / name)


def test_item_box_spans_all_values(cases, tmp_path):
    text = (cases / "lyrdb_two_markers.lyrdb").read_text().replace(
        "<value>polygon: (30,2;30,4;30.615,4;30.615,2)</value>",
        "<value>edge: (31,5;31,6)</value><value>float: 0.615</value>"
        "<value>box: (30,2;30.615,4)</value>")
    path = tmp_path / "two_values.lyrdb"
    path.write_text(text)
    assert rulecases.read_lyrdb(path).markers[1].box == db.Box(30000, 2000, 31000, 6000)


def test_empty_categories_fail_when_expected(cases):
    path = cases / "lyrdb_no_categories.lyrdb"
    assert rulecases.read_lyrdb(path).markers == ()
    with pytest.raises(LyrdbError, match="holds no rule categories"):
        rulecases.read_lyrdb(path, expect=["NW.a"])


def test_missing_expected_category_fails(cases):
    with pytest.raises(LyrdbError, match="no category for LU.a, M1.c"):
        rulecases.read_lyrdb(cases / "lyrdb_two_markers.lyrdb", expect=["NW.a", "M1.c", "LU.a"])


@pytest.mark.parametrize("text, box", [
    ("polygon: (0,0;0,1;0.5,1;0.5,0)",                      (0, 0, 500, 1000)),
    ("polygon: (0,0;0,2;2,2;2,0/0.5,0.5;1,0.5;1,1;0.5,1)", (0, 0, 2000, 2000)),
    ("box: (-1,-2;3,4)",                                    (-1000, -2000, 3000, 4000)),
    ("box: (3,4;-1,-2)",                                    (-1000, -2000, 3000, 4000)),
    ("edge: (0.1,0.2;0.3,0.4)",                             (100, 200, 300, 400)),
    ("edge: (0.3,0.4;0.1,0.2)",                             (100, 200, 300, 400)),
    ("edge-pair: (0,0;0,1)/(0.2,1;0.2,0)",                  (0, 0, 200, 1000)),
    ("edge-pair: (1e-3,0;0,1)|(0,0;0,1)",                   (0, 0, 1, 1000)),
    ("path: (0,0;1,0) w=0.1 bx=0 ex=0 r=false",             (0, 0, 1000, 0)),
])
def test_value_box(text, box):
    assert rulecases.value_box(text, "test") == db.Box(*box)


def test_value_without_geometry_is_skipped():
    assert rulecases.value_box("float: 0.5", "test") is None
    assert rulecases.value_box("text: abc", "test") is None
    assert rulecases.value_box("label: ('x',r0 0,0)", "test") is None


@pytest.mark.parametrize("text", [
    "polygon: (0,0;0,1",
    "polygon: 0,0;0,1",
    "box: (a,b;c,d)",
    "edge: (0,0;1,1) extra",
    "curve: (0,0;1,1)",
])
def test_garbled_value_fails(text):
    with pytest.raises(LyrdbError):
        rulecases.value_box(text, "test")


def test_category_name_unquotes():
    assert rulecases.category_name("'Act.a'", "test") == "Act.a"
    assert rulecases.category_name("LU", "test") == "LU"
    with pytest.raises(LyrdbError):
        rulecases.category_name("'Act.a", "test")


# -----------------------------------------------------------------------------
# Attribution
# -----------------------------------------------------------------------------

LEFT  = Case("Act.a", AT_VALUE, 150, db.Box(0, 0, 4000, 4000))
RIGHT = Case("Act.a", STEP,     145, db.Box(30000, 0, 34000, 4000))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_attribution_by_position(order):
    markers = [Marker("Act.a", "RULECASES", db.Box(1000, 1000, 1145, 2000)),
               Marker("NW.c",  "RULECASES", db.Box(31000, 1000, 31305, 1400))]
    found, strays = rulecases.attribute([markers[index] for index in order], [LEFT, RIGHT])
    assert found[LEFT] == [markers[0]]
    assert found[RIGHT] == [markers[1]]
    assert strays == []

    found, strays = rulecases.attribute(markers, [RIGHT, LEFT])
    assert found[LEFT] == [markers[0]]
    assert found[RIGHT] == [markers[1]]


# regions of real cases never overlap, but the nearer centre still wins
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_attribution_picks_nearer_case(order):
    near = Case("M1.b", AT_VALUE, 180, db.Box(0, 0, 4000, 4000))
    far  = Case("M1.b", STEP,     175, db.Box(-6000, -6000, 3000, 3000))
    marker = Marker("M1.b", "RULECASES", db.Box(2800, 2800, 2900, 2900))
    both = [near, far]
    found, strays = rulecases.attribute([marker], [both[index] for index in order])
    assert found[near] == [marker]
    assert found[far] == []
    assert strays == []


def test_marker_between_cases_is_stray():
    marker = Marker("M1.b", "RULECASES", db.Box(15000, 1000, 15200, 1200))
    found, strays = rulecases.attribute([marker], [LEFT, RIGHT])
    assert strays == [marker]
    assert found == {LEFT: [], RIGHT: []}


# -----------------------------------------------------------------------------
# Deck run
# -----------------------------------------------------------------------------

@pytest.fixture
def layout_file(tmp_path):
    path = tmp_path / "small.gds"
    path.write_bytes(b"")
    return path


def fake_deck(tmp_path, body):
    script = tmp_path / "fake_deck.py"
    script.write_text("import sys, time, pathlib\n"
                      "args = dict(a[2:].split('=', 1) for a in sys.argv[1:] if '=' in a)\n"
                      + body)
    return script


def test_deck_run_reads_merged_report(tmp_path, layout_file, cases):
    source = cases / "lyrdb_two_markers.lyrdb"
    script = fake_deck(tmp_path, (
        "out = pathlib.Path(args['run_dir']) / "
        "f\"{pathlib.Path(args['path']).stem}_{args['topcell']}_full.lyrdb\"\n"
        f"out.write_text(pathlib.Path({str(source)!r}).read_text())\n"
        "sys.exit(1)\n"))
    run = rulecases.run_deck(layout_file, tmp_path / "run", python=sys.executable, script=script)
    assert run.report == tmp_path / "run" / "small_RULECASES_full.lyrdb"
    assert run.seconds > 0
    assert len(rulecases.read_lyrdb(run.report).markers) == 2


def test_deck_crash_fails(tmp_path, layout_file):
    script = fake_deck(tmp_path, "print('deck crashed'); sys.exit(1)\n")
    with pytest.raises(DeckError, match="(?s)exit 1.*deck crashed"):
        rulecases.run_deck(layout_file, tmp_path / "run", python=sys.executable, script=script)


def test_deck_odd_exit_fails(tmp_path, layout_file):
    script = fake_deck(tmp_path, "sys.exit(2)\n")
    with pytest.raises(DeckError, match="exit 2"):
        rulecases.run_deck(layout_file, tmp_path / "run", python=sys.executable, script=script)


def test_deck_time_out_fails(tmp_path, layout_file):
    script = fake_deck(tmp_path, "time.sleep(30)\n")
    with pytest.raises(DeckError, match="did not finish within 1 s"):
        rulecases.run_deck(layout_file, tmp_path / "run", python=sys.executable,
                           script=script, timeout=1)


def test_deck_without_python_fails(tmp_path, layout_file, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(DeckError, match="PYTHON_EXE is not set"):
        rulecases.run_deck(layout_file, tmp_path / "run")


def test_deck_missing_tool_fails(tmp_path, layout_file):
    with pytest.raises(DeckError, match="could not start"):
        rulecases.run_deck(layout_file, tmp_path / "run", python=tmp_path / "nopython",
                           script=fake_deck(tmp_path, ""))
    with pytest.raises(DeckError, match="deck script .* is missing"):
        rulecases.run_deck(layout_file, tmp_path / "run2", python=sys.executable,
                           script=tmp_path / "none.py")


def test_deck_missing_layout_fails(tmp_path):
    with pytest.raises(DeckError, match="layout .* is missing"):
        rulecases.run_deck(tmp_path / "none.gds", tmp_path / "run", python=sys.executable)


def test_deck_used_run_folder_fails(tmp_path, layout_file):
    used = tmp_path / "run"
    used.mkdir()
    (used / "old.lyrdb").write_text("")
    with pytest.raises(DeckError, match="is not empty"):
        rulecases.run_deck(layout_file, used, python=sys.executable,
                           script=fake_deck(tmp_path, ""))
