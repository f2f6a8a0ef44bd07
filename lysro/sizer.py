# ==============================================================================
# sizer.py               Ring stage load from the frequency target
# ==============================================================================

import bisect
import dataclasses
import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from . import devices, equations, ngspice
from .design import GRID, LVT_MIN_LENGTH, DesignError, RegulatorSizes, with_sizes

# Load lengths tabulated before the solve, in um. The longest is the sizer's
# own limit, well inside the lvt models' range.
LOAD_TABLE = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class StageLoad:
    """Capacitance on one ring node, in F."""
    gate:   float   # next stage's input, its drains swinging against it
    miller: float   # own gate-drain coupling, doubled by the opposite swing
    drain:  float   # own drains
    tap:    float   # tap-off inverter, which is the buffer-balance gate
    load:   float   # MOS load at the sized length
    wiring: float   # allowance of the design file

    @property
    def schematic(self):
        return self.gate + self.miller + self.drain + self.tap + self.load

    @property
    def total(self):
        return self.schematic + self.wiring


@dataclass(frozen=True)
class Sizing:
    design: object
    corner: ngspice.Corner
    rn:     float
    rp:     float
    node:   StageLoad

    @property
    def delay(self):
        return equations.stage_delay(self.rn, self.rp, self.node.total)

    @property
    def frequency(self):
        return equations.frequency(self.design.ring.stages, self.delay)

    @property
    def schematic_frequency(self):
        return self.schematic_frequency_of(self.design.ring.stages)

    def schematic_frequency_of(self, stages):
        """A ring of these stages without the wiring allowance, as its
        schematic is simulated."""
        delay = equations.stage_delay(self.rn, self.rp, self.node.schematic)
        return equations.frequency(stages, delay)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def _fixed_probes(ring, vdd):
    return [devices.inverter_input("gate", ring.stage, vdd),
            devices.inverter_input_held("held", ring.stage, vdd),
            devices.inverter_output("drain", ring.stage, vdd),
            devices.inverter_input("tap", ring.tap, vdd)]


def _load_probes(width, lengths, vdd):
    return [devices.mos_load(f"load{index}", width, length, vdd)
            for index, length in enumerate(lengths)]


def solve_length(table, needed):
    """Load length that gives the needed capacitance, by linear steps
    between tabulated (length, capacitance) points, snapped to the grid."""
    lengths = [length for length, _ in table]
    values = [value for _, value in table]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SizingError("load capacitance does not rise with length")
    if needed < values[0]:
        raise SizingError(f"the target needs {needed * 1e15:.2f} fF of MOS load, under the "
                          f"{values[0] * 1e15:.2f} fF of the shortest load (L {lengths[0]} um), "
                          "so the stage is too slow for it")
    if needed > values[-1]:
        raise SizingError(f"the target needs {needed * 1e15:.2f} fF of MOS load, over the "
                          f"{values[-1] * 1e15:.2f} fF of the longest load (L {lengths[-1]} um), "
                          "so the stage is too fast for it")
    index = max(1, bisect.bisect_left(values, needed))
    (l0, c0), (l1, c1) = table[index - 1], table[index]
    length = l0 + (needed - c0) * (l1 - l0) / (c1 - c0)
    return max(LVT_MIN_LENGTH, round(round(length / GRID) * GRID, 4))


def _measure(design, folder, corner, loads):
    """Rn, Rp and the charge of the fixed probes and of the given load probes."""
    ring, vdd = design.ring, design.vreg
    probes = _fixed_probes(ring, vdd) + loads
    results = ngspice.run_all([devices.resistance_run(ring.stage, vdd, corner),
                               devices.charge_run(probes, vdd, corner)], folder)
    rn, rp = devices.resistances(results["resistance"])
    return rn, rp, devices.capacitances(results["charge"], probes)


def _node(measured, load, wiring_ff):
    return StageLoad(gate=measured["gate"], miller=measured["gate"] - measured["held"],
                     drain=measured["drain"], tap=measured["tap"], load=load,
                     wiring=wiring_ff * 1e-15)


