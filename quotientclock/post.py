# ------------------------------------------------------------------------------
# post.py   figures of the deck benches from their tables
# ------------------------------------------------------------------------------
"""Run after a deck, in the project's root: ``python3 -m quotientclock.post BENCH``.

Reads the tables that the deck wrote in $SIGNOFF_DIR (or the folder given with --dir) and
prints each figure as ``name = value``.  Any table or measurement that cannot be read ends the
run with exit status 1, so that no figure is printed from it.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError
from .waveform import WaveformError, column, read_table, scale

OUTPUT_PERIODS  = 8       # output periods in each frequency measurement
SETTLE_PERIODS  = 12      # output periods judged for settling
SETTLED_ERROR   = 2e-4    # remaining relative error accepted as settled
START_TOLERANCE = 0.01    # start-up: within 1% of the final frequency
START_PERIODS   = 16      # start-up: periods that must stay within it, and the final mean
BLOCKS = ("bias", "ref", "ota", "rbranch", "cbranch", "integ", "vco")


def emit(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Locked clock
# ------------------------------------------------------------------------------

def clock_edges(table: dict) -> tuple[np.ndarray, np.ndarray, float]:
    time = scale(table, "time")
    clock = column(table, "v(clk_out)")
    supply = float(np.median(column(table, "v(vdd)")))
    return time, measure.crossings(time, clock, 0.5 * supply, "rise"), supply


def locked_frequency(table: dict, slowest_ratio: float) -> tuple[float, np.ndarray, float]:
    """Frequency over the last whole output periods, refused if the loop is still moving.

    slowest_ratio is the share of its error that the loop keeps from one output period to
    the next, at its slowest.
    """
    time, edges, supply = clock_edges(table)
    frequency = measure.frequency(edges, OUTPUT_PERIODS)
    if len(edges) < SETTLE_PERIODS + 1:
        raise MeasurementError(f"{len(edges) - 1} output periods, {SETTLE_PERIODS} needed to judge settling")
    remaining = measure.remaining_error(measure.period_frequencies(edges[-(SETTLE_PERIODS + 1):]),
                                        slowest_ratio)
    if remaining > SETTLED_ERROR:
        raise MeasurementError(f"not settled: {remaining:.3%} of the frequency still to come")
    return frequency, edges, remaining


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def bias(folder: Path) -> None:
    table = read_table(folder / "bias.dat")
    time = scale(table, "time")
    current = column(table, "i(vib)")
    emit("start_us", 1e6 * measure.start_time(time, current, 0.1))
    emit("current_na", 1e9 * measure.mean_value(time, current, 0.9 * time[-1], time[-1]))


def loop_margin(folder: Path, name: str) -> tuple[float, float]:
    table = read_table(folder / name)
    return measure.phase_margin(scale(table, "frequency"), column(table, "real(lg)"), column(table, "imag(lg)"))


def stab_c(folder: Path) -> None:
    """B loop with its averaged load, M2 at I_b and at 3 I_b, the worse margin judged."""
    lock_margin, lock_crossover = loop_margin(folder, "loopgain.dat")
    high_margin, high_crossover = loop_margin(folder, "loopgain_3ib.dat")
    ota = read_table(folder / "ota_gain.dat")
    pole = measure.corner_frequency(scale(ota, "frequency"), column(ota, "real(ota)"), column(ota, "imag(ota)"))
    emit("pm_deg", min(lock_margin, high_margin))
    emit("crossover_hz", lock_crossover)
    emit("pm_lock_deg", lock_margin)
    emit("pm_3ib_deg", high_margin)
    emit("crossover_3ib_hz", high_crossover)
    emit("ota_pole_hz", pole)


def impedance(table: dict) -> np.ndarray:
    return column(table, "real(v(a))") + 1j * column(table, "imag(v(a))")


def stab_r(folder: Path) -> None:
    """OTA1 loop from its broken loop, local loop from the impedance at a, the worse margin judged."""
    ota_margin, ota_crossover = loop_margin(folder, "loopgain.dat")
    closed = read_table(folder / "impedance_closed.dat")
    opened = read_table(folder / "impedance_open.dat")
    frequency = scale(closed, "frequency")
    if not np.array_equal(frequency, scale(opened, "frequency")):
        raise MeasurementError("the open and closed impedance sweeps differ in frequency")
    # Blackman: Z_closed = Z_open / (1 + T) at a node that the loop passes through
    local = impedance(opened) / impedance(closed) - 1
    local_margin, local_crossover = measure.phase_margin(frequency, local.real, local.imag)
    emit("pm_deg", min(ota_margin, local_margin))
    emit("crossover_hz", ota_crossover)
    emit("pm_ota_deg", ota_margin)
    emit("pm_local_deg", local_margin)
    emit("crossover_local_hz", local_crossover)


# ------------------------------------------------------------------------------
# A against the window length
# ------------------------------------------------------------------------------

WINDOW_STRETCH = 0.05     # longer phi_r window of the step run, share of its length
MOVE_PERIODS   = 8        # output periods judged from the window step on
LEVEL_PERIODS  = 4        # output periods before the step for A's level and dip


def window_edges(table: dict) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling phi_r edges, one pair for each whole output period."""
    time = scale(table, "time")
    phase = column(table, "v(phi_r)")
    level = 0.5 * float(np.max(phase))
    rises = measure.crossings(time, phase, level, "rise")
    falls = measure.crossings(time, phase, level, "fall")
    if len(rises) < 2:
        raise MeasurementError("fewer than two phi_r windows")
    falls = falls[falls > rises[0]]
    count = min(len(rises) - 1, len(falls))
    return rises[:count + 1], falls[:count]


