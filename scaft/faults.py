import argparse
import sys
from pathlib import Path


class FaultTimeError(Exception):
    pass


def times(folder):
    """{fault name: seconds} from the first and last change of the files that signoff leaves for each fault.

    The time runs from the patch to the last log line, so it leaves out the copy of the project that
    comes before the patch.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FaultTimeError(f"{folder}: no faults folder; did signoff run its faults check?")
    found = {}
    for entry in sorted(path for path in folder.iterdir() if path.is_dir()):
        stamps = [path.stat().st_mtime for path in entry.rglob("*") if path.is_file()]
        if not stamps:
            raise FaultTimeError(f"{entry}: the fault left no file")
        found[entry.name] = max(stamps) - min(stamps)
    if not found:
        raise FaultTimeError(f"{folder}: holds no fault")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.faults")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found = times(args.folder)
    except FaultTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, seconds in sorted(found.items(), key=lambda item: -item[1]):
        # signoff runs each check once on a clean copy too, in a folder named clean-CHECK
        label = f"clean copy for {name.removeprefix('clean-')}" if name.startswith("clean-") else f"fault {name}"
        print(f"=== {label}: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
