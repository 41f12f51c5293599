"""The AC rows on the merged extraction against the unmerged one, at every corner of signoff/pa.toml.

The kit's nfet cards hold fixed body resistors per instance, so a merge that changes how many instances carry
them changes the AC figures even where the DC ones agree. Each netlist gets a copy of signoff/pa.toml under
build/merge_check that differs only in pa_core's extracted line. Both netlists are copied there first, so that
a make extract during the runs cannot mix two layouts.
"""
import csv
import hashlib
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.report import list_table  # noqa: E402
from layout import merge_fingers  # noqa: E402

CONFIG = Path("signoff/pa.toml")
OUT = Path("build/merge_check")
UNMERGED = Path("build/extracted/pa_core.spice")
CELL = "pa_core"
BENCHES = ("sparam", "sparam_package", "odd_loop")
FIGURES = (("sparam", "gain_db", "{:.2f}"), ("sparam", "k_min", "{:.3f}"),
           ("sparam_package", "gain_db", "{:.2f}"), ("sparam_package", "k_min", "{:.3f}"),
           ("sparam_package", "k_min_chipscale", "{:.3f}"), ("sparam_package", "k_min_window", "{:.3f}"),
           ("sparam_package", "k_min_window_goal", "{:.3f}"),
           ("odd_loop", "loop_gain_max", "{:.3f}"), ("odd_loop", "odd_margin_deg", "{:.1f}"))
# At most three simulations at a time: the design machines are shared
CORES = 3


def configuration(path):
    """Every table of a configuration and of the files it includes, includes first, as signoff adds them up."""
    data = tomllib.loads((ROOT / path).read_text())
    included = data.pop("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += configuration(Path(name))
    return tables + [data]


def corners_and_rows(path):
    """Corner names in order, and the spec row that judges each BENCH.FIGURE."""
    corners, rows = [], {}
    for data in configuration(path):
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            if "samples" not in spec:
                rows.setdefault(spec["figure"], spec["name"])
    return corners, rows


def with_extracted(text, netlist):
    """Configuration text with the one `extracted` line of the pa_core cell pointing at netlist."""
    sections = re.split(r"(?m)^(?=\[)", text)
    changed = 0
    for index, section in enumerate(sections):
        if section.startswith("[[cell]]") and re.search(rf'(?m)^name[ \t]*=[ \t]*"{CELL}"[ \t]*$', section):
            sections[index], count = re.subn(r'(?m)^extracted[ \t]*=[ \t]*"[^"]*"[ \t]*$', f'extracted = "{netlist}"', section)
            changed += count
    if changed != 1:
        raise ValueError(f"{CONFIG}: expected one `extracted` line in the [[cell]] {CELL}, found {changed}")
    return "".join(sections)


def extracted_of(text):
    for section in re.split(r"(?m)^(?=\[)", text):
        if section.startswith("[[cell]]") and re.search(rf'(?m)^name[ \t]*=[ \t]*"{CELL}"[ \t]*$', section):
            found = re.search(r'(?m)^extracted[ \t]*=[ \t]*"([^"]*)"[ \t]*$', section)
            if found:
                return Path(found[1])
    raise ValueError(f"{CONFIG}: the [[cell]] {CELL} has no `extracted` line")


def body(text):
    """Netlist text without the merge's own header line."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("* parallel fingers merged"))


def snapshot():
    """Copies of the merged and unmerged netlists under OUT, after checking that one is the merge of the other."""
    text = (ROOT / CONFIG).read_text()
    merged = extracted_of(text)
    for path in (merged, UNMERGED):
        if not (ROOT / path).is_file():
            sys.exit(f"merge_check: {path} is missing: run make extract first")
    unmerged_text, merged_text = (ROOT / UNMERGED).read_text(), (ROOT / merged).read_text()
    if body(merge_fingers.merge(unmerged_text)) != body(merged_text):
        sys.exit(f"merge_check: {merged} is not the merge of {UNMERGED} as it stands: run make extract first")
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    copies = {"merged": OUT / "pa_core_merged.spice", "unmerged": OUT / "pa_core_unmerged.spice"}
    (ROOT / copies["merged"]).write_text(merged_text)
    (ROOT / copies["unmerged"]).write_text(unmerged_text)
    return text, merged, copies


def run(label, text, netlist, corners):
    """One signoff sim of the three benches at every corner on a configuration whose pa_core is netlist."""
    config = OUT / f"{label}.toml"
    (ROOT / config).write_text(f"# copy of {CONFIG} by studies/merge_check.py, pa_core from {netlist.name}\n"
                               + with_extracted(text, netlist.as_posix()))
    command = ["signoff", "sim", config.as_posix(), *BENCHES, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(CORES), "--out", (OUT / label).as_posix()]
    print("$ " + " ".join(command), flush=True)
    log = ROOT / OUT / f"{label}.log"
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # signoff sim exits 1 while a row is unmet; the figures are still written
    if done.returncode > 1:
        sys.exit(f"merge_check: signoff sim exited {done.returncode} on {label}, see {log.relative_to(ROOT)}")
    return command


def values(label, rows, corners):
    """{(bench, figure, corner): value} from the run's spec/values.csv."""
    path = ROOT / OUT / label / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"merge_check: {path.relative_to(ROOT)} is missing")
    with path.open(newline="") as handle:
        table = {(row["row"], row["where"]): row["value"] for row in csv.DictReader(handle)}
    found = {}
    for bench, figure, _ in FIGURES:
        name = rows[f"{bench}.{figure}"]
        for corner in corners:
            text = table.get((name, corner))
            try:
                found[bench, figure, corner] = float(text)
            except (TypeError, ValueError):
                sys.exit(f"merge_check: {path.relative_to(ROOT)} has no number for row {name} at {corner}: {text!r}")
    return found


