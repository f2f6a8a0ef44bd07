# ==============================================================================
# adc_sizer.py           Converter sizes from the clock and range
# ==============================================================================

import dataclasses
import json
import math
from pathlib import Path

from . import equations, mismatch, ngspice, passives
from .adc_design import AdcSizes
from .adc_netlist import comparator_lines, ramp_lines
from .design import GRID, LVT_MIN_WIDTH, DesignError
from .netlist import NFET, PFET, bias_lines, startup_lines
from .sizer import SizingError, read_sizes, stamp

# The bench releases the ramp on a falling edge of the clock, half a period
# after a rising one, and the counter counts the rising edges after its start
RELEASE_PHASE = 0.5

# The comparator's delay may vary by this share of a clock over the range
SPREAD_SHARE = 0.5

# The source's current against the ramp's, and the widths tried for it. The
# current is not proportional to the width, because the kit's models are
# binned in width.
CURRENT_TOLERANCE = 0.005
WIDTH_STEPS       = 6

# Offset taken against the ramp's start below the lowest input, in sigmas
OFFSET_SIGMAS = 3

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "adc.limits.toml"

# Ideal ramp of the delay runs, from VSS to this long past the input
AFTER = 300e-9
STEP  = 0.1e-9


# ------------------------------------------------------------------------------
# Benches of the sizer
# ------------------------------------------------------------------------------