def size(design, folder, corner=ngspice.TT):
    """Derive the ring's load length for the target frequency."""
    ring, vdd = design.ring, design.vreg
    folder = Path(folder)
    table_probes = _load_probes(ring.load.width, LOAD_TABLE, vdd)
    rn, rp, measured = _measure(design, folder, corner, table_probes)

    # Load that completes the stage capacitance for the target delay
    delay = equations.delay_for(ring.stages, design.freq_mhz * 1e6)
    others = _node(measured, 0.0, ring.load.wiring_ff).total
    needed = equations.capacitance_for(rn, rp, delay) - others
    table = [(length, measured[probe.name]) for length, probe in zip(LOAD_TABLE, table_probes)]
    length = solve_length(table, needed)

    # Load at the snapped length, for the prediction
    final = devices.mos_load("load", ring.load.width, length, vdd)
    load = ngspice.run(devices.charge_run([final], vdd, corner, name="load"), folder)
    return Sizing(with_load_length(design, length), corner, rn, rp,
                  _node(measured, load["c_load"], ring.load.wiring_ff))


def predict(design, folder, corner=ngspice.TT):
    """Device data and prediction of a design already sized, at any corner."""
    ring = design.ring
    load = devices.mos_load("load", ring.load.width, ring.load.length, design.vreg)
    rn, rp, measured = _measure(design, Path(folder), corner, [load])
    return Sizing(design, corner, rn, rp, _node(measured, measured["load"], ring.load.wiring_ff))


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def stamp(design):
    """Digest of the design file that a sizes file was sized from."""
    return hashlib.sha256(Path(design.path).read_bytes()).hexdigest()


def sizes_path(design, build):
    return Path(build) / design.name / "sizes.json"


# Sizes that the mismatch budget sets by area, and None in a sizing that
# keeps the design file's
DERIVED_BY_AREA = ("input_w", "load_w", "divider_w", "divider_l")

# Regulator sizes in the sizes file, by key
REGULATOR_KEYS = {
    "regulator.amplifier.load_l":     "load_l",
    "regulator.sink_count":           "sink_count",
    "regulator.filter_side":          "filter_side",
    "regulator.compensation_side":    "compensation_side",
    "regulator.decoupling_side":      "decoupling_side",
    "regulator.amplifier.input_w":    "input_w",
    "regulator.amplifier.load_w":     "load_w",
    "regulator.divider.unit_w":       "divider_w",
    "regulator.divider.unit_l":       "divider_l",
}


def record(sizing, regulator):
    """Sizes file of the ring's sizing and the regulator's, a dict of figures
    with a RegulatorSizes under 'sizes'."""
    node = sizing.node
    sizes = {"ring.load.length": sizing.design.ring.load.length}
    sizes.update({key: getattr(regulator["sizes"], field)
                  for key, field in REGULATOR_KEYS.items()})
    return {
        "generator":   "python -m lysro size",
        "design":      str(sizing.design.path),
        "stamp":       stamp(sizing.design),
        "corner":      {"process": sizing.corner.process, "temp": sizing.corner.temp},
        "vreg":        sizing.design.vreg,
        "sizes":       sizes,
        "regulator":   {key: value for key, value in regulator.items() if key != "sizes"},
        "device":      {"rn_ohm": sizing.rn, "rp_ohm": sizing.rp,
                        **{f"c_{name}_ff": getattr(node, name) * 1e15
                           for name in ("gate", "miller", "drain", "tap", "load", "wiring")}},
        "predicted":   {"stage_delay_ps":     sizing.delay * 1e12,
                        "period_ns":          1e9 / sizing.frequency,
                        "freq_mhz":           sizing.frequency / 1e6,
                        "freq_schematic_mhz": sizing.schematic_frequency / 1e6},
    }


def write(sizing, regulator, build):
    path = sizes_path(sizing.design, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(sizing, regulator), indent=2) + "\n")
    return path


def read_sizes(path, design_path, keys):
    """A sizes file with every size of keys, refused when it is missing or
    was sized from another version of the design file."""
    if not path.is_file():
        raise DesignError(f"{path} is missing; run python -m lysro size {design_path}")
    try:
        data = json.loads(path.read_text())
        current = data["stamp"] == hashlib.sha256(Path(design_path).read_bytes()).hexdigest()
        for key in keys:
            data["sizes"][key]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path} cannot be read: {error!r}") from None
    if not current:
        raise DesignError(f"{path} was sized from another version of {design_path}; "
                          f"run python -m lysro size {design_path}")
    return data


