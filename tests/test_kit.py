# =============================================================================
# test_kit.py: kit lookup, LEF reader and GDS reader
# =============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from bulksense import kit
from bulksense.kit import KitError, LefError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit_lef():
    return kit.read_lef(kit.find_kit(needs=["stdcell_lef"]).path("stdcell_lef"))


@pytest.fixture(scope="module")
def kit_cells():
    return kit.read_gds(kit.find_kit(needs=["gds"]).path("gds"))


def fake_kit(root, leave_out=()):
    for item, (relative, _) in kit.KITS[kit.KIT_NAME].items():
        if item in leave_out:
            continue
        path = root / kit.KIT_NAME / relative
        if item == "models":
            path.mkdir(parents=True, exist_ok=True)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")


# -----------------------------------------------------------------------------
# Kit lookup
# -----------------------------------------------------------------------------

def test_kit_files_found():
    found = kit.find_kit()
    assert set(found.files) == set(kit.KITS[kit.KIT_NAME])
    for path in found.files.values():
        assert path.exists()


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.find_kit("nokit")


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.find_kit()


def test_kit_folder_missing_fails(tmp_path):
    with pytest.raises(KitError, match="kit folder .*ihp-sg13g2 is missing"):
        kit.find_kit(pdk_root=tmp_path)


def test_kit_file_missing_fails(tmp_path):
    fake_kit(tmp_path, leave_out=("gds",))
    with pytest.raises(KitError) as error:
        kit.find_kit(pdk_root=tmp_path)
    message = str(error.value)
    assert "sg13g2_stdcell.gds" in message
    assert "standard-cell GDS" in message
    assert "sg13g2_stdcell.lef" not in message


def test_kit_model_folder_missing_fails(tmp_path):
    fake_kit(tmp_path, leave_out=("models",))
    with pytest.raises(KitError, match="ngspice model folder"):
        kit.find_kit(pdk_root=tmp_path)


def test_kit_subset_found(tmp_path):
    fake_kit(tmp_path, leave_out=("gds",))
    found = kit.find_kit(pdk_root=tmp_path, needs=["stdcell_lef"])
    with pytest.raises(KitError, match="'gds' was not looked up"):
        found.path("gds")


# -----------------------------------------------------------------------------
# LEF reader
# -----------------------------------------------------------------------------

def test_kit_lef_site(kit_lef):
    site = kit_lef.sites["CoreSite"]
    assert (site.width, site.height) == (480, 3780)


def test_kit_lef_inverter(kit_lef):
    inverter = kit_lef.macros["sg13g2_inv_1"]
    assert (inverter.width, inverter.height) == (1440, 3780)
    assert inverter.rails == {
        "VDD": [kit.Rect(0, 3560, 1440, 4000)],
        "VSS": [kit.Rect(0, -220, 1440, 220)],
    }


def test_kit_lef_every_macro_has_both_rails(kit_lef):
    assert kit_lef.macros
    for macro in kit_lef.macros.values():
        assert sorted(macro.rails) == ["VDD", "VSS"], macro.name


def test_kit_tech_lef_reads():
    lef = kit.read_lef(kit.find_kit(needs=["tech_lef"]).path("tech_lef"))
    assert lef.sites == {} and lef.macros == {}


def test_case_lef_reads():
    lef = kit.read_lef(CASES / "lef_template.lef")
    macro = lef.macros["case_cell"]
    assert (macro.width, macro.height) == (960, 3780)
    assert macro.rails["VSS"] == [kit.Rect(0, -220, 960, 220)]


def test_origin_shifts_rects():
    text = """
    MACRO shifted
      ORIGIN 0.1 0.2 ;
      SIZE 1 BY 3.78 ;
      PIN VSS USE GROUND ; PORT LAYER Metal1 ; RECT -0.1 -0.42 0.9 0.02 ; END END VSS
    END shifted
    END LIBRARY
    """
    macro = kit.parse_lef(text).macros["shifted"]
    assert macro.rails["VSS"] == [kit.Rect(0, -220, 1000, 220)]


@pytest.mark.parametrize("case, message", [
    ("lef_site_no_size.lef",    "SITE CoreSite has no SIZE"),
    ("lef_macro_truncated.lef", "file ends inside PIN VSS of MACRO case_cell"),
    ("lef_rect_garbled.lef",    "'O.96' where a number was expected"),
])
def test_garbled_lef_fails(case, message):
    with pytest.raises(LefError, match=message):
        kit.read_lef(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("MACRO a SIZE 1 BY 3.78 ; END b END LIBRARY",              "closed by END b"),
    ("MACRO a SIZE 1 BY 3.78 ; END a",                          "without END LIBRARY"),
    ("MACRO a SIZEX 1 BY 3.78 ; END a END LIBRARY",             "unknown statement: SIZEX"),
    ("MACRO a SIZE 1 BY 3.7805 ; END a END LIBRARY",            "not a length on the 1 nm grid"),
    ("MACRO a SIZE 1 3.78 ; END a END LIBRARY",                 "malformed SIZE"),
    ("MACRO a CLASS CORE ; END a END LIBRARY",                  "MACRO a has no SIZE"),
    ("MACRO a SIZE 1 BY 3.78 ; PIN VSS PORT LAYER Metal1 ; RECT 0 0 1 ; END END VSS END a END LIBRARY",
                                                                "RECT with 3 values"),
    ("MACRO a SIZE 1 BY 3.78 ; PIN VSS PORT RECT 0 0 1 1 ; END END VSS END a END LIBRARY",
                                                                "RECT before any LAYER"),
    ("SITE s SIZE 0.48 BY 3.78 ;",                              "file ends inside SITE s"),
])
def test_garbled_lef_text_fails(text, message):
    with pytest.raises(LefError, match=message):
        kit.parse_lef(text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read LEF"):
        kit.read_lef(tmp_path / "absent.lef")


# -----------------------------------------------------------------------------
# GDS reader
# -----------------------------------------------------------------------------

def test_kit_gds_inverter(kit_cells):
    inverter = kit_cells["sg13g2_inv_1"]
    assert inverter.boundary == db.Box(0, 0, 1440, 3780)
    assert inverter.shapes["NWell"].bbox() == db.Box(-240, 1750, 1680, 4170)


def test_kit_gds_boundaries_equal_lef_sizes(kit_lef, kit_cells):
    assert set(kit_cells) == set(kit_lef.macros)
    for name, macro in kit_lef.macros.items():
        assert kit_cells[name].boundary == db.Box(0, 0, macro.width, macro.height), name


def test_missing_gds_fails(tmp_path):
    with pytest.raises(KitError, match="GDS .*absent.gds is missing"):
        kit.read_gds(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(KitError, match="cannot read GDS"):
        kit.read_gds(path)


def test_cell_without_boundary_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("no_boundary")
    cell.shapes(layout.layer(31, 0)).insert(db.Box(0, 0, 480, 3780))
    with pytest.raises(KitError, match="no_boundary has no single prBoundary"):
        kit.cells_of(layout)


def test_empty_layout_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(KitError, match="no cells"):
        kit.cells_of(layout)
