# ------------------------------------------------------------------------------
# test_loopfit.py   per-period loop model against known records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from quotientclock import loopfit
from quotientclock.measure import MeasurementError


def first_order(count, start, ratio, final=8000.0):
    return final * (1 + start * ratio ** np.arange(count))


def test_first_order_gives_its_ratio_and_final_value():
    record = first_order(20, 0.05, 0.6)
    fitted = loopfit.fit(record, 1)
    assert fitted.slowest == pytest.approx(0.6, abs=1e-9)
    assert fitted.gain == pytest.approx(0.4, abs=1e-9)
    assert fitted.final_hz == pytest.approx(8000.0, rel=1e-9)
    # from below the same ratio, and a slower loop reads slower
    assert loopfit.fit(first_order(20, -0.05, 0.6), 1).slowest == pytest.approx(0.6, abs=1e-9)
    assert loopfit.fit(first_order(20, 0.05, 0.85), 1).slowest == pytest.approx(0.85, abs=1e-9)


def test_second_order_finds_the_slow_mode():
    k = np.arange(40)
    record = 8000.0 * (1 + 0.03 * 0.3 ** k - 0.01 * 0.9 ** k)
    fitted = loopfit.fit(record, 2)
    assert sorted(np.abs(fitted.poles)) == pytest.approx([0.3, 0.9], abs=1e-6)
    assert fitted.slowest == pytest.approx(0.9, abs=1e-6)
    assert fitted.final_hz == pytest.approx(8000.0, rel=1e-8)
    # a first-order fit of the same record misses the slow tail
    assert loopfit.fit(record, 1).rms_residual > 1e-5


def test_second_order_of_a_first_order_record():
    fitted = loopfit.fit(first_order(20, -0.05, 0.55), 2)
    assert fitted.slowest == pytest.approx(0.55, abs=1e-9)


def test_ringing_gives_complex_poles():
    k = np.arange(40)
    record = 8000.0 * (1 + 0.02 * 0.8 ** k * np.cos(2 * np.pi * k / 26))
    fitted = loopfit.fit(record, 2)
    assert np.all(np.abs(fitted.poles.imag) > 0)
    assert fitted.slowest == pytest.approx(0.8, abs=1e-6)


def test_settle_periods_counts_the_last_period_outside():
    record = first_order(20, 0.05, 0.5)
    # 0.05 x 0.5^k falls to 2e-4 or below from k = 8
    assert loopfit.settle_periods(record, 8000.0, 2e-4) == 8
    assert loopfit.settle_periods(first_order(20, -0.05, 0.5), 8000.0, 2e-4) == 8
    assert loopfit.settle_periods(np.full(5, 8000.0), 8000.0, 2e-4) == 0


@pytest.mark.parametrize("record", [[8000.0] * 4, [8000.0, np.nan] * 6, [8000.0, -1.0] * 6, [[8000.0] * 8] * 2])
def test_short_or_garbled_records_fail(record):
    with pytest.raises(MeasurementError):
        loopfit.fit(record, 2)


def test_flat_record_and_bad_order_fail():
    with pytest.raises(MeasurementError):
        loopfit.fit(np.full(20, 8000.0), 1)
    with pytest.raises(MeasurementError):
        loopfit.fit(first_order(20, 0.05, 0.6), 3)
    with pytest.raises(MeasurementError):
        loopfit.settle_periods(first_order(20, 0.05, 0.6), 0.0, 2e-4)
