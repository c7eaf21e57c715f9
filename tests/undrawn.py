"""Built cells whose layout generator and LEF are not in this tree yet."""

import pytest

from prism import cells

# The registers are drawn apart from their models. The tests of drawn views are strict listed misses
# on them, so those tests fail again once the generators land, and the entries must go then.
UNDRAWN = ("prism_sadfe_1", "prism_sa_1")


def built_cells():
    """Every built cell as a test parameter, with the undrawn ones marked as listed misses."""
    miss = pytest.mark.xfail(strict=True, reason="its layout generator and LEF are not in this tree yet")
    return [pytest.param(cell.name, marks=miss) if cell.name in UNDRAWN else cell.name for cell in cells.built()]
