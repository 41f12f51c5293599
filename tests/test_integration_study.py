from pathlib import Path

import pytest

from studies import integration as study

CASES = Path(__file__).parent / "cases" / "integration"
CORNERS = ["tt", "ss_hot", "ss_cold_plow"]


def figures(p1db, efficiency):
    return {"p1db_dbm": 10.0, "drain_eff_pct": 25.0, "package_p1db_dbm": p1db, "package_drain_eff_pct": efficiency,
            "package_gain_reference_db": 26.0}


def test_known_table():
    found = study.corner_figures(CASES / "run", CORNERS)
    assert found["ss_cold_plow"]["package_p1db_dbm"] == 7.91566
    text = study.table(found, 8, 20, "known run")
    lines = text.splitlines()
    assert lines[0] == ".. list-table:: known run"
    rows = text.split("   * - ")[2:]
    assert [row.split()[0] for row in rows] == CORNERS
    assert rows[0].split() == ["tt", "-", "11.24", "-", "25.44", "-", "9.80", "-", "19.40", "-", "28.01"]
    assert rows[1].split() == ["ss_hot", "-", "9.37", "-", "27.89", "-", "8.65", "-", "29.34", "-", "26.09"]
    assert rows[2].split()[:11] == ["ss_cold_plow", "-", "9.15", "-", "28.62", "-", "7.92", "-", "21.51", "-", "25.17"]
    assert lines[-1] == (
        "The least P1dB in the package is 7.92 dBm (ss_cold_plow) and the least drain efficiency at 8 dBm is "
        "19.40 % (tt). P1dB falls under 8 dBm at ss_cold_plow, drain efficiency under 20 % at tt, and P1dB under "
        "the design target of 9 dBm at ss_hot and ss_cold_plow.")


def test_bounds_come_from_the_package_rows():
    config = Path("crossings.toml")
    assert study.row_bound(config, "large_signal.package_p1db_dbm", "min", CASES) == 8
    assert study.row_bound(config, "large_signal.package_drain_eff_pct", "min", CASES) == 20
    with pytest.raises(study.StudyError, match="no row with a max"):
        study.row_bound(config, "large_signal.package_p1db_dbm", "max", CASES)


def test_corners_of_the_configuration_and_its_includes():
    assert study.corner_names(Path("crossings.toml"), CASES) == ["tt", "ss_hot", "ss_cold_plow", "sf_hot_low"]


@pytest.mark.parametrize("order", [(8.4, 9.6), (9.6, 8.4)])
def test_least_p1db_in_either_order(order):
    found = {"tt": figures(order[0], 25.0), "ss_hot": figures(order[1], 25.0)}
    corner = "tt" if order[0] < order[1] else "ss_hot"
    assert study.least(found, "package_p1db_dbm") == (8.4, corner)
    assert f"is 8.40 dBm ({corner})" in study.table(found, 8, 20, "order")
    assert study.under(found, "package_p1db_dbm", 9) == [corner]


@pytest.mark.parametrize("order", [(19.5, 23.0), (23.0, 19.5)])
def test_least_efficiency_in_either_order(order):
    found = {"tt": figures(10.0, order[0]), "ss_hot": figures(10.0, order[1])}
    corner = "tt" if order[0] < order[1] else "ss_hot"
    text = study.table(found, 8, 20, "order")
    assert f"efficiency at 8 dBm is 19.50 % ({corner})" in text
    assert f"drain efficiency under 20 % at {corner}," in text


def test_a_figure_at_its_bound_is_not_under_it():
    found = {"tt": figures(8.0, 20.0), "ss_hot": figures(9.0, 21.0)}
    text = study.table(found, 8, 20, "bounds")
    assert "under 8 dBm at no corner, drain efficiency under 20 % at no corner" in text
    assert "design target of 9 dBm at tt." in text


@pytest.mark.parametrize("case, says", [("not_a_number", "package_p1db_dbm = '--' is not a finite number"),
                                        ("not_finite", "package_drain_eff_pct = 'nan' is not a finite number"),
                                        ("with_unit", "p1db_dbm = '11.2362 dBm' is not a finite number"),
                                        ("twice", "p1db_dbm is printed twice"),
                                        ("stopped", "no package_p1db_dbm \\(last line: large_signal: 1 is not bracketed"),
                                        ("empty", "no p1db_dbm, drain_eff_pct, .* \\(the log is empty\\)"),
                                        ("absent", "command.log is missing")])
def test_missing_or_garbled_log_fails(case, says):
    with pytest.raises(study.StudyError, match=says):
        study.corner_figures(CASES / "broken", [case])


def test_every_corner_at_fault_is_named():
    with pytest.raises(study.StudyError) as error:
        study.corner_figures(CASES / "broken", ["twice", "stopped"])
    lines = str(error.value).splitlines()
    assert [line.split(":")[0] for line in lines] == ["twice", "stopped"]


def test_a_corner_without_a_run_is_not_skipped():
    with pytest.raises(study.StudyError, match="sf_hot_low: .*command.log is missing"):
        study.corner_figures(CASES / "run", CORNERS + ["sf_hot_low"])
