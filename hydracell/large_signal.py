
import numpy as np

from hydracell import measure, report, testbench, trim
from hydracell.testbench import CARRIER, Run

TARGET_DBM = 8.0
REFERENCE_DRIVE_DBM = -30.0
SEARCH_RUNS = 4
LADDER_STEP_DB = 2.0
LADDER_RUNS = 6                # coarse steps and the refining point, past the plan points
PERIODS = 10
SETTLE = 40e-9
KICK_VECTORS = ["v(rfout)", "i(vpa)", "i(vdd_d)", "v(d1)", "v(d2)", "i(vsd1)", "i(vsd2)"]


def point(setup, drive_dbm, code, runs, kick=False):
    """Fundamental output, supply powers, HD3 and drain power at one drive level; transients are reused."""
    key = (round(drive_dbm, 3), kick)
    if key in runs:
        return runs[key]
    stop = SETTLE + PERIODS / CARRIER
    run = Run(f"drive_{len(runs):02d}" + "_kick" * kick, code=code, drive_dbm=drive_dbm, vectors=KICK_VECTORS,
              stop=stop + (PERIODS + 2) / CARRIER if kick else stop, kick=stop if kick else None)
    table = testbench.simulate(setup, run)
    time = table[:, 0]
    if kick:
        keep = time <= stop + 1e-15
        decay = measure.decay_ratio(time, table[:, 4] - table[:, 5], stop, CARRIER, PERIODS)
        after = (time >= stop) & (time <= stop + 2 / CARRIER)
        print(f"odd_kick_peak_v = {np.max(np.abs(table[after, 4] - table[after, 5])):.6g}")
        table, time = table[keep], time[keep]
    start, end = measure.window(time, PERIODS, CARRIER)
    output = measure.phasor(time, table[:, 1], CARRIER)
    third = measure.phasor(time, table[:, 1], CARRIER, 3)
    cells_w = -measure.average(time, table[:, 2], start, end) * setup.vdd
    driver_w = -measure.average(time, table[:, 3], start, end) * setup.vddd
    drains_w = sum(0.5 * (measure.phasor(time, table[:, 4 + side], CARRIER)
                          * np.conj(measure.phasor(time, table[:, 6 + side], CARRIER))).real for side in (0, 1))
    out_w = abs(output) ** 2 / (2 * 50.0)
    found = {"drive_dbm": drive_dbm, "pout_dbm": measure.dbm(out_w), "hd3_dbc": measure.load_power_dbm(third, 50) - measure.dbm(out_w),
             "drain_eff_pct": 100 * out_w / cells_w, "supply_mw": (cells_w + driver_w) * 1e3,
             "output_loss_db": 10 * np.log10(drains_w / out_w) if drains_w > 0 else float("nan")}
    if kick:
        found["odd_decay"] = decay
    runs[key] = found
    print(f"# {run.name}: drive {drive_dbm:.3f} dBm, output {found['pout_dbm']:.3f} dBm, drain efficiency "
          f"{found['drain_eff_pct']:.2f} %, supply {found['supply_mw']:.2f} mW, HD3 {found['hd3_dbc']:.1f} dBc", flush=True)
    return found


def search_drive(setup, code, runs, gain_db):
    """Drive for 8 dBm output by a secant search on transistors, at most SEARCH_RUNS transients."""
    first = TARGET_DBM - gain_db + 0.5
    tried = [point(setup, first, code, runs)]
    second = first + TARGET_DBM - tried[0]["pout_dbm"]
    tried.append(point(setup, second, code, runs))
    while len(tried) < SEARCH_RUNS and abs(tried[-1]["pout_dbm"] - TARGET_DBM) > 0.02:
        a, b = tried[-2], tried[-1]
        guess = measure.secant(a["drive_dbm"], a["pout_dbm"], b["drive_dbm"], b["pout_dbm"], TARGET_DBM)
        tried.append(point(setup, guess, code, runs))
    ordered = sorted(tried, key=lambda found: found["drive_dbm"])
    drives = [found["drive_dbm"] for found in ordered]
    outputs = [found["pout_dbm"] for found in ordered]
    try:
        return measure.interpolate_at(TARGET_DBM, outputs, drives)
    except measure.MeasurementError:
        return tried[-1]["drive_dbm"]


