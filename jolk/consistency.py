# When-string consistency of written Liberty

import math
from pathlib import Path

from liberty.parser import parse_liberty

from jolk import bank, kit, kitlib, leakage, states

# Written values carry seven digits
RELATIVE = 1e-6


class ConsistencyError(RuntimeError):
    pass


def text(value) -> str:
    return str(value).strip().strip('"')


def library_cells(path: Path) -> tuple[str, float, float, dict]:
    """Process, temperature, leakage unit in watts and each cell's written leakage by when string."""
    if not path.is_file():
        raise ConsistencyError(f"missing Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ConsistencyError(f"{path}: cannot be parsed ({error})") from None

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise ConsistencyError(f"{path}: {len(conditions)} operating_conditions groups")
    temp = float(conditions[0]["temperature"])
    try:
        process = kit.parse_liberty_corner(text(conditions[0].args[0]))[0]
    except (kit.KitError, IndexError):
        raise ConsistencyError(f"{path}: operating_conditions are not named by a corner") from None
    unit = kitlib.power_unit(path, text(library["leakage_power_unit"]))

    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        written = {}
        for group in cell.get_groups("leakage_power"):
            when = text(group["when"]) if group["when"] is not None else None
            if when is None or group["value"] is None:
                raise ConsistencyError(f"{path}: {name} has a leakage_power group without when or value")
            if when in written:
                raise ConsistencyError(f"{path}: {name} writes {when} twice")
            try:
                value = float(group["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise ConsistencyError(f"{path}: {name} {when} has the value {group['value']}")
            written[when] = value * unit
        cells[name] = written
    return process, temp, unit, cells


def library_process(path: Path) -> str:
    return library_cells(path)[0]


def check(path: Path, tables: dict[str, Path]) -> list[str]:
    """Every written when string is reachable and carries the loop's measurement of that state.

    Returns the faults found; an empty list passes.
    """
    process, temp, unit, cells = library_cells(path)
    faults = []
    for cell, written in cells.items():
        if states.plain(cell):
            faults.append(f"{cell}: is run for the kit report only and must not be written")
            continue
        if cell not in tables:
            raise ConsistencyError(f"{path}: no leakage table for {cell}")
        measured = {record["when"]: record["power"] for record in leakage.read_csv(tables[cell])
                    if record["temp"] == temp and record["corner"] == process}
        if not measured:
            raise ConsistencyError(f"{tables[cell]}: no records at {process} and {temp:g} C")

        # The macro's table names states by label, with the gate latch
        expected = set(measured)
        if cell == bank.NAME:
            expected = {label for label in measured if bank.state_of_label(label).written}

        found = set()
        for when, value in written.items():
            reachable = bank.reachable(when) if cell == bank.NAME else states.reachable(cell, when)
            if not reachable:
                faults.append(f"{cell}: {when} is not reachable under the cell's function")
                continue
            key = bank.state_of_when(when).label if cell == bank.NAME else when
            if key in found:
                faults.append(f"{cell}: {when} writes state {key} a second time")
                continue
            found.add(key)
            if key not in measured:
                faults.append(f"{cell}: {when} was not measured at {temp:g} C")
                continue
            if abs(value - measured[key]) > RELATIVE * abs(measured[key]):
                faults.append(f"{cell}: {when} is written as {value:.6e} W but measured {measured[key]:.6e} W")
        for key in sorted(expected - found):
            faults.append(f"{cell}: state {key} is not written")
    return faults
