# ----------------------------------------------------------------------------
# conftest.py   shared fixtures of the jetring tests
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from jetring.slices import SLICES


@pytest.fixture
def copy():
    """Draws a fresh real cell; its layout lives as long as the test."""
    kept = []

    def draw(name="cmos_inv"):
        layout = db.Layout()
        layout.dbu = 0.001
        kept.append(layout)
        return SLICES[name].draw(layout)
    return draw
