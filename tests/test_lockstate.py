# ------------------------------------------------------------------------------
# test_lockstate.py   raw files, snapshots and lock states
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock import lockstate
from quotientclock.lockstate import State, StateError


def write_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(next(iter(vectors.values())))
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_raw_file_gives_each_vector(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(xcore.a)": 2 * time, "V(Phi1)": -time})
    vectors = lockstate.read_raw(tmp_path / "run.raw")
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(xcore.a)"], 2 * time)
    assert np.allclose(vectors["v(phi1)"], -time)


def test_raw_file_that_is_short_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "v(a)": time}, points=12)
    with pytest.raises(StateError, match="bytes"):
        lockstate.read_raw(tmp_path / "run.raw")


def test_raw_file_missing_or_not_binary_fails(tmp_path):
    with pytest.raises(StateError, match="no such"):
        lockstate.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(StateError, match="binary"):
        lockstate.read_raw(tmp_path / "text.raw")


# ------------------------------------------------------------------------------
# Snapshot
# ------------------------------------------------------------------------------

def pulses(time, starts, width, supply=1.8):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = supply
    return wave


def record():
    time = np.arange(0, 400e-6, 10e-9)
    supply = 1.8
    vectors = {
        "time": time,
        "v(rst)": np.where(time < 50e-6, supply, 0.0),
        "v(phi1)": pulses(time, [60e-6, 120e-6, 180e-6, 240e-6, 300e-6], 15e-6),
        "v(phi_r)": pulses(time, [125e-6, 245e-6], 15e-6),
        "v(clk_out)": pulses(time, [50e-6, 170e-6, 290e-6], 60e-6),
        "v(xcore.vc)": 0.40 + 1e3 * time * 1e-3,        # 1 mV a ms
        "v(xcore.vcs)": np.full_like(time, 0.39),
        "v(xcore.a)": np.full_like(time, 0.225),
        "v(xcore.gate_r)": np.where(time < 20e-6, 0.48, 0.78),
        "v(xcore.gate_c)": np.full_like(time, 0.47),
        "v(m.xcore.xm1.msky130#body)": np.zeros_like(time),
    }
    return vectors, supply


def test_snapshot_takes_each_node_after_the_last_hold_less_its_move_over_reset():
    vectors, supply = record()
    nodes, start, move = lockstate.snapshot(vectors, supply, compensate=True)
    # V_C rises 1 mV a ms from 0.400 V: 0.05005 mV by release (50 us), 0.29005 mV at the
    # last clk_out rise (290 us)
    assert move == pytest.approx(0.05005e-3, rel=1e-3)
    assert start == pytest.approx(0.40029005 - 0.05005e-3, abs=1e-8)
    assert nodes["xcore.vc"] == nodes["xcore.vcs"] == start
    assert nodes["xcore.a"] == pytest.approx(0.225)
    # gate_r steps by 0.3 V at 20 us, so it is driven, and starts where it stands
    assert nodes["xcore.gate_r"] == pytest.approx(0.78)
    assert all("#" not in name for name in nodes)


def test_snapshot_of_a_coarse_start_keeps_the_levels():
    vectors, supply = record()
    nodes, start, move = lockstate.snapshot(vectors, supply, compensate=False)
    assert move == 0.0
    assert start == pytest.approx(0.40029005, abs=1e-8)


def test_snapshot_after_a_reset_far_from_lock_keeps_the_levels():
    vectors, supply = record()
    # V_C pulled 20 mV down before release, as the precharge does
    vectors["v(xcore.vc)"] = vectors["v(xcore.vc)"] + np.where(vectors["time"] < 50e-6, 0.02, 0.0)
    nodes, start, move = lockstate.snapshot(vectors, supply, compensate=True)
    assert move == 0.0
    assert start == pytest.approx(0.40029005, abs=1e-8)


def test_snapshot_without_a_hold_or_release_fails():
    vectors, supply = record()
    held = dict(vectors, **{"v(rst)": np.full_like(vectors["time"], supply)})
    with pytest.raises(StateError, match="released"):
        lockstate.snapshot(held, supply, True)
    stuck = dict(vectors, **{"v(clk_out)": pulses(vectors["time"], [50e-6], 400e-6)})
    with pytest.raises(StateError, match="clk_out"):
        lockstate.snapshot(stuck, supply, True)


