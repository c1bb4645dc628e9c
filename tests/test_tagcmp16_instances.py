import re
from pathlib import Path

import pytest

from block.tagcmp16 import check_instances
from block.tagcmp16.check_instances import CheckError, compare, read_netlist, read_placed

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "tagcmp16"
NETLIST = CASES / "netlist.v"
PLACED = CASES / "placed.txt"
BLOCK_NETLIST = ROOT / "block" / "tagcmp16" / "tagcmp16.v"
GROUP = ROOT / "block" / "tagcmp16" / "group.tcl"


def placed_with(tmp_path, *lines, drop=()):
    kept = [line for line in PLACED.read_text().splitlines() if line.split()[0] not in drop]
    path = tmp_path / "placed.txt"
    path.write_text("\n".join(kept + list(lines)) + "\n")
    return path


def test_netlist_instances():
    assert read_netlist(NETLIST) == {
        "pchbuf": "agdomi__pchbuf_8",
        "leaf0": "agdomi__dpleaf4_1",
        "leaf1": "agdomi__dpleaf4_1",
        "merge": "agdomi__dpmerge_1",
        "hsinv": "agdomi__hsinv_4",
        "load0": "nokit__inv_1",
        "load1": "nokit__inv_1",
    }


def test_block_netlist_holds_both_comparators():
    instances = read_netlist(BLOCK_NETLIST)
    assert instances == {
        **{f"leaf{k}": "agdomi__dpleaf4_1" for k in range(8)},
        "merge": "agdomi__dpmerge_1",
        "hsinv": "agdomi__hsinv_4",
        "pchbuf": "agdomi__pchbuf_8",
        **{f"load{i}": "sky130_fd_sc_hd__inv_1" for i in range(4)},
        **{f"ref{k}": "agdomi__cdcmp4_1" for k in range(4)},
        "nand_ref": "sky130_fd_sc_hd__nand4_2",
        "pchbuf_ref": "agdomi__pchbuf_8",
        **{f"ref_load{i}": "sky130_fd_sc_hd__inv_1" for i in range(4)},
    }


def group_list(name):
    match = re.search(rf"^set ::{name} \{{(.*?)\}}$", GROUP.read_text(), re.M | re.S)
    assert match, f"no {name} in {GROUP}"
    return match.group(1).split()


def test_every_block_instance_is_protected():
    assert sorted(group_list("group_insts")) == sorted(read_netlist(BLOCK_NETLIST))


def test_dynamic_nets_are_protected():
    assert sorted(group_list("group_nets")) == sorted(
        ["CLK", "PCLK", "E", "VP", "PCLK_REF", "MISS_REF", *(f"E_REF[{k}]" for k in range(4))])


def test_exact_match_passes(capsys):
    assert check_instances.main([str(NETLIST), str(PLACED)]) == 0
    assert "PASS, 7 netlist instances placed, 2 flow cells" in capsys.readouterr().out


@pytest.mark.parametrize("name, cell", [("pchbuf", "agdomi__pchbuf_8"), ("leaf1", "agdomi__dpleaf4_1"),
                                        ("merge", "agdomi__dpmerge_1")])
def test_missing_instance_fails(tmp_path, capsys, name, cell):
    assert check_instances.main([str(NETLIST), str(placed_with(tmp_path, drop=[name]))]) == 1
    assert f"missing: {name} ({cell})" in capsys.readouterr().err


def test_added_buffer_fails(tmp_path, capsys):
    placed = placed_with(tmp_path, "output1 sky130_fd_sc_hd__buf_1")
    assert check_instances.main([str(NETLIST), str(placed)]) == 1
    assert "added: output1 (sky130_fd_sc_hd__buf_1)" in capsys.readouterr().err


@pytest.mark.parametrize("cell", check_instances.FLOW_CELLS)
def test_flow_cells_pass(cell):
    placed = read_placed(PLACED) | {"extra": cell}
    assert compare(read_netlist(NETLIST), placed) == []


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__fill_16", "sky130_fd_sc_hd__tapvpwrvgnd_2"])
def test_kinds_next_to_flow_cells_fail(cell):
    placed = read_placed(PLACED) | {"extra": cell}
    assert compare(read_netlist(NETLIST), placed) == [f"added: extra ({cell})"]


def test_swapped_cell_fails():
    placed = read_placed(PLACED) | {"hsinv": "nokit__inv_4"}
    assert compare(read_netlist(NETLIST), placed) == [
        "changed: hsinv is nokit__inv_4, netlist has agdomi__hsinv_4"
    ]


def test_missing_and_added_both_reported():
    placed = read_placed(PLACED)
    del placed["load1"]
    placed["load9"] = "nokit__inv_1"
    assert compare(read_netlist(NETLIST), placed) == [
        "missing: load1 (nokit__inv_1)",
        "added: load9 (nokit__inv_1)",
    ]


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text(NETLIST.read_text().replace(".VP(VP), .E(E));", ".VP(VP), .E(E);", 1))
    with pytest.raises(CheckError, match="cannot read statement"):
        read_netlist(path)


def test_netlist_without_module_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing here\n")
    with pytest.raises(CheckError, match="expected one module, found 0"):
        read_netlist(path)


def test_duplicate_instance_fails(tmp_path):
    path = tmp_path / "twice.v"
    path.write_text(NETLIST.read_text().replace("load1 (", "load0 ("))
    with pytest.raises(CheckError, match="load0 appears twice"):
        read_netlist(path)


def test_garbled_listing_fails(tmp_path, capsys):
    placed = placed_with(tmp_path, "load2 nokit__inv_1 PLACED")
    assert check_instances.main([str(NETLIST), str(placed)]) == 2
    assert "expected 'instance cell'" in capsys.readouterr().err


def test_empty_listing_fails(tmp_path):
    path = tmp_path / "none.txt"
    path.write_text("\n")
    with pytest.raises(CheckError, match="no instances"):
        read_placed(path)


def test_missing_file_fails(tmp_path, capsys):
    assert check_instances.main([str(NETLIST), str(tmp_path / "absent.txt")]) == 2
    assert "cannot read" in capsys.readouterr().err
