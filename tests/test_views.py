"""Committed views equal the regenerated ones; LEF pins lie on the layout's li1 pin shapes."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import SPECS
from pulse_rack import BUILD, ROOT, lef

VIEWS = [("lef", "pulse_rack.lef"), ("lef", "pulse_rack_site.lef"),
         ("verilog", "pulse_rack.v"), ("spice", "pulse_rack.spice")]


def normalise(text):
    # byte-for-byte but for line endings (the schematic paths are repo-relative)
    return text.splitlines()


@pytest.mark.parametrize("sub,name", VIEWS)
def test_committed_view_equals_regenerated(results, sub, name):
    new = BUILD / "views" / sub / name
    old = ROOT / "views" / sub / name
    assert old.exists(), f"views/{sub}/{name} is not committed (run make)"
    assert normalise(new.read_text()) == normalise(old.read_text()), f"views/{sub}/{name} is stale: run make"


def lef_pins_on_layout(lef_text, gds, cell):
    """Every LEF pin RECT on li1/met1 must lie inside the union of the same-layer shapes
    of the cell's GDS that carry that pin's label; returns a list of problems."""
    lay = kdb.Layout()
    lay.read(str(gds))
    c = lay.cell(cell)
    layers = {"li1": (67, 20, 67, 5), "met1": (68, 20, 68, 5)}
    problems = []
    for pin, rects in lef.pins(lef_text, cell).items():
        for layer, (x0, y0, x1, y1) in rects:
            if layer not in layers:
                continue
            d, dt, ld, ldt = layers[layer]
            shapes = kdb.Region(c.begin_shapes_rec(lay.layer(d, dt)))
            shapes.merge()
            labels = [s for s in c.each_shape(lay.layer(ld, ldt)) if s.is_text() and s.text_string == pin] + \
                     [s for s in c.each_shape(lay.layer(d, dt)) if s.is_text() and s.text_string == pin]
            r = kdb.Region(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
            owner = [p for p in shapes.each() if any(p.inside(kdb.Point(t.text_pos.x, t.text_pos.y)) or
                                                     p.bbox().contains(kdb.Point(t.text_pos.x, t.text_pos.y)) for t in labels)]
            if not owner:
                problems.append(f"{pin}: no {layer} shape carries its label")
                continue
            if not (r - kdb.Region(owner)).is_empty():
                problems.append(f"{pin}: LEF rect {x0} {y0} {x1} {y1} is off its {layer} shape")
    return problems


@pytest.mark.parametrize("spec", SPECS, ids=[s["short"] for s in SPECS])
def test_lef_pins_on_layout(results, spec):
    d = BUILD / "cells" / spec["short"]
    text = (BUILD / "views" / "lef" / "pulse_rack.lef").read_text()
    assert lef_pins_on_layout(text, d / f"{spec['name']}.gds", spec["name"]) == []
