import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from agdomi.layout.__main__ import load_stick
from agdomi.layout.compiler import Compiler, StickError, compile_stick
from agdomi.layout.gds import write_gds
from agdomi.layout import poly7
from agdomi.layout.layers import LAYERS, LayerError
from agdomi.layout.geometry import Layout
from agdomi.layout.magic import paint, write_mag
from agdomi.layout.rules import RuleError, RuleTable
from agdomi.layout.rules import ROW, RULES
from agdomi.layout.stick import (NFET, NFET_LVT, PFET_HVT, PFET_LVT, PFET_SVT, Break, Device, Diffusion, Gate,
                                 Pin, PolyContact, Wire)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sticks"
CELLS = ["agdomi__hsinv_4", "agdomi__pchbuf_8", "agdomi__dpleaf4_1", "agdomi__dpmerge_1"]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def polygons_by_layer(path, name):
    library = gdstk.read_gds(str(path))
    cell = next(c for c in library.cells if c.name == name)
    found = {}
    for polygon in cell.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return found


def magic_gds(mag, out, name):
    if shutil.which("magic") is None or not MAGICRC.is_file():
        pytest.fail("Magic or the sky130A magicrc is missing")
    env = dict(os.environ, CELL=name, MAG=str(mag.parent), OUT=str(out))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                    str(ROOT / "magic" / "gds.tcl")],
                   cwd=ROOT, env=env, check=True, capture_output=True, timeout=120)
    assert out.is_file(), "Magic wrote no GDS"


@pytest.mark.parametrize("name", CELLS)
def test_backends_give_the_same_shapes(name, tmp_path):
    layout = compile_stick(load_stick(ROOT / "sticks" / f"{name}.py"))
    write_mag(layout, tmp_path / f"{name}.mag", f"sticks/{name}.py")
    write_gds(layout, tmp_path / "direct.gds")
    magic_gds(tmp_path / f"{name}.mag", tmp_path / "magic.gds", name)

    direct = polygons_by_layer(tmp_path / "direct.gds", name)
    drawn = polygons_by_layer(tmp_path / "magic.gds", name)
    pairs = {pair for spec in LAYERS.values() for pair in spec.gds}
    assert pairs & set(direct)
    for pair in sorted(pairs):
        left, right = direct.get(pair, []), drawn.get(pair, [])
        difference = gdstk.boolean(left, right, "xor", layer=pair[0], datatype=pair[1])
        area = sum(polygon.area() for polygon in difference)
        assert area < 1e-6, f"layer {pair}: the backends differ by {area:.4f} um2"


def test_width_must_be_whole_sites():
    with pytest.raises(StickError, match="not a whole number of sites"):
        compile_stick(load_stick(CASES / "width_fraction.py"))


def test_unknown_layer():
    with pytest.raises(LayerError, match="unknown layer 'met7'"):
        compile_stick(load_stick(CASES / "unknown_layer.py"))


def test_unknown_net():
    with pytest.raises(StickError, match="unknown net 'Z'"):
        compile_stick(load_stick(CASES / "unknown_net.py"))


def test_missing_and_garbled_stick_files():
    with pytest.raises(FileNotFoundError, match="no stick diagram"):
        load_stick(CASES / "absent.py")
    with pytest.raises(ValueError, match="defines no STICK"):
        load_stick(CASES / "no_stick.py")


def test_rule_set_twice():
    table = RuleTable([("poly.2", 0.21)])
    with pytest.raises(RuleError, match="poly.2 is set twice"):
        table.set("poly.2", 0.25)
    with pytest.raises(RuleError, match="set twice"):
        RuleTable([("li.3", 0.17), ("li.3", 0.17)])
    with pytest.raises(RuleError, match="no rule li.99"):
        table["li.99"]


def _inverter(n_width=0.42, p_device=None):
    stick = load_stick(CASES / "width_fraction.py")
    gate = Gate("A", n=Device(NFET, n_width), p=p_device or stick.slots[2].p)
    return replace(stick, sites=None, slots=[*stick.slots[:2], gate, stick.slots[3]])


def test_nmos_finger_limit():
    compile_stick(_inverter(n_width=0.65))
    with pytest.raises(StickError, match="wider than 0.65"):
        compile_stick(_inverter(n_width=0.655))


def test_standard_vt_finger_limit():
    compile_stick(_inverter(p_device=Device(PFET_SVT, 0.675)))
    with pytest.raises(StickError, match="closer than hvtp.4"):
        compile_stick(_inverter(p_device=Device(PFET_SVT, 0.68)))


