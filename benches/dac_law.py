import math
import re
import subprocess

from benches import measure, report, testbench
from hydracell import trim

CODES = range(trim.CODE_MAX + 1)
STOP = 200e-9
STEP = 0.5e-9
AVERAGE_FROM = 150e-9


def deck(setup):
    """One deck that runs the idle transient once for every code, at the corner's own temperature."""
    text = testbench.deck(setup, testbench.Run("dac_law", code=trim.MIDSCALE, stop=STOP, step=STEP, vectors=["i(vpa)"]))
    lines = [".control", "set num_threads=1", "set wr_singlescale"]
    for code in CODES:
        for bit, level in zip((4, 3, 2, 1, 0), trim.code_to_pins(code)):
            lines.append(f"alter vt{bit} dc={level * setup.vddd:g}")
        lines += [f"tran {STEP:g} {STOP:g} 0 {STEP:g}", f"wrdata code{code}.txt i(vpa)", "destroy all"]
    lines += [".endc", ".end", ""]
    return text[:text.index(".control")] + "\n".join(lines)


def simulate(setup):
    path = setup.folder / "dac_law.sp"
    path.write_text(deck(setup))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, capture_output=True, text=True)
    log = setup.folder / "dac_law.log"
    log.write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or trouble:
        raise testbench.SimulationError(f"dac_law: ngspice failed ({trouble[0].strip() if trouble else done.returncode}); "
                                        f"see {log}")


def idle_currents(folder):
    """Total VDDPA current of each code in mA, averaged over the end of its transient."""
    currents = []
    for code in CODES:
        table = measure.read_wrdata(folder / f"code{code}.txt", 2)
        currents.append(-measure.average(table[:, 0], table[:, 1], AVERAGE_FROM, STOP) * 1e3)
    return currents


def departures(currents):
    """Departure of each code's current from the trim law, in % of that code's current."""
    currents = list(currents)
    if len(currents) != len(CODES):
        raise measure.MeasurementError(f"{len(currents)} currents, not one for each of the {len(CODES)} codes")
    if not all(isinstance(current, (int, float)) and math.isfinite(current) and current > 0 for current in currents):
        raise measure.MeasurementError("a code's current is missing, not finite or not positive")

    midscale = currents[trim.MIDSCALE]
    return [(current - midscale * trim.law(code)) / current * 100 for code, current in zip(CODES, currents)]


def figures(currents):
    found = departures(currents)
    worst = max(CODES, key=lambda code: abs(found[code]))
    return {"law_departure_pct": abs(found[worst]), "law_worst_code": worst, "law_worst_signed_pct": found[worst],
            "iq_code0_ma": currents[0], "iq_midscale_ma": currents[trim.MIDSCALE], "iq_code31_ma": currents[-1]}


def main():
    setup = testbench.Setup.from_environment()
    simulate(setup)
    report.figures(figures(idle_currents(setup.folder)))


if __name__ == "__main__":
    report.run("dac_law", main)
