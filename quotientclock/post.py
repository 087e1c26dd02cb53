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
SETTLE_PERIODS  = 16      # output periods judged for settling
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


def stability(folder: Path) -> None:
    table = read_table(folder / "loopgain.dat")
    margin, crossover = measure.phase_margin(scale(table, "frequency"), column(table, "real(lg)"),
                                             column(table, "imag(lg)"))
    emit("pm_deg", margin)
    emit("crossover_hz", crossover)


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
    emit("vco_gain_per_v", gain)
    emit("control_noise_uv", 1e6 * sigma)
    emit("period_rms_pct", 100 * gain * sigma)


BENCHES = {"bias": bias, "stab_r": stability, "stab_c": stability, "jitter": jitter}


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
