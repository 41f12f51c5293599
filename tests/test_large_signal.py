import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import large_signal, measure, testbench

# The bench around a synthetic PA in place of transistors: a linear driver (12 dB) ahead of a Rapp core (10 dB),

from hydracell import model, modes

# The bench around a synthetic PA in place of transistors: a linear driver (12 dB) ahead of a Rapp core (10 dB),
# 22 dB in all. The transistor transients follow the same curve, shifted by an offset or with another
# saturation where a test wants the model and the transistors to differ.
DRIVER_GAIN = 4.0 * np.exp(1j * np.radians(40.0))
CORE_GAIN = 10.0 ** 0.5
GAIN_DB = 22.0


def rapp_core(gate, saturation_dbm, smoothness):
    linear = CORE_GAIN * np.abs(gate)
    limit = math.sqrt(2 * 50 * 1e-3 * 10 ** (saturation_dbm / 10))
    return linear / (1 + (linear / limit) ** (2 * smoothness)) ** (1 / (2 * smoothness)) * np.exp(1j * np.angle(gate))


def cascade_dbm(drive_dbm, saturation_dbm, smoothness):
    return float(model.load_dbm(rapp_core(DRIVER_GAIN * model.incident_peak(drive_dbm), saturation_dbm, smoothness)))


def drives_of(saturation_dbm, smoothness):
    """Drives for 8 dBm out and for 1 dB of compression, in closed form."""
    limit = 10 ** (saturation_dbm / 20)
    target = 10 ** (modes.MAIN.target_dbm / 20)
    linear8 = (target ** (-2 * smoothness) - limit ** (-2 * smoothness)) ** (-1 / (2 * smoothness))
    linear1 = limit * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return 20 * math.log10(linear8) - GAIN_DB, 20 * math.log10(linear1) - GAIN_DB


def saturation_for(offset_db, smoothness=1.0):
    """Saturated output that puts the 1 dB point offset_db of drive above the 8 dBm drive."""
    low, high = 8.5, 60.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        drive8, drive1 = drives_of(middle, smoothness)
        low, high = (middle, high) if drive1 - drive8 < offset_db else (low, middle)
    return 0.5 * (low + high)


@pytest.fixture
def synthetic(monkeypatch, tmp_path):
    """Runs the bench's main on the synthetic PA; returns the transistor drives it ran at the pads."""
    ran, packaged_ran = [], []

    def run(saturation_dbm, smoothness, transistor_offset_db=0.0, transistor_saturation_dbm=None, package_loss_db=0.5,
            package_input_db=0.0):
        transistor_saturation = transistor_saturation_dbm or saturation_dbm

        def point(setup, drive_dbm, code, runs, kick=False, packaged=False):
            # In the package the same PA gains package_input_db ahead of the driver and loses package_loss_db
            # behind the match, and its efficiency is another line
            key = (round(drive_dbm, 3), kick)
            if key not in runs:
                (packaged_ran if packaged else ran).append(drive_dbm)
                inside = drive_dbm + (package_input_db if packaged else 0.0)
                pout = cascade_dbm(inside, transistor_saturation, smoothness) + transistor_offset_db
                pout -= package_loss_db if packaged else 0.0
                runs[key] = {"drive_dbm": drive_dbm, "pout_dbm": pout, "drain_eff_pct": (2.5 if packaged else 3) * pout,
                             "supply_mw": 30 + pout, "hd3_dbc": -60 + pout, "output_loss_db": 0.8, "odd_decay": 0.01}
            return runs[key]

        def front_point(setup, drive_dbm, code, name):
            incident = model.incident_peak(drive_dbm) * np.exp(1j * 0.3)
            return incident, DRIVER_GAIN * incident

        def back_point(setup, source_peak, code, name):
            gate = source_peak / large_signal.GATE_SOURCE_FACTOR * 1.04 * np.exp(-1j * 0.7)
            return gate, rapp_core(gate, saturation_dbm, smoothness)

        monkeypatch.setattr(large_signal, "point", point)
        monkeypatch.setattr(large_signal, "front_point", front_point)
        monkeypatch.setattr(large_signal, "back_point", back_point)
        netlist = tmp_path / "cells.spice"
        netlist.write_text("* cells of the synthetic PA\n")
        monkeypatch.setattr(testbench.Setup, "from_environment",
                            classmethod(lambda cls: SimpleNamespace(folder=tmp_path, netlist=netlist, mode=modes.MAIN)))
        monkeypatch.setattr(testbench, "idle_current_ma", lambda *args, **kwargs: 6.0)
        return large_signal.main

    run.packaged_ran = packaged_ran
    return run, ran


