# Register bank macro

import csv
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from jolk import kit, leakage, netlist, ngspice, states
from jolk.leakage import RAILS, check_balance, check_level, finite, pattern_label, rail_level, source_power
from jolk.ngspice import SimulationError

NAME = "jolk_regbank8"
METER = f"{NAME}_meter"
MONTE_CARLO = f"{NAME}_mc"
BITS = 8
GATE_CELL = "dlclkp_2"
BIT_CELL = "dfrtp_4"
INSTANCES = ("gate",) + tuple(f"bit{index}" for index in range(BITS))

DATA = tuple(f"D{index}" for index in range(BITS))
OUTPUTS = tuple(f"Q{index}" for index in range(BITS))
INPUTS = ("CLK", "EN", "RESET_B") + DATA
PORTS = INPUTS + ("VGND", "VNB", "VPB", "VPWR") + OUTPUTS

# Labels name the bank's own levels. M0 is the gate latch, and D and Q stand for every bit's
LABEL_ORDER = ("CLK", "EN", "M0", "RESET_B", "D", "Q")


class BankError(ValueError):
    pass


@dataclass(frozen=True)
class BankState:
    clock: int
    enable: int
    latch: int
    reset_b: int
    data: int
    stored: int

    @property
    def levels(self) -> dict:
        return dict(zip(LABEL_ORDER, (self.clock, self.enable, self.latch, self.reset_b, self.data, self.stored)))

    @property
    def label(self) -> str:
        return states.when_string(self.levels)

    @property
    def gated_clock(self) -> int:
        return self.clock & self.latch

    @property
    def written(self) -> bool:
        """Whether the pins tell the state apart: the gate latch holds EN."""
        return self.latch == self.enable

    @property
    def pins(self) -> dict:
        levels = {"CLK": self.clock, "EN": self.enable, "RESET_B": self.reset_b}
        levels.update({pin: self.data for pin in DATA})
        levels.update({pin: self.stored for pin in OUTPUTS})
        return levels

    @property
    def when(self) -> str:
        if not self.written:
            raise BankError(f"{self.label}: the gate latch differs from EN, so no when string tells it")
        return states.when_string(self.pins)

    def gate_state(self) -> states.State:
        return cell_state(GATE_CELL, {"CLK": self.clock, "GATE": self.enable}, {"M0": self.latch})

    def bit_state(self) -> states.State:
        return cell_state(BIT_CELL, {"RESET_B": self.reset_b, "CLK": self.gated_clock, "D": self.data},
                          {"IQ": self.stored})


def cell_state(cell: str, inputs: dict, stored: dict) -> states.State:
    for state in states.states(cell):
        if state.inputs == inputs and state.stored == stored:
            return state
    raise BankError(f"{cell} has no state with inputs {inputs} and stored {stored}")


def bank_states() -> list[BankState]:
    """Uniform-data states: the gate latch follows EN while CLK is low, and a cleared bit holds 0."""
    table = []
    for clock, enable, latch, reset_b, data, stored in itertools.product((0, 1), repeat=6):
        if clock == 0 and latch != enable:
            continue
        if reset_b == 0 and stored == 1:
            continue
        table.append(BankState(clock, enable, latch, reset_b, data, stored))
    return table


def state_of_label(label: str) -> BankState:
    levels = states.parse_when(label, LABEL_ORDER)
    state = BankState(*(levels[name] for name in LABEL_ORDER))
    if state not in bank_states():
        raise BankError(f"{label} is not a state of {NAME}")
    return state


def state_of_when(when: str) -> BankState:
    """The written state that a Liberty when string of the macro names."""
    levels = states.parse_when(when, tuple(BankState(0, 0, 0, 1, 0, 0).pins))
    for group in (DATA, OUTPUTS):
        if len({levels[pin] for pin in group}) != 1:
            raise BankError(f"when {when!r}: {group[0]} to {group[-1]} are not uniform")
    state = BankState(levels["CLK"], levels["EN"], levels["EN"], levels["RESET_B"], levels["D0"], levels["Q0"])
    if state not in bank_states():
        raise BankError(f"when {when!r} is not reachable in {NAME}")
    return state


