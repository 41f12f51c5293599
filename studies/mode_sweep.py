"""The 5 dBm mode's operating point: a transient sweep over the match's load line and the quiescent current.

Run by signoff as the command bench of studies/mode_sweep.toml (make mode-sweep), once a corner. Each point is a copy
of the corner's netlist with pa_match_5dbm's two coils set for one load line, and IREF scaled for one quiescent
current, trimmed at 27 C to it as a tester would. At the pads and in the integration environment a ladder of
transients of the whole PA, 1 dB of drive apart from below the 5 dBm drive, runs until the gain has fallen 1 dB;
P1dB and the figures at 5 dBm out are interpolated between the two runs that bracket each. Each corner writes
build/mode_sweep/CORNER.csv; `python3 -m studies.mode_sweep --table` gathers them into build/mode_sweep/table.rst.
"""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import large_signal, measure, report, testbench
from hydracell import modes, trim
from benches.report import list_table

OUT = testbench.ROOT / "build" / "mode_sweep"
CARRIER = testbench.CARRIER
MODE = modes.by_name("5dbm")
LOAD_LINES_OHM = tuple(float(value) for value in os.environ.get("MODE_SWEEP_LOAD_LINES", "600,650,700,750").split(","))
IQ_MA = tuple(float(value) for value in os.environ.get("MODE_SWEEP_IQ", "2.5,3.0,3.5").split(","))
START_BELOW_DB = 3.0           # the ladder starts this far below the small-signal drive for 5 dBm
STEP_DB = 1.0
MOST_RUNS = 20
HEADER = ["corner", "place", "load_line_ohm", "feed_nh", "series_nh", "iq_ma", "iref_ua", "code", "iq_trimmed_ma",
          "gain_db", "p1db_dbm", "drain_eff_pct", "supply_mw", "vddpa_ma", "hd3_dbc", "transients"]

# HAND DESIGN OF THE MATCH
# The arm is a series coil from each drain to OUTC, so each drain sees Z = R_arm + j X_arm + 2 Z_OUTC, and its load
# line is abs(Z)^2 / Re Z. Z_OUTC is the feed coil, whose cold end returns through the VDDPA snubber, beside the
# series coil, the DC block and 50 ohm. The parallel reactance abs(Z)^2 / Im Z is held at the 8 dBm mode's, which
# resonates the drain's own capacitance, so only the load line moves.
OMEGA = 2 * math.pi * CARRIER
COIL_Q = 15.0
ARM_H, ARM_OHM = 11.0e-9, 11.29
SNUBBER = 4.0 + 1 / (1j * OMEGA * 80e-12)
BLOCK_F = 7.0e-12
MAIN_FEED_H = 8.28e-9


def coil(inductance):
    return complex(OMEGA * inductance / COIL_Q, OMEGA * inductance)


def z_outc(feed_h, series_h, lead_h=0.0):
    """Impedance that the match presents at OUTC, with an RF lead of lead_h ahead of the 50 ohm load."""
    feed = coil(feed_h) + SNUBBER
    series = (coil(series_h) if series_h > 0 else 0) + 1 / (1j * OMEGA * BLOCK_F) + 1j * OMEGA * lead_h + 50
    return 1 / (1 / feed + 1 / series)


def drain_load(outc):
    """(load line, parallel reactance) at each drain, in ohm."""
    z = ARM_OHM + 1j * OMEGA * ARM_H + 2 * outc
    return abs(z) ** 2 / z.real, abs(z) ** 2 / z.imag


def main_reactance():
    """The 8 dBm mode's parallel reactance at the drain: 8.28 nH of feed coil and the DC block alone."""
    outc = 1 / (1 / (coil(MAIN_FEED_H) + SNUBBER) + 1 / (1 / (1j * OMEGA * BLOCK_F) + 50))
    return drain_load(outc)[1]


def coils_for(load_line_ohm):
    """(feed, series) inductance in H that give this load line at the 8 dBm mode's parallel reactance."""
    goal = np.array([load_line_ohm, main_reactance()])
    x = np.array([7.0, 1.5])               # nH
    for _ in range(40):
        def f(values):
            return np.array(drain_load(z_outc(values[0] * 1e-9, values[1] * 1e-9))) - goal
        now = f(x)
        jacobian = np.column_stack([(f(x + step) - now) / 1e-4 for step in np.eye(2) * 1e-4])
        x = x - np.linalg.solve(jacobian, now)
        if np.max(np.abs(now)) < 1e-6:
            break
    if np.max(np.abs(f(x))) > 1e-3 or np.any(x <= 0):
        raise measure.MeasurementError(f"no pair of coils gives a {load_line_ohm:g} ohm load line")
    return x[0] * 1e-9, x[1] * 1e-9


