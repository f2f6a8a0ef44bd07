# ==============================================================================
# test_adc.py            Converter design file, sizer, netlist and bench
# ==============================================================================

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, replaced_copy
from test_startup import pending_keys

from lysro import adc_bench, adc_design, adc_netlist, adc_sizer, equations, ngspice
from lysro.adc_design import AdcSizes
from lysro.design import DesignError

ADC_DESIGN = ROOT / "designs" / "adc8.toml"

# Sizes for tests of the netlister and the bench, which need no sizing run
SIZES = AdcSizes(source_w=4.855, capacitor_side=22.215, tail=12, start_clocks=69,
                 frame_clocks=349)
SLOPE = 0.4e6

# Largest error of the sizer's figures against a transient of the cell at TT
SLOPE_TOLERANCE = 0.03
DELAY_TOLERANCE = 0.10

SS_COLD = ngspice.Corner("ss", -40.0, "high", "high")

FIRST_FRAME_MISS = "lysro:miss:adc_first_frame"


@pytest.fixture
def write_adc(tmp_path):
    """Write the converter's design with some lines replaced, and return its path."""
    def make(*replacements, name="case.toml"):
        return replaced_copy(ADC_DESIGN.read_text(), tmp_path, replacements, name)
    return make


@pytest.fixture
def converter():
    return dataclasses.replace(adc_design.load(ADC_DESIGN), sizes=SIZES)


