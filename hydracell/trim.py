import math
import numbers

NOMINAL_MA = 6.0
LIMIT = 0.06  # trimmed error allowed by the specification
MIDSCALE = 16
CODE_MAX = 31
TRIM_PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")

# The DAC as built gives I(code) = I16 (FIXED_UNITS + code) / (FIXED_UNITS + 16). Its 24 fixed units lose
# the one-unit level-shift sink at VB, and the mirrors' drain voltages move the rest. 23.7 is the value
# with the least worst departure over the 32-code sweeps (bench dac_law) at the five corners and the
# crossings of the specification's ranges.
FIXED_UNITS = 23.7

# A reading is accepted when code 31 or code 0 can still bring it within the limit, by the same law.
READING_MIN_MA = NOMINAL_MA * (1 - LIMIT) * (FIXED_UNITS + MIDSCALE) / (FIXED_UNITS + CODE_MAX)
READING_MAX_MA = NOMINAL_MA * (1 + LIMIT) * (FIXED_UNITS + MIDSCALE) / FIXED_UNITS


class TrimError(ValueError):
    pass


def law(code):
    """I(code) / I16 of the DAC as built."""
    return (FIXED_UNITS + code) / (FIXED_UNITS + MIDSCALE)


def check_reading(iq_midscale_ma):
    if iq_midscale_ma is None:
        raise TrimError("no VDDPA reading at midscale")
    if isinstance(iq_midscale_ma, bool) or not isinstance(iq_midscale_ma, numbers.Real):
        raise TrimError(f"VDDPA reading {iq_midscale_ma!r} is not a number")

    reading = float(iq_midscale_ma)
    if not math.isfinite(reading):
        raise TrimError(f"VDDPA reading {reading} mA is not finite")
    if not READING_MIN_MA <= reading <= READING_MAX_MA:
        raise TrimError(f"VDDPA reading {reading:.4f} mA is outside the trim window {READING_MIN_MA:.4f} to "
                        f"{READING_MAX_MA:.4f} mA, where no code brings it within {LIMIT:.0%} of {NOMINAL_MA:g} mA")
    return reading


def trim_code(iq_midscale_ma):
    reading = check_reading(iq_midscale_ma)

    # The law is linear in the code, so the nearest code is a rounding. Halves round up here,
    # where round() would send them to the even code.
    exact = NOMINAL_MA / reading * (FIXED_UNITS + MIDSCALE) - FIXED_UNITS
    return min(max(math.floor(exact + 0.5), 0), CODE_MAX)


def predicted_ma(iq_midscale_ma, code):
    """Current that the law expects at a code, from the midscale reading."""
    return iq_midscale_ma * law(code)


def code_to_pins(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= CODE_MAX:
        raise TrimError(f"trim code {code!r} is not an integer from 0 to {CODE_MAX}")
    return tuple((int(code) >> bit) & 1 for bit in range(4, -1, -1))


def pins_to_code(levels):
    levels = tuple(levels)
    if len(levels) != len(TRIM_PINS) or any(level not in (0, 1) for level in levels):
        raise TrimError(f"trim levels {levels!r} are not five bits")

    code = 0
    for level in levels:
        code = (code << 1) | int(level)
    return code
