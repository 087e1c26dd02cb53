# ------------------------------------------------------------------------------
# timerbench.py   whole-timer benches with co-simulated logic
# ------------------------------------------------------------------------------
"""Command benches: ``python3 -m quotientclock.timerbench loop|trim|drift|line|ripple|startup``.

Each run is a transient of the whole timer: the analog blocks as transistors from the netlists
that the sign-off tool hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and the project's SPICE
levels, with the gate netlist of qc_logic co-simulated in Icarus.  Every run must pass the phase
check of quotientclock.phases before any of its figures is used.  A run whose count or phases
break the sequence is a failed timer, so the bench prints each of its row figures not yet
printed as nan and exits 0.  A run whose simulation fails, whose record cannot be read or
whose clock has not settled gives no figure, and the bench exits 1.
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from threading import Lock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import logicbench, loopfit, measure, phases, trim
from .measure import MeasurementError
from . import post
from .post import (BLOCKS, OUTPUT_PERIODS, SETTLE_PERIODS, SETTLED_ERROR, START_PERIODS,
                   START_TOLERANCE, locked_frequency)
from .trim import TrimError
from .waveform import WaveformError, column, read_raw, read_table, scale

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/qc_refgen.spice", "spice/qc_core.spice")
PARTS = ("benches/timer_inputs.spice", "benches/timer_logic.spice", "benches/timer_dut.spice",
         "benches/timer_state.spice")
LOGIC_MODEL = ROOT / "build" / "logic" / "qc_logic.vvp"
LINK_LOCK = Lock()

TARGET_HZ = 8000.0
DRIFT_TEMPERATURES = (0.0, 17.5, 35.0, 52.5, 70.0)
LINE_ENDS = (0.9, 1.1)

# An adc_bridge takes a clock edge at the first accepted time point after it, so the
# step is capped at 100 ns to keep phi_r within 0.02% of its VCO period on average.
TRAN_MAX_STEP = "0.1u"
STARTUP_LIMIT_MS = 20.0
STARTUP_AFTER_LOCK_MS = 1.0

RIPPLE_AMPLITUDE = 0.02
RIPPLE_FREQUENCY = 100e3
RIPPLE_EDGE = 5e-9

# Levels of a locked run at each corner at the nominal codes, which the runs start
# from (benches/timer_state.spice): the chain's outputs as shares of the supply, V_C,
# the follower gates and the drop of the ring's supply filter in volts, and the output
# frequency that sets each run's length. They are the loop bench's levels at lock
# (ff_hot from a run with the OTA tails of 1.5 units), with the filter drops of the
# vco bench since the replica's current rose.
LOCK_LEVELS = {
    "tt":      {"vp": 0.12403, "vn": 0.061934, "vc": 0.4147, "gate_r": 0.4780,
                "gate_c": 0.4740, "vddf_drop": 0.0549, "freq": 7707.0},
    "ss_cold": {"vp": 0.12420, "vn": 0.062056, "vc": 0.4494, "gate_r": 0.5160,
                "gate_c": 0.5147, "vddf_drop": 0.0299, "freq": 6406.0},
    "ff_hot":  {"vp": 0.12370, "vn": 0.061697, "vc": 0.3662, "gate_r": 0.4123,
                "gate_c": 0.4131, "vddf_drop": 0.1108, "freq": 10316.0},
}

# VCO gain over frequency near 64 kHz (vco bench), which moves the start of V_C for
# a run whose trim code sets another frequency than the typed levels
VCO_GAIN_PER_V = {"tt": 19.95, "ss_cold": 20.40, "ff_hot": 18.38}

# The VCO control and the follower gates follow the threshold voltage, so a run at
# another temperature than its corner's starts from levels moved by this slope. The
# untrimmed runs at 27 C and 1.8 V locked 1.0 mV/K (ff_hot) and 1.1 mV/K (ss_cold)
# away from their corner's levels once the supply slope below is taken out.
LEVEL_SLOPE_V_PER_K = -1.05e-3
CORNER_TEMPERATURE = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}

# The ring runs faster at a lower supply for the same control, so V_C at lock moves
# with the supply: a line run at tt and 1.62 V started 20% fast from the 1.8 V level
# and locked 9.2 mV lower. The follower gates move with V_P and V_N.
LEVEL_SLOPE_V_PER_V = {"vc": 0.051, "gate_r": 0.155, "gate_c": 0.062}
CORNER_SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}

# Each run covers the reset, the settling that follows it and the periods judged for
# settling, counted in output periods at the frequency the run is expected to have.
RUN_PERIODS = 20
RESET_MS = 0.1

# The logic releases the reset 16 output periods after pre_ok and two clk_out edges
# of its synchroniser, so every run first spends this many output periods in reset.
RESET_PERIODS = 18

# The loop bench gives the function, power and swing rows from one run a corner, so it
# runs a few periods longer than the others.
LOOP_PERIODS = 24

# Loop gain per output period at the nominal code, C_SW V_N K_out / (f_out C1). The VCO
# is exponential in its control, so the gain grows with C_SW alone, and a run at another
# code keeps 1 - gain x C_SW(code) / C_SW(nominal) of its error each period; the
# settling rule extrapolates with that ratio. The gains are the jitter bench's, from
# the VCO gain, C_SW, V_N and C1 at each corner.
LOOP_GAIN = {"tt": 0.420, "ss_cold": 0.419, "ff_hot": 0.395}

# At tt, reltol 1e-4 held f_out within 0.009% of its 1e-5 value and 1e-3 only within
# 0.034%, with 2.6 Hz of scatter a period against 0.35 Hz (design review, W2). The
# start-up run stays at the default 1e-3, because its figures are times to a 1% band.
RUN_RELTOL = 1e-4

PHASE_NODES = ("clk", "phi_r", "phi_c", "phi_z", "phi_s", "chop", "phi1", "phi2", "clk_out", "rst")
RESERVOIR_NODES = ("xcore.a", "xcore.b", "xcore.vp", "xcore.vn")
LEVEL_NODES = ("xcore.vc", "xcore.gate_r", "xcore.gate_c")


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


PRINTED: set[str] = set()


def emit(name: str, value: float) -> None:
    post.emit(name, value)
    PRINTED.add(name)


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through the sign-off tool")
    return value


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    temperature: float
    supply: float
    ftrim: int = trim.NOMINAL_CODE
    tctrim: int = trim.NOMINAL_TC_CODE
    expected_hz: float | None = None
    start_hz: float | None = None      # untrimmed frequency that the lock levels give
    reltol: float | None = RUN_RELTOL
    periods: int = RUN_PERIODS
    ripple: bool = False
    startup: bool = False
    currents: bool = False
    nodes: tuple[str, ...] = field(default=())
    raw: bool = False                  # every vector into a binary raw file

    def saved(self) -> list[str]:
        if self.raw:
            return ["all"]
        vectors = [f"v({node})" for node in PHASE_NODES + self.nodes] + ["v(vdd)"]
        if self.startup:
            vectors.append("v(lock)")
        if self.currents:
            vectors += [f"i(v_{block})" for block in BLOCKS]
        return vectors


def supply_lines(run: Run) -> list[str]:
    if run.startup:
        return ["V_supply supply 0 PWL(0 0 100u {vsup})", "R_supply supply vdd 1"]
    if run.ripple:
        half_period = 0.5 / RIPPLE_FREQUENCY
        pulse = (f"PULSE({-RIPPLE_AMPLITUDE / 2} {RIPPLE_AMPLITUDE / 2} 0 {RIPPLE_EDGE} {RIPPLE_EDGE} "
                 f"{half_period - RIPPLE_EDGE} {2 * half_period})")
        return ["V_supply supply_dc 0 {vsup}", f"V_ripple supply supply_dc {pulse}", "R_supply supply vdd 1"]
    return ["V_supply supply 0 {vsup}", "R_supply supply vdd 1"]


def part_text(path: Path, folder: Path) -> str:
    """A bench part as the run folder needs it, with the logic model reached by a link."""
    text = path.read_text()
    if "$ROOT/build/logic/qc_logic.vvp" in text:
        link = folder / "qc_logic.vvp"
        if not LOGIC_MODEL.is_file():
            raise BenchError(f"{LOGIC_MODEL} is missing; run make build")
        # the runs of a bench write their decks at once, into one folder
        with LINK_LOCK:
            if not (link.is_symlink() and link.resolve() == LOGIC_MODEL.resolve()):
                link.unlink(missing_ok=True)
                link.symlink_to(LOGIC_MODEL)
        # ngspice lowers the case of this path, so it names the link in the run folder
        text = text.replace("$ROOT/build/logic/qc_logic.vvp", "qc_logic.vvp")
    return text


def control_lines(run: Run, stop_ms: float) -> list[str]:
    saved = " ".join(run.saved())
    lines = [".control", "set num_threads=1", f"save {saved}"]
    if run.startup:
        # stop once lock rises, then run on for the settling margin
        lines += [
            "stop when v(lock) > {0.5*vsup}",
            f"tran {TRAN_MAX_STEP} {STARTUP_LIMIT_MS}m",
            "let lock_time = time[length(time) - 1]",
            f"let end_time = lock_time + {STARTUP_AFTER_LOCK_MS}m",
            "delete all",
            "stop when time > $&end_time",
            "resume",
        ]
    else:
        lines.append(f"tran {TRAN_MAX_STEP} {stop_ms:.4g}m")
    lines.append("rusage all")
    if run.raw:
        lines += ["set filetype=binary", f"write {run.name}.raw"]
    else:
        # wrdata writes 9 digits by default, which repeats time stamps 0.1 us apart at ms
        lines += ["option numdgt=15", "set wr_singlescale", "set wr_vecnames", f"wrdata {run.name}.dat {saved}"]
    return lines + [".endc", ".end", ""]


def corner_name() -> str:
    name = setting("SIGNOFF_CORNER")
    if name not in LOCK_LEVELS:
        raise BenchError(f"no lock levels for corner {name!r}")
    return name


def corner_state(temperature: float, supply: float) -> dict[str, float]:
    """Lock levels of the run's corner, moved to the run's temperature and supply;
    mismatch samples of a corner start from its own levels."""
    name = corner_name()
    state = dict(LOCK_LEVELS[name])
    heat = LEVEL_SLOPE_V_PER_K * (temperature - CORNER_TEMPERATURE[name])
    for level in ("vc", "gate_r", "gate_c"):
        supply_shift = LEVEL_SLOPE_V_PER_V[level] * (supply - CORNER_SUPPLY[name])
        state[level] = round(state[level] + heat + supply_shift, 5)
    return state


def run_stop_ms(expected_hz: float, periods: int = RUN_PERIODS) -> float:
    return RESET_MS + 1e3 * (RESET_PERIODS + periods) / expected_hz


def typed_start(run: Run) -> tuple[list[str], float]:
    """Levels of benches/timer_state.spice for the run's corner, temperature, supply and
    expected frequency."""
    state = corner_state(run.temperature, run.supply)
    start_vc = state["vc"] + control_shift(run)
    lines = [f".param lock_vp = {{vsup*{state['vp']}}} lock_vn = {{vsup*{state['vn']}}}",
             f".param lock_vc = {start_vc:.5f} lock_vcs = {start_vc:.5f}",
             f".param lock_gate_r = {state['gate_r']} lock_gate_c = {state['gate_c']}",
             f".param lock_vddf_drop = {state['vddf_drop']}"]
    return lines, state["freq"]


def timer_deck(run: Run, folder: Path) -> str:
    includes = [setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")]
    includes += [str(ROOT / level) for level in LEVELS]
    lines = [f"* {run.name}"] + [f".include {path}" for path in includes]
    lines += [f".temp {run.temperature}",
              f".param vsup = {run.supply}",
              f".param ftrim = {run.ftrim}",
              f".param tctrim = {run.tctrim}"]
    if run.reltol is not None:
        lines.append(f".options reltol={run.reltol:g}")
    # KLU took 10% less CPU than Sparse on a 16-period tt run, every period within 0.011%
    lines.append(".options klu")
    lines += supply_lines(run)

    # The start-up run begins from nothing; the others from the corner's typed levels
    if run.startup:
        start, start_hz = [], LOCK_LEVELS[corner_name()]["freq"]
    else:
        start, start_hz = typed_start(run)
    lines += start
    for part in PARTS:
        if part.endswith("timer_state.spice") and run.startup:
            continue
        lines.append(part_text(ROOT / part, folder))

    if run.startup:
        # en is tied to VDD, as a system with no enable control wires it
        ties = {"V_en        en_drive       0 {vsup}": "V_en        en_drive       vdd 0",
                "V_en_logic  en_logic_drive 0 PWL(0 0 100n 0 110n {vsup})": "V_en_logic  en_logic_drive vdd 0"}
        for old, new in ties.items():
            if not any(old in line for line in lines):
                raise BenchError(f"the enable line {old!r} is missing from the bench parts")
            lines = [line.replace(old, new) for line in lines]
    expected = run.expected_hz if run.expected_hz else start_hz
    return "\n".join(lines + control_lines(run, run_stop_ms(expected, run.periods)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Result:
    table: dict
    supply: float
    release: float
    check: phases.PhaseSummary
    time_reversals: int


def simulate(run: Run) -> Result:
    folder = Path(setting("SIGNOFF_DIR"))
    deck = folder / f"{run.name}.sp"
    deck.write_text(timer_deck(run, folder))
    record = folder / f"{run.name}.{'raw' if run.raw else 'dat'}"
    record.unlink(missing_ok=True)
    log = folder / f"{run.name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}; see {log.name}")
    text = log.read_text(errors="replace")
    if "Unable to open" in text:
        raise BenchError(f"{log.name}: the co-simulated logic did not load")

    table = read_raw(record) if run.raw else read_table(record)
    time = scale(table, "time")
    supply = float(np.median(column(table, "v(vdd)")[time > 0.5 * time[-1]]))
    releases = measure.crossings(time, column(table, "v(rst)"), 0.5 * supply, "fall")
    if len(releases) == 0:
        raise MeasurementError(f"{run.name}: reset was never released")
    # the first release, so that a later fall back into reset fails the check
    summary = phases.check(table, supply, float(releases[0]))
    reversals = phases.time_reversals(log)
    for name, value in summary.figures().items():
        emit(f"{run.name}_{name}", value)
    emit(f"{run.name}_time_reversals", reversals)
    return Result(table, supply, float(releases[0]), summary, reversals)


def slowest_ratio(code: int) -> float:
    """Share of its error that the loop keeps each output period at this trim code."""
    gain = LOOP_GAIN[corner_name()] * trim.capacitance(code) / trim.capacitance(trim.NOMINAL_CODE)
    if not 0 < gain < 1:
        raise MeasurementError(f"loop gain {gain:.3g} a period at code {code} is outside 0 to 1")
    return 1.0 - gain


def simulate_all(runs: list[Run]) -> list[Result]:
    """Independent runs at once, one single-threaded ngspice process each, so that a
    bench's wall time is that of its longest run."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(simulate, run) for run in runs]
        return [future.result() for future in futures]


