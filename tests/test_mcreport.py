# Monte Carlo report tests

import random

import numpy
import pytest

from jolk import bank, devices, kit, leakage, mcreport, montecarlo, states
from jolk.bank import BankState
from jolk.mcreport import ReportError
from jolk.ngspice import SimulationError
from jolk.report import PAPER_NOTE

VDD = kit.CORNERS["tt"].vdd
TEMPS = (25.0, 125.0)
PICO = 1e-12

# The two cheapest states of the synthetic bank share the bit state of RESET_B high with D and Q low
FIRST = BankState(0, 0, 0, 1, 0, 0)
SECOND = BankState(1, 0, 0, 1, 0, 0)
LOW_BITS = FIRST.bit_state().when


# Synthetic raw samples

def cell_states(instance):
    return sorted({montecarlo.instance_state(instance, state) for state in bank.bank_states()})


def source_voltages(instance, when, vdd=VDD):
    """Every source of the instance at the level of its rail, pin or held node in the cell state."""
    cell = bank.GATE_CELL if instance == "gate" else bank.BIT_CELL
    state = next(state for state in states.states(cell) if state.when == when)
    nodes = states.node_levels(cell, state)
    levels = {rail: leakage.rail_level(rail, vdd) for rail in leakage.RAILS}
    levels.update({pin: vdd * level for pin, level in state.inputs.items()})
    levels.update({f"hold_{role}": vdd * nodes[node] for role, node in bank.HOLD_NODES[cell]})
    return {source: levels[source] for source in montecarlo.instance_sources(instance)}


def raw_row(sample, instance, when, temp, watts, vdd=VDD):
    # Book the whole power on VPWR and leave the other sources at zero current
    sources = {source: (0.0, voltage) for source, voltage in source_voltages(instance, when, vdd).items()}
    sources["VPWR"] = (watts / vdd, vdd)
    return {"sample": sample, "seed": montecarlo.seed(sample), "instance": instance, "state": when, "temp": temp,
            "sources": sources}


def raw_rows(samples, temps, power, vdd=VDD):
    """A row of every instance in every cell state that the bank states use, with power(sample, instance, when, temp)."""
    rows = []
    for sample in samples:
        for temp in temps:
            for instance in bank.INSTANCES:
                for when in cell_states(instance):
                    rows.append(raw_row(sample, instance, when, temp, power(sample, instance, when, temp), vdd))
    return rows


def write_raw(tmp_path, name, samples, temps, power, process="tt"):
    """Raw samples of a process, whose sources sit at that process's supply."""
    path = tmp_path / f"{name}.csv"
    montecarlo.write_raw(raw_rows(samples, temps, power, kit.CORNERS[process].vdd), path)
    return path


def pair_power(first_gate, second_gate):
    """Gate powers by sample for FIRST and SECOND (pW at 25 C), every other gate and bit state far above."""
    def power(sample, instance, when, temp):
        scale = PICO * (1.0 if temp == 25.0 else 3.0)
        if instance != "gate":
            return scale * (10.0 if when == LOW_BITS else 100.0)
        if when == FIRST.gate_state().when:
            return scale * first_gate[sample]
        if when == SECOND.gate_state().when:
            return scale * second_gate[sample]
        return scale * 500.0
    return power


def hand_power(sample, instance, when, temp):
    # FIRST takes gate 20, 40, 60 pW and bits 10, 20, 30 pW, so the bank 100, 200, 300 pW
    if instance == "gate":
        base = 20.0 if when == FIRST.gate_state().when else 200.0 + 10.0 * len(when)
    else:
        base = 10.0 if when == LOW_BITS else 50.0 + len(when)
    return PICO * base * (sample + 1) * (1.0 if temp == 25.0 else 4.0)


# Statistics table

def test_statistics_round_trip(tmp_path):
    print("write_statistics then read_statistics gives back every summary")
    raw = write_raw(tmp_path, "tt", range(3), TEMPS, hand_power)
    out = tmp_path / "stats" / "tt_statistics.csv"
    assert mcreport.write_statistics(raw, out) == 36 * 2

    table = mcreport.read_statistics(out)
    expected = mcreport.summaries(montecarlo.compose(montecarlo.read_raw(raw)))
    assert set(table) == set(expected)
    for key, summary in expected.items():
        entry = table[key]
        assert entry["samples"] == 3
        assert entry["mean_W"] == summary.mean
        assert entry["sd_W"] == summary.sd
        assert entry["u"] == summary.u
        assert (entry["u_low"], entry["u_high"]) == summary.u_interval
        assert (entry["mean_low_W"], entry["mean_high_W"]) == summary.mean_interval
        assert (entry["sd_low_W"], entry["sd_high_W"]) == summary.sd_interval


def test_statistics_hand_calculation(tmp_path):
    print(f"{FIRST.label} at 25 C: mean 200 pW, SD 100 pW, U 0.5")
    raw = write_raw(tmp_path, "tt", range(3), TEMPS, hand_power)
    out = tmp_path / "tt_statistics.csv"
    mcreport.write_statistics(raw, out)
    entry = mcreport.read_statistics(out)[(FIRST.label, 25.0)]

    # Bank = gate + 8 bits = 20 + 80, 40 + 160, 60 + 240 = 100, 200, 300 pW
    # mean = 600 / 3 = 200 pW
    # SD = sqrt(((100 - 200)^2 + 0 + (300 - 200)^2) / (3 - 1)) = sqrt(20000 / 2) = 100 pW
    # U = 100 / 200 = 0.5
    assert entry["samples"] == 3
    assert entry["mean_W"] == pytest.approx(200.0 * PICO, rel=1e-12)
    assert entry["sd_W"] == pytest.approx(100.0 * PICO, rel=1e-12)
    assert entry["u"] == pytest.approx(0.5, rel=1e-12)

    # Scale by 4 at 125 C, which leaves U alone
    hot = mcreport.read_statistics(out)[(FIRST.label, 125.0)]
    assert hot["mean_W"] == pytest.approx(800.0 * PICO, rel=1e-12)
    assert hot["u"] == pytest.approx(0.5, rel=1e-12)


@pytest.fixture
def statistics_text(tmp_path):
    raw = write_raw(tmp_path, "tt", range(3), TEMPS, hand_power)
    out = tmp_path / "good.csv"
    mcreport.write_statistics(raw, out)
    return out.read_text().splitlines()


