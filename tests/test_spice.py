from pathlib import Path

import pytest

from agdomi.spice import NetlistError, subckt_devices

CASES = Path(__file__).parent / "cases" / "spice"


def test_hsinv_devices():
    devices = {d.model: d for d in subckt_devices("spice/agdomi__hsinv_4.spice")}
    pmos = devices["sky130_fd_pr__pfet_01v8"]
    nmos = devices["sky130_fd_pr__nfet_01v8"]
    assert (pmos.w, pmos.l, pmos.m) == (0.67, 0.15, 5)
    assert (nmos.w, nmos.l, nmos.m) == (0.65, 0.15, 1)
    assert pmos.nets == ("Y", "A", "VPWR", "VPB")


def test_no_netlist_uses_mult():
    for path in Path("spice").glob("*.spice"):
        for device in subckt_devices(path):
            assert "mult" not in device.params, f"{path}: {device.name}"


@pytest.mark.parametrize("case", ["stray_token", "three_terminals"])
def test_garbled_device_lines_fail(case):
    with pytest.raises(NetlistError):
        subckt_devices(CASES / f"{case}.spice")


def test_prefixed_width_is_refused():
    (device,) = subckt_devices(CASES / "unit_prefix.spice")
    with pytest.raises(NetlistError, match="plain number"):
        device.w


def test_missing_netlist_and_subckt_fail():
    with pytest.raises(NetlistError):
        subckt_devices(CASES / "absent.spice")
    with pytest.raises(NetlistError):
        subckt_devices("spice/agdomi__hsinv_4.spice", "agdomi__nosuch_1")
