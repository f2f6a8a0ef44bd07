# ==============================================================================
# startup_cases.py       Start-up bench around a stand-in regulator
# ==============================================================================

from pathlib import Path

BENCH = Path(__file__).resolve().parents[2] / "benches" / "startup.sp"

# The stand-in holds VREG at one value up to the dip and at another after it
STAND_IN = """\
.subckt lysro_ldo VIN VSS VREF VREG SENSE
Bvreg VREG VSS v = time < 2.1e-3 ? {first} : {last}
Rsense SENSE VSS 1meg
.ends
"""


def stand_in_deck(first, last, vdd=1.62):
    """The startup bench with the corner's VIN and the stand-in cell, whose
    VREG reads first on the first plateau and last at the end."""
    lines = BENCH.read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    cell = STAND_IN.format(first=first, last=last).splitlines()
    return "\n".join([lines[0], f".param vdd={vdd}"] + lines[1:end] + cell + lines[end:]) + "\n"
