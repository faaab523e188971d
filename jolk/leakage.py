# State preparation and leakage runs

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

from jolk import kit, netlist, ngspice, states
from jolk.ngspice import SimulationError

RAILS = ("VPWR", "VGND", "VPB", "VNB")
GROUNDS = ("VGND", "VNB")

# Preparation transient
CLOCK_EDGES_NS = (4.0, 8.0, 12.0)
RELEASE_NS = 1.0
RISE_NS = 0.1
CLOCK_MOVE_NS = 16.0
DATA_MOVE_NS = 18.0
STOP_NS = 22.0
PREPARE_TEMP = 25.0

# Acceptance of an operating point
BALANCE_FLOOR_A = 1e-15
BALANCE_SHARE = 1e-3
LEVEL_SHARE = 0.10


@dataclass
class Job:
    cell: str
    corner: str
    netlist: Path
    run_dir: Path
    cache_dir: Path
    subckt: str | None = None
    solver: str | None = None

    @property
    def function(self) -> states.CellFunction:
        return states.function(self.cell)

    @property
    def vdd(self) -> float:
        return kit.CORNERS[self.corner].vdd

    def deck_values(self, subckt: netlist.Subckt) -> dict:
        return {
            "cell": subckt.name,
            "corner": self.corner,
            "model_lib": kit.model_lib(),
            "section": self.corner,
            "netlist": self.netlist.read_text(),
            "vdd": self.vdd,
            "solver": self.solver,
        }


def rail_level(pin: str, vdd: float) -> float:
    return 0.0 if pin in GROUNDS else vdd


def pattern_label(pattern: tuple) -> str:
    return ",".join(f"{name}={value}" for name, value in pattern)


def load_cell(path: Path, cell: str, name: str | None = None) -> netlist.Subckt:
    """A cell's subcircuit, under the kit's name unless another is given."""
    library = netlist.read_library(path)
    full = name or states.function(cell).full_name
    if full not in library:
        raise SimulationError(f"{path} holds no subcircuit {full}")
    return library[full]


def inner_nodes(subckt: netlist.Subckt) -> list[str]:
    ports = {port.upper() for port in subckt.ports}
    nodes = {}
    for device in subckt.devices:
        for node in device.nodes:
            if node.upper() not in ports:
                nodes[node] = None
    return sorted(nodes)


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def write_wave(kind, pattern: dict, vdd: float) -> list[tuple[float, float]]:
    if kind == "clock":
        points, level = [(0.0, 0.0)], 0.0
        for edge in CLOCK_EDGES_NS:
            points += [(edge, level), (edge + RISE_NS, vdd - level)]
            level = vdd - level
        return points
    if kind == "release":
        return [(0.0, 0.0), (RELEASE_NS, 0.0), (RELEASE_NS + RISE_NS, vdd)]
    if isinstance(kind, str):
        return [(0.0, vdd * pattern[kind])]
    return [(0.0, vdd * kind)]


def write_end(kind, pattern: dict) -> int:
    if kind in ("clock", "release"):
        return 1
    if isinstance(kind, str):
        return pattern[kind]
    return kind


def check_level(label: str, name: str, value: float, wanted: int, vdd: float) -> None:
    target = vdd * wanted
    if abs(value - target) > LEVEL_SHARE * vdd:
        raise SimulationError(f"{label}: {name} is {value:.4g} V, not within 10% of {target:g} V")


def check_balance(label: str, currents: dict) -> float:
    """Refuse currents that do not sum to zero within 1 fA plus 0.1% of the largest rail current,
    and return that limit."""
    limit = BALANCE_FLOOR_A + BALANCE_SHARE * max(abs(currents[name]) for name in RAILS)
    balance = sum(currents.values())
    if abs(balance) > limit:
        raise SimulationError(f"{label}: currents sum to {balance:.3e} A")
    return limit


# State preparation

def settle_wave(kind, pattern: dict, level: int, vdd: float) -> list[tuple[float, float]]:
    """The write sequence, then the move to the state's own input level."""
    points = write_wave(kind, pattern, vdd)
    start = write_end(kind, pattern)
    moved = CLOCK_MOVE_NS if kind == "clock" else DATA_MOVE_NS
    points += [(moved, vdd * start), (moved + RISE_NS, vdd * level)]

    # Refuse any point off the rails
    if any(value not in (0.0, vdd) for _, value in points):
        raise SimulationError(f"write wave {kind!r} for {pattern} moved to {level} leaves the rails: {points}")
    return points


