# ------------------------------------------------------------------------------
# lockstate.py   lock state that starts the whole-timer runs
# ------------------------------------------------------------------------------
"""Command bench ``python3 -m quotientclock.lockstate``, run by ``make lock-state``.

The whole timer settles over 30 to 40 output periods from any start that only sets its
reservoirs, so every whole-timer run starts from a snapshot of a locked run at its corner
and conditions: every analog node of the core, at the phase at which reset releases. This
bench makes that snapshot and writes it to benches/lock_state.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
STATE_FOLDER = ROOT / "benches" / "lock_state"

HOLD_DELAY = 50e-9      # after the clk_out rise, in the gap that follows phi2
HELD_MOVE = 0.05        # a node that moves less over the reset holds its level
LOCKED_MOVE = 5e-3      # V_C moves less over the reset of a locked timer
CORE_PREFIX = "xcore."

# Nodes that follow the threshold voltage rather than the supply; the others scale with it.
CONTROL_NODES = ("xcore.vc", "xcore.vcs", "xcore.xint.m2d")
GATE_NODES = ("xcore.gate_r", "xcore.gate_c")

STATE_LINE = re.compile(r"^\.ic v\(([^)\s]+)\)=(\S+)$")
META_LINE = re.compile(r"^\*\s+state\s+(\w+)\s+=\s+(\S+)$")
META_KEYS = ("corner", "temperature", "supply", "ftrim", "tctrim", "freq_hz", "reset_drift_v")


class StateError(ValueError):
    """A raw file or a state file that cannot be read, or a run with no usable snapshot."""


# ------------------------------------------------------------------------------
# ngspice binary raw files
# ------------------------------------------------------------------------------

def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """Vectors of a real ngspice binary raw file, under their names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StateError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()

    variables = points = None
    names: list[str] = []
    listing = False
    for line in header:
        if line.startswith("No. Variables:"):
            variables = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise StateError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            listing = True
        elif listing:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1])
    if variables is None or points is None or len(names) != variables or points < 1:
        raise StateError(f"{path}: header does not give the variables and points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise StateError(f"{path}: {len(body)} bytes of data, {8 * variables * points} expected")
    values = np.frombuffer(body[:8 * variables * points], dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise StateError(f"{path}: a value is not finite")

    return {name.lower(): values[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Snapshot
# ------------------------------------------------------------------------------

def sample(time: np.ndarray, values: np.ndarray, instant: float) -> float:
    return float(np.interp(instant, time, values))


def core_nodes(vectors: dict[str, np.ndarray]) -> list[str]:
    """Analog nodes of the core, without the devices' internal nodes."""
    prefix = f"v({CORE_PREFIX}"
    return sorted(name[2:-1] for name in vectors
                  if name.startswith(prefix) and name.endswith(")") and "#" not in name)


# ------------------------------------------------------------------------------
# State files
# ------------------------------------------------------------------------------

@dataclass
class State:
    meta: dict[str, float | str]
    nodes: dict[str, float]


def state_path(corner: str, temperature: float, supply: float) -> Path:
    name = f"{corner}_{temperature:g}c_{supply:g}v".replace(".", "p").replace("-", "m")
    return STATE_FOLDER / f"{name}.spice"


def nearest_state(corner: str, temperature: float, supply: float) -> Path:
    """The state made at the run's conditions, or else the corner's state nearest them,
    supply first, since V_C moves with the supply by a less certain slope."""
    exact = state_path(corner, temperature, supply)
    if exact.is_file():
        return exact
    made = []
    for path in sorted(STATE_FOLDER.glob(f"{corner}_*.spice")):
        meta = read_state(path).meta
        if meta["corner"] == corner:
            made.append((abs(float(meta["supply"]) - supply), abs(float(meta["temperature"]) - temperature), path))
    if not made:
        raise StateError(f"no lock state at {corner} in {STATE_FOLDER}; run make lock-state")
    return min(made)[2]


def write_state(path: Path, state: State, source: str) -> None:
    lines = ["* " + "-" * 78,
             f"* {path.name}   lock state of the whole timer at {state.meta['corner']}",
             "* " + "-" * 78,
             f"* Generated by python3 -m quotientclock.lockstate (make lock-state) from {source}.",
             "* Do not edit: the deck writer reads the state lines below."]
    for key in META_KEYS:
        value = state.meta[key]
        lines.append(f"*   state {key:<14} = {value if isinstance(value, str) else format(value, '.7g')}")
    lines.append("")
    lines += [f".ic v({name})={value:.7g}" for name, value in sorted(state.nodes.items())]
    path.write_text("\n".join(lines) + "\n")


def read_state(path: str | Path) -> State:
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path}: no lock state; run make lock-state")
    meta: dict[str, float | str] = {}
    nodes: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith(".ic"):
            match = STATE_LINE.match(line)
            if not match:
                raise StateError(f"{path}:{number}: not a state line")
            try:
                nodes[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StateError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        elif line.startswith("*"):
            match = META_LINE.match(line)
            if match:
                key, text = match.groups()
                meta[key] = text if key == "corner" else float(text)
        else:
            raise StateError(f"{path}:{number}: unexpected line")
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise StateError(f"{path}: no {', '.join(missing)} in the header")
    for node in CONTROL_NODES[:2] + GATE_NODES:
        if node not in nodes:
            raise StateError(f"{path}: no state for {node}")
    return State(meta, nodes)


def start_levels(state: State, temperature: float, supply: float, control_shift: float,
                 slope_per_k: float, slopes_per_v: dict[str, float]) -> dict[str, float]:
    """Node levels that start a run at another temperature, supply or trim code.

    Every node scales with the supply, as the chain, A, B and the arrays do. V_C and
    the follower gates move by the slopes instead, and V_C also by the control shift
    that the run's trim code asks for.
    """
    if not supply > 0 or not float(state.meta["supply"]) > 0:
        raise StateError("supplies must be positive")
    ratio = supply / float(state.meta["supply"])
    heat = slope_per_k * (temperature - float(state.meta["temperature"]))
    rise = supply - float(state.meta["supply"])
    levels = {name: value * ratio for name, value in state.nodes.items()}
    for name in CONTROL_NODES:
        if name in state.nodes:
            levels[name] = state.nodes[name] + heat + slopes_per_v["vc"] * rise + control_shift
    for name in GATE_NODES:
        levels[name] = state.nodes[name] + heat + slopes_per_v[name.split(".")[-1]] * rise
    return levels


# ------------------------------------------------------------------------------
# Snapshot of a locked run
# ------------------------------------------------------------------------------

def snapshot(vectors: dict[str, np.ndarray], supply: float, compensate: bool) -> tuple[dict[str, float], float, float]:
    """Start levels of the core nodes, the start of V_C, and V_C's move over the reset.

    Every node is taken just after the last clk_out rise of the record, the phase at which
    the synchronised reset releases. No window is open then, and no switch of the chain,
    as at the start of a run. A node that holds its level (it moved less than HELD_MOVE
    from the run's start to release) starts lower by what the reset moved it, so that it
    stands at that level at release. V_CS starts at V_C, because the sampler is closed in
    reset.
    """
    time = vectors["time"]
    releases = measure.crossings(time, vectors["v(rst)"], 0.5 * supply, "fall")
    if len(releases) == 0:
        raise StateError("reset was never released")
    release = float(releases[0]) + HOLD_DELAY
    holds = measure.crossings(time, vectors["v(clk_out)"], 0.5 * supply, "rise") + HOLD_DELAY
    holds = holds[(holds > release) & (holds < time[-1])]
    if len(holds) == 0:
        raise StateError("no clk_out rise after release")
    hold = float(holds[-1])

    names = core_nodes(vectors)
    if "xcore.vc" not in names:
        raise StateError("the record holds no V_C")
    moves = {name: sample(time, vectors[f"v({name})"], release) - float(vectors[f"v({name})"][0])
             for name in names}
    # a larger move of V_C is the precharge or the acquisition current of a run that
    # started away from lock, which a locked timer's reset does not repeat
    if abs(moves["xcore.vc"]) > LOCKED_MOVE:
        compensate = False
    nodes = {}
    for name in names:
        nodes[name] = sample(time, vectors[f"v({name})"], hold)
        if compensate and abs(moves[name]) < HELD_MOVE:
            nodes[name] -= moves[name]
    for name in CONTROL_NODES:
        if name in nodes:
            nodes[name] = nodes["xcore.vc"]
    return nodes, nodes["xcore.vc"], moves["xcore.vc"] if compensate else 0.0


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

BOOT_PERIODS = 44        # from the coarse levels, which settle in 30 to 40 periods
NEAR_PERIODS = 36        # from a state at other conditions, moved by the slopes
REFINE_PERIODS = 24      # from the state at the same conditions


def make_state() -> None:
    from . import post, timerbench as bench

    name = bench.corner_name()
    temperature, supply = bench.corner()
    path = state_path(name, temperature, supply)
    made = sorted(STATE_FOLDER.glob(f"{name}_*.spice"))
    if path.is_file():
        periods, origin = REFINE_PERIODS, "the lock state at the same conditions"
    elif made:
        near = nearest_state(name, temperature, supply)
        periods, origin = NEAR_PERIODS, f"the lock state {near.name}, moved to these conditions"
    else:
        periods, origin = BOOT_PERIODS, "the coarse levels of benches/timer_state.spice"
    run = bench.Run("lockstate", temperature, supply, reltol=bench.RUN_RELTOL, raw=True,
                    periods=periods, start="state" if made else "coarse")
    result = bench.simulate(run)

    _, edges, _ = post.clock_edges(result.table)
    frequency = measure.frequency(edges, post.OUTPUT_PERIODS)
    remaining = measure.remaining_error(measure.period_frequencies(edges[-(post.SETTLE_PERIODS + 1):]))
    # A coarse start precharges V_C before release, which is no move of a locked timer
    # through reset, so that run's levels start the next as they stand.
    nodes, start, drift = snapshot(result.table, result.supply, compensate=bool(made))

    meta = {"corner": name, "temperature": temperature, "supply": supply, "ftrim": run.ftrim,
            "tctrim": run.tctrim, "freq_hz": round(frequency, 2), "reset_drift_v": round(drift, 7)}
    source = f"a run of {run.periods} output periods at reltol {run.reltol:g} from {origin}"
    STATE_FOLDER.mkdir(exist_ok=True)
    write_state(path, State(meta, nodes), source)

    bench.emit("freq_hz", frequency)
    bench.emit("remaining_pct", 100 * remaining)
    bench.emit("reset_drift_mv", 1e3 * drift)
    bench.emit("start_vc_v", start)
    bench.emit("nodes", len(nodes))


def main(argv: list[str] | None = None) -> int:
    from . import timerbench as bench

    argparse.ArgumentParser(prog="quotientclock.lockstate").parse_args(argv)
    try:
        make_state()
    except bench.RUN_ERRORS as error:
        print(f"lockstate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
