# ------------------------------------------------------------------------------
# test_trim.py   trim code from the lock equation
# ------------------------------------------------------------------------------
import pytest

from quotientclock import trim
from quotientclock.trim import TrimError


def model_frequency(code, g_sum, tc_ratio=0.576):
    ratio = trim.conductance_ratio(tc_ratio)
    return 1.0 / (trim.DIVIDE_M * trim.window_time(trim.capacitance(code), g_sum, ratio))


@pytest.mark.parametrize("true_code", [10, 77, 128, 200, 250])
def test_code_lands_on_the_true_code(true_code):
    g_sum = 1.0
    scale = 8000.0 / model_frequency(true_code, g_sum)
    measured = model_frequency(128, g_sum * scale)
    code, clamped = trim.code_for(measured, 128, 8000.0, 0.576)
    assert code == true_code
    assert not clamped


def test_a_doubled_frequency_moves_the_code_far():
    measured = model_frequency(128, 1.0)
    code, _ = trim.code_for(measured, 128, measured, 0.576)
    doubled, clamped = trim.code_for(2 * measured, 128, measured, 0.576)
    assert code == 128
    assert doubled == 255 and clamped


def test_slow_part_asks_for_less_capacitance():
    measured = model_frequency(128, 1.0)
    code, _ = trim.code_for(0.9 * measured, 128, measured, 0.576)
    assert code < 128


def test_refuses_bad_inputs():
    with pytest.raises(TrimError):
        trim.code_for(-8000.0, 128, 8000.0, 0.576)
    with pytest.raises(TrimError):
        trim.code_for(8000.0, 300, 8000.0, 0.576)
    with pytest.raises(TrimError):
        trim.code_for(8000.0, 128, 8000.0, 1.2)
