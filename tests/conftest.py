import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "ihp-sg13g2")


@pytest.fixture
def cases():
    return CASES
