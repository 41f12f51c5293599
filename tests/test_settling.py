import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import large_signal, measure, testbench
from hydracell import modes
from studies import settling

CASES = Path(__file__).parent / "cases" / "settling"
F0 = 2.45e9
WINDOW = settling.PERIODS / F0
DENSE_NS = np.arange(10, 150.25, 0.5)
DENSE_STOP = 150e-9 + WINDOW + 2e-12
CASE_NS = (10, 15, 20, 25, 30, 40, 60, 100, 150)
LONGEST = settling.CANDIDATES_NS[-1]
VDD, VDDD = 3.3, 1.8


def whole_table(amplitude=lambda t: 1.0, phase=lambda t: 0.3, cells_a=lambda t: 9.6e-3, stop=settling.LONG_STOP):
    """Output, VDDPA and VDDD currents and source of a synthetic PA, sampled every 2 ps."""
    time = np.arange(0.0, stop, 2e-12)
    output = amplitude(time) * np.cos(2 * np.pi * F0 * time + phase(time)) + 3e-3 * np.cos(6 * np.pi * F0 * time)
    return np.column_stack([time, output, -cells_a(time) * np.ones_like(time), np.full_like(time, -4.4e-3),
                            np.sin(2 * np.pi * F0 * time)])


def whole(table):
    return settling.whole_figures(table, VDD, VDDD)


def settling_exponential(tau, step, tolerance, scale=1.0, candidates_ns=DENSE_NS):
    """Least settling time in ns of a window mean of 1 + step exp(-t / tau), against the longest window.

    scale maps the window mean to the figure's departure: dB per unit share of amplitude, degrees per radian, or
    percent per share.
    """
    share = tau / WINDOW * (1 - math.exp(-WINDOW / tau))
    longest = max(candidates_ns) * 1e-9
    rest = step * share * math.exp(-longest / tau)
    return -tau * math.log((tolerance / scale + rest) / (step * share)) * 1e9


# The known answers below were worked out at these tolerances, tighter than the study's own
CASE_TOLERANCES = {"pout_dbm": 0.01, "drain_eff_pct": 0.05, "supply_mw": 0.2, "gate_db": 0.01, "output_dbm": 0.01}


@pytest.fixture(autouse=True)
def case_tolerances(monkeypatch):
    figures = dict(settling.FIGURES)
    for name, tolerance in CASE_TOLERANCES.items():
        figures[name] = figures[name]._replace(tolerance=tolerance)
    monkeypatch.setattr(settling, "FIGURES", figures)

def least_above(exact, candidates_ns=DENSE_NS):
    return min(candidate for candidate in candidates_ns if candidate >= exact - 1e-9)


# KNOWN SETTLING
@pytest.mark.parametrize("tau", [4e-9, 8e-9, 16e-9])
def test_amplitude_settles_at_the_known_time(tau):
    table = whole_table(amplitude=lambda t: 1.0 + 0.2 * np.exp(-t / tau), stop=DENSE_STOP)
    found = settling.scan(table, whole, 5, DENSE_NS)

    # a small step in dB is 20 log10(e) dB per unit share, to well inside the 0.5 ns grid
    exact = settling_exponential(tau, 0.2, 0.01, scale=20 / math.log(10))
    assert settling.least_settling(found, DENSE_NS, ["pout_dbm"]) == pytest.approx(least_above(exact), abs=0.51)
    assert settling.least_settling(found, DENSE_NS) >= settling.least_settling(found, DENSE_NS, ["pout_dbm"])


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_phase_settles_at_the_known_time(tau):
    table = whole_table(phase=lambda t: 0.3 + np.radians(20) * np.exp(-t / tau), stop=DENSE_STOP)
    found = settling.scan(table, whole, 5, DENSE_NS)
    exact = settling_exponential(tau, np.radians(20), 0.5, scale=math.degrees(1))
    assert settling.least_settling(found, DENSE_NS, ["pout_deg"]) == pytest.approx(least_above(exact), abs=0.51)