def reachable(when: str) -> bool:
    try:
        state_of_when(when)
    except (BankError, states.StateError):
        return False
    return True


# Netlists

def inner_name(cell: str) -> str:
    # Renamed so that a deck may also load the kit's own subcircuits
    return f"{NAME}_{cell}"


def bank_subckt(name: str, library: dict, meter: bool, meter_reset: bool = False) -> list[str]:
    """The macro's subcircuit; the measurement variant feeds each instance's rails through its own 0 V source,
    and with meter_reset each bit's RESET_B too."""
    gate_ports = list(library[netlist.full_name(GATE_CELL)].ports)
    bit_ports = list(library[netlist.full_name(BIT_CELL)].ports)
    lines = netlist.wrap([".subckt", name, *PORTS])
    for instance in INSTANCES:
        rails = {rail: f"{rail}_{instance}" if meter else rail for rail in RAILS}
        if instance == "gate":
            connections = {"CLK": "CLK", "GATE": "EN", "GCLK": "GCLK", **rails}
            lines += netlist.wrap([f"x{instance}", *(connections[port] for port in gate_ports), inner_name(GATE_CELL)])
        else:
            index = int(instance.removeprefix("bit"))
            reset = f"RESET_B_{instance}" if meter_reset else "RESET_B"
            connections = {"CLK": "GCLK", "D": f"D{index}", "RESET_B": reset, "Q": f"Q{index}", **rails}
            lines += netlist.wrap([f"x{instance}", *(connections[port] for port in bit_ports), inner_name(BIT_CELL)])
            if meter_reset:
                lines.append(f"vm_{instance}_reset_b RESET_B {reset} 0")
        if meter:
            lines += [f"vm_{instance}_{rail.lower()} {rail} {rail}_{instance} 0" for rail in RAILS]
    lines.append(f".ends {name}")
    return lines


def write_netlists(out: Path) -> tuple[Path, Path, Path]:
    """The plain macro, its measurement variant and the Monte Carlo variant, which also meters each bit's
    RESET_B, each with the flat cells it instantiates."""
    source = kit.cell_spice()
    library = netlist.read_library(source)
    cells = []
    for cell in (GATE_CELL, BIT_CELL):
        flat = netlist.flatten(netlist.full_name(cell), library)
        flat.name = inner_name(cell)
        cells.append(flat)

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, meter, meter_reset in ((NAME, False, False), (METER, True, False), (MONTE_CARLO, True, True)):
        path = out / f"{name}.sp"
        lines = [f"* {name}, generated by jolk.bank from {source.name}; do not edit"]
        for flat in cells:
            lines += netlist.subckt_lines(flat)
        lines += bank_subckt(name, library, meter, meter_reset)
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written[0], written[1], written[2]


# Leakage loop

def instance_probe(instance: str, node: str) -> str:
    """The bank-level name of a cell table's node."""
    if node == "GCLK":
        return "xdut.GCLK"
    if node == "Q":
        return f"Q{instance.removeprefix('bit')}"
    return f"xdut.x{instance}.{node}"


def composed_nodesets(state: BankState, gate_tables: dict, bit_tables: dict) -> dict[str, float]:
    """A bank state's nodesets, from the cell tables of its gate state and bit state."""
    values = {}
    gate = gate_tables[state.gate_state().when]
    values.update({instance_probe("gate", node): level for node, level in gate.items()})
    bit = bit_tables[state.bit_state().when]
    for instance in INSTANCES[1:]:
        values.update({instance_probe(instance, node): level for node, level in bit.items()})
    return values


