"""Cell specs: cells/<cell>/cell.toml (+ <name>.sch, the schematic source)."""
import re
import tomllib
from pathlib import Path

from . import ROOT
from .tools import StepError

KINDS = {"comb", "tap", "fill", "tie", "decap", "diode", "seq"}
PHYSICAL = {"tap", "fill", "decap", "diode"}
REQUIRED = {"name": str, "kind": str, "description": str, "inputs": list, "outputs": dict,
            "layout": dict}


def load(path: Path) -> dict:
    path = Path(path)
    cell = path.parent.name
    try:
        spec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StepError(cell, "spec", f"{path}: {e}")
    for k, t in REQUIRED.items():
        if not isinstance(spec.get(k), t):
            raise StepError(cell, "spec", f"{path}: key '{k}' missing or not a {t.__name__}")
    if spec["name"] != f"pulse_rack__{cell}":
        raise StepError(cell, "spec", f"name must be pulse_rack__{cell}, got {spec['name']}")
    if spec["kind"] not in KINDS:
        raise StepError(cell, "spec", f"unknown kind '{spec['kind']}'")
    if "family" not in spec["layout"]:
        raise StepError(cell, "spec", "[layout] needs a family")
    pins = set(spec["inputs"])
    for out, fn in spec["outputs"].items():
        for tok in re.findall(r"[A-Za-z_]\w*", fn):
            if tok not in pins:
                raise StepError(cell, "spec", f"output {out} function '{fn}' names unknown pin {tok}")
    spec["dir"] = path.parent
    spec["short"] = cell
    spec["sch"] = path.parent / f"{spec['name']}.sch"
    return spec


def all_cells(root: Path = None, only=None):
    root = Path(root or ROOT / "cells")
    specs = [load(p) for p in sorted(root.glob("*/cell.toml"))]
    if only:
        specs = [s for s in specs if s["short"] in only or s["name"] in only]
    return specs
