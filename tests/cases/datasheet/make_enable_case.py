from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STEP = 5e-9
OFF_EDGE, ON_EDGE, STOP, EDGE = 0.2e-6, 1.3e-6, 3.5e-6, 1e-9
EN_V = 1.8
IREF_A = -100e-6
OFF_A = {"vddpa": 0.2e-6, "vddd": 0.3e-6}
LEAK_V = 2e-3
PHASE = 0.7

# VDDPA and VDDD on (A), output amplitude on (V), time constants of copies a and b (s), hump of copy b
CORNERS = {"tt": (14e-3, 5e-3, 1.6, 120e-9, 250e-9, 0.15),
           "ss_hot": (12e-3, 4e-3, 1.3, 200e-9, 400e-9, 0.25)}


def rise(time, start, tau, hump=0.0):
    t = np.clip(time - start, 0, None) / tau
    return np.where(time < start, 0.0, 1 - np.exp(-t) + hump * t * np.exp(1 - t))


def fall(time, start, tau):
    return np.where(time < start, 1.0, np.exp(-np.clip(time - start, 0, None) / tau))


def quadrature(amplitude, phase):
    return amplitude / 2 * np.cos(phase), amplitude / 2 * np.sin(phase)


time = np.arange(0, STOP + STEP / 2, STEP)
en_a = np.interp(time, [0, OFF_EDGE, OFF_EDGE + EDGE, ON_EDGE, ON_EDGE + EDGE, STOP], [EN_V, EN_V, 0, 0, EN_V, EN_V])
en_b = np.interp(time, [0, ON_EDGE, ON_EDGE + EDGE, STOP], [0, 0, EN_V, EN_V])

for corner, (vddpa_on, vddd_on, amplitude_on, tau_a, tau_b, hump_b) in CORNERS.items():
    # COPY A
    on_a = rise(time, ON_EDGE, tau_a)
    vddpa_a = np.where(time < ON_EDGE, OFF_A["vddpa"] + (vddpa_on - OFF_A["vddpa"]) * fall(time, OFF_EDGE, 50e-9),
                       OFF_A["vddpa"] + (vddpa_on - OFF_A["vddpa"]) * on_a)
    vddd_a = np.where(time < ON_EDGE, OFF_A["vddd"] + (vddd_on - OFF_A["vddd"]) * fall(time, OFF_EDGE, 20e-9),
                      OFF_A["vddd"] + (vddd_on - OFF_A["vddd"]) * on_a)
    output_a = LEAK_V + (amplitude_on - LEAK_V) * np.where(time < ON_EDGE, fall(time, OFF_EDGE, 10e-9), on_a)

    # COPY B
    on_b = rise(time, ON_EDGE, tau_b, hump_b)
    vddpa_b = OFF_A["vddpa"] + (vddpa_on - OFF_A["vddpa"]) * on_b
    vddd_b = OFF_A["vddd"] + (vddd_on - OFF_A["vddd"]) * rise(time, ON_EDGE, tau_b)
    output_b = LEAK_V + (amplitude_on - LEAK_V) * rise(time, ON_EDGE, tau_b)

    columns = [time, *quadrature(output_a, PHASE), *quadrature(output_b, -PHASE), en_a, en_b,
               vddpa_a, vddd_a, vddpa_b, vddd_b, np.full_like(time, IREF_A)]
    path = HERE / "run/spec/enable" / corner / "enable.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.4g")
