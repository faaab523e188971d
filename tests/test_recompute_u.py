# Monte Carlo U recomputation tests

import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "scripts" / "recompute_u.py"
VDD = 1.8
TEMPS = (25, 125)
SAMPLES = 3
RAILS = ("VPWR", "VGND", "VPB", "VNB")
SOURCES = RAILS + ("CLK", "GATE", "D", "RESET_B", "hold_M0", "hold_master", "hold_slave")
HEADER = ["sample", "seed", "instance", "state", "temp_C"] + [
    f"{kind}_{source}_{unit}" for source in SOURCES for kind, unit in (("I", "A"), ("V", "V"))]
BITS = [f"bit{index}" for index in range(8)]
INSTANCES = ["gate"] + BITS
GATE_PINS = ("CLK", "GATE", "GCLK")
BIT_PINS = ("RESET_B", "CLK", "D", "Q")

# The hand-worked state and the rows it takes at 25 C
HAND = "!CLK&!EN&!M0&RESET_B&D&Q"
HAND_GATE = (0, 0, 0)
HAND_BIT = (1, 0, 1, 1)
HAND_BIT_PA = (5.0, 6.0, 7.0)
HAND_HOLD_PA = (0.0, 1.0, 2.0)

# Bank power of HAND at 25 C, in pW. The gate draws 1.8 V x 10 pA = 18 pW in every sample, and
# each bit 1.8 V x (I_VPWR + I_hold_slave) = 1.8 x (5, 7, 9) pA, so the bank draws 18 + 8 x 1.8 x
# (5, 7, 9) = 90, 118.8 and 147.6 pW. The mean is 118.8 and the SD (ddof=1) is 28.8, so U = 8/33.
# With the holds zeroed the bits give 1.8 x (5, 6, 7) pA, the bank 90, 104.4 and 118.8 pW, and
# U = 14.4 / 104.4 = 4/29.
HAND_U = 8 / 33
HAND_U_NO_HOLDS = 4 / 29


