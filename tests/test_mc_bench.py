# ==============================================================================
# test_mc_bench.py       Oscillation check and frequency of the mc bench
# ==============================================================================

import re
import tomllib

import pytest

from conftest import ROOT, run_standin

BENCH   = ROOT / "benches" / "mc.sp"
STANDIN = ROOT / "tests" / "cases" / "mc_standin.spice"
CONFIG  = ROOT / "signoff" / "rosc.toml"
SCALES  = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# The lines that void a run under signoff, besides a failed measure
VOIDING = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|^Warning(?: from checkvalid| : IC on non-existent).*$")
FAILED  = re.compile(r"(?mi)^\s*error: measure\s+(\w+)")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munp]?)", text.strip().lower())
    assert match, f"not a SPICE number: {text!r}"
    return float(match[1]) * SCALES[match[2]]


def bench_param(name):
    """A numeric .param of the bench, which must be set exactly once."""
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", BENCH.read_text())
    assert len(found) == 1, f"the bench sets .param {name} {len(found)} times"
    return spice_number(found[0])


def run_length():
    found = re.findall(r"(?m)^\.tran\s+\S+\s+(\S+)", BENCH.read_text())
    assert len(found) == 1, "the bench needs exactly one .tran"
    return spice_number(found[0])


def may_fail():
    entries = [entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == "mc"]
    assert len(entries) == 1, "signoff/rosc.toml needs one [[bench]] named mc"
    return {str(name).lower() for name in entries[0].get("may_fail", [])}


TYPICAL_MHZ = bench_param("typical_mhz")
PERIODS     = bench_param("periods")
WINDOW      = 2 * PERIODS / (TYPICAL_MHZ * 1e6)


def run_bench(folder, clk_mhz, low=0.0, high=1.0, stop=1.0):
    """The bench with the stand-in clock, as signoff assembles a deck:
    (figures, failed measures, voiding lines, output)."""
    params = [".param vdd=1.62", f".param clk_mhz={clk_mhz!r}", f".param clk_low={low!r}",
              f".param clk_high={high!r}", f".param clk_stop={stop!r}"]
    # signoff's settings, which also set how $& prints the count of periods
    status, output, figures = run_standin(folder, BENCH, "mc bench on the stand-in", params,
                                          STANDIN, "set num_threads=1\nset ngbehavior=hsa\n"
                                          "set numdgt=10\n")
    assert status == 0, output
    failed = {name.lower() for name in FAILED.findall(output)}
    voiding = [match[0] for match in VOIDING.finditer(output)
               if not (FAILED.match(match[0]) and FAILED.match(match[0])[1].lower() in may_fail())]
    assert "oscillates" in figures, output
    return figures, failed, voiding, output


# ------------------------------------------------------------------------------
# Oscillating samples
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share", [1.0, 0.52])
def test_clock_is_timed(tmp_path, share):
    clk_mhz = share * TYPICAL_MHZ
    figures, failed, voiding, output = run_bench(tmp_path, clk_mhz)
    assert not voiding, output
    assert not failed, output
    assert figures["oscillates"] == 1
    assert figures["freq_mhz"] == pytest.approx(clk_mhz, rel=0.005)


# ------------------------------------------------------------------------------
# Stalled and slow samples
# ------------------------------------------------------------------------------

def test_slow_clock_prints_no_frequency(tmp_path):
    figures, failed, voiding, output = run_bench(tmp_path, 0.4 * TYPICAL_MHZ)
    assert not voiding, output
    assert failed and failed <= may_fail(), output
    assert figures["oscillates"] == 0
    assert "freq_mhz" not in figures, output


@pytest.mark.parametrize("low, high", [(0.0, 0.0), (1.0, 1.0), (0.3, 0.7), (0.3, 1.0),
                                       (0.0, 0.7)])
def test_clock_short_of_a_threshold(tmp_path, low, high):
    figures, failed, _, output = run_bench(tmp_path, TYPICAL_MHZ, low, high)
    assert not re.search(r"(?m)^\s*Error\b", output), output
    assert not failed, output
    assert figures["oscillates"] == 0
    assert "freq_mhz" not in figures, output


def test_clock_that_stops_inside_the_window(tmp_path):
    stop = run_length() - 0.75 * WINDOW
    figures, _, voiding, output = run_bench(tmp_path, TYPICAL_MHZ, stop=stop)
    assert not voiding, output
    assert figures["oscillates"] == 0
    assert "freq_mhz" not in figures, output
