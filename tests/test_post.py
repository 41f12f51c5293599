import numpy as np
import pytest

from benches import measure, odd_loop, sparam


def s_table(s21_at, peak_at):
    """wrdata columns (f, re, im) of S11, S12, S21, S22: an amplifier whose reverse gain peaks at peak_at."""
    frequency = np.logspace(8, 10, 401)
    s11 = np.full_like(frequency, 0.1, dtype=complex)
    s12 = 0.01 * np.exp(-((np.log10(frequency) - np.log10(peak_at)) ** 2) / 0.001) + 1e-6
    s21 = np.full_like(frequency, s21_at, dtype=complex)
    columns = []
    for s in (s11, s12, s21, s11):
        columns += [frequency, np.real(s), np.imag(s)]
    return np.column_stack(columns)


def test_gain_and_least_k():
    found = sparam.figures(s_table(10.0, 5e9))
    assert found["gain_db"] == pytest.approx(20.0, abs=1e-9)
    # where S12 peaks, delta = 0.01 - 0.1 and K = (1 - 0.02 + 0.0081) / (2 x 0.01 x 10)
    assert found["k_min"] == pytest.approx(4.9405, rel=1e-3)
    assert found["k_min_ghz"] == pytest.approx(5.0, rel=0.02)
    assert sparam.figures(s_table(10.0, 0.3e9))["k_min_ghz"] == pytest.approx(0.3, rel=0.02)


def test_sweep_short_of_the_band_fails():
    table = s_table(10.0, 5e9)
    with pytest.raises(measure.MeasurementError):
        sparam.figures(table[table[:, 0] < 9e9])


def plane_table(frequency, z_network, z_core):
    """wrdata columns for one plane: f, then V and I into the network for each pin, for +1 A and -1 A injected."""
    columns = [frequency]
    for injected in (1.0, -1.0):
        voltage = injected / (1 / z_network + 1 / z_core)
        current = voltage / z_network
        columns += [voltage.real, voltage.imag, current.real, current.imag]
    return np.column_stack(columns)


def test_plane_loop_recovers_both_impedances():
    frequency = np.logspace(np.log10(0.08e9), np.log10(12e9), 2200)
    z_network = 1j * 2 * np.pi * frequency * 16e-9 + 17.0
    z_core = 1 / (1 / 246.0 + 1j * 2 * np.pi * frequency * 200e-15)
    _, loops = odd_loop.plane_loops(plane_table(frequency, z_network, z_core), 450.0)
    expected = measure.loop_gain(z_network, z_core, 450.0)
    for loop in loops:
        assert np.allclose(loop, expected, rtol=1e-9)


def test_worst_plane_is_reported_in_both_orders(tmp_path):
    frequency = np.logspace(np.log10(0.08e9), np.log10(12e9), 2200)
    z_core = np.full_like(frequency, 1e6, dtype=complex)

    def write(plane, code, reflection):
        # a network whose reflection against the core's open is the given loop gain
        reference = odd_loop.REFERENCE_OHM[plane]
        gamma_core = measure.reflection(z_core, reference)
        gamma_network = reflection / gamma_core
        z_network = reference * (1 + gamma_network) / (1 - gamma_network)
        np.savetxt(tmp_path / f"{plane}_{code}.txt", plane_table(frequency, z_network, z_core))

    turning = np.exp(-1j * 2 * np.pi * (frequency / 2.45e9 - 1))
    for strong, weak in (("gate", "drain"), ("drain", "gate")):
        for code in odd_loop.CODES:
            write(strong, code, 0.6 * turning)
            write(weak, code, 0.2 * turning)
        found = odd_loop.figures(tmp_path)
        assert found["loop_gain_max"] == pytest.approx(0.6, rel=1e-3)
        assert found[f"loop_gain_{weak}1_16"] == pytest.approx(0.2, rel=1e-3)


def coil_against_series_rc(frequency, resistance):
    """20 ohm and 10 nH against a resistance and 1 pF in series, and the margin where their magnitudes meet.

    They meet at w^2 = x with L^2 x^2 - (R^2 - 400) x - 1 / C^2 = 0, and the margin there is
    180 - atan(wL / 20) - atan(1 / (wCR)) degrees.
    """
    z_network = 20.0 + 1j * 2 * np.pi * frequency * 10e-9
    z_core = resistance + 1 / (1j * 2 * np.pi * frequency * 1e-12)
    a, b, c = (10e-9) ** 2, -(resistance ** 2 - 400.0), -1 / (1e-12) ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(omega * 10e-9 / 20.0) + np.arctan(1 / (omega * 1e-12 * resistance)))
    return z_network, z_core, margin, omega / (2 * np.pi)


