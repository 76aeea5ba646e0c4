# Shared pytest fixtures

import pytest

from sizing.kit import read_kit


@pytest.fixture(scope="module")
def kit():
    return read_kit()
