# ==============================================================================
# design.py              Design file reader and checks
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

# lvt device limits of the kit's models, in um
LVT_MIN_LENGTH = 0.35
LVT_MIN_WIDTH  = 0.42
LVT_MAX_LENGTH = 20.0
GRID           = 0.005

# nfet_03v3_nvt range of the kit's combined models, in um (DR12). ngspice
# takes a bin from its lower edges up to but not including its upper ones, so
# W 101 um or L 0.908 um finds no model and the upper ends are refused.
NVT_MIN_LENGTH = 0.5
NVT_MAX_LENGTH = 0.908
NVT_MIN_WIDTH  = 0.42
NVT_MAX_WIDTH  = 101.0

# res_xhigh_po widths of the kit, in um
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Largest error of VREG that the divider's ratio may leave, as a fraction
DIVIDER_TOLERANCE = 0.005


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Inverter:
    nfet_w:  float
    pfet_w:  float
    length:  float
    fingers: int

    @property
    def nfet_finger_w(self):
        return round(self.nfet_w / self.fingers, 4)

    @property
    def pfet_finger_w(self):
        return round(self.pfet_w / self.fingers, 4)


@dataclass(frozen=True)
class Load:
    width:     float
    wiring_ff: float            # wiring allowance on each ring node
    length:    float = None     # derived by the sizer