def prepare(job: Job) -> dict:
    """Nodeset table of every state, from a transient that writes its stored pattern and then
    moves the inputs to the state's levels."""
    function = job.function
    subckt = load_cell(job.netlist, job.cell, job.subckt)
    nodes = inner_nodes(subckt)
    table = states.states(job.cell)

    copies = []
    for index, state in enumerate(table):
        stored = dict(state.pattern)
        sources = []
        nets = {pin: pin if pin in RAILS else f"{pin}_p{index}" for pin in subckt.ports}
        for pin in function.inputs:
            wave = settle_wave(function.write[pin], stored, state.inputs[pin], job.vdd)
            sources.append(f"v{pin}_p{index} {nets[pin]} 0 {pwl(wave)}")
        probes = [f"v(xp{index}.{node})[last]" for node in nodes]
        probes += [f"v({nets[pin]})[last]" for pin in function.outputs]
        copies.append({
            "index": index,
            "label": state.when,
            "sources": sources,
            "instance": f"xp{index} " + " ".join(nets[pin] for pin in subckt.ports) + f" {subckt.name}",
            "probes": ngspice.chunks(probes),
            "probe_names": probes,
        })

    deck = ngspice.render(
        "prepare.sp.j2",
        **job.deck_values(subckt),
        temp=PREPARE_TEMP,
        copies=copies,
        step="10p",
        stop=f"{STOP_NS:g}n",
    )
    log = ngspice.simulate(deck, job.run_dir, job.cache_dir)
    found = ngspice.sections(log)
    nodesets = {}
    for copy, state in zip(copies, table):
        label = f"{job.cell} {job.corner} preparation of {state.when}"
        values = ngspice.section_values(found, str(copy["index"]), copy["probe_names"], label)
        levels = {node: values[f"v(xp{copy['index']}.{node})[last]"] for node in nodes}
        for pin in function.outputs:
            levels[pin] = values[f"v({pin}_p{copy['index']})[last]"]

        # Check the state reached
        for pin, wanted in state.outputs.items():
            check_level(label, pin, levels[pin], wanted, job.vdd)
        for node, wanted in states.node_levels(job.cell, state).items():
            check_level(label, node, levels[node], wanted, job.vdd)
        nodesets[state.when] = levels

    return nodesets


# Leakage runs

def source_power(currents: dict, voltages: dict) -> float:
    """Power delivered by every source into the cell."""
    return sum(voltages[name] * currents[name] for name in currents)


def nodeset_parameters(subckt: netlist.Subckt, function: states.CellFunction) -> tuple[dict, dict, list[dict]]:
    """A deck parameter and a probe for every inner node and output, and the deck's nodeset rows."""
    nodes = inner_nodes(subckt)
    parameters = {node: f"n{index}" for index, node in enumerate(nodes + list(function.outputs))}
    probe_of = {node: f"xdut.{node}" for node in nodes}
    probe_of.update({pin: pin for pin in function.outputs})
    node_rows = [{"param": parameters[node], "probe": probe_of[node]} for node in parameters]
    return parameters, probe_of, node_rows


def state_group(job: Job, index: int, state: states.State, nodesets: dict, parameters: dict) -> dict:
    """One state's nodeset values and input levels, as the deck's control loop sets them."""
    if state.when not in nodesets:
        raise SimulationError(f"{job.cell} {job.corner}: no nodeset table for {state.when}")
    return {
        "index": index,
        "label": state.when,
        "nodeset": [{"param": parameters[node], "value": f"{nodesets[state.when][node]:.9g}"}
                    for node in parameters],
        "sources": [(pin, f"{job.vdd * level:g}") for pin, level in state.inputs.items()],
    }


