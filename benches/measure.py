import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """The data cannot give the figure: missing, garbled, or not bracketing the point asked for."""


# INPUT

def read_wrdata(path, columns):
    """Numeric table written by ngspice wrdata, as an array with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:  # wrdata can write a header line of vector names
                continue
            raise MeasurementError(f"{path}:{number} is not numeric: {line[:60]!r}") from None
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number} has {len(values)} columns, not {columns}")
        rows.append(values)
    table = np.array(rows, dtype=float)
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds no usable data")
    return table


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < 2:
        raise MeasurementError("arrays of unequal or too short length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("data holds a value that is not finite")
    return arrays


# TIME DOMAIN

def window(time, periods, frequency):
    """Start and stop of the last whole periods of a transient."""
    time = np.asarray(time)
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0] - 1e-15:
        raise MeasurementError(f"the run is shorter than {periods} periods")
    return start, stop


def phasor(time, value, frequency, harmonic=1, periods=10):
    """Complex peak amplitude of one harmonic over the last whole periods (cosine reference)."""
    time, value = _checked(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    start, stop = window(time, periods, frequency)
    points = 64 * max(harmonic, 1) * periods
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    turns = np.exp(-2j * np.pi * harmonic * frequency * (grid - start))
    scale = 1.0 if harmonic == 0 else 2.0
    return scale * np.mean(samples * turns)


def average(time, value, start, stop):
    """Time average of a waveform between two instants."""
    time, value = _checked(time, value)
    if not time[0] - 1e-15 <= start < stop <= time[-1] + 1e-15:
        raise MeasurementError("the averaging window lies outside the run")
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * 0.5) / (len(grid) - 1))


def dbm(watts):
    if not watts > 0:
        raise MeasurementError(f"power {watts} W has no value in dBm")
    return 10 * math.log10(watts / 1e-3)


def load_power_dbm(amplitude, resistance):
    """Power of a sinusoid of complex peak amplitude into a resistor."""
    return dbm(abs(amplitude) ** 2 / (2 * resistance))


def decay_ratio(time, difference, kick_time, frequency, periods=10):
    """Envelope of a difference signal ten periods after a kick, as a share of its first peak after the kick."""
    time, difference = _checked(time, difference)
    period = 1 / frequency
    later = kick_time + periods * period
    if time[-1] < later + period - 1e-15:
        raise MeasurementError("the run ends before the decay window")
    first = (time >= kick_time) & (time <= kick_time + 2 * period)
    last = (time >= later) & (time <= later + period)
    peak = np.max(np.abs(difference[first]))
    if peak <= 0:
        raise MeasurementError("the kick left no difference signal")
    return float(np.max(np.abs(difference[last])) / peak)


# ODD-MODE LOOP

def reflection(impedance, reference):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def loop_gain(z_network, z_core, reference):
    """Wave loop gain at one plane: the network's reflection times the core's, at one reference impedance."""
    return reflection(z_network, reference) * reflection(z_core, reference)


def odd_loop_figure(frequency, loop, low=0.1e9, high=10e9):
    """(figure, crossings): the largest |L| where Im L changes sign with Re L above 0, inside [low, high].

    Where the phase never crosses zero in the band, the figure is |L| where the phase comes nearest 0 degrees.
    """
    frequency, loop = _checked(frequency, loop)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError("the sweep does not cover the band")
    imaginary = np.where(loop.imag == 0, 1e-300, loop.imag)
    found = []
    for index in np.nonzero(np.sign(imaginary[:-1]) != np.sign(imaginary[1:]))[0]:
        a, b = loop[index], loop[index + 1]
        share = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        point = a + share * (b - a)
        where = frequency[index] + share * (frequency[index + 1] - frequency[index])
        if point.real > 0 and low <= where <= high:
            found.append(abs(point))
    if found:
        return max(found), len(found)
    band = (frequency >= low) & (frequency <= high)
    nearest = np.argmin(np.abs(np.angle(loop[band])))
    return float(np.abs(loop[band][nearest])), 0


def odd_margin_deg(frequency, z_network, z_core, low=0.1e9, high=10e9):
    """(margin, frequency, crossings): phase margin of z_network / z_core where the two magnitudes are equal.

    The odd mode can only ring where z_network = -z_core, so the margin is 180 degrees less the phase of the ratio
    at each frequency in [low, high] where the ratio has unit magnitude, the least of them, negative where the two
    sides together show negative resistance there. No reference impedance enters, and impedances or admittances,
    in either order, give the same figure. With no such frequency the loop cannot close in the band: the margin
    is 180 degrees and the frequency None.
    """
    frequency, z_network, z_core = _checked(frequency, z_network, z_core)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError("the sweep does not cover the band")
    if np.any(z_network == 0) or np.any(z_core == 0):
        raise MeasurementError("an impedance is zero, so the ratio has no phase")
    ratio = z_network / z_core
    level = np.log(np.abs(ratio))
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        where = frequency[index] + share * (frequency[index + 1] - frequency[index])
        if not low <= where <= high:
            continue
        point = ratio[index] + share * (ratio[index + 1] - ratio[index])
        total = (z_network[index] + z_core[index]) + share * ((z_network[index + 1] + z_core[index + 1])
                                                              - (z_network[index] + z_core[index]))
        distance = 180.0 - abs(np.degrees(np.angle(point)))
        found.append((distance if total.real >= 0 else -distance, float(where)))
    if not found:
        return 180.0, None, 0
    margin, where = min(found)
    return float(margin), where, len(found)


# SMALL SIGNAL

def rollett_k(s11, s12, s21, s22):
    """Rollett's stability factor at each frequency; infinite where the two-port is unilateral."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    denominator = 2 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1), np.inf)


