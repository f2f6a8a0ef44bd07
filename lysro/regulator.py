# ==============================================================================
# regulator.py           Regulator sizes from the loop targets
# ==============================================================================

import dataclasses
import math
from pathlib import Path

from . import equations, mismatch, netlist, ngspice, passives
from .design import GRID, XHIGH_PO_WIDTHS, RegulatorSizes, with_sizes
from .sizer import SizingError

# Amplifier load lengths tried for the gain, shortest first, in um
GAIN_LENGTHS = (0.5, 1.0, 2.0, 4.0)

# Standing current. The VREG pole with no ring sits at POLE_FACTOR times the
# loop's unity gain at HOT and high capacitance. Weak inversion gives
# g = I / U_T, and the current is doubled for moderate inversion (DR1).
POLE_FACTOR    = 3
MODERATE       = 2
STANDING_FLOOR = 15e-6
HOT            = 125.0
BOLTZMANN      = 8.617333262e-5     # k/q, V/K

# Largest VREG error of a sizing run's operating point, as a fraction
VREG_TOLERANCE = 0.01

# Temperature coefficients of the xhigh_po body in the kit's model, tc1 as
# TC1_BASE + TC1_SHEET * sheet resistance, about TNOM. ngspice drops them
# because the body is an expression, so the sizer applies them itself.
TC1_BASE  = -1.47e-3
TC1_SHEET = -5e-7
TC2       = 2.7e-6
TNOM      = 25.0
SHEET     = {"nominal": 2000.0, "high": 2300.0, "low": 1700.0}

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "rosc.limits.toml"
TT_VIN = 1.8

# Mismatch sizing. The areas are sized for MARGIN of the budget, so that the
# gm ratio measured at the final sizes still leaves the sum within it. Widths
# and lengths are rounded up to STEP, which keeps each of two fingers on grid.
MARGIN     = 0.95
ITERATIONS = 4
STEP       = 2 * GRID


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15)


def standing_current(ugf, capacitance):
    """(least standing current, weak-inversion figure) for a VREG pole at
    POLE_FACTOR times ugf on this capacitance at HOT."""
    weak = 2 * math.pi * POLE_FACTOR * ugf * capacitance * thermal_voltage(HOT)
    return max(STANDING_FLOOR, MODERATE * weak), weak


def resistor_drift(temp, res="nominal"):
    """Factor by which the kit's xhigh_po model scales its body at temp,
    which ngspice leaves out."""
    delta = temp - TNOM
    return 1 + (TC1_BASE + TC1_SHEET * SHEET[res]) * delta + TC2 * delta ** 2


# ------------------------------------------------------------------------------
# Benches of the sizer
# ------------------------------------------------------------------------------

def _fet_current(instance, model):
    return f"@m.xldo.{instance.lower()}.m{model}[id]"


def gain_run(name, corner=ngspice.TT, vin=TT_VIN):
    """Open-loop DC gain of the amplifier, FB to GATE. The loop is closed at DC
    by a large inductor in the SENSE line and driven at AC through a large
    capacitor."""
    body = "\n".join([
        f"Vin VIN 0 {vin:g}",
        "Vref VREF 0 0.6",
        "Xldo VIN 0 VREF VREG SENSE lysro_ldo",
        "Lbreak VREG SENSE 1e9",
        "Cinject SENSE INJECT 1",
        "Vinject INJECT 0 0 ac 1",
        ".options gminsteps=0 noopiter",
        ".control",
        "ac dec 10 1 100",
        "let gain = vdb(xldo.gate) - vdb(xldo.fb)",
        "meas ac gain_db find gain at=10",
        ".endc",
    ])
    return ngspice.Run(name, body, ("gain_db",), corner)


