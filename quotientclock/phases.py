# ------------------------------------------------------------------------------
# phases.py   phase sequence check of timer runs
# ------------------------------------------------------------------------------
"""Every output period after reset release must hold exactly eight VCO periods, and every
phase must switch on its own VCO rising edge.  A lost phase edge leaves the count intact
but moves f_out by several percent, so a run that fails here has no figures.

A record that breaks the sequence raises PhaseError.  A record that cannot be judged at
all (missing, garbled, too short) raises MeasurementError.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError, crossings
from .waveform import WaveformError, column, read_table

# ------------------------------------------------------------------------------
# Sequence of qc_logic
# ------------------------------------------------------------------------------

GRAY = (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100)
COUNTS = len(GRAY)
OUTPUT_COUNT = 4
OUTPUTS = ("phi_r", "phi_c", "phi_z", "phi_s", "chop", "phi1", "phi2", "clk_out")

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# A phase edge is read at half supply against the VCO edge at half supply.  In a
# co-simulated run the adc_bridge takes the clock edge at the first accepted time point
# after it, so the phases follow the VCO edge by 2.4 to 38 ns at a 100 ns maximum step.
# The transistor netlist alone switches 0.3 to 1.0 ns after it on 1.2 ns clock edges,
# and 0.2 to 2.1 ns on 10 ns edges.  A flip-flop can trigger before a slow clock edge
# reaches half supply, hence the small lead.  50 ns is 0.3% of a VCO period, so an edge
# taken on a neighbouring VCO edge is never accepted.
EDGE_DELAY_LIMIT     = 50e-9
EDGE_LEAD_LIMIT      = 5e-9
PHI_R_TOLERANCE      = 0.01      # one output period
PHI_R_MEAN_TOLERANCE = 2e-4      # mean over the run
LEAST_OUTPUT_PERIODS = 4


def decode(count: int) -> dict[str, bool]:
    """Levels of the outputs in one count out of reset, decoded as in qc_logic."""
    code = GRAY[count % COUNTS]
    bit2, bit1, bit0 = bool(code & 4), bool(code & 2), bool(code & 1)
    chop = bit2 != bit1
    return {
        "phi_r":   not (bit2 or bit1 or bit0),
        "phi_c":   not (bit2 or bit1),
        "phi_z":   bit2 if bit0 else bit1,
        "phi_s":   bit2 and not bit1 and not bit0,
        "chop":    chop,
        "phi1":    bit0 and not chop,
        "phi2":    not bit0 and chop,
        "clk_out": bit2,
    }


SEQUENCE = {name: tuple(decode(count)[name] for count in range(COUNTS)) for name in OUTPUTS}


class PhaseError(MeasurementError):
    """A run whose count or phases break the sequence of qc_logic."""


@dataclass(frozen=True)
class PhaseSummary:
    output_periods: int
    vco_periods: int              # in each output period
    worst_phi_r_error: float      # phi_r length over its VCO period, less one
    mean_phi_r_error: float
    earliest_delay: float         # phase edge less its VCO edge
    latest_delay: float

    def figures(self) -> dict[str, float]:
        return {
            "output_periods":      self.output_periods,
            "vco_periods":         self.vco_periods,
            "phi_r_worst_pct":     100.0 * self.worst_phi_r_error,
            "phi_r_mean_pct":      100.0 * self.mean_phi_r_error,
            "phase_delay_min_ns":  1e9 * self.earliest_delay,
            "phase_delay_max_ns":  1e9 * self.latest_delay,
        }


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def worst(errors) -> float:
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0:
        raise MeasurementError("no values to judge")
    return float(errors[np.argmax(np.abs(errors))])


def signal(table: dict, name: str) -> np.ndarray:
    try:
        return column(table, f"v({name})")
    except WaveformError as error:
        raise MeasurementError(str(error)) from None


def edges(time: np.ndarray, values: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Both kinds of crossing in time order, with True for a rising one."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(times, kind="stable")
    return times[order], rising[order]


def at(time: float) -> str:
    return f"{1e3 * time:.6f} ms"


def release_time(table: dict, supply: float) -> float:
    """Time at which rst first falls.

    A later return to reset is left for check() to find, which refuses rst high after release.
    """
    time = timescale(table)
    reset = signal(table, "rst")
    falls = crossings(time, reset, 0.5 * supply, "fall")
    if len(falls) == 0:
        raise MeasurementError("rst never falls")
    if reset[-1] > 0.5 * supply:
        raise MeasurementError("rst is high at the end of the run")
    return float(falls[0])


def timescale(table: dict) -> np.ndarray:
    """The time column, which may repeat a value where wrdata prints too few digits."""
    try:
        time = column(table, "time")
    except WaveformError as error:
        raise MeasurementError(str(error)) from None
    if np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise MeasurementError("time does not rise")
    return time


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(table: dict, supply: float, release: float,
          delay_limit: float = EDGE_DELAY_LIMIT, lead_limit: float = EDGE_LEAD_LIMIT) -> PhaseSummary:
    """Judge every whole output period that starts after release."""
    if not np.isfinite(supply) or supply <= 0:
        raise MeasurementError(f"supply {supply!r} must be positive")
    time = timescale(table)
    level = 0.5 * supply
    if not time[0] <= release < time[-1]:
        raise MeasurementError(f"release at {at(release)} lies outside the run")

    vco = crossings(time, signal(table, "clk"), level, "rise")
    outputs = {name: signal(table, name) for name in OUTPUTS}
    reset = signal(table, "rst")

    # output periods after release, which comes with a clk_out edge that is not judged
    starts = crossings(time, outputs["clk_out"], level, "rise")
    starts = starts[starts > release + delay_limit]
    if len(starts) < LEAST_OUTPUT_PERIODS + 1:
        raise MeasurementError(f"{max(len(starts) - 1, 0)} whole output periods after release, "
                               f"{LEAST_OUTPUT_PERIODS} needed")

    # VCO edge of each clk_out edge
    owners = np.searchsorted(vco, starts + lead_limit, side="right") - 1
    if owners[0] < 0:
        raise MeasurementError(f"clk_out rises at {at(starts[0])} before any VCO edge")
    delays = starts - vco[owners]
    late = np.nonzero((delays > delay_limit) | (delays < -lead_limit))[0]
    if len(late):
        raise PhaseError(f"clk_out rises at {at(starts[late[0]])}, {1e9 * delays[late[0]]:.1f} ns "
                         f"after the last VCO edge")

    # eight VCO periods in each
    held = np.diff(owners)
    wrong = np.nonzero(held != COUNTS)[0]
    if len(wrong):
        index = wrong[0]
        raise PhaseError(f"output period {index + 1} (from {at(starts[index])}) holds "
                         f"{held[index]} VCO periods, not {COUNTS}")

    # judged span, from the first VCO edge of the first period to the last of the last
    first, last = owners[0], owners[-1]
    span_start, span_stop = vco[first] - lead_limit, vco[last] + delay_limit
    judged = (time >= span_start) & (time <= span_stop)
    if np.any(reset[judged] > level):
        raise PhaseError(f"rst is high at {at(time[judged][np.argmax(reset[judged] > level)])}, "
                         f"after release")

    # each output switches on its own VCO edges
    matched: dict[tuple[str, int], float] = {}
    all_delays = []
    for name in OUTPUTS:
        sequence = SEQUENCE[name]
        times, rising = edges(time, outputs[name], level)
        inside = (times >= span_start) & (times <= span_stop)
        times, rising = times[inside], rising[inside]
        used = np.zeros(len(times), bool)
        for index in range(first, last + 1):
            count = (OUTPUT_COUNT + index - first) % COUNTS
            before, after = sequence[(count - 1) % COUNTS], sequence[count]
            if before == after:
                continue
            near = np.nonzero((times >= vco[index] - lead_limit) & (times <= vco[index] + delay_limit))[0]
            kind = "rise" if after else "fall"
            if len(near) != 1 or rising[near[0]] != after:
                raise PhaseError(f"{name} does not {kind} once within {1e9 * delay_limit:.0f} ns "
                                 f"of the VCO edge at {at(vco[index])} (count {count})")
            used[near[0]] = True
            matched[name, index] = float(times[near[0]])
            all_delays.append(times[near[0]] - vco[index])
        if not np.all(used):
            stray = times[~used][0]
            raise PhaseError(f"{name} {'rises' if rising[~used][0] else 'falls'} at {at(stray)}, "
                             f"on no VCO edge of its sequence")

    # phi_r against its own VCO period
    errors = []
    for owner in owners[:-1]:
        rise_edge = owner + (0 - OUTPUT_COUNT) % COUNTS
        fall_edge = rise_edge + 1
        length = matched["phi_r", fall_edge] - matched["phi_r", rise_edge]
        errors.append(length / (vco[fall_edge] - vco[rise_edge]) - 1.0)
    errors = np.array(errors)
    worst_error, mean_error = worst(errors), float(errors.mean())
    if abs(worst_error) > PHI_R_TOLERANCE:
        index = int(np.argmax(np.abs(errors)))
        raise PhaseError(f"phi_r lasts {1 + worst_error:.4f} of its VCO period in output period "
                         f"{index + 1} (from {at(starts[index])}), limit {PHI_R_TOLERANCE:.0%}")
    if abs(mean_error) > PHI_R_MEAN_TOLERANCE:
        raise PhaseError(f"phi_r lasts {1 + mean_error:.6f} of its VCO period on average over "
                         f"{len(errors)} output periods, limit {PHI_R_MEAN_TOLERANCE:.2%}")

    return PhaseSummary(output_periods=len(errors), vco_periods=COUNTS, worst_phi_r_error=worst_error,
                        mean_phi_r_error=mean_error, earliest_delay=float(min(all_delays)),
                        latest_delay=float(max(all_delays)))


def check_file(path: str | Path, supply: float, release: float | None = None, **limits) -> PhaseSummary:
    """check() on a wrdata table; without a release time, rst's last fall stands in."""
    try:
        table = read_table(path)
    except WaveformError as error:
        raise MeasurementError(str(error)) from None
    if release is None:
        release = release_time(table, supply)
    return check(table, supply, release, **limits)


# ------------------------------------------------------------------------------
# Simulator log
# ------------------------------------------------------------------------------

def time_reversals(log: str | Path) -> int:
    """Lines of an ngspice log in which the Icarus shim reports a step back in time."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    with log.open(errors="replace") as lines:
        return sum(1 for line in lines if "time reversal" in line.lower())
