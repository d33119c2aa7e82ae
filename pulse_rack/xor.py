"""XOR of our cells against every cell of the kit's GDS libraries (no cell may be a copy).

    python -m pulse_rack.xor [--gds build/gds/pulse_rack.gds] [--publish]

Layers: diffusion 65/20, poly 66/20, li1 67/20, met1 68/20 (flattened, merged).
Alignment: each cell is moved so that the lower-left corner of its boundary is at the
origin; the boundary is the bbox of areaid.standardc (81/4) if the cell has it, else the
cell's bbox.  Our cell is tried in four orientations, R0, MX (y mirrored), MY (x mirrored)
and R180, each re-aligned on its boundary.

Score (per pair, per orientation), summed over the four layers:

    score = area(A and B) / area(A or B) = 1 - area(A xor B) / area(A or B)

A cell of ours is EQUAL to a kit cell when its best score >= THRESHOLD (0.99).

Kit cells: every cell (top cells and sub-cells) of every `libs.ref/*/gds/*.gds` of the kit:
the standard cells (sky130_fd_sc_hd), but also the I/O (sky130_fd_io), primitive
(sky130_fd_pr) and SRAM macro libraries, whose sub-cells (bit cells, DFFs, device cells)
are cell-sized.  Nothing is skipped.

Pruning, exact (it can never hide a cell scoring >= THRESHOLD, nor the closest one):
- per layer, area(A and B) <= min(a_A, a_B) and area(A or B) >= max(a_A, a_B) in every
  orientation and alignment, so score <= U = sum(min) / sum(max).  Kit cells are
  examined in decreasing U and the search stops when U <= the best score found: the
  reported closest cell is exact.  No width/height filter is used (a partial copy of a
  kit cell may have another width; it is caught by its shapes, not its bbox).
- big kit cells (pads, SRAM arrays: millions of shapes) are not flattened: a
  parent's merged area is >= each child's and >= its own shapes', which gives a lower
  bound L on the kit area; when sum(L) > CAP (>= our largest cell's area / THRESHOLD) the
  cell cannot be equal (score <= a_A / sum(L) < THRESHOLD).  The report states the
  largest score bound of such unflattened cells next to the closest match, so a pair
  that was not computed is visible as such.
"""
import argparse
import glob
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import BUILD, ROOT
from .tools import sky130, write_atomic

LAYERS = ((65, 20), (66, 20), (67, 20), (68, 20))
LAYER_NAMES = ("diff", "poly", "li1", "met1")
BOUNDARY = (81, 4)
THRESHOLD = 0.99
ORIENTS = (("R0", kdb.Trans.R0), ("MX", kdb.Trans.M0), ("MY", kdb.Trans.M90), ("R180", kdb.Trans.R180))
DBU = 0.001
DEFAULT_CAP = 100e6         # dbu^2 (100 um^2 over the four layers); raised when a cell needs it


@dataclass
class Shape:
    lib: str
    name: str
    areas: tuple = None             # per-layer merged area (dbu^2), exact
    lower: tuple = None             # per-layer lower bound when not flattened
    regions: tuple = None           # per-layer merged Regions, boundary lower-left at origin
    boundary: kdb.Box = None

    @property
    def total(self):
        return sum(self.areas) if self.areas is not None else sum(self.lower)


def kit_gds_files():
    return sorted(Path(p) for p in glob.glob(str(sky130() / "libs.ref" / "*" / "gds" / "*.gds")))


def _layers(lay):
    return [lay.find_layer(*l) for l in LAYERS]


def _boundary(lay, cell):
    li = lay.find_layer(*BOUNDARY)
    if li is not None:
        b = kdb.Region(cell.begin_shapes_rec(li)).bbox()
        if not b.empty():
            return b
    return cell.bbox()


def _flatten(lay, cell, lib):
    """Shape of one cell: merged flattened regions, boundary lower-left at the origin."""
    b = _boundary(lay, cell)
    if lay.dbu != DBU:
        raise ValueError(f"{lib}: dbu {lay.dbu} != {DBU}")
    shift = kdb.Trans(-b.left, -b.bottom)
    regs = []
    for li in _layers(lay):
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        r.merge()
        regs.append(r.transformed(shift))
    return Shape(lib, cell.name, tuple(r.area() for r in regs), None, tuple(regs), b.moved(-b.left, -b.bottom))


