"""Shared fixtures: one full build of the library per test session (nothing cached)."""
import json
import os
import time
from collections import defaultdict

import pytest

from pulse_rack import BUILD, cells
from pulse_rack.build import run_all

SPECS = cells.all_cells()
JOBS = int(os.environ.get("JOBS", os.cpu_count()))
STAGES = {}                       # stage -> seconds, printed at the end of the run
_FILE_TIME = defaultdict(float)
_T0 = time.time()


@pytest.fixture(scope="session")
def results():
    """Build every cell from source into build/ and run the chain (the step under test)."""
    out = run_all(SPECS, JOBS, publish=False)
    STAGES.update({f"library build: {k}": v for k, v in out["stage_time"].items()})
    return json.loads(json.dumps(out, default=str))


def pytest_report_header(config):
    return f"pulse-rack: {len(SPECS)} cells, JOBS={JOBS}"


def pytest_runtest_logreport(report):
    _FILE_TIME[report.nodeid.split("::")[0]] += report.duration


def pytest_terminal_summary(terminalreporter):
    """Stage times: the library build's own stages, then wall time per test file (a file's
    first test also pays for the session fixtures it is the first to need)."""
    w = terminalreporter.write_line
    w("")
    w("stage times (s)")
    for k, v in STAGES.items():
        w(f"  {k:<44s} {v:7.1f}")
    for k, v in sorted(_FILE_TIME.items()):
        w(f"  {k:<44s} {v:7.1f}")
    w(f"  {'total':<44s} {time.time() - _T0:7.1f}")
