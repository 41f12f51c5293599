import re
from pathlib import Path

import pytest

from benches import coils, testbench
from hydracell import modes

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", sorted(modes.MODES))
def test_mode_file_holds_the_modes_iref(name):
    text = (ROOT / "spice" / f"mode_{name}.spice").read_text()
    found = re.findall(r"(?im)^\.param\s+pa_iref\s*=\s*(\S+)\s*$", text)
    assert len(found) == 1
    assert coils.spice_number(found[0]) == pytest.approx(modes.by_name(name).iref_a, rel=1e-5)


def test_iref_scales_with_the_quiescent_current():
    assert modes.MAIN.iref_a == pytest.approx(100e-6)
    five = modes.by_name("5dbm")
    assert five.iref_a == pytest.approx(100e-6 * five.iq_ma / 6.0)
    assert five.iref_a < modes.MAIN.iref_a


@pytest.mark.parametrize("name, match", [("8dbm", "pa_match"), ("5dbm", "pa_match_5dbm")])
def test_each_modes_back_file_instantiates_its_match(tmp_path, name, match):
    assert modes.by_name(name).match == match
    back = ROOT / "spice" / ("pa_back.spice" if name == "8dbm" else "pa_back_5dbm.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(back.read_text() if name == "5dbm" else "* no pa_back here\n")
    assert testbench.output_match(netlist) == match


@pytest.mark.parametrize("name", sorted(modes.MODES))
def test_header_names_its_mode(name):
    header = f'.temp 27\n.include "/somewhere/spice/mode_{name}.spice"\n.param vdd=3.3\n'
    assert modes.from_header(header) is modes.by_name(name)


@pytest.mark.parametrize("header", ["", ".include a/mode_8dbm.spice\n.include a/mode_5dbm.spice\n",
                                    ".include a/mode_9dbm.spice\n", "* .include a/mode_8dbm.spice\n"])
def test_header_without_one_known_mode_fails(header):
    with pytest.raises(modes.ModeError):
        modes.from_header(header)


def test_unknown_mode_name_fails():
    with pytest.raises(modes.ModeError, match="unknown mode '9dbm'"):
        modes.by_name("9dbm")


def test_deck_refuses_a_match_that_is_not_the_modes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "pa_back_5dbm.spice").read_text())
    setup = testbench.Setup(tmp_path / "header.spice", netlist, tmp_path, 3.3, 1.8, "tt", modes.MAIN)
    with pytest.raises(testbench.SimulationError, match="pa_match_5dbm"):
        testbench.deck(setup, testbench.Run("reading"))