def measure(job: Job, nodesets: dict, temps=kit.TEMPS) -> list[dict]:
    """Rail and input currents of every state at every temperature, in one session."""
    function = job.function
    subckt = load_cell(job.netlist, job.cell, job.subckt)
    sources = list(RAILS) + list(function.inputs)
    parameters, probe_of, node_rows = nodeset_parameters(subckt, function)

    table = states.states(job.cell)
    groups = [state_group(job, index, state, nodesets, parameters) for index, state in enumerate(table)]

    stored_nodes = list(function.stored_nodes)
    current_names = [f"i(v{name})" for name in sources]
    level_names = [f"v({pin})" for pin in function.outputs] + [f"v(xdut.{node})" for node in stored_nodes]
    deck = ngspice.render(
        "leakage.sp.j2",
        **job.deck_values(subckt),
        inputs=function.inputs,
        instance="xdut " + " ".join(subckt.ports) + f" {subckt.name}",
        nodes=node_rows,
        states=groups,
        temps=[f"{temp:g}" for temp in temps],
        probes=ngspice.chunks(current_names + level_names),
    )
    log = ngspice.simulate(deck, job.run_dir, job.cache_dir)
    found = ngspice.sections(log)
    voltages = {name: rail_level(name, job.vdd) for name in RAILS}
    records = []
    for index, state in enumerate(table):
        voltages.update({pin: job.vdd * level for pin, level in state.inputs.items()})
        for temp in temps:
            label = f"{job.cell} {job.corner} state {state.when} at {temp:g} C"
            values = ngspice.section_values(found, f"{index} {temp:g}", current_names + level_names, label)

            # Current into the cell at each pin
            currents = {name: -values[f"i(v{name})"] for name in sources}
            check_balance(label, currents)

            for pin, wanted in state.outputs.items():
                check_level(label, pin, values[f"v({pin})"], wanted, job.vdd)
            for node, wanted in states.node_levels(job.cell, state).items():
                check_level(label, node, values[f"v(xdut.{node})"], wanted, job.vdd)

            records.append({
                "cell": subckt.name,
                "corner": job.corner,
                "when": state.when,
                "pattern": pattern_label(state.pattern),
                "temp": temp,
                "currents": currents,
                "power": source_power(currents, voltages),
            })

    return records


def write_csv(records: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(records[0]["currents"])
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "when", "pattern", "temp_C"] + [f"I_{name}_A" for name in names]
                        + ["power_W"])
        for record in records:
            writer.writerow([record["cell"], record["corner"], record["when"], record["pattern"],
                             f"{record['temp']:g}"]
                            + [f"{record['currents'][name]:.6e}" for name in names]
                            + [f"{record['power']:.6e}"])


def finite(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_csv(path: Path) -> list[dict]:
    if not path.is_file():
        raise SimulationError(f"missing leakage table {path}")
    records = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        required = {"cell", "corner", "when", "pattern", "temp_C", "power_W"}
        required |= {f"I_{rail}_A" for rail in RAILS}
        if reader.fieldnames is None or not required <= set(reader.fieldnames):
            raise SimulationError(f"{path}: header lacks {sorted(required - set(reader.fieldnames or []))}")
        for number, row in enumerate(reader, start=2):
            try:
                records.append({
                    "cell": row["cell"],
                    "corner": row["corner"],
                    "when": row["when"],
                    "pattern": row["pattern"],
                    "temp": finite(row["temp_C"]),
                    "currents": {name[2:-2]: finite(value) for name, value in row.items()
                                 if name.startswith("I_") and name.endswith("_A")},
                    "power": finite(row["power_W"]),
                })
            except (TypeError, ValueError):
                raise SimulationError(f"{path}:{number}: cannot read the row") from None
    if not records:
        raise SimulationError(f"{path}: no rows")
    return records


def read_nodesets(path: Path, cell: str | None = None) -> dict:
    """Nodeset tables by when string, each a finite voltage per node; with a cell, one for each of its states."""
    if not path.is_file():
        raise SimulationError(f"missing nodeset table {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SimulationError(f"{path}: cannot read the nodeset table ({error})") from None
    if not isinstance(table, dict) or not table:
        raise SimulationError(f"{path}: no states")
    for when, levels in table.items():
        if not isinstance(levels, dict) or not levels:
            raise SimulationError(f"{path}: {when} has no node voltages")
        for node, value in levels.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SimulationError(f"{path}: {when} gives {node} the voltage {value!r}")
    if cell is not None and set(table) != {state.when for state in states.states(cell)}:
        raise SimulationError(f"{path}: does not hold one table for every state of {cell}")
    return table


def prepare_cell(cell: str, corner: str, netlist_path: Path, build: Path, subckt: str | None = None,
                 solver: str | None = None) -> dict:
    """Prepare every state and write the nodeset tables to BUILD/prepare/CORNER/CELL.json."""
    short = states.function(cell).name
    preparation = Job(cell, corner, netlist_path, build / "run" / f"prepare.{short}.{corner}", build / "cache",
                      subckt, solver)
    nodesets = prepare(preparation)
    (build / "prepare" / corner).mkdir(parents=True, exist_ok=True)
    (build / "prepare" / corner / f"{short}.json").write_text(json.dumps(nodesets, indent=1))
    return nodesets


def characterise(cell: str, corner: str, netlist_path: Path, build: Path) -> list[dict]:
    short = states.function(cell).name
    nodesets = prepare_cell(cell, corner, netlist_path, build)

    leakage = Job(cell, corner, netlist_path, build / "run" / f"leakage.{short}.{corner}", build / "cache")
    records = measure(leakage, nodesets)
    write_csv(records, build / "leakage" / corner / f"{short}.csv")
    return records
