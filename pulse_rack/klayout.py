"""KLayout: library GDS merge, check arrays (framed cells, abutment array), the kit's DRC deck.

Uses the klayout Python module (pip `klayout`) for layout database work and the
`klayout` binary for the kit's sky130A_mr.drc deck (feol, beol and offgrid ON)."""
import re
from pathlib import Path

import klayout.db as kdb

from .row import row
from .tools import StepError, run, sky130


def merge(gds_files, dest: Path, names=None):
    """One library GDS with one top cell per library cell."""
    lay = kdb.Layout()
    lay.dbu = 0.001
    for g in gds_files:
        lay.read(str(g))
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".tmp.gds")
    lay.write(str(tmp))
    tmp.replace(dest)
    tops = sorted(c.name for c in lay.top_cells())
    if names is not None and sorted(names) != tops:
        raise StepError("-", "gds merge", f"top cells {tops} != library cells {sorted(names)}")
    return tops


def _width(lay, name):
    """Cell width from the areaid.standardc (81/4) boundary shape."""
    c = lay.cell(name)
    li = lay.find_layer(81, 4)
    if li is None:
        raise StepError(name, "arrays", "no areaid.standardc (81/4) layer in the GDS")
    box = kdb.Region(c.begin_shapes_rec(li)).bbox()
    if box.empty():
        raise StepError(name, "arrays", "cell has no areaid.standardc boundary")
    return box.width(), box.height()


class RowPlacer:
    """Place cells in rows of the template: even rows N, odd rows FS (mirrored), x flips."""

    def __init__(self, lay, top):
        self.lay, self.top = lay, top
        self.h = int(round(row()["row"]["height"] / lay.dbu))

    def place(self, name, x, r, flip=False):
        w, h = _width(self.lay, name)
        if h != self.h:
            raise StepError(name, "arrays", f"cell height {h * self.lay.dbu} != row height")
        mirror = r % 2 == 1
        # N: y' = y + r*h ; FS: y' = (r+1)*h - y ; flip (MY): x' = x + w - x
        if not mirror and not flip:
            t = kdb.Trans(0, False, x, r * self.h)
        elif mirror and not flip:
            t = kdb.Trans(kdb.Trans.M0, x, (r + 1) * self.h)
        elif not mirror and flip:
            t = kdb.Trans(kdb.Trans.M90, x + w, r * self.h)
        else:
            t = kdb.Trans(kdb.Trans.R180, x + w, (r + 1) * self.h)
        self.top.insert(kdb.CellInstArray(self.lay.cell(name).cell_index(), t))
        return x + w


def check_layout(lib_gds: Path, dest: Path, cells, tap, fills=()):
    """Write the check GDS: frame__<cell> per cell (four rows, the cell between taps,
    alternate rows mirrored, the cell flipped in alternate rows), and abut__array: every
    ordered pair of cells side by side, alternate rows mirrored and flipped.

    Placement rule of the row (tech/row.toml [tap]): taps in neighbouring rows are either
    aligned or staggered by more than an implant island + 0.38 um (tapcell's half-pitch
    stagger).  The array keeps its taps aligned: each pair sits in a fixed-width slot
    [tap, a, b, fill..., tap], padded with the library's fill cells."""
    lay = kdb.Layout()
    lay.read(str(lib_gds))
    frames = []
    for c in cells:
        top = lay.create_cell(f"frame__{c}")
        p = RowPlacer(lay, top)
        for r, flip in ((-1, True), (0, False), (1, True), (2, False)):
            x = p.place(tap, 0, r)
            x = p.place(c, x, r, flip)
            p.place(tap, x, r)
        frames.append(top.name)
    arr = lay.create_cell("abut__array")
    p = RowPlacer(lay, arr)
    logic = [c for c in cells if c != tap and c not in fills]
    others = [c for c in cells if c != tap]
    width = {c: _width(lay, c)[0] for c in cells}
    fill_w = sorted(((width[f], f) for f in fills), reverse=True)
    pairs = [(a, b) for a in others for b in others if a in logic or b in logic] or [(a, a) for a in others]
    slot = max(width[a] + width[b] for a, b in pairs) + 2 * width[tap]
    rowlen = int(120 / lay.dbu)
    x, r = 0, 0
    for a, b in pairs:
        flip = r % 2 == 1
        x0 = x
        x = p.place(tap, x, r)
        x = p.place(a, x, r, flip)
        x = p.place(b, x, r, not flip)
        gap = x0 + slot - width[tap] - x
        for w, f in fill_w:
            while gap >= w:
                x = p.place(f, x, r)
                gap -= w
        if gap:
            raise StepError(a, "arrays", f"cannot pad slot by {gap * lay.dbu:.3f} um with fill cells")
        x = p.place(tap, x, r)
        if x > rowlen:
            x, r = 0, r + 1
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(dest))
    return frames + ["abut__array"]


def deck():
    return sky130() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def drc(gds: Path, top: str, workdir: Path, threads=1):
    """Run the kit deck with feol, beol and offgrid ON; return (count, {rule: n})."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    rpt = (workdir / f"{top}.lyrdb").resolve()
    if rpt.exists():
        rpt.unlink()
    p = run(["klayout", "-b", "-r", str(deck()), "-rd", f"input={Path(gds).resolve()}",
             "-rd", f"top_cell={top}", "-rd", f"report={rpt}", "-rd", "feol=1", "-rd", "beol=1",
             "-rd", "offgrid=1", "-rd", f"thr={threads}"], top, "klayout drc", cwd=workdir)
    (workdir / f"{top}.klayout.log").write_text(p.stdout)
    if not rpt.exists():
        raise StepError(top, "klayout drc", "deck wrote no report")
    return parse_lyrdb(rpt)


def parse_lyrdb(path: Path):
    text = Path(path).read_text()
    counts = {}
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        m = re.search(r"<category>'?([^<']*)'?</category>", item)
        k = m.group(1) if m else "?"
        counts[k] = counts.get(k, 0) + 1
    return sum(counts.values()), counts
