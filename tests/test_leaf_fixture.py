import pytest
from liberty.parser import parse_liberty

from agdomi.records import ROOT, load_corners
from agdomi.timing.dynamic import DynamicError, check_pin_taken_out, fixture_lines, pin_taken_out

LEAF = "agdomi__dpleaf4_1"
MERGE = "agdomi__dpmerge_1"
TOLERANCE_FF = 0.25

TAKE_OUT = ["emerge_sense merge_sense VGND E VGND 1", "rmerge_filter merge_sense merge_filter 1k",
            "cmerge_filter merge_filter VGND 5f", "emerge_copy merge_copy VGND merge_filter VGND 1",
            "vmerge_pin merge_copy merge_pin 0", "cmerge_pin merge_pin VGND 6.5f",
            "fmerge_pin E VGND vmerge_pin -1"]


def merge_pin_ff(corner):
    library = parse_liberty((ROOT / "lib" / f"agdomi__{corner}.lib").read_text())
    cell = library.get_groups("cell", MERGE)[0]
    pin = cell.get_groups("pin", "E")[0]
    return float(pin["capacitance"]) * 1e3


def replaced(old, new):
    assert old in TAKE_OUT
    return [new if line == old else line for line in TAKE_OUT]


# shipped fixture against the merge's Liberty
def test_fixture_takes_out_the_merge_pin_at_every_corner():
    fixture = fixture_lines(LEAF)
    pins = {corner.name: merge_pin_ff(corner.name) for corner in load_corners()}
    assert len(pins) == 4
    assert check_pin_taken_out(fixture, pins, TOLERANCE_FF) <= TOLERANCE_FF


def test_fixture_has_no_wire_on_e_and_the_budget_on_vp():
    fixture = fixture_lines(LEAF)
    assert pin_taken_out(fixture) < 0
    assert pin_taken_out(fixture, "VP") == pytest.approx(3.0)


# the check itself
def test_just_inside_and_just_past_the_tolerance():
    assert pin_taken_out(TAKE_OUT) == pytest.approx(-6.5)
    assert check_pin_taken_out(TAKE_OUT, {"tt": 6.74}, TOLERANCE_FF) == pytest.approx(0.24)
    for pin in (6.76, 6.24):
        with pytest.raises(DynamicError, match="apart"):
            check_pin_taken_out(TAKE_OUT, {"tt": pin}, TOLERANCE_FF)


@pytest.mark.parametrize("pins", [{"tt": 6.5, "ss": 6.9}, {"ss": 6.9, "tt": 6.5}])
def test_worst_corner_in_either_order(pins):
    with pytest.raises(DynamicError, match="6.9 fF at ss"):
        check_pin_taken_out(TAKE_OUT, pins, TOLERANCE_FF)


def test_sense_of_the_injection():
    assert pin_taken_out(replaced("fmerge_pin E VGND vmerge_pin -1", "fmerge_pin E VGND vmerge_pin 1")) == 6.5


def test_plain_capacitor_and_units():
    assert pin_taken_out(["cpin VGND E -6500a"]) == pytest.approx(-6.5)
    assert pin_taken_out(["cpin E VGND -0.0065p"]) == pytest.approx(-6.5)


@pytest.mark.parametrize("fixture, message", [
    (["xmerge CLK VGND VNB VPB VPWR E VP agdomi__dpmerge_1"], "0 capacitors and 0 current sources"),
    (TAKE_OUT + ["cwire_e E VGND 5f"], "1 capacitors and 1 current sources"),
    (["cpin E VGND -6.5"], "in f, a or p"),
    (["cpin E VGND -6.x5f"], "cannot read"),
    (["cpin E VGND"], "not a two-node capacitor"),
    (replaced("fmerge_pin E VGND vmerge_pin -1", "fmerge_pin E VGND vmerge_pin minus"), "cannot read the gain"),
    (replaced("fmerge_pin E VGND vmerge_pin -1", "fmerge_pin E VGND vother -1"), "no sensing source vother"),
    (replaced("cmerge_pin merge_pin VGND 6.5f", "rmerge_pin merge_pin VGND 1k"), "senses 0 capacitors"),
])
def test_garbled_fixture_fails(fixture, message):
    with pytest.raises(DynamicError, match=message):
        check_pin_taken_out(fixture, {"tt": 6.5}, TOLERANCE_FF)


def test_no_corners_fails():
    with pytest.raises(DynamicError, match="no pin capacitance"):
        check_pin_taken_out(TAKE_OUT, {}, TOLERANCE_FF)
