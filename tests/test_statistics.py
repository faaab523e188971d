# Monte Carlo statistics tests

import math
import re
from statistics import NormalDist

import numpy
import pytest

from jolk.statistics import StatisticsError, crossing, summarise

PICO = 1e-12


def log_normal(median: float, sigma: float, count: int) -> numpy.ndarray:
    """Deterministic log-normal sample at the mid-points of count equal quantile bins."""
    unit = NormalDist()
    scores = numpy.array([unit.inv_cdf((index + 0.5) / count) for index in range(count)])
    return median * numpy.exp(sigma * scores)


def normal_crossings(first: tuple[float, float], second: tuple[float, float]) -> list[float]:
    """Meeting points of two log-normal densities given as (median, log sigma), ascending."""
    (median1, sigma1), (median2, sigma2) = first, second
    mean1, mean2 = math.log(median1), math.log(median2)
    a = 0.5 / sigma1**2 - 0.5 / sigma2**2
    b = mean2 / sigma2**2 - mean1 / sigma1**2
    c = 0.5 * mean1**2 / sigma1**2 - 0.5 * mean2**2 / sigma2**2 + math.log(sigma1 / sigma2)
    root = math.sqrt(b * b - 4.0 * a * c)
    return sorted(math.exp((-b + sign * root) / (2.0 * a)) for sign in (-1.0, 1.0))


def smoothed(sample: numpy.ndarray) -> float:
    """Log sigma of a sample's kernel estimate, its own SD widened by Scott's bandwidth."""
    sd = numpy.log(sample).std(ddof=1)
    return float(sd * math.sqrt(1.0 + sample.size ** -0.4))


def assert_swapped(forward, backward) -> None:
    assert backward.value == forward.value
    assert backward.crossings == forward.crossings
    assert backward.count == forward.count
    assert backward.first_is_low is not forward.first_is_low
    assert (backward.low_median, backward.high_median) == (forward.low_median, forward.high_median)
    assert (backward.fraction_low, backward.fraction_high) == (forward.fraction_low, forward.fraction_high)


# Sets used by several tests
NARROW = log_normal(99.7 * PICO, 0.03, 2000)
WIDE = log_normal(100.1 * PICO, 0.10, 2000)
CENTRE = 100.0 * PICO


def mirrored(sample: numpy.ndarray) -> numpy.ndarray:
    return CENTRE * CENTRE / sample


# Mean, SD and U by hand

def test_hand_calculation():
    summary = summarise([1.0 * PICO, 2.0 * PICO, 3.0 * PICO, 4.0 * PICO])
    print(f"U {summary.u!r}, interval {summary.u_interval}")
    assert summary.samples == 4
    assert summary.mean == pytest.approx(2.5 * PICO, rel=1e-12)
    assert summary.sd == pytest.approx(math.sqrt(5.0 / 3.0) * PICO, rel=1e-12)
    assert summary.u == pytest.approx(0.5163977794943222, rel=1e-12)


def test_bootstrap_intervals():
    values = log_normal(100.0 * PICO, 0.2, 50)
    summary = summarise(values)
    for point, (low, high) in ((summary.mean, summary.mean_interval),
                               (summary.sd, summary.sd_interval),
                               (summary.u, summary.u_interval)):
        assert low < point < high

    # Repeat exactly with one seed and move with another
    assert summarise(values) == summary
    other = summarise(values, seed=2)
    assert other.u == summary.u
    assert other.u_interval != summary.u_interval
    assert other.mean_interval != summary.mean_interval



def test_mean_interval_is_ninety_five_percent():
    # A 50% interval would be about 2.9 times narrower (1.96 / 0.674), and a 90% one 1.19 times
    values = numpy.random.default_rng(7).normal(100.0, 10.0, 400) * PICO
    summary = summarise(values)
    low, high = summary.mean_interval
    expected = 2.0 * 1.96 * summary.sd / math.sqrt(values.size)
    print(f"mean interval {(high - low) / PICO:.4f} pW wide, normal theory {expected / PICO:.4f} pW")
    assert (high - low) / expected == pytest.approx(1.0, abs=0.10)
    assert low < summary.mean < high
    assert (summary.mean - low) / (high - summary.mean) == pytest.approx(1.0, abs=0.25)

