# ------------------------------------------------------------------------------
# measure.py   frequency, power, settling and loop measurements
# ------------------------------------------------------------------------------
from __future__ import annotations

import numpy as np


class MeasurementError(ValueError):
    """A waveform from which the figure cannot be taken."""


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def crossings(time: np.ndarray, values: np.ndarray, level: float, edge: str = "rise") -> np.ndarray:
    """Times at which values cross level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values differ in shape")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")

    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges: np.ndarray, periods: int) -> float:
    """Mean frequency over the last whole periods between rising edges."""
    edges = np.asarray(edges, dtype=float)
    if periods < 1:
        raise MeasurementError("at least one period is needed")
    if len(edges) < periods + 1:
        raise MeasurementError(f"{len(edges) - 1} whole periods, {periods} needed")
    window = edges[-(periods + 1):]
    return periods / (window[-1] - window[0])


def period_frequencies(edges: np.ndarray) -> np.ndarray:
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("no whole period")
    return 1.0 / np.diff(edges)


def transition_times(time: np.ndarray, values: np.ndarray, supply: float, edge: str = "rise",
                     low: float = 0.1, high: float = 0.9) -> np.ndarray:
    """Duration of every whole edge between the low and high shares of the supply."""
    if supply <= 0 or not 0 < low < high < 1:
        raise MeasurementError("edge levels must lie inside a positive supply")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = crossings(time, values, first * supply, edge)
    stops = crossings(time, values, last * supply, edge)
    durations = []
    previous = -np.inf
    for stop in stops:
        begun = starts[(starts <= stop) & (starts > previous)]
        if len(begun):
            durations.append(stop - begun[-1])
        previous = stop
    return np.array(durations)


def remaining_error(frequencies: np.ndarray, slowest_ratio: float) -> float:
    """Relative error still to settle after the last period.

    The mean step per period is the slope of a straight line fitted to the period frequencies,
    which averages out period-to-period noise.  A loop that settles by a ratio r each period
    still has step r / (1 - r) to go, and r is taken at the slowest that the loop allows.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 4:
        raise MeasurementError("at least four periods are needed to judge settling")
    if not 0 < slowest_ratio < 1:
        raise MeasurementError("the settling ratio must lie between 0 and 1")
    slope = np.polyfit(np.arange(len(frequencies)), frequencies, 1)[0]
    return abs(slope) * slowest_ratio / (1.0 - slowest_ratio) / abs(frequencies.mean())


def settle_time(edges: np.ndarray, tolerance: float, final_periods: int, least_settled: int) -> tuple[float, float]:
    """Time from zero until every later period lies within tolerance of the final frequency.

    Returns the settling time and the final frequency, the mean over the last final_periods.
    """
    final = frequency(edges, final_periods)
    per_period = period_frequencies(edges)
    outside = np.nonzero(np.abs(per_period / final - 1.0) > tolerance)[0]
    first_settled = 0 if len(outside) == 0 else outside[-1] + 1
    if len(per_period) - first_settled < least_settled:
        raise MeasurementError(
            f"only {len(per_period) - first_settled} periods within {tolerance:.1%} at the end of the run")
    return float(edges[first_settled]), final


# ------------------------------------------------------------------------------
# Levels and power
# ------------------------------------------------------------------------------

def window(time: np.ndarray, start: float, stop: float) -> np.ndarray:
    if not stop > start:
        raise MeasurementError("empty window")
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 2:
        raise MeasurementError("fewer than two samples in the window")
    return selected


def swing_pct(time: np.ndarray, values: np.ndarray, supply: float, start: float, stop: float) -> float:
    """High level less low level of a clock, as a share of the supply."""
    if supply <= 0:
        raise MeasurementError("supply must be positive")
    samples = np.asarray(values)[window(time, start, stop)]
    middle = 0.5 * supply
    high, low = samples[samples > middle], samples[samples <= middle]
    if len(high) == 0 or len(low) == 0:
        raise MeasurementError("the clock does not cross half the supply in the window")
    return 100.0 * (np.median(high) - np.median(low)) / supply