def test_least_margin_is_taken_over_planes_and_codes(tmp_path):
    frequency = np.logspace(np.log10(0.08e9), np.log10(12e9), 2200)
    _, _, weak_margin, weak_at = coil_against_series_rc(frequency, 20.0)
    _, _, strong_margin, _ = coil_against_series_rc(frequency, 80.0)
    assert strong_margin - weak_margin > 10
    slots = [(plane, code) for plane in odd_loop.REFERENCE_OHM for code in odd_loop.CODES]
    for weak in slots:
        for plane, code in slots:
            z_network, z_core, _, _ = coil_against_series_rc(frequency, 20.0 if (plane, code) == weak else 80.0)
            np.savetxt(tmp_path / f"{plane}_{code}.txt", plane_table(frequency, z_network, z_core))
        found = odd_loop.figures(tmp_path)
        strong = "drain" if weak[0] == "gate" else "gate"
        assert found["odd_margin_deg"] == pytest.approx(weak_margin, abs=0.05)
        assert found[f"odd_margin_{weak[0]}_deg"] == pytest.approx(weak_margin, abs=0.05)
        assert found[f"odd_margin_{strong}_deg"] == pytest.approx(strong_margin, abs=0.05)
        assert found["odd_margin_ghz"] == pytest.approx(weak_at / 1e9, rel=0.01)


def test_margin_does_not_move_with_the_reference(tmp_path, monkeypatch):
    frequency = np.logspace(np.log10(0.08e9), np.log10(12e9), 2200)
    for plane in odd_loop.REFERENCE_OHM:
        for code in odd_loop.CODES:
            np.savetxt(tmp_path / f"{plane}_{code}.txt", plane_table(frequency, *coil_against_series_rc(frequency, 80.0)[:2]))
    first = odd_loop.figures(tmp_path)
    monkeypatch.setattr(odd_loop, "REFERENCE_OHM", {"gate": 250.0, "drain": 900.0})
    second = odd_loop.figures(tmp_path)
    assert second["odd_margin_deg"] == pytest.approx(first["odd_margin_deg"], abs=1e-9)
    assert abs(second["loop_gain_max"] - first["loop_gain_max"]) > 0.05


