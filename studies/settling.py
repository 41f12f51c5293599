import csv
import fcntl
import math
import os
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np

from benches import large_signal, measure, report, testbench
from hydracell import model, trim
from benches.report import list_table
from benches.testbench import CARRIER, Run

OUT = testbench.ROOT / "build" / "settling"
PERIODS = large_signal.PERIODS
# The last candidate is the runs' own settling and the reference. It lies far out because some figures have a tail
# of about 100 ns, and a reference at 150 ns hides a third of their departure.
CANDIDATES_NS = (10, 15, 20, 25, 30, 40, 60, 80, 100, 150, 200, 400)
SCAN_STEP_NS = 2.0             # windows between the candidates, so that a figure must stay inside and not only visit
STEP = 2e-12
# One step past the last window, because the deck rounds the stop time to six digits
LONG_STOP = CANDIDATES_NS[-1] * 1e-9 + PERIODS / CARRIER + STEP
WHOLE_VECTORS = ["v(rfout)", "i(vpa)", "i(vdd_d)", "v(src)"]
FRONT_VECTORS = ["v(src)", "v(g1)", "v(g2)"]
BACK_VECTORS = ["v(g1)", "v(g2)", "v(rfout)"]
HEADER = ["corner", "run", "settle_ns", "figure", "value"]


# FIGURES AND TOLERANCES
def difference(value, reference):
    return value - reference


def phase_difference(value, reference):
    return (value - reference + 180.0) % 360.0 - 180.0


def share_pct(value, reference):
    return 100.0 * (value - reference) / abs(reference)


class Figure(NamedTuple):
    unit: str
    tolerance: float
    departure: Callable


# Each tolerance is a small share of the tightest margin that the figure feeds: 0.03 dB is a fifth of the model
# agreement's 0.15 dB, 0.1 points a twentieth of drain efficiency's 2.5 points at sf_hot_high, 0.4 % of supply
# power under a twentieth of its margin at tt
FIGURES = {
    "pout_dbm": Figure("dB", 0.03, difference),
    "pout_deg": Figure("deg", 0.5, phase_difference),
    "drain_eff_pct": Figure("points", 0.1, difference),
    "supply_mw": Figure("%", 0.4, share_pct),
    "hd3_dbc": Figure("dB", 0.5, difference),
    "gate_db": Figure("dB", 0.03, difference),
    "gate_deg": Figure("deg", 0.5, phase_difference),
    "output_dbm": Figure("dB", 0.03, difference),
    "output_deg": Figure("deg", 0.5, phase_difference),
}


def whole_figures(table, vdd, vddd):
    """The whole PA's figures as large_signal takes them, with the output's phase against the source."""
    time = table[:, 0]
    start, end = measure.window(time, PERIODS, CARRIER)
    output = measure.phasor(time, table[:, 1], CARRIER)
    third = measure.phasor(time, table[:, 1], CARRIER, 3)
    source = measure.phasor(time, table[:, 4], CARRIER)
    cells_w = -measure.average(time, table[:, 2], start, end) * vdd
    driver_w = -measure.average(time, table[:, 3], start, end) * vddd
    if not cells_w > 0:
        raise measure.MeasurementError(f"the cells draw {cells_w:.4g} W from VDDPA")
    out_w = abs(output) ** 2 / (2 * 50.0)
    return {"pout_dbm": measure.dbm(out_w), "pout_deg": float(np.degrees(np.angle(output / source))),
            "drain_eff_pct": 100 * out_w / cells_w, "supply_mw": (cells_w + driver_w) * 1e3,
            "hd3_dbc": measure.load_power_dbm(third, 50) - measure.dbm(out_w)}


def front_figures(table):
    """The mean gate phasor, against the incident wave at RFIN."""
    source, gate1, gate2 = (measure.phasor(table[:, 0], table[:, column], CARRIER) for column in (1, 2, 3))
    gate = (gate1 + gate2) / 2
    if gate == 0:
        raise measure.MeasurementError("the gates carry no carrier")
    return {"gate_db": 20 * math.log10(abs(gate)), "gate_deg": float(np.degrees(np.angle(gate / source)))}


