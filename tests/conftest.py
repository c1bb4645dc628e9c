import subprocess

import pytest

from agdomi.bench.decks import LOAD
from agdomi.records import ROOT


@pytest.fixture(scope="session")
def kit_load(tmp_path_factory):
    """The FO4 load cell, extracted by signoff as the benches get it."""
    folder = tmp_path_factory.mktemp("kit_load")
    done = subprocess.run(
        ["signoff", "extract", "signoff/agdomi.toml", LOAD, "--to", str(folder / "kit"),
         "--out", str(folder / "extract")],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "kit" / f"{LOAD}.spice"
