import math

import pytest

from benches import large_signal, measure, testbench
from studies import mode_sweep

NETLIST = """.subckt pa_match_5dbm IN OUT VDDPA VSS
L1 IN coil 7.27n m=1
R1_loss coil VDDPA 7.46 m=1
L2 IN series 1.63n m=1
R2_loss series block 1.67 m=1
.ends
"""


# HAND DESIGN
def test_drain_load_of_a_known_arm():
    # 2 Z_OUTC chosen so that the arm reads 100 + j200 ohm: load line 500 ohm, parallel reactance 250 ohm
    arm = mode_sweep.ARM_OHM + 1j * mode_sweep.OMEGA * mode_sweep.ARM_H
    assert mode_sweep.drain_load((100 + 200j - arm) / 2) == pytest.approx((500.0, 250.0))


@pytest.mark.parametrize("load_line", [600.0, 700.0, 850.0])
def test_coils_give_their_line_at_the_main_reactance(load_line):
    feed, series = mode_sweep.coils_for(load_line)
    found, reactance = mode_sweep.drain_load(mode_sweep.z_outc(feed, series))
    assert found == pytest.approx(load_line, rel=1e-6)
    assert reactance == pytest.approx(mode_sweep.main_reactance(), rel=1e-6)


def test_higher_line_takes_less_feed_and_more_series_coil():
    low, high = mode_sweep.coils_for(600.0), mode_sweep.coils_for(800.0)
    assert high[0] < low[0] and high[1] > low[1]


def test_variant_sets_both_coils_and_their_loss():
    text = mode_sweep.variant(NETLIST, 6.0e-9, 2.0e-9)
    assert "L1 IN coil 6.0000n" in text and "L2 IN series 2.0000n" in text
    assert f"R1_loss coil VDDPA {mode_sweep.OMEGA * 6.0e-9 / 15:.4f}" in text


def test_variant_without_the_match_fails():
    with pytest.raises(testbench.SimulationError):
        mode_sweep.variant(NETLIST.replace("pa_match_5dbm", "pa_match"), 6e-9, 2e-9)
    with pytest.raises(testbench.SimulationError, match="L2"):
        mode_sweep.variant(NETLIST.replace("L2 IN series 1.63n m=1\n", ""), 6e-9, 2e-9)


# LADDER ON A KNOWN CURVE
def rapp(drive_dbm, gain_db=20.0, saturation_dbm=14.0):
    """Output of a Rapp curve of smoothness 1, all in dBm."""
    linear = 10 ** ((drive_dbm + gain_db) / 20)
    limit = 10 ** (saturation_dbm / 20)
    return 20 * math.log10(linear / math.sqrt(1 + (linear / limit) ** 2))


# The gain is 1 dB down where (linear / limit)^2 = 10^0.1 - 1, so P1dB = 14 + 10 log10(10^0.1 - 1) - 1 dBm
P1DB_DBM = 14.0 + 10 * math.log10(10 ** 0.1 - 1) - 1.0


@pytest.fixture
def curve(monkeypatch):
    def point(setup, drive_dbm, code, runs, kick=False, packaged=False):
        key = (round(drive_dbm, 3), kick)
        if key not in runs:
            pout = rapp(drive_dbm)
            runs[key] = {"drive_dbm": drive_dbm, "pout_dbm": pout, "drain_eff_pct": 4 * pout, "supply_mw": 20 + pout,
                         "hd3_dbc": -50 + pout, "vddpa_ma": 3 + pout / 10}
        return runs[key]
    monkeypatch.setattr(large_signal, "point", point)


def test_ladder_finds_a_known_p1db_and_the_figures_at_5dbm(curve):
    found = mode_sweep.ladder(None, 16, False, "test")
    assert found["gain_db"] == pytest.approx(rapp(-30) + 30, abs=1e-9)
    assert found["p1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.1)
    assert found["drain_eff_pct"] == pytest.approx(20.0, abs=0.05)     # 4 x 5 dBm
    assert found["vddpa_ma"] == pytest.approx(3.5, abs=0.01)


def test_ladder_without_compression_fails(monkeypatch):
    def point(setup, drive_dbm, code, runs, kick=False, packaged=False):
        runs[(round(drive_dbm, 3), kick)] = found = {"drive_dbm": drive_dbm, "pout_dbm": drive_dbm + 20,
                                                     "drain_eff_pct": 1, "supply_mw": 1, "hd3_dbc": -60, "vddpa_ma": 3}
        return found
    monkeypatch.setattr(large_signal, "point", point)
    with pytest.raises(measure.MeasurementError, match="no 1 dB of compression"):
        mode_sweep.ladder(None, 16, False, "test")


# TABLE
def test_garbled_csv_fails(tmp_path):
    (tmp_path / "tt.csv").write_text(",".join(mode_sweep.HEADER) + "\n" + "tt,pads," + ",".join(["x"] * 14) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        mode_sweep.read_rows(tmp_path)
    with pytest.raises(ValueError, match="no corner"):
        mode_sweep.read_rows(tmp_path / "empty")
