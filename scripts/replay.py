#!/usr/bin/env python3
# Direct replay of written leakage states

import argparse
import csv
import itertools
import math
import os
import re
import sys
from pathlib import Path

from direct import OPTIONS, DirectError, excess, judged, ngspice, printed, subcircuit

from liberty.parser import parse_liberty

from jolk import rank

RAILS = ("VPWR", "VPB", "VGND", "VNB")
EDGE_NS = 0.05
STOP_NS = 12.0

# Output pins, which a state holds and never drives
OUTPUTS = {
    "sky130_fd_sc_hd__dlclkp_2": ("GCLK",),
    "sky130_fd_sc_hd__dfrtp_4": ("Q",),
    "sky130_fd_sc_hd__sdfxtp_2": ("Q",),
    "sky130_fd_sc_hd__edfxtp_1": ("Q",),
    "sky130_fd_sc_hd__dlxtn_1": ("Q",),
    "sky130_fd_sc_hd__sdlclkp_1": ("GCLK",),
}


def wave(start: int, *changes: tuple[float, int]) -> list[tuple[float, int]]:
    """Steps from a start level, leaving out changes that keep the level."""
    steps = [(0, start)]
    for time, level in changes:
        if level != steps[-1][1]:
            steps.append((time, level))
    return steps


def when_of(levels: dict[str, int]) -> str:
    return "&".join(pin if level else "!" + pin for pin, level in levels.items())


def sdfxtp_states() -> list:
    rows = []
    for clk, d, scd, sce, q in itertools.product((0, 1), repeat=5):
        # Clock Q in through D with scan off, then move to the state's levels
        inputs = {"CLK": wave(0, (2, 1), (6, clk)), "D": wave(q, (8, d)), "SCD": wave(scd),
                  "SCE": wave(0, (8, sce))}
        rows.append((when_of({"CLK": clk, "D": d, "SCD": scd, "SCE": sce, "Q": q}), inputs, {"Q": q}))
    return rows


def edfxtp_states() -> list:
    rows = []
    for clk, d, de, q in itertools.product((0, 1), repeat=4):
        # Clock Q in with the enable high, then move to the state's levels
        inputs = {"CLK": wave(0, (2, 1), (6, clk)), "D": wave(q, (8, d)), "DE": wave(1, (8, de))}
        rows.append((when_of({"CLK": clk, "D": d, "DE": de, "Q": q}), inputs, {"Q": q}))
    return rows


def dlxtn_states() -> list:
    rows = []
    for d, gate_n, q in itertools.product((0, 1), repeat=3):
        if not gate_n and d != q:
            continue
        # Pass Q while GATE_N is low, close the latch, then set D
        inputs = {"D": wave(q, (4, d)), "GATE_N": wave(0, (2, gate_n))}
        rows.append((when_of({"D": d, "GATE_N": gate_n, "Q": q}), inputs, {"Q": q}))
    return rows


def sdlclkp_states() -> list:
    rows = []
    for clk, gate, sce, latch in itertools.product((0, 1), repeat=4):
        if not clk and latch != gate | sce:
            continue
        # Pass the latch value through GATE while CLK is low, then raise CLK and set GATE and SCE
        if clk:
            inputs = {"CLK": wave(0, (2, 1)), "GATE": wave(latch, (4, gate)), "SCE": wave(0, (4, sce))}
        else:
            inputs = {"CLK": wave(0), "GATE": wave(gate), "SCE": wave(sce)}
        gclk = clk & latch
        rows.append((when_of({"CLK": clk, "GATE": gate, "GCLK": gclk, "SCE": sce}), inputs, {"GCLK": gclk}))
    return rows


