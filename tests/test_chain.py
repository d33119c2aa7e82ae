"""One test per cell per check: a failure names the cell and the step."""
import pytest

from conftest import SPECS
from pulse_rack.build import SIM_CORNERS

NAMES = [s["short"] for s in SPECS]
COMB = [s["short"] for s in SPECS if s["kind"] == "comb"]


def step(results, cell, name):
    st = results["cells"][cell]["steps"]
    assert name in st, f"{cell}: step {name} did not run"
    return st[name]


@pytest.mark.parametrize("cell", NAMES)
def test_layout_built(results, cell):
    assert step(results, cell, "layout")["ok"]


@pytest.mark.parametrize("cell", NAMES)
def test_drc_magic_framed(results, cell):
    s = step(results, cell, "drc_magic")
    assert s["count"] == 0, f"{cell}: Magic DRC {s['count']}: {s['why']}"


@pytest.mark.parametrize("cell", NAMES)
def test_drc_klayout_framed(results, cell):
    s = step(results, cell, "drc_klayout")
    assert s["count"] == 0, f"{cell}: KLayout DRC {s['count']}: {s['why']}"


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_abutment_array_drc(results, deck):
    a = results["arrays"]["abut__array"]
    assert a[deck] == 0, f"abutment array {deck} DRC {a[deck]}: {a[deck + '_why']}"


@pytest.mark.parametrize("cell", NAMES)
def test_lvs(results, cell):
    s = step(results, cell, "lvs")
    assert s["ok"], f"{cell}: {s['result']}"


@pytest.mark.parametrize("cell", COMB)
def test_svt_twin_lvs(results, cell):
    s = step(results, cell, "svt_lvs")
    assert s["ok"], f"{cell} svt twin: {s.get('result', s.get('error'))}"


@pytest.mark.parametrize("corner", SIM_CORNERS)
@pytest.mark.parametrize("cell", NAMES)
def test_extracted_sim(results, cell, corner):
    s = step(results, cell, f"sim_{corner}")
    assert s["ok"], f"{cell} {corner}: {s}"


def test_inv_1_delay_measured(results):
    """The extracted inv_1 delay is a real, finite measurement at tt and ss."""
    tt = step(results, "inv_1", "sim_tt_025C_1v80")["delay"]
    ss = step(results, "inv_1", "sim_ss_100C_1v60")["delay"]
    for d in (tt, ss):
        assert 1e-12 < d["in_rise"] < 1e-9 and 1e-12 < d["in_fall"] < 1e-9
    assert ss["in_rise"] > tt["in_rise"] and ss["in_fall"] > tt["in_fall"], "ss must be slower than tt"


@pytest.mark.parametrize("short", ["inv_1", "tiehi", "decap_4"])
def test_malformed_layout_spec_names_cell_and_step(short, tmp_path, monkeypatch):
    """A [layout] that the row cannot hold stops with the cell and step named, not a traceback."""
    from pulse_rack import build
    from pulse_rack.tools import StepError
    spec = next(s for s in SPECS if s["short"] == short)
    bad = dict(spec, layout=dict(spec["layout"], wn=0.9))
    monkeypatch.setattr(build, "cell_dir", lambda s, fl="hvt": tmp_path / s["short"])
    with pytest.raises(StepError) as e:
        build.build_one(bad, "hvt")
    assert e.value.step == "layout" and spec["name"] in str(e.value)
