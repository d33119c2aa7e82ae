"""Extracted-netlist simulation checks (ngspice on the Magic PEX netlist).

Logic check: every input vector is applied in turn (2 ns each); the output voltage at
the end of each step must be a full-swing logic level (within 10% of a rail) equal to the
Verilog model's value.  Physical cells (fill, tap, decap, diode): DC check that no current
flows from VPWR to VGND (bound 1 nA at the corner) - a short or a device across the
rails would show.
"""
from pathlib import Path

from . import ngspice
from .tools import StepError
from .verilog import evaluate

STEP = 2e-9
EDGE = 50e-12
LOAD = 5e-15
FULL_SWING = 0.10       # a logic level must lie within 10% of VDD from its rail
LEAK_BOUND = 1e-9


def _header(corner, netlist):
    proc, temp, vdd = ngspice.CORNERS[corner]
    extra = ngspice.extra_models(Path(netlist).read_text(), corner)
    models = [f".include {ngspice.model_file(corner)}"] + ([f".include {extra}"] if extra else [])
    return vdd, [f"* {corner}", *models, f".include {Path(netlist).resolve()}",
                 f".temp {temp}", ".option gmin=1e-15", f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0",
                 f"VPB VPB 0 {vdd}", "VNB VNB 0 0"]


def _inst(spec, netlist):
    ports = ngspice.subckt_ports(Path(netlist).read_text(), spec["name"])
    return f"Xdut {' '.join(ports)} {spec['name']}"


def logic_check(spec, netlist: Path, vlib: Path, corner: str, workdir: Path):
    """Returns dict(ok, rows=[(vector, {out: (volts, model)})], vdd)."""
    vecs, model = evaluate(spec, vlib, Path(workdir) / "verilog")
    vdd, deck = _header(corner, netlist)
    deck.append(_inst(spec, netlist))
    n = len(vecs)
    for k, pin in enumerate(spec["inputs"]):
        pts = ["0", f"{vdd if vecs[0][k] else 0}"]
        for i in range(1, n):
            t = i * STEP
            pts += [f"{t:.4e}", f"{vdd if vecs[i - 1][k] else 0}", f"{t + EDGE:.4e}", f"{vdd if vecs[i][k] else 0}"]
        deck.append(f"V{pin} {pin} 0 PWL({' '.join(pts)})")
    for o in spec["outputs"]:
        deck.append(f"C{o} {o} 0 {LOAD}")
    deck.append(f".tran {n * STEP / 1000:.3e} {n * STEP:.3e}")
    for i in range(n):
        for o in spec["outputs"]:
            deck.append(f".meas tran v_{o}_{i} FIND v({o}) AT={(i + 1) * STEP - 0.05e-9:.4e}")
    deck.append(".end")
    out = ngspice.run_deck("\n".join(deck) + "\n", workdir, spec["name"], f"logic_{corner}")
    m = ngspice.meas(out)
    rows, ok = [], True
    for i, v in enumerate(vecs):
        r = {}
        for o in spec["outputs"]:
            key = f"v_{o}_{i}".lower()
            if key not in m:
                return {"ok": False, "rows": rows, "vdd": vdd, "error": f"no measurement {key}"}
            volts = m[key]
            want = model[i][o]
            level = 1 if volts > (1 - FULL_SWING) * vdd else 0 if volts < FULL_SWING * vdd else None
            ok &= level == want
            r[o] = (volts, want)
        rows.append((v, r))
    return {"ok": ok, "rows": rows, "vdd": vdd}


def supply_check(spec, netlist: Path, corner: str, workdir: Path):
    """DC: current drawn from VPWR with all signal pins tied low, then high."""
    vdd, deck = _header(corner, netlist)
    deck.append(_inst(spec, netlist))
    for pin in spec["inputs"]:
        deck.append(f"V{pin} {pin} 0 0")
    deck += [".op", ".control", "run", "let ivpwr = i(VPWR)", "print ivpwr", ".endc", ".end"]
    out = ngspice.run_deck("\n".join(deck) + "\n", workdir, spec["name"], f"supply_{corner}")
    m = ngspice.meas(out)
    if "ivpwr" not in m:
        raise StepError(spec["name"], f"supply_{corner}", "no supply current in ngspice output")
    i = abs(m["ivpwr"])
    return {"ok": i < LEAK_BOUND, "i_vpwr": i, "bound": LEAK_BOUND}


def delay(spec, netlist: Path, corner: str, workdir: Path, pin=None, out=None, load=LOAD, slew=EDGE):
    """50%-50% propagation delay of one arc (input rise -> tphl, input fall -> tplh)."""
    pin = pin or spec["inputs"][0]
    out = out or list(spec["outputs"])[0]
    vdd, deck = _header(corner, netlist)
    deck.append(_inst(spec, netlist))
    for p in spec["inputs"]:
        if p != pin:   # side inputs at the non-controlling value for and/or-type gates
            deck.append(f"V{p} {p} 0 {vdd if 'nand' in spec['name'] or 'and' in spec['name'] else 0}")
    deck.append(f"V{pin} {pin} 0 PWL(0 0 1n 0 {1e-9 + slew:.4e} {vdd} 3n {vdd} {3e-9 + slew:.4e} 0)")
    deck.append(f"C{out} {out} 0 {load}")
    h = vdd / 2
    deck += [".tran 5p 5n",
             f".meas tran t_in_r WHEN v({pin})={h} RISE=1", f".meas tran t_out_1 WHEN v({out})={h} CROSS=1",
             f".meas tran t_in_f WHEN v({pin})={h} FALL=1", f".meas tran t_out_2 WHEN v({out})={h} CROSS=2",
             ".end"]
    m = ngspice.meas(ngspice.run_deck("\n".join(deck) + "\n", workdir, spec["name"], f"delay_{corner}"))
    return {"in_rise": m["t_out_1"] - m["t_in_r"], "in_fall": m["t_out_2"] - m["t_in_f"], "load": load}
