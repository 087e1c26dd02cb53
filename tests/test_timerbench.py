# ------------------------------------------------------------------------------
# test_timerbench.py   whole-timer decks and their figures
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from quotientclock import timerbench
from quotientclock.measure import MeasurementError


@pytest.fixture(autouse=True)
def nominal_sample(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.delenv(timerbench.RECORD_RUNS, raising=False)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    model = tmp_path / "qc_logic.vvp"
    for path in (header, netlist, model):
        path.write_text("* stand-in\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setattr(timerbench, "LOGIC_MODEL", model)
    # levels of the tests' known answers, apart from the ones the benches keep
    monkeypatch.setattr(timerbench, "LOCK_LEVELS", {
        "tt":      {"vp": 0.12403, "vn": 0.061928, "vc": 0.4191, "gate_r": 0.4809,
                    "gate_c": 0.4728, "vddf_drop": 0.05, "freq": 8000.0},
        "ss_cold": {"vp": 0.12420, "vn": 0.062062, "vc": 0.4528, "gate_r": 0.5123,
                    "gate_c": 0.5150, "vddf_drop": 0.03, "freq": 6685.0},
        "ff_hot":  {"vp": 0.12372, "vn": 0.061722, "vc": 0.3731, "gate_r": 0.4226,
                    "gate_c": 0.4140, "vddf_drop": 0.10, "freq": 10680.0}})
    monkeypatch.setattr(timerbench, "VCO_GAIN_PER_V", {"tt": 19.5, "ss_cold": 21.3, "ff_hot": 16.9})
    return run_folder


def deck_of(run, folder):
    return timerbench.timer_deck(run, folder)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_loop_deck(signoff_env):
    run = timerbench.Run("loop", 70.0, 1.98, currents=True, nodes=timerbench.RESERVOIR_NODES)
    deck = deck_of(run, signoff_env)
    assert deck.splitlines()[0] == "* loop"
    assert f".include {signoff_env.parent / 'header.spice'}" in deck
    assert ".temp 70.0" in deck and ".param vsup = 1.98" in deck
    assert f".param ftrim = {timerbench.trim.NOMINAL_CODE}" in deck
    # 18 periods of reset and the run's output periods at ff_hot's typed 10680 Hz
    stop = re.search(r"^tran 0\.1u ([0-9.]+)m$", deck, re.M)
    assert float(stop.group(1)) == pytest.approx(0.1 + (18 + timerbench.RUN_PERIODS) / 10.68, rel=1e-3)
    assert ".param lock_vc = 0.37310 lock_vcs = 0.37310" in deck
    assert "i(v_vco)" in deck and "v(xcore.a)" in deck and "v(phi_r)" in deck
    assert 'sim_args=["qc_logic.vvp"]' in deck and "$ROOT" not in deck
    assert (signoff_env / "qc_logic.vvp").resolve() == timerbench.LOGIC_MODEL.resolve()
    assert ".ic v(xcore.vc)" in deck
    assert "V_ripple" not in deck
    assert ".options reltol=0.0001" in deck.splitlines()
    assert ".options klu" in deck.splitlines()
    loose = deck_of(timerbench.Run("loop", 70.0, 1.98, reltol=None), signoff_env)
    assert not any(line.startswith(".options reltol") for line in loose.splitlines())


def test_trimmed_run_length_follows_the_target(signoff_env):
    deck = deck_of(timerbench.Run("trimmed", 70.0, 1.98, expected_hz=8000.0), signoff_env)
    stop = re.search(r"^tran 0\.1u ([0-9.]+)m$", deck, re.M)
    assert float(stop.group(1)) == pytest.approx(0.1 + (18 + timerbench.RUN_PERIODS) / 8.0, rel=1e-3)


def test_levels_follow_the_run_temperature(signoff_env):
    # ff_hot's levels are for 70 C; at 27 C the VCO control sits 45.2 mV higher,
    # where V_C and V_CS start
    deck = deck_of(timerbench.Run("untrimmed", 27.0, 1.98), signoff_env)
    assert ".param lock_vc = 0.41825 lock_vcs = 0.41825" in deck
    hot = deck_of(timerbench.Run("untrimmed", 70.0, 1.98), signoff_env)
    assert ".param lock_vc = 0.37310 lock_vcs = 0.37310" in hot


def test_levels_follow_the_run_supply(signoff_env):
    # ff_hot's levels are for 1.98 V; at 1.782 V the control sits 0.198 V x 51 mV/V
    # lower and gate_r 0.198 V x 0.155 lower
    deck = deck_of(timerbench.Run("line_low", 70.0, 1.782), signoff_env)
    assert ".param lock_vc = 0.36300 lock_vcs = 0.36300" in deck
    assert ".param lock_gate_r = 0.39191 lock_gate_c = 0.40172" in deck
    high = deck_of(timerbench.Run("line_high", 70.0, 2.178), signoff_env)
    assert ".param lock_vc = 0.38320 lock_vcs = 0.38320" in high


def test_loop_runs_longer(signoff_env):
    deck = deck_of(timerbench.Run("loop", 70.0, 1.98, periods=timerbench.LOOP_PERIODS), signoff_env)
    stop = re.search(r"^tran 0\.1u ([0-9.]+)m$", deck, re.M)
    assert float(stop.group(1)) == pytest.approx(0.1 + (18 + timerbench.LOOP_PERIODS) / 10.68, rel=1e-3)


def test_run_starts_from_the_typed_levels(signoff_env):
    deck = deck_of(timerbench.Run("untrimmed", 70.0, 1.98), signoff_env)
    assert ".param lock_vp = {vsup*0.12372} lock_vn = {vsup*0.061722}" in deck
    assert ".ic v(xcore.a)={lock_vp} v(xcore.b)={lock_vn}" in deck
    assert ".param lock_vddf_drop = 0.1" in deck and ".ic v(xcore.xvco.vddf)={vsup - lock_vddf_drop}" in deck
    # run length from ff_hot's typed 10680 Hz
    stop = re.search(r"^tran 0\.1u ([0-9.]+)m$", deck, re.M)
    assert float(stop.group(1)) == pytest.approx(0.1 + (18 + timerbench.RUN_PERIODS) / 10.68, rel=1e-3)


def test_startup_deck_types_no_level(signoff_env):
    deck = deck_of(timerbench.Run("startup", 70.0, 1.98, startup=True, reltol=None), signoff_env)
    assert not re.search(r"^\.ic ", deck, re.M) and "lock_vc" not in deck


def test_settling_ratio_follows_the_trim_code(signoff_env, monkeypatch):
    monkeypatch.setattr(timerbench, "LOOP_GAIN", {"tt": 0.4, "ss_cold": 0.3, "ff_hot": 0.5})
    nominal = timerbench.slowest_ratio(timerbench.trim.NOMINAL_CODE)
    assert nominal == pytest.approx(0.5)
    # code 0 has 3.50 pF against 5.12 pF at code 81, so less gain and a slower ratio
    assert timerbench.slowest_ratio(0) == pytest.approx(1 - 0.5 * 3.50 / 5.12, rel=1e-6)
    assert timerbench.slowest_ratio(255) == pytest.approx(1 - 0.5 * 8.60 / 5.12, rel=1e-6)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert timerbench.slowest_ratio(timerbench.trim.NOMINAL_CODE) == pytest.approx(0.7)


def test_settling_ratio_outside_a_first_order_loop_fails(signoff_env, monkeypatch):
    monkeypatch.setattr(timerbench, "LOOP_GAIN", {"tt": 0.4, "ss_cold": 0.3, "ff_hot": 0.7})
    # ff_hot at code 255 would take 0.7 x 8.60 / 5.12 = 1.18 of its error a period
    with pytest.raises(MeasurementError, match="outside"):
        timerbench.slowest_ratio(255)


def test_unknown_corner_fails(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(timerbench.BenchError, match="no lock levels"):
        deck_of(timerbench.Run("loop", 27.0, 1.8), signoff_env)


def test_ripple_deck_square_wave(signoff_env):
    deck = deck_of(timerbench.Run("ripple_on", 27.0, 1.8, ripple=True), signoff_env)
    pulse = re.search(r"^V_ripple supply supply_dc PULSE\((.*)\)$", deck, re.M)
    low, high, delay, rise, fall, width, period = (float(value) for value in pulse.group(1).split())
    assert high - low == pytest.approx(0.02)
    assert low == pytest.approx(-high)
    assert period == pytest.approx(10e-6)
    assert rise == pytest.approx(5e-9) and fall == pytest.approx(5e-9)
    assert width + rise == pytest.approx(period / 2)


def test_startup_deck_ties_enable_and_ramps(signoff_env):
    deck = deck_of(timerbench.Run("startup", 0.0, 1.62, startup=True), signoff_env)
    assert "V_en        en_drive       vdd 0" in deck
    assert "V_en_logic  en_logic_drive vdd 0" in deck
    assert "PWL(0 0 100u {vsup})" in deck
    assert not re.search(r"^\.ic ", deck, re.M)
    assert "stop when v(lock)" in deck and "resume" in deck


def test_missing_logic_model_fails(signoff_env, monkeypatch):
    monkeypatch.setattr(timerbench, "LOGIC_MODEL", signoff_env / "absent.vvp")
    with pytest.raises(timerbench.BenchError, match="make build"):
        deck_of(timerbench.Run("loop", 27.0, 1.8), signoff_env)


def test_decks_written_at_once_share_one_link_to_the_logic(signoff_env):
    from concurrent.futures import ThreadPoolExecutor
    runs = [timerbench.Run(f"drift_{index}", 27.0, 1.98) for index in range(8)]
    folder = timerbench.Path(timerbench.setting("SIGNOFF_DIR"))
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        decks = list(pool.map(lambda run: timerbench.timer_deck(run, folder), runs))
    link = folder / "qc_logic.vvp"
    assert link.is_symlink() and link.resolve() == timerbench.LOGIC_MODEL.resolve()
    assert all("qc_logic.vvp" in deck for deck in decks)


def test_unset_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(timerbench.BenchError, match="SIGNOFF_HEADER"):
        deck_of(timerbench.Run("loop", 27.0, 1.8), tmp_path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def startup_table(lock_at=3e-3, step=2e-7):
    time = np.arange(0.0, 6e-3, step)
    frequency = np.where(time < 2e-3, 4000.0, 8000.0)
    phase = np.cumsum(frequency) * step
    return {"time": time,
            "v(clk_out)": np.where(phase % 1.0 < 0.5, 1.8, 0.0),
            "v(lock)": np.where(time > lock_at, 1.8, 0.0)}


def test_startup_settling_and_lock():
    figures = timerbench.startup_figures(startup_table(), 1.8)
    assert figures["freq_hz"] == pytest.approx(8000.0, rel=1e-3)
    assert figures["settle_ms"] == pytest.approx(2.0, abs=0.13)
    assert figures["lock_ms"] == pytest.approx(3.0, abs=1e-3)
    assert figures["lock_margin_ms"] == pytest.approx(figures["lock_ms"] - figures["settle_ms"])


def test_startup_lock_before_settling_gives_a_negative_margin():
    figures = timerbench.startup_figures(startup_table(lock_at=1e-3), 1.8)
    assert figures["lock_margin_ms"] == pytest.approx(-1.0, abs=0.13)


def test_startup_without_lock_fails():
    table = startup_table()
    table["v(lock)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="lock never rose"):
        timerbench.startup_figures(table, 1.8)


def reservoir_result(a_offset, b_offset, release=0.2e-3, dip=0.012):
    """8 kHz output; A dips by dip in the first eighth of each period, and the means
    move by the offsets from 1.5 ms on."""
    time = np.linspace(0.0, 3e-3, 30001)
    phase = (time * 8000.0) % 1.0
    late = time > 1.5e-3
    window = np.where(phase < 0.125, -dip, dip / 7)
    table = {"time": time,
             "v(clk_out)": np.where(phase < 0.5, 1.8, 0.0),
             "v(xcore.vp)": np.full_like(time, 0.225), "v(xcore.vn)": np.full_like(time, 0.1125),
             "v(xcore.a)": 0.225 + window + np.where(late, a_offset, 0.05),
             "v(xcore.b)": 0.1125 + np.where(late, b_offset, 0.0)}
    return timerbench.Result(table, 1.8, release, None, 0)


def test_reservoir_errors_are_period_means_after_release():
    # A is 50 mV off until 1.5 ms, which counts with release at 0.2 ms and not at 1.0 ms,
    # and its 12 mV window dip averages out over each period
    early = timerbench.reservoir_errors(reservoir_result(-2e-3, 1e-3, release=0.2e-3))
    assert early["a"] == pytest.approx(0.05, rel=0.01)
    late = timerbench.reservoir_errors(reservoir_result(-2e-3, 1e-3, release=1.0e-3))
    assert late["a"] == pytest.approx(2e-3, rel=0.02) and late["b"] == pytest.approx(1e-3, rel=0.02)
    swapped = timerbench.reservoir_errors(reservoir_result(1e-3, -2e-3, release=1.0e-3))
    assert swapped["a"] == pytest.approx(1e-3, rel=0.02) and swapped["b"] == pytest.approx(2e-3, rel=0.02)


def test_reservoir_errors_need_time_after_release():
    with pytest.raises(MeasurementError, match="too soon"):
        timerbench.reservoir_errors(reservoir_result(0.0, 0.0, release=2.7e-3))


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

def test_broken_sequence_prints_unprinted_rows_as_nan(monkeypatch, capsys):
    def trim_with_a_broken_trimmed_run():
        timerbench.emit("freq_untrimmed_hz", 7900.0)
        raise timerbench.phases.PhaseError("phi_c does not rise")

    monkeypatch.setitem(timerbench.BENCHES, "trim", trim_with_a_broken_trimmed_run)
    assert timerbench.main(["trim"]) == 0
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert lines == ["freq_untrimmed_hz = 7900", "freq_hz = nan"]
    assert "phase sequence" in output.err


def test_unjudged_or_unsettled_run_exits_with_an_error(monkeypatch, capsys):
    def unsettled():
        raise MeasurementError("not settled: 0.05% of the frequency still to come")

    monkeypatch.setitem(timerbench.BENCHES, "loop", unsettled)
    assert timerbench.main(["loop"]) == 1
    assert capsys.readouterr().out == ""


def test_every_bench_names_its_row_figures():
    assert set(timerbench.ROW_FIGURES) == set(timerbench.BENCHES)


def test_trimmed_run_moves_the_start_of_vc_by_the_vco_gain(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    faster = timerbench.Run("trimmed", 27.0, 1.8, expected_hz=8000.0, start_hz=6608.5)
    slower = timerbench.Run("trimmed", 27.0, 1.8, expected_hz=8000.0, start_hz=10604.6)
    # ln(8000 / 6608.5) / 19.5 per V and ln(8000 / 10604.6) / 19.5 per V
    assert timerbench.control_shift(faster) == pytest.approx(9.799e-3, rel=1e-3)
    assert timerbench.control_shift(slower) == pytest.approx(-14.46e-3, rel=1e-3)
    assert timerbench.control_shift(timerbench.Run("untrimmed", 27.0, 1.8)) == 0.0
    # tt lock V_C 0.4191, 9.8 mV up
    assert ".param lock_vc = 0.42890 lock_vcs = 0.42890" in deck_of(faster, signoff_env)


def test_start_of_vc_needs_positive_frequencies(signoff_env):
    with pytest.raises(MeasurementError):
        timerbench.control_shift(timerbench.Run("trimmed", 27.0, 1.8, expected_hz=8000.0, start_hz=0.0))


def test_settle_figures_of_a_known_approach():
    k = np.arange(30)
    frequencies = 8000.0 * (1 - 0.05 * 0.55 ** k)
    edges = 0.3e-3 + np.concatenate([[0.0], np.cumsum(1.0 / frequencies)])
    figures = timerbench.settle_figures(edges)
    assert figures["start_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["slowest_pole"] == pytest.approx(0.55, abs=1e-6)
    assert figures["final_hz"] == pytest.approx(8000.0, rel=1e-6)
    # 0.05 x 0.55^k stays above 2e-4 up to k = 9
    assert figures["settle_periods"] == 10


def test_mismatch_sample_is_refused_unless_asked_for(monkeypatch, capsys):
    ran = []
    monkeypatch.setitem(timerbench.BENCHES, "trim", lambda: ran.append("trim"))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert timerbench.main(["trim"]) == 1
    assert "mismatch sample 3" in capsys.readouterr().err and ran == []
    monkeypatch.setenv(timerbench.RECORD_RUNS, "1")
    assert timerbench.main(["trim"]) == 0 and ran == ["trim"]
    # the nominal run has an empty seed
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.delenv(timerbench.RECORD_RUNS)
    assert timerbench.main(["trim"]) == 0 and ran == ["trim", "trim"]


def test_runs_are_simulated_together_and_kept_in_order(monkeypatch):
    import threading
    started = []
    together = threading.Barrier(3, timeout=5)

    def fake(run):
        started.append(run.name)
        together.wait()
        return run.name

    monkeypatch.setattr(timerbench, "simulate", fake)
    runs = [timerbench.Run(name, 27.0, 1.8) for name in ("first", "second", "third")]
    # the barrier passes only if all three run at once
    assert timerbench.simulate_all(runs) == ["first", "second", "third"]
    assert sorted(started) == ["first", "second", "third"]


def test_a_failed_run_among_several_fails_the_bench(monkeypatch):
    def fake(run):
        if run.name == "second":
            raise timerbench.BenchError("ngspice failed on second.sp")
        return run.name

    monkeypatch.setattr(timerbench, "simulate", fake)
    runs = [timerbench.Run(name, 27.0, 1.8) for name in ("first", "second")]
    with pytest.raises(timerbench.BenchError, match="second"):
        timerbench.simulate_all(runs)


def test_line_away_from_the_corner_temperature_is_refused(monkeypatch, capsys):
    ran = []
    monkeypatch.setitem(timerbench.BENCHES, "line", lambda: ran.append("line"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert timerbench.main(["line"]) == 1
    assert "70 C are not simulated" in capsys.readouterr().err and ran == []
    # ss_cold's own temperature runs, and so does any with the record variable
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert timerbench.main(["line"]) == 0 and ran == ["line"]
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv(timerbench.RECORD_RUNS, "1")
    assert timerbench.main(["line"]) == 0 and ran == ["line", "line"]


def test_line_without_a_temperature_fails(monkeypatch, capsys):
    monkeypatch.setitem(timerbench.BENCHES, "line", lambda: None)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert timerbench.main(["line"]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["ripple", "drift"])
def test_bench_is_left_to_its_record(monkeypatch, capsys, bench):
    ran = []
    monkeypatch.setitem(timerbench.BENCHES, bench, lambda: ran.append(bench))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert timerbench.main([bench]) == 1
    assert f"make {bench}-record" in capsys.readouterr().err and ran == []
    monkeypatch.setenv(timerbench.RECORD_RUNS, "1")
    assert timerbench.main([bench]) == 0 and ran == [bench]


class StopRun(Exception):
    pass


@pytest.mark.parametrize("corner_name, beside", [("tt", True), ("ff_hot", False)])
def test_logic_alone_runs_beside_the_timer_at_tt_only(signoff_env, monkeypatch, corner_name, beside):
    import threading
    monkeypatch.setenv("SIGNOFF_CORNER", corner_name)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    started = threading.Event()
    calls = []
    stops = []

    def logic_run(folder, header, netlist, frequency, supply, *rest, runner=None):
        calls.append((frequency, supply))
        runner.stop = lambda: stops.append(True)
        started.set()

    def timer_run(run):
        # the timer's run must not hold back the logic's
        assert started.wait(5 if beside else 0.5) == beside
        raise StopRun

    monkeypatch.setattr(timerbench.logicbench, "run", logic_run)
    monkeypatch.setattr(timerbench, "locked_run", timer_run)
    with pytest.raises(StopRun):
        timerbench.loop_bench()
    typed = timerbench.LOCK_LEVELS[corner_name]["freq"]
    assert calls == ([(8 * typed, 1.8)] if beside else [])
    # the failed timer run ends the logic's run instead of waiting for it
    assert stops == ([True] if beside else [])
