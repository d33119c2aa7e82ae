"""pulse-rack: tool drivers and measurements for the pulse-rack SKY130 cell library."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
