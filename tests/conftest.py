# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the library tests
# ----------------------------------------------------------------------------

import pytest

from onager import Kit


@pytest.fixture(scope="session")
def sky130():
    return Kit("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return Kit("ihp-sg13g2")
