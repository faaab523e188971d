# OpenSTA sleep power of the macro

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from jolk import bank, consistency, states
from jolk.bank import BankError
from jolk.consistency import ConsistencyError
from jolk.ngspice import SimulationError

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "sta" / "sleep_power.tcl"
NETLIST = REPO / "tests" / "cases" / "sta" / "bank_top.v"
PATTERNS = REPO / "tests" / "cases" / "playback" / "states.csv"
TOP = "bank_top"
LOG = "sta.log"

# Largest relative difference between OpenSTA and the written value
LIMIT = 1e-3

MIXED_COLUMNS = ("name", "when", "temp_C", "opensta_W", "composed_W", "cell_leakage_W")

LEAKAGE_LINE = re.compile(r"leakage_W (\S+)")
MESSAGE = re.compile(r"\b(Warning|Error)\b")


class StaError(RuntimeError):
    pass


def liberty_when(label: str) -> str:
    """The macro's Liberty when string of a bank state label."""
    try:
        state = bank.state_of_label(label)
    except (BankError, states.StateError) as error:
        raise StaError(f"cannot read the state label {label!r}: {error}") from None
    if not state.written:
        raise StaError(f"{label}: the gate latch M0 differs from EN, so the state cannot be parked through the pins")
    return state.when


def liberty_power(liberty: Path, label: str) -> float:
    """Leakage in watts that the Liberty file writes for a bank state."""
    when = liberty_when(label)
    try:
        cells = consistency.library_cells(Path(liberty))[3]
    except ConsistencyError as error:
        raise StaError(str(error)) from None
    if bank.NAME not in cells:
        raise StaError(f"{liberty}: no cell {bank.NAME}")
    if when not in cells[bank.NAME]:
        raise StaError(f"{liberty}: {bank.NAME} has no leakage_power group for {label}")
    return cells[bank.NAME][when]


def park(liberty: Path, when: str, folder: Path, script: Path = SCRIPT, netlist: Path = NETLIST,
         top: str = TOP, matched: int = 1) -> float:
    """Leakage in watts that OpenSTA reports for the macro instance parked at a when string that
    `matched` leakage_power groups must match."""
    liberty, script, netlist = Path(liberty).resolve(), Path(script).resolve(), Path(netlist).resolve()
    for path in (liberty, script, netlist):
        if not path.is_file():
            raise StaError(f"missing file {path}")
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta is not on PATH")

    # Run OpenSTA in its own folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (LOG, "power.rpt"):
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, JOLK_LIBERTY=str(liberty), JOLK_NETLIST=str(netlist), JOLK_TOP=top,
                       JOLK_WHEN=when, JOLK_MATCH=str(matched))
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], cwd=folder, env=environment,
                            capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    (folder / LOG).write_text(output)

    # Refuse any message, then read the one leakage line
    messages = [line.strip() for line in output.splitlines() if MESSAGE.search(line)]
    if result.returncode != 0 or messages:
        detail = "\n".join(messages) or "\n".join(output.splitlines()[-10:])
        raise StaError(f"sta exited {result.returncode} in {folder}:\n{detail}")
    values = [match.group(1) for line in output.splitlines() if (match := LEAKAGE_LINE.fullmatch(line.strip()))]
    if len(values) != 1:
        raise StaError(f"{folder / LOG}: {len(values)} leakage_W lines, not one")
    try:
        power = float(values[0])
    except ValueError:
        raise StaError(f"{folder / LOG}: cannot read the leakage {values[0]!r}") from None
    if not math.isfinite(power) or power <= 0:
        raise StaError(f"{folder / LOG}: leakage of {values[0]} W")
    return power


def sleep_power(liberty: Path, label: str, folder: Path) -> float:
    """Leakage in watts that OpenSTA reports for the macro in a bank state."""
    return park(liberty, liberty_when(label), folder)


def pattern_when(pattern: bank.Pattern) -> str:
    """The when string over every pin of a bank state with its own level on every bit."""
    levels = {"CLK": pattern.clock, "EN": pattern.enable, "RESET_B": pattern.reset_b}
    levels.update({pin: level for pin, level in zip(bank.DATA, pattern.data)})
    levels.update({pin: level for pin, level in zip(bank.OUTPUTS, pattern.stored)})
    return states.when_string(levels)


def read_patterns(path: Path) -> dict[str, bank.Pattern]:
    """Named bank states with mixed data, as the playback lists them."""
    try:
        listed = bank.read_patterns(path)
    except BankError as error:
        raise StaError(str(error)) from None
    patterns = {}
    for name, pattern in listed:
        if name in patterns:
            raise StaError(f"{path}: cannot read the row of {name}, which is listed twice")
        patterns[name] = pattern
    if not patterns:
        raise StaError(f"{path}: no states")
    return patterns


