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


@pytest.fixture
def table_with(tmp_path):
    """Rules from a copy of the rule table with one value changed."""
    import re

    from scaft.rules import TABLE, Rules

    def make(name, value):
        text = TABLE.read_text()
        pattern = re.compile(rf'(name = "{re.escape(name)}"\nkind = "[a-z_]+"\nvalue = )[0-9.]+')
        assert pattern.search(text), name
        path = tmp_path / f"rules_{name}_{value}.toml"
        path.write_text(pattern.sub(rf"\g<1>{value}", text))
        return Rules(path)
    return make
