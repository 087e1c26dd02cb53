# ------------------------------------------------------------------------------
# loopfit.py   per-period model of the locked loop
# ------------------------------------------------------------------------------
"""Averaged per-period model fitted to a record of output period frequencies.

A first-order loop keeps the share r of its error each output period,

    f[k+1] - f_final = r (f[k] - f_final),

and a loop with a second slow mode (A or B not held stiff) follows

    f[k+1] - f_final = r1 (f[k] - f_final) + r2 (f[k-1] - f_final),

whose poles are the roots of z^2 - r1 z - r2.  Both are fitted by least squares.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError


@dataclass
class LoopFit:
    final_hz: float
    poles: np.ndarray          # per output period; real or complex
    rms_residual: float        # relative, per period

    @property
    def slowest(self) -> float:
        """Magnitude of the slowest pole, the share of error kept each period."""
        return float(np.max(np.abs(self.poles)))

    @property
    def gain(self) -> float:
        """Loop gain per period of the slowest mode, 1 - |slowest pole|."""
        return 1.0 - self.slowest


def _checked(frequencies, least: int) -> np.ndarray:
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise MeasurementError(f"{values.size} period frequencies, {least} needed for the fit")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("period frequencies must be finite and positive")
    return values


def fit(frequencies, order: int) -> LoopFit:
    """Fit the model of the given order (1 or 2) to a record of period frequencies."""
    if order not in (1, 2):
        raise MeasurementError(f"model order {order} is not 1 or 2")
    values = _checked(frequencies, 3 * order + 3)
    scale = float(np.mean(values))
    relative = values / scale

    # f[k+1] = c + sum r_i f[k+1-i]
    rows = len(relative) - order
    columns = [np.ones(rows)] + [relative[order - 1 - lag:order - 1 - lag + rows] for lag in range(order)]
    design = np.column_stack(columns)
    target = relative[order:]
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        # a record with one mode alone leaves the second-order terms undetermined
        if order == 2:
            return fit(values, 1)
        raise MeasurementError("the record does not move enough to fit the loop")
    constant, coefficients = solution[0], solution[1:]
    if abs(1.0 - coefficients.sum()) < 1e-9:
        raise MeasurementError("the fitted loop has no final value")

    final = constant / (1.0 - coefficients.sum())
    poles = np.roots(np.concatenate([[1.0], -coefficients]))
    residual = float(np.sqrt(np.mean((design @ solution - target) ** 2)))
    return LoopFit(final * scale, poles, residual)


def settle_periods(frequencies, final_hz: float, tolerance: float) -> int:
    """Number of leading periods outside the tolerance band; every later one lies inside."""
    values = _checked(frequencies, 1)
    if not final_hz > 0 or not tolerance > 0:
        raise MeasurementError("final frequency and tolerance must be positive")
    outside = np.nonzero(np.abs(values / final_hz - 1.0) > tolerance)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1
