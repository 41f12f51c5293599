import argparse
import csv
import math
from pathlib import Path

from benches import measure

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_cold_plow", "sf_hot_high")
TRANSISTORS = "extracted blocks"
MODEL = "model"

# ROWS OF THE TABLE
# row of signoff/pa.toml, parameter, conditions, source, digits
ROWS = [
    ("function", "Output power", "0 dBm available drive", TRANSISTORS, 2),
    ("p1db", "Output P1dB", "", TRANSISTORS, 2),
    ("model_p1db", "Output P1dB", "", MODEL, 2),
    ("model_agreement", "Model output against transistors", "at the model's P1dB drive, tt", f"{MODEL} and {TRANSISTORS}", 2),
    ("drain_efficiency", "Drain efficiency", "8 dBm output", TRANSISTORS, 1),
    ("p1db_package", "Output P1dB", "integration environment", TRANSISTORS, 2),
    ("drain_efficiency_package", "Drain efficiency", "8 dBm output, integration environment", TRANSISTORS, 1),
    ("supply_power", "Supply power, driver and bias included", "8 dBm output, tt", TRANSISTORS, 1),
    ("hd3", "Third harmonic", "8 dBm output", TRANSISTORS, 1),
    ("gain", "Transducer gain", "small signal, 2.45 GHz", TRANSISTORS, 2),
    ("model_gain", "Transducer gain", "small signal, 2.45 GHz", MODEL, 2),
    ("k_factor", "Least Rollett K", "0.1 to 10 GHz, die-level ground", TRANSISTORS, 2),
    ("k_factor_package", "Least Rollett K", "0.1 to 10 GHz, in the package", TRANSISTORS, 2),
    ("gain_package", "Transducer gain", "small signal, 2.45 GHz, in the package", TRANSISTORS, 2),
    ("k_factor_chipscale", "Least Rollett K", "0.1 to 10 GHz, chip-scale package", TRANSISTORS, 2),
    ("k_factor_window", "Least Rollett K", "0.1 to 10 GHz, grounds at 0.2 nH, supplies at 0.1 and 2 nH", TRANSISTORS, 2),
    ("k_factor_window_goal", "Least Rollett K", "0.1 to 10 GHz, grounds at 0.3 nH, supplies at 0.1 and 2 nH", TRANSISTORS, 2),
    ("gain_peak", "Gain peak over the carrier's gain", "0.1 to 10 GHz, die level", TRANSISTORS, 2),
    ("odd_loop_gain", "Odd-mode loop gain", "at a zero-phase crossing, 0.1 to 10 GHz", TRANSISTORS, 3),
    ("odd_loop_gain_mismatch", "Odd-mode loop gain", "20 mismatch samples at tt", TRANSISTORS, 3),
    ("odd_margin", "Odd-mode phase margin", "0.1 to 10 GHz", TRANSISTORS, 1),
    ("iq_untrimmed", "Quiescent current before trim", "code 16", TRANSISTORS, 2),
    ("iq_untrimmed_mismatch", "Quiescent current before trim", "code 16, 20 mismatch samples at tt and ff_cold", TRANSISTORS, 2),
    ("iq_trimmed", "Quiescent current error after trim", "-20 to 85 C", TRANSISTORS, 2),
    ("iq_trimmed_mismatch", "Quiescent current error after trim", "-20 to 85 C, 20 mismatch samples at tt and ff_cold", TRANSISTORS, 2),
    ("driver_stability", "Driver self-bias loop phase margin", "", TRANSISTORS, 1),
    ("driver_startup", "Start-up settling", "supply ramp to 1 % of final", TRANSISTORS, 0),
]