def back_figures(table):
    """The output phasor, against the mean gate phasor."""
    gate1, gate2, output = (measure.phasor(table[:, 0], table[:, column], CARRIER) for column in (1, 2, 3))
    gate = (gate1 + gate2) / 2
    if gate == 0:
        raise measure.MeasurementError("the gates carry no carrier")
    return {"output_dbm": measure.load_power_dbm(output, model.LOAD_OHM),
            "output_deg": float(np.degrees(np.angle(output / gate)))}


# WINDOWS
def window(table, settle_ns):
    """The rows of the ten periods that follow settle_ns, with a row interpolated at each end."""
    time = table[:, 0]
    start = settle_ns * 1e-9
    end = start + PERIODS / CARRIER
    if start < time[0] or end > time[-1] + 1e-15:
        raise measure.MeasurementError(f"the run, {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, does not hold the "
                                       f"window after {settle_ns:g} ns")
    inside = (time > start) & (time < end)
    ends = [[np.interp(min(at, time[-1]), time, column) for column in table.T] for at in (start, end)]
    ends[0][0], ends[1][0] = start, end
    return np.vstack([ends[0], table[inside], ends[1]])


def scan(table, figures_of, columns, candidates_ns=CANDIDATES_NS, step_ns=SCAN_STEP_NS):
    """Figures of the window after each candidate settling time and after every step_ns between them."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != columns or len(table) < 2:
        raise measure.MeasurementError(f"a run's table has shape {table.shape}, not {columns} columns of samples")
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError("a run's table holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasurementError("a run's time does not increase")
    candidates = sorted(float(candidate) for candidate in candidates_ns)
    window(table, candidates[-1])
    between = np.arange(candidates[0], candidates[-1], step_ns)
    times = sorted({round(float(settle), 6) for settle in between} | set(candidates))
    return {settle: figures_of(window(table, settle)) for settle in times}


# VERDICT
def departures(found):
    """Each figure's departure from its value after the longest settling time, in the figure's unit."""
    reference = found[max(found)]
    return {settle: {name: FIGURES[name].departure(value, reference[name]) for name, value in figures.items()}
            for settle, figures in found.items()}


def least_settling(found, candidates_ns=CANDIDATES_NS, names=None):
    """Least candidate from which the figures stay within tolerance in every later window, or None.

    The longest window is the reference, so a run that holds only there has not settled.
    """
    candidates = sorted(float(candidate) for candidate in candidates_ns)
    if max(found) != candidates[-1]:
        raise measure.MeasurementError(f"the longest window follows {max(found):g} ns, not the last candidate "
                                       f"{candidates[-1]:g} ns")
    missing = [candidate for candidate in candidates if candidate not in found]
    if missing:
        raise measure.MeasurementError(f"no figures after {', '.join(f'{value:g}' for value in missing)} ns")
    moved = departures(found)
    names = names or list(found[candidates[-1]])
    inside = {settle: all(abs(moved[settle][name]) <= FIGURES[name].tolerance for name in names) for settle in found}
    least = None
    for candidate in reversed(candidates[:-1]):
        if not all(held for settle, held in inside.items() if settle >= candidate):
            break
        least = candidate
    return least


def worst(settles):
    """The longest of several least settling times; None where any run has not settled."""
    settles = list(settles)
    return None if any(settle is None for settle in settles) else max(settles)


# FIGURES FILE
def write_figures(path, results):
    """The figures in one file, which appears whole because the other corner may be reading it."""
    path = Path(path)
    part = path.with_name(path.name + ".part")
    with open(part, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for (corner, run), found in results.items():
            for settle, figures in found.items():
                writer.writerows([corner, run, f"{settle:g}", name, f"{value:.10g}"] for name, value in figures.items())
    os.replace(part, path)


def read_figures(path):
    """{(corner, run): {settle_ns: {figure: value}}} from a figures file, refusing a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise measure.MeasurementError(f"{path} lacks the header {','.join(HEADER)}")
    results = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise measure.MeasurementError(f"{path}:{number} has {len(row)} fields, not {len(HEADER)}")
        corner, run, settle, name, value = row
        if name not in FIGURES:
            raise measure.MeasurementError(f"{path}:{number} names no known figure: {name!r}")
        try:
            settle, value = float(settle), float(value)
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number} holds a time or value that is not a number") from None
        if not (math.isfinite(settle) and math.isfinite(value)):
            raise measure.MeasurementError(f"{path}:{number} holds a time or value that is not finite")
        results.setdefault((corner, run), {}).setdefault(settle, {})[name] = value
    if not results:
        raise measure.MeasurementError(f"{path} holds no figures")
    for (corner, run), found in results.items():
        names = set(found[max(found)])
        if any(set(figures) != names for figures in found.values()):
            raise measure.MeasurementError(f"{path}: {run} at {corner} lacks a figure after some settling time")
    return results


