import subprocess
from pathlib import Path

import pytest

from scaft import threads
from scaft.characterise.conditions import CORNERS
from scaft.characterise.spice import Deck, Transition

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("tests/cases/**/*.sp")])

GOOD = "* deck\nvdd vdd 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_committed_deck_runs_one_thread(path):
    threads.check_file(path)


def test_the_characterisers_decks_run_one_thread(tmp_path):
    deck = Deck(tmp_path, "inverter", "scaft_inv_1", tmp_path / "inv.spice", ("A", "Y", "VDD", "VSS"), ("A",), ("Y",),
                CORNERS["typ"])
    deck.transitions = [Transition("A", 1, (), 0.1, 0.01, (("Y", 0),))]
    deck.states = [{"A": 0}]
    threads.check(deck.text())


def test_a_deck_that_sets_one_thread_is_taken():
    threads.check(GOOD)
    threads.check("* deck\n.tran 1n 10n\n.control\nset num_threads=1\n.endc\n.end\n")


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("set num_threads=1\n", ""), "an analysis before"),
    (GOOD.replace("num_threads=1", "num_threads=2"), "num_threads is 2"),
    (GOOD.replace("set num_threads=1\nop\n", "op\nset num_threads=1\n"), "an analysis before"),
    ("* deck\n.tran 1n 10n\n.end\n", "no 'set num_threads=1'"),
    ("* deck\nset num_threads=1\n.control\nop\n.endc\n", "set outside .control"),
    ("* deck\nvdd vdd 0 1\n.end\n", "no 'set num_threads=1'"),
])
def test_a_deck_that_may_start_two_threads_is_refused(text, words):
    with pytest.raises(threads.ThreadError, match=words):
        threads.check(text)


def test_a_missing_deck_is_refused(tmp_path):
    with pytest.raises(threads.ThreadError, match="no such deck"):
        threads.check_file(tmp_path / "missing.sp")


def test_the_test_session_refuses_a_two_thread_deck_before_ngspice_starts(tmp_path):
    (tmp_path / "two.sp").write_text(GOOD.replace("num_threads=1", "num_threads=2"))
    with pytest.raises(threads.ThreadError, match="num_threads is 2"):
        subprocess.run(["ngspice", "-b", "two.sp"], cwd=tmp_path, capture_output=True)
