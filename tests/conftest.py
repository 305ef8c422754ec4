import os
import subprocess
from pathlib import Path

import pytest

from scaft import threads

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "ihp-sg13g2")

RUN = subprocess.run


def one_thread_run(command, *args, **kwargs):
    """subprocess.run, which first refuses an ngspice deck that could start a second thread."""
    words = [str(word) for word in (command if isinstance(command, (list, tuple)) else [command])]
    if words and Path(words[0]).name == "ngspice":
        decks = [word for word in words[1:] if not word.startswith("-")]
        if len(decks) != 1:
            raise threads.ThreadError(f"can't tell the deck of {' '.join(words)}")
        threads.check_file(Path(kwargs.get("cwd") or ".") / decks[0])
    return RUN(command, *args, **kwargs)


@pytest.fixture(autouse=True)
def ngspice_on_one_thread(monkeypatch):
    monkeypatch.setattr(subprocess, "run", one_thread_run)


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
