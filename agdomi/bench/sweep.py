"""Keeper ratio sweep of the DP comparator at one corner (python -m agdomi.bench.sweep)."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from agdomi import ngspice
from agdomi.bench import decks, post, schedule
from agdomi.bench.schedule import ADDRESS, Cycle, word
from agdomi.records import ROOT, load_corners
from agdomi.spice import NetlistError, logical_lines, subckt_devices

LEAF = "agdomi__dpleaf4_1"
CELLS = (LEAF, "agdomi__dpmerge_1", "agdomi__hsinv_4", "agdomi__pchbuf_8")
WEAK_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
# longer hvt pieces stop ngspice at ss 100 C ("Pclm is not positive")
MAX_PIECE = 4.0
CORNER = "ff_100C_1v95"
NOISE_FLOOR = 0.25
# Over the 30 mismatch samples of noise_dp16_mismatch at tt_025C_1v80 the lowest level
# was 0.033 of VDD under the nominal one with the 0.42/1.35 keeper and 0.043 with the
# 0.42/0.9 one, rounded up here
MISMATCH_MARGIN = 0.05

# weak PMOS (w, total l) in um, strongest first
SIZES = ((0.42, 0.15), (0.42, 0.35), (0.42, 0.6), (0.42, 0.9), (0.42, 1.35), (0.42, 2.0),
         (0.42, 2.85), (0.42, 4.0), (0.42, 8.0), (0.42, 16.0))

# one mismatched bit, leaf 0's first leg
DELAY = (Cycle("fire1", ADDRESS, word(ADDRESS, [0], 1), evaluate=5.0),)
BENCHES = ("noise", "delay", "isolation", "keeper")


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Keeper:
    width: float
    length: float

    @property
    def pieces(self):
        count = math.ceil(round(self.length / MAX_PIECE, 9))
        return [self.length / count] * count


def drawn(path=ROOT / "spice" / f"{LEAF}.spice"):
    """The leaf's keeper switch and weak PMOS, and one leg's data device, from its schematic."""
    devices = {device.name: device for device in subckt_devices(path, LEAF)}
    for name in ("xkeep_switch", "xkeep_weak", "xleg0_0_d"):
        if name not in devices:
            raise SweepError(f"{path}: no {name}")
    return devices["xkeep_switch"], devices["xkeep_weak"], devices["xleg0_0_d"]


def ratio(keeper, switch, leg_device, legs=2):
    """(W/L) of the keeper's series pair over (W/L) of one leg's two data fingers."""
    keeper_wl = 1 / (switch.l / switch.w + keeper.length / keeper.width)
    pulldown_wl = legs * leg_device.w / leg_device.l
    return keeper_wl / pulldown_wl


def resized(text, keeper):
    """The extracted leaf with its weak keeper PMOS replaced by a chain of the given size."""
    lines, inside, found = [], False, []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == LEAF
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x" and WEAK_MODEL in words:
            drain, gate, source = words[1:4]
            if re.fullmatch(r"VGND(?:__\w+)?", gate) and (
                    re.fullmatch(r"keep_mid(?:__\w+)?", drain) or re.fullmatch(r"keep_mid(?:__\w+)?", source)):
                found.append(line)
                lines += chain(words, keeper)
                continue
        lines.append(line)
    if len(found) != 1:
        raise SweepError(f"{LEAF}: {len(found)} weak keeper devices (gate on VGND, one end on keep_mid), not one")
    return "\n".join(lines) + "\n"


def chain(words, keeper):
    """Series pieces from the device's drain to its source; the outer junctions scale with width."""
    name, drain, gate, source, bulk, model = words[:6]
    params = dict(re.findall(rf"\b(\w+)=({ngspice.NUMBER})", " ".join(words[6:])))
    for key in ("w", "ad", "as", "pd", "ps"):
        if key not in params:
            raise SweepError(f"{name}: no {key}")
    scale = keeper.width / float(params["w"])
    inner_area = keeper.width * 0.29
    inner_perimeter = 2 * (keeper.width + 0.29)
    pieces = keeper.pieces
    nodes = [drain, *(f"keep_weak_{index}" for index in range(1, len(pieces))), source]
    lines = []
    for index, length in enumerate(pieces):
        ad = float(params["ad"]) * scale if index == 0 else inner_area
        pd = float(params["pd"]) if index == 0 else inner_perimeter
        area = float(params["as"]) * scale if index == len(pieces) - 1 else inner_area
        perimeter = float(params["ps"]) if index == len(pieces) - 1 else inner_perimeter
        lines.append(f"{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {model} "
                     f"ad={ad:.6g} pd={pd:.6g} as={area:.6g} ps={perimeter:.6g} w={keeper.width:g} l={length:.6g}")
    return lines


def deck(text, corner, netlists):
    """A bench deck with the models, the corner's supply and these netlists."""
    lines = [*ngspice.header(corner), *(f".include {path}" for path in netlists)]
    body = text.replace("$ROOT", str(ROOT)).replace(".param vdd=1.8", f".param vdd={corner.vdd:g}", 1)
    if f".param vdd={corner.vdd:g}" not in body:
        raise SweepError("the bench deck sets no .param vdd=1.8")
    title, rest = body.split("\n", 1)
    return "\n".join([title, *lines, rest])