def test_supply_settles_at_the_known_time():
    tau = 12e-9
    table = whole_table(cells_a=lambda t: 9.6e-3 * (1 + 0.1 * np.exp(-t / tau)), stop=DENSE_STOP)
    found = settling.scan(table, whole, 5, DENSE_NS)
    cells = 9.6e-3 * VDD
    scale = 100 * cells / (cells + 4.4e-3 * VDDD)  # the driver's share of the supply does not move
    exact = settling_exponential(tau, 0.1, 0.2, scale=scale)
    assert settling.least_settling(found, DENSE_NS, ["supply_mw"]) == pytest.approx(least_above(exact), abs=0.51)


def test_candidate_is_the_first_one_at_or_after_the_known_time():
    tau = 6e-9
    table = whole_table(amplitude=lambda t: 1.0 + 0.2 * np.exp(-t / tau))
    found = settling.scan(table, whole, 5)
    exact = settling_exponential(tau, 0.2, 0.01, scale=20 / math.log(10), candidates_ns=settling.CANDIDATES_NS)
    assert settling.least_settling(found, names=["pout_dbm"]) == least_above(exact, settling.CANDIDATES_NS)


def test_settled_figures_match_the_large_signal_arithmetic():
    table = whole_table(amplitude=lambda t: 0.8)
    found = settling.scan(table, whole, 5)[LONGEST]
    out_w = 0.8 ** 2 / 100
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(out_w / 1e-3), abs=1e-3)
    assert found["pout_deg"] == pytest.approx(90 + math.degrees(0.3), abs=0.05)  # the source is a sine
    assert found["drain_eff_pct"] == pytest.approx(100 * out_w / (9.6e-3 * VDD), rel=1e-3)
    assert found["supply_mw"] == pytest.approx((9.6e-3 * VDD + 4.4e-3 * VDDD) * 1e3, rel=1e-6)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(3e-3 / 0.8), abs=0.01)


