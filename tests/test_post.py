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


def write_loop(path, frequency, gain, name="lg"):
    write_table(path, {"frequency": frequency, f"real({name})": gain.real, f"imag({name})": gain.imag})


def stab_c_tables(cases, folder, high_poles=(10.0, 3e3), ota_pole_hz=5e3):
    (folder / "loopgain.dat").write_text((cases / "loopgain_one_pole.dat").read_text())
    frequency = np.logspace(-1, 7, 321)
    write_loop(folder / "loopgain_3ib.dat", frequency, two_pole(frequency, 100.0, *high_poles))
    write_loop(folder / "ota_gain.dat", frequency, 134.0 / (1 + 1j * frequency / ota_pole_hz), "ota")


def test_stab_c_from_the_case_table(cases, tmp_path, capsys):
    stab_c_tables(cases, tmp_path)
    printed = figures(capsys, "stab_c", tmp_path)
    high_margin, high_crossover = two_pole_margin(100.0, 10.0, 3e3)
    assert printed["pm_lock_deg"] == pytest.approx(90.0, abs=1.0)
    assert printed["crossover_hz"] == pytest.approx(1e4, rel=0.1)
    assert printed["pm_3ib_deg"] == pytest.approx(high_margin, abs=0.5)
    assert printed["crossover_3ib_hz"] == pytest.approx(high_crossover, rel=0.02)
    assert printed["pm_deg"] == pytest.approx(high_margin, abs=0.5)
    assert printed["ota_pole_hz"] == pytest.approx(5e3, rel=0.02)


def test_stab_c_judges_the_lock_margin_when_it_is_worse(cases, tmp_path, capsys):
    stab_c_tables(cases, tmp_path, high_poles=(10.0, 1e6))
    printed = figures(capsys, "stab_c", tmp_path)
    assert printed["pm_deg"] == pytest.approx(printed["pm_lock_deg"], abs=1e-6)
    assert printed["pm_3ib_deg"] > printed["pm_lock_deg"]


def test_stab_c_refuses_a_missing_ota_table(cases, tmp_path, capsys):
    stab_c_tables(cases, tmp_path)
    (tmp_path / "ota_gain.dat").unlink()
    assert post.main(["stab_c", "--dir", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# stab_r: OTA1 loop and local loop at a
# ------------------------------------------------------------------------------

def two_pole(frequency, dc_gain, pole1_hz, pole2_hz):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1_hz) * (1 + s / pole2_hz))


def two_pole_margin(dc_gain, pole1_hz, pole2_hz):
    from scipy.optimize import brentq
    crossover = brentq(lambda f: abs(two_pole(f, dc_gain, pole1_hz, pole2_hz)) - 1, pole1_hz, 1e9)
    return 180 - np.degrees(np.arctan(crossover / pole1_hz) + np.arctan(crossover / pole2_hz)), crossover


def stab_r_tables(folder, ota_poles, local_poles, open_frequency=None):
    frequency = np.logspace(-1, 7, 321)
    ota = two_pole(frequency, 100.0, *ota_poles)
    write_table(folder / "loopgain.dat", {"frequency": frequency, "real(lg)": ota.real, "imag(lg)": ota.imag})
    # a reservoir of 100 pF with 0.15 uS beside the loop
    z_open = 1 / (0.15e-6 + 2j * np.pi * frequency * 100e-12)
    z_closed = z_open / (1 + two_pole(frequency, 30.0, *local_poles))
    write_table(folder / "impedance_closed.dat",
                {"frequency": frequency, "real(v(a))": z_closed.real, "imag(v(a))": z_closed.imag})
    opened = frequency if open_frequency is None else open_frequency
    write_table(folder / "impedance_open.dat",
                {"frequency": opened, "real(v(a))": z_open.real, "imag(v(a))": z_open.imag})


@pytest.mark.parametrize("ota_poles, local_poles", [((2.0, 2e3), (400.0, 4e4)), ((2.0, 200.0), (400.0, 2e5))])
def test_stab_r_judges_the_worse_loop(tmp_path, capsys, ota_poles, local_poles):
    stab_r_tables(tmp_path, ota_poles, local_poles)
    printed = figures(capsys, "stab_r", tmp_path)
    ota_margin, ota_crossover = two_pole_margin(100.0, *ota_poles)
    local_margin, local_crossover = two_pole_margin(30.0, *local_poles)
    assert printed["pm_ota_deg"] == pytest.approx(ota_margin, abs=0.5)
    assert printed["pm_local_deg"] == pytest.approx(local_margin, abs=0.5)
    assert printed["crossover_hz"] == pytest.approx(ota_crossover, rel=0.02)
    assert printed["crossover_local_hz"] == pytest.approx(local_crossover, rel=0.02)
    assert printed["pm_deg"] == pytest.approx(min(ota_margin, local_margin), abs=0.5)


def test_stab_r_refuses_a_missing_open_impedance(tmp_path, capsys):
    stab_r_tables(tmp_path, (2.0, 2e3), (400.0, 4e4))
    (tmp_path / "impedance_open.dat").unlink()
    assert post.main(["stab_r", "--dir", str(tmp_path)]) == 1


