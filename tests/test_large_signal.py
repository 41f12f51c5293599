import math
import re

import numpy as np
import pytest

from hydracell import large_signal, measure, testbench

GAIN_DB = 22.0


def rapp(drive_dbm, saturation_dbm, smoothness):
    """Output power of a Rapp amplifier, in dBm."""
    linear = 10 ** ((drive_dbm + GAIN_DB) / 20)
    limit = 10 ** (saturation_dbm / 20)
    return 20 * math.log10(linear / (1 + (linear / limit) ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def plan_and_p1db_drives(saturation_dbm, smoothness):
    """Drives for 8 dBm out and for 1 dB of compression, in closed form."""
    limit = 10 ** (saturation_dbm / 20)
    target = 10 ** (large_signal.TARGET_DBM / 20)
    linear8 = (target ** (-2 * smoothness) - limit ** (-2 * smoothness)) ** (-1 / (2 * smoothness))
    linear1 = limit * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return 20 * math.log10(linear8) - GAIN_DB, 20 * math.log10(linear1) - GAIN_DB


def saturation_for(offset_db, smoothness=1.0):
    """Saturated output that puts the 1 dB point offset_db of drive above the 8 dBm drive."""
    low, high = 8.5, 60.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        drive8, drive1 = plan_and_p1db_drives(middle, smoothness)
        low, high = (middle, high) if drive1 - drive8 < offset_db else (low, middle)
    return 0.5 * (low + high)


def exact_p1db(saturation_dbm, smoothness):
    drive = np.linspace(-40, 10, 200001)
    output = np.array([rapp(d, saturation_dbm, smoothness) for d in drive])
    index = np.argmax(GAIN_DB - (output - drive) >= 1.0)
    return output[index]


@pytest.fixture
def synthetic(monkeypatch):
    """The bench around a Rapp amplifier in place of transistors; returns the list of drives it ran."""
    ran = []

    def run(saturation_dbm, smoothness):
        def point(setup, drive_dbm, code, runs, kick=False):
            key = (round(drive_dbm, 3), kick)
            if key not in runs:
                ran.append(drive_dbm)
                pout = rapp(drive_dbm, saturation_dbm, smoothness)
                runs[key] = {"drive_dbm": drive_dbm, "pout_dbm": pout, "drain_eff_pct": 3 * pout, "supply_mw": 30 + pout,
                             "hd3_dbc": -60 + pout, "output_loss_db": 0.8, "odd_decay": 0.01}
            return runs[key]

        monkeypatch.setattr(large_signal, "point", point)
        monkeypatch.setattr(testbench.Setup, "from_environment", classmethod(lambda cls: None))
        monkeypatch.setattr(testbench, "idle_current_ma", lambda *args, **kwargs: 6.0)
        return large_signal.main

    return run, ran


def printed(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.M)[1])


def test_compression_above_8dbm_takes_extra_steps(synthetic, capsys):
    run, ran = synthetic
    run(11.0, 3.0)()
    text = capsys.readouterr().out
    assert printed(text, "p1db_dbm") == pytest.approx(exact_p1db(11.0, 3.0), abs=0.1)
    assert printed(text, "drain_eff_pct") == pytest.approx(24.0, abs=0.05)  # 3 x 8 dBm, interpolated at 8.0
    assert printed(text, "trim_code") == 16
    assert printed(text, "drive_8dbm_dbm") == pytest.approx(-13.8, abs=0.05)
    assert max(ran) == pytest.approx(printed(text, "drive_8dbm_dbm") + 3, abs=1e-4)  # two steps past the plan points


def test_compression_below_8dbm_steps_down(synthetic, capsys):
    run, ran = synthetic
    run(9.0, 2.0)()
    text = capsys.readouterr().out
    assert printed(text, "p1db_dbm") == pytest.approx(exact_p1db(9.0, 2.0), abs=0.1)
    assert printed(text, "p1db_dbm") < 8.0


@pytest.mark.parametrize("offset_db, coarse", [(6.0, 3), (4.3, 2), (9.6, 5)])
def test_late_compression_is_bracketed_within_1db_of_drive(synthetic, capsys, offset_db, coarse):
    # a soft curve, like the cells at 3.6 V and 85 C; 9.6 dB needs the last coarse step and the refining point
    saturation = saturation_for(offset_db)
    drive8, drive1 = plan_and_p1db_drives(saturation, 1.0)
    assert drive1 - drive8 == pytest.approx(offset_db, abs=1e-6)
    run, ran = synthetic
    run(saturation, 1.0)()
    text = capsys.readouterr().out
    assert printed(text, "p1db_dbm") == pytest.approx(rapp(drive1, saturation, 1.0), abs=0.03)
    assert printed(text, "p1db_drive_span_db") <= 1.0
    assert printed(text, "drain_eff_pct") == pytest.approx(24.0, abs=0.05)
    planned = printed(text, "drive_8dbm_dbm")
    beyond = sorted(drive - planned for drive in ran if drive > planned + 1.5)
    assert len(beyond) == coarse + 1
    assert beyond[-1] == pytest.approx(1.0 + 2.0 * coarse, abs=1e-4)
    assert printed(text, "transients") == len(ran) + 1


def test_compression_out_of_reach_fails(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError, match="not reached within 5 ladder transients"):
        run(30.0, 2.0)()
    assert len(ran) <= 1 + large_signal.SEARCH_RUNS + 3 + large_signal.LADDER_RUNS


def test_compression_just_past_the_count_fails(synthetic):
    run, ran = synthetic
    with pytest.raises(measure.MeasurementError):
        run(saturation_for(11.5), 1.0)()