def garble(lines):
    fields = lines[1].split(",")
    fields[3] = "2.0e-1O"
    return [lines[0], ",".join(fields)] + lines[2:]


def short_row(lines):
    return [lines[0], lines[1].rsplit(",", 1)[0]] + lines[2:]


def long_row(lines):
    return [lines[0], lines[1] + ",1.0"] + lines[2:]


def duplicate(lines):
    return lines + [lines[1]]


def same_key_other_spelling(lines):
    fields = lines[1].split(",")
    fields[1] = f"{float(fields[1]):.1f}"
    return lines + [",".join(fields)]


def unknown_state(lines):
    # CLK low with the latch against EN is not a bank state
    fields = lines[1].split(",")
    fields[0] = "!CLK&!EN&M0&RESET_B&D&!Q"
    return [lines[0], ",".join(fields)] + lines[2:]


def not_a_label(lines):
    fields = lines[1].split(",")
    fields[0] = "CLK&EN&M0&RESET_B&D&Q&GCLK"
    return [lines[0], ",".join(fields)] + lines[2:]


def wrong_header(lines):
    return [lines[0].replace("sd_W", "stdev_W")] + lines[1:]


def not_finite(lines):
    fields = lines[1].split(",")
    fields[5] = "nan"
    return [lines[0], ",".join(fields)] + lines[2:]


def whole_samples(lines):
    fields = lines[1].split(",")
    fields[2] = "3.5"
    return [lines[0], ",".join(fields)] + lines[2:]


def header_only(lines):
    return lines[:1]


@pytest.mark.parametrize("change", [garble, short_row, long_row, duplicate, same_key_other_spelling, unknown_state,
                                    not_a_label, wrong_header, not_finite, whole_samples, header_only])
def test_read_statistics_refuses(tmp_path, statistics_text, change):
    print(f"read_statistics refuses a table with {change.__name__.replace('_', ' ')}")
    path = tmp_path / "bad.csv"
    path.write_text("\n".join(change(statistics_text)) + "\n")
    with pytest.raises(ReportError):
        mcreport.read_statistics(path)


def test_read_statistics_refuses_missing_file(tmp_path):
    print("read_statistics refuses a missing table")
    with pytest.raises(ReportError, match="missing"):
        mcreport.read_statistics(tmp_path / "absent.csv")


# Best two

def sample_table(means, temp=25.0):
    # Three samples around each mean, so the mean is exactly the value given
    return {(state, temp): numpy.array([mean - 1.0, mean, mean + 1.0]) * PICO for state, mean in means.items()}


def test_best_two_lowest_first_in_dict():
    print("best_two with the lowest state first in the table")
    powers = sample_table({"A": 100.0, "B": 300.0, "C": 200.0, "D": 400.0})
    assert mcreport.best_two(powers, 25.0) == ["A", "C"]


def test_best_two_lowest_last_in_dict():
    print("best_two with the lowest state last in the table")
    powers = sample_table({"D": 400.0, "C": 200.0, "B": 300.0, "A": 100.0})
    assert mcreport.best_two(powers, 25.0) == ["A", "C"]


def test_best_two_second_before_first():
    print("best_two puts the lower of the two first whatever the table order")
    powers = sample_table({"C": 200.0, "A": 100.0, "B": 300.0})
    assert mcreport.best_two(powers, 25.0) == ["A", "C"]


def test_best_two_reads_one_temperature():
    print("best_two ignores the other temperature")
    powers = {**sample_table({"A": 100.0, "B": 300.0, "C": 200.0}),
              **sample_table({"A": 900.0, "B": 50.0, "C": 800.0}, 125.0)}
    assert mcreport.best_two(powers, 25.0) == ["A", "C"]
    assert mcreport.best_two(powers, 125.0) == ["B", "C"]


def test_best_two_refuses_fewer_than_two():
    print("best_two refuses one state at the temperature, and none")
    powers = {**sample_table({"A": 100.0}), **sample_table({"B": 50.0, "C": 60.0}, 125.0)}
    with pytest.raises(ReportError):
        mcreport.best_two(powers, 25.0)
    with pytest.raises(ReportError):
        mcreport.best_two(powers, 75.0)


# Best state with other bit levels

# FIRST's gate state over bits with D high, and over bits with Q high
D_HIGH = BankState(0, 0, 0, 1, 1, 0).label
Q_HIGH = BankState(0, 0, 0, 1, 0, 1).label


def test_best_other_bits_either_order():
    print("best_other_bits picks the lower of two other-bit states in either order")
    for lower, higher in ((D_HIGH, Q_HIGH), (Q_HIGH, D_HIGH)):
        means = {FIRST.label: 100.0, SECOND.label: 110.0, lower: 150.0, higher: 200.0}
        for order in (list(means), list(reversed(means))):
            powers = sample_table({state: means[state] for state in order})
            assert mcreport.best_other_bits(powers, 25.0, FIRST.label) == lower
            assert mcreport.best_other_bits(powers, 25.0, SECOND.label) == lower


def test_best_other_bits_skips_the_same_bits():
    print("best_other_bits passes over a lower state whose bits are the given one's")
    powers = sample_table({SECOND.label: 90.0, FIRST.label: 100.0, D_HIGH: 150.0})
    assert mcreport.best_other_bits(powers, 25.0, FIRST.label) == D_HIGH
    assert mcreport.best_other_bits(powers, 25.0, D_HIGH) == SECOND.label


def test_best_other_bits_reads_one_temperature():
    print("best_other_bits ignores the other temperature, and finds none when every state shares the bits")
    powers = {**sample_table({FIRST.label: 100.0, D_HIGH: 150.0, Q_HIGH: 200.0}),
              **sample_table({FIRST.label: 100.0, D_HIGH: 300.0, Q_HIGH: 120.0}, 125.0)}
    assert mcreport.best_other_bits(powers, 25.0, FIRST.label) == D_HIGH
    assert mcreport.best_other_bits(powers, 125.0, FIRST.label) == Q_HIGH
    assert mcreport.best_other_bits(sample_table({FIRST.label: 100.0, SECOND.label: 110.0}), 25.0,
                                    FIRST.label) is None


