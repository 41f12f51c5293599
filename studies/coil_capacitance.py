"""Sensitivity of the rows to the self-capacitance of a kit spiral, on a copy of the project.

Every coil of the splitter, combiner and match gets the winding and substrate capacitance of the kit spiral
nearest its size; coils larger than the largest kit spiral get that spiral's capacitance, which is a lower
bound for them. The copy lives in build/coil_study, and the product's files are never touched.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPY = ROOT / "build" / "coil_study"
SPIRALS = ("sky130_fd_pr__ind_03_90", "sky130_fd_pr__ind_05_125", "sky130_fd_pr__ind_05_220")
COILED = ("pa_splitter", "pa_combiner", "pa_match")
CORNERS = "ss_hot,ff_hot"
BENCHES = ("large_signal", "sparam")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"'?([-+0-9.eE]+)(meg|[fpnumk])?'?", text.strip(), re.I)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def spiral(name):
    """(inductance, winding capacitance, substrate capacitance at each end, substrate resistance) of a kit spiral."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice" / f"{name}.model.spice"
    elements = [line.split() for line in path.read_text().splitlines() if re.match(r"\s*[LRC]\w*\s", line)]
    inductance = sum(value(words[3].split("=")[-1]) for words in elements if words[0][0] in "Ll")
    resistors = {frozenset(words[1:3]): value(words[3].split("=")[-1]) for words in elements if words[0][0] in "Rr"}
    to_substrate = {node for pair in resistors for node in pair if "sub" in pair} - {"sub"}
    winding, substrate = 0.0, []
    for words in (words for words in elements if words[0][0] in "Cc"):
        capacitance = value(words[3].split("=")[-1])
        if to_substrate & set(words[1:3]):
            substrate.append(capacitance)
        else:
            winding += capacitance
    resistance = min(resistance for pair, resistance in resistors.items() if "sub" in pair)
    if not substrate or winding <= 0:
        raise ValueError(f"{path} does not look like a two-port spiral model")
    return inductance, winding, max(substrate), resistance


def nearest(inductance, spirals):
    """The kit spiral whose inductance is nearest, never a smaller one when the coil is larger than all of them."""
    larger = [entry for entry in spirals if entry[0] >= inductance]
    return min(larger, key=lambda entry: entry[0]) if larger else max(spirals, key=lambda entry: entry[0])


def add_capacitance(netlist, spirals):
    """Netlist text with each coil's self-capacitance, across the coil and its loss resistor, and each end to VSS."""
    lines = netlist.splitlines()
    nets = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr" and re.search(r"_loss$", words[0]):
            nets[words[1]] = words[2]
    added, report = [], []
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Ll":
            continue
        start, middle, inductance = words[1], words[2], value(words[3])
        end = nets.get(middle)
        if end is None:
            raise ValueError(f"coil {words[0]} has no loss resistor after it")
        kit_l, winding, substrate, resistance = nearest(inductance, spirals)
        tag = words[0]
        added += [f"cself_{tag} {start} {end} {winding:.4g}",
                  f"csub_a_{tag} {start} sub_a_{tag} {substrate:.4g}", f"rsub_a_{tag} sub_a_{tag} VSS {resistance:.4g}",
                  f"csub_b_{tag} {end} sub_b_{tag} {substrate:.4g}", f"rsub_b_{tag} sub_b_{tag} VSS {resistance:.4g}"]
        report.append((tag, inductance, kit_l, winding))
    text = "\n".join(lines)
    marker = "**.ends" if "**.ends" in text else ".ends"
    return text.replace(marker, "* SPIRAL SELF-CAPACITANCE (study only)\n" + "\n".join(added) + "\n" + marker, 1), report


def main():
    spirals = [spiral(name) for name in SPIRALS]

    # COPY OF THE PROJECT
    if COPY.exists():
        shutil.rmtree(COPY)
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file():
            (COPY / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, COPY / name)
    for built in ("xschem", "layout", "extracted"):
        if not (ROOT / "build" / built).is_dir():
            sys.exit(f"build/{built} is missing: run make extract first")
        shutil.copytree(ROOT / "build" / built, COPY / "build" / built)

    # CAPACITANCE ON EVERY COIL
    for cell in COILED:
        path = COPY / "build" / "xschem" / f"{cell}.spice"
        text, report = add_capacitance(path.read_text(), spirals)
        path.write_text(text)
        for tag, inductance, kit_l, winding in report:
            print(f"# {cell} {tag}: {inductance * 1e9:.2f} nH, kit spiral of {kit_l * 1e9:.2f} nH, {winding * 1e15:.0f} fF across")

    # ROWS WITH SELF-CAPACITANCE
    done = subprocess.run(["signoff", "sim", "signoff/pa.toml", *BENCHES, "--corner", CORNERS], cwd=COPY)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
