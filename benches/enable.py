import os
from pathlib import Path

import numpy as np

from benches import measure, report

COLUMNS = ("i_a", "q_a", "i_b", "q_b", "en_a", "en_b", "vddpa_a", "vddd_a", "vddpa_b", "vddd_b", "iref_a")
LOAD_OHM = 50.0

# LIMITS THAT THE FIGURES ARE TAKEN AGAINST
# Turn-off is timed to the tightest off limit, the 1 uA at the typical corner, at every corner.
OFF_LIMIT_A = 1e-6
CURRENT_BAND = 0.05
OUTPUT_BAND_DB = 0.5
WINDOW_S = 100e-9

# A settled value may drift by no more than a tenth of the current band between the last two windows
DRIFT = CURRENT_BAND / 10


def columns(table):
    if table.shape[1] != 1 + len(COLUMNS):
        raise measure.MeasurementError(f"the table has {table.shape[1]} columns, not {1 + len(COLUMNS)}")
    named = {name: table[:, index + 1] for index, name in enumerate(COLUMNS)}
    named["time"] = table[:, 0]
    return named


def edges(time, level):
    """Rising and falling crossings of a logic waveform through half its swing."""
    threshold = 0.5 * (np.max(level) + np.min(level))
    high = level > threshold
    rising, falling = [], []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        fraction = (threshold - level[index]) / (level[index + 1] - level[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        (rising if high[index + 1] else falling).append(float(instant))
    return rising, falling


def mean_before(time, value, instant, span=WINDOW_S):
    return measure.average(time, value, instant - span, instant)


def amplitude(in_phase, quadrature):
    """Peak amplitude from the low-passed products with the carrier's cosine and sine."""
    return 2.0 * np.hypot(in_phase, quadrature)


def last_outside(time, outside, start):
    """Time from start to the last sample outside a band, zero if none after start."""
    after = np.nonzero(outside & (time >= start))[0]
    return 0.0 if len(after) == 0 else float(time[after[-1]] - start)


def turn_on(time, current, output, start):
    """Turn-on time and the cells' peak over their settled current, both settled values from the run's end.

    A current or output still moving at the end of the run gives the whole span from start, which the bench makes
    longer than the turn-on limit.
    """
    settled_current = mean_before(time, current, time[-1])
    settled_output = mean_before(time, output, time[-1])
    if settled_current <= 0 or settled_output <= 0:
        raise measure.MeasurementError("the PA is not on at the end of the run")
    peak = float(np.max(current[time >= start]) / settled_current)
    drifting = any(abs(mean_before(time, value, time[-1] - WINDOW_S) / settled - 1) > DRIFT
                   for value, settled in ((current, settled_current), (output, settled_output)))
    tail = time >= time[-1] - WINDOW_S
    current_out = np.abs(current / settled_current - 1) > CURRENT_BAND
    output_out = np.abs(20 * np.log10(np.maximum(output, 1e-30) / settled_output)) > OUTPUT_BAND_DB
    if drifting or np.any((current_out | output_out) & tail):
        return float(time[-1] - start), peak, settled_current, settled_output
    time_on = max(last_outside(time, current_out, start), last_outside(time, output_out, start))
    return time_on, peak, settled_current, settled_output


def turn_off(time, currents, start, stop, limit=OFF_LIMIT_A):
    """Time from start until every current stays under the limit up to stop.

    A current still over the limit in the last window before stop gives the whole span, which the bench makes
    longer than the turn-off limit.
    """
    span = (time >= start) & (time <= stop)
    over = np.zeros(len(time), dtype=bool)
    for current in currents:
        over |= current > limit
    late = np.nonzero(over & span)[0]
    if len(late) and time[late[-1]] >= stop - WINDOW_S:
        return float(stop - start)
    return 0.0 if len(late) == 0 else float(time[late[-1]] - start)


def figures(table):
    data = columns(table)
    time = data["time"]
    rising_a, falling_a = edges(time, data["en_a"])
    rising_b, falling_b = edges(time, data["en_b"])
    if len(falling_a) != 1 or len(rising_a) != 1 or rising_a[0] <= falling_a[0] or len(rising_b) != 1 or falling_b:
        raise measure.MeasurementError("the run does not hold one EN cycle on copy a and one rise on copy b")
    off_a, on_a, on_b = falling_a[0], rising_a[0], rising_b[0]

    supply = {name: data[name] for name in ("vddpa_a", "vddd_a", "vddpa_b", "vddd_b")}
    out_a = amplitude(data["i_a"], data["q_a"])
    out_b = amplitude(data["i_b"], data["q_b"])

    # POWERED DOWN
    off = {"vddpa_a": mean_before(time, supply["vddpa_a"], on_a), "vddd_a": mean_before(time, supply["vddd_a"], on_a),
           "vddpa_b": mean_before(time, supply["vddpa_b"], on_b), "vddd_b": mean_before(time, supply["vddd_b"], on_b)}
    turnoff = turn_off(time, [supply["vddpa_a"], supply["vddd_a"]], off_a, on_a)

    # TURN-ON
    driven, peak_a, settled_a, output_a = turn_on(time, supply["vddpa_a"], out_a, on_a)
    restart, peak_b, _, _ = turn_on(time, supply["vddpa_b"], out_b, on_b)
    isolation = 20 * np.log10(output_a / mean_before(time, out_a, on_a))

    return {"off_current_ua": max(off.values()) * 1e6,
            "off_vddd_ua": max(off["vddd_a"], off["vddd_b"]) * 1e6,
            "off_vddpa_ua": max(off["vddpa_a"], off["vddpa_b"]) * 1e6,
            "off_iref_ua": -mean_before(time, data["iref_a"], on_a) * 1e6,
            "turnoff_us": turnoff * 1e6,
            "turnon_us": max(driven, restart) * 1e6,
            "turnon_driven_us": driven * 1e6,
            "turnon_iref_us": restart * 1e6,
            "turnon_peak_ratio": max(peak_a, peak_b),
            "isolation_db": isolation,
            "on_vddpa_ma": settled_a * 1e3,
            "on_pout_dbm": measure.load_power_dbm(output_a, LOAD_OHM)}


def main():
    table = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "enable.txt", 1 + len(COLUMNS))
    report.figures(figures(table))


if __name__ == "__main__":
    report.run("enable", main)
