DUMMY = "D"


def pair_rows(fingers, rows, dummies):
    """ABBA in even rows, BAAB in odd rows, dummies at both ends."""
    per_row = fingers // rows
    if per_row % 2 and rows % 2:
        raise ValueError(f"{fingers} fingers in {rows} rows cannot share a centroid: "
                         f"an odd count per row needs an even number of rows")
    pattern = []
    for row in range(rows):
        first, second = ("A", "B") if row % 2 == 0 else ("B", "A")
        body = []
        for index in range(per_row):
            body += [first, second] if index % 2 == 0 else [second, first]
        pattern.append([DUMMY] * dummies + body + [DUMMY] * dummies)
    return pattern


def group_letter(index):
    """Pattern letter of the index-th capacitor or string: A, B, C and so on."""
    return "ABCEFGHI"[index]


def point_symmetric(counts, rows, columns):
    """Fill a grid so that every group is point-symmetric about its centre.

    Groups are given in order of priority. The first takes the slot pairs
    nearest the centre, and the later ones share the rest in turn, a pair at
    a time. The centre slot of an odd grid goes to the one group with an odd
    count.
    """
    slots = [(row, column) for row in range(rows) for column in range(columns)]

    def image(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    pairs, seen = [], set()
    for slot in sorted(slots, key=lambda s: (abs(s[0] - (rows - 1) / 2) + abs(s[1] - (columns - 1) / 2), s)):
        if slot in seen:
            continue
        seen.update({slot, image(slot)})
        pairs.append((slot,) if image(slot) == slot else (slot, image(slot)))

    odd = [letter for letter, count in counts.items() if count % 2]
    centre = [pair for pair in pairs if len(pair) == 1]
    if len(odd) != len(centre):
        raise ValueError(f"{dict(counts)} cannot be placed point-symmetric in {rows} rows of {columns}")
    grid = [[None] * columns for _ in range(rows)]
    if centre:
        row, column = centre[0][0]
        grid[row][column] = odd[0]
    remaining = {letter: count - (letter in odd) for letter, count in counts.items()}
    order = list(counts)
    first, rest = order[0], order[1:]
    turn = 0
    for pair in pairs:
        if len(pair) == 1:
            continue
        if remaining[first]:
            letter = first
        else:
            waiting = [name for name in rest if remaining[name]]
            if not waiting:
                break
            letter = waiting[turn % len(waiting)]
            turn += 1
        for row, column in pair:
            grid[row][column] = letter
        remaining[letter] -= 2
    if any(remaining.values()) or any(slot is None for row in grid for slot in row):
        raise ValueError(f"{dict(counts)} cannot be placed point-symmetric in {rows} rows of {columns}")
    return grid


def mirror_rows(ref_fingers, out_fingers, rows, dummies, out2_fingers=0):
    """Reference units at the centre, outputs point-symmetric about it."""
    counts = {"R": ref_fingers, "O": out_fingers}
    if out2_fingers:
        counts["Q"] = out2_fingers
    total = sum(counts.values())
    try:
        grid = point_symmetric(counts, rows, total // rows)
    except ValueError:
        raise ValueError(f"{ref_fingers} reference units cannot be placed point-symmetric in {rows} rows of "
                         f"{total // rows}") from None
    return [[DUMMY] * dummies + row + [DUMMY] * dummies for row in grid]


def cascode_rows(fingers, rows, dummies):
    """The gate level G and the cascode level C in the pair's ABBA pattern."""
    relabel = {"A": "G", "B": "C", DUMMY: DUMMY}
    return [[relabel[label] for label in row] for row in pair_rows(fingers, rows, dummies)]


def array_rows(fingers, rows, dummies):
    """One group of identical fingers, split evenly over the rows, dummies at both ends of each."""
    per_row = fingers // rows
    return [[DUMMY] * dummies + ["A"] * per_row + [DUMMY] * dummies for _ in range(rows)]


def capacitor_rows(units, rows, dummies):
    """Capacitor units point-symmetric in the core, framed by a ring of dummy units."""
    counts = {group_letter(index): count for index, count in enumerate(units)}
    columns = sum(units) // rows
    core = point_symmetric(counts, rows, columns)
    width = columns + 2 * dummies
    frame = [[DUMMY] * width for _ in range(dummies)]
    return frame + [[DUMMY] * dummies + row + [DUMMY] * dummies for row in core] + [row[:] for row in frame]


def string_rows(segments, strings, dummies):
    """One row of segments, strings interleaved about the centre, dummies at both ends."""
    if strings == 1:
        body = ["A"] * segments
    elif strings == 2:
        body = pair_rows(segments, 1, 1)[0][1:-1]
    else:
        body = point_symmetric({group_letter(index): segments for index in range(strings)}, 1,
                               segments * strings)[0]
    return [[DUMMY] * dummies + body + [DUMMY] * dummies]


def rows_for(primitive):
    if primitive.kind == "pair":
        return pair_rows(primitive.fingers, primitive.rows, primitive.dummies)
    if primitive.kind == "mirror":
        return mirror_rows(primitive.ref_fingers, primitive.out_fingers, primitive.rows, primitive.dummies,
                           primitive.out2_fingers)
    if primitive.kind == "cascode":
        return cascode_rows(primitive.fingers, primitive.rows, primitive.dummies)
    if primitive.kind == "array":
        return array_rows(primitive.fingers, primitive.rows, primitive.dummies)
    if primitive.kind == "cap_array":
        return capacitor_rows(primitive.units, primitive.rows, primitive.dummies)
    if primitive.kind == "res_string":
        return string_rows(primitive.segments, primitive.strings, primitive.dummies)
    return []


def centroids(positions):
    """Mean (x, y) of each device's fingers, from {device: [(x, y), ...]}."""
    result = {}
    for device, points in positions.items():
        if not points:
            raise ValueError(f"device {device} has no fingers")
        result[device] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
    return result


def pattern_positions(pattern, pitch_x=1.0, pitch_y=1.0):
    positions = {}
    for row, labels in enumerate(pattern):
        for column, label in enumerate(labels):
            if label != DUMMY:
                positions.setdefault(label, []).append((column * pitch_x, row * pitch_y))
    return positions


def centroid_spread(positions):
    """Largest distance between any two device centroids."""
    points = list(centroids(positions).values())
    if len(points) < 2:
        raise ValueError("a centroid check needs two devices or more")
    worst = 0.0
    for index, first in enumerate(points):
        for second in points[index + 1:]:
            worst = max(worst, ((first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2) ** 0.5)
    return worst
