#!/usr/bin/env python3
# Playback of mixed bank states

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from direct import OPTIONS, DirectError, excess, judged, ngspice, printed, subcircuit

from jolk import bank, kit
from jolk.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
STATES_PATH = ROOT / "tests" / "cases" / "playback" / "states.csv"
COUNT = 10
STORED_HIGH = 4

RAILS = ("VPWR", "VPB", "VGND", "VNB")
GATE_CELL = "sky130_fd_sc_hd__dlclkp_2"
BIT_CELL = "sky130_fd_sc_hd__dfrtp_4"
BITS = bank.BITS
DATA = tuple(f"D{index}" for index in range(BITS))
OUTPUTS = tuple(f"Q{index}" for index in range(BITS))
INPUTS = ("CLK", "EN", "RESET_B") + DATA
EDGE_NS = 0.05
STOP_NS = 20.0
STEP_NS = 0.05


def fail(message: str) -> None:
    print(f"playback: {message}", file=sys.stderr)
    sys.exit(1)


# State list

@dataclass(frozen=True)
class State:
    name: str
    clock: int
    enable: int
    latch: int
    reset_b: int
    data: tuple[int, ...]
    stored: tuple[int, ...]

    @property
    def gated_clock(self) -> int:
        return self.clock & self.latch

    @property
    def levels(self) -> dict[str, int]:
        levels = {"CLK": self.clock, "EN": self.enable, "RESET_B": self.reset_b}
        levels.update(zip(DATA, self.data))
        return levels

    @property
    def pins(self) -> str:
        data = "".join(map(str, self.data))
        stored = "".join(map(str, self.stored))
        return f"CLK {self.clock} EN {self.enable} M0 {self.latch} RESET_B {self.reset_b} D {data} Q {stored}"

    def pattern(self) -> bank.Pattern:
        return bank.Pattern(self.clock, self.enable, self.latch, self.reset_b, self.data, self.stored)


def read_states(path: Path) -> list[State]:
    try:
        listed = bank.read_patterns(path)
    except bank.BankError as error:
        fail(str(error))
    return [State(name, pattern.clock, pattern.enable, pattern.latch, pattern.reset_b, pattern.data, pattern.stored)
            for name, pattern in listed]


def check_states(table: list[State]) -> None:
    """The list holds ten distinct reachable states with mixed bits and covers every pin level."""
    if len(table) != COUNT:
        fail(f"{len(table)} states listed, not {COUNT}")
    names = [state.name for state in table]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        fail(f"{', '.join(twice)} named more than once")
    seen = {}
    for state in table:
        key = (state.clock, state.enable, state.latch, state.reset_b, state.data, state.stored)
        if key in seen:
            fail(f"{state.name} repeats the levels of {seen[key]}")
        seen[key] = state.name

    for state in table:
        if len(set(state.data)) == 1 and len(set(state.stored)) == 1:
            fail(f"{state.name}: every D and every Q is uniform, so the loop runs this state")
        if state.clock == 0 and state.latch != state.enable:
            fail(f"{state.name}: M0 differs from EN while CLK is low, where the gate latch follows EN")
        if state.reset_b == 0 and any(state.stored):
            fail(f"{state.name}: RESET_B is low, but Q is not low on every bit")

    for label, levels in (("CLK", {state.clock for state in table}), ("EN", {state.enable for state in table})):
        if levels != {0, 1}:
            fail(f"every state has {label} at {levels.pop()}")
    if not any(state.reset_b == 0 for state in table):
        fail("no state has RESET_B low")
    high = sum(all(state.stored) for state in table)
    if high < STORED_HIGH:
        fail(f"{high} states hold every Q high, fewer than {STORED_HIGH}")


# Stimulus

def wave(start: int, *changes: tuple[float, int]) -> list[tuple[float, int]]:
    """Steps from a start level, leaving out changes that keep the level."""
    steps = [(0.0, start)]
    for time, level in changes:
        if level != steps[-1][1]:
            steps.append((time, level))
    return steps


def waves(state: State) -> dict[str, list[tuple[float, int]]]:
    # Write Q through D on one GCLK edge, load M0 into the gate latch while CLK is low, then raise CLK where
    # the state holds it high. D still carries Q at that edge, so an open gate rewrites the same values.
    # D, EN and RESET_B move to the state's levels last, with no edge.
    steps = {
        "CLK": wave(0, (4, 1), (8, 0), (12, state.clock)),
        "EN": wave(1, (10, state.latch), (14, state.enable)),
        "RESET_B": wave(0, (2, 1), (14, state.reset_b)),
    }
    for pin, stored, data in zip(DATA, state.stored, state.data):
        steps[pin] = wave(stored, (14, data))
    return steps


