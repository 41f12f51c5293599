import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.report import list_table  # noqa: E402

CONFIG = Path("studies/crossings.toml")
OUT = Path("build/integration")
BENCH = "large_signal"
CORNERS = "tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow,sf_hot_high"
FIGURES = ("p1db_dbm", "drain_eff_pct", "package_p1db_dbm", "package_drain_eff_pct", "package_gain_reference_db")
P1DB_TARGET_DBM = 9.0          # design target of the README, not a row
SIM_CORES = 3                  # the design machines are shared


class StudyError(Exception):
    pass


# CONFIGURATION
def tables(path, root=ROOT):
    """Every table of a configuration and of the files it includes, includes first."""
    data = tomllib.loads((root / path).read_text())
    included = data.pop("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += tables(Path(name), root)
    return found + [data]


def corner_names(path, root=ROOT):
    return [corner["name"] for data in tables(path, root) for corner in data.get("corner", [])]


def row_bound(path, figure, key, root=ROOT):
    """The bound (min or max) of the first row that judges figure."""
    for data in tables(path, root):
        for spec in data.get("spec", []):
            if spec.get("figure") == figure and key in spec and "samples" not in spec:
                return float(spec[key])
    raise StudyError(f"{path} has no row with a {key} on {figure}")


# FIGURES FROM THE RUN
def read_log(path, names):
    """{name: value} of the lines 'name = number' in a command's log, for the names asked."""
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found, bad, problems = {}, set(), []
    lines = path.read_text().splitlines()
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=(.*)", line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2].strip()
        try:
            value = float(text)
        except ValueError:
            value = None
        if name in found or name in bad:
            problems.append(f"{name} is printed twice")
        elif value is None or not math.isfinite(value):
            problems.append(f"{name} = {text!r} is not a finite number")
        else:
            found[name] = value
            continue
        bad.add(name)
        found.pop(name, None)
    missing = [name for name in names if name not in found and name not in bad]
    if missing:
        # large_signal's own error, where it stopped early, is the log's last line
        last = f"last line: {lines[-1].strip()}" if lines else "the log is empty"
        problems.append(f"no {', '.join(missing)} ({last})")
    if problems:
        raise StudyError(f"{path}: " + "; ".join(problems))
    return found


def corner_figures(run, corners):
    """{corner: {figure: value}} from each corner's command.log, or one error naming every corner at fault."""
    found, problems = {}, []
    for corner in corners:
        try:
            found[corner] = read_log(run / "spec" / BENCH / corner / "command.log", FIGURES)
        except StudyError as error:
            problems.append(f"{corner}: {error}")
    if problems:
        raise StudyError("\n".join(problems))
    return found


# TABLE
def least(found, figure):
    """(value, corner) of the least figure, the first corner in order on a tie."""
    return min(((values[figure], corner) for corner, values in found.items()), key=lambda pair: pair[0])


def under(found, figure, bound):
    return [corner for corner, values in found.items() if values[figure] < bound]


def listed(corners):
    if not corners:
        return "no corner"
    return corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]


def table(found, p1db_min, efficiency_min, caption):
    header = ["Corner", "P1dB at the pads (dBm)", "Drain efficiency at the pads (%)", "P1dB in the package (dBm)",
              "Drain efficiency in the package at 8 dBm (%)", "Gain in the package (dB)"]
    rows = [[corner] + [f"{values[figure]:.2f}" for figure in FIGURES] for corner, values in found.items()]
    text = list_table(caption, header, rows)

    p1db, p1db_corner = least(found, "package_p1db_dbm")
    efficiency, efficiency_corner = least(found, "package_drain_eff_pct")
    text += (f"\nThe least P1dB in the package is {p1db:.2f} dBm ({p1db_corner}) and the least drain efficiency "
             f"at 8 dBm is {efficiency:.2f} % ({efficiency_corner}). "
             f"P1dB falls under {p1db_min:g} dBm at {listed(under(found, 'package_p1db_dbm', p1db_min))}, "
             f"drain efficiency under {efficiency_min:g} % at "
             f"{listed(under(found, 'package_drain_eff_pct', efficiency_min))}, and P1dB under the design target "
             f"of {P1DB_TARGET_DBM:g} dBm at {listed(under(found, 'package_p1db_dbm', P1DB_TARGET_DBM))}.\n")
    return text


# RUN
def simulate(corners, cores, run):
    command = ["signoff", "sim", CONFIG.as_posix(), BENCH, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(cores), "--out", run.as_posix()]
    print("$ " + " ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode
    print(f"signoff sim exit status {status} (1 while a row is unmet at a corner)", flush=True)

    # signoff sim exits 1 while a row is unmet, which is a finding; anything else is a broken run
    if status not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited {status}")
    return command, status


def main():
    parser = argparse.ArgumentParser(description="large_signal in the integration environment at every corner")
    parser.add_argument("--corners", default=CORNERS, help=f"corners of {CONFIG} (default {CORNERS})")
    parser.add_argument("-j", "--cores", type=int, default=SIM_CORES, help=f"simulations at a time (default {SIM_CORES})")
    args = parser.parse_args()
    corners = args.corners.split(",")
    known = corner_names(CONFIG)
    unknown = [corner for corner in corners if corner not in known]
    if unknown or len(set(corners)) != len(corners):
        raise StudyError(f"--corners names {', '.join(unknown) or 'a corner twice'}; {CONFIG} holds {', '.join(known)}")
    p1db_min = row_bound(CONFIG, f"{BENCH}.package_p1db_dbm", "min")
    efficiency_min = row_bound(CONFIG, f"{BENCH}.package_drain_eff_pct", "min")

    # A stale table or run must not outlive a failed one
    run = OUT / "run"
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "table.rst").unlink(missing_ok=True)
    shutil.rmtree(ROOT / run, ignore_errors=True)

    command, status = simulate(corners, args.cores, run)
    found = corner_figures(ROOT / run, corners)
    date = datetime.now(timezone.utc).date().isoformat()
    caption = (f"large_signal in the integration environment (the stated package on every pin, every coil at its "
               f"least self-resonance) beside the pads, from ``{' '.join(command)}`` on {date}, signoff sim exit "
               f"status {status}")
    text = table(found, p1db_min, efficiency_min, caption)
    (ROOT / OUT / "table.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"integration: {error}")
