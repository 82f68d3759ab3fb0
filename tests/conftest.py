# ------------------------------------------------------------------------------
# conftest.py : fixtures shared by the test modules
# ------------------------------------------------------------------------------
import shutil

import pytest

from drecl import kit


@pytest.fixture
def ngspice():
    """A missing simulator or kit set-up fails the deck tests, never skips them."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not (kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").exists():
        pytest.fail("the kit's ngspice set-up is missing")