def check_waves(state: State, steps: dict[str, list[tuple[float, int]]]) -> None:
    if sorted(steps) != sorted(INPUTS):
        fail(f"{state.name}: inputs {sorted(steps)} are not the bank's {sorted(INPUTS)}")
    for pin, levels in steps.items():
        if not levels or levels[0][0] != 0:
            fail(f"{state.name}: {pin} has no level at 0 ns")
        times = [time for time, _ in levels]
        if times != sorted(set(times)) or times[-1] + EDGE_NS >= STOP_NS:
            fail(f"{state.name}: {pin} steps at {times} ns are not in order before {STOP_NS:g} ns")
        for _, level in levels:
            if type(level) is not int or level not in (0, 1):
                fail(f"{state.name}: {pin} is driven to level {level!r}, not 0 or 1")
        if levels[-1][1] != state.levels[pin]:
            fail(f"{state.name}: {pin} ends at {levels[-1][1]}, but the state has {state.levels[pin]}")


def pwl(steps: list[tuple[float, int]], vdd: float) -> str:
    points = [f"0 {vdd * steps[0][1]:g}"]
    level = steps[0][1]
    for time, value in steps[1:]:
        points += [f"{time:g}n {vdd * level:g}", f"{time + EDGE_NS:g}n {vdd * value:g}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def sources(steps: dict[str, list[tuple[float, int]]], vdd: float, dc: bool) -> list[str]:
    lines = [f"v{rail} {rail} 0 {vdd if rail in ('VPWR', 'VPB') else 0.0:g}" for rail in RAILS]
    for pin in INPUTS:
        value = f"{vdd * steps[pin][-1][1]:g}" if dc else pwl(steps[pin], vdd)
        lines.append(f"v{pin} {pin} 0 {value}")
    return lines


def source_levels(state: State, vdd: float) -> dict[str, float]:
    levels = {rail: vdd if rail in ("VPWR", "VPB") else 0.0 for rail in RAILS}
    levels.update({pin: vdd * level for pin, level in state.levels.items()})
    return levels


# Bank from the kit's cells

def connections() -> dict[str, dict[str, str]]:
    rails = {rail: rail for rail in RAILS}
    wiring = {"gate": {"CLK": "CLK", "GATE": "EN", "GCLK": "GCLK", **rails}}
    for index in range(BITS):
        wiring[f"bit{index}"] = {"CLK": "GCLK", "D": f"D{index}", "RESET_B": "RESET_B", "Q": f"Q{index}", **rails}
    return wiring


def instances(ports: dict[str, list[str]]) -> list[str]:
    lines = []
    for instance, wiring in connections().items():
        cell = GATE_CELL if instance == "gate" else BIT_CELL
        lines.append(f"x{instance} " + " ".join(wiring[port] for port in ports[cell]) + f" {cell}")
    return lines


def bank_nodes(nodes: dict[str, list[str]]) -> list[str]:
    """Every node of the bank that no source drives."""
    found = ["GCLK", *OUTPUTS]
    for instance in connections():
        cell = GATE_CELL if instance == "gate" else BIT_CELL
        found += [f"x{instance}.{node}" for node in nodes[cell]]
    return found


def spice_lines(path: Path, seen: tuple = ()) -> list[str]:
    """A netlist's lines with continuations joined, and the files it includes read in."""
    if path in seen or not path.is_file():
        fail(f"cannot read the netlist {path}")
    lines = []
    for line in re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace")).splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            included = Path(match.group(1))
            lines += spice_lines(included if included.is_absolute() else path.parent / included, (*seen, path))
        else:
            lines.append(line)
    return lines


def check_macro(path: Path, ports: dict[str, list[str]]) -> None:
    """The macro that signoff judges has the ports and the wiring of the bank built here."""
    lines = spice_lines(path)
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{bank.NAME}\s", line, re.I)), None)
    if start is None:
        fail(f"{path} defines no subcircuit {bank.NAME}")
    if lines[start].split()[2:] != list(bank.PORTS):
        fail(f"{bank.NAME} in {path} has ports {lines[start].split()[2:]}, not {list(bank.PORTS)}")
    found = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0][0].lower() == "x":
            found[words[0]] = words[1:-1]
    wanted = {line.split()[0]: line.split()[1:-1] for line in instances(ports)}
    if found != wanted:
        fail(f"{bank.NAME} in {path} is wired {found}, not {wanted}")


