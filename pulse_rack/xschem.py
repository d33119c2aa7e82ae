"""xschem driver: netlist a cell schematic in batch (LVS and simulation netlists)."""
import fcntl
import re
from pathlib import Path

from . import BUILD
from .tools import StepError, run, sky130


def netlist(sch: Path, outdir: Path, cell: str, lvs=True) -> Path:
    """Write <outdir>/<cell>.sch.spice from the schematic.

    The kit's xschemrc opens TCP port 2022 even in batch, so runs are serialised with a
    file lock (each takes ~0.3 s)."""
    sch = Path(sch)
    if not sch.exists():
        raise StepError(cell, "xschem", f"schematic {sch} is missing")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    rc = sky130() / "libs.tech" / "xschem" / "xschemrc"
    tcl = "set lvs_netlist 1; set top_is_subckt 1" if lvs else "set top_is_subckt 1"
    tmpdir = outdir / ("xschem_lvs" if lvs else "xschem_sim")
    tmpdir.mkdir(exist_ok=True)
    BUILD.mkdir(exist_ok=True)
    with open(BUILD / ".xschem.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        p = run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "--tcl", tcl,
                 str(sch.resolve()), "-o", str(tmpdir.resolve())], cell, "xschem", cwd=tmpdir)
    src = tmpdir / (sch.stem + ".spice")
    if not src.exists():
        raise StepError(cell, "xschem", f"no netlist written:\n{p.stdout[-800:]}")
    text = src.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M):
        raise StepError(cell, "xschem", f"netlist has no .subckt {cell}")
    dest = outdir / f"{cell}.sch.spice"
    dest.write_text(text)
    return dest
