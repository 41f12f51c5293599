from pathlib import Path

import pytest

from studies import coil_capacitance as study

CASES = Path(__file__).parent / "cases" / "coil_study"
CORNERS = ["tt", "ss_cold_plow", "ff_hot"]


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


def test_capacitor_across_coil_and_loss_resistor():
    text, found = study.add_self_capacitance((CASES / "combiner.spice").read_text(), 3)
    assert [name for name, _, _ in found] == ["L1", "L2"]
    assert found[0][2] == pytest.approx(35.5e-15, rel=1e-3)
    lines = text.splitlines()
    assert lines[lines.index("**.ends") - 2].startswith("cself_L1 D1 OUTC 3.55")


def test_coil_without_loss_resistor_fails():
    netlist = (CASES / "combiner.spice").read_text().replace("R2_loss coil2 OUTC", "R2 coil2 OUTC")
    with pytest.raises(ValueError, match="L2 needs exactly one loss resistor"):
        study.add_self_capacitance(netlist, 3)
