import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

LOAD_OHM = 50.0
SOURCE_OHM = 50.0
GRID_DB = 0.05                 # step of the sweep that looks for compression


class ModelError(ValueError):
    """A table that cannot make a model, or a question that lies outside its tables."""


# ONE STAGE

class Stage:
    """AM-AM and AM-PM of one block: complex gain against input amplitude.

    levels are input peak amplitudes, responses the output phasors for an input of phase 0. Gain (dB) and phase
    (deg) are interpolated against input level in dB. Below the lowest level the stage is linear, with the gain
    and phase of that level; above the highest it is not known.
    """

    def __init__(self, name, levels, responses):
        levels = np.asarray(levels, dtype=float)
        responses = np.asarray(responses, dtype=complex)
        if levels.ndim != 1 or len(levels) < 4 or responses.shape != levels.shape:
            raise ModelError(f"{name}: a table needs at least 4 levels, each with one response")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(responses))):
            raise ModelError(f"{name}: a level or response is not finite")
        if np.any(levels <= 0) or np.any(responses == 0):
            raise ModelError(f"{name}: a level or response is zero or negative")
        if np.any(np.diff(levels) <= 0):
            raise ModelError(f"{name}: the levels do not rise strictly")
        self.name = name
        self.levels = levels
        self.level_db = 20 * np.log10(levels)
        self.gain_db = 20 * np.log10(np.abs(responses) / levels)
        self.phase_deg = np.degrees(np.unwrap(np.angle(responses)))
        # Monotone cubics never overshoot between table points, so a gain that flattens stays flat
        self._gain = PchipInterpolator(self.level_db, self.gain_db, extrapolate=False)
        self._phase = PchipInterpolator(self.level_db, self.phase_deg, extrapolate=False)

    @property
    def top(self):
        return self.levels[-1]

    def gain(self, amplitude):
        """Complex gain at these input amplitudes."""
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.top * (1 + 1e-9)):
            raise ModelError(f"{self.name}: input {np.max(amplitude):.4g} V lies above the table's top, {self.top:.4g} V")
        level = np.clip(20 * np.log10(np.maximum(amplitude, 1e-30)), self.level_db[0], self.level_db[-1])
        gain_db = self._gain(level)
        phase = self._phase(level)
        return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))

    def __call__(self, envelope):
        envelope = np.asarray(envelope, dtype=complex)
        return envelope * self.gain(np.abs(envelope))


# THE AMPLIFIER

def incident_peak(drive_dbm):
    """Peak of the wave that a matched 50 ohm source with this available power sends in."""
    return np.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(drive_dbm, dtype=float) / 10))


def load_dbm(peak):
    return 10 * np.log10(np.abs(peak) ** 2 / (2 * LOAD_OHM) / 1e-3)


class EnvelopeModel:
    """Driver with splitter, then core with combiner and match.

    The input envelope is the incident wave at RFIN and the output envelope the voltage across the 50 ohm load,
    both as complex peak amplitudes, so the power gain is abs(output / input) squared.
    """

    def __init__(self, front, back):
        self.front = front
        self.back = back

    def __call__(self, envelope):
        return self.back(self.front(envelope))

    @property
    def top_drive_dbm(self):
        """Highest drive, on the sweep's grid, that both tables cover."""
        drives = load_dbm(self.front.top) - np.arange(0.0, 60.0, GRID_DB)
        inside = np.abs(self.front(incident_peak(drives))) <= self.back.top * (1 + 1e-9)
        if not inside.any():
            raise ModelError("the tables share no drive")
        return float(drives[np.argmax(inside)])

    def response(self, drive_dbm):
        return self(incident_peak(drive_dbm))

    def pout_dbm(self, drive_dbm):
        return load_dbm(self.response(drive_dbm))

    def gain_db(self, drive_dbm):
        return self.pout_dbm(drive_dbm) - np.asarray(drive_dbm, dtype=float)

    def phase_deg(self, drive_dbm):
        return np.degrees(np.angle(self.response(drive_dbm)))

    @property
    def small_signal_gain_db(self):
        """Gain below both tables' lowest levels, where each stage is linear."""
        drive = load_dbm(self.front.levels[0]) - 10
        for _ in range(20):
            if np.abs(self.front(incident_peak(drive))) < self.back.levels[0]:
                return float(self.gain_db(drive))
            drive -= 10
        raise ModelError("the core's table starts above every gate voltage of the driver's table")

    def sweep(self, low_dbm, high_dbm=None, step=GRID_DB):
        high_dbm = self.top_drive_dbm if high_dbm is None else high_dbm
        drives = np.arange(low_dbm, high_dbm + step / 2, step)
        drives = drives[drives <= high_dbm + 1e-9]
        return drives, self.pout_dbm(drives), np.unwrap(np.radians(self.phase_deg(drives)))

    def drive_for(self, pout_dbm):
        """Least drive for this output power."""
        top = self.top_drive_dbm
        drives = np.arange(top - 60, top + GRID_DB / 2, GRID_DB)
        outputs = self.pout_dbm(drives)
        above = np.nonzero(outputs >= pout_dbm)[0]
        if not len(above) or above[0] == 0:
            raise ModelError(f"{pout_dbm:g} dBm lies outside the tables ({outputs[0]:.3g} to {outputs.max():.3g} dBm)")
        return self._refine(drives[above[0] - 1], drives[above[0]], lambda drive: self.pout_dbm(drive) - pout_dbm)

    def compression(self, compression_db=1.0):
        """(drive, output) where the gain has first fallen compression_db below the small-signal gain."""
        reference = self.small_signal_gain_db
        top = self.top_drive_dbm
        drives = np.arange(top - 60, top + GRID_DB / 2, GRID_DB)
        loss = reference - self.gain_db(drives)
        reached = np.nonzero(loss >= compression_db)[0]
        if not len(reached) or reached[0] == 0:
            raise ModelError(f"{compression_db:g} dB of compression lies outside the tables "
                             f"({loss.max():.3g} dB at {top:.4g} dBm drive)")
        drive = self._refine(drives[reached[0] - 1], drives[reached[0]],
                             lambda drive: reference - self.gain_db(drive) - compression_db)
        return drive, float(self.pout_dbm(drive))

    @staticmethod
    def _refine(low, high, function):
        """The root of function between low and high, where it changes sign."""
        return float(brentq(function, low, high, xtol=1e-12))