def test_best_other_bits_tie_takes_the_first_label():
    print("best_other_bits breaks a tie of means on the label")
    for order in ((D_HIGH, Q_HIGH), (Q_HIGH, D_HIGH)):
        powers = sample_table({FIRST.label: 100.0, **{state: 150.0 for state in order}})
        assert mcreport.best_other_bits(powers, 25.0, FIRST.label) == min(D_HIGH, Q_HIGH)


# Percentile die

def shuffled(count, seed):
    values = [float(10 + index) * PICO for index in range(count)]
    random.Random(seed).shuffle(values)
    return numpy.array(values)


def nth_lowest(values, rank):
    return int(numpy.flatnonzero(values == sorted(values)[rank - 1])[0])


def test_percentile_die_ten_samples():
    print("90th percentile of 10 samples is the 9th lowest")
    values = shuffled(10, 1)
    die = mcreport.percentile_die({("A", 25.0): values}, "A", 25.0)
    assert die == nth_lowest(values, 9)
    assert die != int(numpy.argmax(values))


def test_percentile_die_hundred_samples():
    print("90th percentile of 100 samples is the 90th lowest")
    values = shuffled(100, 2)
    die = mcreport.percentile_die({("A", 25.0): values}, "A", 25.0)
    assert die == nth_lowest(values, 90)


def test_percentile_die_at_the_limits():
    print("percentile 100 gives the highest, and one sample gives that sample")
    values = shuffled(10, 3)
    assert mcreport.percentile_die({("A", 25.0): values}, "A", 25.0, 100) == int(numpy.argmax(values))
    assert mcreport.percentile_die({("A", 25.0): numpy.array([5.0 * PICO])}, "A", 25.0) == 0


def test_percentile_die_rank_is_exact():
    print("55th percentile of 100 samples is the 55th lowest")
    values = shuffled(100, 4)
    assert mcreport.percentile_die({("A", 25.0): values}, "A", 25.0, 55) == nth_lowest(values, 55)


@pytest.mark.parametrize("percentile", [0, 101])
def test_percentile_die_refuses_percentile_out_of_range(percentile):
    print(f"percentile {percentile} is refused")
    with pytest.raises(ReportError):
        mcreport.percentile_die({("A", 25.0): shuffled(10, 5)}, "A", 25.0, percentile)


def test_percentile_die_first_percentile():
    print("percentile 1 of 10 samples is the lowest")
    values = shuffled(10, 6)
    assert mcreport.percentile_die({("A", 25.0): values}, "A", 25.0, 1) == int(numpy.argmin(values))


@pytest.mark.parametrize("percentile", [90.0, 50.5, True, "90", None])
def test_percentile_die_refuses_other_types(percentile):
    print(f"percentile {percentile!r} is refused")
    with pytest.raises(ReportError, match="not a whole number from 1 to 100"):
        mcreport.percentile_die({("A", 25.0): shuffled(10, 7)}, "A", 25.0, percentile)


# Lowest state of one die

def die_table(order):
    values = {"A": [300.0, 100.0], "B": [200.0, 300.0], "C": [400.0, 500.0]}
    table = {(state, 25.0): numpy.array(values[state]) * PICO for state in order}

    # Put a lower value at 125 C, which must not count
    table[("C", 125.0)] = numpy.array([1.0, 1.0]) * PICO
    return table


def test_die_lowest_lowest_first_and_last():
    print("die_lowest finds the lowest of one die in either order")
    for order in ("ABC", "CBA"):
        powers = die_table(order)
        assert mcreport.die_lowest(powers, 0, 25.0, VDD) == ["B"]
        assert mcreport.die_lowest(powers, 1, 25.0, VDD) == ["A"]


def test_die_lowest_ties():
    print("die_lowest names states within 2% of the lowest, and not those just past it")
    tied = {("A", 25.0): numpy.array([102.0]) * PICO, ("B", 25.0): numpy.array([100.0]) * PICO,
            ("C", 25.0): numpy.array([102.1]) * PICO}
    assert mcreport.die_lowest(tied, 0, 25.0, VDD) == ["B", "A"]
    tied[("A", 25.0)], tied[("B", 25.0)] = tied[("B", 25.0)], tied[("A", 25.0)]
    assert mcreport.die_lowest(tied, 0, 25.0, VDD) == ["A", "B"]


# Spread of the eight bits

def bit_rows(powers, sample=0, when=LOW_BITS, temp=25.0):
    return [raw_row(sample, f"bit{index}", when, temp, power * PICO) for index, power in enumerate(powers)]


def test_bit_spread_equal_bits():
    print("equal bits spread by 0")
    rows = bit_rows([50.0] * 8) + [raw_row(0, "gate", FIRST.gate_state().when, 25.0, 900.0 * PICO)]
    assert mcreport.bit_spread(rows, 25.0) == 0.0


def test_bit_spread_hand_case():
    print("bits of 1 to 8 pW spread by 7 / 4.5")

    # max - min = 8 - 1 = 7 pW, mean = 36 / 8 = 4.5 pW, spread = 1.5556
    for powers in ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0], [8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0]):
        rows = bit_rows(powers) + bit_rows([9.0] * 8, temp=125.0)
        assert mcreport.bit_spread(rows, 25.0) == pytest.approx(7.0 / 4.5, rel=1e-12)


def test_bit_spread_median_of_groups():
    print("three groups spread by 0, 0.2 and 1: median 0.2")

    # 9 and 11 around 10 give 0.2, and 5 and 15 around 10 give 1
    rows = bit_rows([10.0] * 8, sample=0)
    rows += bit_rows([9.0, 11.0] * 4, sample=1)
    rows += bit_rows([5.0, 15.0] * 4, sample=2)
    assert mcreport.bit_spread(rows, 25.0) == pytest.approx(0.2, rel=1e-12)


def test_bit_spread_refuses_without_eight_bits():
    print("bit_spread refuses seven bits, a gate alone and another temperature")
    with pytest.raises(ReportError):
        mcreport.bit_spread(bit_rows([10.0] * 7), 25.0)
    with pytest.raises(ReportError):
        mcreport.bit_spread([raw_row(0, "gate", FIRST.gate_state().when, 25.0, PICO)], 25.0)
    with pytest.raises(ReportError):
        mcreport.bit_spread(bit_rows([10.0] * 8, temp=125.0), 25.0)


# Pass gate share

