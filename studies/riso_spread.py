import argparse
import csv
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
from studies.coil_capacitance import snapshot  # noqa: E402

STUDY = ROOT / "build" / "riso_spread"
CONFIG = Path("signoff/pa.toml")
SCHEMATIC = Path("spice/pa_core.spice")
LAYOUT = Path("layout/pa_core.tcl")
MERGED = Path("build/extracted/pa_core_merged.spice")
WRAPPER = Path("build/riso_spread.toml")
DECK = Path("build/riso_op.sp")
RUN = Path("build/signoff/riso_spread")
CORNERS = "tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_plow,sf_hot_high"
FIGURES = ("loop_gain_max", "odd_margin_deg")
HEADER = ["row", "where", "value", "unit", "netlist"]
SIM_CORES = 3                  # the design machines are shared

# Riso's drawn length for each factor on its resistance, W = 2 um. The heads of res_high_po carry about 160 ohm of
# the 395 ohm at tt, so the length does not scale with the factor. These lengths give 315.8 and 474.9 ohm at tt in
# the kit's model (0.799 and 1.201 times). They lie on 10 nm, because Magic's generator rounds the length to it
# (0.715 is drawn as 0.72). riso_op prints the resistance at every corner.
LENGTHS = {0.8: 0.71, 1.0: 1.2, 1.2: 1.69}
WIDTH = 2.0


class StudyError(Exception):
    pass


# RISO IN THE SCHEMATIC AND THE LAYOUT
SCHEMATIC_LINE = r"(?mi)^(xriso\s+D1\s+D2\s+VSS\s+sky130_fd_pr__res_high_po\s+W=)([0-9.]+)(\s+L=)([0-9.]+)(\s*)$"
LAYOUT_LINES = {"w": r"(?m)^(set\s+riso_w\s+)([0-9.]+)(\s*)$", "l": r"(?m)^(set\s+riso_l\s+)([0-9.]+)(\s*)$"}


def schematic_riso(text):
    """(W, L) of xriso in the core's schematic."""
    found = re.findall(SCHEMATIC_LINE, text)
    if len(found) != 1:
        raise StudyError(f"{SCHEMATIC} holds {len(found)} xriso lines across D1 and D2, not one")
    return float(found[0][1]), float(found[0][3])


def layout_riso(text):
    """(W, L) that the layout script draws Riso with."""
    sizes = []
    for key in ("w", "l"):
        found = re.findall(LAYOUT_LINES[key], text)
        if len(found) != 1:
            raise StudyError(f"{LAYOUT} sets riso_{key} {len(found)} times, not once")
        sizes.append(float(found[0][1]))
    return tuple(sizes)


def with_length(schematic, layout, length):
    """Both texts with Riso at length, after checking that they draw the Riso that LENGTHS starts from."""
    for path, size in ((SCHEMATIC, schematic_riso(schematic)), (LAYOUT, layout_riso(layout))):
        if size != (WIDTH, LENGTHS[1.0]):
            raise StudyError(f"{path} has Riso at W = {size[0]:g}, L = {size[1]:g}, but the study's lengths are for "
                             f"W = {WIDTH:g}, L = {LENGTHS[1.0]:g}")
    schematic = re.sub(SCHEMATIC_LINE, lambda match: match.expand(rf"\g<1>\g<2>\g<3>{length:g}\g<5>"), schematic)
    layout = re.sub(LAYOUT_LINES["l"], lambda match: match.expand(rf"\g<1>{length:g}\g<3>"), layout)
    return schematic, layout


def extracted_riso(text):
    """(w, l) of the res_high_po across D1 and D2 in an extracted netlist."""
    found = re.findall(r"(?mi)^X\S*\s+(?:D1\s+D2|D2\s+D1)\s+VSS\s+sky130_fd_pr__res_high_po\s+(.*)$", text)
    if len(found) != 1:
        raise StudyError(f"the extraction holds {len(found)} res_high_po across D1 and D2, not one")
    sizes = dict(re.findall(r"(?i)\b([wl])=([0-9.eE+-]+)", found[0]))
    try:
        return float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise StudyError(f"the extracted Riso has no w and l: {found[0]}") from None


# COPIES OF THE PROJECT
def folder_of(factor):
    return STUDY / f"x{factor:.1f}"


def step(command, folder, log):
    print(f"{folder.relative_to(ROOT)}$ {' '.join(command)}", flush=True)
    with open(folder / log, "w") as stream:
        return subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode


