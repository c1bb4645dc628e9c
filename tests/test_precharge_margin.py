import subprocess
import tomllib

import pytest

from agdomi.bench.decks import SPARE_FF, SPARE_PARAMETER
from agdomi.records import LIMITS, ROOT, load_corners
from tests.test_bench_crosscheck import read_figures

CONFIG = "signoff/agdomi.toml"


def precharge_limit_ps():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "precharge_time"]
    assert len(rows) == 1 and rows[0]["figure"] == "precharge.recover_ps", f"{LIMITS}: no precharge_time row"
    return rows[0]["max"]


# precharge bench with one more gate input on MISS than the block has, every corner in
# one signoff sim, so that its extraction runs once
@pytest.fixture(scope="module")
def spare_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("precharge_spare")
    corners = ",".join(corner.name for corner in load_corners())
    done = subprocess.run(["signoff", "sim", CONFIG, "precharge", "--corner", corners, "-j", "1",
                           "--at", f"{SPARE_PARAMETER}={SPARE_FF:g}f", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=2400)
    assert done.returncode == 0, (done.stdout + done.stderr)[-4000:]
    return folder


@pytest.mark.parametrize("corner", [corner.name for corner in load_corners()])
def test_precharge_holds_with_one_more_gate_on_miss(corner, spare_runs):
    logs = sorted(spare_runs.glob(f"spec/precharge/{corner}*/post.log"))
    assert len(logs) == 1, f"expected one post.log of {corner} under {spare_runs}, found {logs}"
    assert SPARE_PARAMETER in logs[0].parent.name, logs[0]
    recover = read_figures(logs[0])["recover_ps"]
    print(f"{corner}: recover_ps with {SPARE_FF:g} fF more on MISS = {recover:.1f}")
    assert recover <= precharge_limit_ps()
