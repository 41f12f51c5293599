import math

import numpy as np
import pytest

from benches import measure

F0 = 2.45e9


def sampled(amplitude, phase=0.0, harmonic3=0.0, offset=0.0, periods=12, steps=997):
    time = np.linspace(0, periods / F0, periods * steps + 1) ** 1.0
    time = time + 0.3e-12 * np.sin(np.arange(len(time)))  # uneven steps, as a transient gives
    time[0], time[-1] = 0.0, periods / F0
    value = offset + amplitude * np.cos(2 * np.pi * F0 * time + phase) + harmonic3 * np.cos(6 * np.pi * F0 * time)
    return time, value


# HARMONICS

def test_fundamental_of_a_known_sine():
    time, value = sampled(1.0, phase=0.7, harmonic3=0.1, offset=0.4)
    assert abs(measure.phasor(time, value, F0)) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(measure.phasor(time, value, F0)) == pytest.approx(0.7, abs=1e-2)
    assert abs(measure.phasor(time, value, F0, harmonic=3)) == pytest.approx(0.1, rel=1e-2)
    assert measure.phasor(time, value, F0, harmonic=0).real == pytest.approx(0.4, rel=1e-3)


def test_power_into_fifty_ohm():
    # 1 V peak into 50 ohm is 10 mW, so 10 dBm; twice the voltage is 6 dB more
    assert measure.load_power_dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    assert measure.load_power_dbm(2.0, 50) == pytest.approx(16.0206, abs=1e-3)


def test_third_harmonic_sign_of_dbc():
    time, value = sampled(1.0, harmonic3=0.01)
    first = measure.load_power_dbm(measure.phasor(time, value, F0), 50)
    third = measure.load_power_dbm(measure.phasor(time, value, F0, 3), 50)
    assert third - first == pytest.approx(-40.0, abs=0.1)


def test_average_and_window():
    time, value = sampled(1.0, offset=2.5e-3)
    start, stop = measure.window(time, 10, F0)
    assert measure.average(time, value, start, stop) == pytest.approx(2.5e-3, rel=1e-2)
    with pytest.raises(measure.MeasurementError):
        measure.window(time, 20, F0)


def test_garbled_waveforms_fail():
    time, value = sampled(1.0)
    with pytest.raises(measure.MeasurementError):
        measure.phasor(time[:-5], value, F0)
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.phasor(time, bad, F0)
    with pytest.raises(measure.MeasurementError):
        measure.phasor(time[::-1], value, F0)
    with pytest.raises(measure.MeasurementError):
        measure.dbm(0.0)


def test_decay_of_a_damped_ring():
    time = np.linspace(0, 30 / F0, 30001)
    kick = 5 / F0
    ring = np.where(time >= kick, np.exp(-(time - kick) * F0 * 0.2) * np.sin(2 * np.pi * F0 * (time - kick)), 0.0)
    ratio = measure.decay_ratio(time, ring, kick, F0)
    assert ratio == pytest.approx(math.exp(-2.0), rel=0.1)
    growing = np.where(time >= kick, np.exp((time - kick) * F0 * 0.05) * np.sin(2 * np.pi * F0 * (time - kick)), 0.0)
    assert measure.decay_ratio(time, growing, kick, F0) > 1.0


# ODD-MODE LOOP

def sweep():
    return np.logspace(np.log10(0.08e9), np.log10(12e9), 2200)


def test_one_crossing_is_found():
    frequency = sweep()
    loop = 0.8 * np.exp(-1j * 2 * np.pi * (frequency / 2.45e9 - 1))  # phase zero at 2.45 GHz
    figure, count = measure.odd_loop_figure(frequency, loop)
    assert count >= 1
    assert figure == pytest.approx(0.8, rel=1e-3)


def test_no_crossing_takes_the_nearest_approach():
    # a loop that sits near 180 degrees all through the band, as a lossy coil shorting the drain does
    frequency = sweep()
    loop = -0.9 * np.exp(1j * 0.3 * np.log10(frequency / 1e9))
    figure, count = measure.odd_loop_figure(frequency, loop)
    assert count == 0
    assert figure == pytest.approx(0.9, rel=1e-6)


def test_crossings_at_180_degrees_do_not_count():
    frequency = sweep()
    loop = -0.9 * np.exp(1j * 0.2 * np.sin(frequency / 1e9))  # Im L changes sign, always with Re L below 0
    figure, count = measure.odd_loop_figure(frequency, loop)
    assert count == 0


def test_the_largest_of_two_crossings_is_taken_in_both_orders():
    frequency = sweep()
    phase = np.tanh((frequency - 1e9) * (frequency - 5e9) / 4e18)  # zero at 1 and 5 GHz only
    for first, second in ((0.3, 0.6), (0.6, 0.3)):
        magnitude = np.where(frequency < 3e9, first, second)
        figure, count = measure.odd_loop_figure(frequency, magnitude * np.exp(1j * phase))
        assert count == 2
        assert figure == pytest.approx(0.6, rel=1e-3)


