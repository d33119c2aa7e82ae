"""Shared fixtures: one full build of the library per test session (nothing cached)."""
import json
import os

import pytest

from pulse_rack import BUILD, cells
from pulse_rack.build import run_all

SPECS = cells.all_cells()
JOBS = int(os.environ.get("JOBS", os.cpu_count()))


@pytest.fixture(scope="session")
def results():
    """Build every cell from source into build/ and run the chain (the step under test)."""
    out = run_all(SPECS, JOBS, publish=False)
    return json.loads(json.dumps(out, default=str))


def pytest_report_header(config):
    return f"pulse-rack: {len(SPECS)} cells, JOBS={JOBS}"