def _index_file(path: Path, cap: float):
    lay = kdb.Layout()
    lay.read(str(path))
    lib = path.parent.parent.name + "/" + path.stem
    lis = _layers(lay)
    flat, lower, out = {}, {}, []
    for ci in lay.each_cell_bottom_up():
        c = lay.cell(ci)
        local = [0 if li is None else c.shapes(li).size() for li in lis]
        n = sum(local)
        lb = [0] * len(lis)
        for inst in c.each_inst():
            k = inst.cell_index
            n += inst.size() * flat[k]
            lb = [max(a, b) for a, b in zip(lb, lower[k])]
        flat[ci] = n
        if n == 0:
            lower[ci] = tuple(lb)
            continue
        own = [0 if li is None else kdb.Region(c.shapes(li)).area() for li in lis]
        lb = tuple(max(a, b) for a, b in zip(lb, own))
        if sum(lb) > cap:
            lower[ci] = lb
            out.append(Shape(lib, c.name, None, lb))
            continue
        s = _flatten(lay, c, lib)
        lower[ci] = s.areas
        out.append(s)
    return out


_INDEX = {}


def kit_index(cap=DEFAULT_CAP, files=None):
    """[Shape] for every non-empty cell of every kit GDS (cached per process)."""
    files = tuple(files or kit_gds_files())
    key = files
    if key in _INDEX and _INDEX[key][0] >= cap:
        return _INDEX[key][1]
    t = time.time()
    cap = max(cap, DEFAULT_CAP)
    cells = [s for f in files for s in _index_file(f, cap)]
    _INDEX[key] = (cap, cells, time.time() - t)
    return cells


def our_cells(gds: Path, prefix="pulse_rack__"):
    lay = kdb.Layout()
    lay.read(str(gds))
    return [_flatten(lay, c, "pulse_rack") for c in lay.top_cells() if c.name.startswith(prefix)]


def oriented(s: Shape):
    """Our cell in each orientation, re-aligned on its boundary's lower-left corner."""
    out = []
    for name, rot in ORIENTS:
        t = kdb.Trans(rot)
        b = s.boundary.transformed(t)
        t = kdb.Trans(-b.left, -b.bottom) * t
        out.append((name, [r.transformed(t) for r in s.regions]))
    return out


def bound(a, k: Shape):
    """Upper bound on the score of shape areas `a` against kit cell k, any placement."""
    if k.areas is not None:
        mx = sum(max(x, y) for x, y in zip(a, k.areas))
        return sum(min(x, y) for x, y in zip(a, k.areas)) / mx if mx else 0.0
    return min(1.0, sum(a) / sum(k.lower)) if sum(k.lower) else 0.0


def score(regs, areas, k: Shape):
    both = 0
    union = 0
    for r, a, kr, ka in zip(regs, areas, k.regions, k.areas):
        x = (r & kr).area() if a and ka else 0
        both += x
        union += a + ka - x
    return both / union if union else 0.0


def search(s: Shape, kit, floor=0.0):
    """Best (score, kit Shape, orientation) of our cell s over the kit, XORing kit cells in
    decreasing bound U while U > best score and U >= floor.  Returns (best, XORed, bound of
    skipped unflattened cells, seconds)."""
    t = time.time()
    best, n, unresolved = (-1.0, None, None), 0, 0.0
    if s.total == 0:
        return (0.0, None, None), 0, 0.0, 0.0
    cands = sorted(((bound(s.areas, k), i) for i, k in enumerate(kit)), reverse=True)
    orients = oriented(s)
    for u, i in cands:
        if u <= best[0] or u == 0 or u < floor:
            break
        k = kit[i]
        if k.regions is None:
            unresolved = max(unresolved, u)
            continue
        n += 1
        for oname, regs in orients:
            sc = score(regs, s.areas, k)
            if sc > best[0]:
                best = (sc, k, oname)
    best = (max(best[0], 0.0), best[1], best[2])
    return best, n, (unresolved if unresolved > best[0] else 0.0), time.time() - t