def when(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


def bank_states():
    table = []
    for clock, enable, latch, reset_b, data, stored in itertools.product((0, 1), repeat=6):
        if (clock or latch == enable) and (reset_b or not stored):
            label = when(("CLK", "EN", "M0", "RESET_B", "D", "Q"), (clock, enable, latch, reset_b, data, stored))
            table.append((label, (clock, enable, clock & latch), (reset_b, clock & latch, data, stored)))
    return table


STATES = bank_states()
GATE_STATES = sorted({gate for _, gate, _ in STATES})
BIT_STATES = sorted({bit for _, _, bit in STATES})


def source_levels(instance, levels):
    """Voltage of every source the instance has, as 0 or 1 times VDD."""
    if instance == "gate":
        clock, gate, gated = levels
        latch = gated if clock else gate
        return {"VPWR": 1, "VGND": 0, "VPB": 1, "VNB": 0, "CLK": clock, "GATE": gate, "hold_M0": latch}
    reset_b, clock, data, stored = levels
    return {"VPWR": 1, "VGND": 0, "VPB": 1, "VNB": 0, "D": data, "RESET_B": reset_b,
            "hold_master": stored if clock else data, "hold_slave": stored}


def raw_rows(holds=True):
    """Rows of a small raw file: random currents, and hand-set ones for HAND at 25 C."""
    generator = np.random.default_rng(11)
    rows = []
    for temp, sample in itertools.product(TEMPS, range(SAMPLES)):
        scale = 1.0 if temp == 25 else 20.0
        for instance in INSTANCES:
            for levels in GATE_STATES if instance == "gate" else BIT_STATES:
                voltages = {source: VDD * level for source, level in source_levels(instance, levels).items()}
                leak = 1e-11 * scale * (1.0 + 0.3 * generator.random())
                body = 1e-13 * scale * generator.random()
                currents = {"VPWR": leak, "VGND": -leak, "VPB": body, "VNB": -body}
                for source in voltages:
                    if source not in currents:
                        share = 0.25 if source.startswith("hold_") else 0.01
                        currents[source] = share * leak * generator.uniform(-0.2, 1.0)
                hand = temp == 25 and levels == (HAND_GATE if instance == "gate" else HAND_BIT)
                if hand:
                    currents = dict.fromkeys(voltages, 0.0)
                    if instance == "gate":
                        currents.update(VPWR=10e-12, VGND=-10e-12)
                    else:
                        currents.update(VPWR=HAND_BIT_PA[sample] * 1e-12, hold_slave=HAND_HOLD_PA[sample] * 1e-12)
                        currents["VGND"] = -(currents["VPWR"] + currents["hold_slave"])
                if not holds:
                    currents.update({source: 0.0 for source in voltages if source.startswith("hold_")})
                pins = GATE_PINS if instance == "gate" else BIT_PINS
                rows.append({"sample": sample, "seed": 1000 + sample, "instance": instance,
                             "state": when(pins, levels), "levels": levels, "temp_C": temp,
                             "voltages": voltages, "currents": currents})
    return rows


def raw_lines(rows):
    lines = [",".join(HEADER)]
    for row in rows:
        fields = [str(row["sample"]), str(row["seed"]), row["instance"], row["state"], str(row["temp_C"])]
        for source in SOURCES:
            if source in row["voltages"]:
                fields += [repr(row["currents"][source]), repr(row["voltages"][source])]
            else:
                fields += ["", ""]
        lines.append(",".join(fields))
    return lines


def expected_statistics(rows, count=SAMPLES):
    """Mean, SD and U of every bank state and temperature, keyed by (state, temp)."""
    power = {}
    for row in rows:
        key = (row["instance"], row["levels"], row["temp_C"], row["sample"])
        power[key] = sum(row["voltages"][source] * row["currents"][source] for source in row["voltages"])
    table = {}
    for temp in TEMPS:
        for label, gate, bit in STATES:
            values = np.array([power[("gate", gate, temp, sample)]
                               + sum(power[(name, bit, temp, sample)] for name in BITS)
                               for sample in range(count)])
            mean = float(values.mean())
            sd = float(values.std(ddof=1))
            table[(label, temp)] = (count, mean, sd, sd / mean)
    return table


def statistics_lines(table):
    lines = ["state,temp_C,samples,mean_W,sd_W,u,u_low,u_high"]
    for (label, temp), (samples, mean, sd, u) in table.items():
        lines.append(f"{label},{temp},{samples},{mean!r},{sd!r},{u!r},{0.9 * u!r},{1.1 * u!r}")
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run(raw, statistics, limit=True):
    done = subprocess.run([sys.executable, str(SCRIPT), *(["--limit"] if limit else []), str(raw), str(statistics)],
                          capture_output=True, text=True, cwd=REPO)
    print(f"exit {done.returncode}")
    if done.stderr:
        print(done.stderr.strip())
    return done


def figure(done):
    found = re.findall(r"^excess = (\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout
    return float(found[0])


def reported_u(done, label, temp):
    found = re.search(rf"^{re.escape(label)} {temp} (\S+) (\S+)$", done.stdout, re.MULTILINE)
    assert found, done.stdout
    return float(found[1]), float(found[2])


@pytest.fixture
def files(tmp_path):
    rows = raw_rows()
    raw = write(tmp_path / "tt.csv", raw_lines(rows))
    statistics = write(tmp_path / "tt_statistics.csv", statistics_lines(expected_statistics(rows)))
    return rows, raw, statistics


# Hand check of the expected statistics

def test_hand_state():
    print(f"{HAND} at 25 C: U = 8/33 with holds, 4/29 without")
    assert len(STATES) == 36
    assert expected_statistics(raw_rows())[(HAND, 25)][3] == pytest.approx(HAND_U, rel=1e-12)
    assert expected_statistics(raw_rows(holds=False))[(HAND, 25)][3] == pytest.approx(HAND_U_NO_HOLDS, rel=1e-12)


# Matching statistics

def test_matching_statistics_pass(files):
    _, raw, statistics = files
    done = run(raw, statistics)
    assert done.returncode == 0
    print(f"excess = {figure(done)}")
    assert figure(done) <= 1.0
    assert len(re.findall(r"^\S+ (25|125) \S+ \S+$", done.stdout, re.MULTILINE)) == 72
    assert reported_u(done, HAND, 25)[1] == pytest.approx(HAND_U, rel=1e-12)


# Limit of 1e-9 relative, with the report above and below

@pytest.mark.parametrize("offset, code", [(2e-9, 1), (-2e-9, 1), (1.01e-9, 1), (-1.01e-9, 1),
                                          (0.5e-9, 0), (-0.5e-9, 0), (0.99e-9, 0), (-0.99e-9, 0)])
def test_limit(tmp_path, files, offset, code):
    rows, raw, _ = files
    table = expected_statistics(rows)
    samples, mean, sd, u = table[(HAND, 125)]
    table[(HAND, 125)] = (samples, mean, sd, u * (1 + offset))
    print(f"U of {HAND} at 125 C reported {offset:+.2e} relative")
    done = run(raw, write(tmp_path / "off.csv", statistics_lines(table)))
    assert done.returncode == code
    assert figure(done) == pytest.approx(abs(offset) / 1e-9, abs=2e-4)


def test_past_limit_without_flag_prints_and_exits_zero(tmp_path, files):
    rows, raw, _ = files
    table = expected_statistics(rows)
    samples, mean, sd, u = table[(HAND, 125)]
    table[(HAND, 125)] = (samples, mean, sd, u * (1 + 2e-9))
    print("U 2e-9 off without --limit: the figure is printed for signoff, the exit is 0")
    done = run(raw, write(tmp_path / "off.csv", statistics_lines(table)), limit=False)
    assert done.returncode == 0
    assert figure(done) == pytest.approx(2.0, abs=2e-4)
    assert "times the limit" in done.stderr


# Worst row wins in either order

@pytest.mark.parametrize("first, last", [(2e-9, 0.5e-9), (0.5e-9, 2e-9), (-2e-9, 0.5e-9), (0.5e-9, -2e-9)])
def test_worst_row(tmp_path, files, first, last):
    rows, raw, _ = files
    table = expected_statistics(rows)
    for key, offset in (((STATES[0][0], 25), first), ((STATES[-1][0], 125), last)):
        samples, mean, sd, u = table[key]
        table[key] = (samples, mean, sd, u * (1 + offset))
    print(f"first row off by {first:+.1e}, last by {last:+.1e}")
    done = run(raw, write(tmp_path / "off.csv", statistics_lines(table)))
    assert done.returncode == 1
    assert figure(done) == pytest.approx(2.0, abs=2e-4)


# Hold sources in the row power

def test_holds_change_u(tmp_path):
    print("the same samples with and without hold currents")
    figures = []
    for holds in (True, False):
        rows = raw_rows(holds=holds)
        raw = write(tmp_path / f"tt_{holds}.csv", raw_lines(rows))
        statistics = write(tmp_path / f"statistics_{holds}.csv", statistics_lines(expected_statistics(rows)))
        done = run(raw, statistics)
        assert done.returncode == 0
        figures.append(reported_u(done, HAND, 25)[1])
    print(f"U of {HAND} at 25 C: {figures[0]:.6f} with holds, {figures[1]:.6f} without")
    assert figures[0] == pytest.approx(HAND_U, rel=1e-12)
    assert figures[1] == pytest.approx(HAND_U_NO_HOLDS, rel=1e-12)


def test_statistics_without_holds_fail(tmp_path, files):
    _, raw, _ = files
    print("statistics of the hold-free samples against the raw file with holds")
    statistics = write(tmp_path / "no_holds.csv", statistics_lines(expected_statistics(raw_rows(holds=False))))
    done = run(raw, statistics)
    assert done.returncode == 1
    assert figure(done) > 1.0


# Refused raw files

def line_of(lines, instance, state, temp, sample):
    for number, line in enumerate(lines):
        fields = line.split(",")
        if fields[:5] == [str(sample), str(1000 + sample), instance, state, str(temp)]:
            return number
    raise AssertionError(f"no line for {instance} {state}")


def set_field(lines, number, column, value):
    fields = lines[number].split(",")
    fields[HEADER.index(column)] = value
    lines[number] = ",".join(fields)


def without_holds(lines):
    keep = [index for index, name in enumerate(HEADER) if "hold" not in name]
    return [",".join(line.split(",")[index] for index in keep) for line in lines]


def garbled(lines):
    set_field(lines, 5, "I_VPWR_A", "1.2.3e-12")
    return lines, 6


def short_row(lines):
    lines[7] = lines[7].rsplit(",", 1)[0]
    return lines, 8


def duplicated(lines):
    lines.append(lines[9])
    return lines, len(lines)


def missing_row(lines):
    del lines[line_of(lines, "bit7", "RESET_B&!CLK&D&Q", 125, 1)]
    return lines, None


def wrong_seed(lines):
    set_field(lines, 4, "seed", "999")
    return lines, 5


def unknown_instance(lines):
    set_field(lines, 20, "instance", "bit8")
    return lines, 21


def reordered_state(lines):
    set_field(lines, 2, "state", "GATE&CLK&GCLK")
    return lines, 3


def not_finite(lines):
    set_field(lines, 3, "V_VPWR_V", "nan")
    return lines, 4


def half_pair(lines):
    set_field(lines, 6, "V_VPB_V", "")
    return lines, 7


def empty_hold(lines):
    number = line_of(lines, "gate", "CLK&GATE&GCLK", 25, 0)
    set_field(lines, number, "I_hold_M0_A", "")
    set_field(lines, number, "V_hold_M0_V", "")
    return lines, number + 1


def swapped_header(lines):
    lines[0] = lines[0].replace("I_D_A,V_D_V", "V_D_V,I_D_A")
    return lines, 1


@pytest.mark.parametrize("edit", [garbled, short_row, duplicated, missing_row, wrong_seed, unknown_instance,
                                  reordered_state, not_finite, half_pair, empty_hold, swapped_header])
def test_refused_raw(tmp_path, files, edit):
    rows, _, statistics = files
    lines, number = edit(raw_lines(rows))
    raw = write(tmp_path / "bad.csv", lines)
    print(f"raw file with {edit.__name__.replace('_', ' ')}")
    done = run(raw, statistics)
    assert done.returncode == 2
    assert "excess" not in done.stdout
    if number is None:
        assert f"{raw}: no row for bit7 in RESET_B&!CLK&D&Q at 125 C in sample 1" in done.stderr
    else:
        assert f"{raw}:{number}:" in done.stderr


# Sample count

@pytest.mark.parametrize("limit", [True, False], ids=["limit", "no limit"])
def test_one_sample_refused(tmp_path, files, limit):
    rows, _, _ = files
    raw = write(tmp_path / "one.csv", raw_lines([row for row in rows if row["sample"] == 0]))

    # Give the statistics finite figures, so only the sample count stands in the way
    table = {key: (1, mean, sd, u) for key, (_, mean, sd, u) in expected_statistics(rows).items()}
    statistics = write(tmp_path / "one_statistics.csv", statistics_lines(table))
    print(f"raw file of sample 0 only, {'with' if limit else 'without'} --limit")
    done = run(raw, statistics, limit=limit)
    assert done.returncode == 2
    assert f"{raw}: 1 sample gives no SD and no U" in done.stderr
    assert "excess" not in done.stdout


def test_two_samples_pass(tmp_path, files):
    rows, _, _ = files
    kept = [row for row in rows if row["sample"] < 2]
    raw = write(tmp_path / "two.csv", raw_lines(kept))
    statistics = write(tmp_path / "two_statistics.csv", statistics_lines(expected_statistics(kept, 2)))
    print("raw file of samples 0 and 1")
    done = run(raw, statistics)
    assert done.returncode == 0
    assert figure(done) <= 1.0


# Figures that overflow

@pytest.mark.parametrize("current, overflow", [("1e308", "the row power"), ("1e200", "the SD")])
@pytest.mark.parametrize("limit", [True, False], ids=["limit", "no limit"])
def test_overflow_refused(tmp_path, files, current, overflow, limit):
    rows, _, statistics = files
    lines = raw_lines(rows)
    set_field(lines, line_of(lines, "bit3", "RESET_B&!CLK&D&Q", 125, 1), "I_VPWR_A", current)
    raw = write(tmp_path / "huge.csv", lines)
    print(f"I_VPWR_A of {current} A in one row overflows {overflow}, {'with' if limit else 'without'} --limit")
    done = run(raw, statistics, limit=limit)
    assert done.returncode == 2
    assert f"{raw}: " in done.stderr and "at 125 C" in done.stderr and "not all finite" in done.stderr
    assert "excess" not in done.stdout


# Sources away from their levels

def supply_half(lines):
    set_field(lines, 10, "V_VPWR_V", "0.9")
    return lines, 10, "V_VPWR_V is 0.9 V, but 1.8 V on the first row"


def first_supply_half(lines):
    set_field(lines, 1, "V_VPWR_V", "0.9")
    return lines, 1, "V_VPB_V is 1.8 V, not 0.9 V in gate"


def slave_low_under_q(lines):
    number = line_of(lines, "bit3", "RESET_B&!CLK&D&Q", 25, 0)
    set_field(lines, number, "V_hold_slave_V", "0.0")
    return lines, number, "V_hold_slave_V is 0.0 V, not 1.8 V in bit3 RESET_B&!CLK&D&Q"


def master_at_data_while_clocked(lines):
    # With CLK high the master holds Q, not D
    number = line_of(lines, "bit5", "RESET_B&CLK&!D&Q", 125, 2)
    set_field(lines, number, "V_hold_master_V", "0.0")
    return lines, number, "V_hold_master_V is 0.0 V, not 1.8 V in bit5 RESET_B&CLK&!D&Q"


def gate_hold_low_under_enable(lines):
    number = line_of(lines, "gate", "!CLK&GATE&!GCLK", 25, 1)
    set_field(lines, number, "V_hold_M0_V", "0.0")
    return lines, number, "V_hold_M0_V is 0.0 V, not 1.8 V in gate !CLK&GATE&!GCLK"


def clock_high_in_low_state(lines):
    number = line_of(lines, "gate", "!CLK&!GATE&!GCLK", 125, 0)
    set_field(lines, number, "V_CLK_V", "1.8")
    return lines, number, "V_CLK_V is 1.8 V, not 0 V in gate !CLK&!GATE&!GCLK"


def ground_just_past(lines):
    set_field(lines, 12, "V_VGND_V", "2e-09")
    return lines, 12, "V_VGND_V is 2e-09 V, not 0 V"


def body_just_past(lines):
    set_field(lines, 14, "V_VPB_V", repr(1.8 + 2e-9))
    return lines, 14, "V_VPB_V is 1.800000002 V, not 1.8 V"


@pytest.mark.parametrize("edit", [supply_half, first_supply_half, slave_low_under_q, master_at_data_while_clocked,
                                  gate_hold_low_under_enable, clock_high_in_low_state, ground_just_past,
                                  body_just_past])
def test_refused_voltage(tmp_path, files, edit):
    rows, _, statistics = files
    lines, number, problem = edit(raw_lines(rows))
    raw = write(tmp_path / "bad.csv", lines)
    print(f"raw file with {edit.__name__.replace('_', ' ')}")
    done = run(raw, statistics)
    assert done.returncode == 2
    assert "excess" not in done.stdout
    assert f"{raw}:{number + 1}: {problem}" in done.stderr


@pytest.mark.parametrize("column, value", [("V_VGND_V", "5e-10"), ("V_VPB_V", repr(1.8 - 5e-10))])
def test_voltage_within_limit(tmp_path, files, column, value):
    rows, _, statistics = files
    lines = raw_lines(rows)
    set_field(lines, 12, column, value)
    print(f"{column} at {value} V on one row passes")
    done = run(write(tmp_path / "near.csv", lines), statistics)
    assert done.returncode == 0
    assert figure(done) <= 1.0


def test_raw_without_holds(tmp_path, files):
    rows, _, statistics = files
    print("raw file without the hold columns")
    raw = write(tmp_path / "no_holds.csv", without_holds(raw_lines(rows)))
    done = run(raw, statistics)
    assert done.returncode == 2
    assert "excess" not in done.stdout
    assert f"{raw}:1:" in done.stderr and "hold column" in done.stderr


@pytest.mark.parametrize("which", ["raw", "statistics"])
def test_missing_file(tmp_path, files, which):
    _, raw, statistics = files
    absent = tmp_path / "absent.csv"
    print(f"no {which} file")
    done = run(absent, statistics) if which == "raw" else run(raw, absent)
    assert done.returncode == 2
    assert str(absent) in done.stderr
    assert "excess" not in done.stdout


# Refused statistics files

def test_statistics_missing_state(tmp_path, files):
    rows, raw, _ = files
    table = expected_statistics(rows)
    del table[(STATES[17][0], 125)]
    print(f"statistics without {STATES[17][0]} at 125 C")
    done = run(raw, write(tmp_path / "short.csv", statistics_lines(table)))
    assert done.returncode == 1
    assert STATES[17][0] in done.stderr
    assert "excess" not in done.stdout


def test_statistics_wrong_samples(tmp_path, files):
    rows, raw, _ = files
    table = expected_statistics(rows)
    _, mean, sd, u = table[(HAND, 25)]
    table[(HAND, 25)] = (SAMPLES + 1, mean, sd, u)
    print(f"statistics giving {SAMPLES + 1} samples for {HAND} at 25 C")
    done = run(raw, write(tmp_path / "count.csv", statistics_lines(table)))
    assert done.returncode == 1
    assert "4 samples" in done.stderr
    assert "excess" not in done.stdout


def test_statistics_garbled_u(tmp_path, files):
    rows, raw, statistics = files
    lines = statistics.read_text().splitlines()
    fields = lines[4].split(",")
    fields[5] = "0.1x"
    lines[4] = ",".join(fields)
    print("statistics with an unreadable u")
    bad = write(tmp_path / "garbled.csv", lines)
    done = run(raw, bad)
    assert done.returncode == 2
    assert f"{bad}:5:" in done.stderr
    assert "excess" not in done.stdout
