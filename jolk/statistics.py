# Monte Carlo statistics

import math
from dataclasses import dataclass

import numpy

BOOTSTRAP_SEED = 1
RESAMPLES = 1000
GRID_POINTS = 2001

# Evaluate this many grid points at once to bound the memory of a kernel estimate
CHUNK = 256

# Count a sample within this relative distance above the crossing on the low side, because the
# interpolated root can land a rounding error off a sample that sits exactly at the crossing
AT_CROSSING = 1e-12


class StatisticsError(ValueError):
    pass


@dataclass(frozen=True)
class Summary:
    samples: int
    mean: float
    sd: float
    u: float
    mean_interval: tuple[float, float]
    sd_interval: tuple[float, float]
    u_interval: tuple[float, float]


@dataclass(frozen=True)
class Crossing:
    overlap: bool
    count: int
    value: float | None
    crossings: tuple[float, ...]
    low_median: float
    high_median: float
    fraction_low: float | None
    fraction_high: float | None
    first_is_low: bool


def check_count(count, what: str, least: int) -> None:
    if isinstance(count, bool) or not isinstance(count, (int, numpy.integer)) or count < least:
        raise StatisticsError(f"{what} is {count!r}, not a whole number of {least} or more")


def sample_array(values, what: str = "sample set") -> numpy.ndarray:
    if isinstance(values, (str, bytes)):
        raise StatisticsError(f"{what} is text ({values!r}), not a sequence of numbers")
    try:
        array = numpy.asarray(values)
    except (TypeError, ValueError) as error:
        raise StatisticsError(f"{what} cannot be read as numbers: {error}") from None

    # Refuse text, booleans, objects and complex numbers
    if array.size and array.dtype.kind not in "iuf":
        raise StatisticsError(f"{what} holds {array.dtype} entries, not real numbers")
    if array.ndim != 1:
        raise StatisticsError(f"{what} has {array.ndim} dimensions, not 1")
    if array.size < 2:
        raise StatisticsError(f"{what} holds {array.size} values, at least 2 are needed")

    array = array.astype(float)
    bad = ~numpy.isfinite(array)
    if bad.any():
        index = int(numpy.flatnonzero(bad)[0])
        raise StatisticsError(f"{what}: value {index} is {array[index]!r}, not finite")
    return array


def summarise(values, seed: int = BOOTSTRAP_SEED, resamples: int = RESAMPLES) -> Summary:
    array = sample_array(values)
    check_count(resamples, "resample count", 1)
    count = array.size

    # Take the point values
    mean = float(array.mean())
    if not mean > 0.0:
        raise StatisticsError(f"mean {mean!r} W is not positive, so U is undefined")
    sd = float(array.std(ddof=1))

    # Bootstrap the same three
    rng = numpy.random.default_rng(seed)
    indices = rng.integers(0, count, size=(resamples, count))
    drawn = array[indices]
    means = drawn.mean(axis=1)
    sds = drawn.std(axis=1, ddof=1)

    # Refuse a resample whose mean is zero, because its U would turn the interval into NaN
    with numpy.errstate(divide="ignore", invalid="ignore"):
        uncertainties = sds / means
    if not numpy.isfinite(uncertainties).all():
        raise StatisticsError("a bootstrap resample has a mean of zero, so its U and the U interval are undefined")

    return Summary(
        samples=count,
        mean=mean,
        sd=sd,
        u=sd / mean,
        mean_interval=interval(means),
        sd_interval=interval(sds),
        u_interval=interval(uncertainties),
    )


def interval(values: numpy.ndarray) -> tuple[float, float]:
    low, high = numpy.percentile(values, [2.5, 97.5])
    return float(low), float(high)


def density(logs: numpy.ndarray, grid: numpy.ndarray) -> numpy.ndarray:
    # Use Scott's bandwidth, as scipy's gaussian_kde does in one dimension
    bandwidth = float(logs.std(ddof=1)) * logs.size ** (-0.2)
    result = numpy.empty(grid.size)
    scale = 1.0 / (logs.size * bandwidth * math.sqrt(2.0 * math.pi))
    for start in range(0, grid.size, CHUNK):
        distance = (grid[start:start + CHUNK, None] - logs[None, :]) / bandwidth
        result[start:start + CHUNK] = numpy.exp(-0.5 * distance * distance).sum(axis=1) * scale
    return result


def sign_changes(grid: numpy.ndarray, difference: numpy.ndarray) -> list[float]:
    roots = []
    signs = numpy.sign(difference)
    nonzero = numpy.flatnonzero(signs)
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if signs[left] == signs[right]:
            continue

        # Interpolate between neighbours, or take the middle of the exact zeros between them
        if right == left + 1:
            step = difference[left] / (difference[left] - difference[right])
            roots.append(float(grid[left] + (grid[right] - grid[left]) * step))
        else:
            roots.append(float(0.5 * (grid[left + 1] + grid[right - 1])))
    return roots


def crossing(first, second, points: int = GRID_POINTS) -> Crossing:
    first = sample_array(first, "first sample set")
    second = sample_array(second, "second sample set")
    check_count(points, "grid point count", 3)
    for array, what in ((first, "first sample set"), (second, "second sample set")):
        if (array <= 0.0).any():
            raise StatisticsError(f"{what} holds a value of zero or less, which has no logarithm")

    first_logs = numpy.log(first)
    second_logs = numpy.log(second)

    # Order the two states by median
    first_median = float(numpy.median(first))
    second_median = float(numpy.median(second))

    # Break a tie of medians on the mean log, so the order of arguments does not matter
    first_key = (first_median, float(first_logs.mean()))
    second_key = (second_median, float(second_logs.mean()))
    first_is_low = first_key <= second_key
    low, high = (first, second) if first_is_low else (second, first)
    low_median, high_median = (first_median, second_median) if first_is_low else (second_median, first_median)

    # Check the bandwidths before the ranges, so a flat set is refused either way
    for logs, what in ((first_logs, "first sample set"), (second_logs, "second sample set")):
        if not float(logs.std(ddof=1)) > 0.0:
            raise StatisticsError(f"{what} has no spread, so its density has zero bandwidth")

    # Compare the ranges before taking logs, which can merge two neighbouring values
    bottom = max(first.min(), second.min())
    top = min(first.max(), second.max())
    if bottom > top:
        return Crossing(False, 0, None, (), low_median, high_median, None, None, first_is_low)

    # Evaluate touching ranges at their one shared point
    bottom, top = math.log(bottom), math.log(top)
    grid = numpy.linspace(bottom, top, points) if top > bottom else numpy.array([bottom])
    difference = density(first_logs, grid) - density(second_logs, grid)
    roots = sign_changes(grid, difference)
    if not roots:
        return Crossing(True, 0, None, (), low_median, high_median, None, None, first_is_low)

    # Report the root nearest the middle of the log medians, the lower one on a tie
    middle = 0.5 * (math.log(low_median) + math.log(high_median))
    nearest = min(roots, key=lambda root: (abs(root - middle), root))
    value = math.exp(nearest)
    edge = value * (1.0 + AT_CROSSING)
    return Crossing(
        overlap=True,
        count=len(roots),
        value=value,
        crossings=tuple(math.exp(root) for root in roots),
        low_median=low_median,
        high_median=high_median,
        fraction_low=float((low <= edge).mean()),
        fraction_high=float((high > edge).mean()),
        first_is_low=first_is_low,
    )