# Inputs as steps (ns, level) and the output level each state must hold
STATES = {
    "sky130_fd_sc_hd__dlclkp_2": [
        ("!CLK&!GATE&!GCLK", {"CLK": [(0, 0)], "GATE": [(0, 0)]}, {"GCLK": 0}),
        ("!CLK&GATE&!GCLK", {"CLK": [(0, 0)], "GATE": [(0, 1)]}, {"GCLK": 0}),
        ("CLK&!GATE&!GCLK", {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 0)]}, {"GCLK": 0}),
        ("CLK&GATE&!GCLK", {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 0), (4, 1)]}, {"GCLK": 0}),
        ("CLK&!GATE&GCLK", {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 1), (4, 0)]}, {"GCLK": 1}),
        ("CLK&GATE&GCLK", {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 1)]}, {"GCLK": 1}),
    ],
    "sky130_fd_sc_hd__dfrtp_4": [
        ("!RESET_B&!CLK&!D&!Q", {"RESET_B": [(0, 0)], "CLK": [(0, 0)], "D": [(0, 0)]}, {"Q": 0}),
        ("!RESET_B&!CLK&D&!Q", {"RESET_B": [(0, 0)], "CLK": [(0, 0)], "D": [(0, 1)]}, {"Q": 0}),
        ("!RESET_B&CLK&!D&!Q", {"RESET_B": [(0, 0)], "CLK": [(0, 0), (2, 1)], "D": [(0, 0)]}, {"Q": 0}),
        ("!RESET_B&CLK&D&!Q", {"RESET_B": [(0, 0)], "CLK": [(0, 0), (2, 1)], "D": [(0, 1)]}, {"Q": 0}),
        ("RESET_B&!CLK&!D&!Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1), (6, 0)], "D": [(0, 0)]},
         {"Q": 0}),
        ("RESET_B&!CLK&D&!Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1), (6, 0)], "D": [(0, 0), (8, 1)]},
         {"Q": 0}),
        ("RESET_B&CLK&!D&!Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1)], "D": [(0, 0)]}, {"Q": 0}),
        ("RESET_B&CLK&D&!Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1)], "D": [(0, 0), (8, 1)]},
         {"Q": 0}),
        ("RESET_B&!CLK&!D&Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1), (6, 0)], "D": [(0, 1), (8, 0)]},
         {"Q": 1}),
        ("RESET_B&!CLK&D&Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1), (6, 0)], "D": [(0, 1)]},
         {"Q": 1}),
        ("RESET_B&CLK&!D&Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1)], "D": [(0, 1), (8, 0)]},
         {"Q": 1}),
        ("RESET_B&CLK&D&Q", {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1)], "D": [(0, 1)]}, {"Q": 1}),
    ],
    "sky130_fd_sc_hd__sdfxtp_2": sdfxtp_states(),
    "sky130_fd_sc_hd__edfxtp_1": edfxtp_states(),
    "sky130_fd_sc_hd__dlxtn_1": dlxtn_states(),
    "sky130_fd_sc_hd__sdlclkp_1": sdlclkp_states(),
}


def fail(message: str) -> None:
    print(f"replay: {message}", file=sys.stderr)
    sys.exit(1)


