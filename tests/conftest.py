import os

import pytest

from gilt_ramp import run


@pytest.fixture(scope="session")
def library_results():
    """One run of every check on every freshly generated cell (parallel jobs)."""
    jobs = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
    return run.check_library(jobs=jobs)