def locked(run: Run, result: Result) -> float:
    frequency, _, _ = locked_frequency(result.table, slowest_ratio(run.ftrim))
    emit(f"{run.name}_freq_hz", frequency)
    return frequency


def locked_run(run: Run) -> tuple[float, Result]:
    result = simulate(run)
    return locked(run, result), result


def corner() -> tuple[float, float]:
    return float(setting("SIGNOFF_TEMP")), float(setting("SIGNOFF_VDD"))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def reservoir_errors(result: Result, settle_s: float = 0.5e-3) -> dict[str, float]:
    """Worst distance of A's period mean from V_P and of B's from V_N, over the whole
    output periods that start settle_s or more after release.

    A dips in every phi_R window while C_A supplies the pulse, and B in every phi_C window,
    so the levels that the OTAs hold are the means over whole output periods.
    """
    time = scale(result.table, "time")
    edges = measure.crossings(time, column(result.table, "v(clk_out)"), 0.5 * result.supply, "rise")
    edges = edges[edges >= result.release + settle_s]
    if len(edges) < 2:
        raise MeasurementError("the run ends too soon after release to judge A and B")
    errors = {}
    for node, reference in (("a", "vp"), ("b", "vn")):
        difference = column(result.table, f"v(xcore.{node})") - column(result.table, f"v(xcore.{reference})")
        means = [measure.mean_value(time, difference, start, stop) for start, stop in zip(edges[:-1], edges[1:])]
        errors[node] = float(np.max(np.abs(means)))
    return errors


