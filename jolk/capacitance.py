# Input pin capacitance

import csv
import math
import re
from pathlib import Path

from jolk import kit, netlist, ngspice
from jolk.ngspice import SimulationError

RAILS = ("VPWR", "VGND", "VPB", "VNB")

# Levels held on the other inputs while one pin is ramped: clock low, data,
# scan and clock enables low, and active-low reset and gate inactive (high).
# The data enable of edfxtp_1 is held high so that D drives its own branch.
SIDE_LEVELS = {
    "sky130_fd_sc_hd__dfrtp_4": {"CLK": 0, "D": 0, "RESET_B": 1},
    "sky130_fd_sc_hd__dlclkp_2": {"CLK": 0, "GATE": 0},
    "sky130_fd_sc_hd__sdfxtp_2": {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0},
    "sky130_fd_sc_hd__edfxtp_1": {"CLK": 0, "D": 0, "DE": 1},
    "sky130_fd_sc_hd__dlxtn_1": {"D": 0, "GATE_N": 1},
    "sky130_fd_sc_hd__sdlclkp_1": {"CLK": 0, "GATE": 0, "SCE": 0},
}
# Mux data pins are ramped with their own branch selected, because a branch
# switched off leaves its stack floating and the pin's charge then depends on history
SELECTED = {
    "sky130_fd_sc_hd__sdfxtp_2": {"SCD": {"SCE": 1}},
}
OUTPUTS = {
    "sky130_fd_sc_hd__dfrtp_4": ("Q",),
    "sky130_fd_sc_hd__dlclkp_2": ("GCLK",),
    "sky130_fd_sc_hd__sdfxtp_2": ("Q",),
    "sky130_fd_sc_hd__edfxtp_1": ("Q",),
    "sky130_fd_sc_hd__dlxtn_1": ("Q",),
    "sky130_fd_sc_hd__sdlclkp_1": ("GCLK",),
}

# Ramp of the pin under test, and the windows integrated after each edge
EDGE_NS = 0.1
RISE_AT_NS = 1.0
FALL_AT_NS = 4.0
STOP_NS = 7.0
STEP_PS = 10

# Settling: the last tenth of a window may carry at most 1% of its charge
TAIL_SHARE = 0.1
TAIL_LIMIT = 0.01

COLUMNS = ("cell", "corner", "temp_C", "pin", "rise_F", "fall_F")
TEMP_MATCH = 1e-6

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
ROW_COUNT = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
TABLE_HEADER = re.compile(r"^\s*Index\s+time\s+(\S+)\s*$")
TABLE_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")


class CapacitanceError(SimulationError):
    pass


def inputs(cell: str) -> list[str]:
    full = netlist.full_name(cell)
    if full not in SIDE_LEVELS:
        raise CapacitanceError(f"no side levels for {full}")
    return list(SIDE_LEVELS[full])


def side_levels(cell: str, pin: str) -> dict[str, int]:
    """Levels of every input but the one ramped."""
    full = netlist.full_name(cell)
    if pin not in inputs(full):
        raise CapacitanceError(f"{full} has no input {pin}")
    levels = {other: level for other, level in SIDE_LEVELS[full].items() if other != pin}
    levels.update(SELECTED.get(full, {}).get(pin, {}))
    return levels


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
    expected = set(RAILS) | set(wanted) | set(OUTPUTS[full])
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


def deck(cell: str, corner: str, subckt: netlist.Subckt, netlist_text: str, pins: list[str],
         temps) -> str:
    full = netlist.full_name(cell)
    vdd = kit.CORNERS[corner].vdd
    copies = []
    for index, pin in enumerate(pins):
        nets = {port: port if port in RAILS else f"{port}_c{index}" for port in subckt.ports}
        sources = [f"v{pin}_c{index} {nets[pin]} 0 {ramp(vdd)}"]
        for other, level in side_levels(full, pin).items():
            sources.append(f"v{other}_c{index} {nets[other]} 0 {vdd * level:g}")
        copies.append({
            "pin": pin,
            "sources": sources,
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
        copies=copies,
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
        for index, pin in enumerate(pins):
            name = probe(pin, index)
            if name not in tables:
                raise CapacitanceError(f"{label}: no waveform for {pin}")
            times, source_currents = tables[name]

            # Integrate on ngspice's own time points. The trapezoidal method rings after
            # each ramp corner, and the trapezoid rule on the same points cancels the ringing.
            currents = [-value for value in source_currents]
            charges = {edge: edge_charge(times, currents, *window, f"{label} {pin} {edge}")
                       for edge, window in windows.items()}
            rise, fall = capacitances(charges["rise"], charges["fall"], vdd, f"{label} {pin}")
            records.append({"cell": full, "corner": corner, "temp": temp, "pin": pin,
                            "rise": rise, "fall": fall})
    return records


# Runs

def measure(cell: str, corner: str, netlist_path: Path, run_dir: Path, cache_dir: Path,
            temps=kit.LIBERTY_TEMPS, pins=None) -> list[dict]:
    """Rise and fall capacitance of the cell's inputs, one copy per pin, in one session."""
    if corner not in kit.CORNERS:
        raise CapacitanceError(f"unknown process corner {corner!r}")
    subckt = load_cell(netlist_path, cell)
    chosen = inputs(cell) if pins is None else list(pins)
    unknown = [pin for pin in chosen if pin not in inputs(cell)]
    if unknown or not chosen:
        raise CapacitanceError(f"{netlist.full_name(cell)} has no input {', '.join(unknown) or '(none given)'}")
    text = deck(cell, corner, subckt, netlist_path.read_text(), chosen, temps)
    log = ngspice.simulate(text, run_dir, cache_dir)
    return parse(log, cell, corner, chosen, temps)


def characterise(cell: str, corner: str, netlist_path: Path, build: Path) -> list[dict]:
    short = netlist.short_name(netlist.full_name(cell))
    run_dir = build / "run" / f"capacitance.{short}.{corner}"
    records = measure(cell, corner, netlist_path, run_dir, build / "cache")
    write_csv(records, build / "capacitance" / corner / f"{short}.csv")
    return records


# Tables

def write_csv(records: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([record["cell"], record["corner"], f"{record['temp']:g}", record["pin"],
                             f"{record['rise']:.6e}", f"{record['fall']:.6e}"])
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
                records.append({"cell": row["cell"], "corner": row["corner"], "temp": temp, "pin": row["pin"],
                                "rise": positive(row["rise_F"]), "fall": positive(row["fall_F"])})
            except (TypeError, ValueError):
                raise CapacitanceError(f"{path}:{number}: cannot read the row") from None
    if not records:
        raise CapacitanceError(f"{path}: no rows")
    return records


def pin_values(path: Path, temp: float) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance of every input of the table's cell at one temperature."""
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
        if record["pin"] not in wanted:
            raise CapacitanceError(f"{path}: {cell} has no input {record['pin']}")
        if record["pin"] in values:
            raise CapacitanceError(f"{path}: {record['pin']} appears twice at {temp:g} C")
        values[record["pin"]] = (record["rise"], record["fall"])
    if not values:
        raise CapacitanceError(f"{path}: no rows at {temp:g} C")
    missing = [pin for pin in wanted if pin not in values]
    if missing:
        raise CapacitanceError(f"{path}: no value for {', '.join(missing)} at {temp:g} C")
    return {pin: values[pin] for pin in wanted}