def run_lysro(*arguments):
    return subprocess.run([sys.executable, "-m", "lysro", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def test_default_design_reads():
    converter = adc_design.load(ADC_DESIGN)
    assert converter.target.codes == 256
    assert converter.target.period == pytest.approx(1 / 261e6)
    assert converter.comparator.tails == (2, 4, 6, 8, 10, 12, 16)
    assert converter.wiring.nets()["O1"] == pytest.approx(9.5e-15)
    assert adc_design.is_converter(ADC_DESIGN)
    assert not adc_design.is_converter(ROOT / "designs" / "rosc7.toml")


@pytest.mark.parametrize("old, new, message", [
    ("bits          = 8", "bits          = 1", "'bits' must lie from 2"),
    ("bits          = 8", "bits          = 13", "'bits' must lie from 2"),
    ("bits          = 8", "bits          = 8.0", "'bits' must be a whole number"),
    ("input_span    = 0.512", "input_span    = 1.8", "above the supply"),
    ("clock_mhz     = 261.0", "clock_mhz     = 199.0", "slower than the slowest clock"),
    ("tails  = [2, 4, 6, 8, 10, 12, 16]", "tails  = [2, 3]", "must be even counts"),
    ("tails  = [2, 4, 6, 8, 10, 12, 16]", "tails  = [4, 2]", "must be even counts"),
    ("tails  = [2, 4, 6, 8, 10, 12, 16]", "tails  = []", "'tails' must be a list"),
    ("o1_ff   = 9.5", "o1_ff   = -0.1", "'o1_ff' must be zero or more"),
    ("ramp_ff = 133.1", "ramp_ff = \"133\"", "'ramp_ff' must be a number"),
    ("out_ff  = 22.3", "out_ff  = 22.3\nbus_ff  = 1.0", "unknown key(s) bus_ff"),
    ("[wiring]", "[wires]", "unknown key(s) wires"),
    ("capacitors     = 2", "capacitors     = 0", "'capacitors' must be at least 1"),
    ("reset          = {w = 1.0, l = 0.35}", "reset          = {w = 1.0, l = 0.3}",
     "outside the lvt models"),
    ("lead_frames          = 2", "lead_frames          = 2\nspare = 1", "unknown key(s) spare"),
    ("[bench]", "[benches]", "unknown key(s) benches"),
])
def test_design_file_refusals(write_adc, old, new, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        adc_design.load(write_adc((old, new)))


def test_bad_design_file_exits_with_one_line_and_writes_nothing(write_adc, tmp_path):
    path = write_adc(("bits          = 8", "bits          = 1"))
    result = run_lysro("size", path, "--build", tmp_path / "build")
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "'bits' must lie from 2" in result.stderr
    assert not (tmp_path / "build").exists()


def test_converter_takes_no_simulate_step(tmp_path):
    result = run_lysro("simulate", ADC_DESIGN, "--build", tmp_path / "build")
    assert result.returncode == 2
    assert "nothing to build for a converter" in result.stderr


def test_ring_takes_no_corners_step(tmp_path):
    result = run_lysro("corners", ROOT / "designs" / "rosc7.toml", "--build", tmp_path / "build")
    assert result.returncode == 2
    assert "the step 'corners' is a converter's only" in result.stderr


def test_sizes_file_of_another_version_is_refused(adc_sized, write_adc, tmp_path):
    build, record, _ = adc_sized
    path = write_adc(("end_clocks           = 8", "end_clocks           = 9"), name="adc8.toml")
    with pytest.raises(DesignError, match="another version"):
        adc_sizer.sized(adc_design.load(path), build)
    with pytest.raises(DesignError, match="is missing"):
        adc_sizer.sized(adc_design.load(path), tmp_path / "empty")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_cell_holds_kit_devices_only(converter):
    lines = adc_netlist.cell_lines(converter)
    body = [line for line in lines if line and not line.startswith(("*", "."))]
    assert lines[4] == ".subckt lysro_adc VDD VSS AIN RST OUT"
    kit = re.compile(r"^X\w+ .* sky130_fd_pr__(nfet_01v8_lvt|pfet_01v8_lvt|res_xhigh_po|"
                     r"cap_mim_m3_1) ")
    assert body and all(kit.match(line) for line in body), body


def test_cell_counts_follow_the_sizes(converter):
    text = "\n".join(adc_netlist.cell_lines(converter))
    assert len(re.findall(r"^XTL\d+ TAIL PB VDD VDD", text, re.MULTILINE)) == 12
    assert len(re.findall(r"^XGP\d+ O2 PB VDD VDD", text, re.MULTILINE)) == 6
    assert len(re.findall(r"^XRC\d+ RAMP VSS .* W=22.215 L=22.215", text, re.MULTILINE)) == 2
    assert re.search(r"^XRS1 RX PB VDD VDD \S+ W=4.855 L=1 ", text, re.MULTILINE)
    assert re.search(r"^XRR1 RAMP RST VSS VSS ", text, re.MULTILINE)
    for start_up in ("XSP1 SU VSS VDD VDD", "XSS1 SU NB VSS VSS", "XSK1 PB SU VSS VSS"):
        assert start_up in text


def test_unsized_cell_is_refused():
    with pytest.raises(ValueError, match="not sized yet"):
        adc_netlist.cell_lines(adc_design.load(ADC_DESIGN))


# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

def test_start_clocks_at_the_edges():
    period = 4e-9
    assert adc_sizer.start_clocks(2.49 * period, period) == 2
    assert adc_sizer.start_clocks(2.51 * period, period) == 3
    assert adc_sizer.start_clocks(0.0, period) == 0


def test_count_of_the_lowest_input_is_code_zero(converter):
    # Frames start a clock in. The shift register samples the run signal on
    # the falling edges at whole periods, and the counter counts the rising
    # edges at (n + 1/2) T from the one after its last stage rises.
    timing = adc_bench.plan(converter, SLOPE)
    period, reset = timing.period, converter.bench.reset_clocks
    assert timing.reset == pytest.approx((1 + reset) * period)
    for release_to_trip in (100e-9, 263.1e-9, 300e-9):
        start = adc_sizer.start_clocks(release_to_trip, period)
        trip = timing.reset + release_to_trip
        first_counted = (1 + reset + start + 0.5) * period
        assert first_counted - period < trip <= first_counted


def test_plan_sweeps_past_both_ends(converter):
    timing = adc_bench.plan(converter, SLOPE)
    width = equations.code_width(SLOPE, timing.period)
    bench = converter.bench
    assert timing.conversions == bench.conversions_per_code * (256 + 2 * bench.margin_codes)
    assert (timing.high - timing.low) / timing.conversions == pytest.approx(
        width / bench.conversions_per_code)
    assert timing.low == pytest.approx(converter.target.input_low - bench.margin_codes * width)
    assert timing.frame == pytest.approx(SIZES.frame_clocks / 261e6)
    assert timing.latch < timing.frame < timing.reset + timing.frame
    assert timing.stop == pytest.approx(timing.end + timing.frame)


def test_corner_sweep_by_hand(converter):
    low, high = adc_bench.corner_sweep(converter, SLOPE)
    width = SLOPE / 261e6
    zero_top = SLOPE * (SIZES.start_clocks + 0.5) / 261e6
    assert zero_top == pytest.approx(0.106513, rel=1e-5)
    assert low == pytest.approx(zero_top - 17 * width)
    assert high - low == pytest.approx(288 * width)
    # At the TT slope, code 0 ends within a comparator delay of the sizer's
    # placement, the lowest input and one code width
    top_tt = converter.target.input_low + width
    assert 0 < zero_top - top_tt < SLOPE * 20e-9
    # Half the slope halves the sweep's levels
    slow = adc_bench.corner_sweep(converter, SLOPE / 2)
    assert slow == pytest.approx((low / 2, high / 2))


def test_corner_deck_names_its_corner(converter, tmp_path):
    path = adc_bench.write_corner(converter, tmp_path, "ss_cold", 0.2e6)
    text = path.read_text()
    assert path.name == "conversion_ss_cold.sp"
    assert text.startswith("* conversion_ss_cold.sp: lysro_adc at the slope of ss_cold")
    assert "generated by python -m lysro corners" in text
    assert "over 1728 conversions" in text


def test_deck_follows_the_design(converter):
    text = "\n".join(adc_bench.deck_lines(converter, adc_bench.plan(converter, SLOPE)))
    assert text.splitlines()[0].startswith("* conversion.sp")
    assert "freq_array=[261000000 261000000]" in text
    assert len(re.findall(r"^as\d+ ", text, re.MULTILINE)) == SIZES.start_clocks
    assert len(re.findall(r"^at\d+ high ", text, re.MULTILINE)) == 8
    assert f"agate [clk s{SIZES.start_clocks} tripb notfull]" in text
    assert re.findall(r"\{[^}]*\}", text) and set(re.findall(r"\{[^}]*\}", text)) <= {
        "{vdd}", "{vdd/2}"}
    assert "wrdata codes.txt v(code) v(mark)" in text


# ------------------------------------------------------------------------------
# Sizer against ngspice
# ------------------------------------------------------------------------------

def test_sizer_prints_its_figures(adc_sized):
    _, record, printed = adc_sized
    for label in ("ramp slope", "conversion", "comparator delay", "delay spread",
                  "ramp start", "counter start"):
        assert label in printed
    predicted = record["predicted"]
    assert predicted["slope_v_us"] == pytest.approx(
        predicted["current_ua"] / predicted["capacitance_pf"], rel=1e-9)
    assert predicted["spread_ns"] < 0.5 * 1e3 / 261.0
    assert predicted["start_needed_mv"] < predicted["start_mv"]

    # The beta multiplier's current falls at ss_cold and rises at ff_hot
    corners = predicted["slope_corners_v_us"]
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert corners["tt"] == pytest.approx(predicted["slope_v_us"], rel=1e-6)
    assert corners["ss_cold"] < corners["tt"] < corners["ff_hot"]


def _cell_transient(converter, low, top, folder, extracted=None):
    """Slope of the ramp and the delay at two inputs, from the cell itself:
    the schematic with the design file's wiring, or an extracted netlist."""
    vdd = converter.target.vdd
    stop = top / SLOPE + 400e-9
    body = "\n".join([
        f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0",
        f"Vrst RST 0 pwl(0 {vdd:g} 50n {vdd:g} 50.05n 0)",
        f"Vlow LOW 0 {low:.6g}", f"Vtop TOP 0 {top:.6g}",
        "Xlow VDD VSS LOW RST OUTLOW lysro_adc",
        "Xtop VDD VSS TOP RST OUTTOP lysro_adc",
        f".tran 0.1n {stop:.6g} 0 0.1n",
        ".control", "run",
        "meas tran t_a when v(xtop.ramp)=0.15 rise=1",
        "meas tran t_b when v(xtop.ramp)=0.45 rise=1",
        "let slope = 0.3 / (t_b - t_a)",
        f"meas tran cross_low when v(xlow.ramp)={low:.6g} rise=1",
        f"meas tran out_low when v(outlow)={vdd / 2:g} rise=1",
        f"meas tran cross_top when v(xtop.ramp)={top:.6g} rise=1",
        f"meas tran out_top when v(outtop)={vdd / 2:g} rise=1",
        "let delay_low = out_low - cross_low",
        "let delay_top = out_top - cross_top",
        "print slope delay_low delay_top", ".endc"])
    cell = folder / "lysro_adc.spice"
    if extracted is None:
        # The schematic with the design file's wiring, as the sizer takes it
        lines = adc_netlist.cell_lines(converter)
        end = lines.index(".ends")
        wiring = [f"Cwire_RAMP RAMP VSS {converter.wiring.ramp_ff * 1e-15:.6g}",
                  *adc_sizer.wiring_lines(converter)]
        cell.write_text("\n".join(lines[:end] + wiring + lines[end:]))
    else:
        cell.write_text(Path(extracted).read_text())
    job = ngspice.Run("cell", body, ("slope", "delay_low", "delay_top"), includes=(cell,))
    return ngspice.run(job, folder)


def test_sizer_slope_and_delay_against_the_cell(adc_sized, tmp_path):
    build, record, _ = adc_sized
    converter = adc_sizer.sized(adc_design.load(ADC_DESIGN), build)
    predicted = record["predicted"]
    levels = predicted["levels_v"]
    measured = _cell_transient(converter, levels["low"], levels["top"], tmp_path)
    assert measured["slope"] * 1e-6 == pytest.approx(predicted["slope_v_us"],
                                                     rel=SLOPE_TOLERANCE)
    assert measured["delay_low"] * 1e9 == pytest.approx(predicted["delay_ns"]["low"],
                                                        rel=DELAY_TOLERANCE)
    assert measured["delay_top"] * 1e9 == pytest.approx(predicted["delay_ns"]["top"],
                                                        rel=DELAY_TOLERANCE)


def test_sizer_takes_the_wiring_into_the_ramp(adc_sized):
    _, record, printed = adc_sized
    predicted = record["predicted"]
    converter = adc_design.load(ADC_DESIGN)
    assert predicted["wiring_pf"] == pytest.approx(converter.wiring.ramp_ff * 1e-3)
    # The capacitors give the design's 2 pF within the MIM side's grid step,
    # and the wiring comes on top
    mim = predicted["capacitance_pf"] - predicted["wiring_pf"]
    assert mim == pytest.approx(converter.ramp.capacitance_pf, rel=0.005)
    assert "133.1 fF of wiring" in printed


def test_delay_bench_loads_the_comparator_nets(converter):
    text = adc_sizer.delay_run(converter, 12, SLOPE, 0.3).body
    for net, value in (("O1", 9.5e-15), ("O2", 24.7e-15), ("OUT", 22.3e-15)):
        assert f"Cwire_{net} {net} VSS {value:.6g}" in text


def test_next_width_in_proportion_then_along_the_line():
    assert adc_sizer.next_width([(4.0, 1.0e-6)], 2.0e-6) == pytest.approx(8.0)
    # Line through the last two, in either order of the widths
    assert adc_sizer.next_width([(4.0, 1.0e-6), (5.0, 1.2e-6)], 1.3e-6) == pytest.approx(5.5)
    assert adc_sizer.next_width([(5.0, 1.2e-6), (4.0, 1.0e-6)], 1.3e-6) == pytest.approx(5.5)
    # Only the last two count
    assert adc_sizer.next_width([(1.0, 9e-6), (4.0, 1.0e-6), (5.0, 1.2e-6)],
                                1.3e-6) == pytest.approx(5.5)
    # Equal currents give no line, so the step is in proportion
    assert adc_sizer.next_width([(4.0, 1.0e-6), (5.0, 1.0e-6)], 1.1e-6) == pytest.approx(5.5)


def test_start_below_the_lowest_input_at_its_limit():
    needed = adc_sizer.start_needed(0.4e6, 12e-9, 10e-3)
    assert needed == pytest.approx(0.4e6 * 12e-9 + 3 * 10e-3)
    adc_sizer.check_start(needed + 1e-6, needed)
    for low in (needed, needed - 1e-6):
        with pytest.raises(adc_sizer.SizingError, match="below the lowest input, not more"):
            adc_sizer.check_start(low, needed)


def test_delay_spread_at_its_limit():
    period = 4e-9
    assert adc_sizer.spread_fits(2e-9 - 1e-12, period)
    assert not adc_sizer.spread_fits(2e-9, period)
    assert not adc_sizer.spread_fits(2e-9 + 1e-12, period)


@pytest.mark.parametrize("spreads, chosen", [
    ({2: 2.5e-9, 4: 1.5e-9, 6: 1.0e-9}, 4),
    ({2: 1.0e-9, 4: 1.5e-9, 6: 2.5e-9}, 2),
    ({2: 2.5e-9, 4: 2.1e-9, 6: 1.9e-9}, 6),
])
def test_least_tail_is_the_first_that_fits(spreads, chosen):
    tail, delays, tried = adc_sizer.least_tail(
        tuple(spreads), lambda count: {"low": 10e-9, "top": 10e-9 + spreads[count]}, 4e-9)
    assert tail == chosen
    assert delays["top"] - delays["low"] == pytest.approx(spreads[chosen])
    assert list(tried) == [count for count in spreads if count <= chosen]


def test_least_tail_refuses_when_none_fits():
    with pytest.raises(adc_sizer.SizingError, match="with 6 tail units"):
        adc_sizer.least_tail((2, 6), lambda count: {"low": 0.0, "top": 3e-9}, 4e-9)


def test_sizer_refuses_a_comparator_too_slow_for_the_range(write_adc, tmp_path):
    path = write_adc(("tails  = [2, 4, 6, 8, 10, 12, 16]", "tails  = [2]"))
    result = run_lysro("size", path, "--build", tmp_path / "build")
    assert result.returncode == 2
    assert "delay varies by" in result.stderr and "with 2 tail units" in result.stderr
    assert not (tmp_path / "build" / "case" / "sizes.json").exists()


# ------------------------------------------------------------------------------
# Bench settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, vdd", [(ngspice.TT, 1.8), (SS_COLD, 1.62)])
def test_first_conversion_is_settled(converter, tmp_path, corner, vdd):
    """Five conversions of one input from the operating point trip the
    comparator at one time after their release, within a tenth of a clock.
    The first starts from the operating point, where the comparator has not
    tripped before, and trips early; it is one of the bench's lead frames,
    which are not counted, and while it misses the check the miss stays
    listed."""
    # Near the bottom of the range, which the slower ramp at ss_cold reaches too
    level = converter.target.input_low + 20 * equations.code_width(SLOPE, 1 / 261e6)
    timing = adc_bench.plan(converter, SLOPE, low=level, high=level, conversions=3)
    frames = 5
    measures = [f"meas tran trip{frame} when v(out)={vdd / 2:g} rise={frame}"
                for frame in range(1, frames + 1)]
    measures += [f"let late{frame} = trip{frame} - "
                 f"{timing.reset + (frame - 1) * timing.frame:.9g}"
                 for frame in range(1, frames + 1)]
    measures.append(f"meas tran code find v(code) at={timing.stop - timing.period:.9g}")
    measures.append("print " + " ".join(f"late{frame}" for frame in range(1, frames + 1)))
    lines = adc_bench.deck_lines(converter, timing, saved=("v(out)",), measures=measures,
                                 rows=False)
    body = "\n".join([f".param vdd={vdd:g}", *(line for line in lines[1:] if line != ".end")])
    cell = tmp_path / "lysro_adc.spice"
    cell.write_text("\n".join(adc_netlist.cell_lines(converter)))
    figures = ("code", *(f"late{frame}" for frame in range(1, frames + 1)))
    job = ngspice.Run("settled", body, figures, corner, includes=(cell,))
    late = ngspice.run(job, tmp_path)
    assert converter.bench.lead_frames >= 1
    for frame in range(2, frames):
        assert abs(late[f"late{frame}"] - late[f"late{frames}"]) < 0.1 * timing.period, late
    early = (late[f"late{frames}"] - late["late1"]) / timing.period
    print(f"first frame {early:.2f} clock early")
    if abs(early) < 0.1:
        assert FIRST_FRAME_MISS not in pending_keys(), (f"the first frame is settled, so "
                                                         f"{FIRST_FRAME_MISS} must go")
    else:
        assert FIRST_FRAME_MISS in pending_keys(), (f"the first frame trips {early:.2f} clock "
                                                     f"early and {FIRST_FRAME_MISS} is not listed")
    assert 10 < late["code"] < 245
