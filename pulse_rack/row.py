"""The row template, read from tech/row.toml (the single source of the row numbers)."""
import tomllib
from functools import lru_cache

from . import ROOT


@lru_cache(maxsize=None)
def row() -> dict:
    with open(ROOT / "tech" / "row.toml", "rb") as f:
        t = tomllib.load(f)
    r = t["row"]
    if abs(r["tracks"] * r["track_pitch"] - r["height"]) > 1e-9:
        raise ValueError("tech/row.toml: tracks x track_pitch != height")
    return t


def H():
    return row()["row"]["height"]


def SITE():
    return row()["row"]["site_width"]
