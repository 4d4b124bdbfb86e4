import math
from numbers import Integral

from javor import draw
from javor.tech import sky130a

__all__ = ["PlacementError", "common_centroid", "interdigitated", "centroid", "centre", "slot", "place",
           "GAP_X", "GAP_Y"]

# spacing between leaf bounding boxes (nm): across columns, and between rows
# (the current cell keeps its columns and rows apart by the same)
GAP_X = 400
GAP_Y = 1200

# segments the row search may try before it keeps the plain deficit order
SEARCH_BUDGET = 20000


class PlacementError(ValueError):
    pass


def _check(counts, dummy, pattern):
    if not counts:
        raise PlacementError(f"{pattern}: no devices to place")
    if dummy in counts:
        raise PlacementError(f"{pattern}: device {dummy!r} has the dummy's name")
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
            raise PlacementError(f"{pattern}: device {name!r} has count {count!r}, "
                                 f"which is not a positive integer")
    return {name: int(count) for name, count in counts.items()}


def _ranked(counts, placed, order):
    """Devices with segments left, the one furthest behind its share first."""
    total = sum(counts.values())
    step = sum(placed.values()) + 1
    deficits = {name: count * step - placed[name] * total for name, count in counts.items()
                if placed[name] < count}
    return sorted(deficits, key=lambda name: (-deficits[name], -counts[name], order[name]))


def _spread(counts):
    # Segments go down the row by largest deficit, as in Bresenham's line
    # algorithm.  With three or more devices that alone can leave a device's
    # spacing uneven, so the order is searched with backtracking until every
    # device's spacing varies by at most one slot and its running count stays
    # within one segment of its share.  A long row of several devices can use
    # up the search budget, and then the plain deficit order is kept.
    order = {name: index for index, name in enumerate(counts)}
    line = _search(counts, order)
    if line is None:
        placed = dict.fromkeys(counts, 0)
        line = []
        for _ in range(sum(counts.values())):
            name = _ranked(counts, placed, order)[0]
            placed[name] += 1
            line.append(name)
    return line


def _search(counts, order):
    total = sum(counts.values())
    line, placed, last, gaps, undo = [], dict.fromkeys(counts, 0), {}, {}, []

    def choices():
        position = len(line)
        if any(abs(count * position - placed[name] * total) >= total for name, count in counts.items()):
            return iter(())

        # a device whose next gap would stretch its spacing past one slot must go here
        due = [name for name, (low, _) in gaps.items() if placed[name] < counts[name]
               and last[name] + low + 1 <= position]
        if len(due) > 1 or any(last[name] + gaps[name][0] + 1 < position for name in due):
            return iter(())
        return iter(due or _ranked(counts, placed, order))

    stack, visited = [choices()], 0
    while stack:
        if len(line) == total:
            return line
        name = next(stack[-1], None)

        # dead end: take back the last segment
        if name is None:
            stack.pop()
            if undo:
                name, previous_last, previous_gaps = undo.pop()
                line.pop()
                placed[name] -= 1
                if previous_last is None:
                    del last[name]
                else:
                    last[name] = previous_last
                if previous_gaps is None:
                    gaps.pop(name, None)
                else:
                    gaps[name] = previous_gaps
            continue

        spacing = None
        if name in last:
            gap = len(line) - last[name]
            low, high = gaps.get(name, (gap, gap))
            spacing = min(low, gap), max(high, gap)
            if spacing[1] - spacing[0] > 1:
                continue
        visited += 1
        if visited > SEARCH_BUDGET:
            return None

        undo.append((name, last.get(name), gaps.get(name)))
        if spacing:
            gaps[name] = spacing
        last[name] = len(line)
        placed[name] += 1
        line.append(name)
        stack.append(choices())
    return None