def test_block_figures_take_the_phase_against_their_input():
    time = np.arange(0.0, settling.LONG_STOP, 2e-12)
    source = np.sin(2 * np.pi * F0 * time)
    gate = 0.25 * np.cos(2 * np.pi * F0 * time - 0.4)
    front = settling.scan(np.column_stack([time, source, gate, gate]), settling.front_figures, 4)[LONGEST]
    assert front["gate_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-3)
    assert front["gate_deg"] == pytest.approx(90 - math.degrees(0.4), abs=0.05)
    output = 1.2 * np.cos(2 * np.pi * F0 * time - 1.0)
    back = settling.scan(np.column_stack([time, gate, gate, output]), settling.back_figures, 4)[LONGEST]
    assert back["output_dbm"] == pytest.approx(10 * math.log10(1.2 ** 2 / 100 / 1e-3), abs=1e-3)
    assert back["output_deg"] == pytest.approx(-math.degrees(0.6), abs=0.05)


# NEVER SETTLED
def test_slow_drift_is_not_settled():
    table = whole_table(amplitude=lambda t: 1.0 + 0.2 * np.exp(-t / 100e-9))
    found = settling.scan(table, whole, 5)
    assert settling.least_settling(found) is None
    assert settling.worst([20.0, settling.least_settling(found)]) is None


def test_steady_ramp_is_not_settled():
    table = whole_table(amplitude=lambda t: 1.0 + 2e5 * t)
    assert settling.least_settling(settling.scan(table, whole, 5)) is None


def test_beat_that_repeats_at_the_candidates_is_not_settled():
    # a 0.3 % beat of period 50 ns gives the same window after 100, 150, 200 and 400 ns, so only the windows
    # between the candidates show it
    table = whole_table(amplitude=lambda t: 1.0 + 3e-3 * np.sin(2 * np.pi * t / 50e-9))
    found = settling.scan(table, whole, 5)
    moved = settling.departures(found)
    assert abs(moved[100.0]["pout_dbm"]) < 0.01
    assert settling.least_settling(found) is None


# MISSING OR GARBLED INPUT
def test_run_shorter_than_the_longest_window_fails():
    table = whole_table(stop=300e-9)
    with pytest.raises(measure.MeasurementError, match=f"does not hold the window after {LONGEST} ns"):
        settling.scan(table, whole, 5)


def test_run_cut_short_on_disk_fails():
    table = measure.read_wrdata(CASES / "cut_short.txt", 5)
    with pytest.raises(measure.MeasurementError, match="does not hold the window"):
        settling.scan(table, whole, 5)


def test_garbled_run_on_disk_fails():
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_wrdata(CASES / "garbled_run.txt", 5)
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_wrdata(CASES / "absent.txt", 5)


@pytest.mark.parametrize("damage, says", [("nan", "not finite"), ("columns", "not 5 columns"),
                                          ("backwards", "does not increase"), ("no_supply", "VDDPA")])
def test_garbled_table_fails(damage, says):
    table = whole_table()
    if damage == "nan":
        table[1000, 1] = np.nan
    elif damage == "columns":
        table = table[:, :4]
    elif damage == "backwards":
        table = table[::-1]
    else:
        table[:, 2] = 0.0
    with pytest.raises(measure.MeasurementError, match=says):
        settling.scan(table, whole, 5)


@pytest.mark.parametrize("name, says", [("absent.csv", "missing"), ("empty.csv", "header"),
                                        ("wrong_header.csv", "header"), ("not_a_number.csv", "not a number"),
                                        ("not_finite.csv", "not finite"), ("short_line.csv", "4 fields"),
                                        ("unknown_figure.csv", "pout_watts"), ("missing_figure.csv", "lacks a figure")])
def test_missing_or_garbled_figures_fail(name, says):
    with pytest.raises(measure.MeasurementError, match=says):
        settling.read_figures(CASES / name)


def test_missing_candidate_fails():
    results = settling.read_figures(CASES / "missing_candidate.csv")
    with pytest.raises(measure.MeasurementError, match="no figures after 25 ns"):
        settling.least_settling(results[("tt", "pads_8dbm")], CASE_NS)


# TABLE
def test_known_figures_give_the_known_table():
    results = settling.read_figures(CASES / "figures.csv")
    assert settling.least_settling(results[("tt", "pads_8dbm")], CASE_NS) == 30
    assert settling.least_settling(results[("tt", "pads_8dbm")], CASE_NS, ["supply_mw"]) == 25
    assert settling.least_settling(results[("tt", "pads_8dbm")], CASE_NS, ["hd3_dbc"]) == 15
    assert settling.least_settling(results[("tt", "front_top")], CASE_NS, ["gate_deg"]) == 20  # across +-180 degrees
    assert settling.least_settling(results[("tt", "front_top")], CASE_NS) == 40  # gate_db leaves its band at 30 ns
    assert settling.least_settling(results[("tt", "back_top")], CASE_NS) is None
    with pytest.raises(measure.MeasurementError, match="not the last candidate"):
        settling.least_settling(results[("tt", "back_top")])

    text = settling.table(results, CASE_NS)
    assert "   * - every whole-PA run\n     - 30\n" in text
    assert "   * - every block run\n     - not settled\n" in text
    assert "no settling time is supported" in text
    assert "     - **+0.012**\n     - +0.008\n" in text


def test_figures_file_round_trip(tmp_path):
    results = settling.read_figures(CASES / "figures.csv")
    settling.write_figures(tmp_path / "figures.csv", results)
    assert settling.read_figures(tmp_path / "figures.csv") == results


# WHOLE BENCH ON SYNTHETIC RUNS
@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The study's main on synthetic runs; returns the runs it asked for."""
    asked = []
    folder = tmp_path / "run" / "spec" / "settling" / "tt"
    folder.mkdir(parents=True)

    def prepare(drifting=()):
        def simulate(setup, run):
            asked.append(run)
            name = run.name.removeprefix("long_")
            assert run.stop == settling.LONG_STOP
            if name in drifting:
                return whole_table(amplitude=lambda t: 1.0 + 2e5 * t)
            if run.block == "front":
                time = np.arange(0.0, run.stop, 2e-12)
                gate = 0.3 * np.cos(2 * np.pi * F0 * time - 0.4 - np.radians(20) * np.exp(-time / 7e-9))
                return np.column_stack([time, np.sin(2 * np.pi * F0 * time), gate, gate])
            if run.block == "back":
                time = np.arange(0.0, run.stop, 2e-12)
                gate = run.gate_peak * np.cos(2 * np.pi * F0 * time)
                return np.column_stack([time, gate, gate, 1.1 * np.cos(2 * np.pi * F0 * time - 0.8)])
            return whole_table(amplitude=lambda t: 1.0 + 0.2 * np.exp(-t / 2.6e-9))

        envelope = SimpleNamespace(drive_for=lambda pout: -18.3, compression=lambda: (-13.6, 11.8),
                                   front=SimpleNamespace(top=0.1))
        monkeypatch.setattr(testbench.Setup, "from_environment",
                            classmethod(lambda cls: SimpleNamespace(folder=folder, vdd=VDD, vddd=VDDD, corner="tt", mode=modes.MAIN)))
        monkeypatch.setattr(testbench, "idle_current_ma", lambda *args, **kwargs: 5.77)
        monkeypatch.setattr(testbench, "simulate", simulate)
        monkeypatch.setattr(large_signal, "point", lambda *args, **kwargs: {"pout_dbm": -3.7})
        monkeypatch.setattr(large_signal, "characterise", lambda *args, **kwargs: (envelope, 10))
        monkeypatch.setattr(settling, "OUT", tmp_path / "settling")
        return settling.main

    return prepare, asked


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    return None if found is None else float(found[1])


def test_bench_prints_each_run_and_writes_the_table(bench, capsys, tmp_path):
    prepare, asked = bench
    prepare()()
    text = capsys.readouterr().out
    assert printed(text, "trim_code") == 18
    assert [(run.name, run.packaged, run.block) for run in asked] == [
        ("long_pads_8dbm", False, "pa"), ("long_pads_p1db", False, "pa"), ("long_package_8dbm", True, "pa"),
        ("long_package_p1db", True, "pa"), ("long_front_top", False, "front"), ("long_back_top", False, "back")]
    assert [run.drive_dbm for run in asked[:4]] == [-18.3, -13.6, -18.3, -13.6]
    assert asked[4].drive_dbm == pytest.approx(-10.0, abs=1e-9)  # 0.1 V peak of incident wave is 0.1 mW
    assert asked[5].gate_peak == pytest.approx(large_signal.GATE_SOURCE_FACTOR * 0.3, rel=1e-3)

    # Amplitude settling at 2.6 ns holds drain efficiency within 0.05 points from 12.6 ns, and 20 degrees of gate
    # phase settling at 7 ns comes within 0.5 degree at 23.9 ns
    assert printed(text, "pads_8dbm_settle_ns") == 15
    assert printed(text, "package_p1db_settle_ns") == 15
    assert printed(text, "pa_settle_ns") == 15
    assert printed(text, "front_top_settle_ns") == 25
    assert printed(text, "back_top_settle_ns") == 10
    assert printed(text, "block_settle_ns") == 25
    rst = (tmp_path / "settling" / "table.rst").read_text()
    assert "Every run at tt holds its tolerances from 25 ns of settling on." in rst
    assert settling.read_figures(tmp_path / "settling" / "figures.csv").keys() == {
        ("tt", name) for name in ("pads_8dbm", "pads_p1db", "package_8dbm", "package_p1db", "front_top", "back_top")}


def test_bench_with_a_drifting_run_fails_after_writing_the_table(bench, capsys, tmp_path):
    prepare, asked = bench
    with pytest.raises(measure.MeasurementError, match=f"not settled within {LONGEST} ns: package_p1db"):
        prepare(drifting={"package_p1db"})()
    text = capsys.readouterr().out
    assert printed(text, "package_p1db_settle_ns") is None
    assert printed(text, "pa_settle_ns") is None
    assert printed(text, "block_settle_ns") == 25
    assert "no settling time is supported" in (tmp_path / "settling" / "table.rst").read_text()