def expected_levels(state: BankState) -> dict[str, int]:
    """Outputs and stored nodes that every accepted operating point must show."""
    levels = {"xdut.GCLK": state.gated_clock}
    gate = state.gate_state()
    levels.update({instance_probe("gate", node): level for node, level in states.node_levels(GATE_CELL, gate).items()})
    bit = state.bit_state()
    for instance in INSTANCES[1:]:
        levels[instance_probe(instance, "Q")] = state.stored
        levels.update({instance_probe(instance, node): level
                       for node, level in states.node_levels(BIT_CELL, bit).items()})
    return levels


def meter(instance: str, rail: str) -> str:
    return f"i(v.xdut.vm_{instance}_{rail.lower()})"


# Holds on the stored nodes

# Refuse a hold far above its instance's rails. Master and slave held apart with GCLK low pass the closed pass
# gate's leakage past both rails, which took a sound hold to 3.1 times the largest rail at ff, while a fight
# through an open pass gate carries 1.35e4 times it.
HOLD_RATIO = 100.0

# Storage nodes held, by the cell's own node names
HOLD_NODES = {
    GATE_CELL: (("M0", "a_643_307#"),),
    BIT_CELL: (("master", "a_761_289#"), ("slave", "a_1108_47#")),
}

# The other node of each held latch, which no hold sets. Its level shows a hold that fights the latch,
# whose current returns through a rail and so stays under the hold limit.
FREE_NODES = {
    GATE_CELL: (("M0", "a_477_413#"),),
    BIT_CELL: (("master", "a_543_47#"), ("slave", "a_1283_21#")),
}


@dataclass(frozen=True)
class Hold:
    instance: str
    role: str
    node: str

    @property
    def source(self) -> str:
        return f"vhold_{self.instance}_{self.role}"

    @property
    def probe(self) -> str:
        return instance_probe(self.instance, self.node)


def instance_cell(instance: str) -> str:
    return GATE_CELL if instance == "gate" else BIT_CELL


def holds() -> list[Hold]:
    found = []
    for instance in INSTANCES:
        found += [Hold(instance, role, node) for role, node in HOLD_NODES[instance_cell(instance)]]
    return found


def hold_level(hold: Hold, state: BankState) -> int:
    if hold.instance == "gate":
        return states.node_levels(GATE_CELL, state.gate_state())[hold.node]
    return states.node_levels(BIT_CELL, state.bit_state())[hold.node]


def held_levels(state: BankState) -> dict[str, int]:
    """The bank's own level checks, and the held latches' other nodes at the opposite level."""
    levels = expected_levels(state)
    for hold in holds():
        for role, node in FREE_NODES[instance_cell(hold.instance)]:
            if role == hold.role:
                levels[instance_probe(hold.instance, node)] = 1 - hold_level(hold, state)
    return levels


def check_hold(label: str, hold: Hold, current: float, rails: dict[str, float]) -> None:
    """Refuse a hold whose current exceeds HOLD_RATIO times its instance's largest rail current."""
    largest = max(abs(rails[rail]) for rail in RAILS)
    if abs(current) > HOLD_RATIO * largest:
        raise SimulationError(f"{label}: hold {hold.role} of {hold.instance} carries {current:.3e} A, more than "
                              f"{HOLD_RATIO:g} times the instance's largest rail current {largest:.3e} A")


def point_nodesets(state: BankState, gate_tables: dict, bit_tables: dict) -> dict[str, float]:
    """A state's nodesets on every node that no hold sets."""
    held = {hold.probe for hold in holds()}
    values = composed_nodesets(state, gate_tables, bit_tables)
    return {probe: value for probe, value in values.items() if probe not in held}


def session_errors(log: str, where: str) -> None:
    for line in log.splitlines():
        if "error" in line.lower():
            raise SimulationError(f"{where}: ngspice reported '{line.strip()}'")


# Extracted cells

def extracted_cell(cell: str) -> str:
    return f"{NAME}_extracted_{cell}"


def write_extracted_cells(source: Path, out: Path) -> list[Path]:
    """The bank's two extracted cells, each in a file of its own for its preparation."""
    library = netlist.read_library(source)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in (GATE_CELL, BIT_CELL):
        flat = netlist.flatten(extracted_cell(cell), library)
        path = out / f"{cell}.sp"
        lines = [f"* {flat.name}, generated by jolk.bank from {source}; do not edit", *netlist.subckt_lines(flat)]
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