def shown(form, number):
    """number in form, with no minus sign on a figure that rounds to zero."""
    text = form.format(number)
    return text.lstrip("-") if float(text) == 0 else text


def main():
    if len(sys.argv) != 1:
        sys.exit("usage: python3 studies/merge_check.py")
    command = "python3 " + " ".join(sys.argv)
    date = datetime.now(timezone.utc).date().isoformat()
    corners, rows = corners_and_rows(CONFIG)
    missing = [f"{bench}.{figure}" for bench, figure, _ in FIGURES if f"{bench}.{figure}" not in rows]
    if not corners or missing:
        sys.exit(f"merge_check: {CONFIG} has no corners or no row for {', '.join(missing)}")
    text, merged, copies = snapshot()

    commands, found = {}, {}
    for label in ("merged", "unmerged"):
        commands[label] = run(label, text, copies[label], corners)
        found[label] = values(label, rows, corners)

    body_rows = []
    for bench, figure, form in FIGURES:
        for label in ("merged", "unmerged"):
            body_rows.append([f"{bench}.{figure}", label] + [form.format(found[label][bench, figure, c]) for c in corners])
        body_rows.append([f"{bench}.{figure}", "merged - unmerged"]
                         + [shown(form, found["merged"][bench, figure, c] - found["unmerged"][bench, figure, c])
                            for c in corners])
    digests = ", ".join(f"{label} {hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:12]}"
                        for label, path in copies.items())
    caption = (f"AC rows on the merged extraction ({merged}, one device per finger array) against the unmerged one ({UNMERGED}), "
               f"from `{command}` on {date}")
    rst = list_table(caption, ["Figure", "Netlist"] + corners, body_rows)
    rst += ("\nRuns: " + "; ".join(f"``{' '.join(commands[label])}``" for label in commands)
            + f". Figures from each run's spec/values.csv. Netlist SHA-256 prefixes: {digests}.\n")
    (ROOT / OUT / "table.rst").write_text(rst)
    with (ROOT / OUT / "table.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "corner", "merged", "unmerged", "difference"])
        for bench, figure, _ in FIGURES:
            for c in corners:
                a, b = found["merged"][bench, figure, c], found["unmerged"][bench, figure, c]
                writer.writerow([bench, figure, c, a, b, a - b])
    print(rst, end="")


if __name__ == "__main__":
    main()