def bench_decks():
    texts = decks.decks()
    return {"noise": texts["noise"], "isolation": texts["isolation"], "keeper": texts["keeper"],
            "delay": decks.comparator_deck("delay", "delay: one mismatched bit", DELAY, "5p")}


def delay_figures(folder, vdd):
    """D to MISS of the single-bit vector, from the ideal D source's 50% point."""
    waves = post.read(Path(folder) / "delay.txt", post.probes(schedule.PROBES))
    (_, rise, end), = post.windows(DELAY)
    data = (schedule.starts(DELAY)[0][0] + DELAY[0].precharge + schedule.DATA_DELAY + schedule.EDGE / 2) * post.NS
    flip = post.first_crossing(waves["MISS"], rise, end, vdd / 2)
    if flip is None or flip < data:
        raise SweepError(f"{folder}: MISS did not rise after D")
    return {"d_to_miss_ps": (flip - data) * 1e12}


def figures(name, folder, vdd):
    if name == "delay":
        return delay_figures(folder, vdd)
    return post.figures(name, folder, vdd)


def run_size(keeper, corner, extracted, runs, texts):
    folder = runs / f"w{keeper.width:g}_l{keeper.length:g}"
    folder.mkdir(parents=True, exist_ok=True)
    leaf = folder / f"{LEAF}.spice"
    leaf.write_text(resized((extracted / f"{LEAF}.spice").read_text(), keeper))
    # the noise deck holds ref16 beside the DP comparator; the kit cells come in through the decks' own include
    netlists = [leaf, *(extracted / f"{cell}.spice" for cell in (*CELLS[1:], decks.REFERENCE))]
    found = {}
    for name in BENCHES:
        run = folder / name
        ngspice.execute(deck(texts[name], corner, netlists), run, timeout=3600)
        found |= figures(name, run, corner.vdd)
    return found


def sweep(corner_name, extracted, runs, jobs, sizes=SIZES):
    corners = {corner.name: corner for corner in load_corners()}
    if corner_name not in corners:
        raise SweepError(f"no corner {corner_name}")
    corner = corners[corner_name]
    runs = Path(runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    extracted = Path(extracted).resolve()
    switch, weak, leg = drawn()
    texts = bench_decks()
    keepers = [Keeper(*size) for size in sizes]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda keeper: run_size(keeper, corner, extracted, runs, texts), keepers))
    rows = []
    for keeper, found in zip(keepers, results):
        rows.append({"width": keeper.width, "length": keeper.length, "pieces": len(keeper.pieces),
                     "ratio": ratio(keeper, switch, leg),
                     "drawn": (keeper.width, keeper.length) == (weak.w, weak.l), **found})
    return corner, rows


def choose(rows, floor):
    """The fastest keeper whose noise level is at least floor, and the range that meets it."""
    meeting = [row for row in rows if row["dp16_ratio"] >= floor]
    if not meeting:
        raise SweepError(f"no keeper meets a noise level of {floor:g} of VDD")
    return min(meeting, key=lambda row: row["d_to_miss_ps"]), meeting


def document(corner, rows, floor, margin):
    chosen, meeting = choose(rows, floor)
    low, high = min(row["ratio"] for row in meeting), max(row["ratio"] for row in meeting)
    lines = [f".. Generated by agdomi.bench.sweep at {corner.name}; do not edit.", "",
             ".. list-table:: Leaf keeper sweep at " + corner.name,
             "   :header-rows: 1", "",
             "   * - Weak PMOS W/L (um)", "     - Pieces", "     - Keeper ratio", "     - Noise (of VDD)",
             "     - D to MISS (ps)", "     - isolation_min (%)", "     - keeper_contention (%)",
             "     - keeper_hold (%)"]
    for row in rows:
        mark = " (drawn)" if row["drawn"] else ""
        lines += [f"   * - {row['width']:g}/{row['length']:g}{mark}", f"     - {row['pieces']}",
                  f"     - {row['ratio']:.4f}", f"     - {row['dp16_ratio']:.3f}",
                  f"     - {row['d_to_miss_ps']:.1f}", f"     - {row['inactive_min_pct']:.1f}",
                  f"     - {row['contention_low_pct']:.2f}", f"     - {row['hold_droop_pct']:.2f}"]
    lines += ["", f"Ratios from {low:.4f} to {high:.4f} meet {floor:g} of VDD (VDD/4 and a mismatch margin of "
              f"{margin:g}). The fastest of them is {chosen['width']:g}/{chosen['length']:g} "
              f"(ratio {chosen['ratio']:.4f}, {chosen['d_to_miss_ps']:.1f} ps).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted")
    parser.add_argument("--runs", default=ROOT / "build" / "bench" / "keeper_sweep")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--margin", type=float, default=MISMATCH_MARGIN, help="mismatch margin, a share of VDD")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        corner, rows = sweep(args.corner, args.extracted, args.runs, args.jobs)
        text = document(corner, rows, NOISE_FLOOR + args.margin, args.margin)
    except (SweepError, decks.DeckError, NetlistError, post.WaveError, ngspice.SimulationError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
