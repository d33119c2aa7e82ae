"""ngspice driver: per-corner trimmed model files (built at run time into build/) and runs.

Models: the kit's *combined* library (libs.tech/combined, the one the kit's xschemrc
uses).  A trimmed per-corner file holds the corner's parameter file, models_global and
only the device subcircuits a deck uses; it loads in ~0.1 s instead of ~6 s.
"""
import re
from pathlib import Path

from . import BUILD
from .tools import StepError, run, sky130, write_atomic

CORNERS = {
    # name: (fet process, temperature C, VDD)
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_100C_1v60": ("ss", 100, 1.60),
    "ff_n40C_1v95": ("ff", -40, 1.95),
    "tt_100C_1v80": ("tt", 100, 1.80),
}
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def _subckts(text: str, names):
    out = []
    for name in names:
        block = subckt_text(text, name)
        if not block:
            raise StepError("-", "models", f"device {name} not found in the kit models")
        out.append(block)
    return out


def model_file(corner: str) -> Path:
    """Return build/models/<process>.spice, writing it if needed (per run, not cached in git)."""
    proc = CORNERS[corner][0] if corner in CORNERS else corner
    dest = BUILD / "models" / f"sky130_{proc}_trim.spice"
    if dest.exists():
        return dest
    comb = sky130() / "libs.tech" / "combined" / "continuous"
    parts = [f"* trimmed from {comb} ({proc}) by pulse_rack.ngspice",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             (comb / f"parameters_fet_{proc}.spice").read_text(),
             (comb / "parameters_res_nom.spice").read_text(),
             (comb / "parameters_cap_nom.spice").read_text(),
             (comb / "models_global.spice").read_text()]
    parts += _subckts((comb / "models_fet.spice").read_text(), DEVICES)
    write_atomic(dest, "\n".join(parts) + "\n")
    return dest


def run_deck(deck: str, cwd: Path, cell: str, step: str, timeout=600):
    """Run ngspice in batch on a deck text; returns stdout. Deck must end with .end."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / ".spiceinit").write_text(SPICEINIT)
    f = cwd / f"{step}.cir"
    f.write_text(deck)
    p = run(["ngspice", "-b", f.name], cell, step, cwd=cwd, timeout=timeout, check=False)
    (cwd / f"{step}.log").write_text(p.stdout)
    if p.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", p.stdout, re.M):
        tail = "\n".join(p.stdout.splitlines()[-12:])
        raise StepError(cell, step, f"ngspice failed:\n{tail}")
    return p.stdout


def meas(out: str) -> dict:
    """Parse `name = value` lines that .meas / print write."""
    vals = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def subckt_text(netlist: str, name: str) -> str:
    """The `.subckt name ... .ends` block of a netlist text ('' if absent)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", netlist, re.M | re.S | re.I)
    return m.group(0) if m else ""


def subckt_ports(netlist: str, name: str):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)", netlist, re.M | re.I)
    if not m:
        raise StepError(name, "netlist", "subckt not found")
    return [p for p in m.group(1).split() if "=" not in p]


def extra_models(netlist: str, corner: str):
    """Model file for device subckts a netlist uses beyond DEVICES (e.g. special_nfet_01v8,
    diode_pw2nd_05v5), taken from the combined models_fet/models_diodes; None if none needed.
    Include it after model_file(corner) (which holds the corner's fet parameters).
    Added by the Liberty characterizer (pulse_rack.charlib)."""
    used = set(re.findall(r"\b(sky130_fd_pr__\w+)", netlist)) - set(DEVICES)
    if not used:
        return None
    proc = CORNERS[corner][0] if corner in CORNERS else corner
    dest = BUILD / "models" / f"sky130_{proc}_extra_{'_'.join(sorted(u[14:] for u in used))}.spice"
    if dest.exists():
        return dest
    comb = sky130() / "libs.tech" / "combined" / "continuous"
    text = (comb / "models_fet.spice").read_text() + "\n" + (comb / "models_diodes.spice").read_text()
    # resistors (e.g. the kit's conb_1 uses res_generic_po) need the file's global .params: take it whole
    res = sorted(u for u in used if u.startswith("sky130_fd_pr__res_"))
    parts = _subckts(text, sorted(used - set(res))) + ([(comb / "models_resistors.spice").read_text()] if res else [])
    write_atomic(dest, f"* extra devices for {proc} by pulse_rack.ngspice\n" + "\n".join(parts) + "\n")
    return dest
