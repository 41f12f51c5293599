import argparse
import csv
import math
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import coils  # noqa: E402
from benches.report import list_table  # noqa: E402

STUDY = ROOT / "build" / "coil_study"
CONFIG = "signoff/pa.toml"
CARRIER = coils.CARRIER
MULTIPLES = "1.5,2,2.5,3,4"
CORNERS = "tt,ss_hot,ss_cold_plow,ff_hot,sf_hot_high"
BENCHES = ("drive", "sparam", "sparam_package", "odd_loop", "large_signal", "iq_trim", "startup", "driver_loop",
           "dac_law")
COILED = ("pa_splitter", "pa_combiner", "pa_match", "pa_match_5dbm")
SIM_CORES = 3                  # the design machines are shared
HELD = 1e-3                    # share of its impedance at the carrier that a held coil may depart by
RUN = "build/signoff/coil_sweep"
HEADER = ["row", "where", "value", "unit", "netlist"]


# COILS HELD AT THE CARRIER
@dataclass
class Coil:
    block: str
    name: str
    inductance: float          # at the carrier, self-capacitance included
    q: float
    inner_inductance: float
    inner_resistance: float
    capacitance: float


def carrier_coil(block, name, inductance, resistance, inner_inductance, inner_resistance, capacitance):
    """One entry of hold_coils as the coil reads at the carrier, checked against the netlist's L and R."""
    omega = 2 * math.pi * CARRIER
    held = coils.impedance(inner_inductance, inner_resistance, capacitance)
    wanted = complex(resistance, omega * inductance)
    if abs(held - wanted) > HELD * abs(wanted):
        raise ValueError(f"{block} {name} reads {held.real:.4g} + j{held.imag:.4g} ohm at the carrier in place of "
                         f"{wanted.real:.4g} + j{wanted.imag:.4g} ohm")
    q = held.imag / held.real if held.real > 0 else math.inf
    return Coil(block, name, held.imag / omega, q, inner_inductance, inner_resistance, capacitance)


def hold(netlist, multiple):
    """The netlist with each coil resonating at multiple times the carrier at its own L and Q there, and [Coil]."""
    if coils.has_self_capacitance(netlist):
        raise ValueError("the netlist already carries self-capacitance (cself_ lines)")
    text, found = coils.hold_coils(netlist, multiple)
    return text, [carrier_coil(*entry) for entry in found]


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
    """Rows with a bound in the configuration and its includes, and the names of mismatch rows left out.

    A stretch row gates nothing on its own, so it counts only where a goal on spec.ROW bounds it, and with the
    goal's bound.
    """
    entries, goals = [], {}

    def load(path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        try:
            with open(path, "rb") as stream:
                settings = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path} is not TOML: {error}") from None
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(root) / name)
        entries.extend(settings.get("spec", []))
        for goal in settings.get("goal", []):
            if goal.get("figure", "").startswith("spec."):
                goals.setdefault(goal["figure"].removeprefix("spec."), []).append(goal)

    load(config)

    if not all(isinstance(entry.get("name"), str) and entry["name"] for entry in entries):
        raise ValueError(f"{config} has a spec row without a name")
    unknown = sorted(set(goals) - {entry["name"] for entry in entries})
    if unknown:
        raise ValueError(f"{config} has goals on rows that it does not hold: {', '.join(unknown)}")

    limits, mismatch = [], []
    for entry in entries:
        bounds = [*([] if entry.get("stretch") else [entry]), *goals.get(entry["name"], [])]
        lows = [bound["min"] for bound in bounds if "min" in bound]
        highs = [bound["max"] for bound in bounds if "max" in bound]
        if not lows and not highs:
            continue
        if entry.get("samples"):
            mismatch.append(entry["name"])
            continue
        limits.append(Limit(entry["name"], entry.get("unit", ""), max(lows, default=None), min(highs, default=None),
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
    title = (f"Worst of {', '.join(corners)} with each coil resonating at m times {CARRIER / 1e9:g} GHz, its L and Q "
             "held there")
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


def coil_table(held, multiples):
    """Each coil's L and Q at the carrier, and at each multiple its inner L and R and its self-capacitance."""
    first = held[multiples[0]]
    names = [(coil.block, coil.name) for coil in first]
    for multiple in multiples:
        if [(coil.block, coil.name) for coil in held[multiple]] != names:
            raise ValueError(f"the coils at m = {multiple:g} are not those at m = {multiples[0]:g}")

    carrier = f"{CARRIER / 1e9:g} GHz"
    rows = [["Coil", f"L at {carrier} (nH)", f"Q at {carrier}",
             *(f"Inner L, R and C at m = {multiple:g}" for multiple in multiples)]]
    for index, coil in enumerate(first):
        inner = [held[multiple][index] for multiple in multiples]
        rows.append([f"{coil.block} {coil.name}", f"{coil.inductance * 1e9:.2f}", f"{coil.q:.1f}",
                     *(f"{one.inner_inductance * 1e9:.2f} nH, {one.inner_resistance:.2f} ohm, "
                       f"{one.capacitance * 1e15:.1f} fF" for one in inner)])
    return list_table(f"Each coil at {carrier}, and the branch inside its self-capacitance at each multiple", rows[0],
                      rows[1:])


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

    held = []
    for cell in COILED:
        path = folder / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"{path} is missing after make netlists")
        try:
            text, found = hold(path.read_text(), multiple)
        except ValueError as error:
            sys.exit(f"{path}: {error}")
        path.write_text(text)
        held += found

    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(SIM_CORES), "--out", RUN]
    print(f"m = {multiple:g}: {' '.join(command)}", flush=True)
    status = step(command, folder, "sim.log")

    # signoff sim exits 1 while a row is unmet, which is a finding here; anything else is a broken run
    if status not in (0, 1):
        sys.exit(f"signoff sim exit status {status} at m = {multiple:g}; see {folder / 'sim.log'}")
    values = read_values(folder / RUN / "spec" / "values.csv")
    print(f"m = {multiple:g}: signoff sim exit status {status}, {len(values)} rows with values", flush=True)
    return values, held


def main():
    parser = argparse.ArgumentParser(description="Rows of the specification against the coils' self-resonance")
    parser.add_argument("--multiples", default=MULTIPLES, help=f"multiples of the carrier (default {MULTIPLES})")
    parser.add_argument("--corners", default=CORNERS, help=f"corners (default {CORNERS})")
    args = parser.parse_args()
    try:
        multiples = sorted({float(word) for word in args.multiples.split(",")})
    except ValueError:
        sys.exit(f"--multiples {args.multiples!r} is not a list of numbers")
    corners = [corner for corner in args.corners.split(",") if corner]
    if not all(math.isfinite(multiple) and multiple > 1 for multiple in multiples):
        sys.exit("--multiples takes a list of numbers above 1")
    if not corners:
        sys.exit("--corners takes a list of corners")
    limits, mismatch = read_limits(ROOT / CONFIG, ROOT)

    # ONE SNAPSHOT FOR EVERY MULTIPLE
    # The checkout is copied once, so that every multiple simulates the same circuit while it is being edited.
    if STUDY.exists():
        shutil.rmtree(STUDY)
    source = STUDY / "source"
    snapshot(source)

    # SWEEP
    cells, held = {}, {}
    for multiple in multiples:
        values, held[multiple] = sweep_one(source, multiple, corners)
        cells[multiple] = {limit.name: worst(limit, values, corners) for limit in limits}

    # TABLES
    text = table(limits, cells, multiples, corners, mismatch) + "\n" + coil_table(held, multiples)
    (STUDY / "table.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