def compare(gds=None, threshold=THRESHOLD, files=None, closest=True):
    """For each cell of ours: closest kit cell, its score and orientation, and the search
    statistics (rows sorted by cell name).  closest=False only decides equality: kit cells
    whose bound U is below the threshold are not XORed (exact for `equal`, much faster;
    the reported closest cell is then only the best of those with U >= threshold)."""
    t0 = time.time()
    gds = Path(gds or BUILD / "gds" / "pulse_rack.gds")
    ours = sorted(our_cells(gds), key=lambda s: s.name)
    need = max((s.total for s in ours), default=0) / threshold
    kit = kit_index(need, files)
    t_index = _INDEX[tuple(files or kit_gds_files())][2]     # build time (cached per process)
    rows, t_decide = [], 0.0
    for s in ours:
        (sc, k, o), n, unresolved, dt = search(s, kit, 0.0 if closest else threshold)
        rows.append(dict(cell=s.name, score=sc, kit=k.name if k else None, lib=k.lib if k else None,
                         orient=o, equal=sc >= threshold, evaluated=n, kit_cells=len(kit),
                         unresolved=unresolved, time=dt))
        # the decision alone (what a copy check needs), timed for the report
        t_decide += search(s, kit, threshold)[3] if closest else dt
    return {"rows": rows, "threshold": threshold, "index_time": t_index, "time": time.time() - t0,
            "decide_time": t_decide, "closest": closest,
            "kit_cells": len(kit), "flattened": sum(k.regions is not None for k in kit),
            "libs": sorted({k.lib for k in kit}), "gds": str(gds)}


def report(res):
    t = res["threshold"]
    lines = ["# XOR against the kit's GDS libraries", "",
             "Generated by `python -m pulse_rack.xor --publish` (also written by `tests/test_xor.py` into the build tree).", "",
             f"Layers diff 65/20, poly 66/20, li1 67/20, met1 68/20; orientations R0, MX, MY, R180, aligned on the "
             f"boundary's lower-left corner (81/4 bbox, else cell bbox). Score = area(AND) / area(OR) over the four "
             f"layers = 1 - XOR/OR; a cell is **equal** to a kit cell when score >= {t}.", "",
             f"Kit: {res['kit_cells']} non-empty cells ({res['flattened']} flattened, the rest bounded by area) in "
             f"{len(res['libs'])} GDS files: {', '.join(res['libs'])}.", "",
             f"Time: kit index {res['index_time']:.2f} s (once per process), exact closest-match search "
             f"{sum(r['time'] for r in res['rows']):.2f} s for {len(res['rows'])} cells; the equal/not-equal decision "
             f"alone (kit cells with bound U >= {t} only) {res.get('decide_time', 0):.3f} s.", "",
             "| cell | closest kit cell | library | orientation | score | equal | kit cells XORed | bound of unflattened |",
             "|---|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        lines.append(f"| {r['cell']} | {r['kit'] or '-'} | {r['lib'] or '-'} | {r['orient'] or '-'} | {r['score']:.3f} | "
                     f"{'**YES**' if r['equal'] else 'no'} | {r['evaluated']} | "
                     f"{r['unresolved']:.3f} |" if r["unresolved"] else
                     f"| {r['cell']} | {r['kit'] or '-'} | {r['lib'] or '-'} | {r['orient'] or '-'} | {r['score']:.3f} | "
                     f"{'**YES**' if r['equal'] else 'no'} | {r['evaluated']} | - |")
    lines += ["", "\"kit cells XORed\": kit cells whose area bound exceeded the best score found (the others "
              "cannot be closer). \"bound of unflattened\": the highest possible score of a kit cell too large "
              "to flatten, when above the closest score (\"-\": none).", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", default=None)
    ap.add_argument("--publish", action="store_true", help="also write reports/xor.md")
    a = ap.parse_args(argv)
    res = compare(a.gds)
    text = report(res)
    write_atomic(BUILD / "reports" / "xor.md", text)
    if a.publish:
        write_atomic(ROOT / "reports" / "xor.md", text)
    print(text)
    return 1 if any(r["equal"] for r in res["rows"]) else 0


if __name__ == "__main__":
    sys.exit(main())
