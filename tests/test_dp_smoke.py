import re

import pytest

from agdomi import ngspice
from agdomi.bench import sweep
from agdomi.bench.decks import LOAD, DeckError, check_ports, comparator, instance
from agdomi.records import ROOT, load_corners
from agdomi.spice import NetlistError, subckt_ports
from block.tagcmp16.dp_wires import read_include

EXTRACTED = ROOT / "build" / "extracted"
WIRES = ROOT / "build" / "block" / "tagcmp16" / "dp_wires.sp"
CELLS = ("agdomi__dpleaf4_1", "agdomi__dpmerge_1", "agdomi__hsinv_4", "agdomi__pchbuf_8")

BITS = 16
ADDRESS = 0b1001_0110_1100_0011
# leaf 0 holds tag bits 0 and 1; each leg fires on one D rail against the address bit
LEGS = {"d0": (0, 0, "D"), "d0_n": (0, 1, "D_N"), "d1": (1, 0, "D"), "d1_n": (1, 1, "D_N")}

# ns within each vector; CLK falls at its start and rises at EVALUATE
PERIOD = 5.0
ADDRESS_CHANGE = 0.2
EVALUATE = 2.0
DATA_RISE = 2.5
DATA_FALL = 4.8
EDGE = 0.05


def matching_rail(address, bit):
    return "D" if address >> bit & 1 else "D_N"


def vectors():
    """Name, address and rising rail of each bit; the all-match vector first."""
    rows = [("match", ADDRESS, {i: matching_rail(ADDRESS, i) for i in range(BITS)})]
    for name, (bit, value, rail) in LEGS.items():
        address = ADDRESS & ~(1 << bit) | value << bit
        rails = {i: matching_rail(address, i) for i in range(BITS)} | {bit: rail}
        rows.append((name, address, rails))
    return rows


def pwl(points, vdd):
    """Piecewise-linear source through (time in ns, level 0 or 1) steps."""
    text = [f"0 {points[0][1] * vdd:g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time:g}n {level * vdd:g} {time + EDGE:g}n {new * vdd:g}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def deck(corner, netlists, load_netlist, wires):
    vdd = corner.vdd
    rows = vectors()
    lines = ["* DP comparator smoke test on the extracted cells and the routed wire",
             *ngspice.header(corner)]
    lines += [f".include {netlists[cell]}" for cell in CELLS]
    lines += [f".include {load_netlist}", f".include {wires}", f"vdd VDD 0 {vdd:g}"]

    # The extracted cells make a large sparse matrix; KLU solves it in less
    # than half the time of the default solver, with the same figures.
    lines.append(".option klu")

    # comparator as the benches wire it, on the extracted cells' own port order
    check_ports({**{cell: netlists[cell] for cell in CELLS}, LOAD: load_netlist})
    lines += comparator()

    # stimulus
    clock = [(0, 0)]
    for j in range(len(rows)):
        clock += [(j * PERIOD + EVALUATE, 1), ((j + 1) * PERIOD, 0)]
    lines.append(f"vclk CLK 0 {pwl(clock, vdd)}")
    for i in range(BITS):
        address = [(0, rows[0][1] >> i & 1)]
        address += [(j * PERIOD + ADDRESS_CHANGE, row[1] >> i & 1) for j, row in enumerate(rows)]
        lines.append(f"va{i} A{i} 0 {pwl(address, vdd)}")
        for rail in ("D", "D_N"):
            data = [(0, 0)]
            for j, (_, _, rails) in enumerate(rows):
                if rails[i] == rail:
                    data += [(j * PERIOD + DATA_RISE, 1), (j * PERIOD + DATA_FALL, 0)]
            lines.append(f"v{rail.lower()}{i} {rail}{i} 0 {pwl(data, vdd)}")

    # measures, echoed under their own names because a find measure prints itself
    measures = []
    for j, (name, _, rails) in enumerate(rows):
        start = j * PERIOD
        # levels are read 10 ps before each CLK edge
        evaluate, end = start + EVALUATE, (j + 1) * PERIOD - 0.01
        measures += [(f"miss_precharged_{name}", f"find v(MISS) at={evaluate - 0.01:g}n"),
                     (f"e_precharged_{name}", f"find v(E) at={evaluate - 0.01:g}n")]
        if name == "match":
            measures += [(f"miss_max_{name}", f"max v(MISS) from={evaluate:g}n to={end:g}n"),
                         (f"e_end_{name}", f"find v(E) at={end:g}n")]
        else:
            bit, _, rail = LEGS[name]
            measures += [(f"delay_{name}", f"trig v({rail}{bit}) val={vdd / 2:g} rise=1 td={start:g}n "
                                           f"targ v(MISS) val={vdd / 2:g} rise=1 td={start:g}n"),
                         (f"miss_end_{name}", f"find v(MISS) at={end:g}n")]
    control = [".control", f"tran 10p {len(rows) * PERIOD:g}n"]
    control += [f"meas tran figure{n} {how}" for n, (_, how) in enumerate(measures)]
    control += [f"echo {name} = $&figure{n}" for n, (name, _) in enumerate(measures)]
    control += ["quit", ".endc"]
    names = [name for name, _ in measures]
    return "\n".join(lines + control + [".end", ""]), names


@pytest.fixture(scope="module")
def smoke(tmp_path_factory, kit_load):
    folder = tmp_path_factory.mktemp("dp_smoke")
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in CELLS}
    for path in netlists.values():
        assert path.is_file(), f"no {path}; run make extract first"
    assert WIRES.is_file(), f"no {WIRES}; run make block first"
    wires = read_include(WIRES)

    tt = load_corners()[0]
    text, names = deck(tt, netlists, kit_load, WIRES)
    figures = ngspice.run(text, folder / "run", names)
    print(f"\nrouted wire (fF): {wires}")
    for name in names:
        print(f"{name} = {figures[name]:.4g}")
    return tt.vdd, figures


