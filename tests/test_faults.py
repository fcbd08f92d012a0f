# =============================================================================
# test_faults.py: planted faults change what they claim to change
# =============================================================================

SPACING = "tests/faults/solver_spacing_loose.patch"


def test_spacing_patch_starts_as_a_test_bug(root):
    head = (root / SPACING).read_text().splitlines()[0]
    assert head.startswith("deliberate test bug")


def test_spacing_patch_touches_only_the_solver(root):
    touched = [line.split()[1] for line in (root / SPACING).read_text().splitlines()
               if line.startswith("+++ ")]
    assert touched == ["b/bulksense/solver/grid.py"]


def test_spacing_patch_moves_the_inverter(root, tmp_path, patched_copy, build_gds):
    copy = patched_copy(root, SPACING, tmp_path / "copy")
    assert (copy / "bulksense" / "rules.py").read_text() == (root / "bulksense" / "rules.py").read_text()
    clean = build_gds(root, tmp_path / "clean", "bl_inv_1")
    loose = build_gds(copy, tmp_path / "loose", "bl_inv_1")
    assert clean != loose