def variant(netlist_text, feed_h, series_h):
    """The netlist with pa_match_5dbm's feed and series coils and their loss resistors (Q 15) set."""
    block = re.search(r"(?ims)^\.subckt\s+pa_match_5dbm\s.*?^\.ends\b", netlist_text)
    if not block:
        raise testbench.SimulationError("the netlist has no pa_match_5dbm")
    text = block[0]
    for name, value, spice in (("L1", feed_h, f"{feed_h * 1e9:.4f}n"), ("R1_loss", feed_h, f"{OMEGA * feed_h / COIL_Q:.4f}"),
                               ("L2", series_h, f"{series_h * 1e9:.4f}n"), ("R2_loss", series_h, f"{OMEGA * series_h / COIL_Q:.4f}")):
        text, count = re.subn(rf"(?im)^({name}\s+\S+\s+\S+\s+)\S+", rf"\g<1>{spice}", text)
        if count != 1:
            raise testbench.SimulationError(f"pa_match_5dbm has {count} lines {name}")
    return netlist_text.replace(block[0], text)


# ONE POINT
def ladder(setup, code, packaged, prefix):
    """Gain reference, then runs 1 dB apart until the gain has fallen 1 dB and the output passed 5 dBm."""
    runs = {}

    def at(drive):
        found = large_signal.point(setup, drive, code, runs, packaged=packaged)
        return found

    reference = at(large_signal.REFERENCE_DRIVE_DBM)
    gain = reference["pout_dbm"] - large_signal.REFERENCE_DRIVE_DBM
    drive = MODE.target_dbm - gain - START_BELOW_DB
    steps = []

    def compressed(found):
        return gain - (found["pout_dbm"] - found["drive_dbm"]) >= 1.0

    while True:
        found = at(drive)
        steps.append(found)
        if compressed(found) and found["pout_dbm"] >= MODE.target_dbm:
            break
        if len(runs) >= MOST_RUNS:
            raise measure.MeasurementError(f"{prefix}: no 1 dB of compression after {len(runs)} runs, "
                                           f"{found['pout_dbm']:.3g} dBm at {drive:.4g} dBm drive")
        # 1 dB steps up to the mode's output, then 2 dB steps, since cells toward class B expand before they compress
        drive += STEP_DB if found["pout_dbm"] < MODE.target_dbm + 1 else 2 * STEP_DB
    if len(steps) > 1 and steps[-1]["drive_dbm"] - steps[-2]["drive_dbm"] > STEP_DB + 1e-9:
        # one run between the last two, so that the bracket of compression is 1 dB wide
        steps.insert(-1, at(steps[-1]["drive_dbm"] - STEP_DB))
    if steps[0]["pout_dbm"] > MODE.target_dbm:
        raise measure.MeasurementError(f"{prefix}: the first run already gives {steps[0]['pout_dbm']:.3g} dBm")
    p1db = None
    for low, high in zip(steps, steps[1:]):
        if compressed(high):
            p1db = measure.compression_point([low["drive_dbm"], high["drive_dbm"]], [low["pout_dbm"], high["pout_dbm"]], gain)
            break
    if p1db is None:
        raise measure.MeasurementError(f"{prefix}: the first run is already 1 dB compressed")
    outputs = [found["pout_dbm"] for found in steps]
    at5 = {}
    for low, high in zip(steps, steps[1:]):
        if low["pout_dbm"] <= MODE.target_dbm <= high["pout_dbm"]:
            pair = [low["pout_dbm"], high["pout_dbm"]]
            at5 = {name: measure.interpolate_at(MODE.target_dbm, pair, [low[name], high[name]])
                   for name in ("drain_eff_pct", "supply_mw", "hd3_dbc", "vddpa_ma")}
            break
    if not at5:
        raise measure.MeasurementError(f"{prefix}: 5 dBm is not bracketed ({min(outputs):.3g} to {max(outputs):.3g} dBm)")
    return {"gain_db": gain, "p1db_dbm": p1db, **at5, "transients": len(runs)}


def sweep(setup):
    base = setup.netlist.read_text()
    rows = []
    for load_line in LOAD_LINES_OHM:
        feed, series = coils_for(load_line)
        path = setup.folder / f"cells_{load_line:.0f}.spice"
        path.write_text(variant(base, feed, series))
        for iq in IQ_MA:
            point = testbench.Setup(setup.header, path, setup.folder, setup.vdd, setup.vddd, setup.corner, setup.mode,
                                    iref_a=modes.NOMINAL_IREF_A * iq / modes.NOMINAL_IQ_MA)
            reading = testbench.idle_current_ma(point, trim.MIDSCALE, 27.0, name=f"reading_{load_line:.0f}_{iq:g}")
            code = trim.trim_code(reading, iq)
            trimmed = testbench.idle_current_ma(point, code, name=f"trimmed_{load_line:.0f}_{iq:g}")
            for place, packaged in (("pads", False), ("package", True)):
                prefix = f"{setup.corner} {place} {load_line:.0f} ohm {iq:g} mA"
                found = ladder(point, code, packaged, prefix)
                row = {"corner": setup.corner, "place": place, "load_line_ohm": load_line, "feed_nh": feed * 1e9,
                       "series_nh": series * 1e9, "iq_ma": iq, "iref_ua": point.iref_a * 1e6, "code": code,
                       "iq_trimmed_ma": trimmed, **found}
                print(f"# {prefix}: gain {found['gain_db']:.2f} dB, P1dB {found['p1db_dbm']:.2f} dBm, at 5 dBm "
                      f"{found['drain_eff_pct']:.2f} %, {found['supply_mw']:.2f} mW, VDDPA {found['vddpa_ma']:.3f} mA",
                      flush=True)
                rows.append(row)
    return rows


