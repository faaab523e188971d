# Input pin capacitance

import csv
import itertools
import math
import re
from pathlib import Path

from jolk import kit, leakage, netlist, ngspice, states
from jolk.leakage import RAILS
from jolk.ngspice import SimulationError

# Ramp of the pin under test, and the windows integrated after each edge
EDGE_NS = 0.1
RISE_AT_NS = 1.0
FALL_AT_NS = 4.0
STOP_NS = 7.0
STEP_PS = 10

# Settling: the last tenth of a window may carry at most 1% of its charge
TAIL_SHARE = 0.1
TAIL_LIMIT = 0.01

COLUMNS = ("cell", "corner", "temp_C", "pin", "rise_F", "fall_F", "rise_side", "fall_side",
           "least_rise_F", "least_fall_F")
TEMP_MATCH = 1e-6

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
ROW_COUNT = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
TABLE_HEADER = re.compile(r"^\s*Index\s+time\s+(\S+)\s*$")
TABLE_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")
SIDE_LEVEL = re.compile(r"([A-Z][A-Z0-9_]*)=([01])")


class CapacitanceError(SimulationError):
    pass


def function(cell: str) -> states.CellFunction:
    try:
        return states.written_function(cell)
    except states.StateError:
        raise CapacitanceError(f"no input list for {netlist.full_name(cell)}") from None


def inputs(cell: str) -> list[str]:
    """The cell's inputs in the kit's port order, which lists them alphabetically."""
    return sorted(function(cell).inputs)


