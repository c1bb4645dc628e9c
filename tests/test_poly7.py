"""poly.7 (diffusion past a gate, 0.25 um) on every cell, a row of them and the routed block.

signoff's drc runs sky130A_mr.drc, which has no poly.7, and Magic's rules passed the merge
and cdcmp4_1 when their wide precharge fingers had 0.135 um of diffusion past the gate.
agdomi/layout/poly7.drc is the rule as sky130A.lydrc writes it.
"""
import re
from pathlib import Path

import gdstk
import pytest

from agdomi.layout.poly7 import Marker, Poly7Error, check, read_report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "poly7"
CELLS = ["agdomi__hsinv_4", "agdomi__pchbuf_8", "agdomi__dpleaf4_1", "agdomi__dpmerge_1", "agdomi__cdcmp4_1"]
ROW = 2.72


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")
    return path


def transistor(path, left, right, width=0.42, step=None):
    """One 0.15 um gate with `left` and `right` um of diffusion past it; `step` narrows the
    diffusion past `right` to its upper half from there on, as a narrower neighbour does."""
    cell = gdstk.Cell("top")
    cell.add(gdstk.rectangle((-left, 0), (0.15 + right, width), layer=65, datatype=20))
    if step is not None:
        cell.add(gdstk.rectangle((0.15 + right, width / 2), (0.15 + right + step, width), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0, -0.13), (0.15, width + 0.13), layer=66, datatype=20))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_diffusion_at_the_limit_passes(tmp_path):
    assert check(transistor(tmp_path / "t.gds", 0.25, 0.25)) == []


@pytest.mark.parametrize("left, right", [(0.245, 0.25), (0.25, 0.245)])
def test_diffusion_just_short_fails_on_its_side(left, right, tmp_path):
    (marker,) = check(transistor(tmp_path / "t.gds", left, right))
    x0, y0, x1, y1 = marker.box
    assert (x0, x1) == ((-0.245, 0) if left < right else (0.15, 0.395))
    assert (y0, y1) == (0, 0.42)


def test_narrower_neighbour_near_the_gate_fails(tmp_path):
    # the old merge: 0.135 um at full width, then the upper half of the finger goes on
    (marker,) = check(transistor(tmp_path / "t.gds", 0.25, 0.135, width=0.84, step=0.4))
    assert marker.box == (0.15, 0, 0.285, 0.42)


def test_no_gate_is_an_error(tmp_path):
    cell = gdstk.Cell("top")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=20))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(Poly7Error, match="no gate"):
        check(tmp_path / "bare.gds")


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(Poly7Error, match="no GDS"):
        check(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    with pytest.raises(Poly7Error, match="KLayout failed"):
        check(tmp_path / "garbled.gds")
    with pytest.raises(Poly7Error, match="not installed"):
        check(transistor(tmp_path / "t.gds", 0.25, 0.25), klayout="nokit-klayout")


def test_report_markers_are_read():
    markers, gates = read_report(CASES / "two_markers.lyrdb", CASES / "gates.txt")
    assert gates == 12
    assert markers == [Marker("top", (3.625, 1.645, 3.76, 2.065)), Marker("top", (-0.245, 0, 0, 0.42))]


@pytest.mark.parametrize("report, message", [
    ("other_category.lyrdb", "not \\['poly.7'\\]"),
    ("edge_pair.lyrdb", "cannot read"),
    ("no_items.lyrdb", "no items section"),
    ("cut_off.lyrdb", "no element found|not well-formed|mismatched"),
    ("missing.lyrdb", "wrote no"),
])
def test_garbled_report_fails(report, message):
    with pytest.raises(Poly7Error, match=message):
        read_report(CASES / report, CASES / "gates.txt")


def test_garbled_gate_count_fails():
    with pytest.raises(Poly7Error, match="gate count"):
        read_report(CASES / "two_markers.lyrdb", CASES / "gates_garbled.txt")


@pytest.mark.parametrize("folder", ["gds", "gdstk"])
@pytest.mark.parametrize("cell", CELLS)
def test_cell_meets_poly7(cell, folder):
    assert check(built(ROOT / "build" / folder / f"{cell}.gds")) == []


def test_rows_of_every_cell_in_every_flip_meet_poly7(tmp_path):
    """Two rows, the upper one flipped, with each cell as drawn and mirrored, abutted."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("rows")
    x = 0.0
    for cell in CELLS:
        source = gdstk.read_gds(str(built(ROOT / "build" / "gds" / f"{cell}.gds")))
        for other in source.cells:
            if other.name not in [c.name for c in library.cells]:
                library.add(other)
        drawn = next(c for c in source.cells if c.name == cell)
        size = re.search(r"SIZE ([\d.]+) BY", (ROOT / "lef" / f"{cell}.lef").read_text())
        width = float(size.group(1))
        for mirrored in (False, True):
            # N and FN in the lower row; FS and S above it, sharing VPWR
            if mirrored:
                top.add(gdstk.Reference(drawn, (x + width, 0), rotation=3.141592653589793, x_reflection=True))
                top.add(gdstk.Reference(drawn, (x + width, 2 * ROW), rotation=3.141592653589793))
            else:
                top.add(gdstk.Reference(drawn, (x, 0)))
                top.add(gdstk.Reference(drawn, (x, 2 * ROW), x_reflection=True))
            x += width
    library.add(top)
    library.write_gds(str(tmp_path / "rows.gds"))
    assert check(tmp_path / "rows.gds") == []


def test_routed_tagcmp16_meets_poly7():
    assert check(built(ROOT / "build" / "block" / "tagcmp16" / "6_final.gds")) == []
