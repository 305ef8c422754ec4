import re
import sys


def interpolate(points, x):
    # linear inside the table and past its ends, as STA does
    if x <= points[0][0]:
        (x0, y0), (x1, y1) = points[0], points[1]
    elif x >= points[-1][0]:
        (x0, y0), (x1, y1) = points[-2], points[-1]
    else:
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                break
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def main(log_path):
    text = open(log_path).read()
    rows = [list(map(float, m.groups())) for m in re.finditer(
        r"^ramp (\d+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)]
    slews = re.search(r"CI0 slew \(20 to 80 %\) rise (\S+) ps, fall (\S+) ps", text)
    chain = re.search(r"^chain co7 (\S+) (\S+)$", text, re.M)
    single = re.search(r"one adder load: rise (\S+) ps, fall (\S+) ps", text)

    for edge, column, start in (("rise", 1, float(slews.group(1))), ("fall", 3, float(slews.group(2)))):
        delay_table = [(r[0], r[column]) for r in rows]
        slew_table = [(r[0], r[column + 1]) for r in rows]
        slew = start
        total = 0.0
        for _ in range(8):
            total += interpolate(delay_table, slew)
            slew = interpolate(slew_table, slew)
        measured = float(chain.group(1 if edge == "rise" else 2))
        eight = 8 * float(single.group(1 if edge == "rise" else 2))
        print(f"{log_path} {edge}: chain {measured:.0f} ps, 8 x single {eight:.0f} ps, "
              f"slew-propagated table sum {total:.0f} ps (CO7 slew {slew:.0f} ps), "
              f"chain / 8 x single {measured / eight:.2f}, chain / table sum {measured / total:.2f}")


for path in sys.argv[1:]:
    main(path)
