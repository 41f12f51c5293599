"""Least K over a grid of package wires at every corner, and the window of ground inductance where it holds.

The grid deck is benches/sparam_package.sp with its control section swapped for loops over the wires, so one
ngspice run per corner takes every package and the kit is read once. Its run lives in build/package_sweep.
"""
import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, sparam  # noqa: E402
from benches.report import list_table  # noqa: E402

OUT = ROOT / "build" / "package_sweep"
BENCH = ROOT / "benches" / "sparam_package.sp"
CORNERS = "tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow,sf_hot_high"
# studies/crossings.toml holds the sign-off corners and the crossings, so --corners may name either
PORTS = "s_1_1 s_1_2 s_2_1 s_2_2"


def nh(values):
    return " ".join(f"{value:g}n" for value in values)


def grid_control():
    """Control section: the grid with both grounds apart, then both grounds in one pin."""
    return f""".control
set num_threads=1
foreach supply_pa {nh(sparam.SUPPLY_WIRES_NH)}
  foreach supply_d {nh(sparam.SUPPLY_WIRES_NH)}
    alter l.xpackage.lw_vddpa = $supply_pa
    alter l.xpackage.lw_vddd = $supply_d

    * GROUNDS APART
    alter l.xpackage.lw_lead = 1f
    foreach ground_s {nh(sparam.GROUND_WIRES_NH)}
      foreach ground_pa {nh(sparam.GROUND_WIRES_NH)}
        alter l.xpackage.lw_vss = $ground_s
        alter l.xpackage.lw_vsspa = $ground_pa
        sp dec 200 0.1g 10g
        wrdata grid_{{$supply_pa}}_{{$supply_d}}_{{$ground_s}}_{{$ground_pa}}.txt {PORTS}
        destroy all
      end
    end

    * GROUNDS IN ONE PIN
    alter l.xpackage.lw_vss = 1f
    alter l.xpackage.lw_vsspa = 1f
    foreach lead {nh(sparam.GROUND_WIRES_NH)}
      alter l.xpackage.lw_lead = $lead
      sp dec 200 0.1g 10g
      wrdata joined_{{$supply_pa}}_{{$supply_d}}_{{$lead}}.txt {PORTS}
      destroy all
    end
  end
end
"""


def grid_deck(bench_text):
    start, end = bench_text.index(".control"), bench_text.index(".endc")
    text = bench_text[:start] + grid_control() + bench_text[end:]
    return text.replace(".include ../spice/", ".include ../../spice/")


def configuration():
    return f"""include = "studies/crossings.toml"

[[bench]]
name = "package_grid"
deck = "{(OUT / 'package_grid.sp').relative_to(ROOT)}"
post = "python3 -m benches.sparam --grid"
"""


def corner_table(folder):
    """{(VDDPA, VDDD, VSS, VSSPA): least K} and {(VDDPA, VDDD, lead): least K} of one corner's run."""
    grid = {sparam.grid_point(path.stem): sparam.figures(measure.read_wrdata(path, 12))["k_min"]
            for path in folder.glob("grid_*.txt")}
    joined = {sparam.grid_point(path.stem): sparam.figures(measure.read_wrdata(path, 12))["k_min"]
              for path in folder.glob("joined_*.txt")}
    if len(grid) != sparam.GRID_POINTS or len(joined) != sparam.JOINED_POINTS:
        raise measure.MeasurementError(f"{folder} holds {len(grid)} grid and {len(joined)} joined points")
    return grid, joined


def write_tables(corners, run):
    grounds = sparam.GROUND_WIRES_NH
    worst_grid, worst_joined, bounds = {}, {}, {}
    with open(OUT / "least_k.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vddpa_nh", "vddd_nh", "vss_nh", "vsspa_nh", "lead_nh", "k_min"])
        for corner in corners:
            grid, joined = corner_table(run / "spec" / "package_grid" / corner)
            bounds[corner] = sparam.window_bound(grid)
            for point, k in sorted(grid.items()):
                writer.writerow([corner, *point, 0, f"{k:.4g}"])
                pair = point[2:]
                worst_grid[pair] = min(worst_grid.get(pair, float("inf")), k)
            for point, k in sorted(joined.items()):
                writer.writerow([corner, point[0], point[1], 0, 0, point[2], f"{k:.4g}"])
                worst_joined[(corner, point[2])] = min(worst_joined.get((corner, point[2]), float("inf")), k)

    caption = f"run {run.relative_to(ROOT)}, corners {', '.join(corners)}"
    header = ["VSS \\\\ VSSPA (nH)"] + [f"{ground:g}" for ground in grounds]
    rows = [[f"{vss:g}"] + [f"{worst_grid[(vss, vsspa)]:.2f}" for vsspa in grounds] for vss in grounds]
    text = list_table(f"Least K over every corner and every supply wire (0.1 to 2 nH), grounds apart; {caption}",
                      header, rows)
    rows = [[corner] + [f"{worst_joined[(corner, lead)]:.2f}" for lead in grounds] for corner in corners]
    text += "\n" + list_table("Least K over every supply wire with VSS and VSSPA in one pin", ["Corner \\\\ pin (nH)"]
                              + [f"{lead:g}" for lead in grounds], rows)
    rows = [[corner, f"{bounds[corner]:g}"] for corner in corners]
    text += "\n" + list_table("Ground window at each corner (nH)", ["Corner", "Window"], rows)
    window = min(bounds.values())
    text += f"\nK stays above 1 for every supply wire from 0.1 to 2 nH with each ground wire up to {window:g} nH.\n"
    (OUT / "table.rst").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=CORNERS)
    corners = parser.parse_args().corners.split(",")

    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "package_grid.sp").write_text(grid_deck(BENCH.read_text()))
    (OUT / "package_sweep.toml").write_text(configuration())
    run = OUT / "run"
    command = ["signoff", "sim", str((OUT / "package_sweep.toml").relative_to(ROOT)), "package_grid",
               "--corner", ",".join(corners), "--samples", "0", "-j", "3", "--out", str(run.relative_to(ROOT))]
    status = subprocess.run(command, cwd=ROOT).returncode
    if status not in (0, 1):
        sys.exit(f"package_sweep: {' '.join(command)} exited {status}")
    print(write_tables(corners, run))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"package_sweep: {error}")
