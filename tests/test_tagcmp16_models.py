import os
import re
import subprocess

import pytest

from agdomi.records import ROOT

BLOCK = ROOT / "block" / "tagcmp16" / "tagcmp16.v"
MODELS = ["agdomi__pchbuf_8", "agdomi__dpleaf4_1", "agdomi__dpmerge_1", "agdomi__hsinv_4", "agdomi__cdcmp4_1"]
BITS = 16
MASK = (1 << BITS) - 1

# Phase times in ns: A set with CLK low and the rails low, CLK rises, one rail of each
# bit rises, MISS read, the rails fall, then CLK falls
PRECHARGE_NS = 3
RAILS_NS = 2
READ_NS = 3
DROP_NS = 1
CLOCK_FALL_NS = 1


def compares():
    """(A, D) pairs: all-match words, every single-bit mismatch under A = 0000 and FFFF,
    and whole-word misses."""
    pairs = [(word, word) for word in (0x0000, 0xFFFF, 0x1234)]
    for address in (0x0000, 0xFFFF):
        pairs += [(address, address ^ (1 << bit)) for bit in range(BITS)]
    pairs += [(0x0000, 0xFFFF), (0x1234, 0x1235), (0x8000, 0x0000)]
    return pairs


def bench_text(pairs):
    lines = [
        "`timescale 1ns / 1ps",
        "module bench;",
        "  reg CLK = 0;",
        "  reg [15:0] A = 0, D = 0, D_N = 0;",
        "  wire MISS, MISS_REF;",
        "  wire [3:0] MISS_N, MISS_REF_N;",
        "  tagcmp16 dut (.CLK(CLK), .A(A), .D(D), .D_N(D_N), .MISS(MISS), .MISS_N(MISS_N),",
        "                .MISS_REF(MISS_REF), .MISS_REF_N(MISS_REF_N));",
        "  initial begin",
    ]
    for number, (address, data) in enumerate(pairs):
        lines += [
            f"    A = 16'h{address:04x}; D = 0; D_N = 0; CLK = 0;",
            f"    #{PRECHARGE_NS} $display(\"precharge {number} %b %b\", MISS, MISS_REF);",
            "    CLK = 1;",
            f"    #{RAILS_NS} D = 16'h{data:04x}; D_N = 16'h{~data & MASK:04x};",
            f"    #{READ_NS} $display(\"compare {number} %b %b\", MISS, MISS_REF);",
            f"    #{DROP_NS} D = 0; D_N = 0;",
            f"    #{CLOCK_FALL_NS};",
        ]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


LINE = re.compile(r"^(precharge|compare) (\d+) ([01xz]) ([01xz])$")


def tally(output, pairs):
    """Wrong compares of dp16 and ref16, and precharges that leave either MISS up. A value
    that is not 0 or 1 is wrong; a missing, repeated or garbled line fails."""
    seen = {}
    for line in output.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD", "bench.v")) or "$finish" in line:
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"cannot read {line!r}")
        key = (match.group(1), int(match.group(2)))
        if key in seen:
            raise ValueError(f"{key[0]} {key[1]} printed twice")
        seen[key] = (match.group(3), match.group(4))
    wrong = {"dp16": [], "ref16": [], "precharge": []}
    for number, (address, data) in enumerate(pairs):
        for phase in ("precharge", "compare"):
            if (phase, number) not in seen:
                raise ValueError(f"no {phase} line for compare {number}")
        expected = "1" if address != data else "0"
        miss, miss_ref = seen[("compare", number)]
        if miss != expected:
            wrong["dp16"].append(number)
        if miss_ref != expected:
            wrong["ref16"].append(number)
        if seen[("precharge", number)] != ("0", "0"):
            wrong["precharge"].append(number)
    return wrong


def kit_verilog():
    folder = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    paths = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in paths:
        assert os.path.isfile(path), f"no {path}"
    return paths


def simulate(pairs, folder, flags=()):
    bench = folder / "bench.v"
    bench.write_text(bench_text(pairs))
    models = [str(ROOT / "verilog" / f"{name}.v") for name in MODELS]
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *flags, "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "bench", "-o",
                    str(compiled), str(bench), str(BLOCK), *models, *kit_verilog()],
                   check=True, capture_output=True, text=True, timeout=300)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True, timeout=300)
    return done.stdout


@pytest.fixture(scope="module")
def wrong(tmp_path_factory):
    pairs = compares()
    return tally(simulate(pairs, tmp_path_factory.mktemp("tagcmp16_models")), pairs)


@pytest.fixture(scope="module")
def wrong_with_delays(tmp_path_factory):
    pairs = compares()
    return tally(simulate(pairs, tmp_path_factory.mktemp("tagcmp16_delays"), ["-gspecify"]), pairs)


def test_compares_are_the_stated_mix():
    pairs = compares()
    assert len(pairs) == 38
    assert sum(address != data for address, data in pairs) == 35


def test_dp16_models_give_every_compare(wrong):
    assert wrong["dp16"] == [], f"{len(wrong['dp16'])} of 38 compares wrong: {wrong['dp16']}"


def test_ref16_models_give_every_compare(wrong):
    assert wrong["ref16"] == []


def test_every_precharge_leaves_miss_low(wrong):
    assert wrong["precharge"] == []


# With the specify paths in force, Icarus drives each output port through its path delay
# at full strength, so an idle leaf's weak 1 on E becomes a strong 1.
@pytest.mark.xfail(strict=True, reason="Icarus's path delay makes the idle leaves' weak 1 strong")
def test_dp16_models_with_path_delays(wrong_with_delays):
    assert wrong_with_delays["dp16"] == []


def test_ref16_models_and_precharge_with_path_delays(wrong_with_delays):
    assert wrong_with_delays["ref16"] == [] and wrong_with_delays["precharge"] == []


# The tally itself

PAIRS = [(0x0000, 0x0000), (0x0000, 0x0001)]
GOOD = "precharge 0 0 0\ncompare 0 0 0\nprecharge 1 0 0\ncompare 1 1 1\n"


def test_right_run_counts_nothing():
    assert tally(GOOD, PAIRS) == {"dp16": [], "ref16": [], "precharge": []}


@pytest.mark.parametrize("output, kind", [
    (GOOD.replace("compare 1 1 1", "compare 1 x 1"), "dp16"),
    (GOOD.replace("compare 1 1 1", "compare 1 1 0"), "ref16"),
    (GOOD.replace("compare 0 0 0", "compare 0 1 0"), "dp16"),
    (GOOD.replace("precharge 1 0 0", "precharge 1 0 z"), "precharge"),
])
def test_wrong_value_counts(output, kind):
    counted = tally(output, PAIRS)
    assert len(counted[kind]) == 1 and sum(len(numbers) for numbers in counted.values()) == 1


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("compare 1 1 1\n", ""), "no compare line for compare 1"),
    (GOOD + "compare 1 1 1\n", "printed twice"),
    (GOOD.replace("compare 1 1 1", "compare 1 1"), "cannot read"),
    ("", "no precharge line"),
])
def test_missing_or_garbled_output_fails(output, message):
    with pytest.raises(ValueError, match=message):
        tally(output, PAIRS)
