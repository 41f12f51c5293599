from pathlib import Path

import numpy as np

from benches import coils, measure, report, testbench
from hydracell import model, trim
from benches.testbench import CARRIER, Run

REFERENCE_DRIVE_DBM = -30.0
TABLE_OFFSETS_DB = (-14, -8, -4, -2, 0, 2, 4, 6, 8, 10)   # block levels about the small-signal guess of the target drive
TABLE_STEP_DB = 2.0
EXTRA_LEVELS = 2
GATE_SOURCE_FACTOR = 1.1       # the core's gate source loses about 6 % in its 5 ohm, so its top level covers the driver's
LADDER_STEP_DB = 1.0
LADDER_RUNS = 3                # past the model's P1dB drive
PACKAGE_LADDER_RUNS = 5        # the 5 dBm mode's P1dB in the package lies up to 4 dB of drive under the model's
MAPPED_SHIFT_DB = 6.0          # most that the package's start may move from the model's P1dB drive
PERIODS = 10
# Settling ahead of the measured periods, for the whole PA and the blocks alike. make settling shows every figure
# within its tolerance from 20 ns on at tt and ss_cold (doc/corners.rst, settling).
SETTLE = 20e-9
KICK_VECTORS = ["v(rfout)", "i(vpa)", "i(vdd_d)", "v(d1)", "v(d2)", "i(vsd1)", "i(vsd2)"]
PACKAGE_VECTORS = ["v(rfout)", "i(vpa)", "i(vdd_d)"]


def point(setup, drive_dbm, code, runs, kick=False, packaged=False):
    """Fundamental output, supply powers, HD3 and drain power at one drive level; transients are reused.

    In the integration environment the output is taken at the board's load and the supplies at the board, and the
    drains are not probed.
    """
    key = (round(drive_dbm, 3), kick)
    if key in runs:
        return runs[key]
    stop = SETTLE + PERIODS / CARRIER
    prefix = "package" if packaged else "drive"
    run = Run(f"{prefix}_{len(runs):02d}" + "_kick" * kick, code=code, drive_dbm=drive_dbm,
              vectors=PACKAGE_VECTORS if packaged else KICK_VECTORS,
              stop=stop + (PERIODS + 2) / CARRIER if kick else stop, kick=stop if kick else None, packaged=packaged)
    table = testbench.simulate(setup, run)
    time = table[:, 0]
    if kick:
        keep = time <= stop + 1e-15
        decay = measure.decay_ratio(time, table[:, 4] - table[:, 5], stop, CARRIER, PERIODS)
        after = (time >= stop) & (time <= stop + 2 / CARRIER)
        print(f"odd_kick_peak_v = {np.max(np.abs(table[after, 4] - table[after, 5])):.6g}")
        table, time = table[keep], time[keep]
    start, end = measure.window(time, PERIODS, CARRIER)
    output = measure.phasor(time, table[:, 1], CARRIER, periods=PERIODS)
    third = measure.phasor(time, table[:, 1], CARRIER, 3, PERIODS)
    cells_w = -measure.average(time, table[:, 2], start, end) * setup.vdd
    driver_w = -measure.average(time, table[:, 3], start, end) * setup.vddd
    out_w = abs(output) ** 2 / (2 * 50.0)
    found = {"drive_dbm": drive_dbm, "pout_dbm": measure.dbm(out_w), "hd3_dbc": measure.load_power_dbm(third, 50) - measure.dbm(out_w),
             "drain_eff_pct": 100 * out_w / cells_w, "supply_mw": (cells_w + driver_w) * 1e3,
             "vddpa_ma": cells_w / setup.vdd * 1e3}
    if not packaged:
        drains_w = sum(0.5 * (measure.phasor(time, table[:, 4 + side], CARRIER, periods=PERIODS)
                              * np.conj(measure.phasor(time, table[:, 6 + side], CARRIER, periods=PERIODS))).real for side in (0, 1))
        found["output_loss_db"] = 10 * np.log10(drains_w / out_w) if drains_w > 0 else float("nan")
    if kick:
        found["odd_decay"] = decay
    runs[key] = found
    print(f"# {run.name}: drive {drive_dbm:.3f} dBm, output {found['pout_dbm']:.3f} dBm, drain efficiency "
          f"{found['drain_eff_pct']:.2f} %, supply {found['supply_mw']:.2f} mW, HD3 {found['hd3_dbc']:.1f} dBc", flush=True)
    return found