def rbranch_window(folder: Path) -> None:
    runs = {}
    for name in ("ref", "step"):
        table = read_table(folder / f"rbranch_window_{name}.dat")
        rises, falls = window_edges(table)
        time = scale(table, "time")
        a = column(table, "v(a)")
        runs[name] = {
            "width": falls - rises[:-1],
            "period": measure.interval_means(time, a, rises[:-1], rises[1:]),
            "window": measure.interval_means(time, a, rises[:-1], falls),
            "vp": measure.interval_means(time, column(table, "v(vp)"), rises[:-1], rises[1:]),
        }
    ref, step = runs["ref"], runs["step"]
    count = min(len(ref["width"]), len(step["width"]))
    stretch = step["width"][:count] / ref["width"][:count] - 1
    longer = np.nonzero(stretch > 0.5 * WINDOW_STRETCH)[0]
    if len(longer) == 0:
        raise MeasurementError("the step run has no longer window")
    first = int(longer[0])
    if first < LEVEL_PERIODS or count - first < MOVE_PERIODS:
        raise MeasurementError(f"window step at output period {first} of {count}: "
                               f"{LEVEL_PERIODS} periods needed before it and {MOVE_PERIODS} from it")
    judged = stretch[first:first + MOVE_PERIODS]
    if np.any(np.abs(judged / WINDOW_STRETCH - 1) > 0.2):
        raise MeasurementError(f"window stretched by {100 * judged.min():.2f} to {100 * judged.max():.2f}%, "
                               f"not {100 * WINDOW_STRETCH:g}%")

    move = (step["period"] - ref["period"][:len(step["period"])])[first:first + MOVE_PERIODS]
    before = slice(first - LEVEL_PERIODS, first)
    emit("move_mv", 1e3 * move[np.argmax(np.abs(move))])
    emit("move_last_mv", 1e3 * move[-1])
    emit("dip_mv", 1e3 * float(np.mean(ref["window"][before] - ref["period"][before])))
    emit("level_mv", 1e3 * float(np.mean(ref["period"][before] - ref["vp"][before])))


CHOP_PERIODS = 16         # last whole output periods averaged for OTA2's input currents


def chop_current(folder: Path) -> None:
    table = read_table(folder / "chop_current.dat")
    time = scale(table, "time")
    phase = column(table, "v(phi_r)")
    rises = measure.crossings(time, phase, 0.5 * float(np.max(phase)), "rise")
    if len(rises) < 2 * CHOP_PERIODS + 2:
        raise MeasurementError(f"{len(rises) - 1} output periods, {2 * CHOP_PERIODS + 1} needed")
    # A chop edge falls on every phi_r rise, and its spike would count in or out of a
    # period by where the samples fall, so the periods start half a count later.
    starts = rises[:-1] + np.mean(np.diff(rises)) / 16
    for name, column_name in (("b", "i(vam_b)"), ("vn", "i(vam_n)")):
        current = column(table, column_name)
        last = measure.mean_value(time, current, starts[-CHOP_PERIODS - 1], starts[-1])
        before = measure.mean_value(time, current, starts[-2 * CHOP_PERIODS - 1], starts[-CHOP_PERIODS - 1])
        emit(f"i_{name}_pa", 1e12 * last)
        emit(f"i_{name}_before_pa", 1e12 * before)


JITTER_STEP_V    = 0.01   # control step between the two VCO runs
VCO_PERIODS      = 16


def jitter(folder: Path) -> None:
    frequencies = []
    for name in ("jitter_low", "jitter_high"):
        table = read_table(folder / f"{name}.dat")
        clock = column(table, "v(clk)")
        edges = measure.crossings(scale(table, "time"), clock, 0.5 * float(clock.max()))
        frequencies.append(measure.frequency(edges, VCO_PERIODS))
    gain = measure.relative_gain(frequencies[0], frequencies[1], JITTER_STEP_V)
    noise = read_table(folder / "jitter_noise.dat")
    # the loop holds the control below its own bandwidth, which the deck computes
    low_hz = float(column(noise, "loop_bw_hz")[0])
    if not low_hz > 0:
        raise MeasurementError(f"loop bandwidth {low_hz:g} Hz is not positive")
    sigma = measure.integrated_noise(scale(noise, "frequency"), column(noise, "onoise_spectrum"), low_hz)
    emit("loop_gain", float(column(noise, "loop_gain_period")[0]))
    emit("vco_gain_per_v", gain)
    emit("control_noise_uv", 1e6 * sigma)
    emit("period_rms_pct", 100 * gain * sigma)


BENCHES = {"bias": bias, "stab_r": stab_r, "stab_c": stab_c, "jitter": jitter,
           "rbranch_window": rbranch_window, "chop_current": chop_current}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="quotientclock.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](Path(arguments.dir))
    except (WaveformError, MeasurementError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
