from pathlib import Path

import pytest

from scaft.characterise import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "lib").glob("*.lib"))


def groups(library):
    for cell in liberty.read(library).all("cell"):
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                yield cell.name, pin.name, timing


def test_both_corners_are_committed():
    assert [path.name for path in LIBRARIES] == ["scaft_hv_slow_3p00V_125C.lib", "scaft_hv_typ_3p30V_25C.lib"]


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
def test_unconditional_delays_are_the_slowest(library):
    # signoff judges an unconditional arc that has conditional twins only against the span of all side states
    found = list(groups(library))
    unconditional = {(cell, pin, timing.attributes["related_pin"]): timing for cell, pin, timing in found if "when" not in timing.attributes}
    checked = 0
    for cell, pin, timing in found:
        if "when" not in timing.attributes:
            continue
        default = unconditional[cell, pin, timing.attributes["related_pin"]]
        for kind in ("cell_rise", "cell_fall"):
            for table in timing.all(kind):
                fast, slow = liberty.values(table), liberty.values(default.all(kind)[0])
                short = [(row, column) for row, values in enumerate(fast) for column, value in enumerate(values) if slow[row][column] < value]
                assert not short, f"{cell} {timing.attributes['related_pin']} to {pin} {kind} when {timing.attributes['when']}: {short}"
                checked += 1
    assert checked