def no_ring_op(vin, figures):
    """Deck body of an operating point of lysro_ldo with no ring and VREG on
    SENSE, printing each (name, expression) of figures."""
    lines = [f"Vin VIN 0 {vin:g}",
             "Vref VREF 0 0.6",
             "Xldo VIN 0 VREF VREG VREG lysro_ldo",
             # Source stepping only, because gmin stepping can settle on a false
             # point with the xhigh_po bodies
             ".options gminsteps=0 noopiter",
             ".control",
             "op"]
    lines += [f"let {name} = {expression}" for name, expression in figures]
    lines += ["print " + " ".join(name for name, _ in figures), ".endc"]
    return "\n".join(lines)


def gm_run(name, corner, vin):
    """Transconductance of the pair and of the mirror device on the output side."""
    figures = [("gm_pair", f"@m.xldo.xir1.m{netlist.PFET}[gm]"),
               ("gm_mirror", f"@m.xldo.xlo1.m{netlist.NFET}[gm]"),
               ("v_reg", "v(vreg)")]
    return ngspice.Run(name, no_ring_op(vin, figures), tuple(name for name, _ in figures), corner)


def standing_run(name, regulator, corner, vin):
    """Follower, sink and bias unit currents."""
    passes = " + ".join(_fet_current(f"XPS{index}", netlist.NATIVE)
                        for index in range(1, regulator.pass_fet.count + 1))
    figures = [("i_pass", passes),
               ("i_sink", _fet_current("XSN1", netlist.NFET)),
               ("i_unit", _fet_current("XBN1", netlist.NFET)),
               ("v_reg", "v(vreg)"),
               ("v_gate", "v(xldo.gate)")]
    return ngspice.Run(name, no_ring_op(vin, figures), tuple(name for name, _ in figures), corner)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def _cells(design, sizes, folder):
    trial = dataclasses.replace(design, regulator=with_sizes(design.regulator, sizes))
    path = Path(folder) / "lysro_ldo.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(netlist.ldo_lines(trial)))
    return (path,)


def _capacitors(regulator, folder):
    """Capacitor sides, and the filter's resistance and capacitance."""
    amplifier, decoupling = regulator.amplifier, regulator.decoupling
    filter_ = regulator.filter
    resistance = passives.resistance(filter_.count, filter_.unit.w, filter_.unit.l, ngspice.TT,
                                     folder / "filter_r")
    capacitance = equations.rc_capacitance(resistance, regulator.filter_khz * 1e3)
    return {
        "compensation_side": passives.mim_side(amplifier.compensation_pf * 1e-12, ngspice.TT,
                                               folder / "compensation"),
        "decoupling_side":   passives.mim_side(decoupling.capacitance_pf * 1e-12
                                               / decoupling.count, ngspice.TT,
                                               folder / "decoupling"),
        "filter_side":       passives.mim_side(capacitance / filter_.capacitors, ngspice.TT,
                                               folder / "filter_c"),
    }, resistance


def _gains(design, sizes, corners, folder):
    """Amplifier gain at every corner, in dB, for these sizes."""
    cells = _cells(design, sizes, folder / f"cells_{sizes.load_l:g}")
    jobs = {name: dataclasses.replace(gain_run(f"gain_{sizes.load_l:g}_{name}", corner, vin),
                                      includes=cells)
            for name, (corner, vin) in corners.items()}
    results = ngspice.run_all(jobs.values(), folder)
    return {name: results[job.name]["gain_db"] for name, job in jobs.items()}


def _gain_length(design, sizes_at, corners, folder):
    """Shortest load length whose amplifier gain meets V_ref/error at every
    corner, with its sizes from sizes_at(length) and the least gain (corner,
    dB) of each length tried."""
    regulator = design.regulator
    needed = equations.gain_for_error(regulator.vref, regulator.error_mv * 1e-3)
    least = {}
    for length in GAIN_LENGTHS:
        sizes = sizes_at(length)
        gains = _gains(design, sizes, corners, folder)
        least[length] = min(gains.items(), key=lambda item: item[1])
        if equations.gain_from_db(least[length][1]) >= needed:
            return length, sizes, least
    best = least[GAIN_LENGTHS[-1]]
    raise SizingError(f"the amplifier reaches {best[1]:.1f} dB at {best[0]} with load L "
                      f"{GAIN_LENGTHS[-1]} um, under the {equations.gain_to_db(needed):.1f} dB "
                      f"that an error of {regulator.error_mv:g} mV needs")


