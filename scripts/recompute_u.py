#!/usr/bin/env python3
# Monte Carlo U recomputation

import csv
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

LIMIT = 1e-9
LEVEL_LIMIT = 1e-9
RAILS = ("VPWR", "VGND", "VPB", "VNB")
SOURCES = RAILS + ("CLK", "GATE", "D", "RESET_B", "hold_M0", "hold_master", "hold_slave")
HOLDS = tuple(source for source in SOURCES if source.startswith("hold_"))
HEADER = ["sample", "seed", "instance", "state", "temp_C"] + [
    f"{kind}_{source}_{unit}" for source in SOURCES for kind, unit in (("I", "A"), ("V", "V"))]
STATISTICS = ["state", "temp_C", "samples", "mean_W", "sd_W", "u"]

GATE_PINS = ("CLK", "GATE", "GCLK")
BIT_PINS = ("RESET_B", "CLK", "D", "Q")
BITS = tuple(f"bit{index}" for index in range(8))
PINS = {"gate": GATE_PINS, **{bit: BIT_PINS for bit in BITS}}
OWN_SOURCES = {"gate": set(RAILS) | {"CLK", "GATE", "hold_M0"},
               **{bit: set(RAILS) | {"D", "RESET_B", "hold_master", "hold_slave"} for bit in BITS}}
LABEL_ORDER = ("CLK", "EN", "M0", "RESET_B", "D", "Q")

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
INTEGER = re.compile(r"\d+")


class InputError(Exception):
    pass


