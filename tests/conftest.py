import pytest

from wuvote.generator import build
from wuvote.generator import template

CELL = "wv_maj3i_1"


@pytest.fixture(scope="session")
def grid():
    return template.load()


@pytest.fixture(scope="session")
def maj3i(grid):
    """The generator's model of wv_maj3i_1, from its sources."""
    return build.read_cell(CELL, grid)[2]
