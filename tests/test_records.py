import pytest

from agdomi.records import RecordError, load_cell

PINS = """name = "agdomi__probe_1"
pins = [
  { name = "A", direction = "input", use = "signal" },
  { name = "VGND", direction = "inout", use = "ground" },
  %s
]
"""


def record(tmp_path, pin):
    (tmp_path / "agdomi__probe_1.toml").write_text(PINS % pin)
    return load_cell("agdomi__probe_1", tmp_path)


def test_wired_output_is_inout_in_the_views(tmp_path):
    cell = record(tmp_path, '{ name = "E", direction = "output", use = "signal", wired = true, function = "!A" },')
    assert cell.outputs == ["E"]
    assert cell.pin("E").view_direction == "inout"
    assert cell.pin("A").view_direction == "input"


def test_shipped_leaf_e_is_wired():
    leaf = load_cell("agdomi__dpleaf4_1")
    assert leaf.pin("E").wired and leaf.pin("E").view_direction == "inout"
    assert not any(load_cell(name).pin(pin).wired for name, pin in
                   (("agdomi__dpmerge_1", "E"), ("agdomi__hsinv_4", "Y"), ("agdomi__pchbuf_8", "X")))


@pytest.mark.parametrize("pin", [
    '{ name = "E", direction = "inout", use = "signal", wired = true },',
    '{ name = "E", direction = "input", use = "signal", wired = true },',
    '{ name = "E", direction = "output", use = "signal", wired = true, function = "1", three_state = "A" },',
])
def test_wired_only_on_a_plain_output(tmp_path, pin):
    with pytest.raises(RecordError, match="wired but not a plain output"):
        record(tmp_path, pin)


@pytest.mark.parametrize("pin, message", [
    ('{ name = "E", direction = "output", use = "signal", wire = true, function = "!A" },', "unknown keys"),
    ('{ name = "E", direction = "output", use = "signal", wired = "yes", function = "!A" },', "not true or false"),
    ('{ name = "E", use = "signal", function = "!A" },', "lacks name, direction or use"),
])
def test_garbled_pin_entry_fails(tmp_path, pin, message):
    with pytest.raises(RecordError, match=message):
        record(tmp_path, pin)
