# Sleep state ranking

import math

TIE_SHARE = 0.02
TIE_FLOOR_A = 1e-12

# Powers such as 100 and 98 pW sit exactly on the bound in decimal but not in binary,
# so the comparison allows for the rounding of the last bits
ROUNDING = 1e-9


class RankError(ValueError):
    pass


def check_vdd(vdd: float) -> None:
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0.0:
        raise RankError(f"supply {vdd!r} V is not a positive finite voltage")


def check_table(powers: dict[str, float], what: str = "power table") -> None:
    if not powers:
        raise RankError(f"{what} holds no states")
    for name, power in powers.items():
        if isinstance(power, bool) or not isinstance(power, (int, float)):
            raise RankError(f"{what}: {name} has power {power!r}, not a number")
        if not math.isfinite(power) or power < 0.0:
            raise RankError(f"{what}: {name} has power {power!r} W, not a finite value of zero or more")


def tie_bound(first: float, second: float, vdd: float) -> float:
    check_vdd(vdd)
    if not (math.isfinite(first) and math.isfinite(second)):
        raise RankError(f"cannot compare {first!r} W with {second!r} W")
    return max(TIE_SHARE * max(abs(first), abs(second)), TIE_FLOOR_A * vdd)


def tied(first: float, second: float, vdd: float) -> bool:
    return abs(first - second) <= tie_bound(first, second, vdd) * (1.0 + ROUNDING)


def lowest(powers: dict[str, float], vdd: float) -> list[str]:
    check_table(powers)
    check_vdd(vdd)

    # Take the least, then every state within a tie of it
    least = min(powers.values())
    names = [name for name in powers if tied(powers[name], least, vdd)]
    return sorted(names, key=lambda name: (powers[name], name))


def highest(powers: dict[str, float], vdd: float) -> list[str]:
    check_table(powers)
    check_vdd(vdd)

    # Take the greatest, then every state within a tie of it
    greatest = max(powers.values())
    names = [name for name in powers if tied(powers[name], greatest, vdd)]
    return sorted(names, key=lambda name: (-powers[name], name))


def flips(cold: dict[str, float], hot: dict[str, float], vdd: float) -> dict[str, bool]:
    check_table(cold, "cold power table")
    check_table(hot, "hot power table")
    if set(cold) != set(hot):
        only_cold = sorted(set(cold) - set(hot))
        only_hot = sorted(set(hot) - set(cold))
        raise RankError(f"cold and hot tables hold different states (cold only {only_cold}, hot only {only_hot})")

    # Flag a flip only when the tied sets share no state
    return {
        "lowest": set(lowest(cold, vdd)).isdisjoint(lowest(hot, vdd)),
        "highest": set(highest(cold, vdd)).isdisjoint(highest(hot, vdd)),
    }