def mixed(liberty: Path, instances: Path, pattern: bank.Pattern, folder: Path) -> dict:
    """OpenSTA's leakage of a state that no when group matches, beside the composed value at the
    library's temperature."""
    if pattern.clock and pattern.latch != pattern.enable:
        raise StaError("the gate latch differs from EN, which the pins cannot show")
    try:
        temp = consistency.library_cells(Path(liberty))[1]
    except ConsistencyError as error:
        raise StaError(str(error)) from None
    composed = bank.compose(bank.read_instances(instances), pattern, temp)["power"]
    reported = park(liberty, pattern_when(pattern), folder, matched=0)
    return {"when": pattern_when(pattern), "temp": temp, "opensta": reported, "composed": composed,
            "cell_leakage": cell_leakage(liberty)}


def cell_leakage(liberty: Path) -> float:
    """The macro's cell_leakage_power in watts."""
    try:
        unit = consistency.library_cells(Path(liberty))[2]
        library = parse_liberty(Path(liberty).read_text())
    except (ConsistencyError, OSError) as error:
        raise StaError(str(error)) from None
    for cell in library.get_groups("cell"):
        if consistency.text(cell.args[0]) == bank.NAME:
            try:
                value = float(cell["cell_leakage_power"]) * unit
            except (TypeError, ValueError):
                raise StaError(f"{liberty}: {bank.NAME} has no readable cell_leakage_power") from None
            if not math.isfinite(value) or value <= 0:
                raise StaError(f"{liberty}: {bank.NAME} has cell_leakage_power {value!r} W")
            return value
    raise StaError(f"{liberty}: no cell {bank.NAME}")


def relative_difference(sta_power: float, liberty_power: float) -> float:
    if not (math.isfinite(sta_power) and math.isfinite(liberty_power)) or liberty_power <= 0:
        raise StaError(f"cannot compare {sta_power!r} W with {liberty_power!r} W")
    return abs(sta_power - liberty_power) / liberty_power


def agrees(sta_power: float, liberty_power: float, limit: float = LIMIT) -> bool:
    return relative_difference(sta_power, liberty_power) <= limit


def folder_name(label: str) -> str:
    return label.replace("!", "n").replace("&", "_")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m jolk.sta",
                                     description="Compare OpenSTA's sleep power of the macro with its Liberty")
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--state", action="append", default=[], help="bank state label, such as CLK&EN&M0&RESET_B&!D&Q")
    parser.add_argument("--out", type=Path, default=Path("build/run/sta"), help="run folder")
    parser.add_argument("--mixed", action="append", default=[], help="name of a state with mixed data in --patterns")
    parser.add_argument("--patterns", type=Path, default=PATTERNS)
    parser.add_argument("--instances", type=Path, help="the macro's instance table, for --mixed")
    parser.add_argument("--csv", type=Path, help="table of the --mixed states")
    args = parser.parse_args(argv)
    if args.mixed:
        return report_mixed(args)
    if not args.state:
        print("jolk: give a --state or a --mixed state", file=sys.stderr)
        return 1

    failed = False
    print(f"{'state':28s} {'OpenSTA_W':>13s} {'Liberty_W':>13s} {'difference':>10s}")
    for label in args.state:
        try:
            written = liberty_power(args.liberty, label)
            reported = sleep_power(args.liberty, label, args.out / folder_name(label))
        except StaError as error:
            print(f"jolk: {error}", file=sys.stderr)
            return 1
        difference = relative_difference(reported, written)
        verdict = "" if agrees(reported, written) else f"  above the {LIMIT:.1%} limit"
        failed = failed or bool(verdict)
        print(f"{label:28s} {reported:13.6e} {written:13.6e} {difference:10.4%}{verdict}")
    return 1 if failed else 0


def report_mixed(args) -> int:
    if args.instances is None:
        print("jolk: --mixed needs --instances", file=sys.stderr)
        return 1
    rows = []
    try:
        patterns = read_patterns(args.patterns)
        for name in args.mixed:
            if name not in patterns:
                raise StaError(f"{args.patterns}: no state {name}")
            result = mixed(args.liberty, args.instances, patterns[name], args.out / name)
            rows.append({"name": name, **result})
            print(f"{name}: OpenSTA {result['opensta']:.6e} W, composed {result['composed']:.6e} W "
                  f"({result['opensta'] / result['composed'] - 1:+.1%})")
    except (StaError, BankError, SimulationError) as error:
        print(f"jolk: {error}", file=sys.stderr)
        return 1
    if args.csv:
        args.csv.parent.mkdir(parents=True, exist_ok=True)
        with args.csv.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(MIXED_COLUMNS)
            for row in rows:
                writer.writerow([row["name"], row["when"], f"{row['temp']:g}", f"{row['opensta']:.6e}",
                                 f"{row['composed']:.6e}", f"{row['cell_leakage']:.6e}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
