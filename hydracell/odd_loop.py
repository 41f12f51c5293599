import os
from pathlib import Path

import numpy as np

from hydracell import measure, report

# Port impedances of the splitter at the gates and of the combiner at the drains
REFERENCE_OHM = {"gate": 150.0, "drain": 450.0}
CODES = (16, 31)


def plane_loops(table, reference):
    """Loop gain seen at each of the two pins of one plane, from an antiphase injection of 1 A and -1 A."""
    frequency = table[:, 0]
    loops = []
    for side, injected in ((0, 1.0), (1, -1.0)):
        voltage = table[:, 1 + 4 * side] + 1j * table[:, 2 + 4 * side]
        into_network = table[:, 3 + 4 * side] + 1j * table[:, 4 + 4 * side]
        into_core = injected - into_network
        if np.any(np.abs(into_network) == 0) or np.any(np.abs(into_core) == 0):
            raise measure.MeasurementError("a plane carries no current on one side")
        loops.append(measure.loop_gain(voltage / into_network, voltage / into_core, reference))
    return frequency, loops


def figures(folder):
    found, worst = {}, (-1.0, 0)
    for plane, reference in REFERENCE_OHM.items():
        for code in CODES:
            frequency, loops = plane_loops(measure.read_wrdata(folder / f"{plane}_{code}.txt", 9), reference)
            for side, loop in enumerate(loops, 1):
                figure, crossings = measure.odd_loop_figure(frequency, loop)
                found[f"loop_gain_{plane}{side}_{code}"] = figure
                found[f"crossings_{plane}{side}_{code}"] = crossings
                worst = max(worst, (figure, crossings))
    found["loop_gain_max"], found["crossings"] = worst
    return found


def main():
    report.figures(figures(Path(os.environ.get("SIGNOFF_DIR", "."))))


if __name__ == "__main__":
    report.run("odd_loop", main)
