# =============================================================================
# conftest.py: shared paths of the unit tests
# =============================================================================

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
