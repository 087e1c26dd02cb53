# ------------------------------------------------------------------------------
# trim.py   frequency trim code from one measurement
# ------------------------------------------------------------------------------
"""Frequency trim code from one measured frequency.

Each window charges C_SW to V_N through the resistors, so the locked frequency follows
1 / C_SW with the conductance fixed.  Whole-timer runs at tt with ftrim 0, 81 and 255 held
f(0)/f(81) and f(255)/f(81) to C_SW(81)/C_SW(code) within 0.02% (design review, R1).  One
measurement at a known code fixes the scale, and the code follows from the capacitance that
gives the target.
"""

from __future__ import annotations

C_BASE = 3.50e-12
C_STEP = 20e-15
CODES  = 256

# nominal codes of the typical corner
# Code 81 gives 8 kHz at tt: the trim bench at tt read 7553.9 Hz at code 97 and the
# earlier window-time model computed 81 from it (sign-off simulation of the drift
# bench's untrimmed run, schematic); the 1/C_SW law gives 82 from the same reading.
NOMINAL_CODE    = 81
NOMINAL_TC_CODE = 10


class TrimError(ValueError):
    """A measurement from which no code can be computed."""


def capacitance(code: int) -> float:
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0 to {CODES - 1}")
    return C_BASE + code * C_STEP


def code_for(measured_hz: float, measured_code: int, target_hz: float) -> tuple[int, bool]:
    """Code nearest the target, and whether it had to be clamped to the trim range."""
    if not measured_hz > 0 or not target_hz > 0:
        raise TrimError("frequencies must be positive")
    c_target = capacitance(measured_code) * measured_hz / target_hz
    code = int(round((c_target - C_BASE) / C_STEP))
    clamped = code < 0 or code >= CODES
    return min(max(code, 0), CODES - 1), clamped
