# Yosys mapping onto the written cells

import argparse
import json
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from jolk import kit, kitlib

SCRIPT = Path(__file__).resolve().parent.parent / "synth" / "map.ys"
SCAN_PATTERN = SCRIPT.parent / "scan_flop.v"
NO_PATTERN = SCRIPT.parent / "no_scan_flop.v"
SCAN_CELL = "sky130_fd_sc_hd__sdfxtp_2"
KIT_CORNER = "tt_025C_1v80"

STORAGE_GROUPS = ("ff", "latch")
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# Yosys fine-grained flop and latch types
STORAGE_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH", "$_SR_", "$_FF_")


class MappingError(RuntimeError):
    pass


@dataclass
class Mapping:
    top: str
    storage: int
    counts: dict[str, int]
    faults: list[str] = field(default_factory=list)
    warnings: list[str] = field(default_factory=list)


def group_kind(cell, groups=SEQUENTIAL_GROUPS) -> str:
    for name in groups:
        if cell.get_groups(name):
            return name
    return "logic"


def written_cells(path: Path) -> dict[str, str]:
    """Each cell of a written library with its function group (ff, latch, statetable or logic)."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"missing Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path}: cannot be parsed ({error})") from None
    cells = {}
    for cell in library.get_groups("cell"):
        cells[str(cell.args[0]).strip('"')] = group_kind(cell)
    if not cells:
        raise MappingError(f"{path}: no cell groups")
    return cells


def kit_kind(cell: str) -> str | None:
    """Function group of a cell in the kit's tt library, or None when the kit has no such cell."""
    try:
        group = kitlib.cell_group(kit.liberty(KIT_CORNER), cell)
    except kitlib.LibertyError as error:
        if str(error).endswith(f"no cell {cell}"):
            return None
        raise MappingError(str(error)) from None
    return group_kind(group)


def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise MappingError(f"Yosys wrote no {what} ({path})")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: {what} cannot be parsed ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise MappingError(f"{path}: {what} has no modules")
    return data


def read_storage(path: Path) -> int:
    """Flops and latches before mapping, from stat -json."""
    path = Path(path)
    design = read_json(path, "storage count").get("design")
    counts = design.get("num_cells_by_type") if isinstance(design, dict) else None
    if not isinstance(counts, dict):
        raise MappingError(f"{path}: storage count has no num_cells_by_type for the design")
    storage = 0
    for cell, count in counts.items():
        if not isinstance(count, int) or count < 0:
            raise MappingError(f"{path}: {cell} has the count {count!r}")
        if cell.startswith("$") and not cell.startswith("$_"):
            raise MappingError(f"{path}: coarse cell {cell} is left before mapping")
        if cell.startswith(STORAGE_PREFIXES):
            storage += count
    return storage


def read_netlist(path: Path, top: str) -> dict[str, int]:
    """Instance count by cell type of the top module, from write_json."""
    path = Path(path)
    modules = read_json(path, "netlist")["modules"]
    if not all(isinstance(module, dict) for module in modules.values()):
        raise MappingError(f"{path}: netlist holds a module that is not a JSON object")
    if top not in modules:
        raise MappingError(f"{path}: no module {top} (found {', '.join(modules) or 'none'})")
    others = [name for name, module in modules.items()
              if name != top and not module.get("attributes", {}).get("blackbox")]
    if others:
        raise MappingError(f"{path}: {top} is not flattened ({', '.join(others)} left)")
    cells = modules[top].get("cells")
    if not isinstance(cells, dict):
        raise MappingError(f"{path}: module {top} has no cells")
    counts: dict[str, int] = {}
    for name, cell in cells.items():
        cell_type = cell.get("type") if isinstance(cell, dict) else None
        if not isinstance(cell_type, str) or not cell_type:
            raise MappingError(f"{path}: cell {name} has no type")
        counts[cell_type] = counts.get(cell_type, 0) + 1
    return dict(sorted(counts.items()))


def check(counts: dict[str, int], storage: int, written: dict[str, str]) -> list[str]:
    """Faults of a mapped netlist; an empty list passes."""
    faults = []
    mapped = 0
    for cell, count in counts.items():
        if cell.startswith("$"):
            kind = "flop or latch" if cell.startswith(STORAGE_PREFIXES) else "cell"
            faults.append(f"{count} {kind} {cell} left unmapped")
        elif cell in written:
            if written[cell] in STORAGE_GROUPS:
                mapped += count
        else:
            kind = kit_kind(cell)
            if kind is None:
                faults.append(f"{count} {cell} is in neither the written library nor the kit")
            elif kind != "logic":
                faults.append(f"{count} {cell} is a kit cell with a {kind} group that the written library does not hold")
    if mapped != storage:
        faults.append(f"{storage} flops and latches before mapping but {mapped} written flops and latches after")
    return faults


def run(design: Path, top: str, library: Path, folder: Path, script: Path = SCRIPT) -> Mapping:
    """Map one design onto a written library in its own folder, and check the netlist."""
    design, library, script = Path(design).resolve(), Path(library).resolve(), Path(script).resolve()
    for path in (design, script):
        if not path.is_file():
            raise MappingError(f"missing file {path}")
    written = written_cells(library)
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")

    # Place the libraries where the script reads them
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Take scan muxes to sdfxtp_2 only where the written library holds it
    pattern = SCAN_PATTERN if SCAN_CELL in written else NO_PATTERN
    for name, target in (("cells.lib", library), ("kit.lib", kit.liberty(KIT_CORNER)), ("scan_flop.v", pattern)):
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(target)
    for name in ("storage.json", "netlist.json", "yosys.log"):
        (folder / name).unlink(missing_ok=True)

    # Run Yosys
    commands = f"read_verilog -sv {design}; hierarchy -check -top {top}; script {script}"
    result = subprocess.run([yosys, "-q", "-l", "yosys.log", "-p", commands],
                            cwd=folder, capture_output=True, text=True, check=False)
    log_path = folder / "yosys.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    errors = [line for line in (log or result.stderr).splitlines() if line.startswith("ERROR")]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors) or "\n".join((log or result.stderr).splitlines()[-10:])
        raise MappingError(f"yosys exited {result.returncode} mapping {top} in {folder}:\n{detail}")
    warnings = [line.strip() for line in result.stderr.splitlines() if line.startswith("Warning")]

    # Read and check the outputs
    storage = read_storage(folder / "storage.json")
    counts = read_netlist(folder / "netlist.json", top)
    return Mapping(top, storage, counts, check(counts, storage, written), warnings)


def table(mapping: Mapping) -> str:
    lines = [f"{mapping.top}: {mapping.storage} flops and latches before mapping"]
    lines += [f"    {count:4d}  {cell}" for cell, count in mapping.counts.items()]
    lines += [f"    warning: {warning}" for warning in mapping.warnings]
    lines += [f"    fault: {fault}" for fault in mapping.faults]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m jolk.mapping", description="Map a design onto a written library")
    parser.add_argument("design", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        mapping = run(args.design, args.top, args.liberty, args.out)
    except (MappingError, kit.KitError) as error:
        print(f"jolk: {error}", file=sys.stderr)
        return 1
    print(table(mapping))
    return 1 if mapping.faults else 0


if __name__ == "__main__":
    sys.exit(main())
