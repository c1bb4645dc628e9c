import pytest

from agdomi.records import ROOT, load_corners
from agdomi.timing.reach import ReachError, check

LEAF_E = ("agdomi__dpleaf4_1", "E")
HSINV_A = ("agdomi__hsinv_4", "A")


# shipped libraries: hsinv_4 timed past E's slowest fall
@pytest.mark.parametrize("corner", [corner.name for corner in load_corners()])
def test_hsinv_tables_reach_past_the_slowest_fall_of_e(corner):
    text = (ROOT / "lib" / f"agdomi__{corner}.lib").read_text()
    edge, end, limit = check(text, LEAF_E, HSINV_A)
    assert edge <= end <= limit


# the check on small libraries
def library(leaf_falls=("0.5, 0.9", "0.7, 1.2"), slews="0.1, 1.2", max_transition="1.2", related="A"):
    tables = "\n".join(f"""
      timing () {{
        related_pin : "D{number}";
        fall_transition (t) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{falls}", "{falls}"); }}
      }}""" for number, falls in enumerate(leaf_falls))
    return f"""library (probe) {{
  lu_table_template (t) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  cell (agdomi__dpleaf4_1) {{
    pin (E) {{
      direction : output;
      {tables}
    }}
  }}
  cell (agdomi__hsinv_4) {{
    pin (A) {{ direction : input; max_transition : {max_transition}; }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "{related}";
        cell_rise (t) {{ index_1 ("{slews}"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }}
        cell_fall (t) {{ index_1 ("{slews}"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); }}
      }}
    }}
  }}
}}
"""


def test_edge_at_the_last_index_passes():
    assert check(library(), LEAF_E, HSINV_A) == (1.2, 1.2, 1.2)


@pytest.mark.parametrize("falls", [("0.5, 0.9", "0.7, 1.21"), ("0.7, 1.21", "0.5, 0.9")])
def test_edge_just_past_fails_in_either_table(falls):
    with pytest.raises(ReachError, match="1.21, past agdomi__hsinv_4/A's last slew index of 1.2"):
        check(library(leaf_falls=falls, max_transition="2"), LEAF_E, HSINV_A)


def test_max_transition_short_of_the_edge_fails():
    with pytest.raises(ReachError, match="max_transition of 1.1"):
        check(library(max_transition="1.1"), LEAF_E, HSINV_A)


@pytest.mark.parametrize("text, message", [
    (library(related="B"), "no table of an arc from A"),
    (library().replace("variable_1 : input_net_transition;", "variable_1 : input_voltage;"),
     "variable_1 is input_voltage"),
    (library().replace("max_transition : 1.2;", ""), "no max_transition"),
    (library(leaf_falls=()), "no fall_transition table"),
    (library(slews="0.1, x"), "cannot read index_1"),
    (library().replace("agdomi__hsinv_4", "nokit__inv_1"), "0 cells agdomi__hsinv_4"),
])
def test_missing_or_garbled_library_fails(text, message):
    with pytest.raises(ReachError, match=message):
        check(text, LEAF_E, HSINV_A)
