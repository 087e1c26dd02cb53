# ------------------------------------------------------------------------------
# test_trim.py   trim code from one measurement
# ------------------------------------------------------------------------------
import pytest

from quotientclock import trim
from quotientclock.trim import TrimError


def model_frequency(code, scale=1.0):
    return scale / trim.capacitance(code)


@pytest.mark.parametrize("true_code", [0, 10, 77, 128, 200, 255])
def test_code_lands_on_the_true_code(true_code):
    scale = 8000.0 / model_frequency(true_code)
    measured = model_frequency(81, scale)
    code, clamped = trim.code_for(measured, 81, 8000.0)
    assert code == true_code
    assert not clamped


def test_known_codes_of_the_whole_timer_runs():
    # 6608.5 Hz at code 81 needs C_SW 5.12 pF x 0.8261 = 4.229 pF, code 36.5
    assert trim.code_for(6608.5, 81, 8000.0)[0] in (36, 37)
    # 10604.6 Hz at code 81 needs 6.787 pF, code 164
    assert trim.code_for(10604.6, 81, 8000.0) == (164, False)


def test_fast_part_asks_for_more_capacitance_and_slow_for_less():
    assert trim.code_for(8800.0, 81, 8000.0)[0] > 81
    assert trim.code_for(7200.0, 81, 8000.0)[0] < 81


def test_a_doubled_frequency_is_clamped():
    assert trim.code_for(16000.0, 81, 8000.0) == (255, True)
    assert trim.code_for(4000.0, 81, 8000.0) == (0, True)


def test_refuses_bad_inputs():
    with pytest.raises(TrimError):
        trim.code_for(-8000.0, 81, 8000.0)
    with pytest.raises(TrimError):
        trim.code_for(8000.0, 300, 8000.0)
    with pytest.raises(TrimError):
        trim.code_for(8000.0, 81, float("nan"))