def side_states(cell: str, pin: str) -> list[dict[str, int]]:
    """Every combination of levels on the inputs other than the one ramped."""
    full = netlist.full_name(cell)
    if pin not in inputs(full):
        raise CapacitanceError(f"{full} has no input {pin}")
    others = [other for other in inputs(full) if other != pin]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def side_name(levels: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def read_side(text: str) -> dict[str, int]:
    """Levels from a side state name such as 'CLK=0 D=1', refusing anything else."""
    levels: dict[str, int] = {}
    for word in text.split(" "):
        match = SIDE_LEVEL.fullmatch(word)
        if match is None or match.group(1) in levels:
            raise ValueError(text)
        levels[match.group(1)] = int(match.group(2))
    return levels


def copies(cell: str, pins: list[str]) -> list[tuple[str, dict[str, int]]]:
    """One copy of the cell per pin and side state, pins in the order given."""
    return [(pin, levels) for pin in pins for levels in side_states(cell, pin)]


def load_cell(path: Path, cell: str) -> netlist.Subckt:
    """The cell's flat subcircuit, whose ports must be the rails, inputs and outputs named here."""
    full = netlist.full_name(cell)
    wanted = inputs(full)
    if not path.is_file():
        raise CapacitanceError(f"missing flat netlist {path}; make it with jolk netlist --out {path.parent} {full}")
    library = netlist.read_library(path)
    if full not in library:
        raise CapacitanceError(f"{path} holds no subcircuit {full}")
    subckt = library[full]
    expected = set(RAILS) | set(wanted) | set(function(full).outputs)
    if set(subckt.ports) != expected or len(subckt.ports) != len(expected):
        raise CapacitanceError(f"{full}: ports {' '.join(subckt.ports)} are not {' '.join(sorted(expected))}")
    return subckt


# Deck

def ramp(vdd: float) -> str:
    points = [(0.0, 0.0), (RISE_AT_NS, 0.0), (RISE_AT_NS + EDGE_NS, vdd),
              (FALL_AT_NS, vdd), (FALL_AT_NS + EDGE_NS, 0.0)]
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def probe(pin: str, index: int) -> str:
    return f"i(v{pin}_c{index})".lower()


def start_state(cell: str, pin: str, levels: dict[str, int], nodesets: dict) -> tuple[str, dict]:
    """The state that a copy starts in, with the ramped pin low and the least stored value that the function
    allows there, and its nodeset table."""
    wanted = {**levels, pin: 0}
    for state in states.states(cell):
        if state.inputs == wanted:
            if state.when not in nodesets:
                raise CapacitanceError(f"{netlist.full_name(cell)}: no nodeset table for {state.when}")
            return state.when, nodesets[state.when]
    raise CapacitanceError(f"{netlist.full_name(cell)}: no state has the inputs {side_name(wanted)}")


def deck(cell: str, corner: str, subckt: netlist.Subckt, netlist_text: str, pins: list[str],
         temps, nodesets: dict) -> str:
    full = netlist.full_name(cell)
    vdd = kit.CORNERS[corner].vdd
    outputs = function(full).outputs
    blocks = []
    for index, (pin, levels) in enumerate(copies(full, pins)):
        nets = {port: port if port in RAILS else f"{port}_c{index}" for port in subckt.ports}
        sources = [f"v{pin}_c{index} {nets[pin]} 0 {ramp(vdd)}"]
        for other, level in levels.items():
            sources.append(f"v{other}_c{index} {nets[other]} 0 {vdd * level:g}")

        # Start from a prepared state, since the initial point of a latch loop can need gmin stepping
        when, start = start_state(full, pin, levels, nodesets)
        starts = [f".nodeset v({nets[node] if node in outputs else f'xc{index}.{node}'})={value:.9g}"
                  for node, value in start.items()]
        blocks.append({
            "pin": pin,
            "side": side_name(levels),
            "start": when,
            "sources": sources,
            "nodesets": starts,
            "instance": f"xc{index} " + " ".join(nets[port] for port in subckt.ports) + f" {subckt.name}",
            "probe": probe(pin, index),
        })
    return ngspice.render(
        "capacitance.sp.j2",
        cell=full,
        corner=corner,
        model_lib=kit.model_lib(),
        section=corner,
        netlist=netlist_text,
        vdd=vdd,
        copies=blocks,
        temps=[f"{temp:g}" for temp in temps],
        step=f"{STEP_PS}p",
        stop=f"{STOP_NS:g}n",
    )


# Log reading

def refuse_notes(log: str, label: str) -> None:
    for line in log.splitlines():
        lowered = line.lower()
        for word in ngspice.REFUSED:
            if word in lowered:
                raise CapacitanceError(f"{label}: ngspice reported '{line.strip()}'")


def waveforms(lines: list[str], label: str) -> tuple[float, dict[str, tuple[list[float], list[float]]]]:
    """The analysis temperature and every printed (time, current) table of one section."""
    temps = [float(match.group(1)) for line in lines if (match := ANALYSIS_TEMP.search(line))]
    counts = [int(match.group(1)) for line in lines if (match := ROW_COUNT.search(line))]
    if len(temps) != 1 or len(counts) != 1:
        raise CapacitanceError(f"{label}: expected one transient, found {len(temps)} temperatures "
                               f"and {len(counts)} row counts")

    tables: dict[str, tuple[list[float], list[float]]] = {}
    current = None
    for line in lines:
        header = TABLE_HEADER.match(line)
        if header:
            current = header.group(1).lower()
            tables.setdefault(current, ([], []))
            continue
        row = TABLE_ROW.match(line)
        if row is None or current is None:
            continue
        times, values = tables[current]
        try:
            index, time, value = int(row.group(1)), float(row.group(2)), float(row.group(3))
        except ValueError:
            raise CapacitanceError(f"{label}: cannot read '{line.strip()}'") from None
        if index != len(times) or not (math.isfinite(time) and math.isfinite(value)):
            raise CapacitanceError(f"{label}: row '{line.strip()}' of {current} is out of order or not finite")
        if times and time <= times[-1]:
            raise CapacitanceError(f"{label}: time does not increase at row {index} of {current}")
        times.append(time)
        values.append(value)

    # Refuse a truncated table
    for name, (times, _) in tables.items():
        if len(times) != counts[0]:
            raise CapacitanceError(f"{label}: {name} has {len(times)} of {counts[0]} rows")
    return temps[0], tables


def integrate(times: list[float], values: list[float], start: float, stop: float) -> float:
    """Trapezoidal integral over [start, stop], interpolating linearly at both ends."""
    if len(times) != len(values) or len(times) < 2:
        raise CapacitanceError("a waveform needs at least two points and one value per time")
    if not times[0] <= start < stop <= times[-1]:
        raise CapacitanceError(f"window {start:g} to {stop:g} s lies outside {times[0]:g} to {times[-1]:g} s")

    def at(time: float) -> float:
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(stop)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2
               for earlier, later in zip(points, points[1:]))


def edge_charge(times: list[float], currents: list[float], start: float, stop: float, label: str) -> float:
    """Charge into the pin over one window, refused when the window has not settled."""
    charge = integrate(times, currents, start, stop)
    tail = integrate(times, currents, stop - TAIL_SHARE * (stop - start), stop)
    if abs(tail) > TAIL_LIMIT * abs(charge):
        raise CapacitanceError(f"{label}: {abs(tail):.3e} C of {abs(charge):.3e} C arrives in the last "
                               f"{TAIL_SHARE:.0%} of the window, so the pin has not settled")
    return charge


