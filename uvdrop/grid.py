import bisect

import numpy as np

from .errors import UvdropError

# the arc bound of signoff's arcs check, and the half of it that refinement holds between points
ARC_BOUND_PCT = 5.0
ARC_BOUND_PS = 2.0
BOUND_PCT = ARC_BOUND_PCT / 2
BOUND_PS = ARC_BOUND_PS / 2
AXIS_CAP = 25


def bilinear(xs, ys, table, x, y):
    """Bilinear interpolation of table[i][j] over xs[i], ys[j] at (x, y), inside the grid."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(xs), len(ys)):
        raise UvdropError(f"table of shape {table.shape} does not match {len(xs)} by {len(ys)} indices")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise UvdropError(f"point ({x:g}, {y:g}) lies outside the table")
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return (
        (1 - u) * (1 - v) * table[i, j]
        + u * (1 - v) * table[i + 1, j]
        + (1 - u) * v * table[i, j + 1]
        + u * v * table[i + 1, j + 1]
    )


def allowed_miss(value):
    """Half the arc bound: 2.5% of the value or 1 ps, whichever is larger."""
    return max(BOUND_PCT / 100 * abs(value), BOUND_PS)


def arc_bound(value):
    """The arc bound: 5% of the value or 2 ps, whichever is larger."""
    return max(ARC_BOUND_PCT / 100 * abs(value), ARC_BOUND_PS)


def judge(value, reference):
    """Error of a value in ps and in percent of the ngspice reference, and its share of the arc bound on the reference."""
    error = value - reference
    return {
        "error_ps": error,
        "error_pct": 100 * error / reference if reference else None,
        "share": abs(error) / arc_bound(reference),
    }


def midpoint(values, index):
    return 0.5 * (values[index] + values[index + 1])


class Refinement:
    """Grid refinement of the tables of one arc, sharing one grid.

    simulate(points) takes a list of (slew, load) pairs and returns a dict from
    each pair to a dict of table values in ps; every table of the arc shares
    the grid, so every point gives every table.
    """

    def __init__(self, slews, loads, simulate, tables, cap=AXIS_CAP):
        self.slews = sorted(float(value) for value in slews)
        self.loads = sorted(float(value) for value in loads)
        self.simulate = simulate
        self.tables = tuple(tables)
        self.cap = cap
        self.values = {}
        self.passes = 0
        self.residuals = {}

    def _need(self, points):
        missing = [point for point in dict.fromkeys(points) if point not in self.values]
        if missing:
            self.values.update(self.simulate(missing))

    def grid_points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]

    def table(self, name, slews=None, loads=None):
        slews = self.slews if slews is None else slews
        loads = self.loads if loads is None else loads
        return [[self.values[(slew, load)][name] for load in loads] for slew in slews]

    def misses(self):
        """Each grid cell whose centre misses the bound, with its worst table and residuals."""
        centres = {}
        for i in range(len(self.slews) - 1):
            for j in range(len(self.loads) - 1):
                centres[(i, j)] = (midpoint(self.slews, i), midpoint(self.loads, j))
        self._need(list(centres.values()))
        tables = {name: self.table(name) for name in self.tables}
        failing = {}
        residuals = {name: [] for name in self.tables}
        for (i, j), (slew, load) in centres.items():
            for name in self.tables:
                simulated = self.values[(slew, load)][name]
                interpolated = bilinear(self.slews, self.loads, tables[name], slew, load)
                error = interpolated - simulated
                residuals[name].append(
                    {"slew": slew, "load": load, "simulated": simulated, "interpolated": interpolated, "error": error}
                )
                excess = abs(error) / allowed_miss(simulated)
                if excess > 1 and excess > failing.get((i, j), (0, None))[0]:
                    failing[(i, j)] = (excess, name)
        self.residuals = residuals
        return failing

    def _axis_choice(self, i, j, name):
        """Split slew or load: whichever line through the centre interpolates it better."""
        slew_centre = midpoint(self.slews, i)
        load_centre = midpoint(self.loads, j)
        along_load = [(slew_centre, self.loads[j]), (slew_centre, self.loads[j + 1])]
        along_slew = [(self.slews[i], load_centre), (self.slews[i + 1], load_centre)]
        self._need(along_load + along_slew)
        simulated = self.values[(slew_centre, load_centre)][name]
        miss_if_slew_split = abs(np.mean([self.values[point][name] for point in along_load]) - simulated)
        miss_if_load_split = abs(np.mean([self.values[point][name] for point in along_slew]) - simulated)
        return "slew" if miss_if_slew_split <= miss_if_load_split else "load"

    def run(self):
        self._need(self.grid_points())
        while True:
            self.passes += 1
            failing = self.misses()
            if not failing:
                self._need(self.grid_points())
                return
            new_slews, new_loads = set(), set()
            for (i, j), (_, name) in sorted(failing.items()):
                if self._axis_choice(i, j, name) == "slew":
                    new_slews.add(midpoint(self.slews, i))
                else:
                    new_loads.add(midpoint(self.loads, j))
            if len(self.slews) + len(new_slews) > self.cap or len(self.loads) + len(new_loads) > self.cap:
                worst = self.worst_residual()
                raise UvdropError(
                    f"grid refinement reached the cap of {self.cap} points an axis; largest residual "
                    f"{worst['error']:+.3f} ps ({worst['percent']:+.2f}%) in {worst['table']} at slew "
                    f"{worst['slew']:g} ps, load {worst['load']:g} fF"
                )
            self.slews = sorted(set(self.slews) | new_slews)
            self.loads = sorted(set(self.loads) | new_loads)
            self._need(self.grid_points())

    def worst_residual(self):
        worst = None
        for name, entries in self.residuals.items():
            for entry in entries:
                excess = abs(entry["error"]) / allowed_miss(entry["simulated"])
                if worst is None or excess > worst[0]:
                    worst = (excess, name, entry)
        if worst is None:
            return {"table": "", "slew": 0, "load": 0, "error": 0.0, "percent": 0.0, "excess": 0.0}
        excess, name, entry = worst
        return {
            "table": name,
            "slew": entry["slew"],
            "load": entry["load"],
            "error": entry["error"],
            "percent": 100 * entry["error"] / entry["simulated"] if entry["simulated"] else 0.0,
            "excess": excess,
        }