def logic_alone(supply: float, runner: logicbench.Runner) -> logicbench.LogicResult:
    """The logic's transistors alone, clocked at eight times the corner's typed lock
    frequency, so that the run need not wait for the whole timer's."""
    vco_hz = 8 * LOCK_LEVELS[corner_name()]["freq"]
    return logicbench.run(Path(setting("SIGNOFF_DIR")) / "logic", setting("SIGNOFF_HEADER"),
                          setting("SIGNOFF_NETLIST"), vco_hz, supply, runner=runner)


def loop_bench() -> None:
    temperature, supply = corner()
    run = Run("loop", temperature, supply, currents=True, nodes=RESERVOIR_NODES + LEVEL_NODES,
              periods=LOOP_PERIODS)

    # The transistor logic alone outlasts the whole-timer run, so the sign-off run
    # simulates it at tt alone, where the power row is judged, beside the timer.
    runner = logicbench.Runner()
    with ThreadPoolExecutor(max_workers=1) as pool:
        logic_run = pool.submit(logic_alone, supply, runner) if corner_name() == "tt" or recording() else None
        try:
            frequency, result = locked_run(run)
        except BaseException:
            # a timer run that gives no figure needs no logic figures either
            runner.stop()
            raise
        logic = logic_run.result() if logic_run else None
    table, time = result.table, scale(result.table, "time")
    edges = measure.crossings(time, column(table, "v(clk_out)"), 0.5 * result.supply, "rise")
    start, stop = edges[-(OUTPUT_PERIODS + 1)], edges[-1]

    emit("freq_hz", frequency)
    emit("swing_pct", measure.swing_pct(time, column(table, "v(clk_out)"), result.supply, start, stop))
    errors = reservoir_errors(result)
    emit("a_error_mv", 1e3 * errors["a"])
    emit("b_error_mv", 1e3 * errors["b"])

    # levels at lock, from which the typed levels of the corner are kept
    for node in LEVEL_NODES + ("xcore.vp", "xcore.vn"):
        level = measure.mean_value(time, column(table, f"v({node})"), start, stop)
        emit(f"{node.split('.')[-1]}_v", level)

    supply_wave = column(table, "v(vdd)")
    analog = 0.0
    for block in BLOCKS:
        current = measure.mean_value(time, column(table, f"i(v_{block})"), start, stop)
        emit(f"i_{block}_na", 1e9 * current)
        analog += measure.mean_value(time, supply_wave * column(table, f"i(v_{block})"), start, stop)

    if logic is None:
        return

    # the co-simulated logic draws nothing, so its transistors' current is added here
    for name, value in logic.figures().items():
        emit(f"logic_{name}", value)
    emit("i_logic_na", 1e9 * logic.supply_current)
    power = analog + result.supply * logic.supply_current
    if power <= 0:
        raise MeasurementError("total supply power is not positive")
    emit("power_nw", 1e9 * power)