@dataclass(frozen=True)
class Ring:
    stages: int
    stage:  Inverter
    load:   Load
    tap:    Inverter
    buffer: Inverter

    @property
    def cell(self):
        return f"lysro_ring{self.stages}"

    @property
    def order(self):
        """Stage numbers along the row, interleaved so that every link spans one cell."""
        forward = list(range(1, (self.stages + 1) // 2 + 1))
        backward = list(range(self.stages, (self.stages + 1) // 2, -1))
        row = []
        for index, stage in enumerate(forward):
            row.append(stage)
            if index < len(backward):
                row.append(backward[index])
        return row

    @property
    def clock_stage(self):
        """The stage at the row end, whose tap-off inverter drives the buffer."""
        return self.order[-1]


@dataclass(frozen=True)
class Device:
    """Width and length of one instance, or of one resistor unit, in um."""
    w: float
    l: float


@dataclass(frozen=True)
class Bias:
    nfet:     Device
    pfet:     Device
    ratio:    int
    resistor: Device


@dataclass(frozen=True)
class Startup:
    pullup: Device
    sense:  Device
    kick:   Device


@dataclass(frozen=True)
class Amplifier:
    input:           Device
    load_w:          float
    cascode:         Device
    cascode_bias:    Device
    compensation_pf: float


@dataclass(frozen=True)
class Pass:
    w:     float
    l:     float
    count: int


@dataclass(frozen=True)
class Divider:
    unit:   Device
    top:    int
    bottom: int

    @property
    def ratio(self):
        """FB over SENSE."""
        return self.bottom / (self.top + self.bottom)


@dataclass(frozen=True)
class Filter:
    unit:       Device
    count:      int
    capacitors: int


@dataclass(frozen=True)
class Decoupling:
    capacitance_pf: float
    count:          int


@dataclass(frozen=True)
class Mismatch:
    """VREG sigma budget, the divider's share of its variance, and the corner
    at which the budget holds."""
    vreg_sigma_pct: float
    divider_share:  float
    corner:         str


@dataclass(frozen=True)
class RegulatorSizes:
    """Sizes that the sizer derives, in um or instances. The pair, mirror and
    divider unit sizes replace the least ones of the design file; None keeps
    the design file's."""
    load_l:            float
    sink_count:        int
    filter_side:       float
    compensation_side: float
    decoupling_side:   float
    input_w:           float = None
    load_w:            float = None
    divider_w:         float = None
    divider_l:         float = None


@dataclass(frozen=True)
class Regulator:
    vref:       float
    error_mv:   float
    ugf_mhz:    float
    filter_khz: float
    bias:       Bias
    startup:    Startup
    amplifier:  Amplifier
    pass_fet:   Pass
    divider:    Divider
    filter:     Filter
    decoupling: Decoupling
    mismatch:   Mismatch
    sizes:      RegulatorSizes = None


def with_sizes(regulator, sizes):
    """The regulator with the sizer's sizes, its pair, mirror and divider unit
    replaced where the sizer derived them."""
    amplifier, divider = regulator.amplifier, regulator.divider
    if sizes.input_w is not None:
        amplifier = replace(amplifier, input=Device(sizes.input_w, amplifier.input.l))
    if sizes.load_w is not None:
        amplifier = replace(amplifier, load_w=sizes.load_w)
    if sizes.divider_w is not None:
        divider = replace(divider, unit=Device(sizes.divider_w, sizes.divider_l))
    return replace(regulator, amplifier=amplifier, divider=divider, sizes=sizes)


@dataclass(frozen=True)
class Design:
    name:      str
    path:      Path
    freq_mhz:  float
    vreg:      float
    ring:      Ring
    regulator: Regulator


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def _table(data, key, where):
    value = data.get(key)
    if value is None:
        raise DesignError(f"{where}: missing table [{key}]")
    if not isinstance(value, dict):
        raise DesignError(f"{where}: [{key}] must be a table")
    return value


def _number(table, key, where, zero=False):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        bound = "zero or more" if zero else "positive"
        raise DesignError(f"{where}: '{key}' must be {bound}, not {value!r}")
    return float(value)


def _integer(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where}: '{key}' must be a whole number, not {value!r}")
    return value


def _no_extra(table, known, where):
    extra = sorted(set(table) - set(known))
    if extra:
        raise DesignError(f"{where}: unknown key(s) {', '.join(extra)}")


def _on_grid(value, key, where):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{where}: '{key}' = {value} is not on the {GRID} um grid")


def _one_of(value, choices):
    return any(abs(value - choice) < 1e-9 for choice in choices)


def _lvt_width(width, key, where):
    if width < LVT_MIN_WIDTH - 1e-9:
        raise DesignError(f"{where}: '{key}' {width} um is under the lvt minimum of "
                          f"{LVT_MIN_WIDTH} um")
    _on_grid(width, key, where)


def _inverter(table, where):
    _no_extra(table, ("nfet_w", "pfet_w", "length", "fingers"), where)
    inverter = Inverter(
        nfet_w=_number(table, "nfet_w", where),
        pfet_w=_number(table, "pfet_w", where),
        length=_number(table, "length", where),
        fingers=_integer(table, "fingers", where),
    )
    if inverter.fingers < 1:
        raise DesignError(f"{where}: 'fingers' must be at least 1, not {inverter.fingers}")
    if inverter.length < LVT_MIN_LENGTH - 1e-9:
        raise DesignError(f"{where}: length {inverter.length} um is under the lvt minimum "
                          f"of {LVT_MIN_LENGTH} um")
    _on_grid(inverter.length, "length", where)
    for key, finger in (("nfet_w", inverter.nfet_finger_w), ("pfet_w", inverter.pfet_finger_w)):
        if finger < LVT_MIN_WIDTH - 1e-9:
            raise DesignError(f"{where}: '{key}' gives {finger} um a finger, under the lvt "
                              f"minimum of {LVT_MIN_WIDTH} um")
        _on_grid(finger, f"{key} per finger", where)
    return inverter


def _load(table, where):
    if "length" in table:
        raise DesignError(f"{where}: 'length' is derived by the sizer from the frequency "
                          "target and is not written in the design file")
    _no_extra(table, ("width", "wiring_ff"), where)
    load = Load(width=_number(table, "width", where),
                wiring_ff=_number(table, "wiring_ff", where, zero=True))
    _lvt_width(load.width, "width", where)
    return load


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------

def _device(table, key, where):
    """A device given inline as {w = ..., l = ...}, with its place for errors."""
    value = _table(table, key, where)
    here = f"{where} {key}"
    _no_extra(value, ("w", "l"), here)
    return Device(w=_number(value, "w", here), l=_number(value, "l", here)), here


def _lvt(table, key, where):
    device, here = _device(table, key, where)
    _lvt_width(device.w, "w", here)
    if not LVT_MIN_LENGTH - 1e-9 <= device.l <= LVT_MAX_LENGTH + 1e-9:
        raise DesignError(f"{here}: length {device.l} um is outside the lvt models' "
                          f"{LVT_MIN_LENGTH} to {LVT_MAX_LENGTH} um")
    _on_grid(device.l, "l", here)
    return device


def _resistor(table, key, where):
    unit, here = _device(table, key, where)
    if not _one_of(unit.w, XHIGH_PO_WIDTHS):
        widths = ", ".join(f"{width:g}" for width in XHIGH_PO_WIDTHS)
        raise DesignError(f"{here}: res_xhigh_po width {unit.w} um is not one of the kit's "
                          f"{widths} um")
    _on_grid(unit.l, "l", here)
    return unit


def _count(table, key, where, least=1):
    value = _integer(table, key, where)
    if value < least:
        raise DesignError(f"{where}: '{key}' must be at least {least}, not {value}")
    return value


def _pass(table, where):
    _no_extra(table, ("w", "l", "count"), where)
    device = Pass(w=_number(table, "w", where), l=_number(table, "l", where),
                  count=_count(table, "count", where))
    inside = (NVT_MIN_LENGTH - 1e-9 <= device.l < NVT_MAX_LENGTH - 1e-9
              and NVT_MIN_WIDTH - 1e-9 <= device.w < NVT_MAX_WIDTH - 1e-9)
    if not inside:
        raise DesignError(f"{where}: nfet_03v3_nvt W {device.w:g} um L {device.l:g} um is "
                          f"outside the range of the kit's combined models (L from "
                          f"{NVT_MIN_LENGTH:g} um to under {NVT_MAX_LENGTH:g} um, W from "
                          f"{NVT_MIN_WIDTH:g} um to under {NVT_MAX_WIDTH:g} um)")
    _on_grid(device.w, "w", where)
    _on_grid(device.l, "l", where)
    return device


def _divider(table, where, vref, vreg):
    _no_extra(table, ("unit", "top", "bottom"), where)
    divider = Divider(unit=_resistor(table, "unit", where), top=_count(table, "top", where),
                      bottom=_count(table, "bottom", where))
    reached = vref / divider.ratio
    if abs(reached - vreg) > DIVIDER_TOLERANCE * vreg:
        raise DesignError(f"{where}: {divider.top} top and {divider.bottom} bottom units set "
                          f"VREG to {reached:.4g} V from VREF {vref:g} V, not the target "
                          f"{vreg:g} V")
    return divider


def _mismatch(table, where):
    _no_extra(table, ("vreg_sigma_pct", "divider_share", "corner"), where)
    budget = Mismatch(vreg_sigma_pct=_number(table, "vreg_sigma_pct", where),
                      divider_share=_number(table, "divider_share", where),
                      corner=table.get("corner"))
    if not budget.divider_share < 1:
        raise DesignError(f"{where}: 'divider_share' must lie between 0 and 1, not "
                          f"{budget.divider_share!r}")
    if not isinstance(budget.corner, str) or not budget.corner:
        raise DesignError(f"{where}: 'corner' must name a corner of the specification, not "
                          f"{budget.corner!r}")
    return budget


def bias_table(data, where):
    """The [bias] table of a beta multiplier under the table at where."""
    inner = f"{where[:-1]}.bias]" if where.startswith("[") else "[bias]"
    bias = _table(data, "bias", where)
    _no_extra(bias, ("nfet", "pfet", "ratio", "resistor"), inner)
    return Bias(nfet=_lvt(bias, "nfet", inner), pfet=_lvt(bias, "pfet", inner),
                ratio=_count(bias, "ratio", inner, least=2),
                resistor=_resistor(bias, "resistor", inner))


def startup_table(data, where):
    """The [startup] table of the bias's start-up branch."""
    inner = f"{where[:-1]}.startup]" if where.startswith("[") else "[startup]"
    startup = _table(data, "startup", where)
    _no_extra(startup, ("pullup", "sense", "kick"), inner)
    return Startup(pullup=_lvt(startup, "pullup", inner), sense=_lvt(startup, "sense", inner),
                   kick=_lvt(startup, "kick", inner))


def _regulator(data, vreg, where):
    table = _table(data, "regulator", where)
    _no_extra(table, ("vref", "error_mv", "ugf_mhz", "filter_khz", "bias", "startup",
                      "amplifier", "pass", "divider", "filter", "decoupling", "mismatch"),
              "[regulator]")
    vref = _number(table, "vref", "[regulator]")
    if vref >= vreg:
        raise DesignError(f"[regulator]: VREF {vref:g} V must lie under the target VREG "
                          f"{vreg:g} V, because the divider can only divide")

    amplifier = _table(table, "amplifier", "[regulator]")
    _no_extra(amplifier, ("input", "load_w", "cascode", "cascode_bias", "compensation_pf"),
              "[regulator.amplifier]")
    filter_table = _table(table, "filter", "[regulator]")
    _no_extra(filter_table, ("unit", "count", "capacitors"), "[regulator.filter]")
    decoupling = _table(table, "decoupling", "[regulator]")
    _no_extra(decoupling, ("capacitance_pf", "count"), "[regulator.decoupling]")

    load_w = _number(amplifier, "load_w", "[regulator.amplifier]")
    _lvt_width(load_w, "load_w", "[regulator.amplifier]")

    return Regulator(
        vref=vref,
        error_mv=_number(table, "error_mv", "[regulator]"),
        ugf_mhz=_number(table, "ugf_mhz", "[regulator]"),
        filter_khz=_number(table, "filter_khz", "[regulator]"),
        bias=bias_table(table, "[regulator]"),
        startup=startup_table(table, "[regulator]"),
        amplifier=Amplifier(input=_lvt(amplifier, "input", "[regulator.amplifier]"),
                            load_w=load_w,
                            cascode=_lvt(amplifier, "cascode", "[regulator.amplifier]"),
                            cascode_bias=_lvt(amplifier, "cascode_bias",
                                              "[regulator.amplifier]"),
                            compensation_pf=_number(amplifier, "compensation_pf",
                                                    "[regulator.amplifier]")),
        pass_fet=_pass(_table(table, "pass", "[regulator]"), "[regulator.pass]"),
        divider=_divider(_table(table, "divider", "[regulator]"), "[regulator.divider]",
                         vref, vreg),
        filter=Filter(unit=_resistor(filter_table, "unit", "[regulator.filter]"),
                      count=_count(filter_table, "count", "[regulator.filter]"),
                      capacitors=_count(filter_table, "capacitors", "[regulator.filter]")),
        decoupling=Decoupling(
            capacitance_pf=_number(decoupling, "capacitance_pf", "[regulator.decoupling]"),
            count=_count(decoupling, "count", "[regulator.decoupling]")),
        mismatch=_mismatch(_table(table, "mismatch", "[regulator]"), "[regulator.mismatch]"),
    )


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def read_toml(path):
    """The tables of a design file, refused with one line when it cannot be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"design file not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"design file cannot be read: {path}: {error}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML: {error}") from None


def load(path):
    path = Path(path)
    data = read_toml(path)

    _no_extra(data, ("target", "ring", "regulator"), str(path))
    target = _table(data, "target", str(path))
    _no_extra(target, ("freq_mhz", "vreg"), "[target]")
    ring = _table(data, "ring", str(path))
    _no_extra(ring, ("stages", "stage", "load", "tap", "buffer"), "[ring]")

    stages = _integer(ring, "stages", "[ring]")
    if stages < 3:
        raise DesignError(f"[ring]: 'stages' must be 3 or more, not {stages}")
    if stages % 2 == 0:
        raise DesignError(f"[ring]: 'stages' must be odd for a ring to oscillate, not {stages}")

    vreg = _number(target, "vreg", "[target]")
    return Design(
        name=path.stem,
        path=path,
        freq_mhz=_number(target, "freq_mhz", "[target]"),
        vreg=vreg,
        ring=Ring(
            stages=stages,
            stage=_inverter(_table(ring, "stage", "[ring]"), "[ring.stage]"),
            load=_load(_table(ring, "load", "[ring]"), "[ring.load]"),
            tap=_inverter(_table(ring, "tap", "[ring]"), "[ring.tap]"),
            buffer=_inverter(_table(ring, "buffer", "[ring]"), "[ring.buffer]"),
        ),
        regulator=_regulator(data, vreg, str(path)),
    )
