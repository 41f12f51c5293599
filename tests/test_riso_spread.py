import shutil
from pathlib import Path

import pytest

from studies import riso_spread as study

CASES = Path(__file__).parent / "cases" / "riso_spread"
CORNERS = ["tt", "ss_hot"]
FACTORS = (0.8, 1.0, 1.2)


def rows():
    return study.row_names(Path("pa.toml"), CASES)


def known():
    return {factor: study.read_run(CASES / f"x{factor:.1f}", rows(), CORNERS) for factor in FACTORS}


def cells(text, label):
    """The cells of the first table row whose stub is label."""
    block = text.split(f"   * - {label}\n")[1].split("   * - ")[0]
    return [line.removeprefix("     - ") for line in block.splitlines() if line.startswith("     - ")]


def found_with(figure, values):
    """A run at tt and ss_hot in which only figure differs from the 1.0 case."""
    found = {factor: dict(data) for factor, data in known().items()}
    for factor in FACTORS:
        found[factor][figure, "tt"], found[factor][figure, "ss_hot"] = values
    return found


def test_rows_and_bounds_from_the_configuration():
    assert rows() == {"loop_gain_max": ("odd_loop_gain", 0.5), "odd_margin_deg": ("odd_margin", 45.0)}


def test_known_table():
    found = known()
    assert found[1.2]["riso_ohm", "ss_hot"] == 547.59614719
    text = study.table(found, CORNERS, rows(), "known")
    assert cells(text, "tt") == ["0.474", "0.385", "0.366", "55.3", "60.1", "44.2"]
    assert cells(text, "ss_hot") == ["0.468", "0.457", "0.503", "47.9", "51.2", "46.0"]
    assert cells(text, "Worst") == ["0.474 (tt)", "0.457 (ss_hot)", "0.503 (ss_hot)",
                                    "47.9 (ss_hot)", "51.2 (ss_hot)", "44.2 (tt)"]
    assert cells(text, "Within 0.5 and 45 deg") == ["yes", "yes", "**no**", "yes", "yes", "**no**"]

    ratios = text.split("with its ratio to the drawn Riso")[1]
    assert cells(ratios, "Corner") == ["0.8 x, L = 0.71 um", "1.0 x, L = 1.2 um", "1.2 x, L = 1.69 um"]
    assert cells(ratios, "tt") == ["315.8 (0.799)", "395.4 (1.000)", "474.9 (1.201)"]
    assert cells(ratios, "ss_hot") == ["361.4 (0.795)", "454.5 (1.000)", "547.6 (1.205)"]

    lines = text.splitlines()[-4:]
    assert lines[0] == ("At 0.8 times Riso the loop gain reaches 0.474 (tt) and the margin falls to 47.9 degrees "
                        "(ss_hot), within 0.5 and 45 degrees.")
    assert lines[2] == ("At 1.2 times Riso the loop gain reaches 0.503 (ss_hot) and the margin falls to 44.2 degrees "
                        "(tt), so the loop gain is above 0.5 and the margin is under 45 degrees.")
    assert lines[3] == ("Over the corners riso_op reads 0.795 to 0.799 times the drawn Riso in the 0.8 copy and "
                        "1.201 to 1.205 times the drawn Riso in the 1.2 copy.")


@pytest.mark.parametrize("values", [(0.41, 0.52), (0.52, 0.41)])
def test_highest_loop_gain_in_either_order(values):
    corner = CORNERS[values.index(0.52)]
    assert study.worst(dict(zip([("loop_gain_max", c) for c in CORNERS], values)), "loop_gain_max", CORNERS) == \
        (0.52, corner)
    text = study.table(found_with("loop_gain_max", values), CORNERS, rows(), "order")
    assert cells(text, "Worst")[:3] == [f"0.520 ({corner})"] * 3
    assert cells(text, "Within 0.5 and 45 deg")[:3] == ["**no**"] * 3


@pytest.mark.parametrize("values", [(44.5, 58.0), (58.0, 44.5)])
def test_least_margin_in_either_order(values):
    corner = CORNERS[values.index(44.5)]
    text = study.table(found_with("odd_margin_deg", values), CORNERS, rows(), "order")
    assert cells(text, "Worst")[3:] == [f"44.5 ({corner})"] * 3
    assert cells(text, "Within 0.5 and 45 deg")[3:] == ["**no**"] * 3
    assert "so the margin is under 45 degrees." in text


def test_figures_at_their_bounds_are_within():
    found = found_with("loop_gain_max", (0.5, 0.5))
    for factor in FACTORS:
        found[factor]["odd_margin_deg", "tt"] = found[factor]["odd_margin_deg", "ss_hot"] = 45.0
    text = study.table(found, CORNERS, rows(), "bounds")
    assert cells(text, "Within 0.5 and 45 deg") == ["yes"] * 6


# RISO IN THE COPIES
def test_lengths_in_schematic_and_layout():
    schematic, layout = (CASES / "pa_core.spice").read_text(), (CASES / "pa_core.tcl").read_text()
    short_schematic, short_layout = study.with_length(schematic, layout, 0.71)
    assert study.schematic_riso(short_schematic) == (2.0, 0.71)
    assert study.layout_riso(short_layout) == (2.0, 0.71)
    assert [line for line in short_schematic.splitlines() if line not in schematic.splitlines()] == \
        ["xriso D1 D2 VSS sky130_fd_pr__res_high_po W=2 L=0.71"]
    assert [line for line in short_layout.splitlines() if line not in layout.splitlines()] == ["set riso_l 0.71"]
    assert study.with_length(schematic, layout, 1.2) == (schematic, layout)
    assert study.layout_riso(study.with_length(schematic, layout, 1.69)[1]) == (2.0, 1.69)


