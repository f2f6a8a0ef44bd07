# ==============================================================================
# mc_stats_cases.py      Many-sample mc runs at several corners
# ==============================================================================

from pathlib import Path

from cases.mc_cases import BENCH, LOG_HEAD, LOG_TAIL, PRINT

VREG = 1.2

# The bench measures VREG's average over its window, so the line carries
# the window's ends
MEASURE = "{name:<20}=  {value:e} from=  1.360000e-06 to=  1.700000e-06\n"

STALLED = """\
Error: measure  t_high_last  when(WHEN) : out of interval
 meas tran t_high_last when v(clk)=0.75 rise=10 from=1.36e-06 failed!

"""


def run_log(frequency, vreg=VREG):
    """Log of one sample as the mc bench prints it: frequency in MHz, or
    None for a sample that stalls, and VREG in V."""
    body = MEASURE.format(name="vreg_v", value=vreg)
    if frequency is None:
        body += STALLED + PRINT.format(name="oscillates", value=0)
    else:
        body += (PRINT.format(name="oscillates", value=1)
                 + PRINT.format(name="freq_mhz", value=frequency))
    return LOG_HEAD + body + LOG_TAIL


def spread_vregs(count):
    """VREG of count samples, spread over a few millivolts."""
    return [VREG + 1e-3 * (index % 7 - 3) for index in range(count)]


def sample_folder(root, corner, index):
    return Path(root) / "spec" / BENCH / f"{corner}_sample_{index}"


def write_corner(root, corner, frequencies, vregs=None):
    """One log for each entry of frequencies, in MHz or None for a stalled
    sample, with VREG in V. Returns root."""
    if vregs is None:
        vregs = spread_vregs(len(frequencies))
    assert len(vregs) == len(frequencies)
    for index, (frequency, vreg) in enumerate(zip(frequencies, vregs), start=1):
        folder = sample_folder(root, corner, index)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log(frequency, vreg))
    return Path(root)


def replace_in_log(root, corner, index, old, new):
    log = sample_folder(root, corner, index) / "run.log"
    text = log.read_text()
    assert old in text, old
    log.write_text(text.replace(old, new))