def capacitances(rise_charge: float, fall_charge: float, swing: float, label: str) -> tuple[float, float]:
    """Rise and fall capacitance; a rise must deliver charge into the pin and a fall take it out."""
    if not rise_charge > 0:
        raise CapacitanceError(f"{label}: the rising edge delivers {rise_charge:.3e} C, not a positive charge")
    if not fall_charge < 0:
        raise CapacitanceError(f"{label}: the falling edge delivers {fall_charge:.3e} C, not a negative charge")
    return rise_charge / swing, -fall_charge / swing


def parse(log: str, cell: str, corner: str, pins: list[str], temps) -> list[dict]:
    full = netlist.full_name(cell)
    vdd = kit.CORNERS[corner].vdd
    refuse_notes(log, f"{full} {corner}")
    found = ngspice.sections(log)
    windows = {
        "rise": (RISE_AT_NS / 1e9, FALL_AT_NS / 1e9),
        "fall": (FALL_AT_NS / 1e9, STOP_NS / 1e9),
    }
    records = []
    for temp in temps:
        label = f"{full} {corner} at {temp:g} C"
        if f"{temp:g}" not in found:
            raise CapacitanceError(f"{label}: no values in the log")
        analysed, tables = waveforms(found[f"{temp:g}"], label)
        if abs(analysed - temp) > TEMP_MATCH:
            raise CapacitanceError(f"{label}: ngspice ran the transient at {analysed:g} C")
        for index, (pin, levels) in enumerate(copies(full, pins)):
            side = side_name(levels)
            name = probe(pin, index)
            if name not in tables:
                raise CapacitanceError(f"{label}: no waveform for {pin} with {side}")
            times, source_currents = tables[name]

            # Integrate on ngspice's own time points. The trapezoidal method rings after
            # each ramp corner, and the trapezoid rule on the same points cancels the ringing.
            currents = [-value for value in source_currents]
            charges = {edge: edge_charge(times, currents, *window, f"{label} {pin} with {side} {edge}")
                       for edge, window in windows.items()}
            rise, fall = capacitances(charges["rise"], charges["fall"], vdd, f"{label} {pin} with {side}")
            records.append({"cell": full, "corner": corner, "temp": temp, "pin": pin, "side": side,
                            "rise": rise, "fall": fall})
    return records


def largest(records: list[dict]) -> list[dict]:
    """One row per cell, corner, temperature and pin, with the largest and least value over its side states."""
    groups: dict[tuple, list[dict]] = {}
    for record in records:
        key = (record["cell"], record["corner"], record["temp"], record["pin"])
        groups.setdefault(key, []).append(record)

    rows = []
    for (cell, corner, temp, pin), group in groups.items():
        # Refuse an incomplete or repeated set of side states
        wanted = [side_name(levels) for levels in side_states(cell, pin)]
        sides = [record["side"] for record in group]
        if sorted(sides) != sorted(wanted):
            missing = [side for side in wanted if side not in sides]
            raise CapacitanceError(f"{cell} {corner} at {temp:g} C {pin}: side states "
                                   f"{' / '.join(sides)} are not the {len(wanted)} expected"
                                   + (f" (missing {' / '.join(missing)})" if missing else ""))

        rise = max(group, key=lambda record: record["rise"])
        fall = max(group, key=lambda record: record["fall"])
        rows.append({"cell": cell, "corner": corner, "temp": temp, "pin": pin,
                     "rise": rise["rise"], "fall": fall["fall"],
                     "rise_side": rise["side"], "fall_side": fall["side"],
                     "least_rise": min(record["rise"] for record in group),
                     "least_fall": min(record["fall"] for record in group)})
    return rows


# Runs

def measure(cell: str, corner: str, netlist_path: Path, run_dir: Path, cache_dir: Path, nodesets: dict,
            temps=kit.LIBERTY_TEMPS, pins=None) -> list[dict]:
    """Rise and fall capacitance of the cell's inputs under every side state, one copy each, in one session."""
    if corner not in kit.CORNERS:
        raise CapacitanceError(f"unknown process corner {corner!r}")
    subckt = load_cell(netlist_path, cell)
    chosen = inputs(cell) if pins is None else list(pins)
    unknown = [pin for pin in chosen if pin not in inputs(cell)]
    if unknown or not chosen:
        raise CapacitanceError(f"{netlist.full_name(cell)} has no input {', '.join(unknown) or '(none given)'}")
    text = deck(cell, corner, subckt, netlist_path.read_text(), chosen, temps, nodesets)
    log = ngspice.simulate(text, run_dir, cache_dir)
    return parse(log, cell, corner, chosen, temps)


