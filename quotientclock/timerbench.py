# ------------------------------------------------------------------------------
# timerbench.py   trim and drift benches of the whole timer
# ------------------------------------------------------------------------------
"""Command benches: ``python3 -m quotientclock.timerbench trim|drift``.

Each run is a transient of the whole macro on transistors, written from the netlists that the
sign-off tool hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and the project's SPICE levels,
and simulated by ngspice in $SIGNOFF_DIR.  A run whose simulation fails, or whose clock has not
settled, ends the bench with exit status 1.
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import measure, trim
from .measure import MeasurementError
from .post import emit, locked_frequency
from .trim import TrimError
from .waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/qc_refgen.spice", "spice/qc_core.spice", "spice/qc_top.spice")
TARGET_HZ = 8000.0
DRIFT_TEMPERATURES = (0.0, 17.5, 35.0, 52.5, 70.0)
TRAN_STEP = "0.5u"
TRAN_STOP = "3m"

# the kit flip-flops need the tight tolerance at VCO edges inside long steps
RUN_OPTIONS = ".option reltol=1e-5"


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through the sign-off tool")
    return value


def timer_deck(name: str, temperature: float, supply: float, ftrim: int) -> str:
    """Deck of one whole-timer run around the shared circuit of the deck benches."""
    includes = [setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")]
    includes += [str(ROOT / level) for level in LEVELS]
    includes += [str(ROOT / "benches" / part) for part in ("timer_inputs.spice", "timer_dut.spice")]
    return "\n".join(
        [f"* {name}"]
        + [f".include {path}" for path in includes]
        + [f".temp {temperature}",
           f".param vsup = {supply}",
           f".param ftrim = {ftrim}",
           f".param tctrim = {trim.NOMINAL_TC_CODE}",
           "V_supply supply 0 {vsup}",
           "R_supply supply vdd 1",
           RUN_OPTIONS,
           ".control",
           "set num_threads=1",
           f"tran {TRAN_STEP} {TRAN_STOP}",
           "set wr_singlescale",
           "set wr_vecnames",
           f"wrdata {name}.dat v(clk_out) v(vdd)",
           ".endc",
           ".end",
           ""]
    )


def locked_run(name: str, temperature: float, supply: float, ftrim: int) -> float:
    folder = Path(setting("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    deck.write_text(timer_deck(name, temperature, supply, ftrim))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name}; see {log.name}")
    frequency, _, _ = locked_frequency(read_table(folder / f"{name}.dat"))
    return frequency


def trimmed_code(temperature: float, supply: float) -> tuple[float, int]:
    nominal = trim.NOMINAL_CODE
    untrimmed = locked_run("untrimmed", temperature, supply, nominal)
    code, clamped = trim.code_for(untrimmed, nominal, TARGET_HZ, trim.NOMINAL_TC_RATIO)
    emit("freq_untrimmed_hz", untrimmed)
    emit("code", code)
    emit("code_clamped", int(clamped))
    return untrimmed, code


def trim_bench() -> None:
    temperature, supply = float(setting("SIGNOFF_TEMP")), float(setting("SIGNOFF_VDD"))
    _, code = trimmed_code(temperature, supply)
    emit("freq_hz", locked_run("trimmed", temperature, supply, code))


def drift_bench() -> None:
    supply = float(setting("SIGNOFF_VDD"))
    _, code = trimmed_code(27.0, supply)
    frequencies = []
    for temperature in DRIFT_TEMPERATURES:
        frequency = locked_run(f"drift_{temperature:g}C", temperature, supply, code)
        emit(f"freq_{temperature:g}c_hz".replace(".", "p"), frequency)
        frequencies.append(frequency)
    emit("box_pct", measure.box_pct(frequencies))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="quotientclock.timerbench")
    parser.add_argument("bench", choices=("trim", "drift"))
    arguments = parser.parse_args(argv)
    try:
        {"trim": trim_bench, "drift": drift_bench}[arguments.bench]()
    except (BenchError, WaveformError, MeasurementError, TrimError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
