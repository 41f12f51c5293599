import math
import sys
from pathlib import Path

import pytest

from studies import coil_capacitance as study

CASES = Path(__file__).parent / "cases" / "coil_study"
ROOT = Path(__file__).parent.parent
CORNERS = ["tt", "ss_cold_plow", "ff_hot"]
OMEGA = 2 * math.pi * 2.45e9


def sweep(multiples):
    limits, mismatch = study.read_limits(CASES / "pa.toml", CASES)
    cells = {multiple: {limit.name: study.worst(limit, study.read_values(CASES / f"m{multiple}" / "values.csv"), CORNERS)
                        for limit in limits} for multiple in multiples}
    return limits, mismatch, cells


def test_known_sweep_needs_three_times_the_carrier():
    limits, mismatch, cells = sweep([2, 3, 4])
    assert [limit.name for limit in limits] == ["function_typical", "p1db", "odd_loop_gain", "odd_margin"]
    assert mismatch == ["odd_loop_gain_mismatch"]
    assert cells[2]["p1db"].text == "**7.6 (ss_cold_plow), missed**"
    assert cells[2]["odd_margin"].text == "**no value**"
    assert cells[3]["function_typical"].text == "14.1 (tt)"
    assert cells[3]["odd_margin"].text == "49.6 (ff_hot)"

    text = study.table(limits, cells, [2, 3, 4], CORNERS, mismatch)
    assert "from m = 3 up" in text
    assert "7.35 GHz" in text


@pytest.mark.parametrize("order", [(8.3, 12.4), (12.4, 8.3)])
def test_worst_of_a_min_row_in_either_order(order):
    values = {"p1db": [("tt", order[0]), ("ff_hot", order[1])]}
    cell = study.worst(study.Limit("p1db", min=8), values, ["tt", "ff_hot"])
    assert (cell.value, cell.holds) == (8.3, True)


@pytest.mark.parametrize("order", [(0.44, 0.52), (0.52, 0.44)])
def test_worst_of_a_max_row_in_either_order(order):
    values = {"odd_loop_gain": [("tt", order[0]), ("ff_hot", order[1])]}
    cell = study.worst(study.Limit("odd_loop_gain", max=0.5), values, ["tt", "ff_hot"])
    assert (cell.value, cell.holds) == (0.52, False)


def test_a_corner_without_a_value_is_a_miss():
    cell = study.worst(study.Limit("p1db", min=8), {"p1db": [("tt", 12.0)]}, ["tt", "ff_hot"])
    assert not cell.holds
    assert cell.text == "**no value at ff_hot**"


@pytest.mark.parametrize("verdicts, least", [({1.5: False, 2: False, 3: True, 4: True}, 3),
                                             ({1.5: True, 2: False, 3: True, 4: True}, 3),
                                             ({2: True, 3: True, 4: False}, None),
                                             ({2: True, 3: True}, 2)])
def test_least_multiple(verdicts, least):
    assert study.least_multiple(verdicts) == least


@pytest.mark.parametrize("name, says", [("absent.csv", "missing"), ("empty.csv", "header"),
                                        ("wrong_header.csv", "header"), ("not_a_number.csv", "not a number"),
                                        ("not_finite.csv", "not finite"), ("short_line.csv", "5 fields")])
def test_missing_or_garbled_values_fail(name, says):
    with pytest.raises(ValueError, match=says):
        study.read_values(CASES / name)


# HELD COILS
def netlist_value(text, name):
    return float(next(line.split()[3] for line in text.splitlines() if line.split()[:1] == [name]))


@pytest.mark.parametrize("case, coil, loss, inductance, q", [("combiner.spice", "L1", "R1_loss", 13.2e-9, 15.0),
                                                             ("combiner.spice", "L2", "R2_loss", 13.2e-9, 15.0),
                                                             ("match.spice", "L1", "R1_loss", 8.28e-9, 30.0)])
@pytest.mark.parametrize("multiple", [1.5, 3])
def test_held_netlist_keeps_l_and_q_at_the_carrier(case, coil, loss, inductance, q, multiple):
    text, _ = study.hold((CASES / case).read_text(), multiple)
    inner, resistance, capacitance = (netlist_value(text, coil), netlist_value(text, loss),
                                      netlist_value(text, f"cself_{coil}"))
    impedance = 1 / (1 / complex(resistance, OMEGA * inner) + 1j * OMEGA * capacitance)
    assert impedance.imag / OMEGA == pytest.approx(inductance, rel=1e-3)
    assert impedance.imag / impedance.real == pytest.approx(q, rel=2e-3)
    assert 1 / (2 * math.pi * math.sqrt(inner * capacitance)) == pytest.approx(multiple * 2.45e9, rel=1e-4)


def test_self_capacitance_spans_coil_and_loss_resistor():
    text, held = study.hold((CASES / "combiner.spice").read_text(), 3)
    assert [(coil.block, coil.name) for coil in held] == [("pa_combiner", "L1"), ("pa_combiner", "L2")]
    assert held[0].capacitance == pytest.approx(39.94e-15, rel=1e-3)
    lines = text.splitlines()
    assert lines[lines.index("**.ends") - 2] == "cself_L1 D1 OUTC 3.9942e-14"
    assert lines[lines.index("**.ends") - 1] == "cself_L2 D2 OUTC 3.9942e-14"