def pwl(steps: list[tuple[float, int]], vdd: float) -> str:
    points = [f"0 {vdd * steps[0][1]:g}"]
    level = steps[0][1]
    for time, value in steps[1:]:
        points += [f"{time:g}n {vdd * level:g}", f"{time + EDGE_NS:g}n {vdd * value:g}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def copies(cell: str, ports: list[str], vdd: float, dc: bool, rows: list | None = None) -> list[str]:
    lines = []
    for index, (when, inputs, _) in enumerate(STATES[cell] if rows is None else rows):
        nets = [f"{port}_{index}" for port in ports]
        for rail in RAILS:
            level = vdd if rail in ("VPWR", "VPB") else 0.0
            lines.append(f"v{rail}_{index} {rail}_{index} 0 {level:g}")
        for pin, steps in inputs.items():
            value = f"{vdd * steps[-1][1]:g}" if dc else pwl(steps, vdd)
            lines.append(f"v{pin}_{index} {pin}_{index} 0 {value}")
        lines.append(f"x{index} " + " ".join(nets) + f" {cell}")
    return lines


def when_levels(when: str) -> dict[str, int]:
    levels = {}
    for literal in when.split("&"):
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", literal)
        if match is None:
            fail(f"{when}: cannot read the literal {literal!r}")
        if match.group(2) in levels:
            fail(f"{when}: {match.group(2)} appears twice")
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


def check_states(cell: str, ports: list[str], states: list, whens: set[str]) -> None:
    """Every state's final input levels and held outputs are those of its when string, every level is
    0 or 1, and every written state is listed exactly once."""
    listed = [entry[0] for entry in states]
    twice = sorted({when for when in listed if listed.count(when) > 1})
    if twice:
        fail(f"{cell}: {', '.join(twice)} listed more than once")
    if set(listed) != whens:
        fail(f"{cell}: written states not listed: {sorted(whens - set(listed))}, "
             f"listed states not written: {sorted(set(listed) - whens)}")

    signals = sorted(port for port in ports if port not in RAILS)
    for when, inputs, held in states:
        levels = when_levels(when)
        if sorted([*inputs, *held]) != sorted(levels) or sorted(levels) != signals:
            fail(f"{when}: inputs {sorted(inputs)} and held outputs {sorted(held)} are not the pins "
                 f"of the when string and the cell's signal ports {signals}")
        if sorted(held) != sorted(OUTPUTS[cell]):
            fail(f"{when}: holds {sorted(held)}, but the cell's outputs are {sorted(OUTPUTS[cell])}")
        for pin, steps in inputs.items():
            if not steps or steps[0][0] != 0:
                fail(f"{when}: {pin} has no level at 0 ns")
            times = [time for time, _ in steps]
            if times != sorted(set(times)) or times[-1] + EDGE_NS >= STOP_NS:
                fail(f"{when}: {pin} steps at {times} ns are not in order before {STOP_NS:g} ns")
            for _, level in steps:
                if type(level) is not int or level not in (0, 1):
                    fail(f"{when}: {pin} is driven to level {level!r}, not 0 or 1")
            if steps[-1][1] != levels[pin]:
                fail(f"{when}: {pin} ends at {steps[-1][1]}, but the state has {levels[pin]}")
        for pin, level in held.items():
            if type(level) is not int or level not in (0, 1):
                fail(f"{when}: {pin} is held at level {level!r}, not 0 or 1")
            if level != levels[pin]:
                fail(f"{when}: {pin} is held at {level}, but the state has {levels[pin]}")


def check_sources(cell: str, lines: list[str], vdd: float, rows: list | None = None) -> None:
    """Every source of a deck ends at the level of its state's when string, and every point of a
    transient source lies on a rail."""
    sources = {}
    for line in lines:
        if not line.lower().startswith("v"):
            continue
        match = re.fullmatch(r"v(\w+)_(\d+) (\w+)_(\d+) 0 (.+)", line)
        if match is None:
            fail(f"cannot read the source line {line!r}")
        if match.group(1) != match.group(3) or match.group(2) != match.group(4):
            fail(f"source line {line!r} drives another net")
        value = match.group(5)
        words = value[4:-1].split()[1::2] if value.startswith("pwl(") else [value]
        try:
            volts = [float(word) for word in words]
        except ValueError:
            fail(f"cannot read the source line {line!r}")
        key = (match.group(1), int(match.group(2)))
        if key in sources:
            fail(f"source v{key[0]}_{key[1]} is written twice")
        sources[key] = volts

    for index, (when, inputs, _) in enumerate(STATES[cell] if rows is None else rows):
        wanted = {rail: (vdd if rail in ("VPWR", "VPB") else 0.0) for rail in RAILS}
        wanted.update({pin: vdd * level for pin, level in when_levels(when).items() if pin in inputs})
        for pin, level in wanted.items():
            volts = sources.pop((pin, index), None)
            if volts is None:
                fail(f"{when}: no source for {pin}")
            if any(min(abs(volt), abs(volt - vdd)) > 1e-9 for volt in volts):
                fail(f"{when}: {pin} is driven to {volts} V, not only to 0 and {vdd:g} V")
            if abs(volts[-1] - level) > 1e-9:
                fail(f"{when}: {pin} ends at {volts[-1]:g} V, not {level:g} V")
    if sources:
        fail(f"sources of no state: {sorted(sources)}")


def number(value, where: str) -> float:
    try:
        found = float(str(value))
    except ValueError:
        found = math.nan
    if not math.isfinite(found):
        fail(f"{where}: value {str(value)!r} is not a finite number")
    return found


def library_states(cell: str, corner: str) -> tuple[dict[str, float] | None, Path]:
    """Written leakage of every state of a cell in watts, or None where the corner's library leaves it out."""
    library_path = Path(f"build/lib/jolk__{corner}.lib")
    if not library_path.is_file():
        fail(f"missing {library_path}")
    try:
        library = parse_liberty(library_path.read_text())
    except Exception as error:
        first = str(error).strip().splitlines() or [type(error).__name__]
        fail(f"{library_path}: cannot read the library ({first[0]})")
    unit = str(library["leakage_power_unit"]).strip('"')
    scale = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3}.get(unit)
    if scale is None:
        fail(f"{library_path}: unknown leakage_power_unit {unit}")
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        models = {}
        for state in group.get_groups("leakage_power"):
            when = str(state["when"]).strip('"')
            if when in models:
                fail(f"{library_path}: {cell} has {when} twice")
            models[when] = number(state["value"], f"{library_path}: {cell} {when}") * scale
        return models, library_path
    return None, library_path