def kit_bank(netlist: Path) -> tuple[Path, dict, list[str]]:
    """The kit's cell file, the gate's and the bit's ports, and the bank's free nodes, after checking that the
    judged macro is wired as the bank built from the kit's cells."""
    try:
        cells = kit.cell_spice()
    except kit.KitError as error:
        fail(str(error))
    ports, nodes = {}, {}
    for cell in (GATE_CELL, BIT_CELL):
        ports[cell], nodes[cell] = subcircuit(cells, cell)
    check_macro(netlist, ports)
    return cells, ports, bank_nodes(nodes)


# Sessions

def decks(state: State, header: str, cells: Path, ports: dict, nodes: list[str], vdd: float,
          finals: dict[str, float] | None) -> str:
    """The transient that writes the state, or with the final voltages given, the operating point."""
    steps = waves(state)
    check_waves(state, steps)
    kind = "transient" if finals is None else "operating point"
    lines = [f"* playback {kind} {state.name}", header, f'.include "{cells}"', OPTIONS]
    lines += sources(steps, vdd, dc=finals is not None) + instances(ports)
    if finals is None:
        lines += [".control", "set num_threads=1", "set numdgt=12"]
        lines += [f"tran {STEP_NS:g}n {STOP_NS:g}n", "let last = length(time) - 1"]
        lines += [f"print v({node})[last]" for node in nodes]
    else:
        lines += [f".nodeset v({node})={finals[node]:.9g}" for node in nodes]
        lines += [".control", "set num_threads=1", "set numdgt=12"]
        lines += ["op"] + [f"print i(v{name})" for name in RAILS + INPUTS]
        lines += [f"print v({node})" for node in ("GCLK",) + OUTPUTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct_power(state: State, values: dict[str, float], vdd: float) -> float:
    """Power that every source delivers into the bank."""
    power = 0.0
    for name, volts in source_levels(state, vdd).items():
        current = values.get(f"i(v{name.lower()})")
        if current is None:
            fail(f"{state.name}: no current printed for {name}")
        power -= volts * current
    return power


def check_outputs(state: State, values: dict[str, float], vdd: float) -> None:
    wanted = {"GCLK": state.gated_clock, **dict(zip(OUTPUTS, state.stored))}
    for pin, level in wanted.items():
        voltage = values.get(f"v({pin.lower()})")
        if voltage is None or abs(voltage - vdd * level) > 0.1 * vdd:
            fail(f"{state.name}: {pin} is {voltage} V, not {vdd * level:g} V")


def run_state(state: State, folder: Path, header: str, cells: Path, ports: dict, nodes: list[str],
              vdd: float) -> float:
    log = ngspice(decks(state, header, cells, ports, nodes, vdd, None), folder, "transient", strict=False)
    values = printed(log)
    finals = {}
    for node in nodes:
        value = values.get(f"v({node.lower()})[last]")
        if value is None:
            fail(f"{state.name}: transient printed no value for {node}")
        finals[node] = value

    log = ngspice(decks(state, header, cells, ports, nodes, vdd, finals), folder, "point", strict=True)
    values = printed(log)
    check_outputs(state, values, vdd)
    return direct_power(state, values, vdd)


# Prediction

def instance_rows(process: str) -> list[dict]:
    path = Path("build") / "leakage" / process / f"{bank.NAME}.instances.csv"
    try:
        return bank.read_instances(path)
    except SimulationError as error:
        fail(str(error))


def predicted(rows: list[dict], state: State, temp: float) -> float:
    try:
        return bank.compose(rows, state.pattern(), temp)["power"]
    except bank.BankError as error:
        fail(f"{state.name}: {error}")


def main() -> None:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError, OSError) as error:
        fail(f"cannot read the signoff environment ({error})")

    # Check the list and the predictions before simulating
    table = read_states(STATES_PATH)
    check_states(table)
    rows = instance_rows(process)
    predictions = {state.name: predicted(rows, state, temp) for state in table}

    cells, ports, probes = kit_bank(netlist)

    # Run every state in its own session pair
    print(f"playback: {len(table)} states of {bank.NAME} at {corner}, {temp:g} C", flush=True)
    worst = 0.0
    for state in table:
        direct = run_state(state, folder / state.name, header, cells, ports, probes, vdd)
        model = predictions[state.name]
        worst = max(worst, judged(f"playback: {state.name} ({state.pins}) at {corner}: direct {direct * 1e12:.4f} pW, "
                                  f"predicted {model * 1e12:.4f} pW", model, direct, vdd))
    print(f"worst_excess = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except DirectError as error:
        fail(str(error))
