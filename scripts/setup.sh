#!/usr/bin/env bash
# Install what the build needs: EDA tools are expected on PATH (the chip machine image);
# apt supplies anything missing that Debian packages; Python deps go into .venv.
set -euo pipefail
cd "$(dirname "$0")/.."
missing=()
for t in magic netgen klayout ngspice xschem iverilog vvp sta yosys openroad; do
  command -v "$t" >/dev/null || missing+=("$t")
done
if ((${#missing[@]})); then
  echo "setup: missing tools: ${missing[*]}; trying apt-get" >&2
  apt-get update -qq && apt-get install -y -qq iverilog ngspice magic netgen-lvs klayout xschem yosys >/dev/null || true
  for t in "${missing[@]}"; do command -v "$t" >/dev/null || { echo "setup: required tool '$t' is not available" >&2; exit 1; }; done
fi
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: sky130A not found under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
PYBIN=$(command -v python3.11 || command -v python3)
if [ ! -x .venv/bin/python ]; then "$PYBIN" -m venv .venv; fi
.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
