# ------------------------------------------------------------------------------
# logicbench.py   qc_logic alone on transistors
# ------------------------------------------------------------------------------
"""``python3 -m quotientclock.logicbench --header H --netlist N --freq F --vdd V --dir D``

The whole-timer benches co-simulate the logic's gate netlist, so the transistor netlist of
qc_logic is simulated here alone, clocked by a pulse source whose edges are simulator
breakpoints, with the loads that it drives in the timer.  It prints the supply current over
whole output periods after reset release, the phase check, and the 10-90% edge times of
every output as ``name = value`` lines, or ends with exit status 1.
"""

from __future__ import annotations

import argparse
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, phases
from .measure import MeasurementError
from .waveform import WaveformError, column, read_table

PORTS = ("clk", "en", "bias_ok", "slow", "pre_ok", "phi_r", "phi_c", "phi_z", "phi_s", "chop", "phi1",
         "phi2", "rst", "clk_out", "lock", "run", "acq_en", "VDD", "VSS")
OUTPUTS = ("phi_r", "phi_c", "phi_z", "phi_s", "chop", "phi1", "phi2", "rst", "clk_out", "lock", "run",
           "acq_en")

# ------------------------------------------------------------------------------
# Loads in the timer
# ------------------------------------------------------------------------------

# Gate capacitance of the switches on each output, at 8.5 fF/um^2 of W x L plus
# 0.5 fF/um of width for both overlaps, from the leaf netlists.
LOADS_FF = {
    "phi_r":   7.1,    # qc_rbranch, four 1/0.15 switches
    "phi_c":   0.75,   # qc_cbranch, C_SW to B
    "phi_z":   0.75,   # qc_cbranch, C_SW to VSS
    "phi_s":   14.0,   # qc_integ, sampler, its inverter and the detector gates, L = 0.5
    "chop":    33.2,   # two qc_ota, four L = 1 chopper switches and an inverter each
    "phi1":    37.9,   # four qc_sc2to1 stages, four L = 0.5 switches and an inverter each
    "phi2":    37.9,   # as phi1
    "rst":     28.0,   # qc_integ, three L = 2 reset switches, precharge switch and inverter
    "run":     21.9,   # qc_vco enable gates, four of them L = 1
    "acq_en":  2.2,    # qc_integ, the acquisition switch, L = 0.5
    "clk_out": 50.0,   # pin load
    "lock":    50.0,   # pin load
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

CLOCK_EDGE      = 1.2e-9   # squarer output, 0-100% (0.86 and 1.08 ns 10-90% at tt, vco bench)
CLOCK_SEGMENTS  = 10       # breakpoints across each clock edge
CLOCK_OHMS      = 3e3      # about the squarer's output inverter
ENABLE_OHMS     = 10e3
ENABLE_AT       = 1.75     # VCO periods of reset; en rises mid-way between clock edges
JUDGED_PERIODS  = 8        # whole output periods after release, after the 16-period wait
SETTLE_PERIODS  = 16       # output periods that qc_logic waits after pre_ok
RELEASE_EDGES   = 4 + 8 * SETTLE_PERIODS   # VCO edges from en to release
TRAN_STEP       = 100e-9
TABLE           = "logic.dat"

# The kit cells switch within a few ns here, so the co-simulation allowance of the
# phase check is too loose for the transistor netlist.
DELAY_LIMIT     = 20e-9


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


@dataclass(frozen=True)
class LogicResult:
    supply_current: float
    supply: float
    summary: phases.PhaseSummary
    rise_times: dict[str, float]
    fall_times: dict[str, float]

    def figures(self) -> dict[str, float]:
        figures = {"current_na": 1e9 * self.supply_current,
                   "power_nw": 1e9 * self.supply_current * self.supply}
        figures.update(self.summary.figures())
        for name in OUTPUTS:
            if name in self.rise_times:
                figures[f"rise_{name}_ns"] = 1e9 * self.rise_times[name]
            if name in self.fall_times:
                figures[f"fall_{name}_ns"] = 1e9 * self.fall_times[name]
        return figures


def stop_periods(judged: int = JUDGED_PERIODS) -> int:
    """VCO periods simulated: reset, release, the judged output periods and one more."""
    return int(np.ceil(ENABLE_AT)) + RELEASE_EDGES + 8 * (judged + 1) + 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def clock_source(period: float, supply: float, periods: int) -> list[str]:
    points = [(0.0, 0.0)]
    for start in period * np.arange(1, periods + 1):
        for begin, low, high in ((start, 0.0, supply), (start + 0.5 * period, supply, 0.0)):
            share = np.linspace(0.0, 1.0, CLOCK_SEGMENTS + 1)
            points += [(begin + CLOCK_EDGE * x, low + (high - low) * x) for x in share]
    rows = [" ".join(f"{t:.12g} {v:.6g}" for t, v in points[i:i + 6]) for i in range(0, len(points), 6)]
    return ["V_clk clk_drive 0 PWL("] + [f"+ {row}" for row in rows] + ["+ )"]


def deck(header: str | Path, netlist: str | Path, frequency: float, supply: float,
         judged: int = JUDGED_PERIODS) -> str:
    if frequency <= 0 or supply <= 0:
        raise BenchError("frequency and supply must be positive")
    period = 1.0 / frequency
    stop = stop_periods(judged) * period
    enable = ENABLE_AT * period
    saved = " ".join(["v(clk)"] + [f"v({name})" for name in OUTPUTS] + ["v(vdd)", "i(v_logic)"])

    lines = [
        f"* qc_logic alone at {frequency:g} Hz and {supply:g} V",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and its ammeter",
        f"V_supply supply 0 {supply:g}",
        "V_logic  supply vdd 0",
        "",
        "* VCO clock, rising at every whole period",
        "* A PULSE edge of 10 ns was crossed in too few steps, and the kit flip-flops then",
        "* mis-counted at ss_cold, so every edge is a ramp of short PWL segments.",
    ]
    lines += clock_source(period, supply, stop_periods(judged))
    lines += [
        f"R_clk clk_drive clk {CLOCK_OHMS:g}",
        "",
        "* en and bias_ok held low so that the logic starts in reset",
        f"V_en en_drive 0 PWL(0 0 {enable:.9g} 0 {enable + CLOCK_EDGE:.9g} {supply:g})",
        f"R_en en_drive en {ENABLE_OHMS:g}",
        f"V_bias_ok bias_ok_drive 0 PWL(0 0 {enable:.9g} 0 {enable + CLOCK_EDGE:.9g} {supply:g})",
        f"R_bias_ok bias_ok_drive bias_ok {ENABLE_OHMS:g}",
        "",
        "* qc_integ's levels from a start at lock: V_CS already at vpre, M2 conducting",
        f"V_pre_ok pre_ok_drive 0 PWL(0 0 {enable:.9g} 0 {enable + CLOCK_EDGE:.9g} {supply:g})",
        f"R_pre_ok pre_ok_drive pre_ok {ENABLE_OHMS:g}",
        "V_slow slow_drive 0 0",
        f"R_slow slow_drive slow {ENABLE_OHMS:g}",
        "",
        "Xlogic " + " ".join(list(PORTS[:-2]) + ["vdd", "0"]) + " qc_logic",
        "",
        "* loads in the timer",
    ]
    lines += [f"C_{name:8s} {name:8s} 0 {LOADS_FF[name]:g}f" for name in OUTPUTS]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {TRAN_STEP:g} {stop:.9g}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        f"wrdata {TABLE} {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class Runner:
    """One ngspice process that another thread can end, before or after it starts."""

    def __init__(self) -> None:
        self._lock = threading.Lock()
        self._process: subprocess.Popen | None = None
        self._stopped = False

    def run(self, command: list[str], **options) -> int:
        with self._lock:
            if self._stopped:
                raise BenchError("the run was stopped before it started")
            self._process = subprocess.Popen(command, **options)
        returncode = self._process.wait()
        if self._stopped:
            raise BenchError("the run was stopped")
        return returncode

    def stop(self) -> None:
        with self._lock:
            self._stopped = True
            if self._process is not None and self._process.poll() is None:
                self._process.terminate()


def simulate(folder: str | Path, header: str | Path, netlist: str | Path, frequency: float, supply: float,
             judged: int = JUDGED_PERIODS, runner: Runner | None = None) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such file")
    (folder / "logic.sp").write_text(deck(Path(header).resolve(), Path(netlist).resolve(),
                                          frequency, supply, judged))
    table = folder / TABLE
    table.unlink(missing_ok=True)
    runner = runner if runner is not None else Runner()
    with (folder / "logic.log").open("w") as log:
        returncode = runner.run(["ngspice", "-b", "logic.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if returncode != 0:
        raise BenchError(f"ngspice ended with status {returncode}; see {folder / 'logic.log'}")
    if not table.is_file():
        raise BenchError(f"ngspice wrote no {TABLE}; see {folder / 'logic.log'}")
    return table


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

def reset_sequence(table: dict, supply: float) -> float:
    """Release time, refused unless the reset and the count start as the logic intends.

    The counter leaves 000 on the first VCO edge after run rises, so clk_out first rises on
    the fourth. pre_ok is high from the start, so the first clk_out edge takes it and
    release comes SETTLE_PERIODS clk_out edges later. lock must stay low.
    """
    time = phases.timescale(table)
    level = 0.5 * supply
    signals = {name: phases.signal(table, name) for name in ("clk", "run", "clk_out", "lock")}
    started = measure.crossings(time, signals["run"], level, "rise")
    if len(started) != 1 or len(measure.crossings(time, signals["run"], level, "fall")):
        raise MeasurementError("run does not rise exactly once")
    vco = measure.crossings(time, signals["clk"], level, "rise")
    vco = vco[vco > started[0]]
    rises = measure.crossings(time, signals["clk_out"], level, "rise")
    rises = rises[rises > started[0]]
    release = phases.release_time(table, supply)
    if len(vco) < 4 or len(rises) < SETTLE_PERIODS + 1:
        raise MeasurementError("the run ends before release")

    expected = {"clk_out first rises": (rises[0], vco[3]), "rst falls": (release, rises[SETTLE_PERIODS])}
    for event, (actual, due) in expected.items():
        if not due - phases.EDGE_LEAD_LIMIT <= actual <= due + DELAY_LIMIT:
            raise MeasurementError(f"{event} at {phases.at(actual)}, not with the edge at {phases.at(due)}")
    locked = measure.crossings(time, signals["lock"], level, "rise")
    if len(locked):
        raise MeasurementError(f"lock rises at {phases.at(locked[0])}, long before 32 output periods")
    return release


def result(path: str | Path, frequency: float, supply: float, judged: int = JUDGED_PERIODS) -> LogicResult:
    try:
        table = read_table(path)
        current = column(table, "i(v_logic)")
    except WaveformError as error:
        raise MeasurementError(str(error)) from None
    time = phases.timescale(table)
    period = 1.0 / frequency
    stop = stop_periods(judged) * period
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time[-1]:.6g} s, not {stop:.6g} s")

    release = reset_sequence(table, supply)
    summary = phases.check(table, supply, release, delay_limit=DELAY_LIMIT)
    if summary.output_periods < judged:
        raise MeasurementError(f"{summary.output_periods} output periods judged, {judged} needed")

    # whole output periods, from a quiet point a quarter VCO period after clk_out rises
    # The ammeter current rings from point to point under trapezoidal steps, but its
    # trapezoid integral between time points is the charge delivered, so the window
    # ends on time points. Gear removes the ringing but made the kit flip-flops
    # mis-count even from breakpoint clock edges.
    starts = measure.crossings(time, column(table, "v(clk_out)"), 0.5 * supply, "rise")
    starts = starts[starts > release + DELAY_LIMIT][: summary.output_periods + 1]
    supply_current = measure.mean_value(time, current, starts[0] + 0.25 * period, starts[-1] + 0.25 * period)
    if supply_current <= 0:
        raise MeasurementError(f"supply current {supply_current:.3g} A is not positive")

    # slowest edge of each output after en rises
    after = time >= ENABLE_AT * period
    rise_times, fall_times = {}, {}
    for name in OUTPUTS:
        values = column(table, f"v({name})")
        for edge, found in (("rise", rise_times), ("fall", fall_times)):
            durations = measure.transition_times(time[after], values[after], supply, edge)
            if len(durations):
                found[name] = float(durations.max())
    for name in ("phi_r", "phi_c", "phi_z", "phi_s", "chop", "phi1", "phi2", "clk_out"):
        if name not in rise_times or name not in fall_times:
            raise MeasurementError(f"{name} has no whole rising and falling edge")
    return LogicResult(supply_current, supply, summary, rise_times, fall_times)


def run(folder, header, netlist, frequency: float, supply: float, judged: int = JUDGED_PERIODS,
        runner: Runner | None = None) -> LogicResult:
    table = simulate(folder, header, netlist, frequency, supply, judged, runner)
    return result(table, frequency, supply, judged)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="quotientclock.logicbench")
    parser.add_argument("--header", required=True, help="models, for example $SIGNOFF_HEADER")
    parser.add_argument("--netlist", required=True, help="cells, for example $SIGNOFF_NETLIST")
    parser.add_argument("--freq", type=float, required=True, help="VCO frequency in Hz")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--periods", type=int, default=JUDGED_PERIODS, help="output periods judged")
    arguments = parser.parse_args(argv)
    try:
        logic = run(arguments.dir, arguments.header, arguments.netlist, arguments.freq, arguments.vdd,
                    arguments.periods)
    except (BenchError, MeasurementError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    for name, value in logic.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
