import pytest
from liberty.parser import parse_liberty

from agdomi import ngspice
from agdomi.records import ROOT, load_corners
from agdomi.timing.dynamic import DynamicError, check_pin_taken_out, fixture_lines, pin_loads, pin_taken_out

LEAF = "agdomi__dpleaf4_1"
MERGE = "agdomi__dpmerge_1"
TOLERANCE_FF = 0.25

TAKE_OUT = ["emerge_sense merge_sense VGND E VGND 1", "rmerge_filter merge_sense merge_filter 1k",
            "cmerge_filter merge_filter VGND 5f", "emerge_copy merge_copy VGND merge_filter VGND 1",
            "vmerge_pin merge_copy merge_pin 0", "cmerge_pin merge_pin VGND 6.5f",
            "fmerge_pin E VGND vmerge_pin -1"]


def pin_ff(corner, cell_name=MERGE):
    library = parse_liberty((ROOT / "lib" / f"agdomi__{corner}.lib").read_text())
    cell = library.get_groups("cell", cell_name)[0]
    pin = cell.get_groups("pin", "E")[0]
    return float(pin["capacitance"]) * 1e3


def replaced(old, new):
    assert old in TAKE_OUT
    return [new if line == old else line for line in TAKE_OUT]


# shipped fixture against the merge's Liberty
def test_fixture_takes_out_the_merge_pin_at_every_corner():
    fixture = fixture_lines(LEAF)
    pins = {corner.name: pin_ff(corner.name) for corner in load_corners()}
    assert len(pins) == 4
    assert check_pin_taken_out(fixture, pins, TOLERANCE_FF) <= TOLERANCE_FF


# The leaves' E pins go back out as a copy of their devices and wire, driven from a copy
# of E; its charge over E's swing must be eight times the leaf's E pin in Liberty.
PIN_LOAD_SHARE = 0.02
LEAF_PINS = ROOT / "build" / "extracted" / "dpleaf4_1_pins8.spice"


def pin_load_deck(corner):
    vdd = corner.vdd
    return "\n".join([
        f"* eight leaves' E pins at {corner.name}", *ngspice.header(corner), f".include {LEAF_PINS}",
        f"vvpwr leaf_supply 0 {vdd:g}",
        f"ve leaf_pins 0 pwl(0 {vdd:g} 1n {vdd:g} 1.5n 0 4n 0 4.5n {vdd:g})",
        *FIXTURE_PIN_LOAD,
        ".control", "tran 2p 8n",
        "meas tran q_fall integ i(ve) from=0.9n to=3.9n", "meas tran q_rise integ i(ve) from=3.9n to=7.9n",
        f"let c_fall = q_fall / {vdd:g} * 1e15", f"let c_rise = -q_rise / {vdd:g} * 1e15", "print c_fall c_rise",
        ".endc", ".end", ""])


FIXTURE_PIN_LOAD = [line.replace("VGND", "0").replace("VNB", "0") for line in fixture_lines(LEAF)
                    if line.startswith("xleaf_pins")]


def test_fixture_takes_the_leaf_pins_out_through_their_own_load():
    loads = pin_loads(fixture_lines(LEAF))
    assert list(loads) == ["xleaf_pins"]
    subcircuit, nodes = loads["xleaf_pins"]
    assert subcircuit == "dpleaf4_1_pins8"
    # E on the copy, VP and every input on ground, the supply from a copy of VPWR
    assert nodes[-1] == "leaf_pins" and nodes[7] == "VGND" and nodes[-2] == "leaf_supply"
    assert set(nodes[:7]) == {"VGND"}
    assert LEAF_PINS.read_text().startswith("* E of 8 copies of agdomi__dpleaf4_1 ")


@pytest.mark.parametrize("corner", load_corners(), ids=lambda corner: corner.name)
def test_leaf_pin_load_is_eight_liberty_pins(corner, tmp_path):
    figures = ngspice.run(pin_load_deck(corner), tmp_path, ["c_fall", "c_rise"])
    liberty = 8 * pin_ff(corner.name, LEAF)
    for edge in ("c_fall", "c_rise"):
        assert figures[edge] == pytest.approx(liberty, rel=PIN_LOAD_SHARE), (edge, figures, liberty)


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


PIN_LOAD = ["vleaf_pins merge_copy leaf_pins 0", "fleaf_pins E VGND vleaf_pins -1",
            "xleaf_pins VGND VGND VGND VGND VGND VGND VGND VGND VGND VNB supply supply leaf_pins pins8"]


def test_pin_load_beside_the_capacitor():
    assert pin_taken_out(TAKE_OUT + PIN_LOAD) == pytest.approx(-6.5)
    assert pin_loads(TAKE_OUT + PIN_LOAD) == {"xleaf_pins": ("pins8", PIN_LOAD[2].split()[1:-1])}
    assert pin_loads(TAKE_OUT) == {}


@pytest.mark.parametrize("fixture, message", [
    (TAKE_OUT + [line.replace("vleaf_pins -1", "vleaf_pins 1") for line in PIN_LOAD], "gain 1, not one with gain -1"),
    (TAKE_OUT + PIN_LOAD + ["xother VGND leaf_pins other"], "2 instances"),
])
def test_pin_load_with_the_wrong_sense_or_two_loads_fails(fixture, message):
    with pytest.raises(DynamicError, match=message):
        pin_loads(fixture)


@pytest.mark.parametrize("fixture, message", [
    (["xmerge CLK VGND VNB VPB VPWR E VP agdomi__dpmerge_1"], "0 capacitors and 0 current sources"),
    (PIN_LOAD, "0 capacitors and 0 current sources"),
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