def device_row(when, temp, choice, device, model, volts, currents):
    full = {name: 0.0 for name in devices.CURRENTS}
    full.update(currents)
    return {"cell": "sky130_fd_sc_hd__dfrtp_4", "corner": "tt", "when": when, "temp": temp, "choice": choice,
            "device": device, "model": model, "w": 0.42, "l": 0.15,
            "nodes": {"drain": "a_1_1#", "gate": "a_2_2#", "source": "VGND", "bulk": "VNB"},
            "volts": dict(zip(devices.TERMINALS, volts)), "currents": full}


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LOW_WHEN = "RESET_B&!CLK&!D&!Q"
HIGH_WHEN = "RESET_B&CLK&D&Q"


@pytest.fixture
def device_table(tmp_path):
    rows = [
        # Lowest at 25 C: 3.6 + 1.8 + (1.8 - 0.45) + 2.25 = 9.0 pW, pass gates 1.35 + 2.25 = 3.6 pW
        device_row(LOW_WHEN, 25.0, "lowest", "X0", PFET, (1.8, 0.0, 0.0, 0.0), {"drain": 2e-12}),
        device_row(LOW_WHEN, 25.0, "lowest", "X1", NFET, (1.8, 0.0, 0.0, 0.0), {"drain": 1e-12}),
        device_row(LOW_WHEN, 25.0, "lowest", "X2", montecarlo.SPECIAL_NFET, (1.8, 0.0, 0.9, 0.0),
                   {"drain": 1e-12, "source": -0.5e-12}),
        device_row(LOW_WHEN, 25.0, "lowest", "X3", montecarlo.SPECIAL_NFET, (1.8, 1.8, 0.0, 0.0),
                   {"drain": 1e-12, "gate": 0.25e-12}),

        # Highest at 125 C: 9 + 27 = 36 pW, pass gate 9 pW
        device_row(HIGH_WHEN, 125.0, "highest", "X0", montecarlo.SPECIAL_NFET, (1.8, 0.0, 0.0, 0.0),
                   {"drain": 5e-12}),
        device_row(HIGH_WHEN, 125.0, "highest", "X1", PFET, (1.8, 0.0, 0.0, 0.0), {"drain": 15e-12}),

        # Lowest at 125 C without a pass gate
        device_row(LOW_WHEN, 125.0, "lowest", "X1", NFET, (1.8, 0.0, 0.0, 0.0), {"drain": 4e-12}),
    ]
    path = tmp_path / "devices" / "dfrtp_4.csv"
    devices.write_csv(rows, path)
    return path


def test_special_share_hand_sum(device_table):
    print("pass gate shares 3.6 / 9.0, 9 / 36 and 0")
    shares = {(when, temp): (cell, share) for cell, when, temp, share in mcreport.special_share([device_table])}
    assert set(shares) == {(LOW_WHEN, 25.0), (HIGH_WHEN, 125.0), (LOW_WHEN, 125.0)}
    assert shares[(LOW_WHEN, 25.0)] == ("sky130_fd_sc_hd__dfrtp_4", pytest.approx(3.6 / 9.0, rel=1e-9))
    assert shares[(HIGH_WHEN, 125.0)][1] == pytest.approx(9.0 / 36.0, rel=1e-9)
    assert shares[(LOW_WHEN, 125.0)][1] == 0.0


def test_special_share_refuses_missing_and_garbled(tmp_path, device_table):
    print("special_share refuses a missing and a garbled device table")
    with pytest.raises(SimulationError):
        mcreport.special_share([tmp_path / "absent.csv"])
    lines = device_table.read_text().splitlines()
    lines[1] = lines[1].replace("e-12", "e-1x", 1)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        mcreport.special_share([garbled])


def test_special_share_refuses_zero_total(tmp_path):
    print("special_share refuses a run whose devices draw nothing")
    path = tmp_path / "devices" / "dfrtp_4.csv"
    devices.write_csv([device_row(LOW_WHEN, 25.0, "lowest", "X0", montecarlo.SPECIAL_NFET, (1.8, 0.0, 0.0, 0.0), {}),
                       device_row(LOW_WHEN, 25.0, "lowest", "X1", NFET, (1.8, 0.0, 0.0, 0.0), {})], path)
    with pytest.raises(ReportError, match=f"the devices of {LOW_WHEN} at 25 C draw 0.000e\\+00 W in total"):
        mcreport.special_share([path])


# Crossing of the two best states

def composed(tmp_path, first_gate, second_gate, samples=3):
    raw = write_raw(tmp_path, "pair", range(samples), (25.0,), pair_power(first_gate, second_gate))
    return montecarlo.compose(montecarlo.read_raw(raw))


def test_crossing_apart(tmp_path):
    print("best two 100 to 120 and 150 to 170 pW: no crossing named")

    # Bits add 80 pW to each gate
    powers = composed(tmp_path, [20.0, 30.0, 40.0], [70.0, 80.0, 90.0])
    lines, found, pair = mcreport.crossing_lines(powers, 25.0, VDD)
    text = lines[0]
    print(text)
    assert pair == [FIRST.label, SECOND.label]
    assert not found.overlap
    assert text.startswith("At 25 C: ")
    assert f"{FIRST.label} and {SECOND.label} show no overlap" in text
    assert "cross at" not in text
    assert f"{FIRST.label} is the lower of the two in 3 of 3 samples" in text
    assert "(sample 2), it is still the lowest state" in text


def test_crossing_apart_says_no_overlap(tmp_path):
    print("the sentence for disjoint ranges says no overlap")
    powers = composed(tmp_path, [20.0, 30.0, 40.0], [70.0, 80.0, 90.0])
    lines, _, _ = mcreport.crossing_lines(powers, 25.0, VDD)
    assert "no overlap" in lines[0]


def test_crossing_overlap(tmp_path):
    print("best two 100, 120, 140 and 150, 130, 110 pW: a crossing in the overlap")
    powers = composed(tmp_path, [20.0, 40.0, 60.0], [70.0, 50.0, 30.0])
    lines, found, pair = mcreport.crossing_lines(powers, 25.0, VDD)
    text = lines[0]
    print(text)
    assert pair == [FIRST.label, SECOND.label]
    assert found.overlap and found.count >= 1
    assert 110.0 * PICO < found.value < 140.0 * PICO
    assert f"cross at {mcreport.pico(found.value)} pW" in text
    assert "do not overlap" not in text
    assert f"{FIRST.label} is the lower of the two in 2 of 3 samples" in text

    # The 90th-percentile die of the first is sample 2, where the second draws 110 pW against 140
    assert f"(sample 2), it is not the lowest state: {SECOND.label} is, within a tie." in text