def prepare(source, factor):
    """A copy with Riso at the factor's length, drawn and extracted."""
    folder = folder_of(factor)
    shutil.copytree(source, folder, symlinks=True)
    schematic, layout = (folder / SCHEMATIC).read_text(), (folder / LAYOUT).read_text()
    schematic, layout = with_length(schematic, layout, LENGTHS[factor])
    (folder / SCHEMATIC).write_text(schematic)
    (folder / LAYOUT).write_text(layout)

    if step(["make", "netlists", "extract"], folder, "make.log"):
        raise StudyError(f"make netlists extract failed in {folder}; see {folder / 'make.log'}")
    drawn = extracted_riso((folder / MERGED).read_text())
    if not all(math.isclose(a, b, abs_tol=1e-6) for a, b in zip(drawn, (WIDTH, LENGTHS[factor]))):
        raise StudyError(f"{folder / MERGED} has Riso at w = {drawn[0]:g}, l = {drawn[1]:g}, "
                         f"not L = {LENGTHS[factor]:g}")

    # riso_op biases both ends at VDDPA, as the drains sit, and reads the resistance over 1 mV
    width, length = schematic_riso(schematic)
    (folder / DECK).write_text(f"""* riso_op: Riso of {SCHEMATIC} at its operating point, both ends at VDDPA
vd2 d2 0 dc {{vdd}}
vd1 d1 0 dc {{vdd + 1m}}
xriso d1 d2 0 sky130_fd_pr__res_high_po W={width:g} L={length:g}
.control
set num_threads=1
op
let riso_ohm = -1m / i(vd1)
print riso_ohm
.endc
.end
""")
    (folder / WRAPPER).write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "riso_op"\ndeck = "{DECK}"\n')


def simulate(factor, corners, cores):
    folder = folder_of(factor)
    command = ["signoff", "sim", WRAPPER.as_posix(), "odd_loop", "riso_op", "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", RUN.as_posix()]
    status = step(command, folder, "sim.log")

    # signoff sim exits 1 while a row is unmet, which is a finding here; anything else is a broken run
    if status not in (0, 1):
        raise StudyError(f"signoff sim exit status {status} at {factor:g} times; see {folder / 'sim.log'}")
    drawn = extracted_riso((folder / RUN / "netlists" / "pa_core.spice").read_text())
    if not math.isclose(drawn[1], LENGTHS[factor], abs_tol=1e-6):
        raise StudyError(f"the run at {factor:g} times simulated Riso at l = {drawn[1]:g}")
    print(f"x{factor:.1f}: signoff sim exit status {status}", flush=True)
    return command, status


# FIGURES FROM A RUN
def row_names(config, root):
    """{figure: (row, bound)} for odd_loop's two figures, from a configuration and its includes."""
    def load(path):
        data = tomllib.loads((root / path).read_text())
        included = data.pop("include", [])
        specs = []
        for name in [included] if isinstance(included, str) else included:
            specs += load(Path(name))
        return specs + data.get("spec", [])

    rows = {}
    for spec in load(config):
        figure = spec.get("figure", "").removeprefix("odd_loop.")
        if figure in FIGURES and "samples" not in spec and figure not in rows:
            key = "max" if figure == "loop_gain_max" else "min"
            if key in spec:
                rows[figure] = (spec["name"], float(spec[key]))
    missing = [figure for figure in FIGURES if figure not in rows]
    if missing:
        raise StudyError(f"{config} has no row bounding odd_loop.{', odd_loop.'.join(missing)}")
    return rows


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not finite")
    return value


