import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from docgen import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_hot"]


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def draw(name, case, out):
    runs = datasheet.Runs([case / "run"])
    path = out / f"{name}.png"
    if name == "odd_loop_gain":
        datasheet.odd_loop_gain(runs, datasheet.Runs([case / "riso_removed"]), path)
    else:
        datasheet.PLOTS[name](runs, CORNERS, path)
    return path


# PLOTS FROM THE SYNTHETIC RUNS

@pytest.mark.parametrize("name", list(datasheet.PLOTS))
def test_plot_is_written(name, case, tmp_path):
    path = draw(name, case, tmp_path / "plots")
    assert png_size(path) == (640, 420)


def test_command_draws_every_plot(case, tmp_path):
    datasheet.main([str(case / "run"), "--riso-removed", str(case / "riso_removed"), "--corners", ",".join(CORNERS),
                    "--out", str(tmp_path / "plots")])
    assert sorted(path.stem for path in (tmp_path / "plots").glob("*.png")) == sorted(datasheet.PLOTS)


def test_a_second_mode_names_its_files(case, tmp_path):
    datasheet.main([str(case / "run"), "--corners", ",".join(CORNERS), "--mode", "5dbm", "--only",
                    "output_power,drain_efficiency,quiescent_current,turn_on", "--out", str(tmp_path / "plots")])
    assert sorted(path.stem for path in (tmp_path / "plots").glob("*.png")) == [
        "drain_efficiency_5dbm", "output_power_5dbm", "quiescent_current_5dbm", "turn_on_5dbm"]


def test_unknown_mode_is_refused(case, tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main([str(case / "run"), "--mode", "9dbm", "--out", str(tmp_path / "plots")])


# REFUSED INPUT

MISSING = [
    ("s_parameters", "run/spec/sparam/ss_hot/sparams.txt"),
    ("odd_loop_gain", "riso_removed/spec/odd_loop/tt/drain_16.txt"),
    ("quiescent_current", "run/spec/iq_trim/tt/command.log"),
    ("output_power", "run/spec/large_signal/ss_hot/model_curve.csv"),
    ("output_power", "run/spec/large_signal/tt/transistor_points.csv"),
    ("drain_efficiency", "run/spec/large_signal/tt/transistor_points.csv"),
    ("drain_efficiency", "run/spec/large_signal/ss_hot"),
]


@pytest.mark.parametrize("name, missing", MISSING)
def test_missing_input_is_named(name, missing, case, tmp_path):
    gone = case / missing
    shutil.rmtree(gone) if gone.is_dir() else gone.unlink()
    with pytest.raises(measure.MeasurementError, match="is missing") as error:
        draw(name, case, tmp_path)
    assert str(gone) in str(error.value) and "\n" not in str(error.value)
    assert not (tmp_path / f"{name}.png").exists()


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


GARBLED = [
    ("s_parameters", "run/spec/sparam/tt/sparams.txt", lambda path: replace_line(path, 5, "1e8 0.1 nan")),
    ("s_parameters", "run/spec/sparam/tt/sparams.txt", lambda path: path.write_bytes(b"\xff\xfe\x00garbage")),
    ("odd_loop_gain", "run/spec/odd_loop/tt/gate_16.txt", lambda path: replace_line(path, 3, "0.1e9 1 2 3 x 5 6 7 8")),
    ("quiescent_current", "run/spec/iq_trim/ss_hot/command.log", lambda path: replace_line(path, 3, "iq_27c_ma = six")),
    ("quiescent_current", "run/spec/iq_trim/tt/command.log", lambda path: replace_line(path, 4, "")),
    ("quiescent_current", "run/spec/iq_trim/tt/command.log", lambda path: replace_line(path, 0, "Traceback (most recent call last):")),
    ("output_power", "run/spec/large_signal/tt/model_curve.csv", lambda path: replace_line(path, 0, "drive_dbm,pout_dbm,gain_db")),
    ("output_power", "run/spec/large_signal/tt/model_curve.csv", lambda path: replace_line(path, 7, "-18.5,6.1,24.6")),
    ("output_power", "run/spec/large_signal/ss_hot/model_curve.csv", lambda path: replace_line(path, 9, "-30,0,30,0")),
    ("output_power", "run/spec/large_signal/ss_hot/transistor_points.csv", lambda path: path.write_text("")),
    ("drain_efficiency", "run/spec/large_signal/tt/transistor_points.csv", lambda path: replace_line(path, 2, "-15.5,8.8,24.3,inf,30,-58")),
    ("drain_efficiency", "run/spec/large_signal/ss_hot/transistor_points.csv",
     lambda path: path.write_text(path.read_text().splitlines()[0] + "\n-15.5,8.8,24.3,30,30,-58\n")),
]


@pytest.mark.parametrize("name, garbled, garble", GARBLED)
def test_garbled_input_is_named(name, garbled, garble, case, tmp_path):
    path = case / garbled
    garble(path)
    with pytest.raises(measure.MeasurementError) as error:
        draw(name, case, tmp_path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


def set_column(path, column, value):
    table = np.loadtxt(path)
    table[:, column] = value
    np.savetxt(path, table, fmt="%.4g")


ENABLE_GARBLED = {
    "missing": lambda path: path.unlink(),
    "text": lambda path: replace_line(path, 40, "1.95e-07 0.6119 0.5154 * 0 1.8 0 0.014 0.005 2e-07 3e-07 -0.0001"),
    "short row": lambda path: replace_line(path, 300, "1.5e-06 0.6119 0.5154 0 0 1.8 1.8 0.014 0.005 0.01 0.004"),
    "EN of copy b held low": lambda path: set_column(path, 6, 0.0),
    "cut before the limit": lambda path: path.write_text("".join(path.read_text().splitlines(True)[:300])),
}


@pytest.mark.parametrize("garble", list(ENABLE_GARBLED))
def test_turn_on_refuses_missing_or_garbled_table(garble, case, tmp_path):
    path = case / "run/spec/enable/ss_hot/enable.txt"
    ENABLE_GARBLED[garble](path)
    with pytest.raises(measure.MeasurementError) as error:
        draw("turn_on", case, tmp_path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)
    assert not (tmp_path / "turn_on.png").exists()


def test_bench_in_two_run_folders_is_refused(case, tmp_path):
    shutil.copytree(case / "run" / "spec" / "sparam", case / "riso_removed" / "spec" / "sparam")
    runs = datasheet.Runs([case / "run", case / "riso_removed"])
    with pytest.raises(measure.MeasurementError, match="both"):
        datasheet.s_parameters(runs, CORNERS, tmp_path / "s_parameters.png")


def test_command_fails_on_one_line(case, tmp_path):
    (case / "run" / "spec" / "large_signal" / "ss_hot" / "model_curve.csv").unlink()
    done = subprocess.run([sys.executable, "-m", "docgen.datasheet", str(case / "run"), "--riso-removed",
                           str(case / "riso_removed"), "--corners", ",".join(CORNERS), "--only", "output_power",
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == [f"datasheet: {case}/run/spec/large_signal/ss_hot/model_curve.csv is missing"]