# Leakage loop

@dataclass(frozen=True)
class Variant:
    """A netlist of the bank: the name its tables take, its measurement subcircuit, its cells' nodesets and the
    ngspice solver that it needs."""
    name: str
    meter: str
    prepare: str
    solver: str | None = None


# Newton fails within 0.01 C of -40 C on the extracted dfrtp_4 under ngspice's default SPARSE solver, and the
# stepped solution draws 17000 times the leakage; KLU solves it, so the extracted netlists take KLU.
EXTRACTED_SOLVER = "klu"
SCHEMATIC = Variant(NAME, METER, "prepare")
EXTRACTED = Variant(f"{NAME}_extracted", f"{NAME}_extracted_meter", "extracted/prepare", EXTRACTED_SOLVER)
BANKS = {"schematic": SCHEMATIC, "extracted": EXTRACTED}


def state_sources(state: BankState, vdd: float) -> list[tuple[str, str]]:
    sources = [(f"v{pin}", f"{vdd * level:g}") for pin, level in state.pins.items() if pin in INPUTS]
    return sources + [(hold.source, f"{vdd * hold_level(hold, state):g}") for hold in holds()]


def probe_names() -> tuple[list[str], list[str]]:
    """The currents and levels that every operating point prints."""
    current_names = [f"i(v{name})" for name in RAILS + INPUTS] + [f"i({hold.source})" for hold in holds()]
    current_names += [meter(instance, rail) for instance in INSTANCES for rail in RAILS]
    return current_names, [f"v({probe})" for probe in held_levels(bank_states()[0])]


def deck(corner: str, variant: Variant, netlist_text: str, runs: list[tuple[int, list[int], bool]], start: dict,
         temps) -> tuple[str, list[str], list[str]]:
    """A session of runs over the uniform states with hold sources on the stored nodes. A plain run takes one
    reset and solves its states from the first state's nodesets; a refined run solves each of its states once
    by any means and again by Newton alone from that solution."""
    vdd = kit.CORNERS[corner].vdd
    table = bank_states()
    groups = [{"index": index, "label": state.label, "sources": state_sources(state, vdd)}
              for index, state in enumerate(table)]
    probes = list(start)
    parameters = {probe: f"n{index}" for index, probe in enumerate(probes)}
    sessions = [{"sample": number, "seed": None, "parameters": [], "refine": refine,
                 "points": [groups[index] for index in indices]} for number, indices, refine in runs]

    current_names, level_names = probe_names()
    text = ngspice.render(
        "held.sp.j2",
        title=f"jolk leakage {variant.name} {corner}",
        model_lib=kit.model_lib(),
        section=corner,
        netlist=netlist_text,
        solver=variant.solver,
        vdd=vdd,
        inputs=INPUTS,
        holds=[{"source": hold.source, "probe": hold.probe} for hold in holds()],
        nodes=[{"param": parameters[probe], "probe": probe, "value": f"{start[probe]:.9g}"} for probe in probes],
        instance="xdut " + " ".join(PORTS) + f" {variant.meter}",
        runs=sessions,
        temps=[f"{temp:g}" for temp in temps],
        probes=ngspice.chunks(current_names + level_names),
    )
    return text, current_names, level_names


def instance_power(currents: dict, vdd: float) -> float:
    return sum(rail_level(rail, vdd) * currents[rail] for rail in RAILS)


def booked_rail(hold: Hold, state: BankState) -> str:
    """The rail that a hold stands in for: a node held high draws from VPWR through its latch's pull-up, and a
    node held low returns to VGND through its pull-down."""
    return "VPWR" if hold_level(hold, state) else "VGND"


