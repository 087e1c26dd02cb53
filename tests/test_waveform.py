# ------------------------------------------------------------------------------
# test_waveform.py   reading ngspice tables
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock.waveform import WaveformError, column, read_table, scale


def test_reads_a_table_by_name(cases):
    table = read_table(cases / "loopgain_one_pole.dat")
    assert list(table) == ["frequency", "real(lg)", "imag(lg)"]
    assert column(table, "REAL(lg)")[1] == pytest.approx(500.0)
    assert np.all(np.diff(scale(table, "frequency")) > 0)


@pytest.mark.parametrize("name", ["garbled_loop.dat", "short_row.dat", "nan_value.dat", "missing.dat"])
def test_refuses_bad_tables(cases, name):
    with pytest.raises(WaveformError):
        read_table(cases / name)


def test_refuses_a_missing_column_and_a_falling_scale(cases, tmp_path):
    table = read_table(cases / "loopgain_one_pole.dat")
    with pytest.raises(WaveformError):
        column(table, "v(clk_out)")
    path = tmp_path / "falling.dat"
    path.write_text("time v(a)\n0 0\n2e-6 1\n1e-6 1\n")
    with pytest.raises(WaveformError):
        scale(read_table(path), "time")
