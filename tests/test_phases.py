# ------------------------------------------------------------------------------
# test_phases.py   phase sequence check on synthetic records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock import phases
from quotientclock.measure import MeasurementError, crossings

from conftest import write_table

SUPPLY    = 1.8
FREQUENCY = 64e3
PERIOD    = 1.0 / FREQUENCY
CLOCK_EDGE = 10e-9
RAMP      = 1e-9
DELAY     = 3e-9
RELEASE_EDGE = 11      # second clk_out edge after en, count 4
FIRST_JUDGED = RELEASE_EDGE + 8

# levels in counts 0 to 7, written out from the timing table of the logic
EXPECTED = {
    "phi_r":   (1, 0, 0, 0, 0, 0, 0, 0),
    "phi_c":   (1, 1, 0, 0, 0, 0, 0, 0),
    "phi_z":   (0, 0, 0, 1, 1, 1, 1, 0),
    "phi_s":   (0, 0, 0, 0, 0, 0, 0, 1),
    "chop":    (0, 0, 1, 1, 0, 0, 1, 1),
    "phi1":    (0, 1, 0, 0, 0, 1, 0, 0),
    "phi2":    (0, 0, 0, 1, 0, 0, 0, 1),
    "clk_out": (0, 0, 0, 0, 1, 1, 1, 1),
}
HELD_IN_RESET = {"phi_r": 0, "phi_c": 0, "phi_z": 1, "phi_s": 1}


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

