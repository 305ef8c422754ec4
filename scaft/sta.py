import re
import shutil
import subprocess
from pathlib import Path


class StaError(Exception):
    pass


def run(folder, script, seconds):
    """OpenSTA's output of a script in its folder, also kept beside it as a .log; a time-out, an exit code, an
    Error or a Warning is an error."""
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on the PATH")
    folder = Path(folder)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=folder, capture_output=True, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise StaError(f"{folder}: OpenSTA had not finished after {seconds} s") from None
    text = done.stdout + done.stderr
    log = folder / Path(script).with_suffix(".log").name
    log.write_text(text)
    said = re.search(r"^.*\b(Error|Warning)\b.*$", text, re.M)
    if done.returncode or said:
        raise StaError(f"{log}: OpenSTA failed: {said[0] if said else f'exit {done.returncode}'}")
    return text