def test_every_vector_starts_precharged(smoke):
    vdd, figures = smoke
    for name, _, _ in vectors():
        assert figures[f"miss_precharged_{name}"] < 0.1 * vdd, name
        assert figures[f"e_precharged_{name}"] > 0.9 * vdd, name


def test_all_match_keeps_miss_low(smoke):
    vdd, figures = smoke
    assert figures["miss_max_match"] < 0.1 * vdd


@pytest.mark.parametrize("leg", LEGS)
def test_single_bit_mismatch_raises_miss(smoke, leg):
    vdd, figures = smoke
    assert figures[f"miss_end_{leg}"] > 0.9 * vdd
    assert 0 < figures[f"delay_{leg}"] < (DATA_FALL - DATA_RISE) * 1e-9


def test_vectors_differ_in_one_bit_from_the_match():
    rows = vectors()
    assert [name for name, _, _ in rows] == ["match", *LEGS]
    _, address, rails = rows[0]
    assert all(rails[i] == matching_rail(address, i) for i in range(BITS))
    for name, leg_address, leg_rails in rows[1:]:
        bit, value, rail = LEGS[name]
        assert leg_address >> bit & 1 == value
        assert leg_address | 3 == ADDRESS | 3
        assert leg_rails[bit] == rail
        assert [i for i in range(BITS) if leg_rails[i] != matching_rail(leg_address, i)] == [bit]


def test_pwl_steps_only_on_change():
    assert pwl([(0, 0), (1.0, 0), (2.0, 1), (3.0, 1), (4.0, 0)], 1.8) == "pwl(0 0 2n 0 2.05n 1.8 4n 1.8 4.05n 0)"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        subckt_ports(tmp_path / "absent.spice", LOAD)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(NetlistError, match=f"no .subckt {LOAD}"):
        subckt_ports(path, LOAD)


def test_unconnected_or_unknown_pin_fails():
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert instance("load0", LOAD, {"A": "MISS", "Y": "OUT"}, ports) == f"xload0 MISS 0 0 VDD VDD OUT {LOAD}"
    with pytest.raises(DeckError, match=r"unconnected pins \['Y'\]"):
        instance("load0", LOAD, {"A": "MISS"}, ports)
    with pytest.raises(DeckError, match=r"unknown pins \['B'\]"):
        instance("load0", LOAD, {"A": "MISS", "B": "X", "Y": "OUT"}, ports)


def test_missing_include_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_include(tmp_path / "dp_wires.sp")


def test_deck_names_every_figure_once():
    tt = load_corners()[0]
    netlists = {cell: ROOT / "tests" / "cases" / "tagcmp16" / "cells.spice" for cell in CELLS}
    text, names = deck(tt, netlists, ROOT / "tests" / "cases" / "tagcmp16" / "cells.spice", WIRES)
    assert len(names) == len(set(names)) == 2 * 5 + 2 * 5
    assert all(len(re.findall(rf"^echo {name} = ", text, re.M)) == 1 for name in names)
    assert len(re.findall(r"^meas tran figure\d+ ", text, re.M)) == len(names)


# The keeper sweep's delay deck reads D to MISS from its ideal D source and its own
# waveform reader; the smoke deck measures the same leg with ngspice's trig and targ.
# The sweep's deck brings the kit cells through its own include. ngspice keeps the first
# of two subcircuits of one name without a word, so no second copy goes in here.
def test_sweep_delay_matches_the_smoke_deck(smoke, tmp_path):
    vdd, figures = smoke
    tt = load_corners()[0]
    assert [sorted(cycle.rails.items()) for cycle in sweep.DELAY] == [sorted(
        {bit: ("D" if ADDRESS >> bit & 1 else "D_N") for bit in range(1, BITS)}.items() | {(0, "D_N")})]
    netlists = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    ngspice.execute(sweep.deck(sweep.bench_decks()["delay"], tt, netlists), tmp_path / "delay")
    found = sweep.delay_figures(tmp_path / "delay", vdd)["d_to_miss_ps"]
    assert found == pytest.approx(figures["delay_d0_n"] * 1e12, rel=0.03), (found, figures["delay_d0_n"])