# One crossing between the medians

def test_one_crossing_between_medians():
    low = log_normal(100.0 * PICO, 0.15, 1000)
    high = log_normal(130.0 * PICO, 0.15, 1000)

    # Use an even grid, so the crossing at the geometric mean of the medians lies between two grid points
    points = 2000
    result = crossing(low, high, points)
    expected = math.sqrt(100.0 * 130.0) * PICO
    print(f"crossing {result.value / PICO:.6f} pW, expected {expected / PICO:.6f} pW")
    assert result.overlap and result.count == 1
    assert result.first_is_low
    assert result.low_median < result.value < result.high_median
    assert result.value == pytest.approx(expected, rel=1e-9)

    # Check that the nearest grid point is far further off than the tolerance
    grid = numpy.exp(numpy.linspace(math.log(high.min()), math.log(low.max()), points))
    assert numpy.abs(grid / expected - 1.0).min() > 1e-5

    # Check the shares against the normal distribution, within one quantile bin
    share = NormalDist().cdf(math.log(1.3) / 2.0 / 0.15)
    assert 0.5 < result.fraction_low < 1.0 and 0.5 < result.fraction_high < 1.0
    assert result.fraction_low == pytest.approx(share, abs=1e-3)
    assert result.fraction_high == pytest.approx(share, abs=1e-3)

    assert_swapped(result, crossing(high, low, points))


# A sample at the crossing

# Mirror image sets in log, whose densities meet at exactly 1.0. The low set is the reciprocal
# one, (e, 1, 1/e, 1/e^2), so three of its four samples lie at or below 1.0 and two of the four
# of (1/e, 1, e, e^2) lie above it.
SYMMETRIC = numpy.exp([-1.0, 0.0, 1.0, 2.0])


@pytest.mark.parametrize("points", [2001, 2000, 1000, 100])
def test_sample_at_crossing_counts_low(points):
    first, second = SYMMETRIC, 1.0 / SYMMETRIC
    result = crossing(first, second, points)
    print(f"{points} grid points: crossing {result.value!r}, fractions {result.fraction_low} low, "
          f"{result.fraction_high} high")
    assert result.count == 1
    assert not result.first_is_low
    assert result.value == pytest.approx(1.0, rel=1e-15, abs=0.0)
    assert result.fraction_low == 0.75
    assert result.fraction_high == 0.5

    backward = crossing(second, first, points)
    print(f"swapped: crossing {backward.value!r}, fractions {backward.fraction_low} low, "
          f"{backward.fraction_high} high")
    assert backward.first_is_low
    assert_swapped(result, backward)


# Move one sample of a mirrored pair to 1 + steps x 1e-12, the other set holding its reciprocal.
# The default grid puts the crossing at exactly 1.0, so one step lands on the edge of the low side.
PROBED = numpy.exp([-2.0, -1.0, -0.5, 1.0])


@pytest.mark.parametrize("steps, side, fractions", [
    (0, "low", (0.8, 0.6)),
    (1, "low", (0.8, 0.6)),
    (2, "low", (0.6, 0.6)),
    (0, "high", (0.8, 0.6)),
    (1, "high", (0.8, 0.6)),
    (2, "high", (0.8, 0.8)),
])
def test_sample_near_crossing(steps, side, fractions):
    probe = 1.0 + steps * 1e-12
    if side == "low":
        low = numpy.append(PROBED, probe)
        high = 1.0 / low
    else:
        low = numpy.append(PROBED, 1.0 / probe)
        high = numpy.append(1.0 / PROBED, probe)
    print(f"{probe!r} in the {side} set: expect {fractions[0]} low at or below, {fractions[1]} high above")
    for first, second in ((low, high), (high, low)):
        result = crossing(first, second)
        assert result.value == 1.0
        assert result.first_is_low is (first is low)
        assert (result.fraction_low, result.fraction_high) == fractions


# Disjoint ranges

