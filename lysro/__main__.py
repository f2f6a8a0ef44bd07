# ==============================================================================
# __main__.py            Command line of the ring compiler
# ==============================================================================

import argparse
import shutil
import sys
from pathlib import Path

from . import adc_bench, adc_design, adc_netlist, adc_sizer
from . import design as design_file
from . import netlist, ngspice, regulator, sizer

DEFAULT_DESIGN = "designs/rosc7.toml"

# Committed views and the build folders they are copied from
PUBLISHED = (("cells", "spice"), ("lef", "lef"), ("symbols", "sym"))


def _ring_cells(design):
    return (("lysro_inv", netlist.STAGE_PORTS), (design.ring.cell, netlist.RING_PORTS))


def _drawn(design):
    """Cells with a layout and a LEF, and their ports."""
    return _ring_cells(design) + ((netlist.LDO_CELL, netlist.LDO_PORTS),
                                  (netlist.ROSC_CELL, netlist.ROSC_PORTS))


def _proofs():
    """Cells that prove one new device each, with their drawer and netlister."""
    from .layout import mim, proof_nvt, resistor
    return (("lysro_proof_nvt", proof_nvt.draw_proof, netlist.proof_nvt_netlist),
            ("lysro_proof_res", resistor.draw_proof, resistor.proof_netlist),
            ("lysro_proof_mim", mim.draw_proof, mim.proof_netlist))


def _cells(design):
    """Every cell with a netlist, and its ports."""
    return _drawn(design)


def run_size(design, build):
    sizing = sizer.size(design, build / design.name / "size")
    figures = regulator.size(design, build / design.name / "size_regulator")
    path = sizer.write(sizing, figures, build)
    print(sizer.report(sizing))
    print(regulator.report(design, figures))
    print(f"wrote {path}")


def run_simulate(design, build):
    from .checks.accuracy import ring_run

    record = sizer.read_record(design, build)["predicted"]
    cells = [build / "cells" / f"{name}.spice" for name, _ in _ring_cells(design)]
    job = ring_run(design.ring, design.vreg, cells, record["freq_schematic_mhz"] * 1e6)
    simulated = ngspice.run(job, build / design.name / "simulate")["freq_mhz"]
    print(f"{design.ring.cell} at TT, 27 C, VREG {design.vreg:g} V, CLK into 20 fF")
    print(f"  predicted, schematic  {record['freq_schematic_mhz']:8.2f} MHz")
    print(f"  ngspice, schematic    {simulated:8.2f} MHz")
    print(f"  predicted, wired      {record['freq_mhz']:8.2f} MHz (target {design.freq_mhz:g} MHz)")


def run_netlist(design, build):
    for path in netlist.write(design, build / "cells"):
        print(f"wrote {path}")
    for name, _, netlister in _proofs():
        path = build / "cells" / f"{name}.spice"
        path.write_text(netlister(design))
        print(f"wrote {path}")


def _write_gds(layout, cell, build):
    import klayout.db as db

    # No time stamps, so that the same design gives the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    folder = build / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path), options)
    print(f"wrote {path} ({cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um)")


def run_layout(design, build):
    from .layout import ldo, ring, rosc

    drawers = [ring.draw_stage, ring.draw_ring, ldo.draw, rosc.draw]
    drawers += [draw for _, draw, _ in _proofs()]
    for draw in drawers:
        _write_gds(*draw(design), build)


def run_views(design, build):
    from .views.lef import METAL_NAMES, write_lef
    from .views.symbol import write_symbol

    generator = "python -m lysro views"
    for name, ports in _drawn(design):
        lef = build / "lef" / f"{name}.lef"
        lef.parent.mkdir(parents=True, exist_ok=True)

        # The top cell is handed over, so no layer may be routed across it
        keepout = METAL_NAMES if name == netlist.ROSC_CELL else ()
        write_lef(build / "gds" / f"{name}.gds", name, ports, lef, generator, keepout)
        print(f"wrote {lef}")
    for name, ports in _cells(design):
        symbol = build / "symbols" / f"{name}.sym"
        symbol.parent.mkdir(parents=True, exist_ok=True)
        write_symbol(name, ports, symbol, generator)
        print(f"wrote {symbol}")


def run_publish(design, build):
    for folder, suffix in PUBLISHED:
        cells = _drawn(design) if folder == "lef" else _cells(design)
        if folder == "cells":
            cells += tuple((name, None) for name, _, _ in _proofs())
        for name, _ in cells:
            _publish(build, folder, f"{name}.{suffix}")