def test_crossing_values_match_powers(tmp_path):
    print("compose books gate plus eight bits for the best two")
    powers = composed(tmp_path, [20.0, 40.0, 60.0], [70.0, 50.0, 30.0])
    assert powers[(FIRST.label, 25.0)] == pytest.approx(numpy.array([100.0, 120.0, 140.0]) * PICO, rel=1e-12)
    assert powers[(SECOND.label, 25.0)] == pytest.approx(numpy.array([150.0, 130.0, 110.0]) * PICO, rel=1e-12)


def twin_power(other_bits):
    """FIRST and SECOND over bits of 10 pW, the bit state D_HIGH of FIRST over other_bits, the rest far above."""
    d_high = bank.state_of_label(D_HIGH).bit_state().when

    def power(sample, instance, when, temp):
        if instance != "gate":
            return PICO * {LOW_BITS: 10.0, d_high: other_bits}.get(when, 100.0)
        if when == FIRST.gate_state().when:
            return PICO * (20.0 + 10.0 * sample)
        if when == SECOND.gate_state().when:
            return PICO * (70.0 + 10.0 * sample)
        return PICO * 500.0
    return power


def test_crossing_names_other_bits_for_twins(tmp_path):
    print("best two share their bits: the sentence adds the best state with other bit levels")

    # FIRST 100 to 120 pW, SECOND 150 to 170 pW, D_HIGH 260 to 280 pW
    raw = write_raw(tmp_path, "twins", range(3), (25.0,), twin_power(30.0))
    powers = montecarlo.compose(montecarlo.read_raw(raw))
    lines, _, pair = mcreport.crossing_lines(powers, 25.0, VDD)
    text = lines[0]
    print(text)
    assert pair == [FIRST.label, SECOND.label]
    assert mcreport.best_other_bits(powers, 25.0, FIRST.label) == D_HIGH
    assert (f"The two share their bit states and differ only in the clock gate. Against the best state with other "
            f"bit levels: {FIRST.label} and {D_HIGH} show no overlap") in text
    assert f"{FIRST.label} is the lower of the two in 3 of 3 samples." in text
    assert text.index("The two share") < text.index("th-percentile die")


def test_crossing_without_twins_names_no_other_bits(tmp_path):
    print("best two differ in their bits: no twin sentence")

    # D_HIGH at 20 + 8 x 11 = 108 pW and up is second, ahead of SECOND
    raw = write_raw(tmp_path, "pair", range(3), (25.0,), twin_power(11.0))
    powers = montecarlo.compose(montecarlo.read_raw(raw))
    lines, _, pair = mcreport.crossing_lines(powers, 25.0, VDD)
    print(lines[0])
    assert pair == [FIRST.label, D_HIGH]
    assert "share their bit states" not in lines[0]
    assert "other bit levels" not in lines[0]


# Report

HEADINGS = ("## Varied parameters", "## Uncertainty by state", "## Crossing of the two best states",
            "## The eight bits of one sample", "## Caveat")


@pytest.fixture
def report_inputs(tmp_path):
    # Give a fourth sample for the raw set that must not match
    power = pair_power([20.0, 30.0, 40.0, 35.0], [70.0, 80.0, 90.0, 85.0])
    raw = write_raw(tmp_path / "mc", "tt", range(3), TEMPS, power)
    table = tmp_path / "mc" / "tt_statistics.csv"
    mcreport.write_statistics(raw, table)
    return {"raw": raw, "statistics": table, "power": power}


def test_write_report(tmp_path, report_inputs, device_table):
    print("report of 3 samples at 25 and 125 C with every section, the plot and the caveat")
    out = tmp_path / "report" / "montecarlo.md"
    mcreport.write({"tt": report_inputs["statistics"]}, {"tt": report_inputs["raw"]}, [device_table], out)
    text = out.read_text()
    for heading in HEADINGS + ("## Pass gates",):
        print(f"  {heading}")
        assert f"\n{heading}\n" in text
    assert [text.index(heading) for heading in HEADINGS] == sorted(text.index(heading) for heading in HEADINGS)
    assert text.rstrip().endswith(PAPER_NOTE)
    assert text.count("### 25 C") == 1 and text.count("### 125 C") == 1

    # Plot beside the report
    plot = out.with_name("montecarlo_tt.png")
    assert plot.is_file()
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert f"]({plot.name})" in text

    # One line a state and temperature, and both crossing sentences
    for state in bank.bank_states():
        assert text.count(f"| {state.label} | {'yes' if state.written else 'no'} |") == 2
    assert f"At 25 C: {FIRST.label} and {SECOND.label} show no overlap" in text
    assert f"At 125 C: {FIRST.label} and {SECOND.label} show no overlap" in text
    assert "Each of the 3 samples is one die." in text
    assert f"| {montecarlo.VARIANTS['tt'].about} | 3 | 0.00% | 0.00% |" in text


def test_write_refuses_mismatched_statistics(tmp_path, report_inputs):
    print("report refuses statistics of 3 samples against raw samples of 4")
    raw = write_raw(tmp_path / "other", "tt", range(4), TEMPS, report_inputs["power"])
    with pytest.raises(ReportError, match="do not match"):
        mcreport.write({"tt": report_inputs["statistics"]}, {"tt": raw}, [], tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


def test_write_refuses_statistics_without_a_state(tmp_path, report_inputs):
    print("report refuses statistics that lack one state")
    lines = report_inputs["statistics"].read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ReportError, match="do not match"):
        mcreport.write({"tt": short}, {"tt": report_inputs["raw"]}, [], tmp_path / "report.md")


def shifted_mean(lines, share):
    """The statistics with the mean of the first row moved by share of itself."""
    fields = lines[1].split(",")
    fields[3] = repr(float(fields[3]) * (1.0 + share))
    return [lines[0], ",".join(fields)] + lines[2:]


