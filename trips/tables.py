from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RegularGridInterpolator

REFINE_PERCENT = 4.0
REFINE_SECONDS = 1.5e-12
ROUNDS = 3
DELAYS = ("cell_rise", "cell_fall")


def interpolator(index_1, index_2, values):
    """values[i][j] at (index_1[i], index_2[j]), linear, and extrapolated from the end intervals as in OpenSTA."""
    # scipy accepts an axis of one point and holds the table flat along it, which OpenSTA does not
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("an axis needs two points to interpolate")
    return RegularGridInterpolator((np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)),
                                   np.asarray(values, dtype=float), method="linear",
                                   bounds_error=False, fill_value=None)


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at (index_1[i], index_2[j])."""
    return float(interpolator(index_1, index_2, values)((x, y)))


def bound(measured):
    return np.maximum(REFINE_PERCENT / 100 * np.abs(measured), REFINE_SECONDS)


@dataclass
class Miss:
    """A check that missed; base is the value whose bound it was held to, the measured one by default."""
    quantity: str
    point: tuple
    measured: float
    interpolated: float
    axis: int
    at: float
    base: float | None = None

    @property
    def error(self):
        return abs(self.measured - self.interpolated)

    @property
    def limit(self):
        return float(bound(self.measured if self.base is None else self.base))


def worst(misses):
    """The miss with the greatest error in units of its own bound."""
    if not misses:
        raise ValueError("no miss to choose from")
    errors = np.array([miss.error for miss in misses])
    ratios = errors / np.array([miss.limit for miss in misses])
    # lexsort is stable and sorts on its last key first, so of equal misses the first is kept
    return misses[np.lexsort((-errors, -ratios))[0]]


@dataclass
class Table:
    """Measured quantities on a full grid; points maps (x, y) to {quantity: value}."""
    index_1: list
    index_2: list
    points: dict
    quantities: tuple
    checked: dict = field(default_factory=dict)

    def values(self, quantity):
        return np.array([[self.points[(x, y)][quantity] for y in self.index_2] for x in self.index_1], dtype=float)

    def interpolate(self, quantity, x, y):
        return bilinear(self.index_1, self.index_2, self.values(quantity), x, y)

    def missing(self):
        return [(x, y) for x in self.index_1 for y in self.index_2 if (x, y) not in self.points]


def second_difference(axis, line, index):
    """Estimate of f'' over interval index of axis from its neighbours on one grid line."""
    axis = np.asarray(axis, dtype=float)
    slopes = np.diff(line) / np.diff(axis)
    curvature = np.abs(2 * np.diff(slopes) / (axis[2:] - axis[:-2]))
    near = curvature[max(index - 1, 0):index + 1]
    return float(near.max()) if near.size else 0.0


def split_axis(table, quantity, i, j):
    """0 to split index_1, 1 to split index_2: the axis whose curvature costs more at the midpoint."""
    values = table.values(quantity)
    h1 = table.index_1[i + 1] - table.index_1[i]
    h2 = table.index_2[j + 1] - table.index_2[j]
    along_1 = max(second_difference(table.index_1, values[:, column], i) for column in (j, j + 1))
    along_2 = max(second_difference(table.index_2, values[row, :], j) for row in (i, i + 1))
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
        # plain floats, so that the check points match the keys that simulate returns
        values = table.values(quantity).tolist()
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
    for key, (point, *_) in checks.items():
        table.checked[key] = measured[point]
    if not checks:
        return []

    points = [point for point, *_ in checks.values()]
    found, interpolated, base, missed = {}, {}, {}, {}
    for quantity in table.quantities:
        values = table.values(quantity)
        found[quantity] = np.array([measured[point][quantity] for point in points], dtype=float)
        interpolated[quantity] = interpolator(table.index_1, table.index_2, values)(points)
        # a midpoint is held to the bound of the smallest value of its cell, because the specification's
        # bound applies at every point between the grid lines and shrinks toward a small corner
        base[quantity] = np.array([
            min(abs(found[quantity][number]), *np.abs(values[i:i + 2, j:j + 2]).ravel()) if kind == "midpoint"
            else abs(found[quantity][number])
            for number, (_, kind, _, i, j) in enumerate(checks.values())])
        # negated so that a nan misses
        missed[quantity] = ~(np.abs(found[quantity] - interpolated[quantity]) <= bound(base[quantity]))

    misses = []
    for number, (point, kind, axis, i, j) in enumerate(checks.values()):
        for quantity in table.quantities:
            if not missed[quantity][number]:
                continue
            if kind == "midpoint":
                axis = split_axis(table, quantity, i, j)
            misses.append(Miss(quantity, point, float(found[quantity][number]),
                               float(interpolated[quantity][number]), axis, point[axis],
                               float(base[quantity][number])))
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