def _publish(build, folder, name):
    """Copy one built view over the committed one."""
    source = build / folder / name
    if not source.is_file():
        raise FileNotFoundError(f"{source} is not built")
    Path(folder).mkdir(exist_ok=True)
    shutil.copyfile(source, Path(folder) / name)
    print(f"copied {source} to {folder}/")


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def converter_size(converter, build):
    figures = adc_sizer.size(converter, build / converter.name / "size")
    path = adc_sizer.write(converter, figures, build)
    print(adc_sizer.report(converter, figures))
    print(f"wrote {path}")


def converter_netlist(converter, build):
    print(f"wrote {adc_netlist.write(converter, build / 'cells')}")
    slope = adc_sizer.predicted_slope(converter, build)
    print(f"wrote {adc_bench.write(converter, build / 'benches', slope)}")


def converter_corners(converter, build):
    """Bench decks at the slopes that the sizer predicts for the corners other
    than tt, for runs outside the sign-off."""
    corners = adc_sizer.read_record(converter, build)["predicted"]["slope_corners_v_us"]
    for name, slope in corners.items():
        if name != "tt":
            print(f"wrote {adc_bench.write_corner(converter, build / 'benches', name, slope * 1e6)}")


def converter_layout(converter, build):
    from .layout import adc

    _write_gds(*adc.draw(converter), build)


def converter_views(converter, build):
    from .views.lef import write_lef
    from .views.symbol import write_symbol

    generator = "python -m lysro views"
    lef = build / "lef" / f"{converter.cell}.lef"
    write_lef(build / "gds" / f"{converter.cell}.gds", converter.cell, adc_netlist.PORTS, lef,
              generator)
    print(f"wrote {lef}")
    symbol = build / "symbols" / f"{converter.cell}.sym"
    write_symbol(converter.cell, adc_netlist.PORTS, symbol, generator)
    print(f"wrote {symbol}")


def converter_publish(converter, build):
    for folder, name in (("cells", f"{converter.cell}.spice"), ("lef", f"{converter.cell}.lef"),
                         ("symbols", f"{converter.cell}.sym"), ("benches", adc_bench.DECK)):
        _publish(build, folder, name)


CONVERTER_STEPS = {
    "size":    [converter_size],
    "netlist": [converter_netlist],
    "layout":  [converter_layout],
    "views":   [converter_layout, converter_views],
    "build":   [converter_netlist, converter_layout, converter_views],
    "publish": [converter_publish],
    "corners": [converter_corners],
}


def converter_main(step, path, build):
    if step not in CONVERTER_STEPS:
        print(f"lysro: the step '{step}' has nothing to build for a converter; it takes "
              f"{', '.join(sorted(CONVERTER_STEPS))}", file=sys.stderr)
        return 2
    try:
        converter = adc_design.load(path)
        if step != "size":
            converter = adc_sizer.sized(converter, build)
        for run in CONVERTER_STEPS[step]:
            run(converter, build)
    except (design_file.DesignError, sizer.SizingError, ngspice.SpiceError) as error:
        print(f"lysro: {error}", file=sys.stderr)
        return 2
    return 0


STEPS = {
    "size":     [run_size],
    "netlist":  [run_netlist],
    "layout":   [run_layout],
    "views":    [run_views],
    "build":    [run_netlist, run_layout, run_views],
    "simulate": [run_simulate],
    "publish":  [run_publish],
}

# Steps that build from the sizer's result
SIZED = ("netlist", "layout", "views", "build", "simulate")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lysro")
    parser.add_argument("step", choices=sorted(set(STEPS) | set(CONVERTER_STEPS)))
    parser.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    parser.add_argument("--build", default="build", help="build folder (default build)")
    args = parser.parse_args(argv)

    build = Path(args.build)
    if adc_design.is_converter(args.design):
        return converter_main(args.step, args.design, build)

    if args.step not in STEPS:
        print(f"lysro: the step '{args.step}' is a converter's only; the ring takes "
              f"{', '.join(sorted(STEPS))}", file=sys.stderr)
        return 2
    try:
        design = design_file.load(args.design)
    except design_file.DesignError as error:
        print(f"lysro: {error}", file=sys.stderr)
        return 2

    try:
        if args.step in SIZED:
            design = sizer.sized(design, build)
        for step in STEPS[args.step]:
            step(design, build)
    except (design_file.DesignError, sizer.SizingError, ngspice.SpiceError) as error:
        print(f"lysro: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
