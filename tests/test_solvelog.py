# =============================================================================
# test_solvelog.py: solve logs of the clean, faulted and reseeded builds
# =============================================================================

import shlex
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from bulksense import build
from bulksense.cells import RECIPES
from bulksense.solver import solvelog
from bulksense.solver.solvelog import SolveLogError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "bulksense.toml"


def make_build(command):
    """Arguments of the layout build that a make command runs, from make's
    dry run, or None when it runs none."""
    words = shlex.split(command)
    if words[:1] != ["make"]:
        return None
    done = subprocess.run(["make", "--dry-run", "--always-make", "--no-print-directory", *words[1:]],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"make's dry run of {command!r} failed:\n{done.stderr}")

    for line in done.stdout.replace("\\\n", " ").splitlines():
        if "bulksense.build" not in line:
            continue
        words = shlex.split(line)
        for index in range(1, len(words)):
            if words[index - 1:index + 1] == ["-m", "bulksense.build"]:
                args = build.parser().parse_args(words[index + 1:])
                args.cells = args.cells or list(RECIPES)
                args.log = Path(args.log) if args.log else Path(args.gds) / solvelog.NAME
                return args
    return None


def layout_faults():
    """(patch, cells) of each planted fault whose build runs the layout."""
    found = []
    for fault in tomllib.loads(CONFIG.read_text()).get("fault", []):
        args = make_build(fault["build"]) if "patch" in fault and "build" in fault else None
        if args is not None and (fault["patch"], args.cells) not in found:
            found.append((fault["patch"], args.cells))
    return found


def copy_case(tmp_path, name, change):
    text = (CASES / name).read_text()
    path = tmp_path / name
    path.write_text(change(text))
    return path


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_clean_case_reads():
    log = solvelog.read(CASES / "solvelog_clean.txt")
    assert list(log.cells) == ["bl_inv_1", "bl_tapmon"]
    assert [len(cell.solves) for cell in log.cells.values()] == [3, 3]
    assert (log.solves, log.work, log.conflicts) == (6, Decimal("0.027"), 3)


def test_case_with_a_colon_reads_whole():
    solve = solvelog.read(CASES / "solvelog_clean.txt").cells["bl_tapmon"].solves[1]
    assert solve.case == "0.48 um, phase 0, wires and vias free (VNW: terminal (1, 4) has no wire that can reach it)"
    assert solve.status == "INFEASIBLE"


def test_worst_is_the_largest_share_of_the_limit():
    cell = solvelog.read(CASES / "solvelog_worst.txt").cells["bl_inv_1"]
    assert cell.worst.stage == "place"
    assert cell.share == Decimal("0.4")


def test_worst_is_the_largest_share_in_the_other_order(tmp_path):
    def swap(text):
        lines = text.splitlines(keepends=True)
        return "".join([lines[1], lines[0]] + lines[2:])
    cell = solvelog.read(copy_case(tmp_path, "solvelog_worst.txt", swap)).cells["bl_inv_1"]
    assert cell.worst.stage == "place"
    assert cell.share == Decimal("0.4")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SolveLogError, match="no solve log"):
        solvelog.read(tmp_path / "solve.log")


def test_empty_log_fails():
    with pytest.raises(SolveLogError, match="empty solve log"):
        solvelog.read(CASES / "solvelog_empty.txt")


def test_garbled_line_fails():
    with pytest.raises(SolveLogError, match=r"solvelog_garbled.txt:2: line not in the solve log format"):
        solvelog.read(CASES / "solvelog_garbled.txt")


def test_blank_line_fails(tmp_path):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: text.replace("\nbl_tapmon place", "\n\nbl_tapmon place"))
    with pytest.raises(SolveLogError, match=r":5: line not in the solve log format: ''"):
        solvelog.read(path)


def test_foreign_status_fails():
    with pytest.raises(SolveLogError, match="unknown status FINISHED"):
        solvelog.read(CASES / "solvelog_foreign_status.txt")


def test_unknown_line_fails():
    with pytest.raises(SolveLogError, match=r":2: bl_inv_1 route .* ended UNKNOWN"):
        solvelog.read(CASES / "solvelog_ended_unknown.txt")


@pytest.mark.parametrize("status", ["FEASIBLE", "MODEL_INVALID"])
def test_unclosed_line_fails(tmp_path, status):
    path = copy_case(tmp_path, "solvelog_ended_unknown.txt", lambda text: text.replace("UNKNOWN", status))
    with pytest.raises(SolveLogError, match=f"ended {status}"):
        solvelog.read(path)


def test_limit_of_zero_fails(tmp_path):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: text.replace("0.015 of 100", "0.015 of 0"))
    with pytest.raises(SolveLogError, match="limit 0 is not positive"):
        solvelog.read(path)


def test_cell_without_total_before_another_fails():
    with pytest.raises(SolveLogError, match="bl_inv_1 has no total line before the total of bl_tapmon"):
        solvelog.read(CASES / "solvelog_no_total.txt")


def test_cell_without_total_at_the_end_fails(tmp_path):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: "".join(text.splitlines(keepends=True)[:7]))
    with pytest.raises(SolveLogError, match="bl_tapmon has no total line"):
        solvelog.read(path)


def test_cell_without_total_before_the_library_fails(tmp_path):
    def drop(text):
        return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("bl_tapmon total"))
    with pytest.raises(SolveLogError, match=":8: bl_tapmon has no total line"):
        solvelog.read(copy_case(tmp_path, "solvelog_clean.txt", drop))


def test_second_total_of_a_cell_fails(tmp_path):
    def again(text):
        lines = text.splitlines(keepends=True)
        return "".join(lines[:4] + lines[:4] + lines[4:])
    with pytest.raises(SolveLogError, match="second total line of bl_inv_1"):
        solvelog.read(copy_case(tmp_path, "solvelog_clean.txt", again))


