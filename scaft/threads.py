import re
from pathlib import Path

ANALYSES = re.compile(r"^\s*\.?(tran|op|dc|ac|noise|pz|sens|tf|disto|run)\b", re.I)
SETTING = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", re.I)


class ThreadError(Exception):
    pass


def check(text, where="deck"):
    """Refuses an ngspice deck that can start more than one thread.

    ngspice ignores OMP_NUM_THREADS, so only 'set num_threads=1' inside .control, before the first
    analysis command there, holds a run to one thread. In batch mode the .control block runs before
    the analyses of dot cards, so those may stand outside it.
    """
    control, found = False, None
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip().lower()
        if word.startswith("*") or not word:
            continue
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        setting = SETTING.match(line)
        if setting:
            if not control:
                raise ThreadError(f"{where}:{number}: num_threads is set outside .control, where ngspice ignores it")
            if setting[1] != "1":
                raise ThreadError(f"{where}:{number}: num_threads is {setting[1]}, not 1")
            found = number
            continue
        if ANALYSES.match(line) and control:
            if found is None:
                raise ThreadError(f"{where}:{number}: an analysis before 'set num_threads=1'")
    if found is None:
        raise ThreadError(f"{where}: no 'set num_threads=1' inside .control")


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise ThreadError(f"{path}: no such deck")
    check(path.read_text(errors="replace"), str(path))
