# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the library tests
# ----------------------------------------------------------------------------

import pytest

from onager import Kit


@pytest.fixture(scope="session")
def sky130():
    return Kit("sky130")
