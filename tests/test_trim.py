import math

import pytest

from hydracell import modes, trim
from hydracell.trim import TrimError, code_to_pins, pins_to_code, trim_code


def error_pct(reading, code):
    return abs(trim.predicted_ma(reading, code) / trim.NOMINAL_MA - 1) * 100


def best_error_pct(reading):
    return min(error_pct(reading, code) for code in range(32))


# KNOWN ANSWERS
def test_law_known_values():
    assert trim.law(16) == 1.0
    assert trim.law(0) == pytest.approx(23.7 / 39.7)
    assert trim.law(31) == pytest.approx(54.7 / 39.7)


@pytest.mark.parametrize("iq_ma, code", [(6.0, 16), (4.25, 31), (10.3, 0), (6.0 * 39.7 / 41.7, 18)])
def test_known_codes(iq_ma, code):
    assert trim_code(iq_ma) == code


def test_one_step_each_way():
    assert trim_code(6.0 / trim.law(17)) == 17
    assert trim_code(6.0 / trim.law(15)) == 15


def test_reading_high_gives_lower_code():
    assert trim_code(6.6) < 16 < trim_code(5.4)


def test_trimmed_current_within_half_step():
    for hundredth in range(421, 1039):
        reading = hundredth / 100
        code = trim_code(reading)
        if 0 < code < 31:
            half_step = 0.5 * reading / (trim.FIXED_UNITS + 16)
            assert abs(trim.predicted_ma(reading, code) - 6.0) <= half_step + 1e-9


def test_codes_fall_monotonically():
    steps = int((trim.READING_MAX_MA - trim.READING_MIN_MA) / 0.005)
    codes = [trim_code(trim.READING_MIN_MA + index * 0.005) for index in range(steps + 1)]
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))


# WINDOW
def test_window_values():
    assert trim.ACCEPTED == pytest.approx(0.034)
    assert trim.READING_MIN_MA == pytest.approx(6.0 * 0.966 * 39.7 / 54.7)
    assert trim.READING_MAX_MA == pytest.approx(6.0 * 1.034 * 39.7 / 23.7)
    assert trim.READING_MIN_MA == pytest.approx(4.2066, abs=1e-4)
    assert trim.READING_MAX_MA == pytest.approx(10.3924, abs=1e-4)


def test_window_follows_the_target():
    low, high = trim.window(4.0)
    assert low == pytest.approx(trim.READING_MIN_MA * 4.0 / 6.0)
    assert high == pytest.approx(trim.READING_MAX_MA * 4.0 / 6.0)
    assert trim_code(4.0, target_ma=4.0) == 16
    assert trim_code(6.0, target_ma=4.0) == 3
    with pytest.raises(TrimError, match="outside the trim window"):
        trim_code(6.0 * 1.4, target_ma=4.0)


def test_low_end_of_window_is_accepted_at_the_budget():
    assert trim_code(trim.READING_MIN_MA) == 31
    assert error_pct(trim.READING_MIN_MA, 31) == pytest.approx(3.4)


def test_high_end_of_window_is_accepted_at_the_budget():
    assert trim_code(trim.READING_MAX_MA) == 0
    assert error_pct(trim.READING_MAX_MA, 0) == pytest.approx(3.4)


def test_review_case_is_refused():
    # 4.10 mA gets code 31 and 5.649 mA, -5.85 % at 27 C, which the drift over temperature takes past 6 %
    with pytest.raises(TrimError, match="outside the trim window"):
        trim_code(4.10)


@pytest.mark.parametrize("reading", [trim.READING_MIN_MA * (1 - 1e-6), trim.READING_MAX_MA * (1 + 1e-6)])
def test_just_outside_window_is_refused_and_no_code_would_do(reading):
    assert best_error_pct(reading) > 3.4
    with pytest.raises(TrimError, match=r"outside the trim window 4\.2066 to 10\.3924 mA"):
        trim_code(reading)


@pytest.mark.parametrize("target", [4.0, 6.0])
@pytest.mark.parametrize("end", [0, 1])
def test_both_edges_for_each_target(target, end):
    edge = trim.window(target)[end]
    inside = edge * (1.000001 if end == 0 else 0.999999)
    outside = edge * (0.999999 if end == 0 else 1.000001)
    code = trim_code(inside, target_ma=target)
    assert abs(trim.predicted_ma(inside, code) / target - 1) <= trim.ACCEPTED
    with pytest.raises(TrimError):
        trim_code(outside, target_ma=target)