def _shape(total, odd, rows):
    """Rows and columns of the core; an odd device needs both odd."""
    def columns(height):
        width = -(-total // height)
        if odd and width % 2 == 0:
            width += 1
        return width

    if rows is not None:
        return rows, columns(rows)
    candidates = [(height, columns(height)) for height in range(1, total + 1) if not odd or height % 2]
    # the smallest array with its ring, then the least filler, then the squarer, then the wider
    return min(candidates, key=lambda shape: ((shape[0] + 2) * (shape[1] + 2), shape[0] * shape[1],
                                              abs(shape[1] - shape[0]), shape[0]))


def common_centroid(counts, rows=None, dummy="dummy"):
    counts = _check(counts, dummy, "common centroid")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PlacementError(f"common centroid: {', '.join(odd)} have odd counts, "
                             f"and only one device can take the centre slot")
    if rows is not None:
        if isinstance(rows, bool) or not isinstance(rows, Integral) or rows < 1:
            raise PlacementError(f"common centroid: rows={rows!r} is not a positive integer")
        if odd and rows % 2 == 0:
            raise PlacementError(f"common centroid: {odd[0]} has an odd count, so it needs an odd "
                                 f"number of rows for its centre slot, not {rows}")

    total = sum(counts.values())
    height, width = _shape(total, odd, rows)
    core = [[dummy] * width for _ in range(height)]

    # Slots are taken in order of distance from the centre, then of angle,
    # each with its mirror through the centre.  The filler pairs come last, so
    # they take the outermost slots next to the ring.
    def outward(slot):
        dy, dx = 2 * slot[0] - (height - 1), 2 * slot[1] - (width - 1)
        return dy * dy + dx * dx, math.atan2(dy, dx) % (2 * math.pi)

    slots = sorted(((row, column) for row in range(height) for column in range(width)), key=outward)
    pairs, taken = [], set()
    for row, column in slots:
        if (row, column) in taken:
            continue
        mirror = (height - 1 - row, width - 1 - column)
        taken |= {(row, column), mirror}
        if (row, column) != mirror:
            pairs.append(((row, column), mirror))
        elif odd:
            core[row][column] = odd[0]

    # A pair goes to the device with the fewest of its own slots beside the
    # pair, then to the one furthest behind its share of the pairs so far.
    # Sharing by deficit alone lines a device up along the rings of equal
    # distance, where one ring meets the next.
    halves = {name: count // 2 for name, count in counts.items() if count > 1}
    share = sum(halves.values())
    order = {name: index for index, name in enumerate(counts)}
    placed = dict.fromkeys(halves, 0)

    def touching(slot, name):
        row, column = slot
        return sum(core[row + dy][column + dx] == name for dy, dx in ((-1, 0), (1, 0), (0, -1), (0, 1))
                   if 0 <= row + dy < height and 0 <= column + dx < width)

    for step, (first, second) in enumerate(pairs[:share], 1):
        deficits = {name: halves[name] * step - placed[name] * share for name in halves
                    if placed[name] < halves[name]}
        name = min(deficits, key=lambda name: (touching(first, name) + touching(second, name),
                                               -deficits[name], -halves[name], order[name]))
        placed[name] += 1
        core[first[0]][first[1]] = core[second[0]][second[1]] = name

    # one dummy slot all round; a single row asked for gets dummies at its ends only
    pattern = [[dummy, *line, dummy] for line in core]
    if rows != 1:
        pattern = [[dummy] * (width + 2), *pattern, [dummy] * (width + 2)]
    return pattern


def interdigitated(counts, dummies=1, dummy="dummy"):
    counts = _check(counts, dummy, "interdigitated")
    if isinstance(dummies, bool) or not isinstance(dummies, Integral) or dummies < 0:
        raise PlacementError(f"interdigitated: dummies={dummies!r} must be zero or a positive integer")
    line = _spread(counts)
    return [[dummy] * dummies + line + [dummy] * dummies]


def centre(pattern):
    return (len(pattern) - 1) / 2, (len(pattern[0]) - 1) / 2


def centroid(pattern, name):
    found = [(row, column) for row, line in enumerate(pattern) for column, item in enumerate(line) if item == name]
    if not found:
        raise PlacementError(f"device {name!r} is not in the pattern")
    return sum(row for row, _ in found) / len(found), sum(column for _, column in found) / len(found)


def slot(leaves, gap=(GAP_X, GAP_Y)):
    """Slot size (nm): the largest leaf bounding box plus the gap, on the placement grid."""
    parts = leaves.values() if isinstance(leaves, dict) else leaves
    grid = sky130a.MANUFACTURING_GRID
    size = []
    for axis, spacing in enumerate(gap):
        extent = max(part.bbox[1][axis] - part.bbox[0][axis] for part in parts) + spacing
        size.append(-(-extent // grid) * grid)
    return tuple(size)


def place(design, grid, pattern, leaves, origin=(0, 0), gap=(GAP_X, GAP_Y), prefix="pl"):
    """Place a pattern's leaves on a uniform slot pitch, bottom row at origin.

    Returns the instances by device name and the slots' bounding box.
    """
    missing = sorted({name for line in pattern for name in line} - set(leaves))
    if missing:
        raise PlacementError(f"place: no leaf given for {', '.join(map(str, missing))}")
    if len({len(line) for line in pattern}) != 1:
        raise PlacementError("place: the pattern's rows differ in length")

    width, height = slot(leaves, gap)
    x0, y0 = sky130a.snap(origin[0]), sky130a.snap(origin[1])
    placed = {}
    for row, line in enumerate(pattern):
        for column, name in enumerate(line):
            part = leaves[name]
            (left, bottom), (right, top) = part.bbox
            x = x0 + column * width + sky130a.snap((width - (right - left)) / 2) - left
            y = y0 + row * height + sky130a.snap((height - (top - bottom)) / 2) - bottom
            instance = draw.place(design, grid, part, f"{prefix}{row}_{column}", (x, y))
            placed.setdefault(name, []).append(instance)

    box = [[x0, y0], [x0 + len(pattern[0]) * width, y0 + len(pattern) * height]]
    return placed, box
