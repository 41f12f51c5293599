from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CORNERS = {"tt": (24.5, 15.0, 0.0), "ss_hot": (22.6, 13.5, -0.15)}  # gain dB, saturation dBm, transistor offset dB
IQ = {"tt": ((6.030, 6.062, 6.097), 18), "ss_hot": ((5.966, 6.004, 6.034), 17)}


def write_wrdata(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="% .6e")


def rapp(drive_dbm, gain_db, saturation_dbm):
    linear = 10 ** ((drive_dbm + gain_db) / 10)
    return 10 * np.log10(linear / np.sqrt(1 + (linear / 10 ** (saturation_dbm / 10)) ** 2))


# S-PARAMETERS
frequency = np.logspace(8, 10, 41)
for corner, (gain_db, _, _) in CORNERS.items():
    detune = 1.5 * (frequency / 2.45e9 - 2.45e9 / frequency)
    s21 = 10 ** (gain_db / 20) / (1 + 1j * detune)
    s11 = 0.3 * (1 + 1j * detune) / (1.5 + 1j * detune)
    s22 = 0.4 * np.exp(-1j * frequency / 2e9)
    s12 = 1e-3 * np.exp(1j * frequency / 3e9) / (1 + 1j * detune)
    columns = []
    for s in (s11, s12, s21, s22):
        columns += [frequency, s.real, s.imag]
    write_wrdata(HERE / "run/spec/sparam" / corner / "sparams.txt", columns)

# ODD-MODE PLANES
frequency = np.logspace(np.log10(0.08e9), np.log10(12e9), 41)
omega = 2 * np.pi * frequency
for folder, drain_ohm in (("run", 120.0), ("riso_removed", 8.0)):
    for plane, network, core in (("gate", 10.0 + 1j * omega * 6e-9, 60.0 + 1 / (1j * omega * 0.8e-12)),
                                 ("drain", 20.0 + 1j * omega * 10e-9, drain_ohm + 1 / (1j * omega * 1e-12))):
        columns = [frequency]
        for injected in (1.0, -1.0):
            voltage = injected / (1 / network + 1 / core)
            current = voltage / network
            columns += [voltage.real, voltage.imag, current.real, current.imag]
        write_wrdata(HERE / folder / "spec/odd_loop/tt" / f"{plane}_16.txt", columns)

# QUIESCENT CURRENT
for corner, (currents, code) in IQ.items():
    path = HERE / "run/spec/iq_trim" / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"iq_midscale_ma = 5.8\ntrim_code = {code}\niq_m20c_ma = {currents[0]}\niq_27c_ma = {currents[1]}\n"
                    f"iq_85c_ma = {currents[2]}\niq_error_pct = 1.6\n")

# LARGE SIGNAL
for corner, (gain_db, saturation_dbm, offset_db) in CORNERS.items():
    folder = HERE / "run/spec/large_signal" / corner
    folder.mkdir(parents=True, exist_ok=True)

    drive = np.arange(-20.0, 0.01, 0.25)
    pout = rapp(drive, gain_db, saturation_dbm)
    phase = 6.0 * 10 ** ((pout - saturation_dbm) / 10)
    lines = ["drive_dbm,pout_dbm,gain_db,phase_deg"]
    lines += [f"{d:.2f},{p:.4f},{p - d:.4f},{a:.4f}" for d, p, a in zip(drive, pout, phase)]
    (folder / "model_curve.csv").write_text("\n".join(lines) + "\n")

    drive = np.array([-16.5, -15.5, -14.5, -12.5, -10.5, -9.5])
    pout = rapp(drive, gain_db, saturation_dbm) + offset_db
    efficiency = 60 * np.sqrt(10 ** ((pout - saturation_dbm) / 10))
    supply_mw = 10 ** (pout / 10) / (efficiency / 100) + 4.0
    hd3 = -60.0 + 2 * (pout - 8.0)
    lines = ["drive_dbm,pout_dbm,gain_db,drain_eff_pct,supply_mw,hd3_dbc"]
    lines += [f"{d:.3f},{p:.4f},{p - d:.4f},{e:.3f},{s:.3f},{h:.2f}"
              for d, p, e, s, h in zip(drive, pout, efficiency, supply_mw, hd3)]
    (folder / "transistor_points.csv").write_text("\n".join(lines) + "\n")
