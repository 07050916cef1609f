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


def mirror_rows(ref_fingers, out_fingers, rows, dummies):
    """Reference units spread through the outputs, point-symmetric about the array centre."""
    total = ref_fingers + out_fingers
    per_row = total // rows
    slots = [(row, column) for row in range(rows) for column in range(per_row)]

    def mirror(slot):
        return (rows - 1 - slot[0], per_row - 1 - slot[1])

    # Pair every slot with its image through the centre; the centre slot of an
    # odd array is its own image.
    pairs, seen = [], set()
    for slot in sorted(slots, key=lambda s: (abs(s[0] - (rows - 1) / 2) + abs(s[1] - (per_row - 1) / 2), s)):
        if slot in seen:
            continue
        image = mirror(slot)
        seen.update({slot, image})
        pairs.append((slot,) if image == slot else (slot, image))

    # Reference units go to the pairs nearest the centre, each pair counted once.
    # The centre slot takes one only for an odd count, which no pair can fill.
    grid = [["O"] * per_row for _ in range(rows)]
    remaining = ref_fingers
    for pair in pairs:
        if len(pair) == 1 and remaining % 2 == 0:
            continue
        if remaining >= len(pair):
            for row, column in pair:
                grid[row][column] = "R"
            remaining -= len(pair)
        if remaining == 0:
            break
    if remaining:
        raise ValueError(f"{ref_fingers} reference units cannot be placed point-symmetric in {rows} rows of {per_row}")
    return [[DUMMY] * dummies + row + [DUMMY] * dummies for row in grid]


def rows_for(primitive):
    if primitive.kind == "pair":
        return pair_rows(primitive.fingers, primitive.rows, primitive.dummies)
    if primitive.kind == "mirror":
        return mirror_rows(primitive.ref_fingers, primitive.out_fingers, primitive.rows, primitive.dummies)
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
