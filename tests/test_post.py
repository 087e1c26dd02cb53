# ------------------------------------------------------------------------------
# test_post.py   bench figures from synthetic tables
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock import post

from conftest import square_wave, write_table


def figures(capsys, bench, folder):
    assert post.main([bench, "--dir", str(folder)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def clock_table(frequency, duration, supply=1.8, step=2e-7):
    time, clock = square_wave(frequency, duration, supply=supply, step=step, edge=5 * step, delay=3e-6)
    return {"time": time, "v(clk_out)": clock, "v(vdd)": np.full_like(time, supply)}


def test_loop_figures(tmp_path, capsys):
    table = clock_table(8000.0, 2.2e-3)
    for number, block in enumerate(post.BLOCKS, start=1):
        table[f"i(v_{block})"] = np.full_like(table["time"], number * 1e-9)
    write_table(tmp_path / "loop.dat", table)
    printed = figures(capsys, "loop", tmp_path)
    assert printed["freq_hz"] == pytest.approx(8000.0, rel=1e-5)
    assert printed["swing_pct"] == pytest.approx(100.0, abs=0.01)
    assert printed["i_logic_na"] == pytest.approx(8.0, rel=1e-4)
    assert printed["power_nw"] == pytest.approx(1.8 * 36.0, rel=1e-4)


def test_loop_refuses_an_unsettled_clock(tmp_path, capsys):
    time = np.arange(0.0, 2.2e-3, 2e-7)
    phase = 2 * np.pi * 8000.0 * (time + 40.0 * time ** 2)
    table = {"time": time, "v(clk_out)": 0.9 + 0.9 * np.sign(np.sin(phase)), "v(vdd)": np.full_like(time, 1.8)}
    for block in post.BLOCKS:
        table[f"i(v_{block})"] = np.full_like(time, 1e-9)
    write_table(tmp_path / "loop.dat", table)
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "not settled" in capsys.readouterr().err


def test_loop_refuses_a_missing_table(tmp_path):
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_line_in_either_order(tmp_path, capsys):
    write_table(tmp_path / "line_low.dat", clock_table(8000.0, 2.2e-3, supply=1.62))
    write_table(tmp_path / "line_high.dat", clock_table(8040.0, 2.2e-3, supply=1.98))
    rising = figures(capsys, "line", tmp_path)["sens_pct_per_v"]
    write_table(tmp_path / "line_low.dat", clock_table(8040.0, 2.2e-3, supply=1.62))
    write_table(tmp_path / "line_high.dat", clock_table(8000.0, 2.2e-3, supply=1.98))
    falling = figures(capsys, "line", tmp_path)["sens_pct_per_v"]
    assert rising == pytest.approx(100 * 40 / 8020 / 0.36, rel=1e-3)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_ripple_shift_sign(tmp_path, capsys):
    write_table(tmp_path / "ripple_off.dat", clock_table(8000.0, 2.2e-3))
    write_table(tmp_path / "ripple_on.dat", clock_table(8016.0, 2.2e-3))
    assert figures(capsys, "ripple", tmp_path)["shift_pct"] == pytest.approx(0.2, rel=1e-3)


def test_startup_settling_and_lock(tmp_path, capsys):
    step = 2e-7
    time = np.arange(0.0, 6e-3, step)
    frequency = np.where(time < 2e-3, 4000.0, 8000.0)
    phase = np.cumsum(frequency) * step
    clock = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    lock = np.where(time > 3e-3, 1.8, 0.0)
    write_table(tmp_path / "startup.dat",
                {"time": time, "v(clk_out)": clock, "v(lock)": lock, "v(vdd)": np.full_like(time, 1.8)})
    printed = figures(capsys, "startup", tmp_path)
    assert printed["freq_hz"] == pytest.approx(8000.0, rel=1e-3)
    assert printed["settle_ms"] == pytest.approx(2.0, abs=0.13)
    assert printed["lock_margin_ms"] == pytest.approx(printed["lock_ms"] - printed["settle_ms"])
    assert printed["lock_ms"] == pytest.approx(3.0, abs=1e-3)


def test_startup_without_lock_fails(tmp_path, capsys):
    table = clock_table(8000.0, 3e-3)
    table["v(lock)"] = np.zeros_like(table["time"])
    write_table(tmp_path / "startup.dat", table)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "lock never rose" in capsys.readouterr().err


def test_bias_start_time(tmp_path, capsys):
    time = np.linspace(0.0, 2e-3, 20001)
    current = 5e-9 * (1 - np.exp(-np.clip(time - 100e-6, 0, None) / 50e-6))
    write_table(tmp_path / "bias.dat", {"time": time, "i(vib)": current})
    printed = figures(capsys, "bias", tmp_path)
    assert printed["start_us"] == pytest.approx(100 + 50 * np.log(10), abs=0.5)
    assert printed["current_na"] == pytest.approx(5.0, rel=1e-3)


def test_stability_from_the_case_table(cases, tmp_path, capsys):
    (tmp_path / "loopgain.dat").write_text((cases / "loopgain_one_pole.dat").read_text())
    printed = figures(capsys, "stab_r", tmp_path)
    assert printed["pm_deg"] == pytest.approx(90.0, abs=1.0)
    assert printed["crossover_hz"] == pytest.approx(1e4, rel=0.1)