def bracket_compression(plan, gain, measure_at):
    """P1dB interpolated between two runs at most 1 dB of drive apart, from at most LADDER_RUNS more transients."""
    ladder = sorted(plan, key=lambda found: found["drive_dbm"])

    def compression(found):
        return gain - (found["pout_dbm"] - found["drive_dbm"])

    def bracket():
        for low, high in zip(ladder, ladder[1:]):
            if compression(low) <= 1.0 <= compression(high):
                return low, high
        return None

    # COARSE STEPS
    # Step away from the plan points on the side where 1 dB lies, so the interpolation never spans the gap to the
    # gain reference. One run is held back for the refining point.
    below = compression(ladder[0]) >= 1.0
    added = 0
    while bracket() is None:
        edge = ladder[0] if below else ladder[-1]
        if added == LADDER_RUNS - 1:
            raise measure.MeasurementError(
                f"1 dB of compression is not reached within {added} ladder transients: {compression(edge):.3g} dB "
                f"at {edge['drive_dbm']:.4g} dBm drive, {edge['pout_dbm']:.4g} dBm out")
        found = measure_at(edge["drive_dbm"] + (-LADDER_STEP_DB if below else LADDER_STEP_DB))
        ladder = [found] + ladder if below else ladder + [found]
        added += 1

    # REFINING POINT
    low, high = bracket()
    if high["drive_dbm"] - low["drive_dbm"] > 1.0 + 1e-6:
        ladder.append(measure_at(0.5 * (low["drive_dbm"] + high["drive_dbm"])))
        ladder.sort(key=lambda found: found["drive_dbm"])
        low, high = bracket()

    print(f"p1db_drive_span_db = {high['drive_dbm'] - low['drive_dbm']:.6g}")
    return measure.compression_point([low["drive_dbm"], high["drive_dbm"]], [low["pout_dbm"], high["pout_dbm"]], gain)


def main():
    setup = testbench.Setup.from_environment()

    # TRIM AT 27 C
    reading = testbench.idle_current_ma(setup, testbench.NOMINAL_CODE, temperature=27, name="trim_reading")
    code = trim.trim_code(reading)
    print(f"iq_midscale_ma = {reading:.6g}")
    print(f"trim_code = {code}")

    # GAIN REFERENCE AND 8 DBM DRIVE
    runs = {}
    reference = point(setup, REFERENCE_DRIVE_DBM, code, runs)
    gain = reference["pout_dbm"] - REFERENCE_DRIVE_DBM
    print("# the 8 dBm drive comes from a secant search on transistors, as no envelope model exists yet")
    drive8 = search_drive(setup, code, runs, gain)
    print(f"drive_8dbm_dbm = {drive8:.6g}")

    # PLAN POINTS
    chosen = [point(setup, drive8 - 1, code, runs), point(setup, drive8, code, runs, kick=True), point(setup, drive8 + 1, code, runs)]
    outputs = [found["pout_dbm"] for found in chosen]
    for name in ("drain_eff_pct", "supply_mw", "hd3_dbc", "output_loss_db"):
        print(f"{name} = {measure.interpolate_at(TARGET_DBM, outputs, [found[name] for found in chosen]):.6g}")
    print(f"odd_decay = {chosen[1]['odd_decay']:.6g}")

    # COMPRESSION
    p1db = bracket_compression(chosen, gain, lambda drive: point(setup, drive, code, runs))
    print(f"gain_reference_db = {gain:.6g}")
    print(f"p1db_dbm = {p1db:.6g}")
    print(f"transients = {len(runs) + 1}")


if __name__ == "__main__":
    report.run("large_signal", main)
