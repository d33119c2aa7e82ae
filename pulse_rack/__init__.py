"""pulse-rack: tool drivers and measurements for the pulse-rack SKY130 cell library."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# build/ by default; PULSE_RACK_BUILD lets parallel developers keep separate build trees.
BUILD = Path(os.environ.get("PULSE_RACK_BUILD", ROOT / "build")).resolve()