def test_separated_sets():
    low = [1.0 * PICO, 2.0 * PICO, 3.0 * PICO]
    high = [5.0 * PICO, 6.0 * PICO, 7.0 * PICO]
    for first, second in ((low, high), (high, low)):
        result = crossing(first, second)
        assert not result.overlap
        assert result.count == 0 and result.crossings == ()
        assert result.value is None
        assert result.fraction_low is None and result.fraction_high is None
        assert result.low_median == 2.0 * PICO and result.high_median == 6.0 * PICO
    assert crossing(low, high).first_is_low and not crossing(high, low).first_is_low


# Curves that meet only outside the medians

def test_curves_meet_only_outside_the_medians():
    result = crossing(NARROW, WIDE)
    found = [value / PICO for value in result.crossings]
    print(f"crossings {found} pA, reported {result.value / PICO:.4f} pA")

    # Compare with the log-normal densities widened by each kernel, within 0.02 pA
    expected = normal_crossings((99.7 * PICO, smoothed(NARROW)), (100.1 * PICO, smoothed(WIDE)))
    assert result.count == 2
    assert result.crossings == pytest.approx(expected, abs=0.02 * PICO)
    assert result.crossings[0] < result.low_median and result.crossings[1] > result.high_median

    # Report the upper one, which is nearer the middle of the log medians
    middle = 0.5 * (math.log(result.low_median) + math.log(result.high_median))
    distances = [abs(math.log(value) - middle) for value in result.crossings]
    assert distances[1] < distances[0]
    assert result.value == result.crossings[1]
    assert result.fraction_low == pytest.approx(0.951, abs=1e-3)

    assert_swapped(result, crossing(WIDE, NARROW))


@pytest.mark.parametrize("index, quoted", [
    (0, 94.8),
    pytest.param(1, 104.4, marks=pytest.mark.xfail(strict=True, reason=(
        "the quoted 104.4 pA is not reproduced: the kernel estimates meet at 104.77 pA "
        "and the plain log-normal densities at 104.65 pA"))),
])
def test_quoted_crossings(index, quoted):
    # Hold the quoted figures to half a unit of their last digit and the grid error
    assert crossing(NARROW, WIDE).crossings[index] == pytest.approx(quoted * PICO, abs=0.06 * PICO)


@pytest.mark.parametrize("swap", [False, True], ids=["narrow first", "wide first"])
def test_nearer_crossing_below(swap):
    # Mirror both sets about 100 pA, so the lower crossing becomes the nearer one
    narrow, wide = mirrored(NARROW), mirrored(WIDE)
    result = crossing(wide, narrow) if swap else crossing(narrow, wide)
    reference = crossing(NARROW, WIDE)
    print(f"mirrored crossings {[value / PICO for value in result.crossings]} pA")
    assert result.count == 2
    assert result.crossings == pytest.approx([CENTRE * CENTRE / value for value in reversed(reference.crossings)],
                                             rel=1e-9)
    assert result.value == result.crossings[0]
    assert result.first_is_low is swap


# Limits

def test_sample_count_limit():
    with pytest.raises(StatisticsError, match="1 values"):
        summarise([1.0 * PICO])
    assert summarise([1.0 * PICO, 2.0 * PICO]).samples == 2

    with pytest.raises(StatisticsError, match="1 values"):
        crossing([1.0 * PICO], [1.0 * PICO, 2.0 * PICO])
    with pytest.raises(StatisticsError, match="1 values"):
        crossing([1.0 * PICO, 2.0 * PICO], [1.0 * PICO])
    assert crossing([1.0 * PICO, 2.0 * PICO], [1.5 * PICO, 2.5 * PICO]).overlap


def test_grid_and_resample_limits():
    low, high = [1.0 * PICO, 2.0 * PICO], [1.5 * PICO, 2.5 * PICO]
    with pytest.raises(StatisticsError, match="grid point count"):
        crossing(low, high, points=2)
    assert crossing(low, high, points=3).overlap

    with pytest.raises(StatisticsError, match="resample count"):
        summarise(low, resamples=0)
    assert summarise(low, resamples=1).samples == 2


