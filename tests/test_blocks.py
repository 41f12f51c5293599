import pytest

from benches import testbench

BLOCKS = """* blocks as built
.include ../extracted/drawn.spice

.subckt pa_splitter IN G1 G2 VSS
.include ../xschem/pa_splitter.spice
.ends pa_splitter
"""


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "drawn.spice").write_text("* extracted\n.subckt pa_driver IN OUT DON VDDD VSS\n.ends\n")
    blocks = tmp_path / "spice" / "blocks.spice"
    blocks.write_text(BLOCKS)
    return tmp_path, blocks


def test_each_block_by_name_with_absolute_paths(tree):
    root, blocks = tree
    sources = testbench.block_sources(blocks)
    assert list(sources) == ["pa_driver", "pa_splitter"]
    assert sources["pa_driver"] == [f".include {root / 'extracted' / 'drawn.spice'}"]
    assert sources["pa_splitter"][0] == ".subckt pa_splitter IN G1 G2 VSS"
    assert sources["pa_splitter"][1] == f".include {root / 'xschem' / 'pa_splitter.spice'}"
    assert sources["pa_splitter"][-1] == ".ends pa_splitter"


def test_only_the_blocks_that_the_netlist_lacks(tree):
    root, blocks = tree
    netlist = root / "cells.spice"
    netlist.write_text(".subckt pa_driver IN OUT DON VDDD VSS\n.ends\n")
    lines = testbench.missing_blocks(netlist, blocks)
    assert lines[0] == ".subckt pa_splitter IN G1 G2 VSS" and not any("drawn.spice" in line for line in lines)
    netlist.write_text(".subckt pa_splitter IN G1 G2 VSS\n.ends\n")
    assert testbench.missing_blocks(netlist, blocks) == [f".include {root / 'extracted' / 'drawn.spice'}"]


def test_a_missing_extraction_fails(tree):
    root, blocks = tree
    (root / "extracted" / "drawn.spice").unlink()
    with pytest.raises(testbench.SimulationError, match="should define one subcircuit"):
        testbench.block_sources(blocks)


def test_a_stray_line_fails(tree):
    root, blocks = tree
    blocks.write_text(BLOCKS + "rstray a b 1k\n")
    with pytest.raises(testbench.SimulationError, match="outside a subcircuit"):
        testbench.block_sources(blocks)
