import math

try:
    import klayout.db as db
except ImportError:
    import pya as db

CIRCLE_POINTS = 256
RESOLUTION = 0.005  # um, the bisection's stopping width


def _region(value, what):
    if not isinstance(value, db.Region):
        raise TypeError(f"{what}: expected a klayout Region, got {type(value).__name__}")
    return value


def _disk(radius):
    # vertices on a circle of radius / cos(pi/n), so that the polygon holds the true disk
    r = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest_from_ties(targets, ties, dbu):
    """Largest distance (um) from any point of targets to the nearest tie."""
    targets = _region(targets, "targets").merged()
    ties = _region(ties, "ties").merged()
    if dbu <= 0:
        raise ValueError(f"database unit must be positive, got {dbu}")
    if targets.is_empty():
        raise ValueError("no target area to measure")
    if ties.is_empty():
        raise ValueError("no tie drawn")
    if (targets - ties).is_empty():
        return 0.0

    box = targets.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    step = max(1, int(round(RESOLUTION / dbu)))
    while high - low > step:
        middle = (low + high) // 2
        reach = ties.minkowski_sum(_disk(middle)) if middle > 0 else ties
        if (targets - reach).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_line_space(metal, width_over, run_over, dbu, search=3.0):
    """Least space (um) between a line wider than width_over and any metal beside it over a
    parallel run above run_over. Returns None where no such line is drawn, and math.inf where
    such a line has no neighbour within search."""
    metal = _region(metal, "metal").merged()
    if dbu <= 0:
        raise ValueError(f"database unit must be positive, got {dbu}")
    if metal.is_empty():
        raise ValueError("no metal to measure")

    half = int(round(width_over / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None

    pairs = metal.separation_check(wide, int(round(search / dbu)), False, db.Metrics.Projection,
                                   None, int(round(run_over / dbu)) + 1, None)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return math.inf
    return min(distances) * dbu


def count_wide(metal, width_over, dbu):
    """Number of merged pieces wider than width_over."""
    metal = _region(metal, "metal").merged()
    half = int(round(width_over / 2 / dbu))
    return (metal.sized(-half).sized(half) & metal).merged().count()