def mean_value(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Time average over the window, by the trapezoid rule on the simulator's own steps."""
    selected = window(time, start, stop)
    t, v = np.asarray(time)[selected], np.asarray(values)[selected]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def interval_means(time: np.ndarray, values: np.ndarray, starts, stops) -> np.ndarray:
    """Time average of values over each interval from starts[i] to stops[i]."""
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or starts.ndim != 1 or len(starts) == 0:
        raise MeasurementError("intervals need as many starts as stops")
    return np.array([mean_value(time, values, start, stop) for start, stop in zip(starts, stops)])


def supply_power(time: np.ndarray, voltage: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Mean power drawn from a supply; current flows into the circuit."""
    power = mean_value(time, np.asarray(voltage) * np.asarray(current), start, stop)
    if power <= 0:
        raise MeasurementError(f"supply power {power:.3g} W is not positive; check the current's sign")
    return power


def start_time(time: np.ndarray, values: np.ndarray, tolerance: float, final_share: float = 0.1) -> float:
    """First time after which values stay within tolerance of their final mean."""
    time, values = np.asarray(time), np.asarray(values)
    final = mean_value(time, values, time[-1] - final_share * (time[-1] - time[0]), time[-1])
    if final <= 0:
        raise MeasurementError(f"final value {final:.3g} is not positive")
    outside = np.nonzero(np.abs(values / final - 1.0) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the last sample is still outside the tolerance")
    return float(time[outside[-1] + 1])


# ------------------------------------------------------------------------------
# Stability figures
# ------------------------------------------------------------------------------

def box_pct(values) -> float:
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasurementError("a box needs two values or more")
    if np.any(values <= 0):
        raise MeasurementError("frequencies must be positive")
    return 100.0 * (values.max() - values.min()) / values.mean()


def line_sensitivity(supplies, frequencies, reference: float | None = None) -> float:
    """(fmax - fmin) / f_reference / supply span, in %/V.

    Without a reference the mean of the lowest and highest supply's frequencies stands in for it.
    """
    supplies = np.asarray(supplies, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(supplies) != len(frequencies) or len(supplies) < 2:
        raise MeasurementError("line sensitivity needs two supplies or more, each with a frequency")
    span = supplies.max() - supplies.min()
    if span <= 0:
        raise MeasurementError("the supplies do not differ")
    if np.any(frequencies <= 0):
        raise MeasurementError("frequencies must be positive")
    if reference is None:
        reference = 0.5 * (frequencies[np.argmin(supplies)] + frequencies[np.argmax(supplies)])
    return 100.0 * (frequencies.max() - frequencies.min()) / reference / span


def shift_pct(value: float, reference: float) -> float:
    if reference <= 0 or value <= 0:
        raise MeasurementError("frequencies must be positive")
    return 100.0 * (value / reference - 1.0)


def paired_shift(edges, reference_edges, periods: int, judged: int,
                 slowest_ratio: float) -> tuple[float, float]:
    """Shift of one run's frequency from a reference run's, period by period, in %, and
    the share of the shift still to settle.

    Both runs start from one state and release together, so their settling transients
    match period for period and drop out of the ratio. The shift is the mean over the last
    periods, and the ratio's remaining error is judged over the last judged periods.
    """
    for series in (edges, reference_edges):
        if np.any(np.diff(np.asarray(series, dtype=float)) <= 0):
            raise MeasurementError("clock edges must rise in time")
    own = period_frequencies(edges)
    reference = period_frequencies(reference_edges)
    count = min(len(own), len(reference))
    if count < max(periods, judged):
        raise MeasurementError(f"{count} periods in both runs, {max(periods, judged)} needed")
    ratio = own[:count] / reference[:count]
    shift = 100.0 * (float(np.mean(ratio[-periods:])) - 1.0)
    return shift, remaining_error(ratio[-judged:], slowest_ratio)


def phase_margin(frequency_hz, real, imag) -> tuple[float, float]:
    """Phase margin and crossover of a loop gain that is large and positive at low frequency."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if len(gain) < 3 or np.any(np.diff(frequency_hz) <= 0):
        raise MeasurementError("the sweep needs rising frequencies")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1.0:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    if abs(phase[0]) > 45.0:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: not negative feedback")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below one")
    k = below[0]
    x0, x1 = np.log(frequency_hz[k - 1]), np.log(frequency_hz[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = (0.0 - y0) / (y1 - y0)
    crossover = float(np.exp(x0 + share * (x1 - x0)))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + float(phase_at), crossover


def corner_frequency(frequency_hz, real, imag) -> float:
    """First frequency at which a response falls 3 dB below its value at the lowest frequency."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.abs(np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float))
    if len(magnitude) < 3 or np.any(np.diff(frequency_hz) <= 0):
        raise MeasurementError("the sweep needs rising frequencies")
    if not magnitude[0] > 0:
        raise MeasurementError("no response at the lowest frequency")
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the response never falls 3 dB")
    k = below[0]
    x0, x1 = np.log(frequency_hz[k - 1]), np.log(frequency_hz[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (np.log(level) - y0) / (y1 - y0) * (x1 - x0)))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def integrated_noise(frequency_hz, density, low_hz: float) -> float:
    """rms value of a noise density (per root hertz) from low_hz to the end of the sweep."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency_hz) < 2 or np.any(np.diff(frequency_hz) <= 0):
        raise MeasurementError("the noise sweep needs rising frequencies")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if not frequency_hz[0] <= low_hz < frequency_hz[-1]:
        raise MeasurementError(f"{low_hz:g} Hz lies outside the noise sweep")
    selected = frequency_hz >= low_hz
    f, power = frequency_hz[selected], density[selected] ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


def relative_gain(frequency_low: float, frequency_high: float, step_v: float) -> float:
    """d ln f / dV of an oscillator from two frequencies a control step apart."""
    if frequency_low <= 0 or frequency_high <= 0:
        raise MeasurementError("frequencies must be positive")
    if step_v <= 0:
        raise MeasurementError("the control step must be positive")
    return float(np.log(frequency_high / frequency_low) / step_v)