def control_shift(run: Run) -> float:
    """Move of V_C from the lock levels to the run's expected frequency."""
    if run.start_hz is None or run.expected_hz is None:
        return 0.0
    if not run.start_hz > 0 or not run.expected_hz > 0:
        raise MeasurementError("frequencies for the start of V_C must be positive")
    return float(np.log(run.expected_hz / run.start_hz)) / VCO_GAIN_PER_V[setting("SIGNOFF_CORNER")]


def trimmed_code(temperature: float, supply: float) -> tuple[float, int]:
    untrimmed, _ = locked_run(Run("untrimmed", temperature, supply))
    code, clamped = trim.code_for(untrimmed, trim.NOMINAL_CODE, TARGET_HZ)
    emit("freq_untrimmed_hz", untrimmed)
    emit("code", code)
    emit("code_clamped", int(clamped))
    return untrimmed, code


def trim_bench() -> None:
    temperature, supply = corner()
    untrimmed, code = trimmed_code(temperature, supply)
    frequency, _ = locked_run(Run("trimmed", temperature, supply, ftrim=code, expected_hz=TARGET_HZ,
                                  start_hz=untrimmed))
    emit("freq_hz", frequency)


def drift_bench() -> None:
    _, supply = corner()
    untrimmed, code = trimmed_code(27.0, supply)
    runs = [Run(f"drift_{temperature:g}c".replace(".", "p"), temperature, supply, ftrim=code,
                expected_hz=TARGET_HZ, start_hz=untrimmed) for temperature in DRIFT_TEMPERATURES]
    frequencies = [locked(run, result) for run, result in zip(runs, simulate_all(runs))]
    emit("box_pct", measure.box_pct(frequencies))


