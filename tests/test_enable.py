import math

import numpy as np
import pytest

from benches import enable, measure

STEP = 1e-9
OFF_EDGE, ON_EDGE, STOP = 0.2e-6, 1.3e-6, 3.5e-6
ON_MA = {"vddpa": 14e-3, "vddd": 5e-3}


def settling(time, start, tau):
    return np.where(time < start, 0.0, 1 - np.exp(-np.clip(time - start, 0, None) / tau))


def decay(time, start, tau):
    return np.where(time < start, 1.0, np.exp(-np.clip(time - start, 0, None) / tau))


def table(tau_on_a=100e-9, tau_on_b=200e-9, tau_off_pa=50e-9, tau_off_dd=20e-9, overshoot_b=0.0,
          off_a=(0.2e-6, 0.3e-6), off_b=(0.1e-6, 0.4e-6), amplitude_on=1.6, amplitude_off=1e-3):
    time = np.arange(0, STOP + STEP / 2, STEP)
    en_a = np.where((time < OFF_EDGE) | (time >= ON_EDGE), 1.8, 0.0)
    en_b = np.where(time >= ON_EDGE, 1.8, 0.0)

    # copy a: on, off from OFF_EDGE, on again from ON_EDGE
    shape_off_pa, shape_off_dd = decay(time, OFF_EDGE, tau_off_pa), decay(time, OFF_EDGE, tau_off_dd)
    rise_a = settling(time, ON_EDGE, tau_on_a)
    vddpa_a = np.where(time < ON_EDGE, ON_MA["vddpa"] * shape_off_pa + off_a[0] * (1 - shape_off_pa),
                       off_a[0] + (ON_MA["vddpa"] - off_a[0]) * rise_a)
    vddd_a = np.where(time < ON_EDGE, ON_MA["vddd"] * shape_off_dd + off_a[1] * (1 - shape_off_dd),
                      off_a[1] + (ON_MA["vddd"] - off_a[1]) * rise_a)
    output_a = np.where(time < ON_EDGE, amplitude_on * decay(time, OFF_EDGE, 5e-9) + amplitude_off,
                        amplitude_off + (amplitude_on - amplitude_off) * rise_a)

    # copy b: off, then IREF and EN together
    rise_b = settling(time, ON_EDGE, tau_on_b)
    bump = overshoot_b * np.exp(-((time - ON_EDGE - 8 * tau_on_b) / 50e-9) ** 2)
    vddpa_b = off_b[0] + (ON_MA["vddpa"] - off_b[0]) * (rise_b + bump)
    vddd_b = off_b[1] + (ON_MA["vddd"] - off_b[1]) * rise_b
    output_b = amplitude_off + (amplitude_on - amplitude_off) * rise_b

    phase = 0.7
    columns = [time, output_a / 2 * math.cos(phase), output_a / 2 * math.sin(phase),
               output_b / 2 * math.cos(-phase), output_b / 2 * math.sin(-phase), en_a, en_b,
               vddpa_a, vddd_a, vddpa_b, vddd_b, np.full_like(time, -101e-6)]
    return np.column_stack(columns)


def test_known_answers():
    found = enable.figures(table())
    assert found["turnon_driven_us"] == pytest.approx(100e-3 * math.log(20), abs=2e-3)
    assert found["turnon_iref_us"] == pytest.approx(200e-3 * math.log(20), abs=2e-3)
    assert found["turnon_us"] == pytest.approx(found["turnon_iref_us"])
    # VDDPA's 14 mA falling with 50 ns to 0.2 uA is the later of the two to pass 1 uA
    assert found["turnoff_us"] == pytest.approx(50e-3 * math.log((14e-3 - 0.2e-6) / 0.8e-6), abs=2e-3)
    assert found["off_vddpa_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["off_vddd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["off_current_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["off_iref_ua"] == pytest.approx(101, rel=1e-6)
    assert found["isolation_db"] == pytest.approx(20 * math.log10(1.601 / 1e-3), abs=0.01)
    assert found["on_vddpa_ma"] == pytest.approx(14, rel=1e-3)
    assert found["on_pout_dbm"] == pytest.approx(10 * math.log10(1.6 ** 2 / 100 / 1e-3), abs=0.01)
    assert found["turnon_peak_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_worst_copy_either_way():
    slow_a = enable.figures(table(tau_on_a=300e-9, tau_on_b=100e-9))
    # 2.2 us is only 7.3 time constants, so the settled value is 0.07 % short and the band is met 4 ns early
    assert slow_a["turnon_us"] == pytest.approx(300e-3 * math.log(20), abs=6e-3)
    assert slow_a["turnon_iref_us"] == pytest.approx(100e-3 * math.log(20), abs=2e-3)
    assert enable.figures(table(off_a=(0.8e-6, 0.1e-6), off_b=(0.1e-6, 0.3e-6)))["off_current_ua"] == pytest.approx(0.8, rel=1e-3)
    assert enable.figures(table(off_a=(0.1e-6, 0.3e-6), off_b=(0.1e-6, 0.8e-6)))["off_current_ua"] == pytest.approx(0.8, rel=1e-3)


def test_slower_supply_sets_turnoff():
    found = enable.figures(table(tau_off_pa=20e-9, tau_off_dd=60e-9))
    assert found["turnoff_us"] == pytest.approx(60e-3 * math.log((5e-3 - 0.3e-6) / 0.7e-6), abs=2e-3)


def test_overshoot():
    found = enable.figures(table(overshoot_b=0.6))
    assert found["turnon_peak_ratio"] == pytest.approx(1.6, abs=0.01)


def test_current_that_stays_on_reads_the_whole_window():
    found = enable.figures(table(tau_off_pa=10e-6))
    assert found["turnoff_us"] == pytest.approx((ON_EDGE - OFF_EDGE) * 1e6, abs=2e-3)
    assert found["off_vddpa_ua"] == pytest.approx(14e3 * math.exp(-1.05 / 10), rel=0.01)


def test_run_that_has_not_settled_reads_the_whole_window():
    found = enable.figures(table(tau_on_b=2e-6))
    assert found["turnon_iref_us"] == pytest.approx((STOP - ON_EDGE) * 1e6, abs=2e-3)
    assert found["turnon_driven_us"] == pytest.approx(100e-3 * math.log(20), abs=2e-3)


def test_garbled_tables_are_refused(tmp_path):
    with pytest.raises(measure.MeasurementError):
        enable.figures(table()[:, :-1])
    flat = table()
    flat[:, 5] = 1.8
    with pytest.raises(measure.MeasurementError, match="EN cycle"):
        enable.figures(flat)
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_wrdata(tmp_path / "enable.txt", 1 + len(enable.COLUMNS))
