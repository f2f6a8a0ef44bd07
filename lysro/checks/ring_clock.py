# ==============================================================================
# ring_clock.py          One conversion clocked by the ring itself
# ==============================================================================

import argparse
import dataclasses
import re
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

# Share of a frame that the ring-clocked run goes on past the digital one,
# for the ring's start and a ring slower than the digital clock. The
# extracted ring at TT released its second frame 0.28 us later than the
# digital clock's (1.680 against 1.402 us), and runs 1 % slower.
RING_SLACK = 0.5

# Schematic cells of lysro_rosc, which one extracted netlist replaces
RING_CELLS = ("lysro_inv", "lysro_ring7", "lysro_ldo", "lysro_rosc")
RING       = "lysro_rosc"

# The ring starts from stage n1 held low, as in the rosc benches. signoff
# extract keeps the schematic's net names in its flat netlist, so the net n1
# of the instance xring is the node xring_n1 there.
START = {"schematic": "xring.n1", "extracted": "xring_n1"}

# First line that signoff extract writes
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by ", re.IGNORECASE)


class RingClockError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Netlists:
    ring:           tuple   # lysro_rosc and the cells below it
    ring_kind:      str     # schematic or extracted
    converter:      Path
    converter_kind: str


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def netlist_kind(path, cell):
    """schematic or extracted, from the file's first line. A file without
    the cell's subcircuit is refused."""
    path = Path(path)
    if not path.is_file():
        raise RingClockError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RingClockError(f"{path} cannot be read: {error}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
        raise RingClockError(f"{path} holds no .subckt {cell}")
    header = EXTRACTED.match(text.split("\n", 1)[0])
    return "extracted" if header and header[1].lower() == cell.lower() else "schematic"


def netlists(build, cell, extracted=None, converter=None):
    """The schematic ring cells of the build, or one extracted lysro_rosc,
    and the converter's netlist, by default its schematic in the build."""
    if extracted is None:
        ring = tuple(Path(build) / "cells" / f"{name}.spice" for name in RING_CELLS)
        for path in ring:
            if not path.is_file():
                raise RingClockError(f"{path} is not built")
        netlist_kind(ring[-1], RING)
        ring_kind = "schematic"
    else:
        ring = (Path(extracted),)
        ring_kind = netlist_kind(ring[0], RING)
        if ring_kind != "extracted":
            raise RingClockError(f"{ring[0]} does not begin as signoff extract writes its "
                                 f"netlist ('* {RING}, extracted by ...')")
        node = START["extracted"]
        if not re.search(rf"(?im)^[^*.].*(?<![\w.]){node}(?![\w.])", ring[0].read_text()):
            raise RingClockError(f"{ring[0]} has no node {node} for the ring's .ic")
    if converter is None:
        converter = Path(build) / "cells" / f"{cell}.spice"
        if not converter.is_file():
            raise RingClockError(f"{converter} is not built")
    converter = Path(converter)
    return Netlists(ring, ring_kind, converter, netlist_kind(converter, cell))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ring_clock(threshold, ring_kind="schematic"):
    """Clock lines of lysro_rosc, its CLK sliced at threshold. Its own VIN
    rises from 0 in 100 ns, as in the osc bench, to the converter's supply."""
    lines = ["Vin   VIN 0 pwl(0 0 100n {vdd})",
             f"Vref  VREF 0 {VREF:g}",
             "Xosc  VIN VSS VREF RCLK VREG lysro_rosc",
             f"Crclk RCLK 0 {CLOCK_LOAD:g}",
             f".ic v(xosc.{START[ring_kind]})=0",
             "aring [%v(RCLK)] [clk] slicer",
             f".model slicer adc_bridge(in_low={threshold:g} in_high={threshold:g})"]
    # KLU on the extracted ring, as in the osc bench. In equal time at TT this
    # deck reached 0.62 us with KLU and 0.38 us with the default solver.
    if ring_kind == "extracted":
        lines.append(".options klu")
    return lines


def timing(converter, slope, level):
    """One frame at a constant input after one lead frame, in which the
    ring and its regulator start. The run ends once the code of the second
    frame is latched and shown."""
    plan = adc_bench.plan(converter, slope, low=level, high=level, conversions=1,
                          lead_frames=1)
    return dataclasses.replace(plan, stop=2 * plan.frame + plan.period)


def decks(converter, slope, level, ring_kind="schematic"):
    """Lines of the ring-clocked deck, and a builder of the digital deck's
    lines at a given clock period."""
    plan = timing(converter, slope, level)
    row = 2 * plan.frame
    half = converter.target.vdd / 2
    # The ring's period is averaged from the second frame's release, over
    # the edges that its count spans. Its frames last frame_clocks of the
    # ring's own periods after the ring starts, so the second frame's code is
    # read where RST rises for the third frame, and the run goes on for
    # RING_SLACK of a frame beyond the digital deck's end.
    measures = [f"meas tran t_release when v(rst)={half:g} fall=2",
                "meas tran t_first when v(rclk)=0.5 rise=1 from=$&t_release",
                f"meas tran t_last when v(rclk)=0.5 rise={EDGES + 1} from=$&t_release",
                f"let ring_period_ns = (t_last - t_first) / {EDGES} * 1e9",
                f"meas tran t_third when v(rst)={half:g} rise=3",
                "meas tran ring_code find v(code) at=$&t_third",
                "print ring_period_ns"]
    ring_plan = dataclasses.replace(plan, stop=plan.stop + RING_SLACK * plan.frame)
    ring = adc_bench.deck_lines(converter, ring_plan, clock=ring_clock(0.5, ring_kind),
                                title="* ring_clock: lysro_adc counting edges of lysro_rosc",
                                saved=("v(rclk)", "v(rst)"), measures=measures, rows=False)

    def digital(period):
        measures = [f"meas tran digital_code find v(code) at={row:.9g}"]
        return adc_bench.deck_lines(converter, plan, clock=adc_bench.digital_clock(period),
                                    title="* ring_clock: lysro_adc on a digital clock",
                                    measures=measures, rows=False)
    return ring, digital


def _spice_run(name, lines, figures, vdd, includes):
    body = "\n".join([f".param vdd={vdd:g}",
                      *(line for line in lines[1:] if line.strip() != ".end")])
    return ngspice.Run(name, body, figures, includes=tuple(includes))


def runs(converter, slope, level, chosen):
    """The ring-clocked run on the chosen netlists, and a builder of the
    digital run, which needs the converter alone, at a given period."""
    vdd = converter.target.vdd
    ring, digital = decks(converter, slope, level, chosen.ring_kind)
    ring_run = _spice_run("ring", ring, ("ring_period_ns", "ring_code"), vdd,
                          (*chosen.ring, chosen.converter))

    def digital_run(period):
        return _spice_run("digital", digital(period), ("digital_code",), vdd,
                          (chosen.converter,))
    return ring_run, digital_run


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(converter, slope, chosen, folder):
    """Codes of one conversion at the middle of the range, clocked by the
    ring and by a digital clock at the ring's measured period."""
    level = adc_sizer.range_levels(converter.target, slope)["middle"]
    ring, digital = runs(converter, slope, level, chosen)
    measured = ngspice.run(ring, folder)
    period = measured["ring_period_ns"] * 1e-9
    if not period > 0:
        raise RingClockError(f"the ring's period reads {measured['ring_period_ns']} ns")
    code = ngspice.run(digital(period), folder)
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
    parser.add_argument("--extracted", type=Path,
                        help="extracted lysro_rosc in place of its schematic cells")
    parser.add_argument("--adc", type=Path,
                        help="netlist of lysro_adc (default BUILD/cells/lysro_adc.spice)")
    args = parser.parse_args(argv)
    try:
        # Named files are looked for before the sizes are read
        for path in (args.extracted, args.adc):
            if path is not None and not path.is_file():
                raise RingClockError(f"{path} is missing")

        converter = adc_sizer.sized(adc_design.load(args.design), args.build)
        slope = adc_sizer.predicted_slope(converter, args.build)
        chosen = netlists(args.build, converter.cell, args.extracted, args.adc)
        # One folder for each pair of ring and converter netlists, so that
        # the schematic and the extracted case can run side by side
        folder = (args.build / converter.name / "ring_clock"
                  / f"{chosen.ring_kind}-{chosen.converter_kind}")
        level, period, ring, digital = compare(converter, slope, chosen, folder)
        apart = difference(ring, digital)
    except (DesignError, ngspice.SpiceError, RingClockError) as error:
        print(f"RING CLOCK FAIL: {error}")
        return 2
    except Exception as error:  # noqa: BLE001
        print(f"RING CLOCK FAIL: {stopped(error)}")
        return 2

    print(f"One conversion of {converter.cell} at {level:.4f} V at TT")
    print(f"  ring netlist        {chosen.ring_kind} ({chosen.ring[-1]})")
    print(f"  converter netlist   {chosen.converter_kind} ({chosen.converter})")
    print(f"  lysro_rosc clock    {period * 1e9:8.4f} ns ({1e-6 / period:.1f} MHz)")
    print(f"  ring-clocked code   {ring:8.0f}")
    print(f"  digital-clock code  {digital:8.0f} (same period)")
    verdict = "PASS" if apart <= TOLERANCE else "FAIL"
    print(f"RING CLOCK {verdict}: codes differ by {apart}, at most {TOLERANCE} allowed")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