def test_stab_r_refuses_sweeps_that_differ(tmp_path, capsys):
    stab_r_tables(tmp_path, (2.0, 2e3), (400.0, 4e4), open_frequency=np.logspace(0, 8, 321))
    assert post.main(["stab_r", "--dir", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# rbranch_window: A against a longer phi_r window
# ------------------------------------------------------------------------------

OUTPUT_PERIOD = 125e-6
VCO_PERIOD    = OUTPUT_PERIOD / 8


def window_run(stretch, first_longer, move_v, periods=28, step=0.05e-6):
    """phi_r at the start of every output period; a sits 10 mV low for one VCO period
    from the window's start, and from first_longer on its period mean moves by move_v,
    decaying over 4 periods."""
    time = np.arange(0.0, periods * OUTPUT_PERIOD, step)
    index = np.floor(time / OUTPUT_PERIOD).astype(int)
    offset = time - index * OUTPUT_PERIOD
    width = np.where(index >= first_longer, (1 + stretch) * VCO_PERIOD, VCO_PERIOD)
    phase = np.where((offset >= 1e-6) & (offset < 1e-6 + width), 1.8, 0.0)
    shift = np.where(index >= first_longer, move_v * np.exp(-(index - first_longer) / 4.0), 0.0)
    dip = (offset >= 1e-6) & (offset < 1e-6 + VCO_PERIOD)
    a = 0.225 - np.where(dip, 0.010, 0.0) + shift
    return {"time": time, "v(a)": a, "v(vp)": np.full_like(time, 0.225), "v(phi_r)": phase}


def window_tables(folder, stretch=0.05, move_v=-80e-6, first_longer=16):
    write_table(folder / "rbranch_window_ref.dat", window_run(0.0, first_longer, 0.0))
    write_table(folder / "rbranch_window_step.dat", window_run(stretch, first_longer, move_v))


def test_rbranch_window_move_and_dip(tmp_path, capsys):
    window_tables(tmp_path)
    printed = figures(capsys, "rbranch_window", tmp_path)
    assert printed["move_mv"] == pytest.approx(-0.080, abs=0.002)
    assert printed["move_last_mv"] == pytest.approx(-0.080 * np.exp(-7 / 4), abs=0.002)
    assert printed["dip_mv"] == pytest.approx(-10.0 * 7 / 8, abs=0.05)
    assert printed["level_mv"] == pytest.approx(-10.0 / 8, abs=0.05)


def test_rbranch_window_keeps_the_sign_of_a_rise(tmp_path, capsys):
    window_tables(tmp_path, move_v=+60e-6)
    assert figures(capsys, "rbranch_window", tmp_path)["move_mv"] == pytest.approx(0.060, abs=0.002)


@pytest.mark.parametrize("stretch, first_longer", [(0.10, 16), (0.0, 16), (0.05, 24)])
def test_rbranch_window_refuses_a_wrong_step(tmp_path, capsys, stretch, first_longer):
    window_tables(tmp_path, stretch=stretch, first_longer=first_longer)
    assert post.main(["rbranch_window", "--dir", str(tmp_path)]) == 1


def test_rbranch_window_refuses_a_missing_run(tmp_path, capsys):
    window_tables(tmp_path)
    (tmp_path / "rbranch_window_step.dat").unlink()
    assert post.main(["rbranch_window", "--dir", str(tmp_path)]) == 1


def jitter_tables(folder, low_hz=60e3, high_hz=66e3, loop_bw=100.0, loop_gain=0.45):
    for name, frequency in (("jitter_low", low_hz), ("jitter_high", high_hz)):
        time = np.arange(0.0, 20 / low_hz, 1e-8)
        clock = np.where((time * frequency) % 1.0 < 0.5, 1.8, 0.0)
        write_table(folder / f"{name}.dat", {"time": time, "v(clk)": clock})
    frequency = np.linspace(100.0, 10100.0, 1001)
    write_table(folder / "jitter_noise.dat",
                {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6),
                 "loop_bw_hz": np.full_like(frequency, loop_bw),
                 "loop_gain_period": np.full_like(frequency, loop_gain)})


def test_jitter_from_the_deck_bandwidth(tmp_path, capsys):
    jitter_tables(tmp_path)
    printed = figures(capsys, "jitter", tmp_path)
    assert printed["loop_gain"] == pytest.approx(0.45, rel=1e-6)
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


# ------------------------------------------------------------------------------
# chop_current: OTA2's input currents over whole output periods
# ------------------------------------------------------------------------------

def chop_table(folder, periods=34, from_b=-4.5e-12, from_vn=1.5e-12, drop="none"):
    time = np.arange(0.0, periods * OUTPUT_PERIOD, 0.05e-6)
    offset = time % OUTPUT_PERIOD
    phase = np.where((offset >= 1e-6) & (offset < 1e-6 + VCO_PERIOD), 1.8, 0.0)
    # spikes at the chop edges that cancel within each period, on the steady currents
    spikes = 1e-9 * np.sin(2 * np.pi * 2 * time / OUTPUT_PERIOD)
    columns = {"time": time, "v(phi_r)": phase, "v(b)": np.full_like(time, 0.1125),
               "v(vn)": np.full_like(time, 0.1125), "i(vam_b)": from_b + spikes,
               "i(vam_n)": from_vn - spikes}
    if drop != "none":
        del columns[drop]
    write_table(folder / "chop_current.dat", columns)


def test_chop_current_means(tmp_path, capsys):
    chop_table(tmp_path)
    printed = figures(capsys, "chop_current", tmp_path)
    assert printed["i_b_pa"] == pytest.approx(-4.5, abs=0.05)
    assert printed["i_vn_pa"] == pytest.approx(1.5, abs=0.05)
    assert printed["i_b_before_pa"] == pytest.approx(-4.5, abs=0.05)


@pytest.mark.parametrize("periods, drop", [(20, "none"), (34, "i(vam_n)")])
def test_chop_current_refuses_short_or_incomplete_runs(tmp_path, capsys, periods, drop):
    chop_table(tmp_path, periods=periods, drop=drop)
    assert post.main(["chop_current", "--dir", str(tmp_path)]) == 1
