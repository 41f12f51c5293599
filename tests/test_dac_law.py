import math
from pathlib import Path

import numpy as np
import pytest

from benches import dac_law, measure, testbench
from hydracell import trim


def on_law(midscale=6.0):
    return [midscale * trim.law(code) for code in range(32)]


def write_runs(folder, currents_ma):
    time = np.linspace(0, dac_law.STOP, 401)
    for code, current in enumerate(currents_ma):
        rows = [f"{moment:.6e} {-current * 1e-3:.9e}" for moment in time]
        (folder / f"code{code}.txt").write_text("\n".join(rows) + "\n")


# KNOWN ANSWERS
def test_law_itself_departs_nowhere():
    found = dac_law.figures(on_law())
    assert found["law_departure_pct"] == pytest.approx(0, abs=1e-12)


def test_one_code_one_percent_high():
    currents = on_law()
    currents[5] *= 1.01
    found = dac_law.figures(currents)
    assert found["law_departure_pct"] == pytest.approx(1 / 1.01)
    assert found["law_worst_code"] == 5
    assert found["law_worst_signed_pct"] > 0


def test_midscale_error_moves_every_other_code():
    currents = on_law()
    currents[trim.MIDSCALE] *= 1.02
    departures = dac_law.departures(currents)
    assert departures[trim.MIDSCALE] == 0
    assert departures[0] == pytest.approx(-2.0)
    assert departures[31] == pytest.approx(-2.0)


@pytest.mark.parametrize("low, high", [(3, 28), (28, 3)])
def test_worst_picked_in_either_order(low, high):
    currents = on_law()
    currents[low] *= 1.005
    currents[high] *= 0.992
    found = dac_law.figures(currents)
    assert found["law_worst_code"] == high
    assert found["law_departure_pct"] == pytest.approx(0.8 / 0.992)
    assert found["law_worst_signed_pct"] < 0


# GARBLED INPUT
@pytest.mark.parametrize("broken", [math.nan, math.inf, -1.0, 0.0, None, "6"])
def test_bad_current_fails(broken):
    currents = on_law()
    currents[7] = broken
    with pytest.raises(measure.MeasurementError):
        dac_law.figures(currents)


@pytest.mark.parametrize("count", [0, 31, 33])
def test_wrong_count_fails(count):
    with pytest.raises(measure.MeasurementError):
        dac_law.departures([6.0] * count)


# RUN FILES
def test_currents_read_from_runs(tmp_path):
    write_runs(tmp_path, on_law(5.5))
    currents = dac_law.idle_currents(tmp_path)
    assert currents[trim.MIDSCALE] == pytest.approx(5.5)
    assert currents[0] == pytest.approx(5.5 * trim.law(0))
    assert dac_law.figures(currents)["law_departure_pct"] == pytest.approx(0, abs=1e-6)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, on_law())
    (tmp_path / "code12.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        dac_law.idle_currents(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, on_law())
    (tmp_path / "code20.txt").write_text("0 -6e-3\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasurementError):
        dac_law.idle_currents(tmp_path)


# DECK
def test_deck_steps_every_code_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    setup = testbench.Setup(Path("header.spice"), netlist, tmp_path, 3.3, 1.8)
    text = dac_law.deck(setup)
    assert text.count("\ntran ") == 32
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
    block = text[text.index("wrdata code4.txt"):text.index("wrdata code5.txt")]
    assert "alter vt2 dc=1.8" in block and "alter vt0 dc=1.8" in block
    assert "alter vt4 dc=0" in block and "alter vt1 dc=0" in block
    assert ".temp" not in text
