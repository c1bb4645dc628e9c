import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from agdomi.layout.__main__ import load_stick
from agdomi.layout.compiler import StickError, compile_stick
from agdomi.layout.gds import write_gds
from agdomi.layout.layers import LAYERS, LayerError
from agdomi.layout.magic import write_mag
from agdomi.layout.rules import RuleError, RuleTable
from agdomi.layout.stick import NFET, PFET_LVT, Device, Diffusion, Gate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sticks"
CELLS = ["agdomi__hsinv_4", "agdomi__pchbuf_8"]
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


def test_low_vt_finger_limit():
    compile_stick(_inverter(p_device=Device(PFET_LVT, 0.675, 0.35)))
    with pytest.raises(StickError, match="closer than lvtn.9"):
        compile_stick(_inverter(p_device=Device(PFET_LVT, 0.68, 0.35)))
    with pytest.raises(StickError, match="needs l >= 0.35"):
        compile_stick(_inverter(p_device=Device(PFET_LVT, 0.5, 0.345)))


def test_width_given_and_too_narrow():
    wide = compile_stick(replace(_inverter(), sites=6))
    assert wide.width == 6 * 460
    with pytest.raises(StickError, match="narrower"):
        compile_stick(replace(_inverter(), sites=1))


def test_supply_diffusion_needs_a_gate():
    stick = _inverter()
    with pytest.raises(StickError, match="has no gate"):
        compile_stick(replace(stick, slots=[*stick.slots, Diffusion("VGND", "VPWR")][:1]))
