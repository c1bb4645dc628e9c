"""poly.7 (diffusion past a gate, 0.25 um) on a GDS, with KLayout and poly7.drc.

A layout with no gate, a missing or unreadable GDS, a failed KLayout run or a report
that cannot be read is an error.
"""
import re
import subprocess
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).with_name("poly7.drc")
RULE = "poly.7"
NUMBER = r"-?\d+(?:\.\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
POLYGON = re.compile(rf"polygon: \(({NUMBER},{NUMBER}(?:;{NUMBER},{NUMBER})*)\)")


class Poly7Error(RuntimeError):
    pass


@dataclass(frozen=True)
class Marker:
    cell: str
    box: tuple  # x0, y0, x1, y1 in um


def read_report(report, gates_file):
    """Markers of a KLayout report of poly7.drc, and the number of gates it judged."""
    for path in (report, gates_file):
        if not Path(path).is_file():
            raise Poly7Error(f"KLayout wrote no {path}")
    text = Path(gates_file).read_text().split()
    if len(text) != 2 or text[0] != "gates" or not text[1].isdigit():
        raise Poly7Error(f"{gates_file}: cannot read the gate count")
    gates = int(text[1])
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise Poly7Error(f"{report}: {error}") from None
    names = [name.text for name in root.findall("./categories/category/name")]
    if names != [RULE]:
        raise Poly7Error(f"{report}: categories {names}, not [{RULE!r}]")
    items = root.find("items")
    if items is None:
        raise Poly7Error(f"{report}: no items section")
    markers = []
    for item in items.findall("item"):
        category, cell = item.findtext("category"), item.findtext("cell")
        if category != f"'{RULE}'" or not cell:
            raise Poly7Error(f"{report}: an item of category {category} in cell {cell}")
        values = item.findall("values/value")
        if not values:
            raise Poly7Error(f"{report}: an item in {cell} with no shape")
        for value in values:
            found = POLYGON.fullmatch(value.text or "")
            if not found:
                raise Poly7Error(f"{report}: cannot read {value.text!r}")
            points = [(float(x), float(y)) for x, y in POINT.findall(found.group(1))]
            xs, ys = [p[0] for p in points], [p[1] for p in points]
            markers.append(Marker(cell, (min(xs), min(ys), max(xs), max(ys))))
    return markers, gates


def check(gds, klayout="klayout"):
    """poly.7 markers of the flattened top cell of a GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise Poly7Error(f"no GDS {gds}")
    with tempfile.TemporaryDirectory(prefix="poly7_") as folder:
        report, gates_file = Path(folder) / "poly7.lyrdb", Path(folder) / "gates.txt"
        command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds.resolve()}",
                   "-rd", f"report={report}", "-rd", f"gates={gates_file}"]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=900)
        except FileNotFoundError:
            raise Poly7Error(f"{klayout} is not installed") from None
        except subprocess.TimeoutExpired:
            raise Poly7Error(f"KLayout did not finish {gds} in 900 s") from None
        if run.returncode != 0:
            tail = (run.stderr or run.stdout).strip().splitlines()[-3:]
            raise Poly7Error(f"KLayout failed on {gds}: {' / '.join(tail)}")
        markers, gates = read_report(report, gates_file)
    if gates == 0:
        raise Poly7Error(f"{gds} has no gate to judge")
    return markers

