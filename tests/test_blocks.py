import pytest

from benches import testbench

BLOCKS = """* blocks as built
.include ../extracted/pa_driver_merged.spice

.subckt pa_splitter IN G1 G2 VSS
.include ../xschem/pa_splitter.spice
.ends pa_splitter
"""


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "pa_driver_merged.spice").write_text("* extracted\n.subckt pa_driver IN OUT DON VDDD VSS\n.ends\n")
    blocks = tmp_path / "spice" / "blocks.spice"
    blocks.write_text(BLOCKS)
    return tmp_path, blocks


def test_each_block_by_name_with_absolute_paths(tree):
    root, blocks = tree
    sources = testbench.block_sources(blocks)
    assert list(sources) == ["pa_driver", "pa_splitter"]
    assert sources["pa_driver"] == [f".include {root / 'extracted' / 'pa_driver_merged.spice'}"]
    assert sources["pa_splitter"][0] == ".subckt pa_splitter IN G1 G2 VSS"
    assert sources["pa_splitter"][1] == f".include {root / 'xschem' / 'pa_splitter.spice'}"
    assert sources["pa_splitter"][-1] == ".ends pa_splitter"


def test_only_the_blocks_that_the_netlist_lacks(tree):
    root, blocks = tree
    netlist = root / "cells.spice"
    netlist.write_text(".subckt pa_driver IN OUT DON VDDD VSS\n.ends\n")
    lines = testbench.missing_blocks(netlist, blocks)
    assert lines[0] == ".subckt pa_splitter IN G1 G2 VSS" and not any("pa_driver_merged.spice" in line for line in lines)
    netlist.write_text(".subckt pa_splitter IN G1 G2 VSS\n.ends\n")
    assert testbench.missing_blocks(netlist, blocks) == [f".include {root / 'extracted' / 'pa_driver_merged.spice'}"]


def test_an_extraction_not_built_yet_is_named_by_its_file(tree):
    root, blocks = tree
    (root / "extracted" / "pa_driver_merged.spice").unlink()
    assert testbench.block_sources(blocks)["pa_driver"] == [f".include {root / 'extracted' / 'pa_driver_merged.spice'}"]


def test_an_extraction_of_another_block_fails(tree):
    root, blocks = tree
    (root / "extracted" / "pa_driver_merged.spice").write_text(".subckt pa_bias A B\n.ends\n")
    with pytest.raises(testbench.SimulationError, match="the one subcircuit pa_driver"):
        testbench.block_sources(blocks)


def test_a_stray_line_fails(tree):
    root, blocks = tree
    blocks.write_text(BLOCKS + "rstray a b 1k\n")
    with pytest.raises(testbench.SimulationError, match="outside a subcircuit"):
        testbench.block_sources(blocks)