# The 5 dBm mode's rows, of signoff/pa_5dbm.toml
ROWS_5DBM = [
    ("p1db", "Output P1dB", "", TRANSISTORS, 2),
    ("model_p1db", "Output P1dB", "", MODEL, 2),
    ("model_agreement", "Model output against transistors", "at the model's P1dB drive, tt", f"{MODEL} and {TRANSISTORS}", 2),
    ("drain_efficiency", "Drain efficiency", "5 dBm output", TRANSISTORS, 1),
    ("p1db_package", "Output P1dB", "integration environment", TRANSISTORS, 2),
    ("drain_efficiency_package", "Drain efficiency", "5 dBm output, integration environment", TRANSISTORS, 1),
    ("supply_power", "Supply power, driver and bias included", "5 dBm output, tt", TRANSISTORS, 1),
    ("hd3", "Third harmonic", "5 dBm output", TRANSISTORS, 1),
    ("gain", "Transducer gain", "small signal, 2.45 GHz", TRANSISTORS, 2),
    ("k_factor", "Least Rollett K", "0.1 to 10 GHz, die-level ground", TRANSISTORS, 2),
    ("k_factor_package", "Least Rollett K", "0.1 to 10 GHz, in the package", TRANSISTORS, 2),
    ("k_factor_chipscale", "Least Rollett K", "0.1 to 10 GHz, chip-scale package", TRANSISTORS, 2),
    ("k_factor_window", "Least Rollett K", "0.1 to 10 GHz, grounds at 0.2 nH, supplies at 0.1 and 2 nH", TRANSISTORS, 2),
    ("k_factor_window_goal", "Least Rollett K", "0.1 to 10 GHz, grounds at 0.3 nH, supplies at 0.1 and 2 nH", TRANSISTORS, 2),
    ("gain_peak", "Gain peak over the carrier's gain", "0.1 to 10 GHz, die level", TRANSISTORS, 2),
    ("odd_loop_gain", "Odd-mode loop gain", "at a zero-phase crossing, 0.1 to 10 GHz", TRANSISTORS, 3),
    ("odd_margin", "Odd-mode phase margin", "0.1 to 10 GHz", TRANSISTORS, 1),
    ("drain_load", "Load line at each drain", "small signal, at the pads", TRANSISTORS, 0),
    ("drain_load_package", "Load line at each drain", "small signal, behind the RF lead", TRANSISTORS, 0),
    ("network_loss", "Loss of arms and match", "small signal, at the pads", TRANSISTORS, 2),
    ("iq_untrimmed", "Quiescent current before trim", "code 16", TRANSISTORS, 2),
    ("iq_untrimmed_mismatch", "Quiescent current before trim", "code 16, 20 mismatch samples at tt and ff_cold", TRANSISTORS, 2),
    ("iq_trimmed", "Quiescent current error after trim", "-20 to 85 C", TRANSISTORS, 2),
    ("iq_trimmed_mismatch", "Quiescent current error after trim", "-20 to 85 C, 20 mismatch samples at tt and ff_cold", TRANSISTORS, 2),
    ("cascode_vds_peak", "Cascode drain-source peak", "0 dBm available drive", TRANSISTORS, 2),
    ("thin_vgs_peak", "Thin-device gate-source peak", "0 dBm available drive", TRANSISTORS, 2),
]
TABLES = {"8dbm": ROWS, "5dbm": ROWS_5DBM}


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise measure.MeasurementError(f"{path}:1 is not the header row,where,value,unit,...")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 4:
            raise measure.MeasurementError(f"{path}:{number} has {len(line)} fields, not at least 4")
        try:
            value = float(line[2])
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number} value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{path}:{number} value {line[2]!r} is not finite")
        values.setdefault(line[0], []).append((line[1], value, line[3]))
    return values


def table_row(values, row, parameter, conditions, source, digits):
    """Parameter, conditions, min, typical, max, unit and source; typical is tt without mismatch."""
    found = values.get(row)
    if not found:
        raise measure.MeasurementError(f"row {row} has no value in the run")
    numbers = [value for _, value, _ in found]
    typical = [value for where, value, _ in found if where == "tt"]
    low = min(numbers)
    high = max(numbers)
    lowest = next(where for where, value, _ in found if value == low)
    highest = next(where for where, value, _ in found if value == high)
    text = f"{{:.{digits}f}}".format
    cells = [parameter, conditions, f"{text(low)} ({lowest})", text(typical[0]) if typical else "",
             f"{text(high)} ({highest})", found[0][2], source]
    return [cell.replace("sample ", "#") for cell in cells]


BEGIN = ".. characteristics begin"
END = ".. characteristics end"


def markers(mode):
    """The lines around a mode's table; the main mode's carry no name."""
    if mode == "8dbm":
        return BEGIN, END
    return f".. characteristics {mode} begin", f".. characteristics {mode} end"


def render(values, run, mode="8dbm"):
    begin, end = markers(mode)
    option = "" if mode == "8dbm" else f" --mode {mode}"
    lines = [begin, f".. Generated by python3 -m docgen.characteristics{option} from {run}. Do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 24 22 12 8 12 6 12", "",
             "   * - Parameter", "     - Conditions", "     - Min (where)", "     - Typ (tt)", "     - Max (where)",
             "     - Unit", "     - From"]
    for entry in TABLES[mode]:
        cells = table_row(values, *entry)
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines + ["", end])


def replace_table(document, table, mode="8dbm"):
    """The document with the text between the mode's markers, markers included, replaced by the table."""
    begin, end = markers(mode)
    lines = document.splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(end) < lines.index(begin):
        raise measure.MeasurementError(f"the document needs one line {begin!r} and, after it, one line {end!r}")
    start = 0 if document.startswith(f"{begin}\n") else document.find(f"\n{begin}\n") + 1
    stop = document.find(f"\n{end}", start) + 1
    return document[:start] + table + document[stop + len(end):]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m docgen.characteristics",
                                     description="Write the datasheet's table of electrical characteristics from a run.")
    parser.add_argument("values", help="spec/values.csv of signoff run signoff/pa.toml, or signoff/pa_5dbm.toml")
    parser.add_argument("datasheet", help="the datasheet, whose table between its markers is rewritten")
    parser.add_argument("--mode", default="8dbm", choices=sorted(TABLES), help="the mode whose rows the run holds")
    arguments = parser.parse_args()
    table = render(read_values(arguments.values), arguments.values, arguments.mode)
    path = Path(arguments.datasheet)
    path.write_text(replace_table(path.read_text(), table, arguments.mode))
    print(f"wrote the table of {path}")


if __name__ == "__main__":
    from benches import report

    report.run("characteristics", main)
