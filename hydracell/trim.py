import math
import numbers

NOMINAL_MA = 6.0
MIDSCALE = 16
STEP = 0.025  # one LSB is 1/40 of the midscale current
CODE_MAX = 31
READING_MIN_MA = 4.36
READING_MAX_MA = 10.0
TRIM_PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")


class TrimError(ValueError):
    pass


def check_reading(iq_midscale_ma):
    if iq_midscale_ma is None:
        raise TrimError("no VDDPA reading at midscale")
    if isinstance(iq_midscale_ma, bool) or not isinstance(iq_midscale_ma, numbers.Real):
        raise TrimError(f"VDDPA reading {iq_midscale_ma!r} is not a number")

    reading = float(iq_midscale_ma)
    if not math.isfinite(reading):
        raise TrimError(f"VDDPA reading {reading} mA is not finite")
    if not READING_MIN_MA <= reading <= READING_MAX_MA:
        raise TrimError(
            f"VDDPA reading {reading:.3f} mA is outside {READING_MIN_MA} to {READING_MAX_MA} mA"
        )
    return reading


def trim_code(iq_midscale_ma):
    reading = check_reading(iq_midscale_ma)

    # Halves round up here, where round() would send them to the even code.
    steps = math.floor((NOMINAL_MA / reading - 1.0) / STEP + 0.5)
    return min(max(MIDSCALE + steps, 0), CODE_MAX)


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
