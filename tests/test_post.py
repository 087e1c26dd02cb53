# ------------------------------------------------------------------------------
# test_post.py   bench figures from synthetic tables
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock import post

from conftest import write_table


def figures(capsys, bench, folder):
    assert post.main([bench, "--dir", str(folder)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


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


def jitter_tables(folder, low_hz=60e3, high_hz=66e3, loop_bw=100.0):
    for name, frequency in (("jitter_low", low_hz), ("jitter_high", high_hz)):
        time = np.arange(0.0, 20 / low_hz, 1e-8)
        clock = np.where((time * frequency) % 1.0 < 0.5, 1.8, 0.0)
        write_table(folder / f"{name}.dat", {"time": time, "v(clk)": clock})
    frequency = np.linspace(100.0, 10100.0, 1001)
    write_table(folder / "jitter_noise.dat",
                {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6),
                 "loop_bw_hz": np.full_like(frequency, loop_bw)})


def test_jitter_from_the_deck_bandwidth(tmp_path, capsys):
    jitter_tables(tmp_path)
    printed = figures(capsys, "jitter", tmp_path)
    assert printed["vco_gain_per_v"] == pytest.approx(np.log(1.1) / 0.01, rel=2e-3)
    assert printed["control_noise_uv"] == pytest.approx(100.0, rel=1e-3)
    assert printed["period_rms_pct"] == pytest.approx(100 * np.log(1.1) / 0.01 * 1e-4, rel=2e-3)


def test_jitter_bandwidth_sets_the_lower_limit(tmp_path, capsys):
    jitter_tables(tmp_path, loop_bw=5100.0)
    assert figures(capsys, "jitter", tmp_path)["control_noise_uv"] == pytest.approx(
        100.0 * np.sqrt(0.5), rel=1e-3)


def test_jitter_refuses_a_missing_bandwidth(tmp_path, capsys):
    jitter_tables(tmp_path, loop_bw=0.0)
    assert post.main(["jitter", "--dir", str(tmp_path)]) == 1
    assert "loop bandwidth" in capsys.readouterr().err
