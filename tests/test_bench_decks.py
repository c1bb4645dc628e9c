import re

import pytest

from agdomi.bench import decks, schedule
from agdomi.bench.decks import DeckError
from agdomi.bench.schedule import ADDRESS, BITS, LEAVES
from agdomi.spice import NetlistError


def breakpoints(line):
    """(time in ns, level) pairs of a generated PWL source."""
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [0.0 if word == "0" else float(word.rstrip("n")) for word in body[0::2]]
    levels = [1 if word == "{vdd}" else 0 for word in body[1::2]]
    return list(zip(times, levels))


def level_at(points, time):
    """Level of a step source at a time, counting a ramp as its old level."""
    level = points[0][1]
    for (start, old), (stop, new) in zip(points, points[1:]):
        if stop <= time:
            level = new
    return level


def sources(cycles):
    found = {}
    for line in decks.stimulus(cycles):
        name, node = line.split()[:2]
        found[node] = breakpoints(line)
    return found


# sources

def test_pwl_steps_only_on_change():
    assert decks.pwl([(0, 0), (1.0, 0), (2.0, 1), (3.0, 1), (4.0, 0)]) == \
        "pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)"


def test_pwl_keeps_the_ramp_on_long_runs():
    assert decks.pwl([(0, 1), (204.0, 0)]) == "pwl(0 {vdd} 204n {vdd} 204.05n 0)"


@pytest.mark.parametrize("cycles", [schedule.ISOLATION, schedule.PRECHARGE, schedule.KEEPER])
def test_data_rises_only_in_evaluate_and_never_on_both_rails(cycles):
    found = sources(cycles)
    begins, _ = schedule.starts(cycles)
    clock = found["CLK"]
    for bit in range(BITS):
        for begin, cycle in zip(begins, cycles):
            precharge = [begin + cycle.precharge * share for share in (0.1, 0.5, 0.9)]
            evaluate = begin + cycle.precharge + schedule.DATA_DELAY + 1.0
            for time in precharge:
                assert level_at(clock, time) == 0
                assert level_at(found[f"D{bit}"], time) == level_at(found[f"D_N{bit}"], time) == 0
            assert level_at(clock, evaluate) == 1
            rails = [rail for rail in ("D", "D_N") if level_at(found[f"{rail}{bit}"], evaluate)]
            assert rails == ([cycle.rails[bit]] if bit in cycle.rails else [])


def test_address_is_complemented_then_settles_in_precharge():
    cycles = schedule.ISOLATION
    found = sources(cycles)
    begins, _ = schedule.starts(cycles)
    for bit in range(BITS):
        for begin, cycle in zip(begins, cycles):
            assert level_at(found[f"A{bit}"], begin + schedule.ADDRESS_FLIP + 0.1) == (~ADDRESS >> bit & 1)
            assert level_at(found[f"A{bit}"], begin + cycle.precharge - 0.1) == (ADDRESS >> bit & 1)


# cycles

