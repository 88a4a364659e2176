# =============================================================================
# conftest.py : shared paths and build products for the tests
# =============================================================================

import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


@pytest.fixture
def built():
    """Path of a built view; a missing one fails the test, never skips it."""
    def find(kind, cell):
        path = BUILD / kind / ("%s.%s" % (cell, kind))
        assert path.is_file(), "%s is not built; run make first" % path
        return path
    return find


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