def line_bench() -> None:
    temperature, supply = corner()
    runs = [Run(name, temperature, supply * scale_factor)
            for name, scale_factor in zip(("line_low", "line_high"), LINE_ENDS)]
    results = simulate_all(runs)
    frequencies = [locked(run, result) for run, result in zip(runs, results)]
    emit("sens_pct_per_v", measure.line_sensitivity([result.supply for result in results], frequencies))


def released_edges(result: Result) -> np.ndarray:
    time = scale(result.table, "time")
    edges = measure.crossings(time, column(result.table, "v(clk_out)"), 0.5 * result.supply, "rise")
    return edges[edges >= result.release - 1e-9]


def ripple_bench() -> None:
    # Both runs start from one state, so the shift is judged period by period, where
    # their common settling drops out.
    temperature, supply = corner()
    clean, rippled = simulate_all([Run("ripple_off", temperature, supply),
                                   Run("ripple_on", temperature, supply, ripple=True)])
    clean_edges = released_edges(clean)
    shift, remaining = measure.paired_shift(released_edges(rippled), clean_edges, OUTPUT_PERIODS,
                                            SETTLE_PERIODS, slowest_ratio(trim.NOMINAL_CODE))
    emit("ripple_off_freq_hz", measure.frequency(clean_edges, OUTPUT_PERIODS))
    emit("shift_remaining_pct", 100 * remaining)
    if remaining > SETTLED_ERROR:
        raise MeasurementError(f"shift not settled: {remaining:.3%} still to come")
    emit("shift_pct", shift)


