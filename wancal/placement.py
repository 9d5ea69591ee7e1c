"""Common-centroid placement of a binary array's units, scored against rotated process gradients
and against the charge that neighbouring units of different bit lines draw from the reference."""

import math
import sys

import numpy as np

GROUPS = range(9)
DUMMY = 9
RING = -1
CORE_ROWS, CORE_COLS = 16, 32

# gradient strengths for the score: relative change of a unit's capacitance per site pitch,
# and per pitch squared along the gradient's axis through the array's centre
LINEAR = 1e-4
QUADRATIC = 1e-5
ANGLES = np.radians(np.arange(360))

# a placement whose peak gradient error stays within this budget is judged by its facing pairs
GRADIENT_BUDGET = 0.01


class PlacementError(ValueError):
    """A placement that is missing, malformed or does not hold the binary array."""


class Placement:
    """Labels of a grid of sites: a core of the binary groups and their dummy, inside a ring."""

    def __init__(self, grid, name="placement"):
        if grid is None:
            raise PlacementError("no placement given")
        try:
            array = np.array([[int(label) for label in row] for row in grid], dtype=int)
        except (TypeError, ValueError):
            raise PlacementError("a placement is a grid of whole-number labels") from None
        if array.ndim != 2 or array.shape[0] < 3 or array.shape[1] < 3:
            raise PlacementError("a placement is a rectangular grid of at least 3 by 3 sites")
        self.grid = array
        self.name = name
        self._check()

    def _check(self):
        grid = self.grid
        border = np.ones(grid.shape, dtype=bool)
        border[1:-1, 1:-1] = False
        if np.any(grid[border] != RING) or np.any(grid[~border] == RING):
            raise PlacementError("ring dummies must fill the border and only the border")
        core = grid[1:-1, 1:-1]
        known = set(GROUPS) | {DUMMY}
        unknown = set(np.unique(core)) - known
        if unknown:
            raise PlacementError(f"unknown labels {sorted(unknown)}")
        for group in GROUPS:
            count = int(np.sum(core == group))
            if count != 2 ** group:
                raise PlacementError(f"group {group} holds {count} units, not {2 ** group}")
        if np.sum(core == DUMMY) != 1:
            raise PlacementError("the binary array needs exactly one dummy unit")

    @property
    def rows(self):
        return self.grid.shape[0]

    @property
    def cols(self):
        return self.grid.shape[1]

    def label(self, row, col):
        return int(self.grid[row, col])

    def sites(self, label):
        """(x, y) in site pitches from the core's centre, of every site with this label."""
        rows, cols = np.nonzero(self.grid == label)
        centre_row, centre_col = (self.rows - 1) / 2, (self.cols - 1) / 2
        return np.column_stack([cols - centre_col, rows - centre_row]).astype(float)


def errors(placement, kind, angle):
    """Signed weight error of each group in LSB for one gradient: its capacitance over the mean unit, less 2^g."""
    active = [placement.sites(group) for group in GROUPS] + [placement.sites(DUMMY)]
    direction = np.array([math.cos(angle), math.sin(angle)])

    def capacitance(sites):
        along = sites @ direction
        if kind == "linear":
            return 1 + LINEAR * along
        if kind == "quadratic":
            return 1 + QUADRATIC * along ** 2
        raise PlacementError(f"unknown gradient {kind!r}")

    unit = np.mean(np.concatenate([capacitance(sites) for sites in active]))
    return np.array([np.sum(capacitance(sites)) / unit - 2 ** group
                     for group, sites in zip(GROUPS, active)])


def score(placement):
    """Peak weight error of each group in LSB over gradients rotated in one-degree steps."""
    return {kind: np.max([np.abs(errors(placement, kind, angle)) for angle in ANGLES], axis=0)
            for kind in ("linear", "quadratic")}


def worst(placement):
    """The largest peak error of any group under either gradient, in LSB."""
    return float(max(np.max(peaks) for peaks in score(placement).values()))


def swing(label):
    """1 for a bit line, whose level swings in a conversion; 0 for the dummy on VCM and the ring on VSS."""
    return 0 if label in (DUMMY, RING) else 1


def facing(placement):
    """Neighbouring sites on different nets, each counted by how many of its two nets swing.

    Two bit lines that face each other cost twice what a bit line beside a fixed net costs,
    because their final levels are independent.
    """
    grid = placement.grid
    total = 0
    for first, second in ((grid[:, :-1], grid[:, 1:]), (grid[:-1, :], grid[1:, :])):
        for a, b in zip(first.ravel(), second.ravel()):
            if a != b:
                total += swing(a) + swing(b)
    return total


