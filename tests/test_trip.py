import pytest

from agdomi.ngspice import SimulationError
from agdomi.records import load_corners
from agdomi.trip import trip


def test_hsinv_trip_matches_a_slow_ramp(tmp_path):
    tt = load_corners()[0]
    values = trip("agdomi__hsinv_4", tt, "spice/agdomi__hsinv_4.spice", tmp_path)
    assert values["trip_ramp"] == pytest.approx(values["trip_dc"], rel=0.01)

    # high skew: well above half the supply, well below the rail
    assert 0.55 * tt.vdd < values["trip_dc"] < 0.8 * tt.vdd


def test_missing_netlist_fails(tmp_path):
    tt = load_corners()[0]
    with pytest.raises(SimulationError):
        trip("agdomi__hsinv_4", tt, tmp_path / "absent.spice", tmp_path)
