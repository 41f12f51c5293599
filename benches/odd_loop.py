import os
from pathlib import Path

import numpy as np

from benches import measure, report

# Port impedances of the splitter at the gates and of the combiner at the drains. The loop-gain figure moves with
# the reference, so it is fixed here and nowhere else, and the damping of the odd mode is read from the margin.
REFERENCE_OHM = {"gate": 150.0, "drain": 450.0}
CODES = (16, 31)


def plane_impedances(table):
    """(frequency, [(z_network, z_core) at each pin]) from an antiphase injection of 1 A and -1 A at one plane."""
    frequency = table[:, 0]
    sides = []
    for side, injected in ((0, 1.0), (1, -1.0)):
        voltage = table[:, 1 + 4 * side] + 1j * table[:, 2 + 4 * side]
        into_network = table[:, 3 + 4 * side] + 1j * table[:, 4 + 4 * side]
        into_core = injected - into_network
        if np.any(np.abs(into_network) == 0) or np.any(np.abs(into_core) == 0):
            raise measure.MeasurementError("a plane carries no current on one side")
        sides.append((voltage / into_network, voltage / into_core))
    return frequency, sides


def plane_loops(table, reference):
    """Loop gain seen at each of the two pins of one plane."""
    frequency, sides = plane_impedances(table)
    return frequency, [measure.loop_gain(z_network, z_core, reference) for z_network, z_core in sides]


def figures(folder):
    found, worst, least = {}, (-1.0, 0), {}
    for plane, reference in REFERENCE_OHM.items():
        for code in CODES:
            frequency, sides = plane_impedances(measure.read_wrdata(folder / f"{plane}_{code}.txt", 9))
            for side, (z_network, z_core) in enumerate(sides, 1):
                loop = measure.loop_gain(z_network, z_core, reference)
                figure, crossings = measure.odd_loop_figure(frequency, loop)
                found[f"loop_gain_{plane}{side}_{code}"] = figure
                found[f"crossings_{plane}{side}_{code}"] = crossings
                worst = max(worst, (figure, crossings))
                margin, where = measure.odd_margin_deg(frequency, z_network, z_core)[:2]
                least[plane] = min(least.get(plane, (np.inf, None)), (margin, where), key=lambda entry: entry[0])
    found["loop_gain_max"], found["crossings"] = worst

    # REFERENCE-FREE MARGIN
    for plane, (margin, where) in least.items():
        found[f"odd_margin_{plane}_deg"] = margin
        if where is not None:
            found[f"odd_margin_{plane}_ghz"] = where / 1e9
    margin, where = min(least.values(), key=lambda entry: entry[0])
    found["odd_margin_deg"] = margin
    if where is not None:
        found["odd_margin_ghz"] = where / 1e9
    return found


def main():
    report.figures(figures(Path(os.environ.get("SIGNOFF_DIR", "."))))


if __name__ == "__main__":
    report.run("odd_loop", main)
