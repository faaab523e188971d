# Preparation transient write waveforms

import re

import pytest

from jolk import kit, leakage, netlist, ngspice, states
from jolk.ngspice import SimulationError

# Write sequence of the preparation transient (ns)
CLOCK_EDGES = ((4.0, 1), (8.0, 0), (12.0, 1))
RELEASE = 1.0
RISE = 0.1
CLOCK_MOVE = 16.0
DATA_MOVE = 18.0
STOP = 22.0

# What each input does while the pattern is written
WRITE = {
    "dfrtp_4": {"RESET_B": "release", "CLK": "clock", "D": "IQ"},
    "dlclkp_2": {"CLK": "clock", "GATE": "M0"},
}


class Rendered(Exception):
    pass


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    library = netlist.read_library(kit.cell_spice())
    for cell in WRITE:
        flat = netlist.flatten(netlist.full_name(cell), library)
        netlist.write_flat(flat, folder / f"{cell}.sp", "flat cell for test_prepare")
    return folder


def preparation_deck(netlists, tmp_path, monkeypatch, cell, corner, patch=None):
    """The rendered preparation deck, taken before ngspice would run it."""
    decks = []

    def simulate(deck, run_dir, cache_dir):
        decks.append(deck)
        raise Rendered

    monkeypatch.setattr(ngspice, "simulate", simulate)
    if patch:
        patch(monkeypatch)
    job = leakage.Job(cell, corner, netlists / f"{cell}.sp", tmp_path / "run", tmp_path / "cache")
    with pytest.raises(Rendered):
        leakage.prepare(job)
    return decks[0]


def sources(deck: str) -> dict:
    """PWL points of every input source, keyed by pin and copy index."""
    found = {}
    for match in re.finditer(r"^v(\w+)_p(\d+) \1_p\2 0 pwl\((.*)\)$", deck, re.M):
        words = match.group(3).split()
        points = [(float(time.removesuffix("n")), float(level)) for time, level in zip(words[::2], words[1::2])]
        found[(match.group(1), int(match.group(2)))] = points
    return found


def level_at(points, time: float) -> float:
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def expected(kind: str, pattern: dict, level: int, vdd: float):
    if kind == "clock":
        points, previous = [(0.0, 0.0)], 0
        for edge, after in CLOCK_EDGES:
            points += [(edge, vdd * previous), (edge + RISE, vdd * after)]
            previous = after
        return points + [(CLOCK_MOVE, vdd), (CLOCK_MOVE + RISE, vdd * level)]
    if kind == "release":
        return [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + RISE, vdd), (DATA_MOVE, vdd), (DATA_MOVE + RISE, vdd * level)]
    return [(0.0, vdd * pattern[kind]), (DATA_MOVE, vdd * pattern[kind]), (DATA_MOVE + RISE, vdd * level)]


def compare_waves(found, wanted, label):
    times = sorted({time for time, _ in found + wanted} | {step / 100.0 for step in range(int(STOP * 100) + 1)})
    for time in times:
        got, want = level_at(found, time), level_at(wanted, time)
        assert got == pytest.approx(want, abs=1e-9), f"{label} at {time:g} ns: {got:g} V, not {want:g} V"


# Waveforms against the write sequence

@pytest.mark.parametrize("cell", sorted(WRITE))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_write_waveforms(netlists, tmp_path, monkeypatch, cell, corner):
    vdd = kit.CORNERS[corner].vdd
    deck = preparation_deck(netlists, tmp_path, monkeypatch, cell, corner)
    found = sources(deck)
    table = states.states(cell)
    assert len(found) == len(table) * len(WRITE[cell])
    print(f"{cell} at {corner}: {len(table)} copies, {len(found)} write waveforms")

    for index, state in enumerate(table):
        for pin, kind in WRITE[cell].items():
            label = f"{cell} {state.when} {pin}"
            compare_waves(found[(pin, index)], expected(kind, state.stored, state.inputs[pin], vdd), label)
    assert re.search(rf"^tran 10p {STOP:g}n$", deck, re.M)


@pytest.mark.parametrize("cell", sorted(WRITE))
def test_clock_swings_rail_to_rail_at_its_edges(netlists, tmp_path, monkeypatch, cell):
    deck = preparation_deck(netlists, tmp_path, monkeypatch, cell, "tt")
    for (pin, index), points in sources(deck).items():
        if WRITE[cell][pin] != "clock":
            continue
        for edge, after in CLOCK_EDGES:
            before = level_at(points, edge)
            print(f"{cell} copy {index} {pin}: {before:g} V at {edge:g} ns, "
                  f"{level_at(points, edge + RISE):g} V at {edge + RISE:g} ns")
            assert before == pytest.approx(1.8 * (1 - after), abs=1e-9)
            assert level_at(points, edge + RISE) == pytest.approx(1.8 * after, abs=1e-9)
            assert level_at(points, edge - 1.0) == pytest.approx(before, abs=1e-9)


