# -----------------------------------------------------------------------------
# conftest.py    Shared fixtures of the tests
# -----------------------------------------------------------------------------

import os

import pytest

from adcurra.kit import Kit
from adcurra.ngspice import Settings

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")


@pytest.fixture(scope="session")
def kit():
    return Kit("asap7", "tt")


@pytest.fixture
def settings(tmp_path):
    """Cache and run folders of one test; netlists go in tmp_path/netlists."""
    return Settings(cache=str(tmp_path / "cache"), runs=str(tmp_path / "runs"))


def case(name):
    return os.path.join(CASES, name)
