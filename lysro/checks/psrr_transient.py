# ==============================================================================
# psrr_transient.py      AC rejection against a transient sine at TT
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import ngspice

RUN        = "python -m lysro.checks.psrr_transient"
FREQUENCY  = 1e6       # Hz
AMPLITUDE  = 0.05      # V, sine on VIN
VIN        = 1.8       # V, the TT corner
SETTLE     = 0.6e-6    # s before the window
PERIODS    = 2
LIMIT_DB   = 3.0       # a factor of 2 is 6 dB
CELLS      = ("lysro_inv", "lysro_ring7", "lysro_ldo", "lysro_rosc")

CIRCUIT = """\
Vin VIN 0 {source}
Vref VREF 0 0.6
Xdut VIN 0 VREF CLK VREG lysro_rosc
Cload CLK 0 20f
"""

# Source stepping only at the ring's balanced DC point. From the .ic of the
# transient it met a singular matrix inside a divider unit of the mismatch
# budget, so there gmin stepping goes first, as in the line bench.
AC_OPTIONS        = ".options gminsteps=0 noopiter\n"
TRANSIENT_OPTIONS = ".options noopiter\n"


class PsrrError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    ac_db:        float
    transient_db: float

    @property
    def difference_db(self):
        return self.transient_db - self.ac_db


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ac_run(cells, corner=ngspice.TT):
    body = CIRCUIT.format(source=f"{VIN:g} ac 1") + AC_OPTIONS + "\n".join([
        ".control",
        f"ac lin 3 {0.9 * FREQUENCY:g} {1.1 * FREQUENCY:g}",
        "let rejection = -vdb(vreg)",
        f"meas ac psrr_ac_db find rejection at={FREQUENCY:g}",
        ".endc"])
    return ngspice.Run("psrr_ac", body, ("psrr_ac_db",), corner, tuple(cells))


def transient_run(cells, corner=ngspice.TT):
    """The ring started by .ic from the DC point at VIN, with the sine on from
    the start, and VREG written on a uniform grid over whole periods."""
    stop = SETTLE + PERIODS / FREQUENCY
    source = f"sin({VIN:g} {AMPLITUDE:g} {FREQUENCY:g} 0 0)"
    body = CIRCUIT.format(source=source) + TRANSIENT_OPTIONS + "\n".join([
        ".ic v(xdut.xring.n1)=0",
        f".tran 50p {stop:g}",
        ".control",
        "run",
        "wrdata waves.txt v(vreg) v(vin)",
        f"meas tran vin_peak max v(vin) from={SETTLE:g} to={stop:g}",
        ".endc"])
    return ngspice.Run("psrr_transient", body, ("vin_peak",), corner, tuple(cells))


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

def read_waves(path):
    """Time, VREG and VIN from ngspice's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PsrrError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PsrrError(f"{path}: line {number} cannot be read: {line.strip()}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise PsrrError(f"{path}: line {number} cannot be read: {line.strip()}")
        rows.append(values)
    if len(rows) < 100:
        raise PsrrError(f"{path}: {len(rows)} points are too few for a sine fit")
    data = numpy.array(rows)
    return data[:, 0], data[:, 1], data[:, 3]


def sine_amplitude(time, values, frequency, start, stop):
    """Amplitude at frequency over [start, stop], with an offset, slope and
    curvature fitted alongside so that settling does not leak into it."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 100:
        raise PsrrError(f"{keep.sum()} points lie in the window {start:g} to {stop:g} s")
    grid = numpy.linspace(start, stop, 4001)
    sampled = numpy.interp(grid, time[keep], values[keep])
    span = (grid - start) / (stop - start)
    omega = 2 * math.pi * frequency
    basis = numpy.column_stack([numpy.ones_like(grid), span, span ** 2,
                                numpy.sin(omega * grid), numpy.cos(omega * grid)])
    coefficients, *_ = numpy.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(coefficients[3], coefficients[4])


def rejection_db(time, vreg, vin, frequency=FREQUENCY, start=SETTLE,
                 stop=SETTLE + PERIODS / FREQUENCY):
    ripple = sine_amplitude(time, vreg, frequency, start, stop)
    drive = sine_amplitude(time, vin, frequency, start, stop)
    # Floors far under any real sine, above the fit's rounding
    if not drive > 1e-6 or not ripple > 1e-9:
        raise PsrrError("the sine on VIN or VREG has no amplitude")
    return 20 * math.log10(drive / ripple)


def judge(comparison, limit=LIMIT_DB):
    for value in (comparison.ac_db, comparison.transient_db):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PsrrError(f"rejection {value!r} cannot be judged")
    return abs(comparison.difference_db) <= limit


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def compare(build, folder):
    cells = [Path(build) / "cells" / f"{name}.spice" for name in CELLS]
    for path in cells:
        if not path.is_file():
            raise PsrrError(f"{path} is not built")
    results = ngspice.run_all([ac_run(cells), transient_run(cells)], folder)
    time, vreg, vin = read_waves(Path(folder) / "psrr_transient" / "waves.txt")
    return Comparison(results["psrr_ac"]["psrr_ac_db"], rejection_db(time, vreg, vin))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=RUN)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        comparison = compare(args.build, Path(args.build) / "psrr_transient")
        passed = judge(comparison)
    except (ngspice.SpiceError, PsrrError) as error:
        print(f"PSRR TRANSIENT FAIL: {error}")
        return 1

    print(f"Rejection from VIN to VREG at {FREQUENCY / 1e6:g} MHz, TT, 27 C, VIN {VIN:g} V, "
          f"schematic lysro_rosc (run: {RUN})")
    print(f"  AC at the DC point         {comparison.ac_db:7.2f} dB")
    print(f"  transient, ring running    {comparison.transient_db:7.2f} dB "
          f"({AMPLITUDE * 1e3:g} mV sine, {PERIODS} periods after {SETTLE * 1e6:g} us)")
    print(f"  difference                 {comparison.difference_db:+7.2f} dB "
          f"(limit {LIMIT_DB:g} dB)")
    if not passed:
        print(f"PSRR TRANSIENT FAIL: the two differ by {comparison.difference_db:+.2f} dB")
        return 1
    print("PSRR TRANSIENT PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
