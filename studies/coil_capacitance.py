import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "coil_study"
CONFIG = "signoff/pa.toml"
CARRIER = 2.45e9
MULTIPLES = "1.5,2,2.5,3,4"
CORNERS = "tt,ss_cold_plow,ff_hot"
BENCHES = ("drive", "sparam", "sparam_package", "odd_loop", "large_signal", "iq_trim", "startup", "driver_loop",
           "dac_law")
COILED = ("pa_splitter", "pa_combiner", "pa_match")
SIM_CORES = 3                  # the design machines are shared
RUN = "build/signoff/coil_sweep"
HEADER = ["row", "where", "value", "unit", "netlist"]


# SELF-CAPACITANCE ON THE COILS
def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip(), re.I)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def self_capacitance(inductance, multiple):
    return 1 / ((2 * math.pi * multiple * CARRIER) ** 2 * inductance)


def add_self_capacitance(netlist, multiple):
    """The netlist with a capacitor across each coil and its loss resistor, and [(coil, L, C)]."""
    lines = netlist.splitlines()
    coils = [line.split() for line in lines if re.match(r"L\w*\s", line, re.I)]
    losses = [line.split() for line in lines if re.match(r"R\w*_loss\s", line, re.I)]
    added, found = [], []
    for words in coils:
        name, ends = words[0], words[1:3]
        series = [loss for loss in losses if set(loss[1:3]) & set(ends)]
        if len(series) != 1 or len(set(series[0][1:3]) & set(ends)) != 1:
            raise ValueError(f"coil {name} needs exactly one loss resistor in series with it")
        loss = series[0]
        joint = (set(loss[1:3]) & set(ends)).pop()
        start = ends[1] if ends[0] == joint else ends[0]
        end = loss[2] if loss[1] == joint else loss[1]
        inductance = spice_number(words[3])
        capacitance = self_capacitance(inductance, multiple)
        added.append(f"cself_{name} {start} {end} {capacitance:.6g}")
        found.append((name, inductance, capacitance))
    if not found or len(found) != len(losses):
        raise ValueError(f"{len(found)} coils against {len(losses)} loss resistors")

    ends = [number for number, line in enumerate(lines) if re.match(r"\**\.ends\b", line, re.I)]
    if len(ends) != 1:
        raise ValueError("the netlist needs exactly one .ends line")
    lines[ends[0]:ends[0]] = [f"* SELF-RESONANCE AT {multiple:g} TIMES THE CARRIER (coil study)", *added]
    return "\n".join(lines) + "\n", found


# LIMITS AND VALUES
@dataclass
class Limit:
    name: str
    unit: str = ""
    min: float = None
    max: float = None
    corners: tuple = ()

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)

    @property
    def text(self):
        return ", ".join(f"at {word} {bar:g}" for word, bar in (("least", self.min), ("most", self.max))
                         if bar is not None)


def read_limits(config, root):
    """Rows with min or max in the configuration and its includes, and the names of mismatch rows left out.

    A stretch row counts only where a goal gates it, because it gates nothing on its own.
    """
    entries, goals = [], set()

    def load(path):
        with open(path, "rb") as stream:
            settings = tomllib.load(stream)
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(root) / name)
        entries.extend(settings.get("spec", []))
        goals.update(goal["figure"].removeprefix("spec.") for goal in settings.get("goal", []))

    load(config)

    limits, mismatch = [], []
    for entry in entries:
        if ("min" not in entry and "max" not in entry) or (entry.get("stretch") and entry["name"] not in goals):
            continue
        if entry.get("samples"):
            mismatch.append(entry["name"])
            continue
        limits.append(Limit(entry["name"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            tuple(entry.get("corners", ()))))
    if not limits:
        raise ValueError(f"{config} has no row with a limit")
    return limits, mismatch


def read_values(path):
    """{row: [(corner, value)]} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}:1 is not the header {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER) or not line[0] or not line[1].strip():
            raise ValueError(f"{path}:{number} is not a row of {len(HEADER)} fields with a name and a corner")
        try:
            value = float(line[2])
        except ValueError:
            raise ValueError(f"{path}:{number} value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number} value {line[2]!r} is not finite")
        values.setdefault(line[0], []).append((line[1].split()[0], value))
    return values


# WORST OF THE CORNERS
@dataclass
class Cell:
    value: float = None
    corner: str = ""
    missing: tuple = ()
    holds: bool = False

    @property
    def text(self):
        if self.value is None and not self.missing:
            return "not at these corners"
        if self.value is None:
            return "**no value**"
        if self.missing:
            return f"**no value at {', '.join(self.missing)}**"
        words = f"{self.value:.4g} ({self.corner})"
        return words if self.holds else f"**{words}, missed**"


def worst(limit, values, corners):
    """The row's worst over the swept corners that it applies to. A corner without a value is a miss."""
    wanted = [corner for corner in corners if not limit.corners or corner in limit.corners]
    found = [(value, corner) for corner, value in values.get(limit.name, []) if corner in wanted]
    missing = tuple(corner for corner in wanted if corner not in {corner for _, corner in found})
    if not found:
        return Cell(missing=missing, holds=not wanted)
    value, corner = min(found, key=lambda pair: limit.margin(pair[0]))
    return Cell(value, corner, missing, not missing and limit.margin(value) >= 0)


def least_multiple(verdicts):
    """The least multiple from which every row holds at it and at every greater multiple swept, or None.

    A multiple that holds below one that fails is not taken, because the requirement reads as a lower bound on
    the self-resonance.
    """
    least = None
    for multiple in sorted(verdicts, reverse=True):
        if not verdicts[multiple]:
            break
        least = multiple
    return least


# TABLE
def table(limits, cells, multiples, corners, mismatch):
    rows = [["Row", "Limit", *(f"m = {multiple:g}" for multiple in multiples)]]
    for limit in limits:
        label = f"{limit.name} ({limit.unit})" if limit.unit else limit.name
        if limit.corners:
            label += f", {', '.join(limit.corners)} only"
        rows.append([label, limit.text, *(cells[multiple][limit.name].text for multiple in multiples)])
    title = f"Worst of {', '.join(corners)} with each coil resonating at m times {CARRIER / 1e9:g} GHz"
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :stub-columns: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]

    verdicts = {multiple: all(cell.holds for cell in cells[multiple].values()) for multiple in multiples}
    least = least_multiple(verdicts)
    lines.append("")
    if least is None:
        lines.append(f"At no multiple of the sweep does every row hold at {', '.join(corners)}.")
    else:
        lines.append(f"Every row holds at {', '.join(corners)} from m = {least:g} up, so each coil must resonate "
                     f"at {least * CARRIER / 1e9:.3g} GHz or above.")
    if mismatch:
        lines.append(f"The mismatch rows ({', '.join(mismatch)}) are not judged, because the sweep runs without "
                     "samples.")
    return "\n".join(lines) + "\n"


