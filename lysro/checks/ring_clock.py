# ==============================================================================
# ring_clock.py          One conversion clocked by the ring itself
# ==============================================================================

import argparse
import dataclasses
import sys
from pathlib import Path

from lysro import adc_bench, adc_design, adc_sizer, ngspice
from lysro.checks import stopped
from lysro.design import DesignError

# The ring runs from the converter's supply, with an ideal reference and CLK
# loaded as in every bench of lysro_rosc
VREF       = 0.6
CLOCK_LOAD = 20e-15

# Codes by which the ring-clocked and the digital conversion may differ. The
# ring's phase against the ramp's release is not the digital clock's, so the
# count can differ by one.
TOLERANCE = 1

# Rising edges of the ring averaged for its period, inside one count
EDGES = 200


class RingClockError(RuntimeError):
    pass


def ring_clock(threshold):
    """Clock lines of lysro_rosc, its CLK sliced at threshold. Its own VIN
    rises from 0 in 100 ns, as in the osc bench, to the converter's supply."""
    return ["Vin   VIN 0 pwl(0 0 100n {vdd})",
            f"Vref  VREF 0 {VREF:g}",
            "Xosc  VIN VSS VREF RCLK VREG lysro_rosc",
            f"Crclk RCLK 0 {CLOCK_LOAD:g}",
            ".ic v(xosc.xring.n1)=0",
            "aring [%v(RCLK)] [clk] slicer",
            f".model slicer adc_bridge(in_low={threshold:g} in_high={threshold:g})"]


def timing(converter, slope, level):
    """One frame at a constant input after one lead frame, in which the
    ring and its regulator start. The run ends once the code of the second
    frame is latched and shown."""
    plan = adc_bench.plan(converter, slope, low=level, high=level, conversions=1,
                          lead_frames=1)
    return dataclasses.replace(plan, stop=2 * plan.frame + plan.period)


def decks(converter, slope, level):
    """Lines of the ring-clocked deck, and a builder of the digital deck's
    lines at a given clock period."""
    plan = timing(converter, slope, level)
    row = 2 * plan.frame
    # The ring's period is averaged from the second frame's release, over
    # the edges that its count spans
    measures = [f"meas tran t_release when v(rst)={converter.target.vdd / 2:g} fall=2",
                "meas tran t_first when v(rclk)=0.5 rise=1 from=$&t_release",
                f"meas tran t_last when v(rclk)=0.5 rise={EDGES + 1} from=$&t_release",
                f"let ring_period_ns = (t_last - t_first) / {EDGES} * 1e9",
                f"meas tran ring_code find v(code) at={row:.9g}",
                "print ring_period_ns"]
    ring = adc_bench.deck_lines(converter, plan, clock=ring_clock(0.5),
                                title="* ring_clock: lysro_adc counting edges of lysro_rosc",
                                saved=("v(rclk)", "v(rst)"), measures=measures, rows=False)

    def digital(period):
        measures = [f"meas tran digital_code find v(code) at={row:.9g}"]
        return adc_bench.deck_lines(converter, plan, clock=adc_bench.digital_clock(period),
                                    title="* ring_clock: lysro_adc on a digital clock",
                                    measures=measures, rows=False)
    return ring, digital


def _run(name, lines, figures, vdd, cells, folder):
    body = "\n".join([f".param vdd={vdd:g}",
                      *(line for line in lines[1:] if line.strip() != ".end")])
    return ngspice.run(ngspice.Run(name, body, figures, includes=cells), folder)


def compare(converter, slope, cells, folder):
    """Codes of one conversion at the middle of the range, clocked by the
    ring and by a digital clock at the ring's measured period."""
    vdd = converter.target.vdd
    level = adc_sizer.range_levels(converter.target, slope)["middle"]
    ring, digital = decks(converter, slope, level)
    measured = _run("ring", ring, ("ring_period_ns", "ring_code"), vdd, cells, folder)
    period = measured["ring_period_ns"] * 1e-9
    if not period > 0:
        raise RingClockError(f"the ring's period reads {measured['ring_period_ns']} ns")
    code = _run("digital", digital(period), ("digital_code",), vdd, cells, folder)
    return level, period, measured["ring_code"], code["digital_code"]


def difference(ring, digital):
    """Codes apart of the two conversions, refused unless both are whole."""
    for value in (ring, digital):
        if abs(value - round(value)) > 0.01:
            raise RingClockError(f"the code reads {value}, not a whole number")
    return abs(round(ring) - round(digital))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lysro.checks.ring_clock")
    parser.add_argument("design", nargs="?", default="designs/adc8.toml")
    parser.add_argument("--build", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        converter = adc_sizer.sized(adc_design.load(args.design), args.build)
        slope = adc_sizer.predicted_slope(converter, args.build)
        cells = [args.build / "cells" / f"{name}.spice"
                 for name in ("lysro_inv", "lysro_ring7", "lysro_ldo", "lysro_rosc",
                              converter.cell)]
        for cell in cells:
            if not cell.is_file():
                raise RingClockError(f"{cell} is not built")
        level, period, ring, digital = compare(converter, slope, cells,
                                               args.build / converter.name / "ring_clock")
        apart = difference(ring, digital)
    except (DesignError, ngspice.SpiceError, RingClockError) as error:
        print(f"RING CLOCK FAIL: {error}")
        return 2
    except Exception as error:  # noqa: BLE001
        print(f"RING CLOCK FAIL: {stopped(error)}")
        return 2

    print(f"One conversion of {converter.cell} at {level:.4f} V, schematic cells at TT")
    print(f"  lysro_rosc clock    {period * 1e9:8.4f} ns ({1e-6 / period:.1f} MHz)")
    print(f"  ring-clocked code   {ring:8.0f}")
    print(f"  digital-clock code  {digital:8.0f} (same period)")
    verdict = "PASS" if apart <= TOLERANCE else "FAIL"
    print(f"RING CLOCK {verdict}: codes differ by {apart}, at most {TOLERANCE} allowed")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