def rank(placements):
    """Placements from best to worst: within the gradient budget, fewest facing pairs first.

    A placement over the budget ranks behind every one within it, by its gradient error.
    A tie keeps the one with the lower name first.
    """
    def key(placement):
        error = worst(placement)
        if error <= GRADIENT_BUDGET:
            return (0, facing(placement), error, placement.name)
        return (1, error, facing(placement), placement.name)

    return sorted(placements, key=key)


def _group_of_pair(index):
    """Deal the pairs of one ordering to groups 8 down to 1 by the trailing zeros of index + 1."""
    trailing = (index + 1 & -(index + 1)).bit_length() - 1
    return 8 - trailing


def symmetric(order, name):
    """Pairs of sites mirrored through the centre, taken in the given order and dealt to the groups.

    The last pair, nearest the centre in every ordering used here, holds group 0 and the dummy.
    """
    rows, cols = CORE_ROWS + 2, CORE_COLS + 2
    grid = np.full((rows, cols), RING, dtype=int)
    pairs = []
    for row in range(CORE_ROWS):
        for col in range(CORE_COLS):
            mirror = (CORE_ROWS - 1 - row, CORE_COLS - 1 - col)
            if (row, col) < mirror:
                pairs.append(((row, col), mirror))
    pairs.sort(key=lambda pair: order(*_centred(*pair[0])))
    for index, (site, mirror) in enumerate(pairs):
        if index == len(pairs) - 1:
            first, second = 0, DUMMY
        else:
            first = second = _group_of_pair(index)
        grid[site[0] + 1, site[1] + 1] = first
        grid[mirror[0] + 1, mirror[1] + 1] = second
    return Placement(grid, name)


def _centred(row, col):
    return col - (CORE_COLS - 1) / 2, row - (CORE_ROWS - 1) / 2


def blocks():
    """Each group in one block, row after row: the plain placement that the others are measured against."""
    labels = [group for group in sorted(GROUPS, reverse=True) for _ in range(2 ** group)] + [DUMMY]
    grid = np.full((CORE_ROWS + 2, CORE_COLS + 2), RING, dtype=int)
    grid[1:-1, 1:-1] = np.array(labels).reshape(CORE_ROWS, CORE_COLS)
    return Placement(grid, "blocks")


SMALL = "s"


def stripes(sequence, name):
    """Whole columns of the core's left half, outermost first, each mirrored through the centre.

    A digit gives the column to that group. The column marked s holds groups 4 to 0 stacked
    from the bottom, and its mirror holds them from the top, with the dummy opposite group 0.
    """
    rows, cols = CORE_ROWS + 2, CORE_COLS + 2
    if len(sequence) != CORE_COLS // 2:
        raise PlacementError(f"{name}: {len(sequence)} columns for a half of {CORE_COLS // 2}")
    if any(label != SMALL and not label.isdigit() for label in sequence):
        raise PlacementError(f"{name}: a column is a group's digit or {SMALL}")
    small = [4] * 8 + [3] * 4 + [2] * 2 + [1, 0]
    grid = np.full((rows, cols), RING, dtype=int)
    for col, label in enumerate(sequence):
        for row in range(CORE_ROWS):
            mirror = (CORE_ROWS - 1 - row, CORE_COLS - 1 - col)
            if label == SMALL:
                first = small[row]
                second = DUMMY if first == 0 else first
            else:
                first = second = int(label)
            grid[row + 1, col + 1] = first
            grid[mirror[0] + 1, mirror[1] + 1] = second
    return Placement(grid, name)


def candidates():
    def angle(x, y):
        return math.atan2(y, x) % math.pi

    return [
        blocks(),
        symmetric(lambda x, y: (-math.hypot(x, y), angle(x, y)), "radius"),
        symmetric(lambda x, y: (-max(abs(x), abs(2 * y)), angle(x, y)), "rings"),
        symmetric(lambda x, y: (-abs(x), y), "columns"),
        symmetric(lambda x, y: (-(x * x + 4 * y * y), angle(x, y)), "ellipse"),
        stripes("88877566s7788888", "stripes"),
        stripes("8885777766s88888", "stripes_wide"),
        stripes("5s88888888777766", "stripes_outer"),
    ]


def best():
    return rank(candidates())[0]


def main():
    chosen = best()
    for placement in rank(candidates()):
        peaks = score(placement)
        print(f"{placement.name:13s} worst {worst(placement):.4f} LSB  facing {facing(placement):4d}  linear "
              + " ".join(f"{value:.4f}" for value in peaks["linear"])
              + "  quadratic " + " ".join(f"{value:.4f}" for value in peaks["quadratic"]))
    print(f"chosen = {chosen.name}")
    for row in range(chosen.rows):
        print("".join({RING: ".", DUMMY: "d"}.get(chosen.label(row, col), str(chosen.label(row, col)))
                      for col in range(chosen.cols)))


if __name__ == "__main__":
    sys.exit(main())