def when(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


def bank_states():
    table = []
    for clock, enable, latch, reset_b, data, stored in itertools.product((0, 1), repeat=6):
        if (clock == 1 or latch == enable) and (reset_b == 1 or stored == 0):
            gate = (clock, enable, clock & latch)
            bit = (reset_b, clock & latch, data, stored)
            table.append((when(LABEL_ORDER, (clock, enable, latch, reset_b, data, stored)), gate, bit))
    return table


def number(text, where, name):
    if not NUMBER.fullmatch(text):
        raise InputError(f"{where}: {name} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{where}: {name} {text!r} is not finite")
    return value


def levels_of(text, pins, where):
    """Pin levels of a when string that names every pin once, in the cell's own order."""
    literals = text.split("&")
    if len(literals) != len(pins):
        raise InputError(f"{where}: cannot read the state {text!r} with pins {'&'.join(pins)}")
    levels = []
    for literal, pin in zip(literals, pins):
        if literal == pin:
            levels.append(1)
        elif literal == f"!{pin}":
            levels.append(0)
        else:
            raise InputError(f"{where}: cannot read the state {text!r} with pins {'&'.join(pins)}")
    return tuple(levels)


def source_levels(instance, levels):
    """Level of every source of the instance in its state, as 0 or 1 times VDD."""
    wanted = {"VPWR": 1, "VGND": 0, "VPB": 1, "VNB": 0}
    if instance == "gate":
        clock, gate, gated = levels
        wanted.update(CLK=clock, GATE=gate, hold_M0=gated if clock else gate)
    else:
        reset_b, clock, data, stored = levels
        wanted.update(D=data, RESET_B=reset_b, hold_slave=stored, hold_master=stored if clock else data)
    return wanted


def check_voltages(voltages, instance, levels, state, vdd, where):
    """Refuse a row whose sources are not at the levels that the rail or the state gives them."""
    if voltages["VPWR"] != vdd:
        raise InputError(f"{where}: V_VPWR_V is {voltages['VPWR']!r} V, but {vdd!r} V on the first row")
    for source, level in source_levels(instance, levels).items():
        if abs(voltages[source] - vdd * level) > LEVEL_LIMIT:
            raise InputError(f"{where}: V_{source}_V is {voltages[source]!r} V, not {vdd * level:g} V "
                             f"in {instance} {state}")


def temperature(value):
    return f"{value:g}"


def open_csv(path):
    try:
        return open(path, newline="")
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None


def read_raw(path):
    """Row powers keyed by (instance, levels, temp, sample), with the sample numbers seen."""
    powers = {}
    samples = set()
    vdd = None
    with open_csv(path) as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise InputError(f"{path}:1: the file is empty")

        # Check the hold columns first to avoid a power that silently leaves them out
        missing = [f"{kind}_{hold}_{unit}" for hold in HOLDS for kind, unit in (("I", "A"), ("V", "V"))
                   if f"{kind}_{hold}_{unit}" not in header]
        if missing:
            raise InputError(f"{path}:1: the header lacks the hold column(s) {', '.join(missing)}, "
                             "so the power of a row cannot be summed")
        if header != HEADER:
            raise InputError(f"{path}:1: the header is not {','.join(HEADER)}")

        for row in reader:
            where = f"{path}:{reader.line_num}"
            if len(row) != len(HEADER):
                raise InputError(f"{where}: {len(row)} fields, expected {len(HEADER)}")
            sample_text, seed_text, instance, state, temp_text = row[:5]

            # Read the row's identity
            if not INTEGER.fullmatch(sample_text):
                raise InputError(f"{where}: sample {sample_text!r} is not a whole number")
            sample = int(sample_text)
            if not INTEGER.fullmatch(seed_text) or int(seed_text) != 1000 + sample:
                raise InputError(f"{where}: seed {seed_text!r} is not 1000 + sample {sample}")
            if instance not in PINS:
                raise InputError(f"{where}: unknown instance {instance!r}")
            levels = levels_of(state, PINS[instance], where)
            temp = number(temp_text, where, "temp_C")

            # Sum the filled source pairs
            power = 0.0
            voltages = {}
            for index, source in enumerate(SOURCES):
                current_text, voltage_text = row[5 + 2 * index], row[6 + 2 * index]
                filled = (current_text != "", voltage_text != "")
                if filled == (False, False):
                    if source in OWN_SOURCES[instance]:
                        raise InputError(f"{where}: {instance} has a {source} source but its pair is empty")
                    continue
                if filled != (True, True):
                    raise InputError(f"{where}: the {source} pair has one field empty")
                if source not in OWN_SOURCES[instance]:
                    raise InputError(f"{where}: {instance} has no {source} source but its pair is filled")
                current = number(current_text, where, f"I_{source}_A")
                voltage = number(voltage_text, where, f"V_{source}_V")
                voltages[source] = voltage
                power += voltage * current

            # Take VDD from the first row, then hold every source to its level
            if vdd is None:
                vdd = voltages["VPWR"]
                if not vdd > 0.0:
                    raise InputError(f"{where}: V_VPWR_V is {vdd!r} V, not a positive supply")
            check_voltages(voltages, instance, levels, state, vdd, where)

            key = (instance, levels, temp, sample)
            if key in powers:
                raise InputError(f"{where}: sample {sample}, {instance} {state} at {temp_text} C "
                                 "appears a second time")
            powers[key] = power
            samples.add(sample)

    if not samples:
        raise InputError(f"{path}: no sample rows")
    if samples != set(range(len(samples))):
        absent = sorted(set(range(max(samples) + 1)) - samples)
        raise InputError(f"{path}: samples are not 0 to N-1, sample {absent[0]} is absent")
    return powers, len(samples)


def read_statistics(path):
    report = {}
    with open_csv(path) as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise InputError(f"{path}:1: the file is empty")
        if header[:len(STATISTICS)] != STATISTICS:
            raise InputError(f"{path}:1: the header does not begin with {','.join(STATISTICS)}")
        if len(set(header)) != len(header):
            raise InputError(f"{path}:1: the header names a column twice")
        column = {name: header.index(name) for name in STATISTICS}

        for row in reader:
            where = f"{path}:{reader.line_num}"
            if len(row) != len(header):
                raise InputError(f"{where}: {len(row)} fields, expected {len(header)}")
            label = row[column["state"]]
            temp = number(row[column["temp_C"]], where, "temp_C")
            if not INTEGER.fullmatch(row[column["samples"]]):
                raise InputError(f"{where}: samples {row[column['samples']]!r} is not a whole number")
            for name in ("mean_W", "sd_W"):
                number(row[column[name]], where, name)
            u = number(row[column["u"]], where, "u")
            if (label, temp) in report:
                raise InputError(f"{where}: {label} at {temperature(temp)} C appears a second time")
            report[(label, temp)] = (int(row[column["samples"]]), u, where)
    return report


def recompute(powers, count, path):
    """Per-sample bank powers and their mean, SD and U for every state and temperature."""
    table = {}
    temps = sorted({key[2] for key in powers})
    states = bank_states()
    for temp in temps:
        print(f"{temperature(temp)} C: {len(states)} states over {count} samples", flush=True)
        for label, gate, bit in states:
            needs = [("gate", gate)] + [(name, bit) for name in BITS]
            values = np.empty(count)
            for sample in range(count):
                total = 0.0
                for instance, levels in needs:
                    key = (instance, levels, temp, sample)
                    if key not in powers:
                        pins = PINS[instance]
                        raise InputError(f"{path}: no row for {instance} in {when(pins, levels)} at {temperature(temp)} C "
                                         f"in sample {sample}, which {label} needs")
                    total += powers[key]
                values[sample] = total
            with np.errstate(all="ignore"):
                mean = float(np.mean(values))
                sd = float(np.std(values, ddof=1))
            if mean == 0.0:
                raise InputError(f"{label} at {temperature(temp)} C: the mean power is zero, so U is undefined")
            u = sd / mean

            # Refuse an overflow, because the comparison in main would pass over a NaN. A mean or SD that
            # is not finite always leaves U not finite.
            if not math.isfinite(u):
                raise InputError(f"{path}: {label} at {temperature(temp)} C has mean {mean!r} W, SD {sd!r} W "
                                 f"and U {u!r}, which are not all finite")
            table[(label, temp)] = (values, mean, sd, u)
    return table


def main(argv):
    # Exit 1 past the limit only when asked, because signoff judges the printed figure itself
    arguments = [word for word in argv[1:] if word != "--limit"]
    strict = len(arguments) < len(argv) - 1
    if len(arguments) != 2:
        print(f"usage: {Path(argv[0]).name} [--limit] RAW_CSV STATISTICS_CSV", file=sys.stderr)
        return 2
    raw_path, statistics_path = arguments

    # Read both files before printing any figure
    try:
        print(f"reading {raw_path}", flush=True)
        powers, count = read_raw(raw_path)
        print(f"{len(powers)} rows, {count} samples", flush=True)
        if count < 2:
            raise InputError(f"{raw_path}: {count} sample gives no SD and no U, at least 2 are needed")
        print(f"reading {statistics_path}", flush=True)
        report = read_statistics(statistics_path)
        table = recompute(powers, count, raw_path)
    except InputError as error:
        print(f"recompute_u: {error}", file=sys.stderr)
        return 2

    # Match the reported rows to the recomputed ones
    missing = sorted(set(table) - set(report), key=lambda key: (key[1], key[0]))
    extra = sorted(set(report) - set(table), key=lambda key: (key[1], key[0]))
    if missing or extra:
        for label, temp in missing:
            print(f"recompute_u: {statistics_path}: no row for {label} at {temperature(temp)} C", file=sys.stderr)
        for label, temp in extra:
            print(f"recompute_u: {report[(label, temp)][2]}: {label} at {temperature(temp)} C "
                  "is not a recomputed state and temperature", file=sys.stderr)
        return 1
    counts = [(key, report[key]) for key in table if report[key][0] != count]
    if counts:
        for (label, temp), (samples, _, where) in counts:
            print(f"recompute_u: {where}: {label} at {temperature(temp)} C reports {samples} samples, "
                  f"the raw file has {count}", file=sys.stderr)
        return 1

    # Compare U state by state
    excess = 0.0
    worst = None
    for key in sorted(table, key=lambda key: key[1]):
        label, temp = key
        u_report = report[key][1]
        u_recomputed = table[key][3]
        print(f"{label} {temperature(temp)} {u_report!r} {u_recomputed!r}")
        difference = abs(u_recomputed - u_report)
        if difference == 0.0:
            share = 0.0
        elif u_report == 0.0:
            share = math.inf
        else:
            share = difference / (LIMIT * abs(u_report))
        if worst is None or share > excess:
            excess, worst = share, key

    # Round the figure up, so that a printed 1.0000 never hides a miss
    shown = math.ceil(excess * 1e4) / 1e4 if math.isfinite(excess) else excess
    print(f"excess = {shown:.4f}")
    if excess > 1.0:
        label, temp = worst
        print(f"recompute_u: {label} at {temperature(temp)} C: U differs from the report by {excess:.4f} "
              f"times the limit of {LIMIT:g} relative", file=sys.stderr)
        return 1 if strict else 0
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