def printed(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.M)[1])


@pytest.mark.parametrize("offset_db", [2.0, 4.3, 6.0])
def test_model_and_transistors_agree_on_a_known_curve(synthetic, capsys, tmp_path, offset_db):
    # 6 dB is a soft curve like the cells at 3.6 V and 85 C
    saturation = saturation_for(offset_db)
    drive8, drive1 = drives_of(saturation, 1.0)
    run, ran = synthetic
    run(saturation, 1.0)()
    text = capsys.readouterr().out
    assert printed(text, "model_drive_target_dbm") == pytest.approx(drive8, abs=0.05)
    assert printed(text, "model_p1db_drive_dbm") == pytest.approx(drive1, abs=0.1)
    assert printed(text, "model_p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation, 1.0), abs=0.1)
    assert printed(text, "model_gain_db") == pytest.approx(GAIN_DB, abs=0.05)  # the soft curve's lowest level is 0.03 dB down
    assert printed(text, "model_error_db") < 0.05
    assert printed(text, "p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation, 1.0), abs=0.05)
    assert printed(text, "p1db_drive_span_db") <= 1.0
    assert printed(text, "drain_eff_pct") == pytest.approx(24.0, abs=0.05)  # 3 x 8 dBm, interpolated at 8.0
    assert printed(text, "trim_code") == 16
    assert len(ran) <= 1 + 3 + 1 + 1  # reference, the 8 dBm drive and 1 dB either side, the P1dB drive, one more
    assert printed(text, "transients") == 1 + len(ran) + 2 * printed(text, "model_table_levels")
    assert (tmp_path / "model_curve.csv").read_text().startswith("drive_dbm,pout_dbm,gain_db,phase_deg\n")
    assert len((tmp_path / "transistor_points.csv").read_text().splitlines()) == len(ran) + 1


@pytest.mark.parametrize("offset_db", [0.8, -0.8])
def test_model_error_has_size_and_sign(synthetic, capsys, offset_db):
    run, ran = synthetic
    run(saturation_for(4.3), 1.0, transistor_offset_db=offset_db)()
    text = capsys.readouterr().out
    assert printed(text, "model_error_db") == pytest.approx(0.8, abs=0.02)
    assert printed(text, "model_minus_transistor_db") == pytest.approx(-offset_db, abs=0.02)


def test_later_compression_on_transistors_climbs_the_ladder(synthetic, capsys):
    saturation = saturation_for(3.0)
    run, ran = synthetic
    run(saturation, 1.0, transistor_saturation_dbm=saturation + 1.5)()
    text = capsys.readouterr().out
    _, drive1 = drives_of(saturation + 1.5, 1.0)
    assert printed(text, "p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation + 1.5, 1.0), abs=0.05)
    assert max(ran) > printed(text, "model_p1db_drive_dbm") + 0.99


def test_earlier_compression_on_transistors_steps_down(synthetic, capsys):
    saturation = saturation_for(5.0)
    run, ran = synthetic
    run(saturation, 1.0, transistor_saturation_dbm=saturation - 0.7)()
    text = capsys.readouterr().out
    _, drive1 = drives_of(saturation - 0.7, 1.0)
    assert printed(text, "p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation - 0.7, 1.0), abs=0.05)
    assert printed(text, "p1db_drive_span_db") <= 1.0


def test_transistors_compressed_at_the_model_8dbm_drive_fail(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="model is not confirmed"):
        run(saturation_for(3.0), 1.0, transistor_saturation_dbm=8.2)()


def test_8dbm_not_bracketed_fails(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="brackets 8"):
        run(saturation_for(4.3), 1.0, transistor_offset_db=1.5)()


def test_compression_outside_the_tables_fails(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="no 1 dB point"):
        run(30.0, 2.0)()


def test_ladder_out_of_count_fails(synthetic):
    saturation = saturation_for(3.0)
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="not bracketed within 1 dB"):
        run(saturation, 1.0, transistor_saturation_dbm=saturation + 6.0)()


def test_p1db_below_8dbm_on_both_is_printed_not_refused(synthetic, capsys):
    # a Rapp curve of smoothness 2 and 9 dBm saturation compresses 1 dB at 6.8 dBm out
    run, ran = synthetic
    run(9.0, 2.0, package_loss_db=0.0)()
    text = capsys.readouterr().out
    _, drive1 = drives_of(9.0, 2.0)
    assert printed(text, "model_p1db_dbm") == pytest.approx(6.8, abs=0.15)
    assert printed(text, "p1db_dbm") == pytest.approx(6.8, abs=0.1)
    assert printed(text, "compression_at_model_target_drive_db") > 1.0


# INTEGRATION ENVIRONMENT
@pytest.mark.parametrize("loss_db", [0.5, 1.6])
def test_package_figures_follow_a_known_loss(synthetic, capsys, loss_db):
    saturation = saturation_for(4.3)
    run, ran = synthetic
    run(saturation, 1.0, package_loss_db=loss_db)()
    text = capsys.readouterr().out
    _, drive1 = drives_of(saturation, 1.0)
    reference = large_signal.REFERENCE_DRIVE_DBM
    assert printed(text, "package_gain_reference_db") == pytest.approx(
        cascade_dbm(reference, saturation, 1.0) - reference - loss_db, abs=0.01)
    assert printed(text, "package_p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation, 1.0) - loss_db, abs=0.05)
    assert printed(text, "package_drain_eff_pct") == pytest.approx(20.0, abs=0.05)  # 2.5 x 8 dBm in the package
    assert printed(text, "drain_eff_pct") == pytest.approx(24.0, abs=0.05)
    assert printed(text, "package_transients") == len(run.packaged_ran)
    assert len(run.packaged_ran) <= 1 + 2 + 1 + 2


def test_package_ladder_starts_at_the_model_drives(synthetic, capsys):
    run, ran = synthetic
    run(saturation_for(4.3), 1.0, package_loss_db=1.6)()
    text = capsys.readouterr().out
    assert run.packaged_ran[0] == large_signal.REFERENCE_DRIVE_DBM
    assert run.packaged_ran[1] == pytest.approx(printed(text, "model_drive_target_dbm"), abs=1e-3)
    assert printed(text, "package_p1db_start_dbm") == pytest.approx(printed(text, "model_p1db_drive_dbm"), abs=0.2)
    assert printed(text, "package_p1db_start_dbm") in [pytest.approx(drive, abs=1e-3) for drive in run.packaged_ran]
    assert max(run.packaged_ran) > printed(text, "model_drive_target_dbm") + 0.99  # 1.6 dB down needs a step up


def test_package_out_of_reach_fails(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="not bracketed within 1 dB"):
        run(saturation_for(4.3), 1.0, package_loss_db=5.0)()


@pytest.mark.parametrize("input_db", [1.7, -1.2])
def test_package_ladder_follows_a_shifted_curve(synthetic, capsys, input_db):
    # gain ahead of the driver moves the whole compression curve to lower drive, by exactly input_db
    saturation = saturation_for(4.3)
    run, ran = synthetic
    run(saturation, 1.0, package_loss_db=1.0, package_input_db=input_db)()
    text = capsys.readouterr().out
    _, drive1 = drives_of(saturation, 1.0)
    assert printed(text, "package_p1db_start_dbm") == pytest.approx(printed(text, "model_p1db_drive_dbm") - input_db,
                                                                    abs=0.2)
    assert printed(text, "package_p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation, 1.0) - 1.0, abs=0.05)
    assert len(run.packaged_ran) <= 1 + (1 + large_signal.LADDER_RUNS) + 2


def test_package_ladder_reaches_past_the_pads_ladder(synthetic, capsys):
    # A hard curve shows no compression at the mode's output, so the package's start stays at the model's P1dB
    # drive, and 3.6 dB of gain ahead of the driver puts the package's 1 dB point further down than the pads'
    # ladder may walk
    saturation = saturation_for(6.0, 10.0)
    run, ran = synthetic
    run(saturation, 10.0, package_loss_db=1.0, package_input_db=3.6)()
    text = capsys.readouterr().out
    _, drive1 = drives_of(saturation, 10.0)
    start = printed(text, "package_p1db_start_dbm")
    assert start == pytest.approx(printed(text, "model_p1db_drive_dbm"), abs=1e-3)
    assert printed(text, "package_p1db_dbm") == pytest.approx(cascade_dbm(drive1, saturation, 10.0) - 1.0, abs=0.05)
    assert len([drive for drive in run.packaged_ran if drive < start - 0.5]) > large_signal.LADDER_RUNS


def test_package_ladder_out_of_count_fails(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="not bracketed within 1 dB"):
        run(saturation_for(6.0, 10.0), 10.0, package_loss_db=1.0, package_input_db=6.6)()
