import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure, report

CARRIER = 2.45e9
BAND = (0.1e9, 10e9)

# Ground wire of each window figure, and the VDDPA and VDDD wires of its edges in benches/sparam_package.sp;
# the edge that gives the least K is printed by its index
WINDOWS = {"k_min_window": "0.2n", "k_min_window_goal": "0.3n"}
WINDOW_EDGES = ("0.1n_0.1n", "0.1n_2n", "2n_0.1n", "2n_2n")

# The grid of studies/package_sweep.py: each supply wire at 0.1, 0.5 and 2 nH and each ground wire at 0.05 to
# 0.5 nH set apart, then both grounds in one pin of 0.05 to 0.5 nH with each supply
SUPPLY_WIRES_NH = (0.1, 0.5, 2)
GROUND_WIRES_NH = (0.05, 0.1, 0.2, 0.3, 0.5)
GRID_POINTS = len(SUPPLY_WIRES_NH) ** 2 * len(GROUND_WIRES_NH) ** 2
JOINED_POINTS = len(SUPPLY_WIRES_NH) ** 2 * len(GROUND_WIRES_NH)


def scattering(table):
    """(frequency, s11, s12, s21, s22) from wrdata columns (f, re, im) for S11, S12, S21, S22."""
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > BAND[0] * 1.001 or frequency[-1] < BAND[1] * 0.999:
        raise measure.MeasurementError("the sweep does not cover 0.1 to 10 GHz")
    return (frequency, *(table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(4)))


def figures(table):
    """{name: value} from wrdata columns (f, re, im) for S11, S12, S21, S22."""
    frequency, s11, s12, s21, s22 = scattering(table)
    gain = 20 * np.log10(np.abs(s21))
    carrier_gain = measure.interpolate_at(CARRIER, frequency, gain)
    band = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    k = measure.rollett_k(s11, s12, s21, s22)[band]
    worst = int(np.argmin(k))
    peak = int(np.argmax(gain[band]))
    return {"gain_db": carrier_gain, "k_min": float(k[worst]), "k_min_ghz": frequency[band][worst] / 1e9,
            "s11_db": measure.interpolate_at(CARRIER, frequency, 20 * np.log10(np.abs(s11))),
            "gain_peak_excess_db": float(gain[band][peak] - carrier_gain),
            "gain_peak_ghz": frequency[band][peak] / 1e9}


def package_figures(folder):
    """Figures of the stated package, the chip-scale package and the least K over each window's edges."""
    found = figures(measure.read_wrdata(folder / "sparams.txt", 12))
    chip = figures(measure.read_wrdata(folder / "chipscale.txt", 12))
    found["k_min_chipscale"] = chip["k_min"]
    found["k_min_chipscale_ghz"] = chip["k_min_ghz"]

    edges = {path.stem: path for path in folder.glob("window_*.txt")}
    expected = [f"window_{ground}_{edge}" for ground in WINDOWS.values() for edge in WINDOW_EDGES]
    if sorted(edges) != sorted(expected):
        raise measure.MeasurementError(f"window edges {sorted(edges)} in {folder}, not {sorted(expected)}")
    for name, ground in WINDOWS.items():
        least = min((figures(measure.read_wrdata(edges[f"window_{ground}_{edge}"], 12))["k_min"], index)
                    for index, edge in enumerate(WINDOW_EDGES))
        found[name], found[f"{name}_edge"] = least
    return found


# PACKAGE GRID

def grid_point(stem):
    """Wire inductances in nH from a grid file's name: grid_0.1n_2n_0.05n_0.2n is VDDPA, VDDD, VSS, VSSPA."""
    words = stem.split("_")
    if len(words) < 2 or not all(re.fullmatch(r"[0-9.]+n", word) for word in words[1:]):
        raise measure.MeasurementError(f"{stem} does not name a package point")
    return tuple(float(word[:-1]) for word in words[1:])


def window_bound(least_k):
    """Largest ground inductance g of the grid with K above 1 wherever both grounds are at most g, for every
    supply; 0 where none holds. least_k maps (VDDPA, VDDD, VSS, VSSPA) in nH to the least K."""
    if not least_k:
        raise measure.MeasurementError("no package point to judge")
    grounds = sorted({point[2] for point in least_k} | {point[3] for point in least_k})
    bound = 0.0
    for ground in grounds:
        inside = [k for point, k in least_k.items() if point[2] <= ground and point[3] <= ground]
        if not all(np.isfinite(k) and k > 1 for k in inside):
            break
        bound = ground
    return bound


def grid_figures(folder):
    """Least K over the grid of four wires, the ground window, and the least K with both grounds in one pin."""
    least = {grid_point(path.stem): figures(measure.read_wrdata(path, 12))["k_min"]
             for path in sorted(folder.glob("grid_*.txt"))}
    joined = {grid_point(path.stem): figures(measure.read_wrdata(path, 12))["k_min"]
              for path in sorted(folder.glob("joined_*.txt"))}
    if len(least) != GRID_POINTS or len(joined) != JOINED_POINTS:
        raise measure.MeasurementError(f"{len(least)} grid and {len(joined)} joined points in {folder}, "
                                       f"not {GRID_POINTS} and {JOINED_POINTS}")
    found = {"k_min_grid": min(least.values()), "window_ground_nh": window_bound(least)}
    for lead in sorted({point[2] for point in joined}):
        found[f"k_min_joined_{lead:g}nh".replace(".", "p")] = min(k for point, k in joined.items()
                                                                  if point[2] == lead)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "--package" in sys.argv[1:]:
        report.figures(package_figures(folder))
    elif "--grid" in sys.argv[1:]:
        report.figures(grid_figures(folder))
    else:
        report.figures(figures(measure.read_wrdata(folder / "sparams.txt", 12)))


if __name__ == "__main__":
    report.run("sparam", main)
