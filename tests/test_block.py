"""Block flow: place and route blocks/ring_chain.v with the library's cells (OpenROAD), then
sign it off.  One test per sign-off fact.  The flow runs once per session into
$PULSE_RACK_BUILD/block/ring_chain, after the library build (the `results` fixture)."""
import os

import pytest

from pulse_rack import openroad

DESIGN = "ring_chain"
THREADS = min(3, int(os.environ.get("JOBS", 3)))


@pytest.fixture(scope="session")
def block(results):
    """The library build has run (results); now the block flow and its sign-off."""
    return openroad.run_block(DESIGN, THREADS)


def test_netlist_is_generated_source():
    path = openroad.BLOCKS / f"{DESIGN}.v"
    assert path.read_text() == openroad.ring_chain_verilog(), \
        f"{path} differs from ring_chain_verilog(): regenerate with --write-netlist"


def test_drt_violations(block):
    assert block["flow"]["drt_violations"] == 0


def test_antenna(block):
    assert block["flow"]["antenna_violations"] == 0


def test_magic_drc(block):
    assert block["magic_drc"] == 0, block["magic_why"]


def test_klayout_drc(block):
    assert block["klayout_drc"] == 0, block["klayout_why"]


def test_lvs(block):
    assert block["lvs_ok"], block["lvs"]


def test_placement_has_every_cell(block):
    counts = openroad.instances(openroad.BLOCKS / f"{DESIGN}.v")
    for cell, n in counts.items():
        assert block["flow"][f"count_{cell}"] == n
    assert block["flow"]["count_pulse_rack__tap"] > 0
