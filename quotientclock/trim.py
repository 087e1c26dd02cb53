# ------------------------------------------------------------------------------
# trim.py   frequency trim code from one measurement
# ------------------------------------------------------------------------------
"""Frequency trim code from the lock equation with the dip of the summing node.

The resistors charge C_SW through node B, whose reservoir C_B shares its charge when C_SW
connects.  One window of length T_on then ends with

    T_on = (C_tot / G_sum) ln(1 + u),   u = (C_SW / C_tot) (G_sum / G_net),   C_tot = C_B + C_SW

and f_out = 1 / (M T_on).  One measured frequency fixes the unknown conductance scale; the
code then follows from the capacitance that gives the target.
"""

from __future__ import annotations

import math

from scipy.optimize import brentq

C_BASE   = 3.50e-12
C_STEP   = 20e-15
C_B      = 120e-12
CODES    = 256
DIVIDE_M = 8

# nominal codes of the typical corner
# Code 81 gives 8 kHz at tt: the trim bench at tt read 7553.9 Hz at code 97 and computed
# 81 from it (sign-off simulation of the drift bench's untrimmed run, schematic).
NOMINAL_CODE     = 81
NOMINAL_TC_CODE  = 10
NOMINAL_TC_RATIO = 0.589   # G_gp/G_hp at tc code 10 (rbranch_tc bench at tt)


class TrimError(ValueError):
    """A measurement from which no code can be computed."""


def capacitance(code: int) -> float:
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0 to {CODES - 1}")
    return C_BASE + code * C_STEP


def window_time(c_sw: float, g_sum: float, conductance_ratio: float) -> float:
    c_total = C_B + c_sw
    return c_total / g_sum * math.log1p(c_sw / c_total * conductance_ratio)


def conductance_ratio(tc_ratio: float) -> float:
    """G_sum / G_net for G_gp / G_hp = tc_ratio."""
    if not 0 <= tc_ratio < 1:
        raise TrimError(f"G_gp/G_hp of {tc_ratio} is outside 0 to 1")
    return (1 + tc_ratio) / (1 - tc_ratio)


def code_for(measured_hz: float, measured_code: int, target_hz: float, tc_ratio: float) -> tuple[int, bool]:
    """Code nearest the target, and whether it had to be clamped to the trim range."""
    if measured_hz <= 0 or target_hz <= 0:
        raise TrimError("frequencies must be positive")
    ratio = conductance_ratio(tc_ratio)
    c_measured = capacitance(measured_code)
    g_sum = DIVIDE_M * measured_hz * window_time(c_measured, 1.0, ratio)

    def error(c_sw: float) -> float:
        return 1.0 / (DIVIDE_M * window_time(c_sw, g_sum, ratio)) - target_hz

    low, high = 0.1 * C_BASE, 10 * capacitance(CODES - 1)
    if error(low) * error(high) > 0:
        raise TrimError("no capacitance reaches the target")
    c_target = brentq(error, low, high, xtol=1e-18)
    exact = (c_target - C_BASE) / C_STEP
    code = int(round(exact))
    clamped = code < 0 or code >= CODES
    return min(max(code, 0), CODES - 1), clamped
