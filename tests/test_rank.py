# Sleep state ranking tests

import math

import pytest

from jolk import kit, rank
from jolk.rank import RankError

VDD = kit.CORNERS["tt"].vdd
PICO = 1e-12


def pico(values: dict) -> dict:
    return {name: value * PICO for name, value in values.items()}


def reversed_order(values: dict) -> dict:
    return dict(reversed(list(values.items())))


ORDERS = pytest.mark.parametrize("order", [dict, reversed_order], ids=["listed", "reversed"])


# Least and greatest of unequal powers

@ORDERS
def test_lowest_of_unequal_powers(order):
    powers = order(pico({"A": 30.0, "B": 10.0, "C": 20.0}))
    print(f"lowest of {list(powers)}: {rank.lowest(powers, VDD)}")
    assert rank.lowest(powers, VDD) == ["B"]


@ORDERS
def test_highest_of_unequal_powers(order):
    powers = order(pico({"A": 30.0, "B": 10.0, "C": 20.0}))
    print(f"highest of {list(powers)}: {rank.highest(powers, VDD)}")
    assert rank.highest(powers, VDD) == ["A"]


@ORDERS
def test_two_unequal_states(order):
    powers = order(pico({"Q": 425.5, "!Q": 374.9}))
    assert rank.lowest(powers, VDD) == ["!Q"]
    assert rank.highest(powers, VDD) == ["Q"]


# Tie bound on the 2% side and the 1 pA side

def test_tie_bound_values():
    assert rank.tie_bound(100.0 * PICO, 150.0 * PICO, VDD) == pytest.approx(3.0 * PICO, rel=1e-12)
    assert rank.tie_bound(150.0 * PICO, 100.0 * PICO, VDD) == pytest.approx(3.0 * PICO, rel=1e-12)
    assert rank.tie_bound(10.0 * PICO, 11.0 * PICO, VDD) == pytest.approx(1.8 * PICO, rel=1e-12)
    assert rank.tie_bound(10.0 * PICO, 11.0 * PICO, 1.6) == pytest.approx(1.6 * PICO, rel=1e-12)


# Just inside and just outside each side: 2% of 102.04 pW is 2.0408 pW, and 1 pA at 1.8 V is 1.8 pW
@pytest.mark.parametrize("first, second, expected", [
    (100.0, 102.04, True),
    (100.0, 102.05, False),
    (10.0, 11.79, True),
    (10.0, 11.81, False),
], ids=["share_inside", "share_outside", "floor_inside", "floor_outside"])
def test_tie_at_bound(first, second, expected):
    print(f"{first} pW against {second} pW: tied {expected}")
    assert rank.tied(first * PICO, second * PICO, VDD) is expected
    assert rank.tied(second * PICO, first * PICO, VDD) is expected


# Exactly on the bound in decimal: 2% of 100 pW, and 1 pA at 1.8 V, and 1e-7 of the bound past it
@pytest.mark.parametrize("first, second, expected", [
    (100.0, 98.0, True),
    (1000.0, 980.0, True),
    (10.0, 11.8, True),
    (3.0, 4.8, True),
    (100.0, 97.9999998, False),
    (10.0, 11.80000018, False),
], ids=["share_100", "share_1000", "floor_10", "floor_3", "share_past", "floor_past"])
def test_tie_exactly_at_bound(first, second, expected):
    print(f"{first} pW against {second} pW: tied {expected}")
    assert rank.tied(first * PICO, second * PICO, VDD) is expected
    assert rank.tied(second * PICO, first * PICO, VDD) is expected


def test_floor_follows_supply():
    assert rank.tied(10.0 * PICO, 11.59 * PICO, 1.6)
    assert not rank.tied(10.0 * PICO, 11.61 * PICO, 1.6)


# Ties named together

@ORDERS
@pytest.mark.parametrize("second, expected", [
    (102.04, ["A", "B"]),
    (102.05, ["A"]),
], ids=["share_inside", "share_outside"])
def test_lowest_with_share_tie(order, second, expected):
    powers = order(pico({"A": 100.0, "B": second, "C": 150.0}))
    print(f"lowest of {powers}: {rank.lowest(powers, VDD)}")
    assert rank.lowest(powers, VDD) == expected


@ORDERS
@pytest.mark.parametrize("second, expected", [
    (11.79, ["A", "B"]),
    (11.81, ["A"]),
], ids=["floor_inside", "floor_outside"])
def test_lowest_with_floor_tie(order, second, expected):
    powers = order(pico({"A": 10.0, "B": second, "C": 30.0}))
    assert rank.lowest(powers, VDD) == expected


@ORDERS
@pytest.mark.parametrize("first, expected", [
    (98.01, ["B", "A"]),
    (97.99, ["B"]),
], ids=["share_inside", "share_outside"])
def test_highest_with_share_tie(order, first, expected):
    powers = order(pico({"A": first, "B": 100.0, "C": 40.0}))
    print(f"highest of {powers}: {rank.highest(powers, VDD)}")
    assert rank.highest(powers, VDD) == expected


