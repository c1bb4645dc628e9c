import pytest

from agdomi import ngspice
from agdomi.records import ROOT, load_corners
from agdomi.timing.measure import MeasureError, worst
from agdomi.timing.verilog_writer import VerilogError, read_library

EXTRACTED = ROOT / "build" / "extracted"
LEAF = "agdomi__dpleaf4_1"
# Liberty against the bare leaf driven from ideal sources; a pin that carries its
# fixture's net is several times its own gate
AGREEMENT = 0.10
RAMP_NS = 0.5

# The bare leaf from ideal sources, every address and data pin low. CLK swings with E and
# VP at VDD. With CLK high after a precharge, VP swings with E at VDD and E swings with VP
# at 0 V, so the diode stays off and the legs are off: a pin's own load, driver off.
SWINGS = (
    ("clk", "rise", 1.0), ("clk", "fall", 4.0),
    ("vp", "fall", 10.0), ("e", "fall", 13.0), ("e", "rise", 16.0), ("vp", "rise", 19.0),
)
STOP_NS = 22.0


def level_wave(vdd, start_high, edges):
    level = vdd if start_high else 0.0
    points = ["0", f"{level:g}"]
    for at in edges:
        points += [f"{at:g}n", f"{level:g}"]
        level = 0.0 if level else vdd
        points += [f"{at + RAMP_NS:g}n", f"{level:g}"]
    return f"pwl({' '.join(points)})"


