import os

from benches import report, testbench
from hydracell import trim

TRIM_TEMPERATURE = 27.0
CHECK_TEMPERATURES = (-20.0, 27.0, 85.0)


def held_name(temperature):
    """Name of the printed current at one check temperature (iq_m20c_ma at -20 C)."""
    return f"iq_{'m' if temperature < 0 else ''}{abs(temperature):g}c_ma"


def main():
    setup = testbench.Setup.from_environment()

    # TESTER READING AT MIDSCALE
    reading = testbench.idle_current_ma(setup, trim.MIDSCALE, TRIM_TEMPERATURE, name="reading")
    print(f"iq_midscale_ma = {reading:.6g}")
    if os.environ.get("SIGNOFF_SEED"):
        # Every deck of a sample must draw the same mismatch, or the code is applied to another part.
        again = testbench.idle_current_ma(setup, trim.MIDSCALE, TRIM_TEMPERATURE, name="reading_again")
        if abs(again - reading) > 1e-6 * abs(reading):
            raise testbench.SimulationError(f"two runs of one sample read {reading:.6g} and {again:.6g} mA")
    target = setup.mode.iq_ma
    code = trim.trim_code(reading, target)
    print(f"trim_code = {code}")

    # HELD CODE OVER TEMPERATURE
    worst = 0.0
    for temperature in CHECK_TEMPERATURES:
        current = testbench.idle_current_ma(setup, code, temperature, name=f"held_{temperature:g}C")
        print(f"{held_name(temperature)} = {current:.6g}")
        worst = max(worst, abs(current - target) / target * 100)
    print(f"iq_error_pct = {worst:.6g}")

    # CELL OPERATING POINT AT THE CORNER, MIDSCALE
    current, gate, thin_drain, cascode_gate = testbench.idle(setup, trim.MIDSCALE, name="operating_point",
                                                             nodes=("vb", testbench.core_net(setup, "xcell1.mid"), "vcas"))
    print(f"op_cell_ma = {current / 2:.6g}")
    print(f"op_vb_v = {gate:.6g}")
    print(f"op_thin_drain_v = {thin_drain:.6g}")
    print(f"op_vcas_v = {cascode_gate:.6g}")


if __name__ == "__main__":
    report.run("iq_trim", main)