# ------------------------------------------------------------------------------
# State files
# ------------------------------------------------------------------------------

def state():
    meta = {"corner": "tt", "temperature": 27.0, "supply": 1.8, "ftrim": 81, "tctrim": 10,
            "freq_hz": 8019.6, "reset_drift_v": 3.8e-4}
    nodes = {"xcore.vc": 0.42, "xcore.vcs": 0.42, "xcore.xint.m2d": 0.42, "xcore.gate_r": 0.48,
             "xcore.gate_c": 0.47, "xcore.vp": 0.225, "xcore.vn": 0.1125}
    return State(meta, nodes)


def test_state_file_reads_back(tmp_path):
    path = tmp_path / "tt.spice"
    lockstate.write_state(path, state(), "a test")
    text = path.read_text()
    assert "Generated by python3 -m quotientclock.lockstate" in text
    back = lockstate.read_state(path)
    assert back.meta["corner"] == "tt" and back.meta["freq_hz"] == 8019.6
    assert back.nodes == pytest.approx(state().nodes)


def test_state_file_garbled_or_incomplete_fails(tmp_path):
    path = tmp_path / "tt.spice"
    lockstate.write_state(path, state(), "a test")
    good = path.read_text()
    path.write_text(good.replace(".ic v(xcore.vp)=0.225", ".ic v(xcore.vp)=abc"))
    with pytest.raises(StateError, match="not a number"):
        lockstate.read_state(path)
    path.write_text(good.replace(".ic v(xcore.vp)=0.225", "vp 0.225"))
    with pytest.raises(StateError, match="unexpected"):
        lockstate.read_state(path)
    path.write_text(good.replace("freq_hz", "frequency"))
    with pytest.raises(StateError, match="freq_hz"):
        lockstate.read_state(path)
    path.write_text("\n".join(line for line in good.splitlines() if "gate_c" not in line))
    with pytest.raises(StateError, match="gate_c"):
        lockstate.read_state(path)
    with pytest.raises(StateError, match="make lock-state"):
        lockstate.read_state(tmp_path / "none.spice")


def test_start_levels_scale_with_supply_and_move_the_control():
    slopes = {"vc": 0.05, "gate_r": 0.12, "gate_c": 0.06}
    levels = lockstate.start_levels(state(), 37.0, 1.98, 0.002, -1e-3, slopes)
    # the chain scales by 1.1; V_C moves by -10 mV of heat, +9 mV of supply and +2 mV of trim
    assert levels["xcore.vp"] == pytest.approx(0.2475)
    assert levels["xcore.vn"] == pytest.approx(0.12375)
    assert levels["xcore.vc"] == pytest.approx(0.42 - 0.010 + 0.009 + 0.002)
    assert levels["xcore.vcs"] == levels["xcore.xint.m2d"] == levels["xcore.vc"]
    assert levels["xcore.gate_r"] == pytest.approx(0.48 - 0.010 + 0.0216)
    assert levels["xcore.gate_c"] == pytest.approx(0.47 - 0.010 + 0.0108)
    same = lockstate.start_levels(state(), 27.0, 1.8, 0.0, -1e-3, slopes)
    assert same == pytest.approx(state().nodes)


def test_state_names_and_the_nearest_state(tmp_path, monkeypatch):
    monkeypatch.setattr(lockstate, "STATE_FOLDER", tmp_path)
    assert lockstate.state_path("ss_cold", 17.5, 1.62).name == "ss_cold_17p5c_1p62v.spice"
    for temperature, supply in ((0.0, 1.8), (70.0, 1.8), (27.0, 1.62)):
        made = state()
        made.meta.update(temperature=temperature, supply=supply)
        lockstate.write_state(lockstate.state_path("tt", temperature, supply), made, "a test")
    # the same supply comes before a nearer temperature, and the nearer temperature next
    assert lockstate.nearest_state("tt", 27.0, 1.8).name == "tt_0c_1p8v.spice"
    assert lockstate.nearest_state("tt", 52.5, 1.8).name == "tt_70c_1p8v.spice"
    assert lockstate.nearest_state("tt", 70.0, 1.62).name == "tt_27c_1p62v.spice"
    assert lockstate.nearest_state("tt", 0.0, 1.8).name == "tt_0c_1p8v.spice"
    with pytest.raises(StateError, match="no lock state at ff_hot"):
        lockstate.nearest_state("ff_hot", 70.0, 1.98)
