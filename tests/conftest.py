import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def pytest_configure(config):
    # make test runs the tests that read its own build (the blocks' GDS, extracted netlists) after
    # the blocks; every other test runs beside the blocks from the start (CI has 2 cores and the
    # blocks' single-threaded stages leave one idle)
    config.addinivalue_line("markers", "built: reads what make test builds first (run after the blocks)")