def characterise(cell: str, corner: str, netlist_path: Path, build: Path) -> list[dict]:
    full = netlist.full_name(cell)
    short = netlist.short_name(full)
    run_dir = build / "run" / f"capacitance.{short}.{corner}"
    nodesets = leakage.read_nodesets(build / "prepare" / corner / f"{short}.json", full)
    rows = largest(measure(cell, corner, netlist_path, run_dir, build / "cache", nodesets))
    write_csv(rows, build / "capacitance" / corner / f"{short}.csv")
    return rows


# Tables

def write_csv(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["cell"], row["corner"], f"{row['temp']:g}", row["pin"],
                             f"{row['rise']:.6e}", f"{row['fall']:.6e}", row["rise_side"], row["fall_side"],
                             f"{row['least_rise']:.6e}", f"{row['least_fall']:.6e}"])
    temporary.replace(path)


def positive(text: str) -> float:
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def read_csv(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"missing capacitance table {path}")
    records = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise CapacitanceError(f"{path}: header is not {','.join(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                if None in row or None in row.values() or not row["cell"] or not row["pin"]:
                    raise ValueError(row)
                temp = float(row["temp_C"])
                if not math.isfinite(temp):
                    raise ValueError(row["temp_C"])
                record = {"cell": row["cell"], "corner": row["corner"], "temp": temp, "pin": row["pin"],
                          "rise": positive(row["rise_F"]), "fall": positive(row["fall_F"]),
                          "rise_side": row["rise_side"], "fall_side": row["fall_side"],
                          "least_rise": positive(row["least_rise_F"]), "least_fall": positive(row["least_fall_F"])}
                for edge in ("rise", "fall"):
                    if record["pin"] in read_side(record[f"{edge}_side"]):
                        raise ValueError(record[f"{edge}_side"])
            except (TypeError, ValueError):
                raise CapacitanceError(f"{path}:{number}: cannot read the row") from None

            # Refuse a spread that is upside down
            for edge in ("rise", "fall"):
                if record[f"least_{edge}"] > record[edge]:
                    raise CapacitanceError(f"{path}:{number}: least {edge} {record[f'least_{edge}']:.6e} F "
                                           f"exceeds the largest {record[edge]:.6e} F")
            records.append(record)
    if not records:
        raise CapacitanceError(f"{path}: no rows")
    return records


def pin_values(path: Path, temp: float) -> dict[str, tuple[float, float]]:
    """Largest rise and fall capacitance over the side states of every input of the table's cell at one temperature."""
    records = read_csv(path)
    cells = {record["cell"] for record in records}
    corners = {record["corner"] for record in records}
    if len(cells) != 1 or len(corners) != 1:
        raise CapacitanceError(f"{path}: rows of more than one cell or corner")
    cell = cells.pop()
    wanted = inputs(cell)

    values: dict[str, tuple[float, float]] = {}
    for record in records:
        if abs(record["temp"] - temp) > TEMP_MATCH:
            continue
        pin = record["pin"]
        if pin not in wanted:
            raise CapacitanceError(f"{path}: {cell} has no input {pin}")
        if pin in values:
            raise CapacitanceError(f"{path}: {pin} appears twice at {temp:g} C")

        # Check that each named side state sets exactly the other inputs
        others = sorted(other for other in wanted if other != pin)
        for edge in ("rise", "fall"):
            named = sorted(read_side(record[f"{edge}_side"]))
            if named != others:
                raise CapacitanceError(f"{path}: {pin} {edge}_side '{record[f'{edge}_side']}' does not set "
                                       f"exactly {' '.join(others)}")
        values[pin] = (record["rise"], record["fall"])
    if not values:
        raise CapacitanceError(f"{path}: no rows at {temp:g} C")
    missing = [pin for pin in wanted if pin not in values]
    if missing:
        raise CapacitanceError(f"{path}: no value for {', '.join(missing)} at {temp:g} C")
    return {pin: values[pin] for pin in wanted}