def _gm_ratio(design, sizes, corner, vin, folder, tag):
    run = gm_run(tag, corner, vin)
    job = dataclasses.replace(run, includes=_cells(design, sizes, folder / tag))
    value = ngspice.run(job, folder)
    if not value["gm_pair"] > 0 or not value["gm_mirror"] > 0:
        raise SizingError(f"the amplifier carries no current at the mismatch corner "
                          f"(gm {value['gm_pair']:.3g} and {value['gm_mirror']:.3g} S)")
    return value["gm_mirror"] / value["gm_pair"]


def _up(value):
    return round(math.ceil(value / STEP - 1e-6) * STEP, 6)


def _divider_unit(design, kit, sigma):
    """Narrowest kit width, at the design file's squares, whose unit area
    leaves the divider a relative VREG sigma of at most sigma."""
    divider = design.regulator.divider
    area = mismatch.divider_area(kit, sigma, divider.top, divider.bottom)
    squares = divider.unit.l / divider.unit.w
    for width in XHIGH_PO_WIDTHS:
        if width < divider.unit.w - 1e-9:
            continue
        length = max(divider.unit.l, _up(width * squares))
        if width * length >= area:
            return width, length
    raise SizingError(f"the divider needs units of {area:.1f} um2, more than the widest kit "
                      f"width of {XHIGH_PO_WIDTHS[-1]:g} um gives at {squares:.2f} squares")


def _offset_sizes(design, base, kit, offset, budget_corner, folder):
    """Pair and mirror widths at the base's load length whose input offset is
    at most offset, with the gm ratio measured at the final widths."""
    amplifier = design.regulator.amplifier
    corner, vin = budget_corner
    sizes = base
    for step in range(ITERATIONS):
        ratio = _gm_ratio(design, sizes, corner, vin, folder, f"gm_{base.load_l:g}_{step}")
        pair_area, mirror_area = mismatch.offset_areas(kit, offset, ratio)
        sizes = dataclasses.replace(
            sizes, input_w=max(amplifier.input.w, _up(pair_area / amplifier.input.l)),
            load_w=max(amplifier.load_w, _up(mirror_area / base.load_l)))
    ratio = _gm_ratio(design, sizes, corner, vin, folder, f"gm_{base.load_l:g}_final")
    return sizes, ratio


def _standing(design, sizes, corners, folder, tag):
    jobs = []
    for name, (corner, vin) in corners.items():
        run = standing_run(f"{tag}_{name}", design.regulator, corner, vin)
        jobs.append(dataclasses.replace(run, includes=_cells(design, sizes,
                                                             folder / run.name)))
    results = ngspice.run_all(jobs, folder)
    values = {name: results[job.name] for name, job in zip(corners, jobs)}
    for name, value in values.items():
        if abs(value["v_reg"] - design.vreg) > VREG_TOLERANCE * design.vreg:
            raise SizingError(f"the regulator with no ring holds VREG at {value['v_reg']:.4g} V "
                              f"at {name}, not {design.vreg:g} V")
    return values


