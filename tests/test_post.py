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
