# ==============================================================================
# test_equations.py      Equations against hand calculations
# ==============================================================================

import math

import pytest

from lysro import equations


# ------------------------------------------------------------------------------
# Reference paper examples
# ------------------------------------------------------------------------------

def test_paper_regulator_error():
    # Proposed solution: 0.8 V reference, A_v = 1000 (60 dB), 0.8 mV of error
    gain = equations.gain_from_db(60)
    assert gain == pytest.approx(1000)
    assert equations.regulator_error(0.8, gain) == pytest.approx(0.8e-3)
    assert equations.gain_for_error(0.8, 0.8e-3) == pytest.approx(1000)
    assert equations.gain_to_db(1000) == pytest.approx(60)


def test_paper_filter():
    # Equations 3.1 and 3.2: 100 kOhm at 100 kHz needs 15.92 pF
    assert equations.rc_capacitance(100e3, 100e3) == pytest.approx(15.92e-12, abs=0.005e-12)
    assert equations.rc_corner(100e3, 15.92e-12) == pytest.approx(100e3, rel=1e-3)


def test_project_filter():
    # 500 kOhm and 3.2 pF of the first-cut sizing give about 100 kHz
    assert equations.rc_corner(500e3, 3.2e-12) == pytest.approx(99.47e3, rel=1e-3)


def test_project_regulator_error():
    # 60 dB at VREF 0.6 V leaves 0.6 mV
    assert equations.regulator_error(0.6, equations.gain_from_db(60)) == pytest.approx(0.6e-3)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def test_stage_delay():
    # 0.7 x 10 kOhm x 10 fF + 0.7 x 20 kOhm x 10 fF = 70 ps + 140 ps
    assert equations.stage_delay(10e3, 20e3, 10e-15) == pytest.approx(210e-12)
    assert equations.stage_delay(20e3, 10e3, 10e-15) == pytest.approx(210e-12)


def test_period_has_both_edges():
    # 7 stages of 100 ps: 1.4 ns and 714.3 MHz, where 1/(N T_D) would give twice that
    assert equations.period(7, 100e-12) == pytest.approx(1.4e-9)
    assert equations.frequency(7, 100e-12) == pytest.approx(714.29e6, rel=1e-4)
    assert equations.frequency(7, 100e-12) == pytest.approx(0.5 / (7 * 100e-12))


def test_inverse_forms():
    delay = equations.delay_for(7, 250e6)
    assert delay == pytest.approx(1 / (14 * 250e6))
    assert equations.frequency(7, delay) == pytest.approx(250e6)

    c = equations.capacitance_for(11e3, 10e3, delay)
    assert equations.stage_delay(11e3, 10e3, c) == pytest.approx(delay)

    r = equations.edge_resistance(1.4e-9, 200e-15)
    assert r == pytest.approx(10e3)
    assert 0.7 * r * 200e-15 == pytest.approx(1.4e-9)


def test_no_silent_zero():
    with pytest.raises(ZeroDivisionError):
        equations.regulator_error(0.6, 0)
    assert math.isinf(equations.gain_to_db(math.inf))