def own_pins_deck(corner, netlist):
    vdd = corner.vdd
    edges = {"clk": [1.0, 4.0, 7.0], "vp": [10.0, 19.0], "e": [13.0, 16.0]}
    lines = [f"* {LEAF} own pin capacitances at {corner.name}", *ngspice.header(corner),
             f".include {netlist}",
             f"vpwr vpwr 0 {vdd:g}", f"vpb vpb 0 {vdd:g}", "vgnd vgnd 0 0", "vnb vnb 0 0",
             *(f"v{pin} {pin} 0 0" for pin in ("a0", "a1", "d0", "d0_n", "d1", "d1_n")),
             f"vclk clk 0 {level_wave(vdd, False, edges['clk'])}",
             f"vvp vp 0 {level_wave(vdd, True, edges['vp'])}",
             f"ve e 0 {level_wave(vdd, True, edges['e'])}",
             f"xleaf a0 a1 clk d0 d0_n d1 d1_n vp vgnd vnb vpb vpwr e {LEAF}",
             ".control", "tran 2p 22n"]
    for pin, edge, at in SWINGS:
        name = f"{pin}_{edge}"
        sign = "-" if edge == "rise" else ""
        lines += [f"meas tran q_{name} integ i(v{pin}) from={at - 0.1:g}n to={at + 2.9:g}n",
                  f"let c_{name} = {sign}q_{name} / {vdd:g} * 1e15",
                  f"print c_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def own_pins(corner, folder):
    """Each pin's own capacitance in fF, the greater of its rise and fall."""
    netlist = EXTRACTED / f"{LEAF}.spice"
    assert netlist.is_file(), f"no {netlist}; run make extract first"
    names = [f"c_{pin}_{edge}" for pin, edge, _ in SWINGS]
    figures = ngspice.run(own_pins_deck(corner, netlist), folder, names)
    return {pin.upper(): greater(figures[f"c_{pin}_rise"], figures[f"c_{pin}_fall"]) for pin in ("clk", "e", "vp")}


def greater(rise, fall):
    for value in (rise, fall):
        if not value > 0:
            raise MeasureError(f"charge over swing gives {value} fF, not positive")
    return worst((rise, fall))


def pin_capacitance(library, cell_name, pin):
    """A pin's Liberty capacitance in fF."""
    cells = library.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise LookupError(f"{len(cells)} cells named {cell_name}")
    pins = cells[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise LookupError(f"{cell_name} has {len(pins)} pins named {pin}")
    value = pins[0]["capacitance"]
    if value is None:
        raise LookupError(f"{cell_name} pin {pin} has no capacitance")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LookupError(f"{cell_name} pin {pin}: capacitance {value!r} is not a number") from None
    if not value > 0:
        raise LookupError(f"{cell_name} pin {pin}: capacitance {value} is not positive")
    return value * 1e3


def agrees(liberty_ff, bench_ff, share=AGREEMENT):
    if not (liberty_ff > 0 and bench_ff > 0):
        raise ValueError(f"Liberty {liberty_ff} fF and bench {bench_ff} fF must both be positive")
    return abs(liberty_ff - bench_ff) <= share * bench_ff


def library_of(corner):
    return read_library(ROOT / "lib" / f"agdomi__{corner.name}.lib")


@pytest.fixture(scope="module")
def tt_pins(tmp_path_factory):
    tt = load_corners()[0]
    return tt, own_pins(tt, tmp_path_factory.mktemp("leaf_pins"))


# The committed Liberty against the bare leaf

def test_leaf_clk_is_its_own_gate(tt_pins):
    tt, bench = tt_pins
    liberty = pin_capacitance(library_of(tt), LEAF, "CLK")
    assert agrees(liberty, bench["CLK"]), (liberty, bench)


@pytest.mark.parametrize("pin", ["E", "VP"])
def test_leaf_passive_pins_agree_with_the_bare_leaf(tt_pins, pin):
    tt, bench = tt_pins
    liberty = pin_capacitance(library_of(tt), LEAF, pin)
    assert agrees(liberty, bench[pin]), (pin, liberty, bench)


@pytest.mark.parametrize("corner", load_corners(), ids=lambda corner: corner.name)
def test_leaf_e_and_vp_have_a_capacitance_at_every_corner(corner):
    library = library_of(corner)
    for pin in ("E", "VP"):
        assert pin_capacitance(library, LEAF, pin) > 0


# The comparison itself

PROBE = """library (probe) { cell (agdomi__probe_1) {
  pin (A) { direction : input; capacitance : 0.0012; }
  pin (E) { direction : inout; }
  pin (B) { direction : input; capacitance : 0; }
  pin (C) { direction : input; capacitance : "x1"; }
} }
"""


@pytest.fixture
def probe(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(PROBE)
    return read_library(path)


def test_capacitance_is_read_in_femtofarads(probe):
    assert pin_capacitance(probe, "agdomi__probe_1", "A") == pytest.approx(1.2)


@pytest.mark.parametrize("pin, message", [("E", "no capacitance"), ("B", "not positive"),
                                          ("C", "not a number"), ("D", "0 pins")])
def test_missing_or_garbled_capacitance_fails(probe, pin, message):
    with pytest.raises(LookupError, match=message):
        pin_capacitance(probe, "agdomi__probe_1", pin)


def test_missing_cell_or_liberty_fails(probe, tmp_path):
    with pytest.raises(LookupError, match="0 cells"):
        pin_capacitance(probe, LEAF, "CLK")
    with pytest.raises(VerilogError):
        read_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("rise, fall", [(0.7, 0.9), (0.9, 0.7)])
def test_greater_edge_in_either_order(rise, fall):
    assert greater(rise, fall) == 0.9


@pytest.mark.parametrize("rise, fall", [(0.0, 0.7), (0.7, -0.1), (float("nan"), 0.7)])
def test_edge_with_no_charge_fails(rise, fall):
    with pytest.raises(MeasureError):
        greater(rise, fall)


@pytest.mark.parametrize("liberty", [1.0999, 0.9001])
def test_agreement_just_inside(liberty):
    assert agrees(liberty, 1.0)


@pytest.mark.parametrize("liberty", [1.1001, 0.8999, 7.55 / 0.73, 0.5])
def test_agreement_just_past_fails(liberty):
    assert not agrees(liberty, 1.0)


def test_agreement_with_no_figure_fails():
    with pytest.raises(ValueError):
        agrees(0.0, 0.7)