def test_crossing_outside_the_band_is_ignored():
    frequency = sweep()
    loop = 0.7 * np.exp(-1j * 2 * np.pi * (frequency / 11e9 - 1) * 0.2)  # phase zero at 11 GHz only
    figure, count = measure.odd_loop_figure(frequency, loop)
    assert count == 0


def test_loop_gain_of_matched_network_is_zero():
    assert abs(measure.loop_gain(300.0, 5000.0, 300.0)) == pytest.approx(0.0, abs=1e-12)
    assert measure.loop_gain(1e9, 1e9, 300.0) == pytest.approx(1.0, rel=1e-5)
    # Riso/2 beside a high drain impedance is nearly matched
    assert abs(measure.loop_gain(1e9, 300.0 * 5000 / 5300, 300.0)) < 0.05


def test_loop_garbled_input_fails():
    frequency = sweep()
    loop = np.ones_like(frequency, dtype=complex)
    with pytest.raises(measure.MeasurementError):
        measure.odd_loop_figure(frequency[:-1], loop)
    with pytest.raises(measure.MeasurementError):
        measure.odd_loop_figure(frequency[frequency < 5e9], loop[frequency < 5e9])
    loop[7] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.odd_loop_figure(frequency, loop)


def coil_against_parallel_rc(inductance, capacitance, conductance):
    """A lossless coil against a capacitor beside a conductance, and where and how far apart their phases are.

    The magnitudes meet where (wL)^2 ((wC)^2 + G^2) = 1, a quadratic in w^2, and the margin there is
    atan(G / wC): 90 degrees of the coil against 90 - atan(G / wC) of the core.
    """
    a, b = (inductance * capacitance) ** 2, (inductance * conductance) ** 2
    omega = np.sqrt((-b + np.sqrt(b * b + 4 * a)) / (2 * a))
    frequency = sweep()
    z_network = 1j * 2 * np.pi * frequency * inductance
    z_core = 1 / (conductance + 1j * 2 * np.pi * frequency * capacitance)
    return frequency, z_network, z_core, omega / (2 * np.pi), np.degrees(np.arctan(abs(conductance) / (omega * capacitance)))


def test_margin_of_a_coil_against_a_parallel_rc():
    frequency, z_network, z_core, where, margin = coil_against_parallel_rc(13.2e-9, 320e-15, 1 / 244.0)
    # w = 1.298e10 rad/s, where wC = 4.154 mS against G = 4.098 mS
    assert where == pytest.approx(2.066e9, rel=0.002)
    found, at, crossings = measure.odd_margin_deg(frequency, z_network, z_core)
    assert found == pytest.approx(margin, abs=0.05)
    assert found == pytest.approx(44.6, abs=0.1)
    assert at == pytest.approx(where, rel=1e-3)
    assert crossings == 1
    # the same pair as admittances, or with the sides swapped, reads the same
    assert measure.odd_margin_deg(frequency, 1 / z_core, 1 / z_network)[0] == pytest.approx(found)
    assert measure.odd_margin_deg(frequency, z_core, z_network)[0] == pytest.approx(found)


def test_margin_falls_with_less_damping():
    # twice the resistance: w = 1.473e10 rad/s, atan(2.049 mS / 4.714 mS)
    frequency, z_network, z_core, _, margin = coil_against_parallel_rc(13.2e-9, 320e-15, 1 / 488.0)
    found = measure.odd_margin_deg(frequency, z_network, z_core)[0]
    assert found == pytest.approx(margin, abs=0.05)
    assert found == pytest.approx(23.5, abs=0.1)


def test_margin_against_a_negative_resistance_is_negative():
    frequency, z_network, z_core, where, margin = coil_against_parallel_rc(13.2e-9, 320e-15, -1 / 244.0)
    found, at, _ = measure.odd_margin_deg(frequency, z_network, z_core)
    assert found == pytest.approx(-margin, abs=0.05)
    assert at == pytest.approx(where, rel=1e-3)


def test_margin_without_equal_magnitudes_is_180():
    frequency = sweep()
    z_network = np.full(frequency.shape, 1.0 + 0.5j)
    z_core = 1e4 / (1 + 1j * 2 * np.pi * frequency * 1e-12 * 1e4)
    assert measure.odd_margin_deg(frequency, z_network, z_core) == (180.0, None, 0)


def test_least_of_two_crossings_is_taken():
    # a tank peaking over a 100 ohm core with 2 nH in series meets it twice, with unequal phases
    frequency = sweep()
    omega = 2 * np.pi * frequency
    z_network = 1 / (1 / 1000.0 + 1 / (1j * omega * 10e-9) + 1j * omega * 1e-12)
    z_core = 100.0 + 1j * omega * 2e-9
    found, at, crossings = measure.odd_margin_deg(frequency, z_network, z_core)
    assert crossings == 2
    # brute force on a fine grid around each meeting
    fine = np.linspace(0.1e9, 10e9, 2000001)
    w = 2 * np.pi * fine
    network = 1 / (1 / 1000.0 + 1 / (1j * w * 10e-9) + 1j * w * 1e-12)
    ratio = network / (100.0 + 1j * w * 2e-9)
    level = np.log(np.abs(ratio))
    meetings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    margins = sorted((180 - abs(np.degrees(np.angle(ratio[index]))), fine[index]) for index in meetings)
    assert len(margins) == 2 and margins[1][0] - margins[0][0] > 5
    assert found == pytest.approx(margins[0][0], abs=0.1)
    assert at == pytest.approx(margins[0][1], rel=1e-3)


