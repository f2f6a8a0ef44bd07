# ==============================================================================
# spread_cases.py        Ring runs of the supply sweep and mismatch samples
# ==============================================================================

from pathlib import Path

BENCH  = "ring"
CORNER = "ss_cold"
SWEEP  = ("0.98", "1.0", "1.02")

LOG_HEAD = """\

Note: Compatibility modes selected: hs a


Circuit: * run at ss, {vdd} v, -40 c, res high, cap high

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

No. of Data Rows : 412
"""

LOG_TAIL = "Note: Simulation executed from .control section \n"

# The ring bench prints its figures, which ngspice writes in %e
PRINT = "{name} = {value:e}\n"


def run_log(frequency, vdd="1.0", current=42.0):
    body = PRINT.format(name="freq_mhz", value=frequency) + PRINT.format(name="idd_ua",
                                                                          value=current)
    return LOG_HEAD.format(vdd=vdd) + body + LOG_TAIL


def sweep_folder(root, supply):
    return Path(root) / "spec" / BENCH / f"{CORNER}_vdd_{supply}"


# signoff names a sample folder by the corner and the row's supply
RING_CORNER = f"{CORNER}_vdd_1.0"


def sample_folder(root, index):
    return Path(root) / "spec" / BENCH / f"{RING_CORNER}_sample_{index}"


def write_sweep(root, frequencies):
    """One ring run at each supply of the sweep, low to high, in MHz."""
    for supply, frequency in zip(SWEEP, frequencies, strict=True):
        folder = sweep_folder(root, supply)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log(frequency, supply))
    return Path(root)


def write_samples(root, frequencies):
    """One ring mismatch sample for each frequency, numbered from 1."""
    for index, frequency in enumerate(frequencies, start=1):
        folder = sample_folder(root, index)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log(frequency))
    return Path(root)


def replace_in_log(folder, old, new):
    log = Path(folder) / "run.log"
    text = log.read_text()
    assert old in text, old
    log.write_text(text.replace(old, new))