def test_standard_vt_cell_keeps_hvtp_along_the_row_line():
    layout = compile_stick(_inverter(p_device=Device(PFET_SVT, 0.67)))
    (hvtp,) = [shape for shape in layout.shapes if shape.layer == "hvtp"]
    top = round(ROW.height * 1000)
    assert hvtp.box == (0, top - RULES.nm("hvtp.1"), layout.width, top)


def test_low_vt_pmos_is_refused():
    with pytest.raises(StickError, match="pfet_01v8_lvt is not drawn"):
        compile_stick(_inverter(p_device=Device(PFET_LVT, 0.5, 0.35)))


def _with_wires(stick, *wires, slots=None):
    return replace(stick, slots=slots or stick.slots, wires=list(wires))


def test_met1_wire_drops_mcons_on_its_own_li1_only():
    stick = _inverter(n_width=0.65, p_device=Device(PFET_SVT, 0.67))
    layout = compile_stick(_with_wires(stick, Wire("met1", "Y", (3, "n"), (3, "p"))))
    inside = [shape for shape in layout.shapes if shape.layer == "mcon" and 200 < shape.y0 < 2500]
    assert len(inside) == 2

    # slot 3 puts no li1 in the channel, so only the poly contact's end gets an mcon
    layout = compile_stick(_with_wires(stick, Wire("met1", "A", (1, "channel"), (3, "channel"))))
    inside = [shape for shape in layout.shapes if shape.layer == "mcon" and 200 < shape.y0 < 2500]
    assert len(inside) == 1


def test_met1_wire_near_a_rail_fails():
    # the mcon on the NMOS drain strip rises with the finger width
    wire = Wire("met1", "Y", (3, "n"), (3, "p"))
    compile_stick(_with_wires(_inverter(n_width=0.54), wire))
    with pytest.raises(StickError, match="within m1.2 of a rail"):
        compile_stick(_with_wires(_inverter(n_width=0.535), wire))


def test_channel_wire_keeps_li3_from_another_net():
    stick = _inverter()
    slots = [*stick.slots, PolyContact("Y")]
    compile_stick(_with_wires(stick, Wire("li1", "Y", (3, "channel"), (4, "channel")), slots=slots))
    with pytest.raises(StickError, match="within li.3 of A"):
        compile_stick(_with_wires(stick, Wire("li1", "Y", (2, "channel"), (3, "channel"))))


def test_width_given_and_too_narrow():
    wide = compile_stick(replace(_inverter(), sites=6))
    assert wide.width == 6 * 460
    with pytest.raises(StickError, match="narrower"):
        compile_stick(replace(_inverter(), sites=1))


EDGE = {"ndiff": "difftap.3", "pdiff": "difftap.3", "poly": "poly.2", "li1": "li.3"}


