import pytest

from agdomi.ngspice import SimulationError
from agdomi.records import load_corners
from agdomi.trip import trip


@pytest.fixture(scope="module")
def hsinv_trip(tmp_path_factory):
    tt = load_corners()[0]
    return tt, trip("agdomi__hsinv_4", tt, "spice/agdomi__hsinv_4.spice", tmp_path_factory.mktemp("trip"))


def test_hsinv_trip_matches_a_slow_ramp(hsinv_trip):
    _, values = hsinv_trip
    assert values["trip_ramp"] == pytest.approx(values["trip_dc"], rel=0.01)


# Listed in signoff/pending as miss:test_trip.py::test_hsinv_trip_is_high_skew
@pytest.mark.xfail(strict=True, reason="the standard-Vt hsinv_4 trips at 0.52 of VDD at tt")
def test_hsinv_trip_is_high_skew(hsinv_trip):
    tt, values = hsinv_trip
    # well above half the supply, well below the rail
    assert 0.55 * tt.vdd < values["trip_dc"] < 0.8 * tt.vdd


def test_missing_netlist_fails(tmp_path):
    tt = load_corners()[0]
    with pytest.raises(SimulationError):
        trip("agdomi__hsinv_4", tt, tmp_path / "absent.spice", tmp_path)