def test_lengths_follow_the_resistance_with_its_heads():
    # 160.5 ohm of heads and 162.3 ohm per um of leff = L + 0.247 um at tt (the kit's combined model, W = 2)
    def ohm(length):
        return 160.494 + 162.331 * (length + 0.247)
    assert ohm(study.LENGTHS[0.8]) / ohm(study.LENGTHS[1.0]) == pytest.approx(0.8, abs=0.002)
    assert ohm(study.LENGTHS[1.2]) / ohm(study.LENGTHS[1.0]) == pytest.approx(1.2, abs=0.002)


@pytest.mark.parametrize("old, new, says", [
    ("W=2 L=1.2", "W=2 L=1.3", "spice/pa_core.spice has Riso at W = 2, L = 1.3"),
    ("xriso D1 D2", "xriso D1 D3", "holds 0 xriso lines"),
])
def test_a_schematic_off_the_study_fails(old, new, says):
    schematic = (CASES / "pa_core.spice").read_text().replace(old, new)
    with pytest.raises(study.StudyError, match=says):
        study.with_length(schematic, (CASES / "pa_core.tcl").read_text(), 0.71)


@pytest.mark.parametrize("old, new, says", [
    ("set riso_l 1.2", "set riso_l 1.25", "layout/pa_core.tcl has Riso at W = 2, L = 1.25"),
    ("set riso_l 1.2", "set riso_l 1.2\nset riso_l 1.2", "sets riso_l 2 times"),
    ("set riso_w 2.0", "", "sets riso_w 0 times"),
])
def test_a_layout_off_the_study_fails(old, new, says):
    layout = (CASES / "pa_core.tcl").read_text().replace(old, new)
    with pytest.raises(study.StudyError, match=says):
        study.with_length((CASES / "pa_core.spice").read_text(), layout, 0.71)


def test_riso_of_the_extraction():
    text = (CASES / "extracted.spice").read_text()
    assert study.extracted_riso(text) == (2.0, 1.2)
    assert study.extracted_riso(text.replace("D1 D2 VSS", "D2 D1 VSS")) == (2.0, 1.2)
    with pytest.raises(study.StudyError, match="holds 0 res_high_po"):
        study.extracted_riso(text.replace("X231 D1 D2", "X231 D1 VB"))
    with pytest.raises(study.StudyError, match="no w and l"):
        study.extracted_riso(text.replace(" l=1.2", ""))


# MISSING OR GARBLED RUNS
def broken(tmp_path, factor=1.0):
    run = tmp_path / "run"
    shutil.copytree(CASES / f"x{factor:.1f}", run)
    return run


@pytest.mark.parametrize("old, new, says", [
    ("odd_loop_gain,ss_hot,0.457", "odd_loop_gain,ss_hot,nan", "odd_loop_gain at ss_hot: 'nan' is not finite"),
    ("odd_margin,tt,60.1", "odd_margin,tt,", "odd_margin at tt: '' is not a number"),
    ("odd_margin,tt,60.1,deg,schematic\n", "", "holds 0 values of odd_margin at tt"),
    ("odd_margin,tt,60.1,deg,schematic\n", "odd_margin,tt,60.1,deg,schematic\nodd_margin,tt,61.0,deg,schematic\n",
     "holds 2 values of odd_margin at tt"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "is not the header"),
    ("gain_peak,tt,0.29,dB,schematic", "gain_peak,tt,0.29", "is not a row of 5 fields"),
])
def test_garbled_values_fail(tmp_path, old, new, says):
    run = broken(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=says):
        study.read_run(run, rows(), CORNERS)


def test_missing_values_fail(tmp_path):
    run = broken(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(study.StudyError, match="values.csv is missing"):
        study.read_run(run, rows(), CORNERS)


def test_a_corner_without_a_run_fails():
    with pytest.raises(study.StudyError, match="values of odd_loop_gain at ff_cold, not one"):
        study.read_run(CASES / "x1.0", rows(), CORNERS + ["ff_cold"])


@pytest.mark.parametrize("old, new, says", [
    ("riso_ohm = 4.5451e+02\n", "", "prints riso_ohm 0 times"),
    ("riso_ohm = 4.5451e+02\n", "riso_ohm = 4.5451e+02\nriso_ohm = 4.5451e+02\n", "prints riso_ohm 2 times"),
    ("riso_ohm = 4.5451e+02", "riso_ohm = 4.5451e+02 ohm", "'4.5451e\\+02 ohm' is not a number"),
])
def test_garbled_riso_log_fails(tmp_path, old, new, says):
    run = broken(tmp_path)
    path = run / "spec" / "riso_op" / "ss_hot" / "run.log"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=says):
        study.read_run(run, rows(), CORNERS)


def test_missing_riso_log_fails(tmp_path):
    run = broken(tmp_path)
    (run / "spec" / "riso_op" / "tt" / "run.log").unlink()
    with pytest.raises(study.StudyError, match="run.log is missing"):
        study.read_run(run, rows(), CORNERS)


def test_a_configuration_without_the_rows_fails(tmp_path):
    (tmp_path / "pa.toml").write_text('[[spec]]\nname = "odd_margin"\nfigure = "odd_loop.odd_margin_deg"\n')
    with pytest.raises(study.StudyError, match="no row bounding odd_loop.loop_gain_max, odd_loop.odd_margin_deg"):
        study.row_names(Path("pa.toml"), tmp_path)
