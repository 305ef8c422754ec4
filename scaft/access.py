import math

from . import template

DIGITS = 4
SLACK = 1e-6


class AccessError(Exception):
    pass


def landings(rules):
    """Half sizes (x, y) of the Metal1 that a Via1 needs, with its V1.c1 end caps along y or along x."""
    side, end = rules["V1.a"] / 2 + rules["V1.c"], rules["V1.a"] / 2 + rules["V1.c1"]
    return ((side, end), (end, side))


def metal2_pad(rules):
    """Half sizes (x, y) of the Metal2 that the block's router puts on a Via1, with its end caps along y."""
    return rules["V1.a"] / 2 + rules["M2.c"], rules["V1.a"] / 2 + rules["M2.c1"]


def access_points(cell, net):
    """Track crossings (x, y) where a Via1 with its Metal1 enclosure lies wholly inside the net's pin shapes
    and its Metal1, keeps M1.b from the Metal1 of every other net, whose Metal2 pad keeps M2.b from the
    cell's Metal2 of every other net (an obstruction in the LEF), and whose cut keeps V1.b from every Via1 of
    the cell that it does not coincide with."""
    if not net:
        raise AccessError(f"{cell.name}: a pin needs a net name")
    if any(shape.layer == "Metal1.pin" and not shape.net for shape in cell.rects):
        raise AccessError(f"{cell.name}: a Metal1 pin shape has no net")
    pins = [box(shape) for shape in cell.rects if shape.layer == "Metal1.pin" and shape.net == net]
    if not pins:
        raise AccessError(f"{cell.name}: {net} has no Metal1 pin shape")
    metal = [box(shape) for shape in cell.rects if shape.layer == "Metal1.drawing" and shape.net == net]
    others = [box(shape) for shape in cell.rects if shape.layer == "Metal1.drawing" and shape.net != net]
    blocked = [box(shape) for shape in cell.rects if shape.layer == "Metal2.drawing" and shape.net != net]
    cuts = [box(shape) for shape in cell.rects if shape.layer == "Via1.drawing"]
    half_cut, cut_space = cell.rules["V1.a"] / 2, cell.rules["V1.b"]
    space, space2 = cell.rules["M1.b"], cell.rules["M2.b"]
    half2_x, half2_y = metal2_pad(cell.rules)
    row = cell.row
    points = []
    for x in (row.vertical_track(k) for k in range(cell.sites)):
        for y in (row.horizontal_track(k) for k in range(template.ROW_TRACKS + 1)):
            for half_x, half_y in landings(cell.rules):
                pad = box_of(x - half_x, y - half_y, x + half_x, y + half_y)
                if covered(pad, pins) and covered(pad, metal) and all(distance(pad, other) >= space - SLACK for other in others):
                    pad2 = box_of(x - half2_x, y - half2_y, x + half2_x, y + half2_y)
                    cut = box_of(x - half_cut, y - half_cut, x + half_cut, y + half_cut)
                    # a cut of the cell's own on the landing is the same via; any other keeps V1.b
                    if all(distance(pad2, other) >= space2 - SLACK for other in blocked) and \
                            all(other == cut or distance(cut, other) >= cut_space - SLACK for other in cuts):
                        points.append((x, y))
                    break
    return points


def by_track(cell, net):
    """{x of a vertical track: [y of each horizontal track]} of the net's access points."""
    found = {}
    for x, y in access_points(cell, net):
        found.setdefault(x, []).append(y)
    return found


def box(shape):
    return box_of(shape.x0, shape.y0, shape.x1, shape.y1)


def box_of(x0, y0, x1, y1):
    return tuple(round(value, DIGITS) for value in (x0, y0, x1, y1))


def covered(target, boxes):
    """True when the union of boxes holds the whole target box."""
    x0, y0, x1, y1 = target
    xs = sorted({x0, x1, *(v for b in boxes for v in (b[0], b[2]) if x0 < v < x1)})
    ys = sorted({y0, y1, *(v for b in boxes for v in (b[1], b[3]) if y0 < v < y1)})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            cx, cy = (left + right) / 2, (bottom + top) / 2
            if not any(b[0] <= cx <= b[2] and b[1] <= cy <= b[3] for b in boxes):
                return False
    return True


def distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)
