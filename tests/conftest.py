import pytest

from agdomi.bench.decks import NAND, extract_load


@pytest.fixture(scope="session")
def kit_load(tmp_path_factory):
    """The FO4 load cell, signoff's RC extraction under our name, as the benches get it."""
    return extract_load(tmp_path_factory.mktemp("kit_load"))


@pytest.fixture(scope="session")
def kit_nand(tmp_path_factory):
    """ref16's nand4, signoff's RC extraction under our name, as the benches get it."""
    return extract_load(tmp_path_factory.mktemp("kit_nand"), NAND)
