import numpy as np

from benches import measure, report, testbench
from benches.testbench import CARRIER, Run

DRIVE_DBM = -10.5              # near P1dB at tt
CODE = 18                      # the code the trim picks at tt


def gate_phasor(setup, block):
    run = Run(f"gate_{block}", code=CODE, drive_dbm=DRIVE_DBM, block=block, vectors=["v(src)", "v(g1)", "v(g2)"])
    table = testbench.simulate(setup, run)
    source, gate1, gate2 = (measure.phasor(table[:, 0], table[:, column], CARRIER) for column in (1, 2, 3))
    return (gate1 + gate2) / 2 / source


def main():
    setup = testbench.Setup.from_environment()
    whole = gate_phasor(setup, "pa")
    front = gate_phasor(setup, "front")
    print(f"gate_whole_v_per_v = {abs(whole):.6g}")
    print(f"gate_front_v_per_v = {abs(front):.6g}")
    print(f"gate_difference_db = {20 * np.log10(abs(front / whole)):.6g}")
    print(f"gate_difference_deg = {np.degrees(np.angle(front / whole)):.6g}")


if __name__ == "__main__":
    report.run("front_termination", main)