def point_records(variant: Variant, corner: str, state: BankState, temp: float, values: dict,
                  label: str) -> tuple[dict, list[dict]]:
    """The bank's record and its instances' rows of one operating point, after the balance, meter, level and
    hold checks, with each hold's current booked to the rail it stands in for."""
    vdd = kit.CORNERS[corner].vdd
    held = holds()

    # Current into the bank at each pin and hold, and into each instance at each rail
    delivered = {name: -values[f"i(v{name})"] for name in RAILS + INPUTS}
    delivered.update({hold.source: -values[f"i({hold.source})"] for hold in held})
    limit = check_balance(label, delivered)
    for rail in RAILS:
        metered = sum(values[meter(instance, rail)] for instance in INSTANCES)
        if abs(metered - delivered[rail]) > limit:
            raise SimulationError(f"{label}: the instances draw {metered:.3e} A from {rail}, "
                                  f"the rail delivers {delivered[rail]:.3e} A")
    for probe, wanted in held_levels(state).items():
        check_level(label, probe, values[f"v({probe})"], wanted, vdd)

    # Book each hold to its instance's rail
    currents = {name: delivered[name] for name in RAILS + INPUTS}
    rows = []
    for instance in INSTANCES:
        own = {rail: values[meter(instance, rail)] for rail in RAILS}
        for hold in (hold for hold in held if hold.instance == instance):
            check_hold(label, hold, delivered[hold.source], own)
        for hold in (hold for hold in held if hold.instance == instance):
            own[booked_rail(hold, state)] += delivered[hold.source]
            currents[booked_rail(hold, state)] += delivered[hold.source]
        rows.append({"state": state.label, "temp": temp, "instance": instance, "currents": own,
                     "power": instance_power(own, vdd)})

    voltages = {name: rail_level(name, vdd) for name in RAILS}
    voltages.update({pin: vdd * level for pin, level in state.pins.items() if pin in INPUTS})
    record = {
        "cell": variant.name,
        "corner": corner,
        "when": state.label,
        "pattern": pattern_label((("IQ", state.stored), ("M0", state.latch))),
        "temp": temp,
        "currents": currents,
        "power": source_power(currents, voltages),
    }
    total = sum(row["power"] for row in rows) + sum(currents[pin] * voltages[pin] for pin in INPUTS)
    if abs(total - record["power"]) > limit * vdd:
        raise SimulationError(f"{label}: the instances' power {total:.4e} W differs from the bank's "
                              f"{record['power']:.4e} W")
    return record, rows


def solver_note(lines: list[str]) -> bool:
    return any(word in line.lower() for line in lines for word in ngspice.STEPPING)


def solve_held(session, runs: list[tuple[int, list[int]]], temps, run_dir: Path) -> tuple[dict, list[tuple[int, int]]]:
    """Log sections of every point of every run, by marker, and the points that were refined.

    `session(runs, folder)` runs one ngspice session of (run, points, refine) and returns its sections. A point
    that steps leaves the solver's state changed for the points after it under the same reset, so those are
    solved again in a new session, and the stepped point is refined alone. Each pass settles at least one point.
    """
    found, refined = {}, []
    remaining = [(run, list(points)) for run, points in runs]
    passes = 0
    while remaining:
        folder = run_dir if passes == 0 else run_dir / f"rerun{passes}"
        sections = session([(run, points, False) for run, points in remaining], folder)
        stepped, later = [], []
        for run, points in remaining:
            for position, index in enumerate(points):
                markers = [f"{run} {index} {temp:g}" for temp in temps]
                if any(solver_note(sections.get(marker, [])) for marker in markers):
                    stepped.append((run, index))
                    later.append((run, points[position + 1:]))
                    break
                found.update({marker: sections[marker] for marker in markers if marker in sections})

        # Refine each stepped point under resets of its own
        if stepped:
            found.update(session([(run, [index], True) for run, index in stepped], run_dir / f"refine{passes}"))
            refined += stepped
        remaining = [(run, points) for run, points in later if points]
        passes += 1
    return found, refined


