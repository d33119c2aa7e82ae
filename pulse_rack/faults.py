"""Planted faults: damaged copies of real cells, built in build/faults/ (never the sources).

Each function builds the damaged copy and returns what the named check says of it, so a
test can assert that the check FAILS on the copy while the original passes."""
import shutil
from pathlib import Path

import klayout.db as kdb

from . import BUILD, klayout, magic, netgen, sim, verilog, xschem
from .build import cell_dir
from .layout import magic_script
from .row import row

FAULTS = BUILD / "faults"


def _fresh(tag):
    d = FAULTS / tag
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def poly_spacing(spec, tap_spec, tag="poly_spacing"):
    """Add a poly rectangle 0.20 um (poly.2 is 0.21) right of the first gate's top endcap,
    clear of every other rule; DRC both decks on the framed copy."""
    d = _fresh(f"{tag}_{spec['short']}")
    lay = kdb.Layout()
    for s in (spec, tap_spec):
        lay.read(str(cell_dir(s) / f"{s['name']}.gds"))
    c = lay.cell(spec["name"])
    poly = lay.layer(66, 20)
    gates = [p for p in kdb.Region(c.begin_shapes_rec(poly)).merged().each()]
    top = max(gates, key=lambda p: p.bbox().top).bbox()
    # the gate column's top endcap: the right edge of the poly at the top
    x = top.right + 200
    H = round(row()["row"]["height"] * 1000)
    c.shapes(poly).insert(kdb.Box(x, H - 160, x + 150, H - 10))
    gds = d / "damaged.gds"
    lay.write(str(gds))
    chk = d / "check.gds"
    tops = klayout.check_layout(gds, chk, [spec["name"], tap_spec["name"]], tap_spec["name"])
    frame = f"frame__{spec['name']}"
    m = magic.drc_gds(chk, [frame], d / "magic", tag=f"drc_{tag}")[frame]
    k = klayout.drc(chk, frame, d / "klayout")
    return {"magic": m, "klayout": k}


def lvs_layout_edit(spec, drop_layer="polycont", tag="no_polycont"):
    """Rebuild the cell's layout without any shape painted on `drop_layer`; LVS vs schematic."""
    d = _fresh(f"{tag}_{spec['short']}")
    tcl, _ = magic_script(spec)
    lines = [l for l in tcl.splitlines() if not l.endswith(f"paint {drop_layer}")]
    assert len(lines) < len(tcl.splitlines()), f"no {drop_layer} in {spec['name']}"
    magic.build_cell(spec["name"], "\n".join(lines) + "\n", d, row()["row"]["site_name"])
    sch = xschem.netlist(spec["sch"], d, spec["name"])
    return netgen.lvs(d / f"{spec['name']}.lvs.spice", sch, spec["name"], d)


def lvs_schematic_edit(spec, old, new, tag="wrong_w"):
    """LVS of the real layout against a schematic netlist with `old` replaced by `new`."""
    d = _fresh(f"{tag}_{spec['short']}")
    src = (cell_dir(spec) / f"{spec['name']}.sch.spice").read_text()
    assert old in src, f"{old} not in the schematic netlist of {spec['name']}"
    (d / "sch.spice").write_text(src.replace(old, new, 1))
    return netgen.lvs(cell_dir(spec) / f"{spec['name']}.lvs.spice", d / "sch.spice", spec["name"], d)


def sim_wrong_model(spec, corner="tt_025C_1v80", tag="wrong_model"):
    """Extracted simulation against a Verilog model whose outputs are inverted."""
    d = _fresh(f"{tag}_{spec['short']}")
    bad = dict(spec, outputs={o: f"!({f})" for o, f in spec["outputs"].items()})
    vlib = d / "model.v"
    vlib.write_text(verilog.library([bad]))
    return sim.logic_check(bad, cell_dir(spec) / f"{spec['name']}.pex.spice", vlib, corner, d)