def test_mean_limit():
    with pytest.raises(StatisticsError, match="not positive"):
        summarise([-1.0 * PICO, 1.0 * PICO])
    assert summarise([-1.0 * PICO, 1.5 * PICO, 2.5 * PICO]).mean > 0.0

    # Refuse a set whose resamples can average exactly zero (two of -1 pW and one of 2 pW)
    with pytest.raises(StatisticsError, match="resample has a mean of zero"):
        summarise([-1.0 * PICO, 1.5 * PICO, 2.0 * PICO])


@pytest.mark.parametrize("bad", [0.0, -0.0, -1.0 * PICO], ids=["zero", "minus zero", "negative"])
@pytest.mark.parametrize("position", ["first", "second"])
def test_no_logarithm(bad, position):
    spread = [bad, 1.0 * PICO, 2.0 * PICO, 3.0 * PICO]
    good = [1.5 * PICO, 2.5 * PICO, 3.5 * PICO]
    print(f"{bad!r} W in the {position} of two well-spread sets")
    message = re.escape(f"{position} sample set holds a value of zero or less, which has no logarithm")
    with pytest.raises(StatisticsError, match=message):
        crossing(spread, good) if position == "first" else crossing(good, spread)


@pytest.mark.parametrize("position", ["first", "second"])
def test_least_positive_value_has_a_logarithm(position):
    least = float(numpy.nextafter(0.0, 1.0))
    spread = [least, 1.0 * PICO, 2.0 * PICO, 3.0 * PICO]
    good = [1.5 * PICO, 2.5 * PICO, 3.5 * PICO]
    print(f"{least!r} W in the {position} set is taken")
    result = crossing(spread, good) if position == "first" else crossing(good, spread)
    assert result.overlap
    assert result.low_median == 1.5 * PICO


def test_zero_spread():
    with pytest.raises(StatisticsError, match="no spread"):
        crossing([2.0 * PICO, 2.0 * PICO], [1.0 * PICO, 3.0 * PICO])
    with pytest.raises(StatisticsError, match="no spread"):
        crossing([1.0 * PICO, 3.0 * PICO], [5.0 * PICO, 5.0 * PICO])


def test_touching_and_just_apart():
    low = [1.0 * PICO, 2.0 * PICO, 3.0 * PICO, 4.0 * PICO]
    touching = [4.0 * PICO, 5.0 * PICO, 6.0 * PICO, 7.0 * PICO]

    # Count ranges sharing one point as overlapping, with no crossing unless the densities are equal there
    for first, second in ((low, touching), (touching, low)):
        result = crossing(first, second)
        assert result.overlap
        assert result.count == 0 and result.value is None

    apart = [float(numpy.nextafter(4.0 * PICO, 1.0))] + touching[1:]
    for first, second in ((low, apart), (apart, low)):
        assert not crossing(first, second).overlap


# Missing or garbled input

GARBLED = [
    pytest.param([1.0 * PICO, math.nan], id="nan"),
    pytest.param([1.0 * PICO, math.inf], id="inf"),
    pytest.param([-math.inf, 1.0 * PICO], id="minus inf"),
    pytest.param([], id="empty"),
    pytest.param(None, id="none"),
    pytest.param("1e-12 2e-12", id="string"),
    pytest.param(["1e-12", "2e-12"], id="strings"),
    pytest.param([1.0 * PICO, None], id="missing value"),
    pytest.param([[1.0 * PICO, 2.0 * PICO]], id="two dimensions"),
]


@pytest.mark.parametrize("values", GARBLED)
def test_garbled_summary(values):
    with pytest.raises(StatisticsError):
        summarise(values)


@pytest.mark.parametrize("values", GARBLED + [
    pytest.param([0.0, 1.0 * PICO, 2.0 * PICO], id="zero"),
    pytest.param([-1.0 * PICO, 1.0 * PICO, 2.0 * PICO], id="negative"),
])
def test_garbled_crossing(values):
    good = [1.0 * PICO, 2.0 * PICO, 3.0 * PICO]
    with pytest.raises(StatisticsError):
        crossing(values, good)
    with pytest.raises(StatisticsError):
        crossing(good, values)