# Starts off lock for the settling record, outside CI: V_C typed this far from its lock
# level in frequency, by the VCO gain
SETTLE_STARTS = {"up3": 0.03, "down3": -0.03, "down5": -0.05}


def settle_figures(edges: np.ndarray) -> dict[str, float]:
    """Start, final frequency, periods to settle within the settling rule's band and the
    slowest mode of the fitted per-period model, from the clock edges after release."""
    frequencies = measure.period_frequencies(edges)
    final = measure.frequency(edges, OUTPUT_PERIODS)
    model = loopfit.fit(frequencies[1:], 2)
    return {"start_pct": 100 * (frequencies[0] / final - 1), "final_hz": final,
            "settle_periods": loopfit.settle_periods(frequencies, final, SETTLED_ERROR),
            "slowest_pole": model.slowest, "model_final_hz": model.final_hz}


def settle_bench() -> None:
    temperature, supply = corner()
    lock_hz = LOCK_LEVELS[corner_name()]["freq"]
    finals = {}
    runs = [Run(f"settle_{tag}", temperature, supply, expected_hz=lock_hz * (1 + offset), start_hz=lock_hz,
                nodes=RESERVOIR_NODES) for tag, offset in SETTLE_STARTS.items()]
    for tag, result in zip(SETTLE_STARTS, simulate_all(runs)):
        figures = settle_figures(released_edges(result))
        for name, value in figures.items():
            emit(f"{tag}_{name}", value)
        finals[tag] = figures["final_hz"]
    emit("up_down_pct", 100 * (finals["up3"] / finals["down3"] - 1))


