from bisect import bisect_right
from dataclasses import dataclass, field

REFINE_PERCENT = 4.0
REFINE_SECONDS = 1.5e-12
ROUNDS = 3
DELAYS = ("cell_rise", "cell_fall")


def interval(axis, value):
    """Index of the interval used for value; the end intervals extrapolate, as OpenSTA does."""
    if len(axis) < 2:
        raise ValueError("an axis needs two points to interpolate")
    index = bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at (index_1[i], index_2[j])."""
    i = interval(index_1, x)
    j = interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def bound(measured):
    return max(REFINE_PERCENT / 100 * abs(measured), REFINE_SECONDS)


@dataclass
class Miss:
    quantity: str
    point: tuple
    measured: float
    interpolated: float
    axis: int
    at: float

    @property
    def error(self):
        return abs(self.measured - self.interpolated)


def worst(misses):
    """The miss with the greatest error in units of its own bound."""
    if not misses:
        raise ValueError("no miss to choose from")
    return max(misses, key=lambda miss: (miss.error / bound(miss.measured), miss.error))


@dataclass
class Table:
    """Measured quantities on a full grid; points maps (x, y) to {quantity: value}."""
    index_1: list
    index_2: list
    points: dict
    quantities: tuple
    checked: dict = field(default_factory=dict)

    def values(self, quantity):
        return [[self.points[(x, y)][quantity] for y in self.index_2] for x in self.index_1]

    def interpolate(self, quantity, x, y):
        return bilinear(self.index_1, self.index_2, self.values(quantity), x, y)

    def missing(self):
        return [(x, y) for x in self.index_1 for y in self.index_2 if (x, y) not in self.points]


def second_difference(axis, line, index):
    """Estimate of f'' over interval index of axis from its neighbours on one grid line."""
    estimates = []
    for start in (index - 1, index):
        if start < 0 or start + 2 >= len(axis):
            continue
        x0, x1, x2 = axis[start:start + 3]
        f0, f1, f2 = line[start:start + 3]
        estimates.append(abs(2 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)))
    return max(estimates, default=0.0)


def split_axis(table, quantity, i, j):
    """0 to split index_1, 1 to split index_2: the axis whose curvature costs more at the midpoint."""
    values = table.values(quantity)
    h1 = table.index_1[i + 1] - table.index_1[i]
    h2 = table.index_2[j + 1] - table.index_2[j]
    along_1 = max(second_difference(table.index_1, [row[jj] for row in values], i) for jj in (j, j + 1))
    along_2 = max(second_difference(table.index_2, values[ii], j) for ii in (i, i + 1))
    return 0 if along_1 * h1 * h1 >= along_2 * h2 * h2 else 1


def crossing(a, b, fa, fb):
    return a - fa * (b - a) / (fb - fa)


def check_points(table):
    """Checks not made yet, keyed by the cell or line interval they judge.

    Each value is (point, kind, axis, i, j): the midpoint of every grid cell, and for the delays
    the interpolated zero crossing along every grid line and along the two middle lines of a cell.
    A key names the interval's ends, so a check is made again only where its corners changed.
    """
    checks = {}
    index_1, index_2 = table.index_1, table.index_2
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
            checks[("midpoint", x0, x1, y0, y1)] = (((x0 + x1) / 2, (y0 + y1) / 2), "midpoint", None, i, j)
    for quantity in DELAYS:
        if quantity not in table.quantities:
            continue
        values = table.values(quantity)
        for j, y in enumerate(index_2):
            for i in range(len(index_1) - 1):
                f0, f1 = values[i][j], values[i + 1][j]
                if f0 * f1 < 0:
                    x = crossing(index_1[i], index_1[i + 1], f0, f1)
                    checks[(quantity, 0, y, index_1[i], index_1[i + 1])] = ((x, y), "crossing", 0, i, j)
        for i, x in enumerate(index_1):
            for j in range(len(index_2) - 1):
                f0, f1 = values[i][j], values[i][j + 1]
                if f0 * f1 < 0:
                    y = crossing(index_2[j], index_2[j + 1], f0, f1)
                    checks[(quantity, 1, x, index_2[j], index_2[j + 1])] = ((x, y), "crossing", 1, i, j)
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
                f00, f10, f01, f11 = values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]
                left, right = (f00 + f01) / 2, (f10 + f11) / 2
                if left * right < 0:
                    point = (crossing(x0, x1, left, right), (y0 + y1) / 2)
                    checks[(quantity, "middle", 0, x0, x1, y0, y1)] = (point, "crossing", 0, i, j)
                low, high = (f00 + f10) / 2, (f01 + f11) / 2
                if low * high < 0:
                    point = ((x0 + x1) / 2, crossing(y0, y1, low, high))
                    checks[(quantity, "middle", 1, x0, x1, y0, y1)] = (point, "crossing", 1, i, j)
    return {key: check for key, check in checks.items() if key not in table.checked}


def judge(table, checks, measured):
    misses = []
    for key, (point, kind, axis, i, j) in checks.items():
        table.checked[key] = measured[point]
        x, y = point
        for quantity in table.quantities:
            value = measured[point][quantity]
            interpolated = table.interpolate(quantity, x, y)
            if abs(value - interpolated) <= bound(value):
                continue
            if kind == "midpoint":
                axis = split_axis(table, quantity, i, j)
            misses.append(Miss(quantity, point, value, interpolated, axis, point[axis]))
    return misses


@dataclass
class Refinement:
    table: Table
    rounds: int
    misses: list
    checks: int

    @property
    def ok(self):
        return not self.misses


def refine(table, simulate, rounds=ROUNDS):
    """Inserts grid lines where interpolation misses, simulating with simulate(points) -> {point: values}.

    simulate raises when a point yields no number, so a table is never refined over a gap.
    """
    for done in range(rounds + 1):
        checks = check_points(table)
        points = sorted({point for point, *_ in checks.values()})
        measured = simulate(points) if points else {}
        misses = judge(table, checks, measured)
        if not misses or done == rounds:
            return Refinement(table, done, misses, len(table.checked))
        new_1 = sorted({miss.at for miss in misses if miss.axis == 0} - set(table.index_1))
        new_2 = sorted({miss.at for miss in misses if miss.axis == 1} - set(table.index_2))
        table.index_1 = sorted(set(table.index_1) | set(new_1))
        table.index_2 = sorted(set(table.index_2) | set(new_2))
        table.points.update(simulate(table.missing()))
        if table.missing():
            raise RuntimeError("the simulation left grid points without values")
    raise AssertionError("unreachable")