def _rails(vdd):
    return [f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0"]


def wiring_lines(converter):
    """The drawn cell's wiring capacitance on the comparator's nets, which the
    sizer's delay benches add to the schematic."""
    return [f"Cwire_{net} {net} VSS {value:.6g}"
            for net, value in converter.wiring.nets().items()]


def _model(instance, model):
    return f"@m.{instance.lower()}.m{model}"


def operating_run(converter, source_w, tail, level, name="operating", corner=ngspice.TT,
                  vdd=None):
    """Unit and ramp source currents with RAMP held at level, and the pair's
    and mirror's gm with the comparator balanced there."""
    figures = [("i_unit", f"abs({_model('XBD1', PFET)}[id])"),
               ("i_source", f"abs({_model('XRS1', PFET)}[id])"),
               ("gm_pair", f"{_model('XIA1', PFET)}[gm]"),
               ("gm_mirror", f"{_model('XLO1', NFET)}[gm]")]
    body = _rails(vdd or converter.target.vdd) + [f"Vramp RAMP 0 {level:.6g}",
                                            f"Vain AIN 0 {level:.6g}", "Vrst RST 0 0"]
    body += bias_lines(converter.bias, "VDD")
    body += startup_lines(converter.startup, "VDD")
    body += ramp_lines(converter, source_w, passives.MIN_SIDE)
    body += comparator_lines(converter, tail)
    body += [".control", "op"]
    body += [f"let {figure} = {expression}" for figure, expression in figures]
    body += ["print " + " ".join(figure for figure, _ in figures), ".endc"]
    return ngspice.Run(name, "\n".join(body), tuple(figure for figure, _ in figures), corner)


def delay_run(converter, tail, slope, level, name="delay"):
    """Comparator alone on an ideal ramp from VSS at slope: the time from the
    ramp passing AIN at level until OUT passes half the supply."""
    vdd = converter.target.vdd
    crossing = level / slope
    stop = crossing + AFTER
    body = _rails(vdd) + [f"Vramp RAMP 0 pwl(0 0 {stop:.6g} {slope * stop:.6g})",
                          f"Vain AIN 0 {level:.6g}"]
    body += bias_lines(converter.bias, "VDD")
    body += startup_lines(converter.startup, "VDD")
    body += comparator_lines(converter, tail)
    body += wiring_lines(converter)
    body += [f".tran {STEP:g} {stop:.6g} 0 {STEP:g}",
             ".control", "run",
             f"meas tran t_out when v(out)={vdd / 2:g} rise=1",
             f"let delay = t_out - {crossing:.9g}",
             "print delay", ".endc"]
    return ngspice.Run(name, "\n".join(body), ("delay",))


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def next_width(tried, current):
    """The next source width for current from the (width, current) pairs
    tried: in proportion after the first, then along the line through the
    last two, since the current is not proportional to the width."""
    width, carried = tried[-1]
    if len(tried) > 1:
        before, carried_before = tried[-2]
        if carried != carried_before:
            return width + (current - carried) * (width - before) / (carried - carried_before)
    return width * current / carried


def range_levels(target, slope):
    """Lowest input, middle and top of the codes at the bench's clock."""
    width = equations.code_width(slope, target.period)
    top = target.input_low + target.codes * width
    return {"low": target.input_low, "middle": (target.input_low + top) / 2, "top": top}


def start_clocks(release_to_trip, period):
    """Clocks from the ramp's release to the counter's start that put the
    comparator's trip for the lowest input into code 0."""
    return math.floor(RELEASE_PHASE + release_to_trip / period)


def spread_fits(spread, period):
    """Whether a delay spread leaves the codes' edges within half a clock."""
    return spread < SPREAD_SHARE * period


def least_tail(tails, delays_of, period):
    """The first of the tail counts whose delays, from delays_of(count), vary
    by under SPREAD_SHARE of a clock, with those delays and the spread of each
    count tried."""
    tried = {}
    for tail in tails:
        delays = delays_of(tail)
        tried[tail] = max(delays.values()) - min(delays.values())
        if spread_fits(tried[tail], period):
            return tail, delays, tried
    raise SizingError(f"the comparator's delay varies by {tried[tail] * 1e9:.2f} ns over the "
                      f"input range with {tail} tail units, more than {SPREAD_SHARE:g} of the "
                      f"{period * 1e9:.3f} ns clock")


def start_needed(slope, worst_delay, offset):
    """Least start of the ramp below the lowest input, in V."""
    return slope * worst_delay + OFFSET_SIGMAS * offset


def check_start(low, needed):
    if not low > needed:
        raise SizingError(f"the ramp starts {low * 1e3:.1f} mV below the lowest input, not "
                          f"more than the {needed * 1e3:.1f} mV of the slope times the worst "
                          f"delay and {OFFSET_SIGMAS} sigma of offset")


def _width(value):
    return round(round(value / GRID) * GRID, 4)


def _delays(converter, tail, slope, levels, folder):
    jobs = {name: delay_run(converter, tail, slope, level, f"delay_{tail}_{name}")
            for name, level in levels.items()}
    results = ngspice.run_all(jobs.values(), folder)
    return {name: results[job.name]["delay"] for name, job in jobs.items()}


def size(converter, folder):
    """Derive the converter's sizes and return them with the figures behind them."""
    target, ramp, bench = converter.target, converter.ramp, converter.bench
    comparator = converter.comparator
    folder = Path(folder)
    needed = equations.slope_for(target.input_span, target.bits, target.slow_period)

    # Ramp capacitor, then the source width for its current into the
    # capacitor and the ramp's wiring
    wiring = converter.wiring.ramp_ff * 1e-15
    side = passives.mim_side(ramp.capacitance_pf * 1e-12 / ramp.capacitors, ngspice.TT,
                             folder / "capacitor")
    capacitance = ramp.capacitors * passives.mim_capacitance(side, ngspice.TT,
                                                             folder / "capacitor_sized") + wiring
    current = capacitance * needed
    middle = range_levels(target, needed)["middle"]
    source_w = converter.bias.pfet.w
    tried = []
    for step in range(WIDTH_STEPS):
        sized = ngspice.run(operating_run(converter, source_w, comparator.tails[0], middle,
                                          f"operating_source_{step}"), folder)
        if not sized["i_source"] > 0:
            raise SizingError(f"the ramp source carries no current at W {source_w:g} um")
        if abs(sized["i_source"] / current - 1) < CURRENT_TOLERANCE:
            break
        tried.append((source_w, sized["i_source"]))
        source_w = _width(next_width(tried, current))
        if source_w < LVT_MIN_WIDTH:
            raise SizingError(f"the ramp needs a source of W {source_w:g} um, under the lvt "
                              f"minimum of {LVT_MIN_WIDTH} um, so the ramp capacitor is too "
                              "small")
    else:
        raise SizingError(f"the ramp source gives {sized['i_source'] * 1e6:.4g} uA after "
                          f"{WIDTH_STEPS} widths, not {current * 1e6:.4g} uA")
    slope = equations.ramp_slope(sized["i_source"], capacitance)

    levels = range_levels(target, slope)
    tail, delays, tried = least_tail(
        comparator.tails, lambda count: _delays(converter, count, slope, levels, folder),
        target.period)
    if min(delays.values()) <= 0:
        raise SizingError(f"the comparator trips before the ramp reaches its input "
                          f"(delays {delays})")

    # Offset against the ramp's start below the lowest input
    balanced = ngspice.run(operating_run(converter, source_w, tail, middle, "operating_sized"),
                           folder)
    try:
        kit = mismatch.read_kit(ngspice.library().parent / "continuous")
    except mismatch.MismatchError as error:
        raise SizingError(str(error)) from None
    if not balanced["gm_pair"] > 0 or not balanced["gm_mirror"] > 0:
        raise SizingError(f"the comparator carries no current at its balance (gm "
                          f"{balanced['gm_pair']:.3g} and {balanced['gm_mirror']:.3g} S)")
    gm_ratio = balanced["gm_mirror"] / balanced["gm_pair"]
    offset = math.hypot(mismatch.pair_offset(kit, comparator.input.w, comparator.input.l),
                        mismatch.mirror_offset(kit, comparator.mirror.w, comparator.mirror.l,
                                               gm_ratio))
    needed_start = start_needed(slope, max(delays.values()), offset)
    check_start(target.input_low, needed_start)

    # Slope at the specification's corners, each at its own supply and
    # capacitor corner
    corners = ngspice.project_corners(LIMITS)
    jobs = {name: operating_run(converter, source_w, tail, middle, f"operating_{name}", corner,
                                vdd)
            for name, (corner, vdd) in corners.items()}
    results = ngspice.run_all(jobs.values(), folder)
    corner_slopes = {
        name: results[job.name]["i_source"] / (ramp.capacitors * passives.mim_capacitance(
            side, corners[name][0], folder / f"capacitor_{name}") + wiring)
        for name, job in jobs.items()}

    start = start_clocks(target.input_low / slope + delays["low"], target.period)
    frame = bench.reset_clocks + start + target.codes + bench.end_clocks
    sizes = AdcSizes(source_w=source_w, capacitor_side=side, tail=tail, start_clocks=start,
                     frame_clocks=frame)
    return {
        "sizes":            sizes,
        "capacitance_pf":   capacitance * 1e12,
        "wiring_pf":        wiring * 1e12,
        "unit_ua":          sized["i_unit"] * 1e6,
        "current_ua":       sized["i_source"] * 1e6,
        "slope_v_us":       slope * 1e-6,
        "slope_needed_v_us": needed * 1e-6,
        "lsb_slow_mv":      equations.code_width(slope, target.slow_period) * 1e3,
        "lsb_mv":           equations.code_width(slope, target.period) * 1e3,
        "levels_v":         levels,
        "delay_ns":         {name: value * 1e9 for name, value in delays.items()},
        "spread_ns":        tried[tail] * 1e9,
        "spread_tried_ns":  {str(count): value * 1e9 for count, value in tried.items()},
        "offset_mv":        offset * 1e3,
        "gm_ratio":         gm_ratio,
        "start_mv":         target.input_low * 1e3,
        "start_needed_mv":  needed_start * 1e3,
        "slope_corners_v_us": {name: value * 1e-6 for name, value in corner_slopes.items()},
        "conversion_us":    frame * target.period * 1e6,
        "count_us":         target.codes * target.period * 1e6,
    }


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

SIZE_KEYS = ("source_w", "capacitor_side", "tail", "start_clocks", "frame_clocks")


def sizes_path(converter, build):
    return Path(build) / converter.name / "sizes.json"


def write(converter, figures, build):
    path = sizes_path(converter, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    sizes = figures["sizes"]
    record = {
        "generator": "python -m lysro size",
        "design":    str(converter.path),
        "stamp":     stamp(converter),
        "sizes":     {key: getattr(sizes, key) for key in SIZE_KEYS},
        "predicted": {key: value for key, value in figures.items() if key != "sizes"},
    }
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path


def read_record(converter, build):
    """The sizes file of this converter, refused when it was sized from
    another version of the design file."""
    path = sizes_path(converter, build)
    data = read_sizes(path, converter.path, SIZE_KEYS)
    values = {key: data["sizes"][key] for key in SIZE_KEYS}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{path}: '{key}' must be a positive number, not {value!r}")
    for key in ("tail", "start_clocks", "frame_clocks"):
        if not isinstance(values[key], int):
            raise DesignError(f"{path}: '{key}' must be a whole number, not {values[key]!r}")
    return data


def predicted_slope(converter, build):
    """The sizer's ramp slope in V/s."""
    value = read_record(converter, build).get("predicted", {}).get("slope_v_us")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{sizes_path(converter, build)}: the predicted slope must be a "
                          f"positive number, not {value!r}")
    return value * 1e6


def sized(converter, build):
    sizes = read_record(converter, build)["sizes"]
    return dataclasses.replace(converter, sizes=AdcSizes(**sizes))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(converter, figures):
    target, ramp, sizes = converter.target, converter.ramp, figures["sizes"]
    levels, delays = figures["levels_v"], figures["delay_ns"]
    comparator = converter.comparator
    lines = [
        f"Converter {converter.name}, {target.bits} bits from a {target.vdd:g} V supply, "
        f"clock {target.clock_mhz:g} MHz (slowest {target.slow_clock_ns:g} ns)",
        f"  ramp capacitor     {figures['capacitance_pf']:8.3f} pF, {ramp.capacitors} MIM units "
        f"of side {sizes.capacitor_side:g} um and {figures['wiring_pf'] * 1e3:.1f} fF of wiring",
        f"  ramp source        W {sizes.source_w:g} um L {ramp.source_l:g} um, "
        f"{figures['current_ua']:.3f} uA (bias unit {figures['unit_ua']:.3f} uA)",
        f"  comparator         {sizes.tail} tail units, {sizes.load} load units, pair "
        f"W {comparator.input.w:g} L {comparator.input.l:g} um, mirror "
        f"W {comparator.mirror.w:g} L {comparator.mirror.l:g} um",
        "Predicted at TT",
        f"  ramp slope         {figures['slope_v_us']:8.4f} V/us "
        f"(needs {figures['slope_needed_v_us']:.4f} V/us for one LSB a slow clock)",
        f"  LSB                {figures['lsb_mv']:8.4f} mV at the clock, "
        f"{figures['lsb_slow_mv']:.4f} mV at the slow clock",
        f"  codes 0 to {target.codes - 1:<4d}    {levels['low']:8.4f} to {levels['top']:.4f} V "
        "at the clock",
        f"  comparator delay   {delays['low']:8.2f} ns at {levels['low']:.3f} V, "
        f"{delays['middle']:.2f} ns at {levels['middle']:.3f} V, {delays['top']:.2f} ns at "
        f"{levels['top']:.3f} V",
        f"  delay spread       {figures['spread_ns']:8.3f} ns (under "
        f"{SPREAD_SHARE * target.period * 1e9:.3f} ns, half a clock)",
        f"  offset             {figures['offset_mv']:8.3f} mV sigma "
        f"(gm ratio {figures['gm_ratio']:.3f})",
        f"  ramp start         {figures['start_mv']:8.2f} mV below the lowest input "
        f"(needs over {figures['start_needed_mv']:.2f} mV, slope x worst delay + "
        f"{OFFSET_SIGMAS} sigma)",
        f"  counter start      {sizes.start_clocks:8d} clocks after the ramp's release",
        f"  conversion         {figures['conversion_us']:8.4f} us, {sizes.frame_clocks} clocks "
        f"({figures['count_us']:.4f} us counting)",
        "Ramp slope at the corners of the specification",
    ]
    lines += [f"  {name:18s} {value:8.4f} V/us"
              for name, value in figures["slope_corners_v_us"].items()]
    return "\n".join(lines)
