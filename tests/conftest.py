import pytest

from agdomi.bench.decks import extract_load


@pytest.fixture(scope="session")
def kit_load(tmp_path_factory):
    """The FO4 load cell, extracted by signoff as the benches get it."""
    return extract_load(tmp_path_factory.mktemp("kit_load"))
