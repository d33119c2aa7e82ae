"""Yosys: synthesise a block of blocks/ onto the library with our Liberty (tt).

    python -m pulse_rack.yosys [--design pulse_block]

Flow: read the Liberty as cell library (-lib), read the RTL (which may instantiate library
cells by name), flatten, synth, abc onto the Liberty, tie cells for constants (hilomap with
the library's tie cells, found from cells/*/cell.toml), buffers instead of port-to-port
assigns (insbuf), then a flat netlist without attributes.  Output in
$PULSE_RACK_BUILD/block/<design>/synth/.
"""
import argparse
import re
import sys
from pathlib import Path

from . import BUILD, ROOT, cells
from .tools import StepError, run, write_atomic

BLOCKS = ROOT / "blocks"
LIBERTY = "pulse_rack__tt_025C_1v80.lib"


def liberty_path(corner="tt_025C_1v80"):
    return BUILD / "views" / "lib" / f"pulse_rack__{corner}.lib"


def tie_cells(specs=None):
    """{'1': (cell, pin), '0': (cell, pin)} from the specs of kind 'tie' (output function
    '1' / '0'); missing entries when the library has no such cell."""
    out = {}
    for s in specs or cells.all_cells():
        if s["kind"] != "tie":
            continue
        for pin, fn in s["outputs"].items():
            fn = str(fn).strip()
            if fn in ("1", "1'b1"):
                out["1"] = (s["name"], pin)
            elif fn in ("0", "1'b0"):
                out["0"] = (s["name"], pin)
    return out


def buffer_cell(specs=None):
    """The smallest non-inverting buffer of the library (kind comb, output = A)."""
    bufs = [s for s in specs or cells.all_cells()
            if s["kind"] == "comb" and s["inputs"] == ["A"] and list(s["outputs"].values()) == ["A"]
            and not s["short"].startswith("clk")]
    if not bufs:
        raise StepError("-", "synthesis", "library has no buffer cell")
    bufs.sort(key=lambda s: int(re.sub(r"\D", "", s["short"].split("_")[-1]) or 0))
    s = bufs[0]
    return s["name"], "A", list(s["outputs"])[0]


def check_rtl_cells(rtl: Path, design, specs=None):
    """Every library cell the RTL instantiates must be in cells/ (clear error otherwise)."""
    names = {s["name"] for s in specs or cells.all_cells()}
    used = set(re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?(pulse_rack__\w+)\s+\w+", Path(rtl).read_text(), re.M))
    missing = sorted(used - names)
    if missing:
        raise StepError(design, "synthesis", f"RTL instantiates cells not in cells/: {', '.join(missing)}")
    return used


def script(rtl, top, lib, out, specs=None):
    ties = tie_cells(specs)
    buf, bin_, bout = buffer_cell(specs)
    lines = [f"read_liberty -lib {lib}",
             f"read_verilog {Path(rtl).resolve()}",
             f"hierarchy -check -top {top}",
             f"synth -flatten -top {top}",
             "opt -purge",
             f"abc -liberty {lib}",
             "opt_clean -purge",
             "setundef -zero"]
    if "1" in ties and "0" in ties:
        lines.append(f"hilomap -hicell {ties['1'][0]} {ties['1'][1]} -locell {ties['0'][0]} {ties['0'][1]}")
    lines += [f"insbuf -buf {buf} {bin_} {bout}",
              "opt_clean -purge",
              "check -assert",
              f"tee -o {out / 'stat.txt'} stat -liberty {lib}",
              f"write_verilog -noattr -noexpr -nohex -nodec {out / 'netlist.v'}"]
    return "\n".join(lines) + "\n"


def instance_list(text):
    """[(master, instance)] of a flat Yosys or OpenROAD netlist (`master inst (` starts a line)."""
    out = []
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M):
        if m.group(1) not in ("module", "input", "output", "inout", "wire"):
            out.append((m.group(1), m.group(2).lstrip("\\")))
    return out


def instances(text):
    """{master: count} of a flat netlist."""
    counts = {}
    for master, _ in instance_list(text):
        counts[master] = counts.get(master, 0) + 1
    return counts


def synthesize(design="pulse_block", rtl=None, out=None, liberty=None, specs=None):
    """RTL -> flat gate netlist of library cells; returns (netlist path, {cell: count})."""
    specs = specs or cells.all_cells()
    rtl = Path(rtl or BLOCKS / f"{design}.v")
    lib = Path(liberty or liberty_path())
    if not lib.exists():
        raise StepError(design, "synthesis", f"no Liberty at {lib}: run python -m pulse_rack.liberty first")
    check_rtl_cells(rtl, design, specs)
    out = Path(out or BUILD / "block" / design / "synth").resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "synth.ys").write_text(script(rtl, design, lib.resolve(), out, specs))
    run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], design, "synthesis", cwd=out, timeout=300)
    net = out / "netlist.v"
    text = net.read_text()
    if re.search(r"^\s*assign\b", text, re.M):
        raise StepError(design, "synthesis", f"{net} still has assign statements (constants without tie cells?)")
    counts = instances(text)
    bad = sorted(c for c in counts if c not in {s["name"] for s in specs})
    if bad:
        raise StepError(design, "synthesis", f"netlist has non-library cells: {', '.join(bad)}")
    return net, counts


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--design", default="pulse_block")
    ap.add_argument("--rtl")
    a = ap.parse_args(argv)
    try:
        net, counts = synthesize(a.design, a.rtl)
    except StepError as e:
        print(f"ERROR {e}", file=sys.stderr)
        return 1
    print(net)
    for k, v in sorted(counts.items()):
        print(f"  {k:28s} {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