def measure(corner: str, variant: Variant, meter_netlist: Path, prepare_dir: Path, run_dir: Path, cache_dir: Path,
            temps=kit.TEMPS) -> tuple[list[dict], list[dict], list[int]]:
    """Rail currents of the bank and of each instance, for every state at every temperature, and the states
    that were refined.

    One reset serves every state: hold sources set the stored nodes, and every op starts from the first
    state's nodesets. A state that Newton cannot solve from there without stepping is refined, and the states
    after it are solved again under a new reset.
    """
    gate_tables = leakage.read_nodesets(prepare_dir / f"{GATE_CELL}.json", GATE_CELL)
    bit_tables = leakage.read_nodesets(prepare_dir / f"{BIT_CELL}.json", BIT_CELL)
    table = bank_states()
    start = point_nodesets(table[0], gate_tables, bit_tables)
    netlist_text = meter_netlist.read_text()
    check_probes(netlist.read_library(meter_netlist), variant)
    current_names, level_names = probe_names()

    def session(runs: list, folder: Path) -> dict:
        text, _, _ = deck(corner, variant, netlist_text, runs, start, temps)
        log = ngspice.simulate(text, folder, cache_dir)
        session_errors(log, f"{variant.name} {corner} in {folder}")
        return ngspice.sections(log)

    found, refined = solve_held(session, [(0, list(range(len(table))))], temps, run_dir)

    records, instance_rows = [], []
    for index, state in enumerate(table):
        for temp in temps:
            label = f"{variant.name} {corner} state {state.label} at {temp:g} C"
            values = ngspice.section_values(found, f"0 {index} {temp:g}", current_names + level_names, label)
            record, rows = point_records(variant, corner, state, temp, values, label)
            records.append(record)
            instance_rows += rows
    return records, instance_rows, [index for _, index in refined]


def check_probes(library: dict, variant: Variant) -> None:
    """Refuse a measurement netlist whose instances lack a node that the holds and level checks name, because
    ngspice would make a new node of it and read its held level there."""
    if variant.meter not in library:
        raise SimulationError(f"the measurement netlist holds no subcircuit {variant.meter}")
    masters = {device.name.lower(): device.model for device in library[variant.meter].devices}
    for instance in INSTANCES:
        master = masters.get(f"x{instance}")
        if master is None or master not in library:
            raise SimulationError(f"{variant.meter} has no instance x{instance} of a subcircuit in its file")
        nodes = {node for device in library[master].devices for node in device.nodes}
        cell = instance_cell(instance)
        wanted = [node for _, node in HOLD_NODES[cell] + FREE_NODES[cell]] + list(states.function(cell).stored_nodes)
        missing = sorted(set(wanted) - nodes)
        if missing:
            raise SimulationError(f"{master} ({instance}) has no node {', '.join(missing)}")


# Instance table

INSTANCE_COLUMNS = ("state", "temp_C", "instance") + tuple(f"I_{rail}_A" for rail in RAILS) + ("power_W",)


