import os
from pathlib import Path

from benches import measure, report


def figures(table):
    time = table[:, 0]
    driver_bias, driver_final = measure.settling_time(time, table[:, 1], 0.0)
    cells, cells_final = measure.settling_time(time, table[:, 2], 0.0)
    supply, supply_final = measure.settling_time(time, table[:, 3], 0.0)
    return {"settle_ns": max(driver_bias, cells, supply) * 1e9, "driver_bias_ns": driver_bias * 1e9,
            "iq_ns": cells * 1e9, "vddd_ns": supply * 1e9, "driver_out_v": driver_final,
            "iq_ma": -cells_final * 1e3, "vddd_ma": -supply_final * 1e3}


def main():
    table = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", 4)
    report.figures(figures(table))


if __name__ == "__main__":
    report.run("startup", main)