def coil_table(coils, multiples):
    rows = [["Coil", "L (nH)", *(f"C at m = {multiple:g} (fF)" for multiple in multiples)]]
    for cell, name, inductance in coils[multiples[0]]:
        capacitances = [self_capacitance(inductance, multiple) for multiple in multiples]
        rows.append([f"{cell} {name}", f"{inductance * 1e9:.3g}", *(f"{value * 1e15:.1f}" for value in capacitances)])
    lines = [".. list-table:: Capacitance across each coil and its loss resistor", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return "\n".join(lines) + "\n"


# COPIES OF THE PROJECT
def snapshot(target):
    """Copy the files that git lists, tracked or new, as they stand in the checkout."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, check=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        if (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)


def step(command, folder, log):
    with open(folder / log, "w") as stream:
        return subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode


def sweep_one(source, multiple, corners):
    folder = STUDY / f"m{multiple:g}"
    shutil.copytree(source, folder, symlinks=True)
    if step(["make", "netlists", "extract"], folder, "make.log"):
        sys.exit(f"make netlists extract failed in {folder}; see {folder / 'make.log'}")

    coils = []
    for cell in COILED:
        path = folder / "build" / "xschem" / f"{cell}.spice"
        text, found = add_self_capacitance(path.read_text(), multiple)
        path.write_text(text)
        coils += [(cell, name, inductance) for name, inductance, _ in found]

    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(SIM_CORES), "--out", RUN]
    print(f"m = {multiple:g}: {' '.join(command)}", flush=True)
    status = step(command, folder, "sim.log")

    # signoff sim exits 1 while a row is unmet, which is a finding here; anything else is a broken run
    if status not in (0, 1):
        sys.exit(f"signoff sim exit status {status} at m = {multiple:g}; see {folder / 'sim.log'}")
    values = read_values(folder / RUN / "spec" / "values.csv")
    print(f"m = {multiple:g}: signoff sim exit status {status}, {len(values)} rows with values", flush=True)
    return values, coils


def main():
    parser = argparse.ArgumentParser(description="Rows of the specification against the coils' self-resonance")
    parser.add_argument("--multiples", default=MULTIPLES, help=f"multiples of the carrier (default {MULTIPLES})")
    parser.add_argument("--corners", default=CORNERS, help=f"corners (default {CORNERS})")
    args = parser.parse_args()
    multiples = sorted({float(word) for word in args.multiples.split(",")})
    corners = args.corners.split(",")
    if not multiples or min(multiples) <= 1:
        sys.exit("--multiples takes a list of numbers above 1")
    limits, mismatch = read_limits(ROOT / CONFIG, ROOT)

    # ONE SNAPSHOT FOR EVERY MULTIPLE
    # The checkout is copied once, so that every multiple simulates the same circuit while it is being edited.
    if STUDY.exists():
        shutil.rmtree(STUDY)
    source = STUDY / "source"
    snapshot(source)

    # SWEEP
    cells, coils = {}, {}
    for multiple in multiples:
        values, coils[multiple] = sweep_one(source, multiple, corners)
        cells[multiple] = {limit.name: worst(limit, values, corners) for limit in limits}

    # TABLES
    text = table(limits, cells, multiples, corners, mismatch) + "\n" + coil_table(coils, multiples)
    (STUDY / "table.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
