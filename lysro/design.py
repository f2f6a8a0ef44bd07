# ==============================================================================
# design.py              Design file reader and checks
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# lvt device limits of the kit's models, in um
LVT_MIN_LENGTH = 0.35
LVT_MIN_WIDTH  = 0.42
GRID           = 0.005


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
class Design:
    name:     str
    path:     Path
    freq_mhz: float
    vreg:     float
    ring:     Ring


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
    if load.width < LVT_MIN_WIDTH - 1e-9:
        raise DesignError(f"{where}: width {load.width} um is under the lvt minimum "
                          f"of {LVT_MIN_WIDTH} um")
    _on_grid(load.width, "width", where)
    return load


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"design file not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"design file cannot be read: {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML: {error}") from None

    _no_extra(data, ("target", "ring"), str(path))
    target = _table(data, "target", str(path))
    _no_extra(target, ("freq_mhz", "vreg"), "[target]")
    ring = _table(data, "ring", str(path))
    _no_extra(ring, ("stages", "stage", "load", "tap", "buffer"), "[ring]")

    stages = _integer(ring, "stages", "[ring]")
    if stages < 3:
        raise DesignError(f"[ring]: 'stages' must be 3 or more, not {stages}")
    if stages % 2 == 0:
        raise DesignError(f"[ring]: 'stages' must be odd for a ring to oscillate, not {stages}")

    return Design(
        name=path.stem,
        path=path,
        freq_mhz=_number(target, "freq_mhz", "[target]"),
        vreg=_number(target, "vreg", "[target]"),
        ring=Ring(
            stages=stages,
            stage=_inverter(_table(ring, "stage", "[ring]"), "[ring.stage]"),
            load=_load(_table(ring, "load", "[ring]"), "[ring.load]"),
            tap=_inverter(_table(ring, "tap", "[ring]"), "[ring.tap]"),
            buffer=_inverter(_table(ring, "buffer", "[ring]"), "[ring.buffer]"),
        ),
    )