def test_every_reading_in_window_has_a_code_within_limit():
    for index in range(501):
        reading = trim.READING_MIN_MA + (trim.READING_MAX_MA - trim.READING_MIN_MA) * index / 500
        assert error_pct(reading, trim_code(reading)) <= 3.4 + 1e-9


def test_refusal_names_the_reading():
    with pytest.raises(TrimError, match=r"12\.0000 mA"):
        trim_code(12.0)


# REFUSED READINGS
@pytest.mark.parametrize(
    "reading",
    [None, 0, 0.0, -6.0, math.nan, math.inf, -math.inf, 3.0, 4.0, 10.8, 12.0, "6.0", True],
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


# TESTER PROCEDURE
def procedure(*arguments, lot=None):
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "hydracell.trim", *arguments], input=lot or "", capture_output=True,
                          text=True, cwd=str(__import__("pathlib").Path(__file__).resolve().parent.parent))


def test_tester_prints_code_and_pins():
    done = procedure("5.77")
    assert done.returncode == 0
    assert done.stdout.strip() == "5.7700 mA: code 18  TRIM4=1 TRIM3=0 TRIM2=0 TRIM1=1 TRIM0=0  expected 6.061 mA"


@pytest.mark.parametrize("reading, says", [("", "missing"), ("six", "'six' is not a number"), ("nan", "not finite"),
                                           ("inf", "not finite"), ("12.0", "12.0000 mA is outside"),
                                           ("4.0", "4.0000 mA is outside"), ("6 7", "not one number")])
def test_tester_refuses_a_bad_reading(reading, says):
    done = procedure(reading)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and says in done.stderr


def test_tester_reads_a_lot_and_flags_each_bad_line():
    done = procedure(lot="6.0\n10.0\nabc\n4.3\n")
    assert done.returncode == 1
    assert [line.split(":")[1].split()[1] for line in done.stdout.splitlines()] == ["16", "0", "31"]
    assert done.stderr.strip() == "trim: line 3: VDDPA reading 'abc' is not a number"


def test_tester_with_no_reading_fails():
    done = procedure()
    assert done.returncode == 1 and "missing" in done.stderr


# MODES
@pytest.mark.parametrize("mode", sorted(modes.MODES))
@pytest.mark.parametrize("end", [0, 1])
def test_tester_takes_each_modes_window(mode, end):
    target = modes.by_name(mode).iq_ma
    edge = trim.window(target)[end]
    inside = edge * (1.0001 if end == 0 else 0.9999)
    outside = edge * (0.9999 if end == 0 else 1.0001)
    done = procedure("--mode", mode, f"{inside:.6f}")
    assert done.returncode == 0, done.stderr
    code = int(done.stdout.split("code")[1].split()[0])
    assert abs(trim.predicted_ma(inside, code) / target - 1) <= trim.ACCEPTED
    done = procedure(f"--mode={mode}", f"{outside:.6f}")
    assert done.returncode == 1 and "outside the trim window" in done.stderr and len(done.stderr.splitlines()) == 1


def test_5dbm_mode_known_codes():
    # 3.5 mA target: a midscale reading on target keeps code 16; 3.0 mA needs 3.5 / 3.0 x 39.7 - 23.7 = 22.62,
    # code 23
    assert procedure("--mode", "5dbm", "3.5").stdout.split("code")[1].split()[0] == "16"
    assert procedure("--mode", "5dbm", "3.0").stdout.split("code")[1].split()[0] == "23"
    assert modes.by_name("5dbm").iq_ma == 3.5


def test_5dbm_reading_is_refused_in_the_main_mode():
    # 3.5 mA is inside the 5 dBm mode's window and far under the main mode's
    assert procedure("3.5").returncode == 1
    assert procedure("--mode", "5dbm", "7.0").returncode == 1


@pytest.mark.parametrize("arguments", [("--mode", "9dbm", "1.5"), ("--mode=", "1.5"), ("1.5", "--mode")])
def test_unknown_mode_fails_with_one_line(arguments):
    done = procedure(*arguments)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("trim: ")
