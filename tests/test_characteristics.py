import pytest

from benches import measure
from docgen import characteristics

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_min_typical_max_in_either_order(tmp_path, order):
    figures = {"tt": 12.5, "ss_hot": 9.25, "ff_cold": 12.75}
    path = write(tmp_path, "".join(f"p1db,{where},{figures[where]},dBm,schematic\n" for where in order))
    cells = characteristics.table_row(characteristics.read_values(path), "p1db", "Output P1dB", "", "extracted core", 2)
    assert cells == ["Output P1dB", "", "9.25 (ss_hot)", "12.50", "12.75 (ff_cold)", "dBm", "extracted core"]


def test_mismatch_samples_are_named(tmp_path):
    path = write(tmp_path, "odd,tt sample 3,0.39,,schematic\nodd,tt sample 1,0.36,,schematic\n")
    cells = characteristics.table_row(characteristics.read_values(path), "odd", "Odd", "", "extracted core", 2)
    assert cells[2:5] == ["0.36 (tt #1)", "", "0.39 (tt #3)"]


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, "gain,tt,24.5,dB,schematic\n")
    with pytest.raises(measure.MeasurementError, match="row p1db has no value"):
        characteristics.table_row(characteristics.read_values(path), "p1db", "Output P1dB", "", "model", 2)


@pytest.mark.parametrize("text, says", [("p1db,tt,abc,dBm,schematic\n", "not a number"),
                                        ("p1db,tt,nan,dBm,schematic\n", "not finite"),
                                        ("p1db,tt\n", "fields")])
def test_garbled_values_fail(tmp_path, text, says):
    with pytest.raises(measure.MeasurementError, match=says):
        characteristics.read_values(write(tmp_path, text))


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        characteristics.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("a,b\n")
    with pytest.raises(measure.MeasurementError, match="header"):
        characteristics.read_values(tmp_path / "values.csv")


def test_table_replaces_only_the_text_between_markers():
    document = f"Intro\n\n{characteristics.BEGIN}\nold table\n{characteristics.END}\n\nAfter\n"
    new = characteristics.replace_table(document, f"{characteristics.BEGIN}\nnew\n{characteristics.END}")
    assert new == f"Intro\n\n{characteristics.BEGIN}\nnew\n{characteristics.END}\n\nAfter\n"


@pytest.mark.parametrize("document", ["no markers\n", f"{characteristics.END}\n{characteristics.BEGIN}\n",
                                      f"{characteristics.BEGIN}\n{characteristics.BEGIN}\n{characteristics.END}\n"])
def test_missing_or_misplaced_markers_fail(document):
    with pytest.raises(measure.MeasurementError, match="needs one line"):
        characteristics.replace_table(document, "table")


def test_each_mode_replaces_its_own_table():
    begin, end = characteristics.markers("5dbm")
    document = (f"Intro\n\n{characteristics.BEGIN}\nmain\n{characteristics.END}\n\nModes\n\n{begin}\nfive\n{end}\n")
    main = characteristics.replace_table(document, f"{characteristics.BEGIN}\nnew main\n{characteristics.END}")
    assert "new main" in main and "\nfive\n" in main and "\nmain\n" not in main
    five = characteristics.replace_table(document, f"{begin}\nnew five\n{end}", "5dbm")
    assert "new five" in five and "\nmain\n" in five and "\nfive\n" not in five


def test_a_mode_without_its_markers_is_refused():
    document = f"{characteristics.BEGIN}\nmain\n{characteristics.END}\n"
    with pytest.raises(measure.MeasurementError, match="5dbm"):
        characteristics.replace_table(document, "table", "5dbm")


def test_5dbm_rows_are_rows_of_its_configuration():
    import tomllib
    from pathlib import Path
    with open(Path(__file__).resolve().parent.parent / "signoff" / "pa_5dbm.toml", "rb") as stream:
        names = {entry["name"] for entry in tomllib.load(stream)["spec"]}
    assert {row[0] for row in characteristics.ROWS_5DBM} <= names