def write_instances(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(INSTANCE_COLUMNS)
        for row in rows:
            writer.writerow([row["state"], f"{row['temp']:g}", row["instance"]]
                            + [f"{row['currents'][rail]:.6e}" for rail in RAILS] + [f"{row['power']:.6e}"])


def read_instances(path: Path) -> list[dict]:
    if not path.is_file():
        raise SimulationError(f"missing instance table {path}")
    rows = []
    seen = set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != INSTANCE_COLUMNS:
            raise SimulationError(f"{path}: header is not {','.join(INSTANCE_COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                if None in row or None in row.values():
                    raise ValueError(row)
                state = state_of_label(row["state"])
                if row["instance"] not in INSTANCES:
                    raise ValueError(row["instance"])
                entry = {"state": state.label, "temp": finite(row["temp_C"]), "instance": row["instance"],
                         "currents": {rail: finite(row[f"I_{rail}_A"]) for rail in RAILS},
                         "power": finite(row["power_W"])}
            except (ValueError, states.StateError):
                raise SimulationError(f"{path}:{number}: cannot read the row") from None
            key = (entry["state"], entry["temp"], entry["instance"])
            if key in seen:
                raise SimulationError(f"{path}:{number}: {entry['instance']} in {entry['state']} at "
                                      f"{entry['temp']:g} C is listed twice")
            seen.add(key)
            rows.append(entry)
    if not rows:
        raise SimulationError(f"{path}: no rows")
    return rows


# Composition

@dataclass(frozen=True)
class Pattern:
    """A bank state with its own data and stored value on every bit."""
    clock: int
    enable: int
    latch: int
    reset_b: int
    data: tuple[int, ...]
    stored: tuple[int, ...]

    def uniform(self, bit: int) -> BankState:
        return BankState(self.clock, self.enable, self.latch, self.reset_b, self.data[bit], self.stored[bit])


PATTERN_COLUMNS = ("name", "CLK", "EN", "M0", "RESET_B", "D", "Q")


def read_patterns(path: Path) -> list[tuple[str, Pattern]]:
    """Named states with a level of its own on every bit, D and Q each given bit 0 first."""
    path = Path(path)
    if not path.is_file():
        raise BankError(f"missing state list {path}")
    patterns = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != PATTERN_COLUMNS:
            raise BankError(f"{path}: header is not {','.join(PATTERN_COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            where = f"{path}:{number}: cannot read the row"
            if None in row or None in row.values():
                raise BankError(f"{where}: wrong number of fields")
            if not re.fullmatch(r"\w+", row["name"]):
                raise BankError(f"{where}: name {row['name']!r} is not a word")
            for column in PATTERN_COLUMNS[1:5]:
                if row[column] not in ("0", "1"):
                    raise BankError(f"{where}: {column} is {row[column]!r}, not 0 or 1")
            for column in PATTERN_COLUMNS[5:]:
                if not re.fullmatch(rf"[01]{{{BITS}}}", row[column]):
                    raise BankError(f"{where}: {column} is {row[column]!r}, not {BITS} digits of 0 or 1")
            shared = [int(row[column]) for column in PATTERN_COLUMNS[1:5]]
            bits = [tuple(int(digit) for digit in row[column]) for column in PATTERN_COLUMNS[5:]]
            patterns.append((row["name"], Pattern(*shared, *bits)))
    return patterns


def compose(rows: list[dict], pattern: Pattern, temp: float) -> dict:
    """Power of a data pattern as the gate's power plus each bit's own power in the uniform state of its levels.

    The gate's power is taken from the uniform state with D and Q low, because the bits load GCLK with
    gates only and its power does not move with their data.
    """
    if len(pattern.data) != BITS or len(pattern.stored) != BITS:
        raise BankError(f"a pattern sets {BITS} data and stored levels")
    index = {(row["state"], row["temp"], row["instance"]): row for row in rows}
    known = set(bank_states())

    def power(state: BankState, instance: str) -> float:
        if state not in known:
            raise BankError(f"{state.label} is not a state of {NAME}")
        key = (state.label, temp, instance)
        if key not in index:
            raise BankError(f"no measurement of {instance} in {state.label} at {temp:g} C")
        return index[key]["power"]

    gate = power(BankState(pattern.clock, pattern.enable, pattern.latch, pattern.reset_b, 0, 0), "gate")
    bits = [power(pattern.uniform(bit), f"bit{bit}") for bit in range(BITS)]
    return {"gate": gate, "bits": bits, "power": gate + sum(bits)}


# Command

def characterise(corner: str, build: Path, variant: Variant = SCHEMATIC) -> tuple[list[dict], list[dict], list[int]]:
    records, rows, refined = measure(corner, variant, build / "netlist" / f"{variant.meter}.sp",
                                     build / variant.prepare / corner, build / "run" / f"leakage.{variant.name}.{corner}",
                                     build / "cache")
    leakage.write_csv(records, build / "leakage" / corner / f"{variant.name}.csv")
    write_instances(rows, build / "leakage" / corner / f"{variant.name}.instances.csv")
    return records, rows, refined