def main():
    setup = testbench.Setup.from_environment()
    if setup.mode is not MODE:
        raise testbench.SimulationError(f"the sweep runs in the 5 dBm mode, not {setup.mode.name}")
    rows = sweep(setup)
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / f"{setup.corner}{os.environ.get('MODE_SWEEP_TAG', '')}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, HEADER)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})
    print(f"points = {len(rows)}")


# THE TABLE
def read_rows(folder):
    rows = []
    files = sorted(Path(folder).glob("*.csv"))
    if not files:
        raise ValueError(f"{folder} holds no corner's csv")
    for path in files:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != HEADER:
                raise ValueError(f"{path}:1 is not the header {','.join(HEADER)}")
            for number, row in enumerate(reader, 2):
                try:
                    rows.append({name: (value if name in ("corner", "place") else float(value)) for name, value in row.items()})
                except (TypeError, ValueError):
                    raise ValueError(f"{path}:{number} holds a field that is not a number") from None
    return rows


def table(rows):
    header = ["Corner", "Place", "Load line (ohm)", "Iq (mA)", "Code", "Gain (dB)", "P1dB (dBm)",
              "Drain eff. at 5 dBm (%)", "Supply at 5 dBm (mW)", "VDDPA at 5 dBm (mA)"]
    lines = [[row["corner"], row["place"], f"{row['load_line_ohm']:.0f}", f"{row['iq_ma']:.2f}", f"{row['code']:.0f}",
              f"{row['gain_db']:.2f}", f"{row['p1db_dbm']:.2f}", f"{row['drain_eff_pct']:.2f}", f"{row['supply_mw']:.2f}",
              f"{row['vddpa_ma']:.3f}"]
             for row in sorted(rows, key=lambda row: (row["load_line_ohm"], row["iq_ma"], row["place"], row["corner"]))]
    return list_table("5 dBm mode sweep: transients of the whole PA (make mode-sweep)", header, lines)


def summary(rows):
    """Each point's least P1dB and least efficiency over corners and places, and its VDDPA current at tt."""
    points = sorted({(row["load_line_ohm"], row["iq_ma"]) for row in rows})
    header = ["Load line (ohm)", "Iq (mA)", "Least P1dB (dBm)", "Least gain (dB)", "Least drain eff. (%)",
              "Drain eff. at tt, pads (%)", "VDDPA at 5 dBm, tt, pads (mA)", "Supply at 5 dBm, tt, pads (mW)"]
    lines = []
    for load_line, iq in points:
        mine = [row for row in rows if (row["load_line_ohm"], row["iq_ma"]) == (load_line, iq)]
        worst_p1db = min(mine, key=lambda row: row["p1db_dbm"])
        worst_eff = min(mine, key=lambda row: row["drain_eff_pct"])
        typical = [row for row in mine if row["corner"] == "tt" and row["place"] == "pads"]
        lines.append([f"{load_line:.0f}", f"{iq:.2f}", f"{worst_p1db['p1db_dbm']:.2f} ({worst_p1db['corner']}, {worst_p1db['place']})",
                      f"{min(row['gain_db'] for row in mine):.2f}",
                      f"{worst_eff['drain_eff_pct']:.2f} ({worst_eff['corner']}, {worst_eff['place']})",
                      *( [f"{typical[0]['drain_eff_pct']:.2f}", f"{typical[0]['vddpa_ma']:.3f}", f"{typical[0]['supply_mw']:.2f}"]
                         if typical else ["not run"] * 3)])
    return list_table("5 dBm mode sweep, worst over the corners run, at the pads and in the package", header, lines)


def write_table(folder=OUT, out=None):
    rows = read_rows(folder)
    text = summary(rows) + "\n" + table(rows)
    (Path(folder) / "table.rst").write_text(text)
    if out:
        files = ", ".join(path.name for path in sorted(Path(folder).glob("*.csv")))
        Path(out).write_text("5 dBm mode sweep\n================\n\n"
                             f".. Generated by python3 -m studies.mode_sweep --table --out {out} from {files} in "
                             f"{Path(folder).relative_to(testbench.ROOT) if Path(folder).is_absolute() else folder}. "
                             "Do not edit by hand.\n\n"
                             "Transients of the whole PA with the extracted core, at the pads and in the integration "
                             "environment, each point trimmed at 27 C to its quiescent current with IREF scaled to it. "
                             "The load line is the hand design's at the pads (studies/mode_sweep.py). The design, the "
                             "runs and the choice are in doc/corners.rst (5 dBm mode sweep).\n\n" + text)
    return text


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", action="store_true", help="gather the corners' csv into build/mode_sweep/table.rst")
    parser.add_argument("--out", help="also write the tables as a document")
    arguments = parser.parse_args()
    if arguments.table:
        try:
            print(write_table(out=arguments.out))
        except ValueError as error:
            sys.exit(f"mode_sweep: {error}")
    else:
        report.run("mode_sweep", main)