def written_states(cell: str, corner: str, temp: float, process: str) -> tuple[dict[str, float], str]:
    """The model's leakage of every state in watts: the written Liberty, or the loop's table where the
    kit comparison left the cell out of this corner."""
    models, library_path = library_states(cell, corner)
    if models is not None:
        return models, library_path.name

    models = {}
    table = Path(f"build/leakage/{process}/{cell.split('__')[-1]}.csv")
    if not table.is_file():
        fail(f"{cell} is not in {library_path} and {table} is missing")
    with table.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if float(row["temp_C"]) != temp:
                continue
            if row["when"] in models:
                fail(f"{table}: {row['when']} twice at {temp:g} C")
            models[row["when"]] = number(row["power_W"], f"{table}: {row['when']} at {temp:g} C")
    return models, table.as_posix()


def extremes(models: dict[str, float], vdd: float) -> list[tuple[str, str, list[str]]]:
    """The lowest and the highest written state by the project's ranking, each with its rank and the states
    tied with it. Where a tie names several states the first named is taken, and a state that is both
    lowest and highest is run once."""
    try:
        ranked = {"lowest": rank.lowest(models, vdd), "highest": rank.highest(models, vdd)}
    except rank.RankError as error:
        fail(str(error))
    chosen = {}
    for label, names in ranked.items():
        if names[0] in chosen:
            chosen[names[0]] = (f"{chosen[names[0]][0]} and {label}", chosen[names[0]][1])
        else:
            chosen[names[0]] = (label, names[1:])
    return [(label, when, tied) for when, (label, tied) in chosen.items()]


def print_choice(label: str, when: str, tied: list[str], models: dict[str, float], where: str) -> None:
    ties = f", tied with {', '.join(tied)}" if tied else ""
    print(f"replay: {label} written state {where}: {when}, {models[when] * 1e12:.4f} pW{ties}", flush=True)


def arguments(argv: list[str]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="replay.py", allow_abbrev=False)
    parser.add_argument("cell")
    parser.add_argument("--extremes", action="store_true", help="run only the lowest and highest written state")
    return parser.parse_args(argv)