def test_garbled_plane_file_fails(tmp_path):
    frequency = np.logspace(np.log10(0.08e9), np.log10(12e9), 2200)
    for plane in odd_loop.REFERENCE_OHM:
        for code in odd_loop.CODES:
            np.savetxt(tmp_path / f"{plane}_{code}.txt", plane_table(frequency, *coil_against_series_rc(frequency, 80.0)[:2]))
    lines = (tmp_path / "drain_31.txt").read_text().splitlines()
    lines[900] = lines[900].replace(" ", " nan ", 1)
    (tmp_path / "drain_31.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasurementError):
        odd_loop.figures(tmp_path)
    (tmp_path / "drain_31.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        odd_loop.figures(tmp_path)


# GAIN PEAK AND PACKAGE FIGURES
def peaked_table(peak_at, excess_db):
    """An amplifier of 20 dB at the carrier whose gain rises by excess_db at peak_at, in wrdata columns."""
    table = s_table(10.0, 5e9)
    frequency = table[:, 0]
    bump = excess_db * np.exp(-((np.log10(frequency) - np.log10(peak_at)) ** 2) / 0.0005)
    carrier_bump = excess_db * np.exp(-((np.log10(2.45e9) - np.log10(peak_at)) ** 2) / 0.0005)
    table[:, 7] = 10.0 * 10 ** ((bump - carrier_bump) / 20)
    return table


def test_gain_peak_above_the_carrier():
    found = sparam.figures(peaked_table(3.0e9, 2.0))
    assert found["gain_peak_ghz"] == pytest.approx(3.0, rel=0.02)
    assert found["gain_peak_excess_db"] == pytest.approx(2.0 - 2.0 * np.exp(-np.log10(3.0 / 2.45) ** 2 / 0.0005),
                                                         abs=0.02)
    assert found["gain_peak_excess_db"] > 1.5


def test_gain_peak_at_the_carrier_reads_zero():
    found = sparam.figures(peaked_table(2.45e9, 3.0))
    assert found["gain_peak_excess_db"] == pytest.approx(0.0, abs=0.05)


def write_tables(folder, names, s21_at=10.0, peak_at=5e9):
    for name in names:
        np.savetxt(folder / f"{name}.txt", s_table(s21_at, peak_at))


def edge_names(ground):
    return [f"window_{ground}_{edge}" for edge in sparam.WINDOW_EDGES]


def test_package_figures_take_the_least_window_edge(tmp_path):
    # a weaker S21 gives a larger K, so the one edge with 10 is the worst of its window
    write_tables(tmp_path, ["sparams", "chipscale"])
    write_tables(tmp_path, edge_names("0.2n") + edge_names("0.3n"), 5.0)
    np.savetxt(tmp_path / "window_0.2n_2n_0.1n.txt", s_table(10.0, 5e9))
    found = sparam.package_figures(tmp_path)
    assert found["k_min_window"] == pytest.approx(4.9405, rel=1e-3)
    assert found["k_min_window_edge"] == 2
    # S21 of 5: delta = 0.01 - 0.05 and K = (1 - 0.02 + 0.0016) / (2 x 0.01 x 5)
    assert found["k_min_window_goal"] == pytest.approx(9.816, rel=1e-3)
    assert found["k_min_chipscale"] == pytest.approx(4.9405, rel=1e-3)


def test_package_figures_take_the_least_window_edge_either_order(tmp_path):
    write_tables(tmp_path, ["sparams", "chipscale"])
    write_tables(tmp_path, edge_names("0.2n") + edge_names("0.3n"), 5.0)
    np.savetxt(tmp_path / "window_0.3n_0.1n_0.1n.txt", s_table(10.0, 5e9))
    found = sparam.package_figures(tmp_path)
    assert found["k_min_window_goal_edge"] == 0
    assert found["k_min_window_goal"] == pytest.approx(4.9405, rel=1e-3)
    assert found["k_min_window"] > 9


def test_package_figures_refuse_a_missing_edge(tmp_path):
    write_tables(tmp_path, ["sparams", "chipscale"] + edge_names("0.2n") + edge_names("0.3n")[:3])
    with pytest.raises(measure.MeasurementError):
        sparam.package_figures(tmp_path)


def test_package_figures_refuse_a_garbled_file(tmp_path):
    write_tables(tmp_path, ["sparams"] + edge_names("0.2n") + edge_names("0.3n"))
    (tmp_path / "chipscale.txt").write_text("1e8 0.1 nan\n")
    with pytest.raises(measure.MeasurementError):
        sparam.package_figures(tmp_path)


# GROUND WINDOW
def grid(k_of):
    return {(supply_pa, supply_d, vss, vsspa): k_of(supply_pa, supply_d, vss, vsspa)
            for supply_pa in sparam.SUPPLY_WIRES_NH for supply_d in sparam.SUPPLY_WIRES_NH
            for vss in sparam.GROUND_WIRES_NH for vsspa in sparam.GROUND_WIRES_NH}


def test_window_is_the_largest_ground_where_every_supply_holds():
    assert sparam.window_bound(grid(lambda pa, d, vss, vsspa: 1.5 - max(vss, vsspa) * 2)) == 0.2


def test_one_supply_point_closes_the_window():
    least = grid(lambda pa, d, vss, vsspa: 3.0)
    least[(2, 0.1, 0.1, 0.05)] = 0.9
    assert sparam.window_bound(least) == 0.05
    least = grid(lambda pa, d, vss, vsspa: 3.0)
    least[(0.1, 2, 0.05, 0.1)] = 0.9
    assert sparam.window_bound(least) == 0.05


def test_no_window_and_a_full_window():
    assert sparam.window_bound(grid(lambda pa, d, vss, vsspa: 0.5)) == 0.0
    assert sparam.window_bound(grid(lambda pa, d, vss, vsspa: 2.0)) == 0.5


def test_nan_k_closes_the_window():
    least = grid(lambda pa, d, vss, vsspa: 3.0)
    least[(0.5, 0.5, 0.3, 0.3)] = float("nan")
    assert sparam.window_bound(least) == 0.2


def test_grid_point_names():
    assert sparam.grid_point("grid_0.1n_2n_0.05n_0.2n") == (0.1, 2.0, 0.05, 0.2)
    assert sparam.grid_point("joined_2n_0.5n_0.3n") == (2.0, 0.5, 0.3)
    for stem in ("grid_0.1_2n", "grid", "grid_0.1n_xn"):
        with pytest.raises(measure.MeasurementError):
            sparam.grid_point(stem)
    with pytest.raises(measure.MeasurementError):
        sparam.window_bound({})
