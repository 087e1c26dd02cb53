# ------------------------------------------------------------------------------
# test_logicbench.py   deck and result reading of the logic bench
# ------------------------------------------------------------------------------
import os
import re

import numpy as np
import pytest

from quotientclock import logicbench
from quotientclock.logicbench import BenchError
from quotientclock.measure import MeasurementError, crossings

from conftest import write_table
from test_phases import FREQUENCY, PERIOD, RAMP, SUPPLY, Record

LEAKAGE = 0.4e-9
CLOCKED = 3.0e-9


def written_deck(frequency=64e3, supply=1.8):
    return logicbench.deck("/models/header.spice", "/cells/netlist.spice", frequency, supply)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def clock_points(text):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("V_clk"))
    assert lines[first] == "V_clk clk_drive 0 PWL("
    values = []
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        values += [float(field) for field in line[1:].replace(")", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("frequency", [64e3, 86e3])
def test_clock_rises_at_the_vco_period_with_its_edge(frequency):
    time, level = clock_points(written_deck(frequency))
    assert np.all(np.diff(time) > 0)
    assert level.min() == 0.0 and level.max() == 1.8
    rises = crossings(time, level, 0.9, "rise")
    falls = crossings(time, level, 0.9, "fall")
    assert np.allclose(np.diff(rises), 1 / frequency, rtol=1e-9)
    assert len(rises) == logicbench.stop_periods()
    assert rises[0] == pytest.approx(1 / frequency + 0.5 * logicbench.CLOCK_EDGE, rel=1e-9)
    assert falls[0] - rises[0] == pytest.approx(0.5 / frequency, rel=1e-9)
    start = crossings(time, level, 0.0 + 1e-9, "rise")[0]
    stop = crossings(time, level, 1.8 - 1e-9, "rise")[0]
    assert stop - start == pytest.approx(logicbench.CLOCK_EDGE, rel=1e-6)
    ramp = (time > rises[0] - logicbench.CLOCK_EDGE) & (time < rises[0] + logicbench.CLOCK_EDGE)
    assert np.count_nonzero(ramp) == logicbench.CLOCK_SEGMENTS + 1


def test_every_output_is_loaded():
    lines = written_deck().splitlines()
    for name in logicbench.OUTPUTS:
        line = next(line for line in lines if line.split()[:1] == [f"C_{name}"])
        assert line.split()[1:] == [name, "0", f"{logicbench.LOADS_FF[name]:g}f"]
    assert logicbench.LOADS_FF["clk_out"] == logicbench.LOADS_FF["lock"] == 50.0
    assert logicbench.LOADS_FF["phi1"] > 4 * logicbench.LOADS_FF["phi_c"]


def test_deck_places_the_logic_with_its_supply_and_inputs():
    text = written_deck(supply=1.62)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert ".include /models/header.spice" in lines and ".include /cells/netlist.spice" in lines
    placed = next(line for line in lines if line.startswith("Xlogic")).split()
    assert placed[1:] == ["clk", "en", "bias_ok", "slow", "pre_ok", "phi_r", "phi_c", "phi_z", "phi_s",
                          "chop", "phi1", "phi2", "rst", "clk_out", "lock", "run", "acq_en", "vdd", "0",
                          "qc_logic"]
    assert "V_slow slow_drive 0 0" in lines
    precharged = next(line for line in lines if line.startswith("V_pre_ok"))
    assert "PWL(0 0 " in precharged and precharged.endswith("1.62)")
    assert "V_supply supply 0 1.62" in lines and "V_logic  supply vdd 0" in lines
    assert "set num_threads=1" in lines
    assert any(line.startswith("R_clk clk_drive clk") for line in lines)
    enable = next(line for line in lines if line.startswith("V_en"))
    assert "PWL(0 0 " in enable and enable.endswith("1.62)")


def test_run_covers_the_judged_periods():
    line = next(line for line in written_deck().splitlines() if line.startswith("tran"))
    stop = float(line.split()[2])
    periods = stop * 64e3
    assert periods == pytest.approx(logicbench.stop_periods())
    release = logicbench.ENABLE_AT + logicbench.RELEASE_EDGES
    assert periods > release + 8 * (logicbench.JUDGED_PERIODS + 1)


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

RELEASE_EDGE = 3 + 8 * logicbench.SETTLE_PERIODS


def logic_table(path, judged, changes=None):
    record = Record(output_periods=judged + 1, release_edge=RELEASE_EDGE)
    columns = record.columns(step=100e-9)
    clock = columns["v(clk)"] / SUPPLY
    columns["i(v_logic)"] = LEAKAGE + CLOCKED * clock
    columns["v(lock)"] = np.zeros(len(clock))
    columns["v(acq_en)"] = np.zeros(len(clock))
    columns["v(run)"] = SUPPLY * np.clip((columns["time"] - 0.5 * PERIOD) / RAMP + 0.5, 0.0, 1.0)
    if changes:
        changes(record, columns)
    write_table(path, columns)
    return path


def test_result_of_a_known_record(tmp_path):
    path = logic_table(tmp_path / "logic.dat", judged=4)
    logic = logicbench.result(path, FREQUENCY, SUPPLY, judged=4)
    assert logic.supply_current == pytest.approx(LEAKAGE + 0.5 * CLOCKED, rel=1e-3)
    assert logic.summary.output_periods == 5
    assert logic.rise_times["phi_r"] == pytest.approx(0.8 * RAMP, rel=1e-3)
    assert logic.fall_times["clk_out"] == pytest.approx(0.8 * RAMP, rel=1e-3)
    assert "rst" in logic.fall_times and "rst" not in logic.rise_times
    figures = logic.figures()
    assert figures["current_na"] == pytest.approx(1e9 * logic.supply_current, rel=1e-9)
    assert figures["power_nw"] == pytest.approx(figures["current_na"] * SUPPLY, rel=1e-9)


def early_release(record, columns):
    time = columns["time"]
    release = record.vco[RELEASE_EDGE - 8] + 3e-9
    columns["v(rst)"] = SUPPLY * np.clip((release - time) / RAMP + 0.5, 0.0, 1.0)


def early_lock(record, columns):
    rise = record.vco[record.first_judged + 8] + 3e-9
    columns["v(lock)"] = SUPPLY * np.clip((columns["time"] - rise) / RAMP + 0.5, 0.0, 1.0)


def late_start(record, columns):
    start = record.vco[0] + 0.5 * PERIOD
    columns["v(run)"] = SUPPLY * np.clip((columns["time"] - start) / RAMP + 0.5, 0.0, 1.0)


@pytest.mark.parametrize("changes, message", [(early_release, "rst falls"), (early_lock, "lock rises"),
                                              (late_start, "clk_out first rises")])
def test_reset_sequence_faults_fail(tmp_path, changes, message):
    path = logic_table(tmp_path / "logic.dat", judged=4, changes=changes)
    with pytest.raises(MeasurementError, match=message):
        logicbench.result(path, FREQUENCY, SUPPLY, judged=4)


def test_result_needs_the_judged_periods(tmp_path):
    path = logic_table(tmp_path / "logic.dat", judged=4)
    with pytest.raises(MeasurementError):
        logicbench.result(path, FREQUENCY, SUPPLY, judged=5)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        logicbench.result(tmp_path / "logic.dat", FREQUENCY, SUPPLY)
    path = logic_table(tmp_path / "logic.dat", judged=4)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        logicbench.result(path, FREQUENCY, SUPPLY, judged=4)


def test_table_without_the_current_fails(tmp_path):
    record = Record(output_periods=5)
    columns = record.columns()
    columns["v(lock)"] = np.zeros(len(columns["time"]))
    columns["v(run)"] = np.full(len(columns["time"]), SUPPLY)
    write_table(tmp_path / "logic.dat", columns)
    with pytest.raises(MeasurementError, match="i\\(v_logic\\)"):
        logicbench.result(tmp_path / "logic.dat", FREQUENCY, SUPPLY, judged=4)


# ------------------------------------------------------------------------------
# Shared helpers
# ------------------------------------------------------------------------------

def test_edge_times_of_known_ramps():
    time = np.array([0.0, 1.0, 2.0, 12.0, 20.0, 21.0, 25.0, 30.0]) * 1e-9
    values = np.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0])
    assert logicbench.measure.transition_times(time, values, 1.8, "rise") == pytest.approx([8e-9])
    assert logicbench.measure.transition_times(time, values, 1.8, "fall") == pytest.approx([3.2e-9])
    assert len(logicbench.measure.transition_times(time[3:], values[3:], 1.8, "rise")) == 0