def main() -> None:
    options = arguments(sys.argv[1:])
    cell = options.cell
    if cell not in STATES or cell not in OUTPUTS:
        fail(f"no replay states for {cell}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    process = os.environ["SIGNOFF_PROCESS"]
    ports, nodes = subcircuit(netlist, cell)

    # Check the listed states against the written ones
    models, source = written_states(cell, corner, temp, process)
    if not models:
        fail(f"{source}: no written state of {cell} at {temp:g} C")
    check_states(cell, ports, STATES[cell], set(models))

    # Pick the lowest and highest written state
    rows, ranks = STATES[cell], {}
    if options.extremes:
        chosen = extremes(models, vdd)
        for label, when, tied in chosen:
            print_choice(label, when, tied, models, f"of {cell} at {corner} ({source})")
        ranks = {when: f"{label} " for label, when, _ in chosen}
        rows = [next(entry for entry in STATES[cell] if entry[0] == when) for _, when, _ in chosen]

    # Write each state with a transient
    print(f"replay: writing {len(rows)} states of {cell} at {corner}", flush=True)
    sources = copies(cell, ports, vdd, dc=False, rows=rows)
    check_sources(cell, sources, vdd, rows=rows)
    transient = [f"* replay transient {cell}", header, netlist.read_text(), OPTIONS] + sources
    probes = [f"v(x{index}.{node})[last]" for index in range(len(rows)) for node in nodes]
    transient += [".control", "set numdgt=12", f"tran 10p {STOP_NS:g}n", "let last = length(time) - 1"]
    transient += [f"print {probe}" for probe in probes]
    transient += [".endc", ".end"]
    finals = printed(ngspice("\n".join(transient) + "\n", folder, "transient", strict=False))
    missing = [probe for probe in probes if probe.lower() not in finals]
    if missing:
        fail(f"transient printed no value for {missing[0]}")

    # Solve every state from its final voltages
    print(f"replay: solving {len(rows)} states from the transient's final voltages", flush=True)
    sources = copies(cell, ports, vdd, dc=True, rows=rows)
    check_sources(cell, sources, vdd, rows=rows)
    point = [f"* replay operating point {cell}", header, netlist.read_text(), OPTIONS] + sources
    point += [f".nodeset v({probe[2:-7]})={finals[probe.lower()]:.9g}" for probe in probes]
    currents = [f"i(v{name}_{index})" for index, (when, inputs, _) in enumerate(rows)
                for name in RAILS + tuple(inputs)]
    outputs = [f"v({pin}_{index})" for index, (when, _, held) in enumerate(rows)
               for pin in held]
    point += [".control", "set numdgt=12", "op"] + [f"print {name}" for name in currents + outputs]
    point += [".endc", ".end"]
    values = printed(ngspice("\n".join(point) + "\n", folder, "point", strict=True))

    worst = 0.0
    for index, (when, inputs, held) in enumerate(rows):
        for pin, level in held.items():
            voltage = values.get(f"v({pin.lower()}_{index})")
            if voltage is None or abs(voltage - vdd * level) > 0.1 * vdd:
                fail(f"{when}: {pin} is {voltage} V, not the state's level")
        power = 0.0
        for name in RAILS + tuple(inputs):
            current = values.get(f"i(v{name.lower()}_{index})")
            if current is None:
                fail(f"{when}: no current printed for {name}")
            level = vdd if name in ("VPWR", "VPB") else (vdd * inputs[name][-1][1] if name in inputs else 0.0)
            power -= level * current
        model = models[when]
        worst = max(worst, judged(f"replay: {ranks.get(when, '')}{when} at {corner}: direct {power * 1e12:.4f} pW, "
                                  f"written {model * 1e12:.4f} pW ({source})", model, power, vdd))
    print(f"worst_excess = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except DirectError as error:
        fail(str(error))