@pytest.mark.parametrize("share, passes", [(2e-9, False), (-2e-9, False), (0.5e-9, True), (-0.5e-9, True)])
def test_write_checks_means_against_raw(tmp_path, report_inputs, share, passes):
    print(f"report with one mean off by {share:+.1e} {'passes' if passes else 'is refused'}")
    moved = tmp_path / "moved.csv"
    moved.write_text("\n".join(shifted_mean(report_inputs["statistics"].read_text().splitlines(), share)) + "\n")
    out = tmp_path / "report.md"
    if passes:
        mcreport.write({"tt": moved}, {"tt": report_inputs["raw"]}, [], out)
        assert out.is_file()
    else:
        with pytest.raises(ReportError, match=r"give .* a mean of .* W, its raw samples .* W"):
            mcreport.write({"tt": moved}, {"tt": report_inputs["raw"]}, [], out)
        assert not out.exists()


def test_write_bit_spread_follows_temperatures(tmp_path):
    print("a report at 25 C alone has one spread column")
    power = pair_power([20.0, 30.0, 40.0], [70.0, 80.0, 90.0])
    raw = write_raw(tmp_path / "mc", "tt", range(3), (25.0,), power)
    table = tmp_path / "mc" / "tt_statistics.csv"
    mcreport.write_statistics(raw, table)
    out = tmp_path / "report.md"
    mcreport.write({"tt": table}, {"tt": raw}, [], out)
    text = out.read_text()
    assert "| draw | samples | spread at 25 C |\n|---|---|---|\n" in text
    assert "spread at 125 C" not in text


