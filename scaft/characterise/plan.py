import itertools

EDGES = ("fall", "rise")


def side_states(logic, pin):
    """Every level of the other inputs, as ((pin, level), ...) in counting order."""
    others = [other for other in logic.inputs if other != pin]
    return [tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def moved(logic, pin, side, edge):
    """((output, its new level), ...) for the outputs that the input's edge moves with the other inputs held."""
    before = logic.values(dict(side) | {pin: 1 - edge})
    after = logic.values(dict(side) | {pin: edge})
    return tuple((output, after[output]) for output in logic.outputs if before[output] != after[output])


def dependent(logic, pin, output):
    """The side states in which the output follows or opposes the input."""
    return [side for side in side_states(logic, pin) if any(name == output for name, _ in moved(logic, pin, side, 1))]


def sense(logic, pin, output, sides=None):
    found = set()
    for side in dependent(logic, pin, output) if sides is None else sides:
        levels = [logic.outputs[output](dict(side) | {pin: level}) for level in (0, 1)]
        if levels[0] != levels[1]:
            found.add("positive_unate" if levels[1] else "negative_unate")
    if not found:
        raise ValueError(f"{logic.name}: {pin} never moves {output}")
    return found.pop() if len(found) == 1 else "non_unate"


def input_edge(logic, pin, output, side, edge):
    """The edge of the input that gives the output this edge in this side state."""
    for way in (1, 0):
        if (output, edge) in moved(logic, pin, side, way):
            return way
    raise ValueError(f"{logic.name}: {pin} does not move {output} in {side}")


def candidates(logic, pin, output, edge):
    """(side state, input edge) for every way that the input gives the output this edge."""
    return [(side, way) for side in side_states(logic, pin) for way in (1, 0) if (output, edge) in moved(logic, pin, side, way)]


def pick(delays):
    """(slowest, fastest) of {key: delays at the screening points}, each point weighed by the largest delay there.

    Keys that score alike go to the first in the mapping's order.
    """
    keys = list(delays)
    if not keys:
        raise ValueError("no side state to choose from")
    counts = {len(values) for values in delays.values()}
    if len(counts) != 1:
        raise ValueError("side states were screened at different numbers of points")
    points = counts.pop()
    scale = [max(abs(delays[key][at]) for key in keys) or 1.0 for at in range(points)]
    score = {key: sum(delays[key][at] / scale[at] for at in range(points)) for key in keys}
    slowest = max(keys, key=lambda key: (score[key], -keys.index(key)))
    fastest = min(keys, key=lambda key: (score[key], keys.index(key)))
    return slowest, fastest


def when(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def sdf_cond(side):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side)