# ------------------------------------------------------------------------------
# Simulator failures
# ------------------------------------------------------------------------------

def fake_ngspice(folder, status, writes_table):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    body = "#!/bin/sh\n"
    if writes_table:
        body += "echo 'time v(clk)' > logic.dat\n"
    body += f"exit {status}\n"
    script.write_text(body)
    script.chmod(0o755)
    return f"{script.parent}{os.pathsep}{os.environ.get('PATH', '')}"


@pytest.mark.parametrize("status, writes_table", [(1, True), (0, False)])
def test_simulator_failure_is_refused(tmp_path, monkeypatch, status, writes_table):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    stale = tmp_path / "run" / "logic.dat"
    stale.parent.mkdir()
    stale.write_text("time v(clk)\n0 0\n1 1\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, status, writes_table))
    with pytest.raises(BenchError):
        logicbench.simulate(tmp_path / "run", header, netlist, 64e3, 1.8)
    assert (tmp_path / "run" / "logic.sp").is_file()


def test_missing_netlist_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    with pytest.raises(BenchError):
        logicbench.simulate(tmp_path / "run", header, tmp_path / "netlist.spice", 64e3, 1.8)


def test_runner_stopped_before_it_starts_runs_nothing():
    runner = logicbench.Runner()
    runner.stop()
    with pytest.raises(BenchError, match="before it started"):
        runner.run(["sleep", "30"])


def test_runner_stop_ends_a_running_process():
    import threading
    import time
    runner = logicbench.Runner()
    outcome = []

    def run():
        try:
            runner.run(["sleep", "30"])
        except BenchError as error:
            outcome.append(str(error))

    thread = threading.Thread(target=run)
    started = time.monotonic()
    thread.start()
    time.sleep(0.5)
    runner.stop()
    thread.join(10)
    assert not thread.is_alive() and time.monotonic() - started < 10
    assert outcome == ["the run was stopped"]


def test_runner_returns_the_exit_status():
    assert logicbench.Runner().run(["sh", "-c", "exit 3"]) == 3