def test_isolation_fires_one_two_four_and_seven_partitions_on_one_and_two_bits():
    seen = []
    for cycle in schedule.ISOLATION:
        firing = schedule.firing_leaves(cycle)
        wrong = [bit for bit, rail in cycle.rails.items() if rail == schedule.mismatching_rail(ADDRESS, bit)]
        per_leaf = {len([bit for bit in wrong if bit // 2 == leaf]) for leaf in firing}
        assert len(per_leaf) == 1
        seen.append((len(firing), per_leaf.pop()))
        assert sorted(cycle.rails) == list(range(BITS))
    assert seen == [(count, bits) for count in (1, 2, 4, 7) for bits in (1, 2)]


def test_keeper_contention_fires_one_leg():
    hold, contention = schedule.KEEPER
    assert hold.rails == {} and hold.evaluate == 1000.0
    assert schedule.firing_leaves(contention) == [0] and len(contention.rails) == 1


def test_tail_marks_open_each_window_and_lead_it():
    cycles = schedule.ENERGY_COMPARES
    begins, _ = schedule.starts(cycles)
    line = decks.tail_marks(cycles)
    assert line.startswith(f"vtail {decks.TAIL} 0 pwl(")
    times = [time for time, _ in breakpoints(line)[1:]]
    assert all(level == 0 for _, level in breakpoints(line))
    clock = sources(cycles)["CLK"]
    expected = []
    for begin, cycle in zip(begins, cycles):
        opens = begin + cycle.length - schedule.MISS_TAIL
        expected += [opens - schedule.TAIL_LEAD, opens]
        assert level_at(clock, opens - schedule.TAIL_LEAD) == 1
    assert times == pytest.approx(expected)


# instances and the diode size

def test_instance_refuses_unknown_and_unconnected_pins():
    assert decks.instance("hsinv", "agdomi__hsinv_4", {"A": "E", "Y": "MISS"}) == \
        "xhsinv E 0 0 VDD VDD MISS agdomi__hsinv_4"
    with pytest.raises(DeckError, match=r"unconnected pins \['Y'\]"):
        decks.instance("hsinv", "agdomi__hsinv_4", {"A": "E"})
    with pytest.raises(DeckError, match=r"unknown pins \['B'\]"):
        decks.instance("hsinv", "agdomi__hsinv_4", {"A": "E", "B": "X", "Y": "MISS"})


def test_comparator_has_every_leaf_on_e_and_vp():
    lines = decks.comparator()
    leaves = [line for line in lines if line.endswith("agdomi__dpleaf4_1")]
    assert len(leaves) == LEAVES
    assert all(line.split()[8:10] == ["VP", "0"] and line.split()[-2] == "E" for line in leaves)


def test_noise_dp16_is_the_noise_deck_without_ref16():
    texts = decks.decks()
    whole, alone = texts["noise"].splitlines(), texts["noise_dp16"].splitlines()
    reference = set(decks.reference(decks.NOISE))
    assert reference and reference <= set(whole)
    assert not reference & set(alone)
    kept = [line for line in whole[1:] if line not in reference]
    assert [line.replace("noise.txt", "noise_dp16.txt").replace(" v(MISS_REF)", "") for line in kept] == alone[1:]


LEAF_HEAD = ".subckt agdomi__dpleaf4_1 E VP VGND VNB\n"


def test_diode_size_from_the_schematic(tmp_path):
    path = tmp_path / "leaf.spice"
    path.write_text(LEAF_HEAD + "xdiode\n+ E VP EP VNB\n+ sky130_fd_pr__nfet_01v8_lvt\n"
                    "+ w='0.42' l='0.15' nf='1' m='2'\n.ends\n")
    assert decks.diode_size(path) == {"w": "0.42", "l": "0.15", "m": "2"}


@pytest.mark.parametrize("body, error, says", [
    ("xkeeper E VP EP VNB sky130_fd_pr__nfet_01v8_lvt w='0.42' l='0.15'\n", DeckError, "0 devices named xdiode"),
    ("xdiode\n+ E VP EP VNB\n+ sky130_fd_pr__nfet_01v8_lvt\n+ w='0.42' nf='1'\n", NetlistError, "no l"),
    ("xdiode E VP EP sky130_fd_pr__nfet_01v8_lvt w='0.42' l='0.15'\n", NetlistError, "four-terminal"),
])
def test_diode_size_refuses_a_garbled_schematic(tmp_path, body, error, says):
    path = tmp_path / "leaf.spice"
    path.write_text(LEAF_HEAD + body + ".ends\n")
    with pytest.raises(error, match=says):
        decks.diode_size(path)


def test_diode_size_refuses_a_missing_schematic(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        decks.diode_size(tmp_path / "absent.spice")


def test_iv_reads_every_curve_point_and_the_plain_diode_matches_the_leaf():
    text = decks.iv_deck()
    size = decks.diode_size()
    assert re.search(rf"^xplain .* w={size['w']} l={size['l']} m={size['m']}$", text, re.M)
    writes = re.findall(r"^wrdata iv(\d\d)\.txt ", text, re.M)
    assert writes == [f"{step:02d}" for step in range(len(schedule.IV_CURVE))]
    assert schedule.IV_VAC in schedule.IV_CURVE


# A kit cell placed under its kit name would be simulated on signoff's capacitance-only netlist
def test_every_deck_places_the_kit_cells_from_our_include():
    for name, text in decks.decks().items():
        assert f".include {decks.KIT}" in text.splitlines(), name
        assert not re.search(r"(?<!\w)sky130_(fd|ef)_sc_", text, re.I), name
        placed = {line.split()[-1] for line in text.splitlines() if re.match(r"x(hd_|ref_)?load\d ", line)}
        assert placed == {decks.LOAD}, name
    assert re.search(rf"^xnand .* {decks.NAND}$", decks.decks()["delay"], re.M)


# extracted netlists against the records' port order
LEAF_PORTS = "A0 A1 CLK D0 D0_N D1 D1_N VP VGND VNB VPB VPWR E"


def netlist(tmp_path, name, ports):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* probe\n.subckt {name} {ports}\n.ends\n")
    return path


def test_check_ports_takes_the_records_order(tmp_path):
    decks.check_ports({"agdomi__dpleaf4_1": netlist(tmp_path, "agdomi__dpleaf4_1", LEAF_PORTS),
                       decks.LOAD: netlist(tmp_path, decks.LOAD, " ".join(decks.LOAD_PORTS))})


@pytest.mark.parametrize("cell, ports", [
    ("agdomi__dpleaf4_1", LEAF_PORTS.replace("D0 D0_N", "D0_N D0")),
    (decks.LOAD, "A VGND VNB VPB Y VPWR"),
])
def test_check_ports_refuses_another_order(tmp_path, cell, ports):
    with pytest.raises(DeckError, match=f"{cell} has ports"):
        decks.check_ports({cell: netlist(tmp_path, cell, ports)})


def test_check_ports_refuses_a_missing_netlist_or_cell(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        decks.check_ports({"agdomi__dpleaf4_1": tmp_path / "absent.spice"})
    with pytest.raises(NetlistError, match="no .subckt agdomi__dpleaf4_1"):
        decks.check_ports({"agdomi__dpleaf4_1": netlist(tmp_path, "nokit__inv_1", "A Y")})
