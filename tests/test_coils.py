import math
from pathlib import Path

import pytest

from benches import coils, testbench
from benches.testbench import Run, Setup

CASES = Path(__file__).parent / "cases" / "coils"
OMEGA = 2 * math.pi * coils.CARRIER


# ONE COIL
@pytest.mark.parametrize("multiple", [1.5, 2.0, 2.5, 4.0])
def test_held_coil_keeps_its_inductance_and_q_at_the_carrier(multiple):
    inner, loss, capacitance = coils.held_coil(11e-9, 11.29, multiple)
    seen = coils.impedance(inner, loss, capacitance)
    assert seen.real == pytest.approx(11.29, rel=1e-6)
    assert seen.imag / OMEGA == pytest.approx(11e-9, rel=1e-6)
    assert 1 / (2 * math.pi * math.sqrt(inner * capacitance)) == pytest.approx(multiple * coils.CARRIER, rel=1e-9)


def test_held_coil_is_smaller_inside_by_the_resonance_share():
    # to first order the inner branch shrinks by 1 - 1/m^2, 0.75 at twice the carrier, and its loss by its square
    inner, loss, capacitance = coils.held_coil(11e-9, 11.29, 2.0)
    assert inner == pytest.approx(0.75 * 11e-9, rel=0.02)
    assert loss == pytest.approx(0.75 ** 2 * 11.29, rel=0.02)
    assert capacitance == pytest.approx(1 / ((2 * OMEGA) ** 2 * inner), rel=1e-9)


def test_bare_capacitor_across_a_coil_reads_more_inductance():
    # the old study's coil: 2.5 times the carrier raises the inductance seen there by 1 / (1 - 0.16), 19 %
    capacitance = 1 / ((2.5 * OMEGA) ** 2 * 11e-9)
    seen = coils.impedance(11e-9, 11.29, capacitance)
    assert seen.imag / OMEGA / 11e-9 == pytest.approx(1 / 0.84, rel=0.01)


@pytest.mark.parametrize("multiple", [1.0, 0.5, -2.0])
def test_resonance_at_or_below_the_carrier_fails(multiple):
    with pytest.raises(coils.CoilError):
        coils.held_coil(11e-9, 11.29, multiple)


def test_coil_too_close_to_its_resonance_fails():
    with pytest.raises(coils.CoilError, match="converge|resonates"):
        coils.held_coil(11e-9, 11.29, 1.05)


# NETLISTS
def test_hold_coils_rewrites_the_coil_and_adds_its_capacitance():
    text, found = coils.hold_coils((CASES / "match.spice").read_text(), 2.5)
    assert [entry[:4] for entry in found] == [("pa_match", "L1", pytest.approx(8.28e-9), pytest.approx(8.5))]
    inner, loss, capacitance = coils.held_coil(8.28e-9, 8.5, 2.5)
    lines = text.splitlines()
    assert f"L1 IN coil {inner:.6g} m=1" in lines
    assert f"R1_loss coil VDDPA {loss:.6g} m=1" in lines
    assert lines.index(f"cself_L1 IN VDDPA {capacitance:.6g}") < lines.index(".ends pa_match")
    assert coils.has_self_capacitance(text)
    assert not coils.has_self_capacitance((CASES / "match.spice").read_text())


@pytest.mark.parametrize("edit, message", [
    (("R1_loss coil VDDPA 8.50 m=1", "R1_loss other VDDPA 8.50 m=1"), "exactly one loss resistor"),
    (("L1 IN coil 8.28n m=1", "L1 IN coil eight m=1"), "not a SPICE number"),
    (("L1 IN coil 8.28n m=1\n", ""), "have no coil|no coil"),
    ((".ends pa_match", ""), "do not pair"),
])
def test_garbled_netlists_fail(edit, message):
    text = (CASES / "match.spice").read_text().replace(*edit)
    with pytest.raises(coils.CoilError, match=message):
        coils.hold_coils(text, 2.5)


# THE INTEGRATION ENVIRONMENT IN A DECK
def setup_in(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return Setup(tmp_path / "header.spice", netlist, tmp_path, 3.3, 1.8)


def test_packaged_deck_takes_the_package_and_held_coils(tmp_path):
    setup = setup_in(tmp_path, (CASES / "match.spice").read_text())
    text = testbench.deck(setup, Run("package_00", drive_dbm=-10, packaged=True))
    assert "xpackage rfin rfout iref trim4 trim3 trim2 trim1 trim0 en vddpa vddd pa_package" in text
    assert "pa_package.spice" in text and "xcore" not in text
    assert f".include {tmp_path / 'cells_integration.spice'}" in text
    assert coils.has_self_capacitance((tmp_path / "cells_integration.spice").read_text())


def test_pads_deck_keeps_the_netlist_as_it_is(tmp_path):
    setup = setup_in(tmp_path, (CASES / "match.spice").read_text())
    text = testbench.deck(setup, Run("drive_00", drive_dbm=-10))
    assert f".include {setup.netlist}" in text and "pa_package" not in text


def test_netlist_with_its_own_self_capacitance_is_taken_as_it_is(tmp_path):
    held, _ = coils.hold_coils((CASES / "match.spice").read_text(), 3.0)
    setup = setup_in(tmp_path, held)
    text = testbench.deck(setup, Run("package_00", drive_dbm=-10, packaged=True))
    assert f".include {setup.netlist}" in text
    assert not (tmp_path / "cells_integration.spice").exists()


def test_only_the_whole_pa_runs_in_the_package(tmp_path):
    setup = setup_in(tmp_path, (CASES / "match.spice").read_text())
    with pytest.raises(testbench.SimulationError, match="whole PA"):
        testbench.deck(setup, Run("front_00", drive_dbm=-10, block="front", packaged=True))
