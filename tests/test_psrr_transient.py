# ==============================================================================
# test_psrr_transient.py AC rejection against the transient sine fit
# ==============================================================================

import math

import numpy
import pytest

from lysro.checks import psrr_transient
from lysro.checks.psrr_transient import Comparison, PsrrError

FREQUENCY = psrr_transient.FREQUENCY
START = psrr_transient.SETTLE
STOP = START + psrr_transient.PERIODS / FREQUENCY


def _waves(ripple, drive=0.05, drift=2e-3, ring=5e-3, points=20000):
    """VREG with a settling tail, a ring ripple at 313 MHz and the sine."""
    time = numpy.sort(numpy.random.default_rng(7).uniform(0, STOP, points))
    phase = 2 * math.pi * FREQUENCY * time
    vreg = (1.0 + drift * numpy.exp(-time / 1e-6) + ring * numpy.sin(2 * math.pi * 313e6 * time)
            - ripple * numpy.sin(phase - 0.7))
    vin = 1.8 + drive * numpy.sin(phase)
    return time, vreg, vin


def _write(path, time, vreg, vin):
    path.write_text("".join(f"{t:.9e} {a:.9e} {t:.9e} {b:.9e}\n"
                            for t, a, b in zip(time, vreg, vin)))
    return path


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ripple", [5e-4, 2.5e-3])
def test_fit_against_hand_value(ripple):
    """50 mV on VIN and the given ripple on VREG: 20 log10(0.05 / ripple)."""
    time, vreg, vin = _waves(ripple)
    expected = 20 * math.log10(0.05 / ripple)
    assert psrr_transient.rejection_db(time, vreg, vin) == pytest.approx(expected, abs=0.2)


def test_fit_sees_a_factor_of_two():
    time, vreg, vin = _waves(1e-3)
    once = psrr_transient.rejection_db(time, vreg, vin)
    time, vreg, vin = _waves(2e-3)
    assert once - psrr_transient.rejection_db(time, vreg, vin) == pytest.approx(6.02, abs=0.2)


def test_read_back(tmp_path):
    time, vreg, vin = _waves(1e-3, points=2000)
    read = psrr_transient.read_waves(_write(tmp_path / "waves.txt", time, vreg, vin))
    assert numpy.allclose(read[0], time) and numpy.allclose(read[2], vin)


@pytest.mark.parametrize("text, message", [
    ("0 1.0 0 1.8\nnan 1.0 0 1.8\n", "cannot be read"),
    ("0 1.0 0\n", "cannot be read"),
    ("0 1.0 0 one\n", "cannot be read"),
    ("0 1.0 0 1.8\n" * 10, "too few"),
    ("", "too few"),
])
def test_garbled_waves(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(PsrrError, match=message):
        psrr_transient.read_waves(path)


def test_missing_waves(tmp_path):
    with pytest.raises(PsrrError, match="missing"):
        psrr_transient.read_waves(tmp_path / "waves.txt")


def test_flat_sine_fails():
    time, vreg, vin = _waves(1e-3)
    with pytest.raises(PsrrError, match="no amplitude"):
        psrr_transient.rejection_db(time, vreg, numpy.full_like(vin, 1.8))


def test_window_without_points():
    time, vreg, vin = _waves(1e-3)
    with pytest.raises(PsrrError, match="lie in the window"):
        psrr_transient.rejection_db(time[time < START], vreg[time < START], vin[time < START])


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ac, transient, passed", [
    (30.0, 32.99, True),
    (30.0, 33.01, False),
    (30.0, 27.01, True),
    (30.0, 26.99, False),
    (33.01, 30.0, False),
    (26.99, 30.0, False),
])
def test_judge_limit_both_ways(ac, transient, passed):
    assert psrr_transient.judge(Comparison(ac, transient)) is passed


@pytest.mark.parametrize("ac, transient", [(math.nan, 30.0), (30.0, math.inf), (None, 30.0)])
def test_judge_refuses_bad_values(ac, transient):
    with pytest.raises(PsrrError):
        psrr_transient.judge(Comparison(ac, transient))


def test_missing_cells(tmp_path):
    assert psrr_transient.main(["--build", str(tmp_path)]) == 1
