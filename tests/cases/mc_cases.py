# ==============================================================================
# mc_cases.py            Sign-off runs of the mc bench, as signoff leaves them
# ==============================================================================

import json
from pathlib import Path

BENCH      = "mc"
CORNER     = "ss_cold"
SAMPLES    = 40
ROW        = "mc_oscillate"
SPREAD_ROW = "mc_spread"

# Head of an ngspice log of one sample, as signoff 1.6c wrote it at ss_cold
LOG_HEAD = """\

Note: Compatibility modes selected: hs a


Circuit: * run at ss, 1.62 v, -40 c, res high, cap high

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

No. of Data Rows : 333
"""

LOG_TAIL = "Note: Simulation executed from .control section \n"

# A measure prints its value padded to 20 characters, print in %.10e
MEASURE = "{name:<20}=  {value:e}\n"
PRINT   = "{name} = {value:.10e}\n"

STALLED = """\
Error: measure  freq_mhz  find(AT) : out of interval
 meas dc freq_mhz find v(f) when v(y)=0.9 fall=1 failed!

"""


def run_log(frequency):
    """Log of one sample: frequency in MHz, or None for a sample that stalls."""
    if frequency is None:
        body = STALLED + PRINT.format(name="oscillates", value=0)
    else:
        body = (MEASURE.format(name="freq_mhz", value=frequency)
                + PRINT.format(name="oscillates", value=1))
    return LOG_HEAD + body + LOG_TAIL


def report(share, spread=None):
    """report.json, trimmed to what is left of a run's spec check."""
    figures = {"spec.mc_oscillate": share}
    if spread is not None:
        figures["spec.mc_spread"] = spread
    items = [
        {"name": ROW, "status": "pass" if share >= 0.95 else "fail",
         "text": f"{share:g} (at least 0.95) at {CORNER}, mean of {SAMPLES} samples"},
        {"name": SPREAD_ROW, "status": "fail", "text": "not measured"},
    ]
    return {
        "version": "1.6c",
        "name":    "rosc",
        "top":     None,
        "verdict": "FAIL",
        "release": False,
        "not_run": [],
        "figures": figures,
        "checks": {
            "spec": {
                "status":  "fail",
                "seconds": 2.7,
                "items":   items,
                "figures": {key: {"value": value, "recorded": False, "scale": None}
                            for key, value in figures.items()},
                "notes":   [],
            },
        },
        "inputs": {},
    }


def sample_folder(root, index):
    return Path(root) / "spec" / BENCH / f"{CORNER}_sample_{index}"


def write_case(root, frequencies, share=None):
    """A run folder with report.json and one log for each entry of frequencies,
    in MHz, None for a stalled sample. Returns the report's path."""
    root = Path(root)
    for index, frequency in enumerate(frequencies, start=1):
        folder = sample_folder(root, index)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log(frequency))
    if share is None:
        share = sum(frequency is not None for frequency in frequencies) / len(frequencies)
    path = root / "report.json"
    path.write_text(json.dumps(report(share), indent=4))
    return path
