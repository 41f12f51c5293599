"""Post-processing of benches/drain_load.sp: the load line at the drains, Z_OUTC and the network's loss.

With 1 A into each drain in phase, the arm carries I_arm (its coil's current) from the drain at V_d to OUTC at
V_outc, and the load sees V_load across 50 ohm:

    Z_arm     = V_d / I_arm                       the arm with everything behind it
    load line = abs(Z_arm)^2 / Re Z_arm           the resistance in parallel with the drain
    Z_OUTC    = V_outc / (I_arm1 + I_arm2)        what the match presents to the two arms
    arm loss  = P_drains / P_outc,  match loss = P_outc / P_load,  with P = Re(V conj(I)) / 2
"""
import os
import sys
from pathlib import Path

import numpy as np

from benches import measure, report

CARRIER = 2.45e9
LOAD_OHM = 50.0
VECTORS = ("d1", "d2", "outc", "i_arm1", "i_arm2", "load")
PLACES = ("", "package_")      # at the pads, then behind the RF lead
DRIVE_A = 1.0


def carrier_row(table):
    """The columns at 2.45 GHz as complex values, six a place: V(d1), V(d2), V(outc), I(arm1), I(arm2), V(load)."""
    rows = np.nonzero(np.isclose(table[:, 0], CARRIER, rtol=1e-6))[0]
    if len(rows) != 1:
        raise measure.MeasurementError(f"the sweep has {len(rows)} points at 2.45 GHz in place of one")
    row = table[rows[0]]
    values = [complex(row[3 * k + 1], row[3 * k + 2]) for k in range(len(row) // 3)]
    return [dict(zip(VECTORS, values[start:start + len(VECTORS)])) for start in range(0, len(values), len(VECTORS))]


def place_figures(found, prefix=""):
    arms = found["i_arm1"] + found["i_arm2"]
    if abs(found["i_arm1"]) == 0 or abs(arms) == 0 or abs(found["load"]) == 0:
        raise measure.MeasurementError(f"{prefix or 'pads'}: an arm or the load carries no current")
    figures = {}
    for side in (1, 2):
        z_arm = found[f"d{side}"] / found[f"i_arm{side}"]
        if z_arm.real <= 0:
            raise measure.MeasurementError(f"{prefix or 'pads'}: arm {side} reads {z_arm.real:.4g} ohm, not a load")
        figures[f"{prefix}drain_load{side}_ohm"] = abs(z_arm) ** 2 / z_arm.real
        figures[f"{prefix}drain_reactance{side}_ohm"] = abs(z_arm) ** 2 / z_arm.imag
    figures[f"{prefix}drain_load_ohm"] = max(figures[f"{prefix}drain_load1_ohm"], figures[f"{prefix}drain_load2_ohm"])
    z_outc = found["outc"] / arms
    figures[f"{prefix}z_outc_re_ohm"] = z_outc.real
    figures[f"{prefix}z_outc_im_ohm"] = z_outc.imag
    drains = 0.5 * sum((found[f"d{side}"] * np.conj(DRIVE_A)).real for side in (1, 2))
    outc = 0.5 * (found["outc"] * np.conj(arms)).real
    load = abs(found["load"]) ** 2 / (2 * LOAD_OHM)
    if not drains >= outc > 0 or not outc >= load:
        raise measure.MeasurementError(f"{prefix or 'pads'}: powers {drains:.4g}, {outc:.4g} and {load:.4g} W do not "
                                       "fall from the drains to the load")
    figures[f"{prefix}arm_loss_db"] = 10 * np.log10(drains / outc)
    figures[f"{prefix}match_loss_db"] = 10 * np.log10(outc / load)
    figures[f"{prefix}network_loss_db"] = 10 * np.log10(drains / load)
    return figures


def figures(table):
    places = carrier_row(table)
    if len(places) != len(PLACES) or table.shape[1] != 3 * len(VECTORS) * len(PLACES):
        raise measure.MeasurementError(f"the table has {table.shape[1]} columns, not {3 * len(VECTORS) * len(PLACES)}")
    found = {}
    for prefix, values in zip(PLACES, places):
        found.update(place_figures(values, prefix))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report.figures(figures(measure.read_wrdata(folder / "drain_load.txt", 3 * len(VECTORS) * len(PLACES))))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"drain_load: {error}")