def test_reset_released_before_first_clock_edge(netlists, tmp_path, monkeypatch):
    deck = preparation_deck(netlists, tmp_path, monkeypatch, "dfrtp_4", "tt")
    for (pin, index), points in sources(deck).items():
        if pin != "RESET_B":
            continue
        assert level_at(points, RELEASE) == pytest.approx(0.0, abs=1e-9)
        assert level_at(points, RELEASE + RISE) == pytest.approx(1.8, abs=1e-9)
        assert level_at(points, CLOCK_EDGES[0][0]) == pytest.approx(1.8, abs=1e-9)
        assert level_at(points, CLOCK_EDGES[-1][0] + RISE) == pytest.approx(1.8, abs=1e-9)


# Faults the comparison must see

def clock_from_one_volt(monkeypatch):
    # the write clock starts from 1.0 V, so it toggles between 0.8 and 1.0 V
    original = leakage.write_wave

    def wave(kind, pattern, vdd):
        if kind != "clock":
            return original(kind, pattern, vdd)
        points, level = [(0.0, 0.0)], 1.0
        for edge in leakage.CLOCK_EDGES_NS:
            points += [(edge, level), (edge + leakage.RISE_NS, vdd - level)]
            level = vdd - level
        return points

    monkeypatch.setattr(leakage, "write_wave", wave)


def release_late(monkeypatch):
    monkeypatch.setattr(leakage, "RELEASE_NS", 5.0)


def data_moved_early(monkeypatch):
    monkeypatch.setattr(leakage, "DATA_MOVE_NS", 10.0)


@pytest.mark.parametrize("patch, pin", [(release_late, "RESET_B"), (data_moved_early, "D")])
def test_wrong_waveform_is_seen(netlists, tmp_path, monkeypatch, patch, pin):
    deck = preparation_deck(netlists, tmp_path, monkeypatch, "dfrtp_4", "tt", patch)
    found = sources(deck)
    state = states.states("dfrtp_4")[5]
    wanted = expected(WRITE["dfrtp_4"][pin], state.stored, state.inputs[pin], 1.8)
    with pytest.raises(AssertionError) as error:
        compare_waves(found[(pin, 5)], wanted, f"{state.when} {pin}")
    print(error.value)


def test_clock_off_the_rails_is_refused(netlists, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", lambda *args: pytest.fail("the deck reached ngspice"))
    clock_from_one_volt(monkeypatch)
    job = leakage.Job("dfrtp_4", "tt", netlists / "dfrtp_4.sp", tmp_path / "run", tmp_path / "cache")
    with pytest.raises(SimulationError, match="write wave 'clock' .* leaves the rails") as error:
        leakage.prepare(job)
    print(error.value)


# Fixed-level inputs

@pytest.mark.parametrize("kind", [0, 1])
@pytest.mark.parametrize("level", [0, 1])
def test_fixed_level_input_waveform(kind, level):
    wave = leakage.settle_wave(kind, {"IQ": 1 - kind}, level, 1.8)
    wanted = [(0.0, 1.8 * kind), (DATA_MOVE, 1.8 * kind), (DATA_MOVE + RISE, 1.8 * level)]
    print(f"fixed level {kind} moved to {level}: {wave}")
    compare_waves(wave, wanted, f"fixed level {kind} moved to {level}")


@pytest.mark.parametrize("kind, pattern, level", [("IQ", {"IQ": 2}, 1), ("IQ", {"IQ": 1}, 2), (0.5, {}, 0)])
def test_write_level_off_the_rails_fails(kind, pattern, level):
    # the replay bench refuses such levels, and a preparation source at 2 x VDD would be just as wrong
    with pytest.raises(SimulationError, match="leaves the rails"):
        wave = leakage.settle_wave(kind, pattern, level, 1.8)
        print(f"{kind} with {pattern} moved to {level}: {wave}")


# Copies in the preparation deck

@pytest.mark.parametrize("cell", sorted(WRITE))
def test_copies_share_rails_and_own_pins(netlists, tmp_path, monkeypatch, cell):
    deck = preparation_deck(netlists, tmp_path, monkeypatch, cell, "tt")
    ports = leakage.load_cell(netlists / f"{cell}.sp", cell).ports
    instances = re.findall(r"^xp(\d+) (.*) (\S+)$", deck, re.M)
    assert len(instances) == len(states.states(cell))
    for index, nets, name in instances:
        wanted = [port if port in leakage.RAILS else f"{port}_p{index}" for port in ports]
        print(f"{cell} copy {index}: {nets}")
        assert nets.split() == wanted
        assert name == netlist.full_name(cell)


@pytest.mark.parametrize("cell", sorted(WRITE))
def test_write_levels_exact_at_ff(netlists, tmp_path, monkeypatch, cell):
    deck = preparation_deck(netlists, tmp_path, monkeypatch, cell, "ff")
    for (pin, index), points in sources(deck).items():
        levels = sorted({level for _, level in points})
        print(f"{cell} copy {index} {pin}: levels {levels}")
        assert all(level == 0.0 or level == 1.95 for level in levels)


def test_preparation_at_25C(netlists, tmp_path, monkeypatch):
    deck = preparation_deck(netlists, tmp_path, monkeypatch, "dfrtp_4", "tt")
    temp = re.search(r"^\.temp (\S+)$", deck, re.M)
    print(f"preparation deck .temp {temp.group(1)}")
    assert float(temp.group(1)) == 25.0
