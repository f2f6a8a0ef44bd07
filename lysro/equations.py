# ==============================================================================
# equations.py           Ring, regulator and filter equations
# ==============================================================================

import math

# The reference paper writes the ring frequency as 1/(N T_D). A full period
# holds two passes round the ring, one for each edge, so the period here is
# 2 N T_D.


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def stage_delay(rn, rp, c):
    """T_D = 0.7 Rp C + 0.7 Rn C, in s from ohms and farads."""
    return 0.7 * rp * c + 0.7 * rn * c


def edge_resistance(delay, c):
    """Resistance that gives one edge of 0.7 R C into a fixed capacitor."""
    return delay / (0.7 * c)


def period(stages, delay):
    return 2 * stages * delay


def frequency(stages, delay):
    return 1 / period(stages, delay)


def delay_for(stages, freq):
    """Stage delay that gives freq with this many stages."""
    return 1 / (freq * period(stages, 1.0))


def capacitance_for(rn, rp, delay):
    """Stage load that gives this delay with these resistances."""
    return delay / (0.7 * (rn + rp))


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------

def regulator_error(vref, gain):
    """Static error V_ref/A_v of a loop with DC gain A_v (a ratio, not dB)."""
    return vref / gain


def gain_for_error(vref, error):
    return vref / error


def gain_from_db(db):
    return 10 ** (db / 20)


def gain_to_db(gain):
    return 20 * math.log10(gain)


# ------------------------------------------------------------------------------
# RC filter
# ------------------------------------------------------------------------------

def rc_corner(r, c):
    """Corner 1/(2 pi R C) of a first-order low-pass, in Hz."""
    return 1 / (2 * math.pi * r * c)


def rc_capacitance(r, corner):
    return 1 / (2 * math.pi * r * corner)


# ------------------------------------------------------------------------------
# Single-slope ramp
# ------------------------------------------------------------------------------

def ramp_slope(current, capacitance):
    """Slope I/C of a capacitor charged by a constant current, in V/s."""
    return current / capacitance


def slope_for(span, bits, period):
    """Slope that moves one LSB of span / 2**bits in one clock period."""
    return span / 2 ** bits / period


def code_width(slope, period):
    """Input that one count spans at this slope and clock, in V."""
    return slope * period