def size(design, folder, limits=LIMITS):
    """Derive the regulator's sizes and return them with the figures behind them."""
    regulator = design.regulator
    folder = Path(folder)
    corners = ngspice.project_corners(limits)
    sides, resistance = _capacitors(regulator, folder)

    # Mismatch budget: the divider's units first, then the offset that is left
    budget = regulator.mismatch
    if budget.corner not in corners:
        raise SizingError(f"the mismatch corner '{budget.corner}' is not a corner of "
                          f"{limits}")
    try:
        kit = mismatch.read_kit(ngspice.library().parent / "continuous")
    except mismatch.MismatchError as error:
        raise SizingError(str(error)) from None
    sigma = budget.vreg_sigma_pct / 100 * design.vreg
    divider = regulator.divider
    unit = _divider_unit(design, kit, MARGIN * sigma * math.sqrt(budget.divider_share)
                         / design.vreg)
    divider_part = design.vreg * mismatch.divider_sigma(kit, *unit, divider.top, divider.bottom)
    gain = 1 / divider.ratio
    offset = math.sqrt((MARGIN * sigma) ** 2 - divider_part ** 2) / gain

    # Pair and mirror sized for the offset at each load length tried
    ratios = {}

    def sizes_at(length):
        base = RegulatorSizes(load_l=length, sink_count=1, **sides, divider_w=unit[0],
                              divider_l=unit[1])
        sizes, ratios[length] = _offset_sizes(design, base, kit, offset,
                                              corners[budget.corner], folder)
        return sizes

    length, sized, gains = _gain_length(design, sizes_at, corners, folder)
    ratio = ratios[length]

    found = mismatch.parts(kit, design.vreg, gain,
                           pair=(sized.input_w, regulator.amplifier.input.l),
                           mirror=(sized.load_w, length), gm_ratio=ratio,
                           unit=unit, top=divider.top, bottom=divider.bottom)
    try:
        mismatch.check(found, sigma)
    except mismatch.MismatchError as error:
        raise SizingError(str(error)) from None

    # Least standing current from the decoupling at high capacitance
    high = ngspice.Corner("tt", HOT, res="high", cap="high")
    decoupling = regulator.decoupling.count * passives.mim_capacitance(
        sides["decoupling_side"], high, folder / "decoupling_high")
    needed, weak = standing_current(regulator.ugf_mhz * 1e6, decoupling)

    # Sink count from the divider's and one unit's current at every corner.
    # Both follow 1/R (the bias is a beta multiplier), so both are scaled by
    # the resistor's drift that ngspice leaves out.
    drift = {name: resistor_drift(corner.temp, corner.res)
             for name, (corner, _) in corners.items()}
    measured = _standing(design, sized, corners, folder, "one_sink")
    count = 1
    for name, value in measured.items():
        divider = (value["i_pass"] - value["i_sink"]) / drift[name]
        count = max(count, math.ceil((needed - divider) / (value["i_unit"] / drift[name])))

    sizes = dataclasses.replace(sized, sink_count=count)
    final = _standing(design, sizes, corners, folder, "sized")
    standing = {name: value["i_pass"] / drift[name] for name, value in final.items()}
    least = min(standing, key=standing.get)
    if standing[least] < needed:
        raise SizingError(f"{count} sink units leave {standing[least] * 1e6:.2f} uA "
                          f"in the follower at {least}, under {needed * 1e6:.2f} uA")

    filter_c = regulator.filter.capacitors * passives.mim_capacitance(
        sides["filter_side"], ngspice.TT, folder / "filter_sized")
    return {
        "sizes":            sizes,
        "gain_db":          gains[length][1],
        "gain_corner":      gains[length][0],
        "gain_table_db":    {f"{key:g}": value[1] for key, value in gains.items()},
        "gain_needed_db":   equations.gain_to_db(
            equations.gain_for_error(regulator.vref, regulator.error_mv * 1e-3)),
        "error_mv":         1e3 * equations.regulator_error(
            regulator.vref, equations.gain_from_db(gains[length][1])),
        "decoupling_high_pf": decoupling * 1e12,
        "standing_weak_ua": weak * 1e6,
        "standing_need_ua": needed * 1e6,
        "standing_ua":      {name: value["i_pass"] * 1e6 for name, value in final.items()},
        "standing_drift_ua": {name: value * 1e6 for name, value in standing.items()},
        "headroom_v":       {name: corners[name][1] - value["v_gate"]
                             for name, value in final.items()},
        "filter_kohm":      resistance / 1e3,
        "filter_pf":        filter_c * 1e12,
        "filter_khz":       equations.rc_corner(resistance, filter_c) / 1e3,
        "mismatch": {
            "corner":         budget.corner,
            "budget_mv":      sigma * 1e3,
            "total_mv":       found.total * 1e3,
            "pair_mv":        found.pair * 1e3,
            "mirror_mv":      found.mirror * 1e3,
            "divider_mv":     found.divider * 1e3,
            "gm_ratio":       ratio,
            "divider_gain":   gain,
            "kit":            {"pfet_lvt_mv_um": kit.pfet_lvt * 1e3,
                               "nfet_lvt_mv_um": kit.nfet_lvt * 1e3,
                               "xhigh_po_pct_um": kit.xhigh_po * 100},
        },
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(design, figures):
    regulator, sizes = design.regulator, figures["sizes"]
    least = min(figures["standing_drift_ua"], key=figures["standing_drift_ua"].get)
    lines = [
        f"Regulator of {design.name}, VREF {regulator.vref:g} V to VREG {design.vreg:g} V",
        f"  amplifier gain     {figures['gain_db']:8.2f} dB at {figures['gain_corner']}, the "
        f"least of the corners, at load L {sizes.load_l:g} um "
        f"(needs {figures['gain_needed_db']:.1f} dB)",
        f"  regulator error    {figures['error_mv']:8.3f} mV (target {regulator.error_mv:g} mV)",
        f"  filter             {figures['filter_kohm']:8.1f} kOhm, {figures['filter_pf']:.3f} pF, "
        f"{figures['filter_khz']:.1f} kHz (target {regulator.filter_khz:g} kHz), "
        f"{regulator.filter.capacitors} MIM units of side {sizes.filter_side:g} um",
        f"  compensation       MIM side {sizes.compensation_side:g} um "
        f"({regulator.amplifier.compensation_pf:g} pF)",
        f"  decoupling         {regulator.decoupling.count} MIM units of side "
        f"{sizes.decoupling_side:g} um, {figures['decoupling_high_pf']:.2f} pF at high "
        "capacitance",
        f"  standing current   {figures['standing_need_ua']:8.2f} uA needed "
        f"({figures['standing_weak_ua']:.2f} uA in weak inversion), "
        f"{sizes.sink_count} sink units",
        f"  least standing     {figures['standing_drift_ua'][least]:8.2f} uA at {least} "
        f"with the resistor drift ({figures['standing_ua'][least]:.2f} uA in ngspice)",
    ]
    spread = figures["mismatch"]
    amplifier, divider = regulator.amplifier, regulator.divider
    lines += [
        f"  VREG mismatch      {spread['total_mv']:8.2f} mV sigma at {spread['corner']} "
        f"(budget {spread['budget_mv']:.2f} mV, {regulator.mismatch.vreg_sigma_pct:g} %)",
        f"    input pair       {spread['pair_mv']:8.2f} mV, W {sizes.input_w:g} um "
        f"L {amplifier.input.l:g} um, x{spread['divider_gain']:.3g} through the divider",
        f"    mirror           {spread['mirror_mv']:8.2f} mV, W {sizes.load_w:g} um "
        f"L {sizes.load_l:g} um, gm ratio {spread['gm_ratio']:.3f} to the pair",
        f"    divider ratio    {spread['divider_mv']:8.2f} mV, units W {sizes.divider_w:g} um "
        f"L {sizes.divider_l:g} um",
    ]
    for name in ("ss_cold", "fs_hot"):
        if name in figures["headroom_v"]:
            lines.append(f"  driver headroom    {figures['headroom_v'][name]:8.3f} V at {name} "
                         "(VIN - GATE, no ring)")
    return "\n".join(lines)
