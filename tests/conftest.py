import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import make_cases  # noqa: E402


def pytest_configure(config):
    # The raw-file cases are written afresh for every run, so they always match their generator.
    make_cases.main()