def test_coil_table_states_l_and_q_at_the_carrier():
    netlist = (CASES / "combiner.spice").read_text()
    held = {multiple: study.hold(netlist, multiple)[1] for multiple in (2, 3)}
    text = study.coil_table(held, [2, 3])
    rows = text.split("   * - ")[1:]
    assert rows[0].split("\n     - ")[1:] == ["L at 2.45 GHz (nH)", "Q at 2.45 GHz", "Inner L, R and C at m = 2",
                                               "Inner L, R and C at m = 3\n"]
    assert rows[1].split("\n     - ") == ["pa_combiner L1", "13.20", "15.0", "9.91 nH, 7.62 ohm, 106.4 fF",
                                          "11.74 nH, 10.71 ohm, 39.9 fF\n"]


def test_coil_table_reads_q_from_the_coil():
    held = {3: study.hold((CASES / "match.spice").read_text(), 3)[1]}
    assert "   * - pa_match L1\n     - 8.28\n     - 30.0\n     - 7.36 nH, 3.36 ohm, 63.7 fF\n" in study.coil_table(held, [3])


def test_coil_table_needs_the_same_coils_at_every_multiple():
    combiner = study.hold((CASES / "combiner.spice").read_text(), 3)[1]
    with pytest.raises(ValueError, match="not those at m = 2"):
        study.coil_table({2: combiner, 3: combiner[:1]}, [2, 3])


def test_capacitance_across_the_bare_coil_fails():
    # the study's former coil at m = 3, which reads 12.5 % more inductance at the carrier
    capacitance = 1 / ((3 * OMEGA) ** 2 * 13.2e-9)
    with pytest.raises(ValueError, match="pa_combiner L1 reads"):
        study.carrier_coil("pa_combiner", "L1", 13.2e-9, 13.55, 13.2e-9, 13.55, capacitance)


def test_netlist_with_self_capacitance_fails():
    text, _ = study.hold((CASES / "combiner.spice").read_text(), 3)
    with pytest.raises(ValueError, match="already carries self-capacitance"):
        study.hold(text, 3)


def test_coil_without_loss_resistor_fails():
    netlist = (CASES / "combiner.spice").read_text().replace("R2_loss coil2 OUTC", "R2 coil2 OUTC")
    with pytest.raises(ValueError, match="L2 needs exactly one loss resistor"):
        study.hold(netlist, 3)


def test_garbled_inductance_fails():
    netlist = (CASES / "combiner.spice").read_text().replace("L1 D1 coil1 13.2n", "L1 D1 coil1 thirteen")
    with pytest.raises(ValueError, match="not a SPICE number"):
        study.hold(netlist, 3)


def test_netlist_without_coil_fails():
    netlist = "\n".join(line for line in (CASES / "match.spice").read_text().splitlines() if line[:1] not in "LR")
    with pytest.raises(ValueError, match="no coil"):
        study.hold(netlist, 3)


# LIMITS
def test_project_rows_gated_by_goals_are_judged():
    limits = {limit.name: limit for limit in study.read_limits(ROOT / "signoff" / "pa.toml", ROOT)[0]}
    package = ("tt", "ss_hot", "ss_cold_plow", "sf_hot_high")
    assert limits["p1db_package"] == study.Limit("p1db_package", "dBm", 8, None, package)
    assert limits["drain_efficiency_package"] == study.Limit("drain_efficiency_package", "%", 20, None, package)
    assert limits["odd_margin"].min == 45
    assert "hd3" not in limits
    assert "output_loss" not in limits


def test_goal_bounds_its_stretch_row():
    limits, _ = study.read_limits(CASES / "goal_bound.toml", CASES)
    names = [limit.name for limit in limits]
    assert "output_loss" not in names
    assert limits[names.index("p1db_package")].min == 9


@pytest.mark.parametrize("name, says", [("absent.toml", "missing"), ("garbled.toml", "not TOML"),
                                        ("goal_without_row.toml", "goals on rows that it does not hold: odd_margin")])
def test_missing_or_garbled_configuration_fails(name, says):
    with pytest.raises(ValueError, match=says):
        study.read_limits(CASES / name, CASES)


@pytest.mark.parametrize("order", [(9.1, 7.9), (7.9, 9.1)])
def test_package_row_worst_over_its_own_corners(order):
    limit = study.Limit("p1db_package", "dBm", 8, None, ("tt", "ss_hot", "ss_cold_plow", "sf_hot_high"))
    values = {"p1db_package": [("tt", order[0]), ("ss_hot", order[1]), ("ff_hot", 5.0)]}
    cell = study.worst(limit, values, ["tt", "ss_hot", "ff_hot"])
    assert cell.text == ("**7.9 (ss_hot), missed**" if order[1] == 7.9 else "**7.9 (tt), missed**")


def test_package_row_without_its_corner_is_a_miss():
    limit = study.Limit("p1db_package", "dBm", 8, None, ("tt", "ss_hot", "ss_cold_plow", "sf_hot_high"))
    cell = study.worst(limit, {"p1db_package": [("tt", 9.1), ("ff_hot", 9.3)]}, study.CORNERS.split(","))
    assert cell.text == "**no value at ss_hot, ss_cold_plow, sf_hot_high**"


# OPTIONS
@pytest.mark.parametrize("options, says", [(["--multiples", "2,three"], "not a list of numbers"),
                                           (["--multiples", "1,2"], "above 1"),
                                           (["--multiples", "nan"], "above 1"),
                                           (["--corners", ","], "list of corners")])
def test_bad_options_stop_before_the_sweep(monkeypatch, tmp_path, options, says):
    monkeypatch.setattr(sys, "argv", ["coil_capacitance.py", *options])
    monkeypatch.setattr(study, "STUDY", tmp_path / "coil_study")
    monkeypatch.setattr(study, "snapshot", lambda target: pytest.fail("the sweep started"))
    with pytest.raises(SystemExit, match=says):
        study.main()
