# =============================================================================
# test_faults.py: planted faults change what they claim to change
# =============================================================================

import os
import subprocess
import sys

SPACING = "tests/faults/solver_spacing_loose.patch"


def test_spacing_patch_starts_as_a_test_bug(root):
    head = (root / SPACING).read_text().splitlines()[0]
    assert head.startswith("deliberate test bug")


def test_spacing_patch_touches_only_the_solver(root):
    touched = [line.split()[1] for line in (root / SPACING).read_text().splitlines()
               if line.startswith("+++ ")]
    assert touched == ["b/bulksense/solver/grid.py"]


def test_spacing_patch_moves_the_capacitor(root, tmp_path, patched_copy, build_gds):
    copy = patched_copy(root, SPACING, tmp_path / "copy")
    assert (copy / "bulksense" / "rules.py").read_text() == (root / "bulksense" / "rules.py").read_text()
    clean = build_gds(root, tmp_path / "clean", "bl_wellcap")
    loose = build_gds(copy, tmp_path / "loose", "bl_wellcap")
    assert clean != loose


def test_spacing_patch_leaves_the_inverter_no_layout(root, tmp_path, patched_copy):
    # contact rows 0.30 um apart hold no two contacts under Cnt.b, and the
    # inverter's recipe states two per column
    copy = patched_copy(root, SPACING, tmp_path / "copy")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "bulksense.build", "--gds", str(tmp_path / "gds"),
                           "--lef", str(tmp_path / "lef"), "bl_inv_1"],
                          cwd=copy, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "bl_inv_1: no placement and routing" in done.stderr