def read_run(run, rows, corners):
    """{(figure, corner): value} from spec/values.csv, with riso_ohm from each corner's riso_op log."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path}:1 is not the header {','.join(HEADER)}")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise StudyError(f"{path}:{number} is not a row of {len(HEADER)} fields")
        table.setdefault((line[0], line[1].strip()), []).append(line[2])

    found = {}
    for figure, (row, _) in rows.items():
        for corner in corners:
            texts = table.get((row, corner), [])
            if len(texts) != 1:
                raise StudyError(f"{path} holds {len(texts)} values of {row} at {corner}, not one")
            found[figure, corner] = finite(texts[0], f"{path} {row} at {corner}")

    for corner in corners:
        log = run / "spec" / "riso_op" / corner / "run.log"
        if not log.is_file():
            raise StudyError(f"{log} is missing")
        texts = re.findall(r"(?m)^riso_ohm\s*=\s*(.*?)\s*$", log.read_text())
        if len(texts) != 1:
            raise StudyError(f"{log} prints riso_ohm {len(texts)} times, not once")
        found["riso_ohm", corner] = finite(texts[0], f"{log} riso_ohm")
    return found


# TABLE
def worst(found, figure, corners):
    """(value, corner) of the highest loop gain or the least margin, the first corner in order on a tie."""
    pairs = [(found[figure, corner], corner) for corner in corners]
    if figure == "loop_gain_max":
        return max(pairs, key=lambda pair: pair[0])
    return min(pairs, key=lambda pair: pair[0])


def table(found, corners, rows, caption):
    """found is {factor: {(figure, corner): value}}, with factor 1.0 among the factors."""
    factors = sorted(found)
    gain_max, margin_min = rows["loop_gain_max"][1], rows["odd_margin_deg"][1]
    header = ["Corner", *(f"Loop gain, {factor:.1f} x" for factor in factors),
              *(f"Margin (deg), {factor:.1f} x" for factor in factors)]
    body = [[corner, *(f"{found[factor]['loop_gain_max', corner]:.3f}" for factor in factors),
             *(f"{found[factor]['odd_margin_deg', corner]:.1f}" for factor in factors)] for corner in corners]

    gains = {factor: worst(found[factor], "loop_gain_max", corners) for factor in factors}
    margins = {factor: worst(found[factor], "odd_margin_deg", corners) for factor in factors}
    body.append(["Worst", *(f"{gains[factor][0]:.3f} ({gains[factor][1]})" for factor in factors),
                 *(f"{margins[factor][0]:.1f} ({margins[factor][1]})" for factor in factors)])
    body.append([f"Within {gain_max:g} and {margin_min:g} deg",
                 *("yes" if gains[factor][0] <= gain_max else "**no**" for factor in factors),
                 *("yes" if margins[factor][0] >= margin_min else "**no**" for factor in factors)])
    text = list_table(caption, header, body)

    header = ["Corner", *(f"{factor:.1f} x, L = {LENGTHS[factor]:g} um" for factor in factors)]
    body = [[corner, *(f"{found[factor]['riso_ohm', corner]:.1f} "
                       f"({found[factor]['riso_ohm', corner] / found[1.0]['riso_ohm', corner]:.3f})"
                       for factor in factors)] for corner in corners]
    text += "\n" + list_table("Riso from riso_op at each corner (ohm), with its ratio to the drawn Riso", header, body)

    lines = []
    for factor in factors:
        gain, gain_corner = gains[factor]
        margin, margin_corner = margins[factor]
        misses = [f"the loop gain is above {gain_max:g}"] * (gain > gain_max)
        misses += [f"the margin is under {margin_min:g} degrees"] * (margin < margin_min)
        verdict = f"so {' and '.join(misses)}" if misses else f"within {gain_max:g} and {margin_min:g} degrees"
        lines.append(f"At {factor:.1f} times Riso the loop gain reaches {gain:.3f} ({gain_corner}) and the margin "
                     f"falls to {margin:.1f} degrees ({margin_corner}), {verdict}.")
    ratios = {factor: [found[factor]["riso_ohm", corner] / found[1.0]["riso_ohm", corner] for corner in corners]
              for factor in factors if factor != 1.0}
    lines.append("Over the corners riso_op reads " + " and ".join(
        f"{min(values):.3f} to {max(values):.3f} times the drawn Riso in the {factor:.1f} copy"
        for factor, values in ratios.items()) + ".")
    return text + "\n" + "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="odd_loop with Riso at 0.8 and 1.2 times its value")
    parser.add_argument("--corners", default=CORNERS, help=f"corners of {CONFIG} (default {CORNERS})")
    parser.add_argument("-j", "--cores", type=int, default=SIM_CORES, help=f"simulations at a time (default {SIM_CORES})")
    args = parser.parse_args()
    corners = args.corners.split(",")

    # ONE SNAPSHOT FOR EVERY FACTOR
    # The checkout is copied once, so that the three runs simulate the same circuit while it is being edited.
    if STUDY.exists():
        shutil.rmtree(STUDY)
    source = STUDY / "source"
    snapshot(source)
    rows = row_names(CONFIG, source)
    for factor in LENGTHS:
        prepare(source, factor)

    # RUNS
    commands, found = {}, {}
    for factor in LENGTHS:
        commands[factor], _ = simulate(factor, corners, args.cores)
        found[factor] = read_run(folder_of(factor) / RUN, rows, corners)

    date = datetime.now(timezone.utc).date().isoformat()
    caption = (f"odd_loop on the extracted core with Riso at {', '.join(f'{factor:.1f}' for factor in LENGTHS)} times "
               f"its value, from ``{' '.join(commands[1.0])}`` in each copy under {STUDY.relative_to(ROOT)} on {date}")
    text = table(found, corners, rows, caption)
    (STUDY / "table.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"riso_spread: {error}")
