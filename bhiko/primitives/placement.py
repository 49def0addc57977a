"""Placement patterns of matched units, and the common-centroid check on them.

A pattern is a list of rows, bottom row first, and each row a list of labels:
one label for each side of a pair or branch of a mirror, and DUMMY for a dummy
unit. Rows are separated by tap rails in the layout, so a unit's environment
that matters for matching is the one along its row.
"""

from fractions import Fraction

DUMMY = "D"

# Our own limit, so that a mistyped count is refused at once instead of drawing for minutes.
MOST_UNITS = 1000


class PlacementError(ValueError):
    """A pattern that cannot be built or is not common-centroid."""


def check(pattern):
    """Returns the common centroid (column, row) of a pattern, or raises PlacementError."""
    if not isinstance(pattern, (list, tuple)) or not pattern:
        raise PlacementError(f"a pattern is a non-empty list of rows, got {pattern!r}")
    for row in pattern:
        if not isinstance(row, (list, tuple)) or not row or not all(isinstance(label, str) and label for label in row):
            raise PlacementError(f"a row is a non-empty list of labels, got {row!r}")
    if len({len(row) for row in pattern}) != 1:
        raise PlacementError("the rows are of unequal length, so the pattern is no grid")

    places = {}
    for y, row in enumerate(pattern):
        for x, label in enumerate(row):
            if label != DUMMY:
                places.setdefault(label, []).append((x, y))
    if len(places) < 2:
        raise PlacementError(f"a pattern needs units of two labels or more besides its dummies, got {sorted(places)}")

    centroids = {label: (Fraction(sum(x for x, _ in spots), len(spots)), Fraction(sum(y for _, y in spots), len(spots)))
                 for label, spots in places.items()}
    if len(set(centroids.values())) != 1:
        shown = ", ".join(f"{label} at ({float(x):g}, {float(y):g})" for label, (x, y) in sorted(centroids.items()))
        raise PlacementError(f"not common-centroid: {shown}")

    # a unit at the end of a row sees nothing on one side where the others see a neighbour
    for y, row in enumerate(pattern):
        for x, label in enumerate(row):
            if label == DUMMY:
                continue
            for side, neighbour in (("left", x - 1), ("right", x + 1)):
                if not 0 <= neighbour < len(row):
                    raise PlacementError(f"not common-centroid: {label} in row {y} column {x} has no neighbour on "
                                         f"its {side}, where a dummy belongs")
    centre = next(iter(centroids.values()))
    return float(centre[0]), float(centre[1])


def interleave(counts, labels):
    """One row of labels, each spread as evenly as it goes among the others."""
    total = sum(counts)
    row = []
    placed = [0] * len(counts)
    for slot in range(total):
        # the label furthest behind its even share goes next, the earlier label on a tie
        lag = [(count * (slot + 1) / total - placed[index], -index) for index, count in enumerate(counts)]
        index = -max(lag)[1]
        row.append(labels[index])
        placed[index] += 1
    return row


def symmetric_row(counts, labels):
    """A row that reads the same from both ends, so every label's centroid is the middle."""
    _within(sum(counts))
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        shown = ", ".join(f"{labels[index]} ({counts[index]})" for index in odd)
        raise PlacementError(f"not common-centroid: only one label may have an odd count in a row, got {shown}")
    half = interleave([count // 2 for count in counts], labels)
    middle = [labels[odd[0]]] if odd else []
    return half + middle + half[::-1]


def pair_pattern(per_side, rows, sides=("A", "B")):
    """Rows for a pair of per_side units a side, with a dummy at each end of every row.

    One row reads the same from both ends. Several rows alternate the sides along
    each row and repeat the lower half turned through 180 degrees in the upper half,
    so the pattern is point-symmetric about its middle.
    """
    for name, value in (("per_side", per_side), ("rows", rows)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PlacementError(f"{name} must be a whole number of at least 1, got {value!r}")
    _within(2 * per_side)
    if 2 * per_side % rows:
        raise PlacementError(f"{2 * per_side} units do not fill {rows} equal rows")
    columns = 2 * per_side // rows
    first, second = sides
    if rows == 1:
        body = [symmetric_row([per_side, per_side], [first, second])]
    else:
        lower = []
        for index in range(rows // 2):
            start = index % 2
            lower.append([sides[(start + column) % 2] for column in range(columns)])
        middle = []
        if rows % 2:
            middle = [symmetric_row([columns // 2, columns - columns // 2], [first, second])]
        body = lower + middle + [row[::-1] for row in lower[::-1]]
    ones = sum(row.count(first) for row in body)
    if ones != per_side:
        raise PlacementError(f"not common-centroid: {rows} rows of {columns} give {first} {ones} units and "
                             f"{second} {2 * per_side - ones}, not {per_side} each")
    return with_dummies(body, {first: per_side, second: per_side})


def _within(total):
    if total > MOST_UNITS:
        raise PlacementError(f"{total} units are more than the {MOST_UNITS} that one pattern may hold")


def with_dummies(body, counts):
    """A dummy at each end of every row, then the check, and the count of every label."""
    pattern = [[DUMMY] + list(row) + [DUMMY] for row in body]
    check(pattern)
    found = {}
    for row in body:
        for label in row:
            found[label] = found.get(label, 0) + 1
    if found != counts:
        raise PlacementError(f"the pattern holds {found}, not {counts}")
    return pattern
