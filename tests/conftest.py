# ==============================================================================
# conftest.py    shared fixtures
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture
def example_pair():
    from jalon.prim import DiffPair
    return DiffPair("nfet_01v8", 4, 1, 8, "ABBA", 2)
