# SPICE netlist flattener

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jolk import kit

PREFIX = f"{kit.LIBRARY}__"
MAX_LINE = 199
GROUND = ("0", "gnd")

TOKEN = re.compile(r"(?:[^\s{}']+|\{[^{}]*\}|'[^']*')+")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_]\w*")
SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(RuntimeError):
    pass


def spice_number(text: str) -> float:
    """Value of a SPICE number such as 420000u, 1e+06u or 2.2meg."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SCALE.get(suffix[:1], 1.0)


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)

    def size(self, key: str) -> float:
        # Sizes stay in the units as written. The kit's models set
        # .option scale=1.0u, so w=420000u reads 0.42 and means 0.42 um.
        for name, value in self.params.items():
            if name.lower() == key.lower():
                try:
                    return spice_number(value)
                except ValueError:
                    raise NetlistError(f"{self.name}: {key}={value} is not a number") from None
        raise NetlistError(f"{self.name} has no parameter {key}")


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    params: dict[str, str] = field(default_factory=dict)


def full_name(cell: str) -> str:
    return cell if cell.lower().startswith(PREFIX) else PREFIX + cell


def short_name(cell: str) -> str:
    return cell[len(PREFIX):] if cell.lower().startswith(PREFIX) else cell


# Reading

def tokenize(text: str) -> list[str]:
    text = re.sub(r"\s*=\s*", "=", text.strip())
    tokens, end = [], 0
    for match in TOKEN.finditer(text):
        if text[end:match.start()].strip():
            break
        tokens.append(match.group())
        end = match.end()
    if text[end:].strip():
        raise ValueError("unbalanced braces or quotes")
    return tokens


def logical_lines(text: str, path: Path):
    """Yield (line number, text) per statement, continuations joined."""
    start, parts = 0, []
    for number, line in enumerate(text.splitlines(), 1):
        # drop inline comments
        line = re.split(r"\s\$|;", line, maxsplit=1)[0]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not parts:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            parts.append(stripped[1:])
            continue
        if parts:
            yield start, " ".join(parts)
        start, parts = number, [stripped]
    if parts:
        yield start, " ".join(parts)


def split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    positional, params = [], {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        key, equals, value = token.partition("=")
        if equals:
            if not key or not value:
                raise ValueError(f"malformed parameter {token!r}")
            if key.lower() in (name.lower() for name in params):
                raise ValueError(f"parameter {key} given twice")
            params[key] = value
        elif params:
            raise ValueError(f"{token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, params


def parse_device(tokens: list[str]) -> Device:
    name = tokens[0]
    positional, params = split_params(tokens[1:])
    letter = name[0].upper()

    # split nodes from the model
    if letter == "X":
        if len(positional) < 2:
            raise ValueError(f"instance {name} needs nodes and a model")
        return Device(name, positional[:-1], positional[-1], params)
    if letter == "M":
        if len(positional) != 5:
            raise ValueError(f"MOSFET {name} needs four nodes and a model")
        return Device(name, positional[:4], positional[4], params)

    # Two-terminal elements keep their model or value text (such as DC 0) in model.
    if letter in "RCLDVI":
        if len(positional) < 3:
            raise ValueError(f"element {name} needs two nodes and a model or value")
        return Device(name, positional[:2], " ".join(positional[2:]), params)
    raise ValueError(f"unsupported element {name}")


def read_library(path) -> dict[str, Subckt]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None

    library: dict[str, Subckt] = {}
    defined: dict[str, int] = {}
    current, start = None, 0
    device_names: set[str] = set()

    def fail(number, message):
        return NetlistError(f"{path}:{number}: {message}")

    for number, statement in logical_lines(text, path):
        try:
            tokens = tokenize(statement)
        except ValueError as error:
            raise fail(number, error) from None
        keyword = tokens[0].lower()

        # open a subcircuit
        if keyword == ".subckt":
            if current is not None:
                raise fail(number, f"nested .subckt inside {current.name} (line {start})")
            if len(tokens) < 2:
                raise fail(number, ".subckt without a name")
            name = tokens[1]
            if name.lower() in defined:
                raise fail(number, f"duplicate subcircuit {name} (first at line {defined[name.lower()]})")
            try:
                ports, params = split_params(tokens[2:])
            except ValueError as error:
                raise fail(number, error) from None
            if len({port.lower() for port in ports}) != len(ports):
                raise fail(number, f"repeated port in {name}")
            current, start = Subckt(name, ports, [], params), number
            defined[name.lower()] = number
            device_names = set()
            continue

        # close it
        if keyword == ".ends":
            if current is None:
                raise fail(number, ".ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise fail(number, f".ends {tokens[1]} closes {current.name}")
            library[current.name] = current
            current = None
            continue

        if keyword == ".end":
            break
        if keyword.startswith("."):
            raise fail(number, f"unsupported control line {tokens[0]}")
        if current is None:
            raise fail(number, f"device {tokens[0]} outside .subckt")
        try:
            device = parse_device(tokens)
        except ValueError as error:
            raise fail(number, error) from None
        if device.name.lower() in device_names:
            raise fail(number, f"duplicate device {device.name} in {current.name}")
        device_names.add(device.name.lower())
        current.devices.append(device)

    if current is not None:
        raise fail(start, f"unterminated .subckt {current.name}")
    return library


# Flattening

def bind(value: str, bindings: dict[str, str], where: str) -> str:
    """Replace a whole-value reference to a subcircuit parameter by its value."""
    if not bindings:
        return value
    lowered = {key.lower(): text for key, text in bindings.items()}
    inner = value[1:-1].strip() if value[:1] + value[-1:] in ("{}", "''") else value
    if inner.lower() in lowered:
        return lowered[inner.lower()]
    if any(name.lower() in lowered for name in NAME.findall(inner)) and value[:1] in "{'":
        raise NetlistError(f"{where}: cannot evaluate expression {value}")
    return value


def expand(cell: Subckt, index: dict[str, Subckt], bindings: dict[str, str], stack: tuple[str, ...]) -> list[Device]:
    devices: list[Device] = []
    nets = {port.lower() for port in cell.ports}
    for device in cell.devices:
        nets.update(node.lower() for node in device.nodes)

    for device in cell.devices:
        where = f"{cell.name}/{device.name}"
        params = {key: bind(value, bindings, where) for key, value in device.params.items()}
        child = index.get(device.model.lower()) if device.name[0] in "xX" else None
        if child is None:
            devices.append(Device(device.name, list(device.nodes), device.model, params))
            continue

        # check the instance against its subcircuit
        if child.name.lower() in stack:
            raise NetlistError(f"{where}: {child.name} instantiates itself")
        if len(device.nodes) != len(child.ports):
            raise NetlistError(f"{where}: {len(device.nodes)} nodes for the {len(child.ports)} ports of {child.name}")
        defaults = {key.lower(): key for key in child.params}
        unknown = [key for key in params if key.lower() not in defaults]
        if unknown:
            raise NetlistError(f"{where}: {child.name} has no parameter {unknown[0]}")
        inner_bindings = dict(child.params)
        inner_bindings.update({defaults[key.lower()]: value for key, value in params.items()})
        inner = expand(child, index, inner_bindings, stack + (child.name.lower(),))

        # rename devices and nodes into the parent
        ports = {port.lower(): node for port, node in zip(child.ports, device.nodes)}
        tag = device.name[1:]
        for part in inner:
            nodes = []
            for node in part.nodes:
                if node.lower() in ports:
                    nodes.append(ports[node.lower()])
                elif node.lower() in GROUND:
                    nodes.append(node)
                else:
                    local = f"{tag}/{node}"
                    if local.lower() in nets:
                        raise NetlistError(f"{where}: internal node {local} clashes with a net of {cell.name}")
                    nodes.append(local)
            name = f"{part.name[0]}{tag}_{part.name}"
            devices.append(Device(name, nodes, part.model, part.params))

    names = set()
    for device in devices:
        if device.name.lower() in names:
            raise NetlistError(f"{cell.name}: expanded device name {device.name} is not unique")
        names.add(device.name.lower())
    return devices


def flatten(name: str, library: dict[str, Subckt]) -> Subckt:
    index = {key.lower(): cell for key, cell in library.items()}
    cell = index.get(name.lower())
    if cell is None:
        raise NetlistError(f"no subcircuit {name} in the library")

    # The top keeps its own parameters unevaluated, so they stay live in the flat copy.
    devices = expand(cell, index, {}, (cell.name.lower(),))
    return Subckt(cell.name, list(cell.ports), devices, dict(cell.params))


# Writing

def wrap(tokens: list[str]) -> list[str]:
    lines = [tokens[0]]
    for token in tokens[1:]:
        if len(token) + 2 > MAX_LINE:
            raise NetlistError(f"token too long for one line: {token[:40]}...")
        if len(lines[-1]) + 1 + len(token) > MAX_LINE:
            lines.append(f"+ {token}")
        else:
            lines[-1] += f" {token}"
    return lines


def subckt_lines(subckt: Subckt) -> list[str]:
    params = [f"{key}={value}" for key, value in subckt.params.items()]
    lines = wrap([".subckt", subckt.name, *subckt.ports, *params])
    for device in subckt.devices:
        params = [f"{key}={value}" for key, value in device.params.items()]
        lines += wrap([device.name, *device.nodes, *device.model.split(), *params])
    lines.append(f".ends {subckt.name}")
    return lines


def write_flat(subckt: Subckt, path, title: str) -> Path:
    """Write one .subckt block whose first line is the comment title."""
    if "\n" in title:
        raise NetlistError("title must be one line")
    path = Path(path)
    lines = [title if title.startswith("*") else f"* {title}"] + subckt_lines(subckt)
    path.write_text("\n".join(lines) + "\n")
    return path


# Command line

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m jolk.netlist", description="Write flat netlists of kit cells.")
    parser.add_argument("--out", required=True, type=Path, help="output folder")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell name, such as dfrtp_4")
    args = parser.parse_args(argv)

    try:
        source = kit.cell_spice()
        library = read_library(source)
        args.out.mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            flat = flatten(full_name(cell), library)
            target = args.out / f"{short_name(flat.name)}.sp"
            write_flat(flat, target, f"generated by jolk.netlist from {source.name}; do not edit")
            print(f"{short_name(flat.name)}: {len(flat.devices)} devices -> {target}", flush=True)
    except (kit.KitError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
