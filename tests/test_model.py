import math

import numpy as np
import pytest

from hydracell import model

# A linear driver (12 dB, +30 deg) ahead of a Rapp core with Saleh's AM-PM, so the cascade's P1dB and phase are
# known in closed form.
DRIVER_GAIN = 4.0 * np.exp(1j * np.radians(30.0))
CORE_GAIN = 10.0
SATURATION_V = 2.0             # peak output into 50 ohm, 16 dBm
SMOOTHNESS = 2.0
AM_PM_DEG = 20.0               # phase turn at saturation


def core(gate):
    gate = np.asarray(gate, dtype=complex)
    linear = CORE_GAIN * np.abs(gate)
    amplitude = linear / (1 + (linear / SATURATION_V) ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))
    turn = AM_PM_DEG * (linear / SATURATION_V) ** 2 / (1 + (linear / SATURATION_V) ** 2)
    return amplitude * np.exp(1j * (np.angle(gate) + np.radians(turn)))


def exact_p1db():
    """(drive, output) at 1 dB of compression, from the Rapp curve in closed form."""
    linear = SATURATION_V * (10 ** (SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
    incident = linear / CORE_GAIN / abs(DRIVER_GAIN)
    return float(model.load_dbm(incident)), float(model.load_dbm(linear)) - 1.0


def tables(scale=1.0, levels=10):
    drives = np.linspace(-30, 8, levels)
    incident = model.incident_peak(drives)
    front = model.Stage("driver", incident, DRIVER_GAIN * incident)
    gates = np.abs(DRIVER_GAIN) * incident * 1.05
    back = model.Stage("core", gates, scale * core(gates))
    return model.EnvelopeModel(front, back)


# KNOWN AMPLIFIER

def test_p1db_of_a_rapp_amplifier():
    drive, output = exact_p1db()
    found_drive, found_output = tables().compression()
    assert found_drive == pytest.approx(drive, abs=0.1)
    assert found_output == pytest.approx(output, abs=0.1)


def test_small_signal_gain_and_8dbm_drive():
    envelope = tables()
    gain = 20 * math.log10(abs(DRIVER_GAIN) * CORE_GAIN)
    assert envelope.small_signal_gain_db == pytest.approx(gain, abs=0.01)
    drive = envelope.drive_for(8.0)
    assert envelope.pout_dbm(drive) == pytest.approx(8.0, abs=0.01)
    assert float(model.load_dbm(core(DRIVER_GAIN * model.incident_peak(drive)))) == pytest.approx(8.0, abs=0.05)


def test_whole_curve_follows_the_cascade():
    envelope = tables()
    drives = np.linspace(-30, 6, 37)
    exact = model.load_dbm(core(DRIVER_GAIN * model.incident_peak(drives)))
    assert np.max(np.abs(envelope.pout_dbm(drives) - exact)) < 0.05


def test_a_table_at_twice_the_output_moves_p1db_by_6db():
    _, output = tables().compression()
    _, doubled = tables(scale=2.0).compression()
    assert doubled - output == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_am_pm_keeps_its_sign(monkeypatch, sign):
    monkeypatch.setattr(__import__(__name__), "AM_PM_DEG", sign * AM_PM_DEG)
    envelope = tables()
    drive, _ = envelope.compression()
    turn = envelope.phase_deg(drive) - envelope.phase_deg(-60.0)
    gate = np.abs(DRIVER_GAIN) * model.incident_peak(drive)
    # below its lowest level the model holds that level's phase
    expected = np.degrees(np.angle(core(gate))) - np.degrees(np.angle(core(envelope.back.levels[0])))
    assert turn == pytest.approx(expected, abs=0.3)
    assert np.sign(turn) == sign


def test_envelope_stream_keeps_the_input_phase():
    envelope = tables()
    stream = model.incident_peak(np.array([-20.0, -5.0, 2.0])) * np.exp(1j * np.radians([0.0, 90.0, -135.0]))
    out = envelope(stream)
    exact = core(DRIVER_GAIN * stream)
    assert np.max(np.abs(out - exact) / np.abs(exact)) < 0.01
    assert np.degrees(np.angle(out[1] / out[0])) == pytest.approx(90.0 + np.degrees(np.angle(exact[1] / exact[0]) - np.radians(90.0)), abs=0.5)


# REFUSED TABLES

@pytest.mark.parametrize("levels, responses", [
    ([], []),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, float("nan"), 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, float("inf"), 4.0]),
    ([1.0, 3.0, 2.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([4.0, 3.0, 2.0, 1.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 2.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([0.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 0.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0]),
])
def test_bad_table_is_refused(levels, responses):
    with pytest.raises(model.ModelError):
        model.Stage("core", levels, responses)


def test_input_above_the_table_is_refused():
    stage = model.Stage("core", [0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 2.9, 3.7])
    with pytest.raises(model.ModelError, match="above the table"):
        stage(0.5)


def test_compression_beyond_the_tables_is_refused():
    drives = np.linspace(-30, -20, 6)
    incident = model.incident_peak(drives)
    envelope = model.EnvelopeModel(model.Stage("driver", incident, DRIVER_GAIN * incident),
                                   model.Stage("core", 4.2 * incident, core(4.2 * incident)))
    with pytest.raises(model.ModelError, match="compression lies outside"):
        envelope.compression()


def test_interpolation_does_not_overshoot():
    level_db = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    gain_db = np.array([0.0, 0.0, 0.0, -1.0, -1.0])
    levels = 10 ** (level_db / 20)
    stage = model.Stage("step", levels, levels * 10 ** (gain_db / 20))
    at = np.linspace(0, 4, 401)
    curve = 20 * np.log10(np.abs(stage.gain(10 ** (at / 20))))
    assert curve.max() <= 1e-9 and curve.min() >= -1 - 1e-9
    assert np.all(np.diff(curve) <= 1e-9)
    assert abs(curve[250] + 0.5) < 0.2