def _margins(layout):
    """Least room to each side of the cell, less half the spacing rule of each drawn shape."""
    placed = [(shape, RULES.nm(EDGE[shape.layer]) // 2) for shape in layout.shapes
              if shape.layer in EDGE and shape.x1 - shape.x0 < layout.width]
    return (min(shape.x0 - room for shape, room in placed),
            min(layout.width - shape.x1 - room for shape, room in placed))


@pytest.mark.parametrize("side", [1, -1])
def test_shift_stops_at_the_cell_side(side):
    stick = replace(_inverter(), sites=4)
    middle = _margins(compile_stick(stick))
    room = middle[1] if side > 0 else middle[0]
    assert room > 0
    last = side * room
    assert min(_margins(compile_stick(replace(stick, shift=last / 1000)))) == 0
    with pytest.raises(StickError, match="closer to the cell's side"):
        compile_stick(replace(stick, shift=(last + side * 5) / 1000))


def test_shift_off_the_grid_fails():
    with pytest.raises(StickError, match="off the 5 nm grid"):
        compile_stick(replace(_inverter(), sites=4, shift=0.012))


def test_supply_diffusion_needs_a_gate():
    stick = _inverter()
    with pytest.raises(StickError, match="has no gate"):
        compile_stick(replace(stick, slots=[*stick.slots, Diffusion("VGND", "VPWR")][:1]))


def test_mcon_stacks_on_a_diffusion_contact():
    layout = Layout("stack", 460, 2720)
    layout.add("ndiffc", 0, 0, 170, 170)
    layout.add("mcon", 0, 0, 170, 170)
    layout.add("li1", 0, -100, 170, 300)
    painted = paint(layout)
    assert painted["ndiffc"] == [(0, 0, 170, 170)]
    assert painted["viali"] == [(0, 0, 170, 170)]
    assert (0, 0, 170, 170) not in painted["locali"]


# low-Vt NMOS, implant marks and the net spacing check

def _diode(p_width=0.42, left=None):
    """A low-Vt NMOS from Y to VGND beside an hvt PMOS, like the leaf's diode under its keeper."""
    stick = _inverter()
    slots = [Diffusion("VGND", "VPWR"), PolyContact("A"),
             Gate("A", n=left or Device(NFET_LVT, 0.42), p=Device(PFET_HVT, p_width)),
             Diffusion("Y", "Y")]
    return replace(stick, slots=slots)


def _shapes(layout, name):
    return [shape for shape in layout.shapes if shape.layer == name]


def test_low_vt_nmos_sits_above_the_rail_with_lvtn_and_hvtp_apart():
    layout = compile_stick(_diode())
    (gate,) = _shapes(layout, "nfet_lvt")
    (lvtn,) = _shapes(layout, "lvtn")
    (hvtp,) = _shapes(layout, "hvtp")
    assert gate.y0 == RULES.nm("lvtn.2") // 2 + RULES.nm("lvtn.4b")
    assert lvtn.y0 == RULES.nm("lvtn.2") // 2
    assert (lvtn.x0, lvtn.x1) == (gate.x0 - RULES.nm("lvtn.4b"), gate.x1 + RULES.nm("lvtn.4b"))
    assert hvtp.y0 == lvtn.y1 + RULES.nm("lvtn.9")
    assert lvtn.x0 >= RULES.nm("lvtn.9") and layout.width - lvtn.x1 >= RULES.nm("lvtn.9")


def test_hvt_pmos_keeps_hvtp3_from_the_raised_hvtp():
    # the 0.42 um low-Vt finger puts hvtp at 1.35 um, so a PMOS may start at 1.53 um
    compile_stick(_diode(p_width=0.955))
    with pytest.raises(StickError, match="closer than hvtp.3"):
        compile_stick(_diode(p_width=0.96))


def test_low_vt_gate_keeps_magic_lvtn3b_from_another_gate():
    stick = _inverter()
    slots = [Diffusion("VGND"), Gate("A", n=Device(NFET_LVT, 0.42)), Diffusion("Y"),
             Gate("A", n=Device(NFET, 0.42)), Diffusion("VGND")]
    for order in (slots, slots[::-1]):
        layout = compile_stick(replace(stick, slots=order, pins=[]))
        low = _shapes(layout, "nfet_lvt")[0]
        other = _shapes(layout, "nfet")[0]
        assert max(other.x0 - low.x1, low.x0 - other.x1) == RULES.nm("magic lvtn.3b")


def test_diffusions_with_no_gate_between_keep_difftap3():
    stick = _inverter()
    small_n, small_p = Device(NFET, 0.42), Device(PFET_HVT, 0.42)
    slots = [Diffusion("VGND", "VPWR"), PolyContact("A"), Gate("A", n=small_n, p=small_p), Diffusion("Y", "Y"),
             Gate("A", p=small_p), Diffusion("VGND", "VPWR"), Gate("A", n=small_n), Diffusion("Y")]
    layout = compile_stick(replace(stick, slots=slots, pins=[]))
    ndiff = sorted(_shapes(layout, "ndiff"), key=lambda shape: shape.x0)
    gaps = [b.x0 - a.x1 for a, b in zip(ndiff, ndiff[1:]) if b.x0 > a.x1]
    assert gaps and min(gaps) >= RULES.nm("difftap.3")


def _poly7_markers(layout, tmp_path):
    write_gds(layout, tmp_path / "cell.gds")
    return poly7.check(tmp_path / "cell.gds")


UNEQUAL = [Diffusion("VGND", "VPWR"), PolyContact("A"), Gate("A", n=Device(NFET, 0.42), p=Device(PFET_HVT, 0.84)),
           Diffusion("Y", "Y"), Gate("A", p=Device(PFET_HVT, 0.42)), Diffusion(p="VPWR")]


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_column_between_unequal_fingers_takes_their_shared_span(order, tmp_path):
    slots = UNEQUAL if order == "wide first" else UNEQUAL[::-1]
    layout = compile_stick(replace(_inverter(), slots=slots, pins=[]))
    narrow = [shape for shape in _shapes(layout, "pdiff") if shape.y1 - shape.y0 == 420]
    assert narrow, "the column between a 0.84 um and a 0.42 um finger must be 0.42 um high"
    # the wide finger's own diffusion runs poly.7 past its gate, poly.4 short of the other poly
    wide, = [shape for shape in _shapes(layout, "pfet_hvt") if shape.y1 - shape.y0 == 840]
    other, = [shape for shape in _shapes(layout, "pfet_hvt") if shape.y1 - shape.y0 == 420]
    gap = other.x0 - wide.x1 if other.x0 > wide.x1 else wide.x0 - other.x1
    assert gap == RULES.nm("poly.7") + RULES.nm("poly.4")
    assert _poly7_markers(layout, tmp_path) == []


def test_low_vt_and_standard_nmos_across_a_diffusion_meet_poly7(tmp_path):
    slots = [Diffusion("VGND"), Gate("A", n=Device(NFET_LVT, 0.42)), Diffusion("Y"),
             Gate("A", n=Device(NFET, 0.42)), Diffusion("VGND")]
    for order in (slots, slots[::-1]):
        layout = compile_stick(replace(_inverter(), slots=order, pins=[]))
        assert _poly7_markers(layout, tmp_path) == []


def test_unequal_fingers_need_a_diffusion_between():
    stick = _inverter()
    equal = [Diffusion("VGND"), Gate("A", n=Device(NFET, 0.42)), Gate("Y", n=Device(NFET, 0.42)), Diffusion("Y")]
    compile_stick(replace(stick, slots=equal, pins=[]))
    unequal = [*equal[:2], Gate("Y", n=Device(NFET, 0.5)), equal[3]]
    for order in (unequal, unequal[::-1]):
        with pytest.raises(StickError, match="differ in width with no diffusion between them"):
            compile_stick(replace(stick, slots=order, pins=[]))


def test_poly_of_one_net_split_by_another_gets_a_bar_each():
    stick = _inverter()
    slots = [Diffusion("VGND"), PolyContact("A"), Gate("A", n=Device(NFET, 0.42)), Gate("Y", n=Device(NFET, 0.42)),
             Diffusion("VGND"), Gate("A", n=Device(NFET, 0.42)), PolyContact("A"), Diffusion("Y")]
    layout = compile_stick(replace(stick, slots=slots, pins=[]))
    bars = [shape for shape in _shapes(layout, "poly") if shape.y0 == PC_BAR]
    assert len(bars) == 2


PC_BAR = RULES.nm("poly.2") // 2 + RULES.nm("poly.8") + round(ROW.nmos_finger * 1000) \
    + RULES.nm("licon.14") - RULES.nm("licon.8a")


@pytest.mark.parametrize("layer, rule", [("li1", "li.3"), ("met1", "m1.2")])
@pytest.mark.parametrize("first", ["A", "Y"])
def test_wiring_of_two_nets_keeps_its_spacing(layer, rule, first):
    other = "Y" if first == "A" else "A"
    space = RULES.nm(rule)

    def check(gap, dx=0):
        compiler = Compiler(_inverter())
        compiler.tagged = [(first, [layer, 0, 0, 500, 170]), (other, [layer, dx, 170 + gap, 500 + dx, 340 + gap])]
        compiler._check_spacing()

    check(space)
    check(0, dx=500 + space)
    with pytest.raises(StickError, match=f"come within {rule}"):
        check(space - 5)
    with pytest.raises(StickError, match=f"come within {rule}"):
        check(space - 5, dx=500)
    with pytest.raises(StickError, match="touch"):
        check(0)


def test_track_outside_the_row_fails():
    with pytest.raises(StickError, match="outside the row"):
        compile_stick(_with_wires(_inverter(), Wire("li1", "Y", (3, "n"), (3, 2.8))))


def test_pin_on_met1_at_a_height():
    stick = _inverter(n_width=0.65, p_device=Device(PFET_HVT, 0.42))
    stick = replace(_with_wires(stick, Wire("met1", "Y", (3, "n"), (3, 1.6))), pins=[Pin("Y", (3, 1.6), "met1")])
    layout = compile_stick(stick)
    (label,) = [label for label in layout.labels if label.text == "Y"]
    assert label.layer == "met1"
    assert (label.box[1] + label.box[3]) // 2 == 1600