def test_margin_garbled_input_fails():
    frequency, z_network, z_core, _, _ = coil_against_parallel_rc(13.2e-9, 320e-15, 1 / 244.0)
    with pytest.raises(measure.MeasurementError):
        measure.odd_margin_deg(frequency[:-1], z_network, z_core)
    with pytest.raises(measure.MeasurementError):
        measure.odd_margin_deg(frequency[frequency < 5e9], z_network[frequency < 5e9], z_core[frequency < 5e9])
    with pytest.raises(measure.MeasurementError):
        measure.odd_margin_deg(frequency[::-1], z_network, z_core)
    open_core = z_core.copy()
    open_core[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.odd_margin_deg(frequency, z_network, open_core)
    shorted = z_core.copy()
    shorted[500] = 0
    with pytest.raises(measure.MeasurementError):
        measure.odd_margin_deg(frequency, z_network, shorted)


# ROLLETT K

def test_k_of_a_matched_attenuator():
    # a matched 6 dB pad: S11 = S22 = 0, S21 = S12 = 0.5, so K = (1 + 0.0625) / 0.5
    k = measure.rollett_k(0, 0.5, 0.5, 0)
    assert k == pytest.approx(2.125)


def test_k_of_an_active_two_port_below_one():
    k = measure.rollett_k(0.9, 0.2, 3.0, 0.9)
    assert k < 1
    assert measure.rollett_k(0.0, 0.0, 5.0, 0.0) == np.inf


# INTERPOLATION AND COMPRESSION

def test_interpolation_needs_a_bracket():
    assert measure.interpolate_at(8.0, [7.2, 8.3, 9.1], [20.0, 23.0, 25.0]) == pytest.approx(20 + 0.8 / 1.1 * 3)
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_at(8.0, [8.2, 8.3, 9.1], [20.0, 23.0, 25.0])
    with pytest.raises(measure.MeasurementError):
        measure.interpolate_at(8.0, [8.2, 8.3], [20.0, 23.0, 25.0])


def test_compression_point_of_a_known_curve():
    drive = np.array([-13.0, -12.0, -11.0, -10.0, -9.0])
    gain = 21.0 - np.array([0.2, 0.5, 0.9, 1.4, 2.0])
    p1db = measure.compression_point(drive, drive + gain, 21.0)
    # loss 0.9 at -11 (9.1 dBm) and 1.4 at -10 (9.6 dBm): 1 dB at a fifth of the way
    assert p1db == pytest.approx(9.1 + 0.2 * 0.5)


def test_compression_that_needs_more_steps():
    drive = np.array([-13.0, -12.0, -11.0])
    gain = 21.0 - np.array([0.5, 0.7, 0.9])
    with pytest.raises(measure.MeasurementError):
        measure.compression_point(drive, drive + gain, 21.0)
    drive = np.append(drive, [-10.0, -9.0])
    gain = np.append(gain, 21.0 - np.array([0.98, 1.3]))
    assert measure.compression_point(drive, drive + gain, 21.0) == pytest.approx(-10 + 20.02 + 0.02 / 0.32 * 0.68, abs=1e-6)


def test_secant_finds_a_line():
    assert measure.secant(-12.0, 7.0, -11.0, 7.8, 8.0) == pytest.approx(-10.75)
    with pytest.raises(measure.MeasurementError):
        measure.secant(-12.0, 7.0, -11.0, 7.0, 8.0)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e9  0.5  -0.1\n 2.0e9  0.4  -0.2\n")
    assert measure.read_wrdata(good, 3).shape == (2, 3)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", 3)
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1.0e9  0.5  -0.1\n 2.0e9  nan  -0.2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(bad, 3)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0e9  0.5\n 2.0e9  0.4  -0.2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(short, 3)


# SETTLING

def test_settling_of_a_known_exponential():
    time = np.linspace(0, 3e-6, 30001)
    value = 6e-3 * (1 - np.exp(-time / 100e-9))
    settle, final = measure.settling_time(time, value, 0.0)
    assert final == pytest.approx(6e-3, rel=1e-6)
    assert settle == pytest.approx(100e-9 * math.log(100), rel=1e-2)
    falling = 1.8 + 0.5 * np.exp(-time / 50e-9)
    assert measure.settling_time(time, falling, 0.0)[0] == pytest.approx(50e-9 * math.log(0.5 / 0.018), rel=1e-2)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, 1e-3 * (1 + np.sin(time / 1e-7)), 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, np.zeros_like(time), 0.0)
