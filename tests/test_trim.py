import math

import pytest

from hydracell.trim import TrimError, code_to_pins, pins_to_code, trim_code


# KNOWN ANSWERS
@pytest.mark.parametrize("iq_ma, code", [(4.4, 31), (6.0, 16), (9.9, 0)])
def test_known_codes(iq_ma, code):
    assert trim_code(iq_ma) == code


def test_one_step_each_way():
    assert trim_code(6.0 / 1.025) == 17
    assert trim_code(6.0 / 0.975) == 15


def test_trimmed_current_lands_near_nominal():
    for tenth in range(44, 100):
        iq_midscale = tenth / 10
        code = trim_code(iq_midscale)
        assert abs(iq_midscale * (24 + code) / 40 - 6.0) <= 0.0125 * iq_midscale + 1e-9


def test_reading_twice_too_high_moves_code():
    assert trim_code(4.4) == 31
    assert trim_code(2 * 4.4) == 3


# CLAMPS
def test_window_edges_stay_in_range():
    assert trim_code(4.36) == 31
    assert trim_code(10.0) == 0


def test_codes_fall_monotonically():
    codes = [trim_code(4.36 + index * 0.01) for index in range(565)]
    assert all(0 <= code <= 31 for code in codes)
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))


# REFUSED READINGS
@pytest.mark.parametrize(
    "reading",
    [None, 0, 0.0, -6.0, math.nan, math.inf, -math.inf, 4.3, 4.359, 10.01, 12.0, 3.0, "6.0", True],
)
def test_bad_reading_refused(reading):
    with pytest.raises(TrimError):
        trim_code(reading)


def test_refusal_is_value_error():
    with pytest.raises(ValueError):
        trim_code(None)


# PIN MAPPING
@pytest.mark.parametrize(
    "code, levels",
    [(16, (1, 0, 0, 0, 0)), (1, (0, 0, 0, 0, 1)), (0, (0, 0, 0, 0, 0)), (31, (1, 1, 1, 1, 1)), (22, (1, 0, 1, 1, 0))],
)
def test_code_to_pins(code, levels):
    assert code_to_pins(code) == levels
    assert pins_to_code(levels) == code


def test_pins_round_trip():
    for code in range(32):
        assert pins_to_code(code_to_pins(code)) == code


@pytest.mark.parametrize("code", [-1, 32, 16.0, None, True])
def test_bad_code_refused(code):
    with pytest.raises(TrimError):
        code_to_pins(code)


def test_bad_levels_refused():
    with pytest.raises(TrimError):
        pins_to_code((1, 0, 0, 0))
    with pytest.raises(TrimError):
        pins_to_code((1, 0, 2, 0, 0))