def read_record(design, build):
    """The sizes file of this design, refused when it was sized from another version."""
    return read_sizes(sizes_path(design, build), design.path,
                      ("ring.load.length", *REGULATOR_KEYS))


def sized(design, build):
    """The design with the sizes that the sizer derived for it."""
    sizes = read_record(design, build)["sizes"]
    regulator = RegulatorSizes(**{field: sizes[key] for key, field in REGULATOR_KEYS.items()})
    return with_regulator_sizes(with_load_length(design, sizes["ring.load.length"]), regulator)


def with_regulator_sizes(design, sizes):
    for field in ("load_l", "filter_side", "compensation_side", "decoupling_side",
                  "input_w", "load_w", "divider_w", "divider_l"):
        value = getattr(sizes, field)
        if value is None and field in DERIVED_BY_AREA:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"regulator {field} must be a positive number, not {value!r}")
    if isinstance(sizes.sink_count, bool) or not isinstance(sizes.sink_count, int) \
            or sizes.sink_count < 1:
        raise DesignError(f"regulator sink count must be a whole number of at least 1, "
                          f"not {sizes.sink_count!r}")
    if sizes.load_l < LVT_MIN_LENGTH - 1e-9:
        raise DesignError(f"amplifier load length {sizes.load_l} um is under the lvt minimum "
                          f"of {LVT_MIN_LENGTH} um")
    return dataclasses.replace(design, regulator=with_sizes(design.regulator, sizes))


def with_load_length(design, length):
    if isinstance(length, bool) or not isinstance(length, (int, float)):
        raise DesignError(f"load length must be a number, not {length!r}")
    if length < LVT_MIN_LENGTH - 1e-9:
        raise DesignError(f"load length {length} um is under the lvt minimum of "
                          f"{LVT_MIN_LENGTH} um")
    ring = design.ring
    return dataclasses.replace(design, ring=dataclasses.replace(
        ring, load=dataclasses.replace(ring.load, length=float(length))))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(sizing):
    ring, node = sizing.design.ring, sizing.node
    lines = [
        f"Sizes of {sizing.design.name} at {sizing.corner.name}, VREG {sizing.design.vreg:g} V",
        f"  stage inverter     nfet W {ring.stage.nfet_w:g} um, pfet W {ring.stage.pfet_w:g} um, "
        f"L {ring.stage.length:g} um, {ring.stage.fingers} fingers",
        f"  tap-off inverter   nfet W {ring.tap.nfet_w:g} um, pfet W {ring.tap.pfet_w:g} um, "
        f"L {ring.tap.length:g} um",
        f"  MOS load           W {ring.load.width:g} um, L {ring.load.length:g} um (derived)",
        "Device data",
        f"  Rn                 {sizing.rn / 1e3:8.2f} kOhm",
        f"  Rp                 {sizing.rp / 1e3:8.2f} kOhm",
        f"  C next gate        {node.gate * 1e15:8.2f} fF",
        f"  C own Miller       {node.miller * 1e15:8.2f} fF",
        f"  C own drain        {node.drain * 1e15:8.2f} fF",
        f"  C tap-off gate     {node.tap * 1e15:8.2f} fF",
        f"  C MOS load         {node.load * 1e15:8.2f} fF",
        f"  C wiring           {node.wiring * 1e15:8.2f} fF (allowance)",
        f"  C stage            {node.total * 1e15:8.2f} fF",
        f"Predicted, {ring.stages} stages",
        f"  stage delay T_D    {sizing.delay * 1e12:8.2f} ps",
        f"  period 2 N T_D     {1e9 / sizing.frequency:8.4f} ns",
        f"  frequency          {sizing.frequency / 1e6:8.2f} MHz "
        f"(target {sizing.design.freq_mhz:g} MHz)",
        f"  schematic          {sizing.schematic_frequency / 1e6:8.2f} MHz (no wiring)",
    ]
    return "\n".join(lines)