class Record:
    """Logic outputs switching DELAY after each VCO edge, as piecewise-linear columns."""

    def __init__(self, output_periods=6, steps=None, release_edge=RELEASE_EDGE):
        self.first_judged = release_edge + 8
        edges = self.first_judged + 8 * output_periods + 4
        steps = np.ones(edges, int) if steps is None else np.asarray(steps)
        self.counts = np.cumsum(steps) % 8
        self.vco = PERIOD * (np.arange(edges) + 1)
        self.release = self.vco[release_edge] + DELAY
        self.stop = self.vco[-1] + 0.5 * PERIOD
        self.edges = {name: {} for name in EXPECTED}
        self.initial = {name: self.level(name, 0, True) for name in EXPECTED}
        for index, count in enumerate(self.counts):
            previous = self.counts[index - 1] if index else 0
            reset_before, reset_after = index <= release_edge, index < release_edge
            for name in EXPECTED:
                before = self.level(name, previous, reset_before)
                after = self.level(name, count, reset_after)
                if before != after:
                    self.edges[name][index] = [self.vco[index] + DELAY, after]

    @staticmethod
    def level(name, count, reset):
        if reset and name in HELD_IN_RESET:
            return HELD_IN_RESET[name]
        return EXPECTED[name][count]

    def edge(self, name, index):
        return self.edges[name][index]

    def phi_r_edges(self, period):
        """VCO edge indices of phi_r's rise and fall in a judged output period."""
        rise = self.first_judged + 8 * period + 4
        return rise, rise + 1

    def columns(self, step=None):
        points = {"clk": [(0.0, 0.0)], "rst": [(0.0, SUPPLY)]}
        for start in self.vco:
            points["clk"] += [(start - CLOCK_EDGE / 2, 0.0), (start + CLOCK_EDGE / 2, SUPPLY),
                              (start + PERIOD / 2 - CLOCK_EDGE / 2, SUPPLY),
                              (start + PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
        points["rst"] += [(self.release - RAMP / 2, SUPPLY), (self.release + RAMP / 2, 0.0)]
        for name, edges in self.edges.items():
            level = SUPPLY * self.initial[name]
            points[name] = [(0.0, level)]
            for time, after in sorted(edges.values()):
                points[name] += [(time - RAMP / 2, level), (time + RAMP / 2, SUPPLY * after)]
                level = SUPPLY * after

        grid = [] if step is None else np.arange(0.0, self.stop, step)
        time = np.unique(np.concatenate([[0.0, self.stop], grid] + [[t for t, _ in p] for p in points.values()]))
        time = time[(time >= 0.0) & (time <= self.stop)]
        columns = {"time": time}
        for name, corners in points.items():
            corners = sorted(corners)
            columns[f"v({name})"] = np.interp(time, [t for t, _ in corners], [v for _, v in corners])
        columns["v(vdd)"] = np.full(len(time), SUPPLY)
        return columns

    def check(self, **limits):
        return phases.check(self.columns(), SUPPLY, self.release, **limits)


# ------------------------------------------------------------------------------
# Sequence of the logic
# ------------------------------------------------------------------------------

def test_decode_follows_the_timing_table():
    for name, levels in EXPECTED.items():
        assert phases.SEQUENCE[name] == tuple(bool(level) for level in levels), name


def test_gray_code_changes_one_bit_a_count():
    for count in range(8):
        change = phases.GRAY[count] ^ phases.GRAY[(count + 1) % 8]
        assert bin(change).count("1") == 1


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_record_passes_with_known_figures():
    record = Record(output_periods=6)
    for period in range(6):
        rise, fall = record.phi_r_edges(period)
        record.edge("phi_r", rise)[0] = record.vco[rise] + 2e-9
        record.edge("phi_r", fall)[0] = record.vco[fall] + 4.5e-9
    chop = FIRST_JUDGED + 8 * 4 + 2
    record.edge("chop", chop)[0] = record.vco[chop] + 9e-9
    summary = record.check()
    assert summary.output_periods == 6
    assert summary.vco_periods == 8
    assert summary.mean_phi_r_error == pytest.approx(2.5e-9 / PERIOD, rel=1e-3)
    assert summary.worst_phi_r_error == pytest.approx(2.5e-9 / PERIOD, rel=1e-3)
    assert summary.earliest_delay == pytest.approx(2e-9, abs=1e-12)
    assert summary.latest_delay == pytest.approx(9e-9, abs=1e-12)


def test_clk_out_edge_of_the_release_is_not_judged():
    record = Record(output_periods=4)
    record.edge("clk_out", RELEASE_EDGE)[0] += 1e-9
    assert record.check().output_periods == 4


def test_release_is_read_from_rst():
    record = Record()
    assert phases.release_time(record.columns(), SUPPLY) == pytest.approx(record.release, abs=1e-12)


def test_stored_record_round_trip(tmp_path):
    record = Record(output_periods=4)
    path = tmp_path / "timer.dat"
    write_table(path, record.columns())
    summary = phases.check_file(path, SUPPLY)
    assert summary.output_periods == 4
    assert summary.mean_phi_r_error == pytest.approx(0.0, abs=1e-9)


def test_worst_keeps_the_larger_error_in_both_orders():
    assert phases.worst([0.003, -0.005, 0.001]) == -0.005
    assert phases.worst([0.001, -0.005, 0.003]) == -0.005
    assert phases.worst([-0.003, 0.005]) == 0.005
    assert phases.worst([0.005, -0.003]) == 0.005


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_phi_r_window_in_both_orders(order):
    record = Record(output_periods=5)
    long_period, short_period = order
    rise, fall = record.phi_r_edges(long_period)
    record.edge("phi_r", fall)[0] = record.vco[fall] + 17e-9
    rise, fall = record.phi_r_edges(short_period)
    record.edge("phi_r", rise)[0] = record.vco[rise] + 19e-9
    record.edge("phi_r", fall)[0] = record.vco[fall] + 1e-9
    summary = record.check()
    assert summary.worst_phi_r_error == pytest.approx(-18e-9 / PERIOD, rel=1e-3)
    assert summary.mean_phi_r_error == pytest.approx(-4e-9 / PERIOD / 5, rel=1e-3)


# ------------------------------------------------------------------------------
# Faults that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0, 2])
def test_miscount_fails(step):
    steps = np.ones(FIRST_JUDGED + 8 * 6 + 4, int)
    steps[FIRST_JUDGED + 8 * 2 + 3] = step
    record = Record(output_periods=6, steps=steps)
    held = 9 if step == 0 else 7
    with pytest.raises(phases.PhaseError, match=f"holds {held} VCO periods"):
        record.check()


def test_lost_phi_r_edge_fails_with_the_count_intact():
    record = Record()
    rise, fall = record.phi_r_edges(2)
    record.edge("phi_r", fall)[0] += PERIOD
    columns = record.columns()
    starts = crossings(columns["time"], columns["v(clk_out)"], 0.9, "rise")
    assert np.allclose(np.diff(starts), 8 * PERIOD)
    with pytest.raises(phases.PhaseError, match="phi_r"):
        phases.check(columns, SUPPLY, record.release)


def test_short_phi_r_window_fails():
    record = Record()
    rise, fall = record.phi_r_edges(3)
    record.edge("phi_r", fall)[0] = record.vco[fall] + DELAY - 0.02 * PERIOD
    with pytest.raises(phases.PhaseError, match="phi_r"):
        record.check()
    with pytest.raises(phases.PhaseError, match="phi_r lasts 0.98"):
        record.check(delay_limit=0.05 * PERIOD, lead_limit=0.05 * PERIOD)


def test_mean_phi_r_error_fails_with_every_window_inside():
    shortfall = 5e-4 * PERIOD

    def shortened(periods):
        record = Record(output_periods=6)
        for period in periods:
            rise, fall = record.phi_r_edges(period)
            record.edge("phi_r", rise)[0] = record.vco[rise] + 0.5e-9 + shortfall
            record.edge("phi_r", fall)[0] = record.vco[fall] + 0.5e-9
        return record

    assert shortened([2]).check().mean_phi_r_error == pytest.approx(-5e-4 / 6, rel=1e-3)
    with pytest.raises(phases.PhaseError, match="on average"):
        shortened(range(3)).check()
    with pytest.raises(phases.PhaseError, match="on average"):
        shortened(range(6)).check()


def test_late_phase_edge_fails():
    record = Record()
    index = FIRST_JUDGED + 8 + 2
    record.edge("chop", index)[0] = record.vco[index] + 0.9 * phases.EDGE_DELAY_LIMIT
    assert record.check().latest_delay == pytest.approx(0.9 * phases.EDGE_DELAY_LIMIT, abs=1e-12)
    record.edge("chop", index)[0] = record.vco[index] + 1.1 * phases.EDGE_DELAY_LIMIT
    with pytest.raises(phases.PhaseError, match="chop does not rise"):
        record.check()


def test_swapped_phi1_and_phi2_fail():
    columns = Record().columns()
    columns["v(phi1)"], columns["v(phi2)"] = columns["v(phi2)"], columns["v(phi1)"]
    with pytest.raises(phases.PhaseError, match="phi1|phi2"):
        phases.check(columns, SUPPLY, Record().release)


def test_stray_glitch_fails():
    record = Record()
    columns = record.columns()
    time = columns["time"]
    middle = record.vco[FIRST_JUDGED + 8 * 2 + 5] + 0.3 * PERIOD
    columns["v(phi_s)"] = np.where(np.abs(time - middle) < 0.2 * PERIOD, SUPPLY, columns["v(phi_s)"])
    with pytest.raises(phases.PhaseError, match="phi_s"):
        phases.check(columns, SUPPLY, record.release)


def test_reset_after_release_fails(tmp_path):
    record = Record()
    columns = record.columns()
    time = columns["time"]
    late = record.vco[FIRST_JUDGED + 8 * 3] + 0.4 * PERIOD
    columns["v(rst)"] = np.where(np.abs(time - late) < 0.1 * PERIOD, SUPPLY, columns["v(rst)"])
    assert phases.release_time(columns, SUPPLY) == pytest.approx(record.release, abs=1e-12)
    with pytest.raises(phases.PhaseError, match="rst"):
        phases.check(columns, SUPPLY, record.release)
    write_table(tmp_path / "timer.dat", columns)
    with pytest.raises(phases.PhaseError, match="rst"):
        phases.check_file(tmp_path / "timer.dat", SUPPLY)


def test_missing_column_fails():
    record = Record()
    columns = record.columns()
    del columns["v(phi_s)"]
    with pytest.raises(MeasurementError, match="phi_s"):
        phases.check(columns, SUPPLY, record.release)


def test_too_few_periods_fail():
    record = Record(output_periods=3)
    with pytest.raises(MeasurementError, match="output periods"):
        record.check()


def test_release_outside_the_run_fails():
    record = Record()
    with pytest.raises(MeasurementError, match="outside"):
        phases.check(record.columns(), SUPPLY, record.stop + 1e-3)


def test_garbled_and_missing_tables_fail(cases, tmp_path):
    with pytest.raises(MeasurementError) as garbled:
        phases.check_file(cases / "phases" / "garbled_timer.dat", SUPPLY, 1e-6)
    with pytest.raises(MeasurementError) as missing:
        phases.check_file(tmp_path / "missing.dat", SUPPLY, 1e-6)
    assert not isinstance(garbled.value, phases.PhaseError)
    assert not isinstance(missing.value, phases.PhaseError)


def test_records_that_cannot_be_judged_are_no_phase_error():
    record = Record(output_periods=3)
    with pytest.raises(MeasurementError) as short:
        record.check()
    columns = Record().columns()
    del columns["v(phi_s)"]
    with pytest.raises(MeasurementError) as missing:
        phases.check(columns, SUPPLY, Record().release)
    assert not isinstance(short.value, phases.PhaseError)
    assert not isinstance(missing.value, phases.PhaseError)


# ------------------------------------------------------------------------------
# Simulator log
# ------------------------------------------------------------------------------

def test_time_reversals_are_counted(cases, tmp_path):
    assert phases.time_reversals(cases / "phases" / "cosim.log") == 3
    with pytest.raises(MeasurementError):
        phases.time_reversals(tmp_path / "missing.log")
