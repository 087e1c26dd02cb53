# ------------------------------------------------------------------------------
# test_waveform.py   reading ngspice tables
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock.waveform import WaveformError, column, read_raw, read_table, scale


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


def write_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(next(iter(vectors.values())))
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_file_gives_each_vector(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(xcore.a)": 2 * time, "V(Phi1)": -time})
    vectors = read_raw(tmp_path / "run.raw")
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(xcore.a)"], 2 * time)
    assert np.allclose(vectors["v(phi1)"], -time)


def test_raw_file_that_is_short_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(a)": time}, points=12)
    with pytest.raises(WaveformError, match="bytes"):
        read_raw(tmp_path / "run.raw")


def test_raw_file_missing_or_not_binary_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(WaveformError, match="binary"):
        read_raw(tmp_path / "text.raw")