@ORDERS
@pytest.mark.parametrize("first, expected", [
    (8.21, ["B", "A"]),
    (8.19, ["B"]),
], ids=["floor_inside", "floor_outside"])
def test_highest_with_floor_tie(order, first, expected):
    powers = order(pico({"A": first, "B": 10.0, "C": 2.0}))
    assert rank.highest(powers, VDD) == expected


@ORDERS
def test_equal_powers_ordered_by_name(order):
    powers = order(pico({"C": 50.0, "B": 20.0, "A": 20.0}))
    assert rank.lowest(powers, VDD) == ["A", "B"]
    assert rank.highest(powers, VDD) == ["C"]


# Flips between 25 and 125 C

COLD = pico({"A": 10.0, "B": 20.0, "C": 30.0})


@ORDERS
@pytest.mark.parametrize("hot, expected", [
    (pico({"A": 300.0, "B": 200.0, "C": 400.0}), {"lowest": True, "highest": False}),
    (pico({"A": 100.0, "B": 400.0, "C": 300.0}), {"lowest": False, "highest": True}),
    (pico({"A": 100.0, "B": 200.0, "C": 300.0}), {"lowest": False, "highest": False}),
    (pico({"A": 400.0, "B": 300.0, "C": 100.0}), {"lowest": True, "highest": True}),
], ids=["lowest", "highest", "neither", "both"])
def test_flips(order, hot, expected):
    print(f"cold {COLD}, hot {hot}: {rank.flips(order(COLD), order(hot), VDD)}")
    assert rank.flips(order(COLD), order(hot), VDD) == expected

    # Swap the temperatures to flip the other way
    assert rank.flips(order(hot), order(COLD), VDD) == expected


@pytest.mark.parametrize("second, flipped", [
    (11.79, False),
    (11.81, True),
], ids=["tied_cold", "untied_cold"])
def test_flip_against_tie(second, flipped):
    cold = pico({"A": 10.0, "B": second, "C": 30.0})
    hot = pico({"A": 300.0, "B": 200.0, "C": 400.0})
    print(f"cold lowest {rank.lowest(cold, VDD)}, hot lowest {rank.lowest(hot, VDD)}")
    assert rank.flips(cold, hot, VDD)["lowest"] is flipped
    assert rank.flips(hot, cold, VDD)["lowest"] is flipped


def test_chained_tie_is_no_flip():
    # B ties the lowest at both temperatures, so one state serves a cold and a hot sleep
    # although A and C trade places
    cold = pico({"A": 100.0, "B": 101.9, "C": 103.8})
    hot = pico({"A": 103.8, "B": 101.9, "C": 100.0})
    print(f"cold lowest {rank.lowest(cold, VDD)}, hot lowest {rank.lowest(hot, VDD)}")
    assert rank.lowest(cold, VDD) == ["A", "B"] and rank.lowest(hot, VDD) == ["C", "B"]
    assert rank.flips(cold, hot, VDD) == {"lowest": False, "highest": False}


# Refused inputs

@pytest.mark.parametrize("chooser", [rank.lowest, rank.highest], ids=["lowest", "highest"])
@pytest.mark.parametrize("powers", [
    {},
    {"A": 1e-11, "B": math.nan},
    {"A": 1e-11, "B": math.inf},
    {"A": 1e-11, "B": -1e-13},
    {"A": 1e-11, "B": "1e-11"},
    {"A": 1e-11, "B": None},
], ids=["empty", "nan", "inf", "negative", "text", "none"])
def test_chooser_refuses(chooser, powers):
    with pytest.raises(RankError):
        chooser(powers, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan, math.inf])
def test_chooser_refuses_supply(vdd):
    with pytest.raises(RankError):
        rank.lowest(COLD, vdd)
    with pytest.raises(RankError):
        rank.tie_bound(1e-11, 2e-11, vdd)


def test_tie_bound_refuses_nan():
    with pytest.raises(RankError):
        rank.tied(1e-11, math.nan, VDD)


@pytest.mark.parametrize("cold, hot", [
    ({}, COLD),
    (COLD, {}),
    (COLD, pico({"A": 300.0, "B": 200.0})),
    (COLD, pico({"A": 300.0, "B": 200.0, "C": 400.0, "D": 500.0})),
    (COLD, pico({"A": 300.0, "B": 200.0, "D": 400.0})),
    (COLD, pico({"A": 300.0, "B": -200.0, "C": 400.0})),
    ({"A": math.nan, "B": 2e-11, "C": 3e-11}, COLD),
], ids=["empty_cold", "empty_hot", "fewer_hot", "more_hot", "other_hot", "negative_hot", "nan_cold"])
def test_flips_refuses(cold, hot):
    with pytest.raises(RankError) as error:
        rank.flips(cold, hot, VDD)
    print(f"refused: {error.value}")


def test_rank_error_is_value_error():
    assert issubclass(RankError, ValueError)
