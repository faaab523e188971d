# Kit Liberty and LEF readers

import argparse
import copy
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import ArithExpression, EscapedString, Group, NameBitSelection, WithUnit

from jolk import kit


class LibertyError(RuntimeError):
    pass


class LefError(RuntimeError):
    pass


# Temperature of the kit Liberty that gives the header for each process
SOURCE_TEMPS = {"tt": 25.0, "ff": -40.0, "ss": -40.0}

UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
)
POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}

# Header groups that only serve tables, which Jolk does not write
TABLE_GROUPS = {"lu_table_template", "power_lut_template", "normalized_driver_waveform"}

PG_ATTRIBUTES = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
PG_TYPES = {
    "primary_power",
    "primary_ground",
    "backup_power",
    "backup_ground",
    "internal_power",
    "internal_ground",
    "nwell",
    "pwell",
    "deepnwell",
    "deeppwell",
}
PIN_DIRECTIONS = {"input", "output", "inout", "internal"}
PIN_FLAGS = ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin", "clock_gate_test_pin")
PIN_TYPES = {"nextstate_type": {"data", "scan_in", "scan_enable", "preset", "clear", "load", "clocked_on"}}
PIN_SUPPLIES = ("related_power_pin", "related_ground_pin")

# Strings and comments are matched whole so that braces inside them are not counted
TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]|\bcell\s*\(', re.S)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Header:
    source: Path
    library: Group
    corner: str
    process: str
    voltage: float
    temperature: float
    units: dict[str, str]
    leakage_unit: float
    voltage_map: dict[str, float]


def kit_source(process: str, vdd: float) -> Path:
    """The kit Liberty whose header is used for a process and supply voltage."""
    corner = kit.CORNERS.get(process)
    if corner is None:
        raise kit.KitError(f"no process corner {process!r} (known: {', '.join(kit.CORNERS)})")
    if abs(vdd - corner.vdd) > 1e-9:
        raise kit.KitError(f"process {process} is characterised at {corner.vdd:.2f} V, not {vdd} V")
    return kit.liberty(corner.liberty_name(SOURCE_TEMPS[process]))


# Text access

@functools.lru_cache(maxsize=2)
def _cached_text(path: Path, stamp: tuple[int, int]) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not UTF-8 text ({error})") from None


def read_text(path) -> str:
    path = kit.need(Path(path))
    status = path.stat()
    return _cached_text(path, (status.st_mtime_ns, status.st_size))


def line_of(text: str, position: int) -> int:
    return text.count("\n", 0, position) + 1


def parse_text(path: Path, text: str, first_line: int) -> Group:
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        line = first_line + getattr(error, "line_num", 0)
        reason = getattr(error, "e", error)
        raise LibertyError(f"{path}:{line}: cannot parse ({reason!r})") from None


def header_text(path: Path, text: str) -> str:
    """The library group up to its first cell, closed with a brace."""
    depth = 0
    opened = False
    for match in TOKENS.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
            opened = True
        elif token == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{path}:{line_of(text, match.start())}: unbalanced braces, '}}' with no group open")
            if depth == 0:
                if re.sub(r"/\*.*?\*/", "", text[match.end() :], flags=re.S).strip():
                    raise LibertyError(f"{path}:{line_of(text, match.end())}: unbalanced braces, text after the library group closes")
                return text[: match.end()]
        elif token.startswith("cell"):
            if depth != 1:
                raise LibertyError(
                    f"{path}:{line_of(text, match.start())}: unbalanced braces, first cell group at depth {depth} instead of 1"
                )
            return text[: match.start()] + "}\n"
    if not opened:
        raise LibertyError(f"{path}: no library group")
    raise LibertyError(f"{path}: unbalanced braces, {depth} group(s) still open at the end of the file")


def cell_group(path, cell: str) -> Group:
    """Cut one cell group out of the file and parse it alone."""
    path = Path(path)
    text = read_text(path)
    pattern = re.compile(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')
    starts = list(pattern.finditer(text))
    if not starts:
        raise LibertyError(f"{path}: no cell {cell}")
    if len(starts) > 1:
        raise LibertyError(f"{path}: cell {cell} appears {len(starts)} times")
    start = starts[0]

    # Find the brace that closes the cell
    depth = 0
    for match in TOKENS.finditer(text, start.end() - 1):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return parse_text(path, text[start.start() : match.end()], line_of(text, start.start()))
    raise LibertyError(f"{path}:{line_of(text, start.start())}: cell {cell} is not closed")


# Header

def number(path: Path, where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{path}: {where} is {value!r}, not a number")
    return float(value)


def text_value(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def single(path: Path, group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if not values:
        raise LibertyError(f"{path}: {where} has no {name}")
    if len(values) > 1:
        raise LibertyError(f"{path}: {where} has {len(values)} {name} attributes")
    return values[0]


def power_unit(path: Path, unit: str) -> float:
    match = re.fullmatch(rf"\s*({NUMBER})\s*([munpf]?W)\s*", unit)
    if match is None or match.group(2) not in POWER_UNITS:
        raise LibertyError(f"{path}: leakage_power_unit {unit!r} is not a power unit")
    return float(match.group(1)) * POWER_UNITS[match.group(2)]


def read_header(path) -> Header:
    """Parse the kit library header, the text before the first cell."""
    path = Path(path)
    library = parse_text(path, header_text(path, read_text(path)), 1)
    if library.group_name != "library" or len(library.args) != 1:
        raise LibertyError(f"{path}: top group is {library.group_name} {library.args}, not a named library group")

    # Read units
    units = {}
    for name in UNIT_ATTRIBUTES:
        value = single(path, library, name, "library")
        if name == "capacitive_load_unit":
            if not isinstance(value, list) or len(value) != 2:
                raise LibertyError(f"{path}: capacitive_load_unit is {value!r}, not (scale, unit)")
            units[name] = f"{number(path, name, value[0]):g}{text_value(value[1])}"
        else:
            units[name] = text_value(value)
    if units["voltage_unit"] != "1V":
        raise LibertyError(f"{path}: voltage_unit is {units['voltage_unit']}, expected 1V")

    # Read supplies
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyError(f"{path}: voltage_map {entry!r} is not (name, voltage)")
        supply = text_value(entry[0])
        if supply in voltage_map:
            raise LibertyError(f"{path}: voltage_map {supply} appears twice")
        voltage_map[supply] = number(path, f"voltage_map {supply}", entry[1])
    if not voltage_map:
        raise LibertyError(f"{path}: library has no voltage_map")

    # Read operating conditions
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise LibertyError(f"{path}: library has {len(conditions)} operating_conditions groups, expected 1")
    condition = conditions[0]
    if len(condition.args) != 1:
        raise LibertyError(f"{path}: operating_conditions group has no name")
    corner = text_value(condition.args[0])
    try:
        process, name_temp, name_vdd = kit.parse_liberty_corner(corner)
    except kit.KitError as error:
        raise LibertyError(f"{path}: operating_conditions {error}") from None
    where = f"operating_conditions {corner}"
    voltage = number(path, f"{where} voltage", single(path, condition, "voltage", where))
    temperature = number(path, f"{where} temperature", single(path, condition, "temperature", where))
    if abs(voltage - name_vdd) > 1e-9 or abs(temperature - name_temp) > 1e-9:
        raise LibertyError(f"{path}: {where} has {voltage} V and {temperature} C, which its name does not give")
    default = text_value(single(path, library, "default_operating_conditions", "library"))
    if default != corner:
        raise LibertyError(f"{path}: default_operating_conditions {default} is not the operating_conditions {corner}")

    # Compare nominal values with the operating conditions
    for name, value in (("nom_voltage", voltage), ("nom_temperature", temperature)):
        nominal = number(path, name, single(path, library, name, "library"))
        if abs(nominal - value) > 1e-9:
            raise LibertyError(f"{path}: {name} {nominal} differs from {where} ({value})")

    library.groups = [group for group in library.groups if group.group_name not in TABLE_GROUPS]
    return Header(
        source=path,
        library=library,
        corner=corner,
        process=process,
        voltage=voltage,
        temperature=temperature,
        units=units,
        leakage_unit=power_unit(path, units["leakage_power_unit"]),
        voltage_map=voltage_map,
    )


# Rendering

def format_value(value) -> str:
    if isinstance(value, EscapedString):
        return f'"{value.value}"'
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, (int, float, str, WithUnit, NameBitSelection)) and not isinstance(value, bool):
        return str(value)
    raise TypeError(f"no Liberty form for {value!r}")


def format_group(group: Group, depth: int) -> list[str]:
    indent = "    " * depth
    inner = indent + "    "
    lines = [f"{indent}{group.group_name} ({', '.join(format_value(arg) for arg in group.args)}) {{"]
    for define in group.defines:
        lines.append(f"{inner}define ({define.attribute_name}, {define.group_name}, {define.attribute_type});")
    for attribute in group.attributes:
        if isinstance(attribute.value, list):
            lines.append(f"{inner}{attribute.name} ({', '.join(format_value(v) for v in attribute.value)});")
        else:
            lines.append(f"{inner}{attribute.name} : {format_value(attribute.value)};")
    for child in group.groups:
        lines.extend(format_group(child, depth + 1))
    lines.append(indent + "}")
    return lines


def render_header(header: Header, library_name: str, temp: float) -> str:
    """The library header at another temperature, without its closing brace."""
    corner = kit.Corner(header.process, header.voltage).liberty_name(temp)
    if kit.parse_liberty_corner(corner)[1] != temp:
        raise ValueError(f"temperature {temp} C does not survive the corner name {corner}")
    if not re.fullmatch(r"\w+__" + re.escape(corner), library_name):
        raise ValueError(f"library name {library_name!r} does not end with __{corner}")

    # Rename the library and its conditions and move the temperature
    library = copy.deepcopy(header.library)
    library.args = [EscapedString(library_name)]
    library["default_operating_conditions"] = EscapedString(corner)
    library["nom_temperature"] = float(temp)
    condition = library.get_group("operating_conditions")
    condition.args = [EscapedString(corner)]
    condition["temperature"] = float(temp)

    lines = [f"/* generated by jolk from the kit's {header.source.name} header; do not edit */"]
    lines.extend(format_group(library, 0)[:-1])
    return "\n".join(lines) + "\n"


def corner_header(corner: str) -> tuple[str, Path]:
    """The header of library jolk__CORNER from the kit's file of the same process and voltage, and that file."""
    process, temp, vdd = kit.parse_liberty_corner(corner)
    source = kit_source(process, vdd)
    return render_header(read_header(source), f"jolk__{corner}", temp), source


# Cell declarations

def cell_name(path: Path, group: Group, kind: str, cell: str) -> str:
    if len(group.args) != 1:
        raise LibertyError(f"{path}: cell {cell} has a {kind} group with arguments {group.args}")
    return text_value(group.args[0])


def kit_pg_pins(path, cell: str) -> list[dict]:
    """The pg_pin groups of a kit cell, with the attributes the kit gives them."""
    header = read_header(path)
    group = cell_group(path, cell)
    pins = []
    for pg_pin in group.get_groups("pg_pin"):
        name = cell_name(header.source, pg_pin, "pg_pin", cell)
        entry = {"name": name}
        for attribute in PG_ATTRIBUTES:
            values = pg_pin.get_attributes(attribute)
            if len(values) > 1:
                raise LibertyError(f"{header.source}: cell {cell} pg_pin {name} has {len(values)} {attribute}")
            if values:
                entry[attribute] = text_value(values[0])
        if entry.get("pg_type") not in PG_TYPES:
            raise LibertyError(f"{header.source}: cell {cell} pg_pin {name} has pg_type {entry.get('pg_type')!r}")
        if entry.get("voltage_name") not in header.voltage_map:
            raise LibertyError(
                f"{header.source}: cell {cell} pg_pin {name} voltage_name {entry.get('voltage_name')!r} is not in the voltage_map"
            )
        pins.append(entry)
    if not pins:
        raise LibertyError(f"{header.source}: cell {cell} has no pg_pin groups")
    return pins


def kit_pins(path, cell: str) -> list[dict]:
    """The signal pins of a kit cell with their direction, clock flags and supplies."""
    path = Path(path)
    group = cell_group(path, cell)
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise LibertyError(f"{path}: cell {cell} has {kind} groups, which are not read")
    pins = []
    for pin in group.get_groups("pin"):
        name = cell_name(path, pin, "pin", cell)
        where = f"cell {cell} pin {name}"
        direction = text_value(single(path, pin, "direction", where))
        if direction not in PIN_DIRECTIONS:
            raise LibertyError(f"{path}: {where} has direction {direction!r}")
        entry = {"name": name, "direction": direction}
        for flag in PIN_FLAGS:
            if flag in pin:
                value = text_value(single(path, pin, flag, where))
                if value not in ("true", "false"):
                    raise LibertyError(f"{path}: {where} has {flag} {value!r}, not true or false")
                entry[flag] = value == "true"
        for supply in PIN_SUPPLIES:
            if supply in pin:
                entry[supply] = text_value(single(path, pin, supply, where))
        for attribute, allowed in PIN_TYPES.items():
            if attribute in pin:
                value = text_value(single(path, pin, attribute, where))
                if value not in allowed:
                    raise LibertyError(f"{path}: {where} has {attribute} {value!r}")
                entry[attribute] = value
        pins.append(entry)
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no pin groups")
    return pins


def kit_leakage(path, cell: str) -> dict[str, float]:
    """The kit's leakage of a cell in watts, by when condition, for comparison only."""
    header = read_header(path)
    group = cell_group(path, cell)
    leakage = {}
    for state in group.get_groups("leakage_power"):
        where = f"cell {cell} leakage_power"
        when = text_value(single(header.source, state, "when", where))
        value = number(header.source, f"{where} {when}", single(header.source, state, "value", f"{where} {when}"))
        if when in leakage:
            raise LibertyError(f"{header.source}: {where} {when} appears twice")
        leakage[when] = value * header.leakage_unit
    if not leakage:
        raise LibertyError(f"{header.source}: cell {cell} has no leakage_power groups")
    return leakage


# Layout

def lef_area(lef_path, cell: str) -> float:
    """The area in um^2 of a MACRO from its SIZE line."""
    path = kit.need(Path(lef_path))
    text = path.read_text(encoding="utf-8")
    starts = list(re.finditer(rf"^[ \t]*MACRO[ \t]+{re.escape(cell)}[ \t]*$", text, re.M))
    if not starts:
        raise LefError(f"{path}: no MACRO {cell}")
    if len(starts) > 1:
        raise LefError(f"{path}: MACRO {cell} appears {len(starts)} times")
    end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(cell)}[ \t]*$", re.M).search(text, starts[0].end())
    if end is None:
        raise LefError(f"{path}: MACRO {cell} has no END {cell}")

    # Read the one SIZE statement of the macro
    body = re.sub(r"#.*", "", text[starts[0].end() : end.start()])
    sizes = re.findall(r"^[ \t]*SIZE\b.*$", body, re.M)
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {cell} has {len(sizes)} SIZE statements, expected 1")
    match = re.fullmatch(rf"\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;\s*", sizes[0])
    if match is None:
        raise LefError(f"{path}: MACRO {cell} has an unreadable SIZE line: {sizes[0].strip()!r}")
    width, height = float(match.group(1)), float(match.group(2))
    if width <= 0 or height <= 0:
        raise LefError(f"{path}: MACRO {cell} has SIZE {width} BY {height}, not a positive area")
    return width * height


# Command line

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m jolk.kitlib", description="Read the kit's Liberty and LEF.")
    commands = parser.add_subparsers(dest="command", required=True)
    header_command = commands.add_parser("header", help="write the Liberty header of a Jolk corner")
    header_command.add_argument("--corner", required=True, help="corner name such as tt_125C_1v80")
    header_command.add_argument("--out", required=True, type=Path, help="header file to write")
    args = parser.parse_args(argv)

    library_name = f"jolk__{args.corner}"
    try:
        text, source = corner_header(args.corner)
    except (kit.KitError, LibertyError, ValueError) as error:
        print(f"kitlib: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"kitlib: wrote {library_name} header to {args.out} from {source.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
