import math
import numbers

from hydracell import modes

NOMINAL_MA = modes.MAIN.iq_ma
LIMIT = 0.06  # trimmed error allowed by the specification
MIDSCALE = 16
CODE_MAX = 31
TRIM_PINS = ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")

# The DAC as built gives I(code) = I16 (FIXED_UNITS + code) / (FIXED_UNITS + 16). Its 24 fixed units lose
# the one-unit level-shift sink at VB, and the mirrors' drain voltages move the rest. 23.7 is the value
# with the least worst departure over the 32-code sweeps (bench dac_law) at the five corners and the
# crossings of the specification's ranges.
FIXED_UNITS = 23.7

# The code is picked at 27 C and held, so the error at 27 C must leave room for the held code's drift to -20 and
# 85 C (at most 1.61 % over the corners in iq_trim) and for the DAC's departure from the law (the dac_law goal).
TEMPERATURE_DRIFT = 0.016
LAW_DEPARTURE = 0.010
ACCEPTED = LIMIT - TEMPERATURE_DRIFT - LAW_DEPARTURE


def window(target_ma=NOMINAL_MA):
    """Readings (mA) that code 31 or code 0 can still bring within ACCEPTED of the target, by the law."""
    return (target_ma * (1 - ACCEPTED) * (FIXED_UNITS + MIDSCALE) / (FIXED_UNITS + CODE_MAX),
            target_ma * (1 + ACCEPTED) * (FIXED_UNITS + MIDSCALE) / FIXED_UNITS)


READING_MIN_MA, READING_MAX_MA = window()


class TrimError(ValueError):
    pass


def law(code):
    """I(code) / I16 of the DAC as built."""
    return (FIXED_UNITS + code) / (FIXED_UNITS + MIDSCALE)


def check_reading(iq_midscale_ma, target_ma=NOMINAL_MA):
    if iq_midscale_ma is None:
        raise TrimError("no VDDPA reading at midscale")
    if isinstance(iq_midscale_ma, bool) or not isinstance(iq_midscale_ma, numbers.Real):
        raise TrimError(f"VDDPA reading {iq_midscale_ma!r} is not a number")

    reading = float(iq_midscale_ma)
    if not math.isfinite(reading):
        raise TrimError(f"VDDPA reading {reading} mA is not finite")
    low, high = window(target_ma)
    if not low <= reading <= high:
        raise TrimError(f"VDDPA reading {reading:.4f} mA is outside the trim window {low:.4f} to {high:.4f} mA, "
                        f"where no code brings it within {ACCEPTED:.1%} of {target_ma:g} mA at 27 C")
    return reading


def trim_code(iq_midscale_ma, target_ma=NOMINAL_MA):
    reading = check_reading(iq_midscale_ma, target_ma)

    # The law is linear in the code, so the nearest code is a rounding. Halves round up here,
    # where round() would send them to the even code.
    exact = target_ma / reading * (FIXED_UNITS + MIDSCALE) - FIXED_UNITS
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


# TESTER PROCEDURE

def parse_reading(text, target_ma=NOMINAL_MA):
    words = text.split()
    if not words:
        raise TrimError("missing VDDPA reading")
    if len(words) > 1:
        raise TrimError(f"VDDPA reading {text.strip()!r} is not one number")
    try:
        value = float(words[0])
    except ValueError:
        raise TrimError(f"VDDPA reading {words[0]!r} is not a number") from None
    return check_reading(value, target_ma)


def procedure_line(text, target_ma=NOMINAL_MA):
    """The tester's line for one midscale reading in mA: code and the five pin levels."""
    reading = parse_reading(text, target_ma)
    code = trim_code(reading, target_ma)
    levels = " ".join(f"{pin}={level}" for pin, level in zip(TRIM_PINS, code_to_pins(code)))
    return f"{reading:.4f} mA: code {code:2d}  {levels}  expected {predicted_ma(reading, code):.3f} mA"


def split_mode(arguments):
    """(mode name, the other arguments) from --mode NAME or --mode=NAME anywhere; the main mode where none is given."""
    rest, name = [], modes.MAIN.name
    words = iter(arguments)
    for word in words:
        if word == "--mode":
            name = next(words, None)
            if name is None:
                raise modes.ModeError("--mode needs a mode name")
        elif word.startswith("--mode="):
            name = word.removeprefix("--mode=")
        else:
            rest.append(word)
    return modes.by_name(name), rest


def main(arguments, lines, out, errors):
    """One reading from the arguments, or one a line from standard input for a lot. Returns the exit status.

    --mode NAME (8dbm, the main mode, or 5dbm) trims to that mode's quiescent current, with the window computed
    for it; an unknown name is refused with status 2.
    """
    try:
        mode, arguments = split_mode(arguments)
    except modes.ModeError as error:
        errors.write(f"trim: {error}\n")
        return 2
    if len(arguments) > 1:
        errors.write(f"trim: one reading at a time, not {len(arguments)}; a lot comes one a line on standard input\n")
        return 2
    readings = arguments if arguments else list(lines)
    if not readings:
        errors.write("trim: missing VDDPA reading\n")
        return 1
    status = 0
    for number, text in enumerate(readings, 1):
        try:
            out.write(procedure_line(text, mode.iq_ma) + "\n")
        except TrimError as error:
            where = f"line {number}: " if not arguments else ""
            errors.write(f"trim: {where}{error}\n")
            status = 1
    return status


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv[1:], sys.stdin, sys.stdout, sys.stderr))
