import os
from pathlib import Path

import numpy as np

from hydracell import measure, report

CARRIER = 2.45e9
BAND = (0.1e9, 10e9)


def scattering(table):
    """(frequency, s11, s12, s21, s22) from wrdata columns (f, re, im) for S11, S12, S21, S22."""
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise measure.MeasurementError("the sweep does not cover 0.1 to 10 GHz")
    return (frequency, *(table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4)))


def figures(table):
    """{name: value} from wrdata columns (f, re, im) for S11, S12, S21, S22."""
    frequency, s11, s12, s21, s22 = scattering(table)
    gain = measure.interpolate_at(CARRIER, frequency, 20 * np.log10(np.abs(s21)))
    band = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    k = measure.rollett_k(s11, s12, s21, s22)[band]
    worst = int(np.argmin(k))
    return {"gain_db": gain, "k_min": float(k[worst]), "k_min_ghz": frequency[band][worst] / 1e9,
            "s11_db": measure.interpolate_at(CARRIER, frequency, 20 * np.log10(np.abs(s11)))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report.figures(figures(measure.read_wrdata(folder / "sparams.txt", 12)))


if __name__ == "__main__":
    report.run("sparam", main)