# TABLES
def settle_text(settle):
    return "not settled" if settle is None else f"{settle:g}"


def departure_rows(corner, results, candidates_ns=CANDIDATES_NS):
    header = ["Run", "Figure", "Tolerance", *(f"{candidate:g} ns" for candidate in candidates_ns[:-1]), "Least (ns)"]
    rows = []
    for (where, run), found in results.items():
        if where != corner:
            continue
        moved = departures(found)
        for name in found[max(found)]:
            figure = FIGURES[name]
            cells = []
            for candidate in candidates_ns[:-1]:
                value = moved[float(candidate)][name]
                text = f"{value:+.3g}"
                cells.append(f"**{text}**" if abs(value) > figure.tolerance else text)
            rows.append([run, name, f"{figure.tolerance:g} {figure.unit}", *cells,
                         settle_text(least_settling(found, candidates_ns, [name]))])
    return header, rows


def text_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header] + rows)


def is_block(run):
    return run.startswith(("front", "back"))


def table(results, candidates_ns=CANDIDATES_NS):
    """Departures at each corner, then the least settling time of each run and of each group."""
    corners = list(dict.fromkeys(corner for corner, _ in results))
    runs = list(dict.fromkeys(run for _, run in results))
    parts = []
    for corner in corners:
        header, rows = departure_rows(corner, results, candidates_ns)
        parts.append(list_table(f"Departure of each figure at {corner} from its value after "
                                f"{candidates_ns[-1]:g} ns, for windows of {PERIODS} periods that start at each "
                                "settling time (bold beyond the tolerance)", header, rows))

    least = {key: least_settling(found, candidates_ns) for key, found in results.items()}
    rows = [[run, *(settle_text(least.get((corner, run))) if (corner, run) in least else "not run"
                    for corner in corners)] for run in runs]
    groups = {"whole-PA": [run for run in runs if not is_block(run)], "block": [run for run in runs if is_block(run)]}
    for label, members in groups.items():
        rows.append([f"every {label} run", *(settle_text(worst([least.get((corner, run)) for run in members]))
                                             for corner in corners)])
    parts.append(list_table("Least settling time (ns) from which every figure stays within its tolerance",
                            ["Run", *corners], rows))

    overall = worst(least.get((corner, run)) for corner in corners for run in runs)
    if overall is None:
        parts.append("At least one run has not settled within the candidates, so no settling time is supported.\n")
    else:
        where = " and ".join([", ".join(corners[:-1]), corners[-1]] if len(corners) > 1 else corners)
        parts.append(f"Every run at {where} holds its tolerances from {overall:g} ns of settling on.\n")
    return "\n".join(parts)


