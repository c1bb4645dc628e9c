import re

from agdomi import ngspice, study
from agdomi.records import ROOT, load_corners

EXTRACTED = ROOT / "build" / "extracted" / "agdomi__hsinv_4.spice"


def extracted_deck(corner):
    vdd = corner.vdd
    return "\n".join([
        "* the study's path with the extracted hsinv_4",
        *ngspice.header(corner),
        f".include {EXTRACTED}",
        f"vdd vdd 0 {vdd:g}",
        f"vclk g 0 pwl(0 0 1n 0 1.05n {vdd:g})",
        "xd e g m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2",
        "xa m g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2",
        "cwire e 0 5f",
        "xdut e 0 0 vdd vdd miss agdomi__hsinv_4",
        "cload miss 0 12f",
        f".ic v(e)={vdd:g} v(miss)=0",
        ".control",
        "tran 1p 4n uic",
        f"meas tran delay trig v(g) val={vdd / 2:g} rise=1 targ v(miss) val={vdd / 2:g} rise=1",
        "print delay",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def test_study_agrees_with_the_extracted_cell(tmp_path):
    """The schematic study's figure for five fingers against the same path on the layout."""
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; run make extract first"
    tt = load_corners()[0]
    log = ngspice.execute(study.deck(study.HSINV_VT, tt), tmp_path / "study")
    rows = re.findall(r"^wire 5f fingers 5 lvt (\S+) svt (\S+)$", log, re.M)
    assert len(rows) == 1, "the study printed no row for 5 fF and five fingers"
    schematic = float(rows[0][1])
    extracted = ngspice.run(extracted_deck(tt), tmp_path / "extracted", ["delay"])["delay"]
    # The study's devices carry no junction area of their own and the layout shares its
    # diffusions, so the two differ by some tens of percent (the layout was 16% faster at
    # tt when this was written). A factor of two or the wrong edge falls outside.
    assert schematic * 0.7 < extracted < schematic * 1.3, (schematic, extracted)
