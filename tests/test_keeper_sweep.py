import pytest

from agdomi.bench import sweep
from agdomi.bench.sweep import Keeper, SweepError

LEAF = """.subckt agdomi__dpleaf4_1 A0 A1 CLK D0 D0_N D1 D1_N VP VGND VNB VPB VPWR E
X4 keep_mid VGND__label9 VPWR__label11 VPB__label14 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1617 ps=1.19 w=0.42 l=1.35
X5 ep__a_277 keep_fb keep_mid__a_2197 VPB__label14 sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=1.7 as=0.05 ps=0.69 w=0.42 l=0.15
C1 keep_mid VGND 0.1f
.ends
.subckt agdomi__dpmerge_1 CLK VGND VNB VPB VPWR E VP
X1 kw_mid VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.05 pd=0.69 as=0.16 ps=1.19 w=0.42 l=1.35
.ends
"""


def devices(text, subckt="agdomi__dpleaf4_1"):
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].startswith("X"):
            found.append(words)
    return found


# ratio as the paper defines it, (W/L) of the keeper over (W/L) of the pull-down

def test_first_keeper_is_five_percent():
    switch, _, leg = sweep.drawn()
    # series pair 0.42 / (0.15 + 1.35) against two 0.42/0.15 data fingers
    assert sweep.ratio(Keeper(0.42, 1.35), switch, leg) == pytest.approx((0.42 / 1.5) / (0.84 / 0.15))
    assert sweep.ratio(Keeper(0.42, 1.35), switch, leg) == pytest.approx(0.05)


def test_drawn_keeper_is_in_the_sweep():
    switch, weak, leg = sweep.drawn()
    assert (weak.w, weak.l) in sweep.SIZES
    assert sweep.ratio(Keeper(weak.w, weak.l), switch, leg) == pytest.approx((0.42 / 1.05) / 5.6)


def test_weaker_keeper_has_lower_ratio():
    switch, _, leg = sweep.drawn()
    assert sweep.ratio(Keeper(0.42, 2.0), switch, leg) < sweep.ratio(Keeper(0.42, 1.35), switch, leg)
    assert sweep.ratio(Keeper(0.84, 1.35), switch, leg) > sweep.ratio(Keeper(0.42, 1.35), switch, leg)


@pytest.mark.parametrize("length, count", [(4.0, 1), (4.01, 2), (8.0, 2), (8.01, 3), (0.15, 1)])
def test_pieces_stay_within_four_um(length, count):
    pieces = Keeper(0.42, length).pieces
    assert len(pieces) == count
    assert sum(pieces) == pytest.approx(length)
    assert max(pieces) <= sweep.MAX_PIECE


# netlist rewrite

def test_weak_device_becomes_a_chain():
    text = sweep.resized(LEAF, Keeper(0.42, 8.0))
    leaf = devices(text)
    chain = [words for words in leaf if words[0].startswith("X4_")]
    assert [words[1] for words in chain] == ["keep_mid", "keep_weak_1"]
    assert [words[3] for words in chain] == ["keep_weak_1", "VPWR__label11"]
    assert all(words[2] == "VGND__label9" for words in chain)
    assert all("l=4" in words for words in chain)
    # the switch and the merge's keeper are left alone
    assert any(words[0] == "X5" for words in leaf)
    assert devices(text, "agdomi__dpmerge_1") == devices(LEAF, "agdomi__dpmerge_1")


def test_outer_junctions_scale_with_width():
    (piece,) = [words for words in devices(sweep.resized(LEAF, Keeper(0.84, 1.35))) if words[0].startswith("X4_")]
    assert "ad=0.1134" in piece and "as=0.3234" in piece and "w=0.84" in piece


@pytest.mark.parametrize("text, says", [
    (LEAF.replace("X4 keep_mid VGND__label9", "X4 keep_mid CLK"), "0 weak keeper"),
    (LEAF.replace("C1 keep_mid VGND 0.1f", "X6 VPWR__label11 VGND__label9 keep_mid__x VPB "
                  "sky130_fd_pr__pfet_01v8_hvt ad=1 pd=1 as=1 ps=1 w=0.42 l=1"), "2 weak keeper"),
    (LEAF.replace("agdomi__dpleaf4_1", "other_cell"), "0 weak keeper"),
])
def test_leaf_without_exactly_one_weak_device_fails(text, says):
    with pytest.raises(SweepError, match=says):
        sweep.resized(text, Keeper(0.42, 2.0))


def test_weak_device_without_junctions_fails():
    with pytest.raises(SweepError, match="no ad"):
        sweep.resized(LEAF.replace("ad=0.0567 ", ""), Keeper(0.42, 2.0))


# choice of keeper

def row(ratio, noise, delay):
    return {"ratio": ratio, "dp16_ratio": noise, "d_to_miss_ps": delay}


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_meeting_keeper_is_chosen(order):
    rows = [row(0.1, 0.36, 280.0), row(0.05, 0.33, 271.0), row(0.01, 0.29, 276.0), row(0.005, 0.27, 260.0)][::order]
    chosen, meeting = sweep.choose(rows, 0.30)
    assert chosen["ratio"] == 0.05
    assert sorted(found["ratio"] for found in meeting) == [0.05, 0.1]


def test_keeper_just_under_the_floor_is_left_out():
    chosen, meeting = sweep.choose([row(0.05, 0.2999, 250.0), row(0.1, 0.30, 280.0)], 0.30)
    assert chosen["ratio"] == 0.1 and len(meeting) == 1


def test_no_keeper_meeting_the_floor_fails():
    with pytest.raises(SweepError, match="no keeper"):
        sweep.choose([row(0.05, 0.29, 250.0)], 0.30)


def test_deck_needs_the_supply_line():
    corner = type("Corner", (), {"process": "ff", "temp": 100.0, "vdd": 1.95})()
    with pytest.raises(SweepError, match="vdd"):
        sweep.deck("* title\nvdd VDD 0 1.8\n.end\n", corner, [])
    text = sweep.deck("* title\n.include $ROOT/w.sp\n.param vdd=1.8\n.end\n", corner, ["/x/leaf.spice"])
    assert text.splitlines()[0] == "* title"
    assert ".param vdd=1.95" in text and "$ROOT" not in text and ".include /x/leaf.spice" in text
