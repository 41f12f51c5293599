import argparse
import contextlib
import csv
import math
import re
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from benches import enable, iq_trim, measure, odd_loop, report, sparam
from hydracell import modes, trim

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_cold_plow", "sf_hot_high")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange", "ss_cold_plow": "tab:purple", "sf_hot_high": "tab:green"}
SIZE_INCHES = (6.4, 4.2)
DPI = 100
STYLE = {"font.size": 8, "axes.titlesize": 9, "figure.titlesize": 10, "legend.fontsize": 7,
         "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2}

ODD_LOOP_CODE = 16
EFFICIENCY_FROM_DBM = 0.0
EFFICIENCY_BOUND_PCT = {"8dbm": 20.0, "5dbm": 15.0}   # the rows' least drain efficiency at each mode's output
ODD_LOOP_CORNER = "tt"
MODEL_COLUMNS = ("drive_dbm", "pout_dbm", "gain_db", "phase_deg")
POINT_COLUMNS = ("drive_dbm", "pout_dbm", "gain_db", "drain_eff_pct", "supply_mw", "hd3_dbc")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
TURN_ON_LIMIT_US = 2.0   # the turnon row's limit in both modes
TURN_ON_SPAN_US = (-0.1, 2.2)
POWER_FLOOR_DBM = -60.0   # a copy that is off is drawn here, not down to its last nanowatt
COPIES = (("a", "-", "IREF driven throughout"), ("b", "--", "IREF started with EN"))


# RUN FOLDERS

class Runs:
    """Run folders of signoff sim, each holding spec/BENCH/CORNER/; a bench may be in one folder only."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise measure.MeasurementError(f"{folder / 'spec'} is missing")

    def folder(self, bench, corner):
        holders = [folder for folder in self.folders if (folder / "spec" / bench).is_dir()]
        if len(holders) > 1:
            raise measure.MeasurementError(f"{bench} was run in both {holders[0]} and {holders[1]}")
        if not holders:
            places = " or ".join(str(folder / "spec" / bench) for folder in self.folders)
            raise measure.MeasurementError(f"{places} is missing")
        found = holders[0] / "spec" / bench / corner
        if not found.is_dir():
            raise measure.MeasurementError(f"{found} is missing")
        return found


# INPUT

@contextlib.contextmanager
def named(path):
    """Give every refusal while reading a file the file's name, on one line."""
    try:
        yield
    except measure.MeasurementError as error:
        if str(path) in str(error):
            raise
        raise measure.MeasurementError(f"{path}: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasurementError(f"{path} cannot be read: {error.__class__.__name__}") from None


def read_csv(path, columns):
    """Rows of a CSV file with exactly this header, every value a finite number."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    with named(path), open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != list(columns):
        raise measure.MeasurementError(f"{path}:1 is not the header {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not any(word.strip() for word in line):
            continue
        if len(line) != len(columns):
            raise measure.MeasurementError(f"{path}:{number} has {len(line)} columns, not {len(columns)}")
        try:
            values = [float(word) for word in line]
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number} is not numeric: {','.join(line)[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasurementError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise measure.MeasurementError(f"{path} holds fewer than two rows")
    return np.array(rows)


def read_figures(path, names):
    """{name: value} of the named figures in a bench's printed output, each printed exactly once."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    found = {}
    with named(path):
        text = path.read_text()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE_LINE.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{path}:{number} is not a figure: {line[:60]!r}")
        if match[1] in names and match[1] in found:
            raise measure.MeasurementError(f"{path}:{number} prints {match[1]} a second time")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise measure.MeasurementError(f"{path} does not print {', '.join(missing)}")
    return {name: found[name] for name in names}


def s_parameters_of(folder):
    path = folder / "sparams.txt"
    with named(path):
        return sparam.scattering(measure.read_wrdata(path, 12))


def odd_loop_of(folder, plane):
    """Frequency and the loop gain at the first pin of a plane (G1 or D1) at the datasheet's code."""
    path = folder / f"{plane}_{ODD_LOOP_CODE}.txt"
    with named(path):
        frequency, loops = odd_loop.plane_loops(measure.read_wrdata(path, 9), odd_loop.REFERENCE_OHM[plane])
        if frequency[0] > sparam.BAND[0] or frequency[-1] < sparam.BAND[1]:
            raise measure.MeasurementError("the sweep does not cover 0.1 to 10 GHz")
    return frequency, loops[0]


def model_curve_of(folder):
    path = folder / "model_curve.csv"
    table = read_csv(path, MODEL_COLUMNS)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasurementError(f"{path}: the drive does not increase from row to row")
    return dict(zip(MODEL_COLUMNS, table.T))


def transistor_points_of(folder):
    table = read_csv(folder / "transistor_points.csv", POINT_COLUMNS)
    return dict(zip(POINT_COLUMNS, table[np.argsort(table[:, 0])].T))


def turn_on_of(folder):
    """{copy: (time from its EN rising in us, current from VDDPA in mA, output power in dBm)} over the plotted span."""
    path = folder / "enable.txt"
    found = {}
    with named(path):
        data = enable.columns(measure.read_wrdata(path, 1 + len(enable.COLUMNS)))
        time = data["time"]
        if np.any(np.diff(time) <= 0):
            raise measure.MeasurementError("the time does not increase from row to row")
        for copy, _, _ in COPIES:
            rising, _ = enable.edges(time, data[f"en_{copy}"])
            if len(rising) != 1:
                raise measure.MeasurementError(f"EN of copy {copy} rises {len(rising)} times, not once")
            since = (time - rising[0]) * 1e6
            if since[0] > TURN_ON_SPAN_US[0] or since[-1] < TURN_ON_LIMIT_US:
                raise measure.MeasurementError(f"the run does not reach from {-TURN_ON_SPAN_US[0]:g} us before EN of "
                                               f"copy {copy} rises to {TURN_ON_LIMIT_US:g} us after")
            shown = (since >= TURN_ON_SPAN_US[0]) & (since <= TURN_ON_SPAN_US[1])
            watts = enable.amplitude(data[f"i_{copy}"], data[f"q_{copy}"]) ** 2 / (2 * enable.LOAD_OHM)
            power = 10 * np.log10(np.maximum(watts / 1e-3, 10 ** (POWER_FLOOR_DBM / 10)))
            found[copy] = (since[shown], data[f"vddpa_{copy}"][shown] * 1e3, power[shown])
    return found


# DRAWING

def titled(title, mode):
    return title if mode is modes.MAIN else f"{title}, {mode.target_dbm:g} dBm mode"


@contextlib.contextmanager
def drawing(path, title, panels=1):
    """A figure of the datasheet's size with its panels, saved to path when the block ends without an error."""
    path = Path(path)
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
        FigureCanvasAgg(figure)
        figure.suptitle(title)
        yield figure.subplots(1, panels, squeeze=False)[0]
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise measure.MeasurementError(f"no image was written to {path}")


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(sparam.BAND[0] / 1e9, sparam.BAND[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")


def corner_style(corner):
    return {"color": COLOURS.get(corner, "tab:gray"), "linewidth": 1.6 if corner == "tt" else 1.0}


def s_parameters(runs, corners, path, mode=modes.MAIN):
    found = {corner: s_parameters_of(runs.folder("sparam", corner)) for corner in corners}
    with drawing(path, titled("S-parameters and Rollett K, 50 ohm ports, extracted blocks", mode), 2) as (gains, stability):
        for corner, (frequency, s11, s12, s21, s22) in found.items():
            ghz = frequency / 1e9
            for s, dashes in ((s21, "-"), (s11, "--"), (s22, ":")):
                gains.plot(ghz, 20 * np.log10(np.abs(s)), dashes, **corner_style(corner))
            stability.plot(ghz, measure.rollett_k(s11, s12, s21, s22), label=corner, **corner_style(corner))
        for name, dashes in (("S21", "-"), ("S11", "--"), ("S22", ":")):
            gains.plot([], [], dashes, color="gray", label=name)
        gains.set_ylabel("dB")
        gains.legend(loc="best")
        frequency_axis(gains)
        stability.axhline(1.0, color="gray", linewidth=0.8)
        stability.set_yscale("log")
        stability.set_ylabel("Rollett K")
        stability.legend(loc="best")
        frequency_axis(stability)
    return path


def odd_loop_gain(runs, riso_removed, path):
    curves = []
    for label, source, dashes in (("", runs, "-"), (", Riso removed", riso_removed, "--")):
        folder = source.folder("odd_loop", ODD_LOOP_CORNER)
        for plane, colour in (("drain", "tab:red"), ("gate", "tab:blue")):
            pin = {"drain": "D1", "gate": "G1"}[plane]
            name = f"{pin}, {odd_loop.REFERENCE_OHM[plane]:g} ohm{label}"
            curves.append((name, dashes, colour, *odd_loop_of(folder, plane)))
    title = f"Odd-mode loop gain, code {ODD_LOOP_CODE}, {ODD_LOOP_CORNER}, extracted blocks"
    with drawing(path, title, 2) as (magnitude, phase):
        for name, dashes, colour, frequency, loop in curves:
            magnitude.plot(frequency / 1e9, np.abs(loop), dashes, color=colour, label=name)
            # Break the line where the phase wraps, so no vertical stroke joins +180 and -180 degrees.
            degrees = np.angle(loop, deg=True)
            degrees[1:][np.abs(np.diff(degrees)) > 180] = np.nan
            phase.plot(frequency / 1e9, degrees, dashes, color=colour)
        magnitude.set_ylabel("|loop gain|")
        magnitude.set_ylim(0, 1.1 * max(1.0, *(np.max(np.abs(curve[-1])) for curve in curves)))
        magnitude.figure.legend(loc="outside lower center", ncols=4)
        frequency_axis(magnitude)
        phase.axhline(0.0, color="gray", linewidth=0.8)
        phase.set_ylim(-180, 180)
        phase.set_yticks(range(-180, 181, 90))
        phase.set_ylabel("Phase (deg)")
        frequency_axis(phase)
    return path


def quiescent_current(runs, corners, path, mode=modes.MAIN):
    names = [iq_trim.held_name(temperature) for temperature in iq_trim.CHECK_TEMPERATURES]
    found = {}
    for corner in corners:
        figures = read_figures(runs.folder("iq_trim", corner) / "command.log", [*names, "trim_code"])
        found[corner] = ([figures[name] for name in names], int(figures["trim_code"]))
    with drawing(path, titled("Total quiescent current after trim, extracted blocks", mode)) as (axes,):
        for corner, (currents, code) in found.items():
            axes.plot(iq_trim.CHECK_TEMPERATURES, currents, "o-", label=f"{corner}, code {code}", **corner_style(corner))
        target = mode.iq_ma
        for bound in (1 - trim.LIMIT, 1 + trim.LIMIT):
            axes.axhline(target * bound, color="gray", linestyle="--", linewidth=0.8)
        axes.axhline(target, color="gray", linewidth=0.5)
        axes.text(iq_trim.CHECK_TEMPERATURES[0], target * (1 + trim.LIMIT),
                  f" limits {target:g} mA \u00b1 {trim.LIMIT:.0%}", va="bottom", color="gray")
        axes.set_xticks(iq_trim.CHECK_TEMPERATURES)
        axes.set_xlabel("Temperature (\u00b0C)")
        axes.set_ylabel("Current from VDDPA (mA)")
        axes.set_ylim(target * (1 - 1.6 * trim.LIMIT), target * (1 + 1.6 * trim.LIMIT))
        axes.legend(loc="lower right", ncols=2)
    return path


def output_power(runs, corners, path, mode=modes.MAIN):
    found = {}
    for corner in corners:
        folder = runs.folder("large_signal", corner)
        found[corner] = (model_curve_of(folder), transistor_points_of(folder))
    title = f"Output power and gain at {sparam.CARRIER / 1e9:g} GHz, model (lines) and extracted blocks (points)"
    with drawing(path, titled(title, mode), 2) as (power, gain):
        for corner, (model, points) in found.items():
            style = corner_style(corner)
            power.plot(model["drive_dbm"], model["pout_dbm"], **style)
            power.plot(points["drive_dbm"], points["pout_dbm"], "o", markersize=4, color=style["color"])
            gain.plot(model["drive_dbm"], model["gain_db"], label=corner, **style)
            gain.plot(points["drive_dbm"], points["gain_db"], "o", markersize=4, color=style["color"])
        power.set_ylabel("Output power (dBm)")
        gain.set_ylabel("Transducer gain (dB)")
        for axes in (power, gain):
            axes.set_xlabel("Available drive (dBm)")
        gain.legend(loc="lower left")
    return path


def drain_efficiency(runs, corners, path, mode=modes.MAIN):
    found = {corner: transistor_points_of(runs.folder("large_signal", corner)) for corner in corners}
    with drawing(path, titled(f"Drain efficiency at {sparam.CARRIER / 1e9:g} GHz, extracted blocks", mode)) as (axes,):
        for corner, points in found.items():
            # the gain reference at -30 dBm drive would only stretch the axis
            order = [index for index in np.argsort(points["pout_dbm"]) if points["pout_dbm"][index] >= EFFICIENCY_FROM_DBM]
            axes.plot(points["pout_dbm"][order], points["drain_eff_pct"][order], "o-", markersize=4, label=corner,
                      **corner_style(corner))
        bound = EFFICIENCY_BOUND_PCT[mode.name]
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8, label=f"{bound:g} % at {mode.target_dbm:g} dBm")
        axes.axvline(mode.target_dbm, color="grey", linestyle=":", linewidth=0.8)
        axes.set_xlabel("Output power (dBm)")
        axes.set_ylabel("Drain efficiency (%)")
        axes.set_ylim(bottom=0)
        axes.legend(loc="upper left")
    return path


def turn_on(runs, corners, path, mode=modes.MAIN):
    found = {corner: turn_on_of(runs.folder("enable", corner)) for corner in corners}
    with drawing(path, titled("Turn-on from EN rising, 0 dBm at RFIN, extracted blocks", mode), 2) as (current, power):
        for corner, copies in found.items():
            for copy, dashes, _ in COPIES:
                since, supply_ma, output_dbm = copies[copy]
                current.plot(since, supply_ma, dashes, **corner_style(corner))
                power.plot(since, output_dbm, dashes, label=corner if copy == "a" else None, **corner_style(corner))
        for _, dashes, name in COPIES:
            current.plot([], [], dashes, color="gray", label=name)
        for axes in (current, power):
            axes.axvline(TURN_ON_LIMIT_US, color="grey", linewidth=0.8)
            axes.text(TURN_ON_LIMIT_US, 0.5, f"limit {TURN_ON_LIMIT_US:g} \u00b5s ", transform=axes.get_xaxis_transform(),
                      rotation=90, ha="right", va="center", color="grey")
            axes.set_xlim(*TURN_ON_SPAN_US)
            axes.set_xlabel("Time from EN rising (\u00b5s)")
        current.set_ylabel("Current from VDDPA (mA)")
        current.set_ylim(bottom=0)
        current.legend(loc="lower right")
        power.set_ylabel("Output power (dBm)")
        power.set_ylim(bottom=POWER_FLOOR_DBM)
        power.legend(loc="lower right")
    return path


PLOTS = {"s_parameters": s_parameters, "odd_loop_gain": odd_loop_gain, "quiescent_current": quiescent_current,
         "output_power": output_power, "drain_efficiency": drain_efficiency, "turn_on": turn_on}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docgen.datasheet",
                                     description="Draw the datasheet's plots from runs of signoff sim.")
    parser.add_argument("runs", nargs="+", metavar="RUNFOLDER", help="build/signoff/pa.sim.BENCHES, one or more")
    parser.add_argument("--riso-removed", metavar="RUNFOLDER", help="the odd_loop run of the copy without Riso")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, with commas between them")
    parser.add_argument("--only", help="these plots, with commas between them: " + ", ".join(PLOTS))
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--mode", default=modes.MAIN.name, choices=sorted(modes.MODES),
                        help="the mode of the runs; a mode other than the main one adds its name to each file's")
    args = parser.parse_args(argv)
    mode = modes.by_name(args.mode)
    chosen = args.only.split(",") if args.only else list(PLOTS)
    if unknown := [name for name in chosen if name not in PLOTS]:
        parser.error(f"there is no plot {', '.join(unknown)}")
    if "odd_loop_gain" in chosen and not args.riso_removed:
        parser.error("odd_loop_gain needs --riso-removed")
    corners = args.corners.split(",")
    if not all(corners):
        parser.error(f"--corners {args.corners} holds an empty name")

    runs = Runs(args.runs)
    riso_removed = Runs([args.riso_removed]) if args.riso_removed else None
    out = Path(args.out)
    for name in chosen:
        path = out / (f"{name}.png" if mode is modes.MAIN else f"{name}_{mode.name}.png")
        if name == "odd_loop_gain":
            odd_loop_gain(runs, riso_removed, path)
        else:
            PLOTS[name](runs, corners, path, mode)
        print(f"wrote {path}")


if __name__ == "__main__":
    report.run("datasheet", main)
