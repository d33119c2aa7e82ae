"""XOR against the kit (issue #6): no cell of ours is a copy of a kit cell; a planted copy
(the kit's inv_1 under our name, as drawn and mirrored) is flagged.  Writes
$PULSE_RACK_BUILD/reports/xor.md (and reports/xor.md when PUBLISH=1)."""
import os

import pytest

from pulse_rack import BUILD, ROOT, faults, xor
from pulse_rack.tools import write_atomic


@pytest.fixture(scope="module")
def library(results):
    res = xor.compare(BUILD / "gds" / "pulse_rack.gds")
    text = xor.report(res)
    write_atomic(BUILD / "reports" / "xor.md", text)
    if os.environ.get("PUBLISH") == "1":
        write_atomic(ROOT / "reports" / "xor.md", text)
    return res


def test_every_kit_gds_is_searched(library):
    libs = {f.parent.parent.name for f in xor.kit_gds_files()}
    assert "sky130_fd_sc_hd" in libs
    assert {l.split("/")[0] for l in library["libs"]} == libs


def test_no_cell_equals_a_kit_cell(library):
    assert library["rows"], "no cells of ours in the library GDS"
    bad = [r for r in library["rows"] if r["equal"]]
    assert not bad, f"cells equal to kit cells (score >= {xor.THRESHOLD}): {bad}"


def test_equality_decision_is_fast(library):
    # the kit index (all GDS files, ~3750 cells, ~3 s) is built once per process; deciding
    # equal / not equal for the whole library (kit cells with bound >= threshold only) must
    # stay under a second.  The exact closest-match search for the report takes longer.
    assert library["decide_time"] < 1.0, library["decide_time"]


@pytest.mark.parametrize("orient", [o for o, _ in xor.ORIENTS])
def test_planted_kit_copy_is_equal(results, orient):
    _, res = faults.kit_copy("sky130_fd_sc_hd__inv_1", "pulse_rack__inv_1", orient, tag="xor_copy")
    row = next(r for r in res["rows"] if r["cell"] == "pulse_rack__inv_1")
    assert row["equal"] and row["kit"] == "sky130_fd_sc_hd__inv_1" and row["score"] > 0.999, row
    assert not [r for r in res["rows"] if r["equal"] and r["cell"] != "pulse_rack__inv_1"]