def test_total_without_solves_fails(tmp_path):
    def bare(text):
        return "bl_pbbics total: 0 solves, work 0.000, 0 conflicts, wall 0.01 s\n" + text
    with pytest.raises(SolveLogError, match="bl_pbbics has a total line but no solves"):
        solvelog.read(copy_case(tmp_path, "solvelog_clean.txt", bare))


def test_total_work_off_its_lines_fails():
    with pytest.raises(SolveLogError, match="total of bl_inv_1 gives work 0.016, its lines sum to 0.015"):
        solvelog.read(CASES / "solvelog_total_off.txt")


@pytest.mark.parametrize("old, new, what", [
    ("3 solves, work 0.023", "4 solves, work 0.023", "solves 4"),
    ("0.023, 3 conflicts",   "0.023, 2 conflicts",   "conflicts 2"),
])
def test_cell_total_off_its_lines_fails(tmp_path, old, new, what):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: text.replace(old, new))
    with pytest.raises(SolveLogError, match=f"total of bl_inv_1 gives {what}"):
        solvelog.read(path)


@pytest.mark.parametrize("old, new, what", [
    ("2 cells",     "3 cells",     "cells 3"),
    ("6 solves",    "5 solves",    "solves 5"),
    ("work 0.027",  "work 0.028",  "work 0.028"),
    ("3 conflicts, wall 0.54", "4 conflicts, wall 0.54", "conflicts 4"),
    ("wall 0.54",   "wall 0.55",   "wall 0.55"),
])
def test_library_total_off_its_cells_fails(tmp_path, old, new, what):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: text.replace(old, new))
    with pytest.raises(SolveLogError, match=f"total of the library gives {what}"):
        solvelog.read(path)


def test_missing_library_total_fails(tmp_path):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: "".join(text.splitlines(keepends=True)[:-1]))
    with pytest.raises(SolveLogError, match="no library total line"):
        solvelog.read(path)


def test_line_after_library_total_fails(tmp_path):
    path = copy_case(tmp_path, "solvelog_clean.txt", lambda text: text + text.splitlines(keepends=True)[0])
    with pytest.raises(SolveLogError, match=":10: line after the library total"):
        solvelog.read(path)


def test_exactly_half_the_limit_passes():
    log = solvelog.check(CASES / "solvelog_half.txt")
    assert log.cells["bl_inv_1"].share == solvelog.HALF


def test_just_past_half_the_limit_fails():
    with pytest.raises(SolveLogError, match=r"1 solves used more than 0.5 of their limit:\n.*work 50.001 of 100"):
        solvelog.check(CASES / "solvelog_past_half.txt")


# -----------------------------------------------------------------------------
# Writer, through the build
# -----------------------------------------------------------------------------

def test_build_writes_its_log_beside_the_gds(tmp_path, capsys):
    status = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "bl_inv_1"])
    assert status == 0
    log = solvelog.check(tmp_path / "gds" / solvelog.NAME)
    assert list(log.cells) == ["bl_inv_1"]
    total = (tmp_path / "gds" / solvelog.NAME).read_text().splitlines()[-2]
    assert f"build: {total}" in capsys.readouterr().out.splitlines()


def test_stopped_build_logs_its_failing_solve(tmp_path, capsys):
    # the sensor's placement needs a search, which one conflict cuts short
    path = tmp_path / "logs" / "stopped.log"
    status = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"),
                         "--log", str(path), "--conflicts", "1", "bl_pbbics"])
    assert status == 1
    lines = path.read_text().splitlines()
    failing = [line for line in lines if solvelog.SOLVE.fullmatch(line) and ": UNKNOWN, " in line]
    assert len(failing) == 1
    assert lines[-2].startswith("stopped: bl_pbbics: ")
    assert lines[-1].startswith("library total: 1 cells, ")
    with pytest.raises(SolveLogError, match="ended UNKNOWN"):
        solvelog.read(path)


# -----------------------------------------------------------------------------
# Clean and faulted builds
# -----------------------------------------------------------------------------

def test_clean_build_closes_every_solve_within_half_its_limit():
    args = make_build("make library")
    log = solvelog.check(ROOT / args.log)
    assert list(log.cells) == args.cells


def test_layout_faults_are_found():
    assert layout_faults(), f"no [[fault]] in {CONFIG.name} has a patch and a build that runs the layout"


@pytest.mark.parametrize("patch, cells", layout_faults(),
                         ids=lambda value: Path(value).stem if isinstance(value, str) else "+".join(value))
def test_fault_build_closes_every_solve_within_half_its_limit(root, tmp_path, patched_copy,
                                                              build_layouts, patch, cells):
    copy = patched_copy(root, patch, tmp_path / "copy")
    folder = build_layouts(copy, tmp_path / "build", cells)
    log = solvelog.check(folder / solvelog.NAME)
    assert list(log.cells) == cells


# -----------------------------------------------------------------------------
# Hash seed
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["bl_inv_1", "bl_wellcap", "bl_pbbics"])
def test_hash_seed_changes_no_solve_and_no_gds(root, tmp_path, build_layouts, cell):
    logs, layouts = [], []
    for seed in ("1", "2"):
        folder = build_layouts(root, tmp_path / f"seed{seed}", [cell], PYTHONHASHSEED=seed)
        logs.append(solvelog.read(folder / solvelog.NAME))
        layouts.append((folder / f"{cell}.gds").read_bytes())
    first, second = ([solve.text for solve in log.cells[cell].solves] for log in logs)
    assert first == second
    assert logs[0] == logs[1]
    assert layouts[0] == layouts[1]
