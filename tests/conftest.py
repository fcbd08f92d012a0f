# =============================================================================
# conftest.py: shared paths and builds of the unit tests
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "deck: runs the kit's KLayout DRC deck")


# -----------------------------------------------------------------------------
# Patched copies and their builds
# -----------------------------------------------------------------------------

def copy_with_patch(root, patch, folder):
    for part in ("bulksense", "cells"):
        shutil.copytree(root / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(root / patch)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def build_cells(source, out, cells, **environment):
    """Build cells from the source tree; GDS and solve log go to out/gds."""
    environment = dict(os.environ, PYTHONPATH=str(source), **environment)
    done = subprocess.run([sys.executable, "-m", "bulksense.build", "--gds", str(out / "gds"),
                           "--lef", str(out / "lef"), *cells],
                          cwd=source, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "gds"


@pytest.fixture
def patched_copy():
    return copy_with_patch


@pytest.fixture
def build_layouts():
    return build_cells


@pytest.fixture
def build_gds():
    def build(source, out, cell, **environment):
        return (build_cells(source, out, [cell], **environment) / f"{cell}.gds").read_bytes()
    return build
