# ==============================================================================
# adc_design.py          Converter design file reader and checks
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from .design import (Bias, Device, DesignError, Inverter, Startup, _count, _integer, _inverter,
                     _lvt, _no_extra, _number, _on_grid, _table, bias_table, read_toml,
                     startup_table)

# Largest resolution that the counter of the bench is drawn for
MAX_BITS = 12


@dataclass(frozen=True)
class Target:
    bits:          int
    vdd:           float     # nominal supply, V
    input_low:     float     # bottom of code 0, V
    input_span:    float     # 2**bits LSB at the slow clock, V
    clock_mhz:     float     # clock of the bench, lysro_rosc at TT
    slow_clock_ns: float     # slowest clock that the ring may give

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def period(self):
        return 1e-6 / self.clock_mhz

    @property
    def slow_period(self):
        return self.slow_clock_ns * 1e-9


@dataclass(frozen=True)
class Ramp:
    capacitance_pf: float
    capacitors:     int
    source_l:       float
    cascode:        Device
    cascode_bias:   Device
    reset:          Device


@dataclass(frozen=True)
class Comparator:
    input:  Device
    mirror: Device
    output: Inverter
    tails:  tuple            # tail unit counts the sizer may choose, least first


@dataclass(frozen=True)
class Bench:
    reset_clocks:         int
    end_clocks:           int
    conversions_per_code: int
    margin_codes:         int
    lead_frames:          int


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance of the drawn cell's nets, in fF, that the sizer adds
    to the devices' own: the ramp's to VSS, and the comparator's nets',
    each taken as to VSS."""
    ramp_ff: float
    o1_ff:   float
    o2_ff:   float
    d1_ff:   float
    tail_ff: float
    out_ff:  float

    def nets(self):
        """Net and capacitance in F of each comparator net."""
        return {"O1": self.o1_ff * 1e-15, "O2": self.o2_ff * 1e-15, "D1": self.d1_ff * 1e-15,
                "TAIL": self.tail_ff * 1e-15, "OUT": self.out_ff * 1e-15}


@dataclass(frozen=True)
class AdcSizes:
    """Sizes that the sizer derives."""
    source_w:       float    # ramp source width, um
    capacitor_side: float    # side of each MIM unit, um
    tail:           int      # comparator tail units
    start_clocks:   int      # clocks from the ramp's release to the count
    frame_clocks:   int      # clocks of one conversion

    @property
    def load(self):
        """Second-stage load units, half the tail, so that its nfet runs at
        the mirror's current density."""
        return self.tail // 2


@dataclass(frozen=True)
class Converter:
    name:       str
    path:       Path
    target:     Target
    bias:       Bias
    startup:    Startup
    ramp:       Ramp
    comparator: Comparator
    bench:      Bench
    wiring:     Wiring
    sizes:      AdcSizes = None

    @property
    def cell(self):
        return "lysro_adc"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _target(data, where):
    table = _table(data, "target", where)
    keys = ("bits", "vdd", "input_low", "input_span", "clock_mhz", "slow_clock_ns")
    _no_extra(table, keys, "[target]")
    bits = _integer(table, "bits", "[target]")
    if not 2 <= bits <= MAX_BITS:
        raise DesignError(f"[target]: 'bits' must lie from 2 to {MAX_BITS}, not {bits}")
    target = Target(bits, *(_number(table, key, "[target]") for key in keys[1:]))
    if target.input_low + target.input_span >= target.vdd:
        raise DesignError(f"[target]: the input range ends at "
                          f"{target.input_low + target.input_span:g} V, above the supply of "
                          f"{target.vdd:g} V")
    if target.period > target.slow_period:
        raise DesignError(f"[target]: the clock of {target.clock_mhz:g} MHz is slower than the "
                          f"slowest clock of {target.slow_clock_ns:g} ns")
    return target


def _ramp(data, where):
    table = _table(data, "ramp", where)
    _no_extra(table, ("capacitance_pf", "capacitors", "source_l", "cascode", "cascode_bias",
                      "reset"), "[ramp]")
    source_l = _number(table, "source_l", "[ramp]")
    _on_grid(source_l, "source_l", "[ramp]")
    return Ramp(capacitance_pf=_number(table, "capacitance_pf", "[ramp]"),
                capacitors=_count(table, "capacitors", "[ramp]"),
                source_l=source_l,
                cascode=_lvt(table, "cascode", "[ramp]"),
                cascode_bias=_lvt(table, "cascode_bias", "[ramp]"),
                reset=_lvt(table, "reset", "[ramp]"))


def _comparator(data, where):
    table = _table(data, "comparator", where)
    _no_extra(table, ("input", "mirror", "output", "tails"), "[comparator]")
    tails = table.get("tails")
    if (not isinstance(tails, list) or not tails
            or any(isinstance(tail, bool) or not isinstance(tail, int) for tail in tails)):
        raise DesignError(f"[comparator]: 'tails' must be a list of whole numbers, not {tails!r}")
    if any(tail < 2 or tail % 2 for tail in tails) or tails != sorted(set(tails)):
        raise DesignError(f"[comparator]: 'tails' must be even counts of 2 or more, rising, "
                          f"not {tails}")
    return Comparator(input=_lvt(table, "input", "[comparator]"),
                      mirror=_lvt(table, "mirror", "[comparator]"),
                      output=_inverter(_table(table, "output", "[comparator]"),
                                       "[comparator.output]"),
                      tails=tuple(tails))


def _bench(data, where):
    table = _table(data, "bench", where)
    keys = ("reset_clocks", "end_clocks", "conversions_per_code", "margin_codes",
            "lead_frames")
    _no_extra(table, keys, "[bench]")
    return Bench(*(_count(table, key, "[bench]") for key in keys))


WIRING_KEYS = ("ramp_ff", "o1_ff", "o2_ff", "d1_ff", "tail_ff", "out_ff")


def _wiring(data, where):
    table = _table(data, "wiring", where)
    _no_extra(table, WIRING_KEYS, "[wiring]")
    return Wiring(*(_number(table, key, "[wiring]", zero=True) for key in WIRING_KEYS))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def is_converter(path):
    """Whether the design file holds a converter; an unreadable file is left
    to the reader of its kind to refuse."""
    try:
        return "comparator" in read_toml(path)
    except DesignError:
        return False


def load(path):
    path = Path(path)
    data = read_toml(path)
    _no_extra(data, ("target", "bias", "startup", "ramp", "comparator", "bench", "wiring"),
              str(path))
    return Converter(
        name=path.stem,
        path=path,
        target=_target(data, str(path)),
        bias=bias_table(data, str(path)),
        startup=startup_table(data, str(path)),
        ramp=_ramp(data, str(path)),
        comparator=_comparator(data, str(path)),
        bench=_bench(data, str(path)),
        wiring=_wiring(data, str(path)),
    )
