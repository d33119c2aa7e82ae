"""Datasheets (reports/datasheets/): one per cell, a summary listing every cell, and the
numbers of one cell equal a fresh regeneration (re-simulated from the current build)."""
import re

import pytest

from pulse_rack import BUILD, charlib, datasheet
from pulse_rack.liberty import compare_liberty

CELLS = charlib.load_cells()
REGEN_CELL = "inv_1"
REL = 0.01          # numbers are printed with 3 significant digits: one unit in the 3rd digit


def committed(name):
    p = datasheet.OUT / f"{name}.md"
    assert p.exists(), f"{p} missing: run python -m pulse_rack.datasheet"
    return p


@pytest.mark.parametrize("cell", CELLS, ids=[c.dir for c in CELLS])
def test_datasheet_exists_with_sections(cell):
    text = committed(cell.name).read_text()
    assert text.startswith(f"# {cell.name}\n")
    for sec in ("## Size", "## Transistors", "## Leakage (pW)"):
        assert sec in text, f"{cell.name}: no {sec}"
    for corner in datasheet.LEAK_CORNERS:
        assert f"| {corner} |" in text
    if cell.kind == "comb":
        for sec in ("## Low-leakage choices", "## Pin capacitance", "## Delay (ps)", "## Goals"):
            assert sec in text, f"{cell.name}: no {sec}"


def test_summary_lists_every_cell_and_plot_exists():
    text = (datasheet.OUT / "README.md").read_text()
    rows = set(re.findall(r"^\| \[(pulse_rack__\w+)\]\(", text, re.M))
    assert rows == {c.name for c in CELLS}
    assert (datasheet.OUT / datasheet.PLOT).stat().st_size > 10_000


def test_regenerated_datasheet_matches(results, tmp_path):
    """Re-measure one cell (ours and hd, all corners, delays, choices) and compare."""
    datasheet.generate([REGEN_CELL], tmp_path, jobs=2, log=lambda *a: None)
    name = f"pulse_rack__{REGEN_CELL}"
    diffs = compare_liberty(committed(name).read_text(), (tmp_path / f"{name}.md").read_text(), rel=REL)
    assert not diffs, "\n".join(diffs[:20])


def test_compare_catches_a_changed_leakage():
    text = committed(f"pulse_rack__{REGEN_CELL}").read_text()
    m = re.search(r"^\| tt_025C_1v80 \| \S+ \| ([\d.e+-]+) \|", text, re.M)
    changed = text.replace(m.group(0), m.group(0).replace(m.group(1), f"{float(m.group(1)) * 1.05:.3g}"), 1)
    assert compare_liberty(text, changed, rel=REL)
