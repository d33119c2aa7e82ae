"""netgen driver: LVS of the Magic extraction against the schematic netlist."""
import re
from pathlib import Path

from .ngspice import subckt_ports, subckt_text
from .tools import run, sky130

BAD = ("property errors", "port errors", "failed pin matching", "do not match",
       "Netlists do not match", "has no elements", "mismatch")


def lvs(layout: Path, schematic: Path, cell: str, outdir: Path, sch_cell=None):
    """Return (ok, summary). Pass only on a unique match with no property/port/pin errors.

    netgen's exit code is always 0 and 'Final result: Circuits match uniquely.' also
    appears with property errors, so the report is read line by line."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    lay, sch = _devices(layout, cell), _devices(schematic, sch_cell or cell)
    if not sch:
        # Physical cells (tap, fill) have port-only schematics; netgen will not compare
        # circuits without elements.  They match when the layout has no device either
        # and carries every schematic port.
        # Wells: a schematic without body ports (VPB/VNB), as the tap's, means the layout must
        # tie the wells to the rails (VPB=VPWR, VNB=VGND); with body ports (fill) it must not.
        ports_s = set(subckt_ports(Path(schematic).read_text(), sch_cell or cell))
        ports_l = set(subckt_ports(Path(layout).read_text(), cell))
        ties = well_ties(Path(layout).parent / "lvs" / f"{cell}.ext")
        want = set() if {"VPB", "VNB"} & ports_s else {("VPB", "VPWR"), ("VGND", "VNB")}
        ok = not lay and ports_s <= ports_l and ties == want
        tied = ", ".join("=".join(t) for t in sorted(ties)) or "none"
        return ok, (f"no devices on either side; ports {' '.join(sorted(ports_s))}; wells tied: {tied}" if ok else
                    f"layout devices {len(lay)}, ports layout {sorted(ports_l)} vs schematic {sorted(ports_s)}; "
                    f"well ties layout: {tied}, expected: {', '.join('='.join(t) for t in sorted(want)) or 'none'}")
    setup = sky130() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    rpt = outdir / f"{cell}.lvs.txt"
    p = run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}",
             f"{Path(schematic).resolve()} {sch_cell or cell}", str(setup), str(rpt.resolve()), "-json"],
            cell, "lvs", cwd=outdir)
    (outdir / f"{cell}.lvs.log").write_text(p.stdout)
    text = rpt.read_text() if rpt.exists() else ""
    both = text + "\n" + p.stdout
    problems = [b for b in BAD if b.lower() in both.lower()]
    unique = "Netlists match uniquely" in both
    # parallel series stacks (e.g. the 2-nfet stacks of a multi-unit inverter) are truly
    # interchangeable: netgen reports "match with N symmetries", resolves them, and only
    # then prints a unique final result (still required below, with no problems)
    unique |= bool(re.search(r"Netlists match with \d+ symmetr", both)) and "Resolving symmetries" in both
    final = re.search(r"Final result:\s*(.*)", p.stdout)
    final = final.group(1).strip() if final else "no final result"
    ok = unique and final.startswith("Circuits match uniquely") and not problems
    summary = final if ok else f"{final}; problems: {', '.join(problems) or 'no unique match'}"
    return ok, summary


def _devices(path, cell):
    body = subckt_text(Path(path).read_text(), cell)
    return [l for l in body.splitlines()[1:] if l[:1].upper() in ("X", "M")]

RAILS = {"VPWR", "VGND", "VPB", "VNB"}


def well_ties(ext: Path):
    """Pairs of supply/body names that Magic's extraction merged into one node ('equiv'
    lines of the cell's .ext), e.g. {('VPB', 'VPWR')} when an n-tap ties the n-well."""
    ext = Path(ext)
    if not ext.exists():
        raise FileNotFoundError(f"{ext}: no extraction for the well check")
    out = set()
    for a, b in re.findall(r'^equiv\s+"([^"]+)"\s+"([^"]+)"', ext.read_text(), re.M):
        if a in RAILS and b in RAILS:
            out.add(tuple(sorted((a, b))))
    return out