def collect(folders):
    """Every corner's figures from the folders of one run, into build/settling/table.rst and figures.csv."""
    results = {}
    for folder in folders:
        results.update(read_figures(Path(folder) / "figures.csv"))
    OUT.mkdir(parents=True, exist_ok=True)

    # Both corners of one run can finish together, so each rewrite of the shared files is taken under a lock
    with open(OUT / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        (OUT / "table.rst").write_text(table(results))
        write_figures(OUT / "figures.csv", results)
    return results


# LONG RUNS
def long_run(setup, name, figures_of, **settings):
    run = Run(f"long_{name}", stop=LONG_STOP, step=STEP, **settings)
    return scan(testbench.simulate(setup, run), figures_of, 1 + len(run.vectors))


def main():
    setup = testbench.Setup.from_environment()
    corner = setup.corner or "corner"

    # TRIM AT 27 C
    reading = testbench.idle_current_ma(setup, testbench.NOMINAL_CODE, temperature=27, name="trim_reading")
    code = trim.trim_code(reading, setup.mode.iq_ma)
    print(f"trim_code = {code}")

    # DRIVES FROM THE ENVELOPE MODEL
    reference = large_signal.point(setup, large_signal.REFERENCE_DRIVE_DBM, code, {})
    first_guess = setup.mode.target_dbm - (reference["pout_dbm"] - large_signal.REFERENCE_DRIVE_DBM)
    envelope, levels = large_signal.characterise(setup, code, first_guess)
    drive8 = envelope.drive_for(setup.mode.target_dbm)
    p1db_drive, _ = envelope.compression()
    top_drive = float(model.load_dbm(envelope.front.top))
    print(f"drive_8dbm_dbm = {drive8:.6g}")
    print(f"drive_p1db_dbm = {p1db_drive:.6g}")
    print(f"drive_top_level_dbm = {top_drive:.6g}")

    # LONG TRANSIENTS
    def whole(table):
        return whole_figures(table, setup.vdd, setup.vddd)

    results = {}
    for place, packaged in (("pads", False), ("package", True)):
        for label, drive in (("8dbm", drive8), ("p1db", p1db_drive)):
            results[f"{place}_{label}"] = long_run(setup, f"{place}_{label}", whole, code=code, drive_dbm=drive,
                                                    vectors=WHOLE_VECTORS, packaged=packaged)
    results["front_top"] = long_run(setup, "front_top", front_figures, code=code, drive_dbm=top_drive, block="front",
                                    vectors=FRONT_VECTORS)
    gate = 10 ** (results["front_top"][max(results["front_top"])]["gate_db"] / 20)
    gate_peak = large_signal.GATE_SOURCE_FACTOR * gate
    print(f"back_gate_peak_v = {gate_peak:.6g}")
    results["back_top"] = long_run(setup, "back_top", back_figures, code=code, gate_peak=gate_peak, block="back",
                                   vectors=BACK_VECTORS)

    # VERDICT AT THIS CORNER
    keyed = {(corner, run): found for run, found in results.items()}
    write_figures(setup.folder / "figures.csv", keyed)
    print(text_table(*departure_rows(corner, keyed)))
    least = {run: least_settling(found) for run, found in results.items()}
    for run, settle in least.items():
        if settle is None:
            print(f"# {run}: not settled within {CANDIDATES_NS[-1]:g} ns")
        else:
            print(f"{run}_settle_ns = {settle:g}")
    for label, members in (("pa", [run for run in least if not is_block(run)]),
                           ("block", [run for run in least if is_block(run)])):
        settle = worst(least[run] for run in members)
        if settle is not None:
            print(f"{label}_settle_ns = {settle:g}")
    collect(sorted(path.parent for path in setup.folder.parent.glob("*/figures.csv")))
    unsettled = [run for run, settle in least.items() if settle is None]
    if unsettled:
        raise measure.MeasurementError(f"not settled within {CANDIDATES_NS[-1]:g} ns: {', '.join(unsettled)}")


if __name__ == "__main__":
    report.run("settling", main)