# DRIVE SWEEPS

def interpolate_at(target, xs, ys):
    """y where x crosses target, between the first pair of points that bracket it; never extrapolated."""
    xs, ys = _checked(xs, ys)
    for index in range(len(xs) - 1):
        low, high = xs[index], xs[index + 1]
        if min(low, high) <= target <= max(low, high) and low != high:
            return float(ys[index] + (target - low) / (high - low) * (ys[index + 1] - ys[index]))
    raise MeasurementError(f"no pair of points brackets {target:g} (from {np.min(xs):.4g} to {np.max(xs):.4g})")


def compression_point(drive_dbm, pout_dbm, reference_gain_db, compression_db=1.0):
    """Output power where the gain has fallen compression_db below the reference gain, interpolated."""
    drive, pout = _checked(drive_dbm, pout_dbm)
    order = np.argsort(drive)
    drive, pout = drive[order], pout[order]
    loss = reference_gain_db - (pout - drive)
    for index in range(len(drive) - 1):
        if loss[index] <= compression_db <= loss[index + 1]:
            return interpolate_at(compression_db, loss[index:index + 2], pout[index:index + 2])
    raise MeasurementError(f"{compression_db:g} dB of compression is not bracketed (from {loss.min():.3g} to {loss.max():.3g} dB)")


def secant(x0, y0, x1, y1, target):
    """Next guess of x for y = target from two points."""
    if y1 == y0:
        raise MeasurementError("the secant has no slope")
    return x1 + (target - y1) * (x1 - x0) / (y1 - y0)


# SETTLING

def settling_time(time, value, start, tolerance=0.01, tail=0.05):
    """Time from start until the value stays within tolerance of its final value (the mean of the last tail share)."""
    time, value = _checked(time, value)
    begin = np.searchsorted(time, time[-1] - tail * (time[-1] - time[0]))
    final = float(np.mean(value[begin:]))
    if final == 0:
        raise MeasurementError("the final value is zero, so a relative band has no width")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) and outside[-1] >= begin:
        raise MeasurementError("the value is still moving at the end of the run")
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, float(last - start)), final