def front_point(setup, drive_dbm, code, name):
    """Incident wave at RFIN and the mean gate phasor, driver and splitter into the core."""
    run = Run(name, code=code, drive_dbm=drive_dbm, block="front", vectors=["v(src)", "v(g1)", "v(g2)"],
              stop=SETTLE + PERIODS / CARRIER)
    table = testbench.simulate(setup, run)
    incident, gate1, gate2 = (measure.phasor(table[:, 0], table[:, column], CARRIER, periods=PERIODS) for column in (1, 2, 3))
    return incident / 2, (gate1 + gate2) / 2


def back_point(setup, source_peak, code, name):
    """Mean gate phasor and the output phasor, core with combiner and match driven at its gates."""
    run = Run(name, code=code, gate_peak=source_peak, block="back", vectors=["v(g1)", "v(g2)", "v(rfout)"],
              stop=SETTLE + PERIODS / CARRIER)
    table = testbench.simulate(setup, run)
    gate1, gate2, output = (measure.phasor(table[:, 0], table[:, column], CARRIER, periods=PERIODS) for column in (1, 2, 3))
    return (gate1 + gate2) / 2, output


def stage(name, inputs, outputs):
    """A model stage from phasor pairs, each response referred to an input of phase 0."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    return model.Stage(name, np.abs(inputs), outputs * np.abs(inputs) / inputs)


def characterise(setup, code, first_guess_dbm):
    """The envelope model from block transients, with levels added above the tables until 1 dB is inside."""
    front_pairs, back_pairs = [], []

    def add(drive_dbm):
        index = len(front_pairs)
        incident, gate = front_point(setup, drive_dbm, code, f"front_{index:02d}")
        front_pairs.append((incident, gate))
        back_pairs.append(back_point(setup, GATE_SOURCE_FACTOR * abs(gate), code, f"back_{index:02d}"))
        print(f"# table level {index}: drive {drive_dbm:.3f} dBm, gate {abs(gate):.4g} V peak, "
              f"core output {model.load_dbm(back_pairs[-1][1]):.3f} dBm at gate {abs(back_pairs[-1][0]):.4g} V", flush=True)

    for offset in TABLE_OFFSETS_DB:
        add(first_guess_dbm + offset)
    for extra in range(EXTRA_LEVELS + 1):
        envelope = model.EnvelopeModel(stage("driver and splitter", *zip(*front_pairs)), stage("core and output", *zip(*back_pairs)))
        try:
            envelope.compression()
            return envelope, len(front_pairs)
        except model.ModelError as error:
            if extra == EXTRA_LEVELS:
                raise measure.MeasurementError(f"the model's tables hold no 1 dB point after {EXTRA_LEVELS} added levels: {error}")
            print(f"# {error}; a level is added", flush=True)
            add(first_guess_dbm + TABLE_OFFSETS_DB[-1] + TABLE_STEP_DB * (extra + 1))


def ladder(points, start, value, target, measure_at, limit=LADDER_RUNS):
    """Two runs at most 1 dB of drive apart whose value brackets target, from at most limit more.

    value rises with drive. The ladder steps 1 dB at a time from start towards the side where target lies.
    """
    runs = sorted(points + [start], key=lambda found: found["drive_dbm"])

    def bracket():
        for low, high in zip(runs, runs[1:]):
            if value(low) <= target <= value(high) and high["drive_dbm"] - low["drive_dbm"] <= 1.0 + 1e-6:
                return low, high
        return None

    current = start
    for added in range(limit + 1):
        found = bracket()
        if found:
            return found
        if added == limit:
            raise measure.MeasurementError(
                f"{target:g} is not bracketed within 1 dB of drive after {added} ladder transients: "
                f"{value(current):.4g} at {current['drive_dbm']:.4g} dBm drive, {current['pout_dbm']:.4g} dBm out")
        step = LADDER_STEP_DB if value(current) < target else -LADDER_STEP_DB
        current = measure_at(current["drive_dbm"] + step)
        runs = sorted(runs + [current], key=lambda found: found["drive_dbm"])


def bracket_compression(points, start, gain, measure_at, name="p1db_drive_span_db", limit=LADDER_RUNS):
    """P1dB interpolated between two transistor runs at most 1 dB of drive apart, from at most limit more.

    The ladder starts at the run at the model's P1dB drive and steps 1 dB at a time towards the side where 1 dB
    of compression lies.
    """
    low, high = ladder(points, start, lambda found: gain - (found["pout_dbm"] - found["drive_dbm"]), 1.0, measure_at,
                       limit)
    print(f"{name} = {high['drive_dbm'] - low['drive_dbm']:.6g}")
    return measure.compression_point([low["drive_dbm"], high["drive_dbm"]], [low["pout_dbm"], high["pout_dbm"]], gain)


def mapped_start(envelope, runs, gain, fallback):
    """The model's P1dB drive, moved by the drive that the package shifts the compression curve.

    The highest package run's compression is found on the die-level model's curve, and the model's P1dB drive
    moves by the difference of the two drives, at most MAPPED_SHIFT_DB. A run compressed too little to place on
    the curve, or past 1 dB, leaves fallback.
    """
    if not runs:
        return fallback
    top = max(runs, key=lambda found: found["drive_dbm"])
    compression = gain - (top["pout_dbm"] - top["drive_dbm"])
    if not 0.05 <= compression < 1.0:
        return fallback
    try:
        drive, _ = envelope.compression(compression)
    except model.ModelError:
        return fallback
    shift = drive - top["drive_dbm"]
    return float(fallback - np.clip(shift, -MAPPED_SHIFT_DB, MAPPED_SHIFT_DB))


def integration(setup, code, envelope, drive_target, p1db_drive):
    """P1dB and the figures at the mode's output in the integration environment, from transients of the whole PA.

    The ladder for the mode's output starts at the die-level model's drive for it. The ladder for 1 dB of compression
    starts at the model's P1dB drive, moved by the shift of the compression curve that the package's runs show.
    """
    runs = {}

    def measure_at(drive):
        return point(setup, drive, code, runs, packaged=True)

    gain = measure_at(REFERENCE_DRIVE_DBM)["pout_dbm"] - REFERENCE_DRIVE_DBM
    print(f"package_gain_reference_db = {gain:.6g}")
    target = setup.mode.target_dbm
    low, high = ladder([], measure_at(drive_target), lambda found: found["pout_dbm"], target, measure_at)
    outputs = [low["pout_dbm"], high["pout_dbm"]]
    for name in ("drain_eff_pct", "supply_mw", "hd3_dbc"):
        print(f"package_{name} = {measure.interpolate_at(target, outputs, [low[name], high[name]]):.6g}")
    done = [found for key, found in runs.items() if key[0] != round(REFERENCE_DRIVE_DBM, 3)]
    start = mapped_start(envelope, done, gain, p1db_drive)
    print(f"package_p1db_start_dbm = {start:.6g}")
    p1db = bracket_compression(done, measure_at(start), gain, measure_at, "package_p1db_drive_span_db",
                               PACKAGE_LADDER_RUNS)
    print(f"package_p1db_dbm = {p1db:.6g}")
    print(f"package_transients = {len(runs)}")


def write_records(folder, envelope, low_dbm, runs):
    """The model's curve and the transistor points, for the datasheet's plots."""
    drives, outputs, phases = envelope.sweep(low_dbm, step=0.25)
    with open(Path(folder) / "model_curve.csv", "w") as handle:
        handle.write("drive_dbm,pout_dbm,gain_db,phase_deg\n")
        for drive, output, phase in zip(drives, outputs, np.degrees(phases)):
            handle.write(f"{drive:.4f},{output:.4f},{output - drive:.4f},{phase:.3f}\n")
    with open(Path(folder) / "transistor_points.csv", "w") as handle:
        handle.write("drive_dbm,pout_dbm,gain_db,drain_eff_pct,supply_mw,hd3_dbc\n")
        for found in sorted(runs.values(), key=lambda found: found["drive_dbm"]):
            handle.write(f"{found['drive_dbm']:.4f},{found['pout_dbm']:.4f},{found['pout_dbm'] - found['drive_dbm']:.4f},"
                         f"{found['drain_eff_pct']:.3f},{found['supply_mw']:.3f},{found['hd3_dbc']:.2f}\n")


def main():
    setup = testbench.Setup.from_environment()

    target = setup.mode.target_dbm
    print(f"# mode {setup.mode.name}: {setup.mode.match}, output figures at {target:g} dBm, "
          f"quiescent current trimmed to {setup.mode.iq_ma:g} mA with IREF {setup.mode.iref_a * 1e6:g} uA")

    # TRIM AT 27 C
    reading = testbench.idle_current_ma(setup, testbench.NOMINAL_CODE, temperature=27, name="trim_reading")
    code = trim.trim_code(reading, setup.mode.iq_ma)
    print(f"iq_midscale_ma = {reading:.6g}")
    print(f"trim_code = {code}")

    # TRANSISTOR GAIN REFERENCE
    runs = {}
    reference = point(setup, REFERENCE_DRIVE_DBM, code, runs)
    gain = reference["pout_dbm"] - REFERENCE_DRIVE_DBM
    print(f"gain_reference_db = {gain:.6g}")

    # ENVELOPE MODEL FROM BLOCK TRANSIENTS
    first_guess = target - gain
    envelope, levels = characterise(setup, code, first_guess)
    drive_target = envelope.drive_for(target)
    p1db_drive, model_p1db = envelope.compression()
    small_phase = envelope.phase_deg(first_guess + TABLE_OFFSETS_DB[0] - 20)
    print("# figures named model_ come from the envelope model; the others from transistor transients of the whole PA")
    print(f"model_table_levels = {levels}")
    print(f"model_gain_db = {envelope.small_signal_gain_db:.6g}")
    print(f"model_drive_target_dbm = {drive_target:.6g}")
    print(f"model_p1db_drive_dbm = {p1db_drive:.6g}")
    print(f"model_p1db_dbm = {model_p1db:.6g}")
    print(f"model_am_pm_p1db_deg = {float((envelope.phase_deg(p1db_drive) - small_phase + 180) % 360 - 180):.6g}")

    # TRANSISTORS AT THE MODEL'S DRIVE FOR THE MODE'S OUTPUT
    chosen = [point(setup, drive_target - 1, code, runs), point(setup, drive_target, code, runs, kick=True),
              point(setup, drive_target + 1, code, runs)]
    at_target = chosen[1]
    compressed = gain - (at_target["pout_dbm"] - drive_target)
    print(f"pout_at_model_target_drive_dbm = {at_target['pout_dbm']:.6g}")
    print(f"compression_at_model_target_drive_db = {compressed:.6g}")
    if compressed >= 1.0 and model_p1db >= target:
        raise measure.MeasurementError(f"the transistors compress {compressed:.3g} dB at the model's {target:g} dBm drive "
                                       f"({drive_target:.4g} dBm), where the model puts P1dB at {model_p1db:.4g} dBm, so the "
                                       "model is not confirmed")
    outputs = [found["pout_dbm"] for found in chosen]
    for name in ("drain_eff_pct", "supply_mw", "hd3_dbc", "output_loss_db"):
        print(f"{name} = {measure.interpolate_at(target, outputs, [found[name] for found in chosen]):.6g}")
    print(f"odd_decay = {at_target['odd_decay']:.6g}")

    # MODEL AGAINST TRANSISTORS AT THE MODEL'S P1DB DRIVE
    at_p1db = point(setup, p1db_drive, code, runs)
    print(f"pout_at_model_p1db_drive_dbm = {at_p1db['pout_dbm']:.6g}")
    print(f"model_minus_transistor_db = {model_p1db - at_p1db['pout_dbm']:.6g}")
    print(f"model_error_db = {abs(model_p1db - at_p1db['pout_dbm']):.6g}")

    # TRANSISTOR P1DB
    p1db = bracket_compression(chosen, at_p1db, gain, lambda drive: point(setup, drive, code, runs))
    print(f"p1db_dbm = {p1db:.6g}")
    print(f"transients = {len(runs) + 1 + 2 * levels}")
    write_records(setup.folder, envelope, first_guess + TABLE_OFFSETS_DB[0], runs)

    # INTEGRATION ENVIRONMENT
    if coils.has_self_capacitance(setup.netlist.read_text()):
        resonance = "its self-resonance in the netlist"
    else:
        resonance = f"{coils.LEAST_SELF_RESONANCE:g} times the carrier"
    print("# figures named package_ come from transistor transients of the whole PA in the stated package, with every "
          f"coil at its carrier inductance and Q and resonating at {resonance}")
    integration(setup, code, envelope, drive_target, p1db_drive)


if __name__ == "__main__":
    report.run("large_signal", main)
