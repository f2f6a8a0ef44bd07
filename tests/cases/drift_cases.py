# ==============================================================================
# drift_cases.py         Nominal supply-bench runs on a stand-in bar
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

from lysro.ngspice import SPICEINIT

# Stand-in bar: the kit's body alone, 2000 ohm per square on a 1.41 um width
# with the kit's length trim, and no heads
SHEET  = 2000.0
WIDTH  = 1.41
TRIM   = 0.0592
LENGTH = 11.08

# Figures printed by the stand-in osc deck: the bar's resistance / 100 as
# freq_mhz, and its current at 1 V as iin_ua
FIGURES = ("freq_mhz", "iin_ua")

# The stand-in model sits in the deck, because every xhigh_po line of
# cells.spice must be an instance that the study can scale
DECK = f"""\
* osc stand-in with one xhigh_po bar
.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
Rbody r0 r1 {{{SHEET:g} * (l - {TRIM:g}) / {WIDTH:g}}}
.ends sky130_fd_pr__res_xhigh_po_1p41
.include cells.spice
Vin top 0 1
Xbar top bottom 0 lysro_bar
Vsense bottom 0 0
.control
op
let freq_mhz = 1e-2 / i(Vsense)
let iin_ua = 1e6 * i(Vsense)
print freq_mhz
print iin_ua
.endc
.end
"""

CELLS = f"""\
* lysro_bar
.subckt lysro_bar TOP BOTTOM VSS
XR1 TOP BOTTOM VSS sky130_fd_pr__res_xhigh_po_1p41 l={LENGTH:g}
.ends lysro_bar
"""

# A corner's own temperature, as a limits file gives it
LIMITS_CORNER = """\
[[corner]]
name    = "{name}"
process = "tt"
vdd     = 1.8
temp    = {temp}
"""


def body_ohms(length):
    return SHEET * (length - TRIM) / WIDTH


def figures(length):
    """Figures of the stand-in deck for a bar of this length, in closed form."""
    ohms = body_ohms(length)
    return {"freq_mhz": ohms / 100, "iin_ua": 1e6 / ohms}


def run_log(values):
    """A log as ngspice prints the figures, name = value in %e."""
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


def write_run(folder, deck=DECK, cells=CELLS, log=True):
    """A nominal run folder with run.sp and cells.spice. With log set, ngspice
    runs the deck there to leave run.log as signoff would."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    if log:
        (folder / ".spiceinit").write_text(SPICEINIT)
        with open(folder / "run.log", "w") as output:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        assert status == 0, (folder / "run.log").read_text()
    return folder


def write_nominal(root, bench, corners):
    """The bench's run folder at each corner under root/spec, as signoff sim
    leaves them. ngspice runs once and its log is copied to the rest."""
    first, *rest = corners
    source = write_run(Path(root) / "spec" / bench / first)
    for corner in rest:
        target = write_run(Path(root) / "spec" / bench / corner, log=False)
        shutil.copy(source / "run.log", target / "run.log")
    return Path(root)


def write_limits(path, temps):
    """A limits file with one corner for each (name, temperature)."""
    path = Path(path)
    path.write_text("\n".join(LIMITS_CORNER.format(name=name, temp=temp)
                              for name, temp in temps))
    return path