def test_write_refuses_without_tt(tmp_path, report_inputs):
    print("report refuses a call without the tt statistics or raw samples")
    with pytest.raises(ReportError, match="tt"):
        mcreport.write({}, {"tt": report_inputs["raw"]}, [], tmp_path / "report.md")
    with pytest.raises(ReportError, match="tt"):
        mcreport.write({"tt_die": report_inputs["statistics"]}, {"tt": report_inputs["raw"]}, [],
                       tmp_path / "report.md")
    with pytest.raises(ReportError, match="tt"):
        mcreport.write({"tt": report_inputs["statistics"]}, {}, [], tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


# Other processes

def process_power(process):
    """ff a little above tt with the same best state, ss with SECOND ahead of FIRST."""
    return {"tt": pair_power([20.0, 30.0, 40.0], [70.0, 80.0, 90.0]),
            "ff": pair_power([60.0, 70.0, 80.0], [110.0, 120.0, 130.0]),
            "ss": pair_power([70.0, 80.0, 90.0], [5.0, 10.0, 15.0])}[process]


@pytest.fixture
def process_inputs(tmp_path):
    found = {}
    for process in montecarlo.PROCESSES:
        raw = write_raw(tmp_path / "mc", process, range(3), TEMPS, process_power(process), process)
        table = tmp_path / "mc" / f"{process}_statistics.csv"
        mcreport.write_statistics(raw, table, process)
        found[process] = {"raw": raw, "statistics": table}
    return found


def section(text, heading):
    start = text.index(f"\n{heading}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def test_write_report_with_processes(tmp_path, process_inputs):
    print("report of tt, ff and ss: a section, two crossing sentences and a plot for ff and for ss")
    out = tmp_path / "report" / "montecarlo.md"
    mcreport.write({name: paths["statistics"] for name, paths in process_inputs.items()},
                   {name: paths["raw"] for name, paths in process_inputs.items()}, [], out)
    text = out.read_text()
    assert text.startswith(f"# Monte Carlo of {bank.NAME} at tt, ff and ss\n")
    assert "Each of the 3 samples at tt is one die." in text

    # Sections after the tt sections, in the order of the processes
    headings = ["## Crossing of the two best states", "## The eight bits of one sample", "## Process ff",
                "## Process ss", "## Best state by process", "## Hold margin", "## Caveat"]
    places = [text.index(f"\n{heading}\n") for heading in headings]
    assert places == sorted(places)

    for process in ("ff", "ss"):
        print(f"  {process}")
        words = section(text, f"## Process {process}")
        assert f"one die at {kit.CORNERS[process].vdd:.2f} V" in words
        assert f"about the {process} nominal" in words and f"`{process}_mm` section" in words
        assert words.count("### Uncertainty at 25 C") == 1 and words.count("### Uncertainty at 125 C") == 1
        for state in bank.bank_states():
            assert words.count(f"| {state.label} | {'yes' if state.written else 'no'} |") == 2
        assert words.count("At 25 C: ") == 1 and words.count("At 125 C: ") == 1
        assert "th-percentile die" in words
        plot = out.with_name(f"montecarlo_{process}.png")
        assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"]({plot.name})" in words

    # The ss pair is SECOND ahead of FIRST, tt and ff the other way round
    assert f"At 25 C: {SECOND.label} and {FIRST.label} show no overlap" in section(text, "## Process ss")
    assert f"At 125 C: {FIRST.label} and {SECOND.label} show no overlap" in section(text, "## Process ff")
    best = section(text, "## Best state by process")
    print(best)
    # tt gates 20, 30, 40 pW and bits 8 x 10 pW give a mean of 30 + 80 = 110 pW, three times that at 125 C
    assert f"| tt | {FIRST.label} (110.000 pW) | {FIRST.label} (330.000 pW) |" in best
    assert f"| ss | {SECOND.label} (90.000 pW) | {SECOND.label} (270.000 pW) |" in best
    assert (f"At 25 C no state is within a tie of the lowest mean at every process: {FIRST.label} at tt and ff, "
            f"{SECOND.label} at ss." in best)
    for name in ("tt", "ff", "ss"):
        assert f"\n| {name} | 0 | 100 | yes | sample 0, gate, hold M0, in " in section(text, "## Hold margin")


def test_write_without_other_processes_says_so(tmp_path, report_inputs):
    print("report of tt alone: one row of best states and no process section")
    out = tmp_path / "montecarlo.md"
    mcreport.write({"tt": report_inputs["statistics"]}, {"tt": report_inputs["raw"]}, [], out)
    text = out.read_text()
    assert "## Process" not in text
    assert not out.with_name("montecarlo_ff.png").exists()
    best = section(text, "## Best state by process")
    assert best.count("\n| tt |") == 1 and "\n| ff |" not in best
    assert best.count("Only tt was run, so there is no other process to compare.") == 1


def test_draw_titles_follow_process(tmp_path, monkeypatch):
    print("the plot of ff is titled ff at each temperature")
    titles = []
    monkeypatch.setattr(mcreport.Figure, "savefig",
                        lambda figure, path, **options: titles.extend(axes.get_title() for axes in figure.axes))
    raw = write_raw(tmp_path, "ff", range(3), TEMPS, process_power("ff"), "ff")
    powers = montecarlo.compose(montecarlo.read_raw(raw, "ff"))
    mcreport.crossing_section(powers, TEMPS, "ff", tmp_path / "montecarlo.md")
    assert titles == [f"{bank.NAME}, ff, 25 C", f"{bank.NAME}, ff, 125 C"]


def test_write_reads_raw_at_its_process(tmp_path, process_inputs):
    print("a ff raw file at the tt supply is refused, and so is a ff file given as tt")
    statistics_paths = {name: process_inputs[name]["statistics"] for name in ("tt", "ff")}
    at_tt = write_raw(tmp_path / "wrong", "ff", range(3), TEMPS, process_power("ff"), "tt")
    with pytest.raises(montecarlo.MonteCarloError, match="not 1.95 V"):
        mcreport.write(statistics_paths, {"tt": process_inputs["tt"]["raw"], "ff": at_tt}, [], tmp_path / "a.md")
    with pytest.raises(montecarlo.MonteCarloError, match="not 1.8 V"):
        mcreport.write({"tt": process_inputs["ff"]["statistics"]}, {"tt": process_inputs["ff"]["raw"]}, [],
                       tmp_path / "b.md")
    assert not (tmp_path / "a.md").exists() and not (tmp_path / "b.md").exists()


def test_write_refuses_statistics_of_another_process(tmp_path, process_inputs):
    print("the ss statistics given as ff against the ff raw samples are refused")
    with pytest.raises(ReportError, match="statistics of ff"):
        mcreport.write({"tt": process_inputs["tt"]["statistics"], "ff": process_inputs["ss"]["statistics"]},
                       {"tt": process_inputs["tt"]["raw"], "ff": process_inputs["ff"]["raw"]}, [], tmp_path / "r.md")
    assert not (tmp_path / "r.md").exists()


def test_write_refuses_half_a_process(tmp_path, process_inputs):
    print("ff statistics without ff raw samples, and ff raw samples without statistics, are refused")
    tt = process_inputs["tt"]
    with pytest.raises(ReportError, match="ff section needs both"):
        mcreport.write({"tt": tt["statistics"], "ff": process_inputs["ff"]["statistics"]}, {"tt": tt["raw"]}, [],
                       tmp_path / "r.md")
    with pytest.raises(ReportError, match="ss section needs both"):
        mcreport.write({"tt": tt["statistics"]}, {"tt": tt["raw"], "ss": process_inputs["ss"]["raw"]}, [],
                       tmp_path / "r.md")
    assert not (tmp_path / "r.md").exists()


def test_write_refuses_process_at_other_temperatures(tmp_path, process_inputs):
    print("ff samples at 25 C alone against tt at 25 and 125 C are refused")
    raw = write_raw(tmp_path / "cold", "ff", range(3), (25.0,), process_power("ff"), "ff")
    table = tmp_path / "cold" / "ff_statistics.csv"
    mcreport.write_statistics(raw, table, "ff")
    with pytest.raises(ReportError, match="ff samples are at 25 C"):
        mcreport.write({"tt": process_inputs["tt"]["statistics"], "ff": table},
                       {"tt": process_inputs["tt"]["raw"], "ff": raw}, [], tmp_path / "r.md")


# Best state by process

def test_compare_best_same_state_either_order():
    print("tt and ff both lowest in A, with the processes in either order")
    tt = sample_table({"B": 200.0, "A": 100.0})
    ff = sample_table({"A": 300.0, "B": 310.0})
    for powers in ({"tt": tt, "ff": ff}, {"ff": ff, "tt": tt}):
        best, words = mcreport.compare_best(powers, 25.0)
        print(f"  {words}")
        assert list(best.items()) == [("tt", ["A"]), ("ff", ["A"])]
        assert words == "At 25 C A is within a tie of the lowest mean at every process run (tt and ff)."


# B against A at 100 pW: the tie is 2% of the larger, 2.04 pW just inside and 2.1 pW just past
@pytest.mark.parametrize("second, tied", [(102.04, True), (102.1, False)])
def test_compare_best_different_states_either_order(second, tied):
    print(f"tt lowest in A and ff lowest in B, the other {second - 100.0:.2f} pW above at both, "
          f"{'within' if tied else 'past'} the tie, with the processes in either order")
    tt = sample_table({"A": 100.0, "B": second})
    ff = sample_table({"B": 100.0, "A": second})
    for powers in ({"tt": tt, "ff": ff}, {"ff": ff, "tt": tt}):
        best, words = mcreport.compare_best(powers, 25.0)
        print(f"  {words}")
        if tied:
            assert list(best.items()) == [("tt", ["A", "B"]), ("ff", ["B", "A"])]
            assert words == "At 25 C A and B are within a tie of the lowest mean at every process run (tt and ff)."
        else:
            assert list(best.items()) == [("tt", ["A"]), ("ff", ["B"])]
            assert words == "At 25 C no state is within a tie of the lowest mean at every process: A at tt, B at ff."


def test_compare_best_uses_each_process_supply():
    # 1 pA times the supply is the tie at a few pW: 1.95 pW at ff holds 1.9 pW apart, 1.6 pW at ss does not
    print("states 1.9 pW apart at 10 pW: tied at ff (1.95 V), not at ss (1.60 V)")
    powers = {"ff": sample_table({"A": 10.0, "B": 11.9}), "ss": sample_table({"B": 10.0, "A": 11.9})}
    best, words = mcreport.compare_best(powers, 25.0)
    print(f"  {words}")
    assert best == {"ff": ["A", "B"], "ss": ["B"]}
    assert words == "At 25 C B is within a tie of the lowest mean at every process run (ff and ss)."


def test_compare_best_names_the_differing_process():
    print("tt and ss lowest in A, ff in B: ff is named apart")
    powers = {"ss": sample_table({"A": 50.0, "B": 60.0}), "ff": sample_table({"A": 400.0, "B": 390.0}),
              "tt": sample_table({"A": 100.0, "B": 120.0})}
    best, words = mcreport.compare_best(powers, 25.0)
    assert list(best) == ["tt", "ff", "ss"]
    assert words == "At 25 C no state is within a tie of the lowest mean at every process: A at tt and ss, B at ff."


def test_compare_best_hand_case(tmp_path):
    print(f"hand samples: {FIRST.label} is lowest at 25 C with a mean of 200 pW")

    # FIRST is 100, 200, 300 pW, and every other gate state and bit state draws more in every sample
    raw = write_raw(tmp_path, "tt", range(3), TEMPS, hand_power)
    powers = montecarlo.compose(montecarlo.read_raw(raw))
    best, words = mcreport.compare_best({"tt": powers}, 25.0)
    assert best == {"tt": [FIRST.label]}
    assert float(numpy.mean(powers[(FIRST.label, 25.0)])) == pytest.approx(200.0 * PICO, rel=1e-12)
    assert words == "At 25 C only tt was run, so there is no other process to compare."


def test_compare_best_refuses():
    print("compare_best refuses an unknown process, no process and a process without the temperature")
    with pytest.raises(ReportError, match="nokit"):
        mcreport.compare_best({"tt": sample_table({"A": 1.0, "B": 2.0}), "nokit": sample_table({"A": 1.0})}, 25.0)
    with pytest.raises(ReportError):
        mcreport.compare_best({}, 25.0)
    with pytest.raises(ReportError):
        mcreport.compare_best({"tt": sample_table({"A": 1.0, "B": 2.0}),
                               "ff": sample_table({"A": 1.0, "B": 2.0}, 125.0)}, 25.0)


# Hold margin

def hold_row(rails, holds, instance="gate", sample=0, temp=25.0):
    """A raw row with the four rail currents in the order of RAILS and the hold currents by role."""
    when = FIRST.gate_state().when if instance == "gate" else LOW_BITS
    row = raw_row(sample, instance, when, temp, PICO)
    for rail, current in zip(leakage.RAILS, rails):
        row["sources"][rail] = (current, row["sources"][rail][1])
    for role, current in holds.items():
        row["sources"][f"hold_{role}"] = (current, row["sources"][f"hold_{role}"][1])
    return row


def test_hold_ratio_hand_calculation():
    print("rails 1, -3, 0.5 and -0.2 pA with a hold of 4.5 pA give 4.5 / 3 = 1.5")
    row = hold_row((1e-12, -3e-12, 0.5e-12, -0.2e-12), {"M0": 4.5e-12})
    ratio, where = mcreport.hold_ratio([row])
    assert ratio == pytest.approx(1.5, rel=1e-12)
    assert where == {"sample": 0, "instance": "gate", "hold": "M0", "state": FIRST.gate_state().when, "temp": 25.0}

    # The sign of the hold does not count
    assert mcreport.hold_ratio([hold_row((1e-12, -3e-12, 0.5e-12, -0.2e-12), {"M0": -4.5e-12})])[0] == \
        pytest.approx(1.5, rel=1e-12)


@pytest.mark.parametrize("place", range(4))
def test_hold_ratio_takes_the_largest_rail(place):
    print(f"the largest rail current of 3 pA on {leakage.RAILS[place]}, the others 1, 0.5 and 0.2 pA")
    others = [1e-12, -0.5e-12, 0.2e-12]
    rails = others[:place] + [-3e-12 if place % 2 else 3e-12] + others[place:]
    ratio, _ = mcreport.hold_ratio([hold_row(rails, {"M0": 4.5e-12})])
    assert ratio == pytest.approx(1.5, rel=1e-12)


def test_hold_ratio_picks_the_larger_either_order():
    print("a gate row at ratio 2 and a bit row at ratio 3, in either order, give 3 at the bit")
    gate = hold_row((1e-12, -1e-12, 0.0, 0.0), {"M0": 2e-12}, sample=4)
    bit = hold_row((1e-12, -1e-12, 0.0, 0.0), {"master": 0.5e-12, "slave": 3e-12}, instance="bit3", temp=125.0)
    for rows in ([gate, bit], [bit, gate]):
        ratio, where = mcreport.hold_ratio(rows)
        assert ratio == pytest.approx(3.0, rel=1e-12)
        assert (where["instance"], where["hold"], where["sample"], where["temp"]) == ("bit3", "slave", 0, 125.0)

    # Within one row, the larger of master and slave either way round
    for master, slave, hold in ((3e-12, 2e-12, "master"), (2e-12, 3e-12, "slave")):
        row = hold_row((1e-12, -1e-12, 0.0, 0.0), {"master": master, "slave": slave}, instance="bit0")
        assert mcreport.hold_ratio([row])[1]["hold"] == hold


@pytest.mark.parametrize("rails", [(0.0, 0.0, 0.0, 0.0), (float("nan"), 1e-12, 0.0, 0.0),
                                   (1e-12, float("inf"), 0.0, 0.0)])
def test_hold_ratio_refuses_rails(rails):
    print(f"hold_ratio refuses rails {rails}")
    good = hold_row((1e-12, -1e-12, 0.0, 0.0), {"M0": 1e-12})
    for rows in ([hold_row(rails, {"M0": 1e-12})], [good, hold_row(rails, {"M0": 1e-12})]):
        with pytest.raises(ReportError, match="rail"):
            mcreport.hold_ratio(rows)


def test_hold_ratio_refuses_rows_without_holds():
    print("hold_ratio refuses a row without a hold, and no rows")
    row = hold_row((1e-12, -1e-12, 0.0, 0.0), {"M0": 1e-12})
    del row["sources"]["hold_M0"]
    with pytest.raises(ReportError, match="no hold"):
        mcreport.hold_ratio([row])
    with pytest.raises(ReportError, match="no hold"):
        mcreport.hold_ratio([hold_row((1e-12, -1e-12, 0.0, 0.0), {"M0": 1e-12}), row])
    with pytest.raises(ReportError, match="no raw rows"):
        mcreport.hold_ratio([])


@pytest.mark.parametrize("hold, within", [(0.5, "yes"), (0.500005, "no")])
def test_hold_margin_line_at_the_limit(hold, within):
    print(f"a hold of {hold} A against a largest rail of 5 mA is {'within' if within == 'yes' else 'past'} the limit")
    row = hold_row((5e-3, -5e-3, 0.0, 0.0), {"M0": hold}, sample=7)
    line = mcreport.hold_margin_line("tt", [row])
    print(f"  {line}")
    ratio = "100" if within == "yes" else "100.001"
    assert line == (f"| tt | {ratio} | 100 | {within} | sample 7, gate, hold M0, in {FIRST.gate_state().when} "
                    f"at 25 C |")
