import numpy as np
import pytest

from benches import drain_load, measure

# A network with known answers: each arm reads 100 + j200 ohm from its drain (load line 500 ohm, parallel
# reactance 250 ohm) and drops 20 + j170 ohm itself, so OUTC sits at 80 + j30 V with 2 A in: Z_OUTC 40 + j15 ohm.
# 100 W go into the drains, 80 W into the match and 64 W (80 V peak) into 50 ohm: 0.969 dB in each part.


def place(z_arm1=100 + 200j, z_arm2=100 + 200j, outc=80 + 30j, load=80.0):
    return [z_arm1, z_arm2, outc, 1.0, 1.0, load]


def table(pads, package, frequencies=(2.4e9, 2.45e9, 2.5e9)):
    rows = []
    for frequency in frequencies:
        row = []
        for value in pads + package:
            row += [frequency, complex(value).real, complex(value).imag]
        rows.append(row)
    return np.array(rows)


def test_known_network():
    found = drain_load.figures(table(place(), place(outc=60 + 40j, load=60.0)))
    assert found["drain_load_ohm"] == pytest.approx(500.0)
    assert found["drain_reactance1_ohm"] == pytest.approx(250.0)
    assert found["z_outc_re_ohm"] == pytest.approx(40.0)
    assert found["z_outc_im_ohm"] == pytest.approx(15.0)
    assert found["arm_loss_db"] == pytest.approx(10 * np.log10(100 / 80))
    assert found["match_loss_db"] == pytest.approx(10 * np.log10(80 / 64))
    assert found["network_loss_db"] == pytest.approx(10 * np.log10(100 / 64))
    assert found["package_z_outc_re_ohm"] == pytest.approx(30.0)
    assert found["package_arm_loss_db"] == pytest.approx(10 * np.log10(100 / 60))
    assert found["package_match_loss_db"] == pytest.approx(10 * np.log10(60 / 36))


@pytest.mark.parametrize("first, second", [(100 + 200j, 50 + 150j), (50 + 150j, 100 + 200j)])
def test_worse_drain_is_taken_in_either_order(first, second):
    found = drain_load.figures(table(place(first, second, outc=40 + 30j, load=50.0), place()))
    assert found["drain_load_ohm"] == pytest.approx(500.0)      # 50 + j150 reads 500 as well; 25000 / 50
    found = drain_load.figures(table(place(first, 80 + 200j, outc=40 + 30j, load=50.0), place()))
    assert found["drain_load_ohm"] == pytest.approx((80 ** 2 + 200 ** 2) / 80)


def test_halved_load_line_is_seen():
    found = drain_load.figures(table(place(z_arm1=200 + 200j, z_arm2=200 + 200j, outc=180 + 30j, load=100.0), place()))
    assert found["drain_load_ohm"] == pytest.approx(400.0)


@pytest.mark.parametrize("bad", [dict(z_arm1=-100 + 200j), dict(load=120.0), dict(outc=120 + 30j)])
def test_network_that_is_not_a_load_fails(bad):
    with pytest.raises(measure.MeasurementError):
        drain_load.figures(table(place(**bad), place()))


def test_sweep_without_the_carrier_fails():
    with pytest.raises(measure.MeasurementError, match="2.45 GHz"):
        drain_load.figures(table(place(), place(), frequencies=(2.4e9, 2.5e9)))


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasurementError, match="missing"):
        drain_load.main()
    (tmp_path / "drain_load.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        drain_load.main()
