import os
import re
from pathlib import Path

import pytest

from benches import iq_trim, testbench
from hydracell import trim

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("pa_driver", "pa_splitter", "pa_cell", "pa_combiner", "pa_match", "pa_bias")


@pytest.fixture
def typical(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=3.3 vddd=1.8\n"
                      f".include {ROOT / 'spice' / 'mode_8dbm.spice'}\n")
    netlist = tmp_path / "cells.spice"
    texts = []
    for name in LEAVES:
        path = ROOT / "build" / "xschem" / f"{name}.spice"
        assert path.is_file(), f"{path} is missing: run make netlists first"
        texts.append(re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text()).replace("\n.end\n", "\n"))
    # the core from its schematic, so that the deck needs no extraction
    texts.append((ROOT / "spice" / "pa_core.spice").read_text())
    netlist.write_text("\n".join(texts))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("VDD", 3.3), ("VDDD", 1.8)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def test_open_reference_is_refused(typical, monkeypatch):
    # The tester's reference is left open: only the 1 Mohm leak reaches IREF.
    whole = testbench.deck
    monkeypatch.setattr(testbench, "deck", lambda setup, run: whole(setup, run).replace("iref vddd iref {pa_iref}\n", ""))
    with pytest.raises(trim.TrimError):
        iq_trim.main()
    assert "iref vddd iref" not in (typical / "reading.sp").read_text()


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(testbench.SimulationError):
        iq_trim.main()