def startup_figures(table: dict, supply: float) -> dict[str, float]:
    time = scale(table, "time")
    edges = measure.crossings(time, column(table, "v(clk_out)"), 0.5 * supply, "rise")
    settle, final = measure.settle_time(edges, START_TOLERANCE, START_PERIODS, START_PERIODS)
    lock_edges = measure.crossings(time, column(table, "v(lock)"), 0.5 * supply, "rise")
    if len(lock_edges) == 0:
        raise MeasurementError("lock never rose")
    return {"freq_hz": final, "settle_ms": 1e3 * settle, "lock_ms": 1e3 * lock_edges[0],
            "lock_margin_ms": 1e3 * (lock_edges[0] - settle)}


def startup_bench() -> None:
    temperature, supply = corner()
    result = simulate(Run("startup", temperature, supply, startup=True, reltol=None,
                          nodes=("xcore.vc", "xcore.vpre", "slow", "pre_ok", "acq_en")))
    for name, value in startup_figures(result.table, result.supply).items():
        emit(name, value)


BENCHES = {
    "loop": loop_bench, "trim": trim_bench, "drift": drift_bench,
    "line": line_bench, "ripple": ripple_bench, "startup": startup_bench,
    "settle": settle_bench,
}

# figures that specification rows judge, printed as nan when a run breaks the sequence
ROW_FIGURES = {
    "loop":    ("freq_hz", "swing_pct", "power_nw"),
    "trim":    ("freq_untrimmed_hz", "freq_hz"),
    "drift":   ("box_pct",),
    "line":    ("sens_pct_per_v",),
    "ripple":  ("shift_pct",),
    "startup": ("settle_ms", "lock_margin_ms"),
    "settle":  (),
}


# a run that failed or could not be judged, which gives no figure
RUN_ERRORS = (BenchError, WaveformError, MeasurementError, TrimError, logicbench.BenchError)


# A sign-off run with every whole-timer run would take over two hours on 8 cores, so it
# refuses the mismatch samples' 40 runs, the line bench's runs away from each corner's own
# temperature (12 runs) and the ripple bench (6 runs). make mismatch-record, line-record
# and ripple-record run them with this variable set.
RECORD_RUNS = "QC_RECORD_RUNS"


def recording() -> bool:
    """Whether a record target asked for the runs that the sign-off run refuses."""
    return os.environ.get(RECORD_RUNS) == "1"


def mismatch_sample() -> str:
    """Seed of the run's mismatch sample, empty for the nominal run."""
    return os.environ.get("SIGNOFF_SEED", "").strip()


# Benches that the sign-off run leaves whole to their record targets, for its time
LEFT_TO_RECORDS = ("ripple", "drift")


def refused_in_signoff(bench: str) -> str:
    """Why the sign-off run leaves this run to a record target, or an empty string."""
    if recording():
        return ""
    seed = mismatch_sample()
    if seed and bench in ("trim", "line"):
        return f"mismatch sample {seed} is not simulated in the sign-off run; make mismatch-record runs it"
    if bench in LEFT_TO_RECORDS:
        return f"the {bench} runs are not simulated in the sign-off run; make {bench}-record runs them"
    if bench == "line":
        temperature = float(setting("SIGNOFF_TEMP"))
        own = CORNER_TEMPERATURE[corner_name()]
        if temperature != own:
            return (f"the line runs at {temperature:g} C are not simulated in the sign-off run, only at "
                    f"the corner's own {own:g} C; make line-record runs them")
    return ""


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="quotientclock.timerbench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    PRINTED.clear()
    try:
        refusal = refused_in_signoff(arguments.bench)
        if refusal:
            print(f"{arguments.bench}: {refusal}", file=sys.stderr)
            return 1
        BENCHES[arguments.bench]()
    except phases.PhaseError as error:
        print(f"{arguments.bench}: the timer broke its phase sequence: {error}", file=sys.stderr)
        for name in ROW_FIGURES[arguments.bench]:
            if name not in PRINTED:
                emit(name, float("nan"))
        return 0
    except RUN_ERRORS as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
