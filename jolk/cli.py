# Jolk command line

import argparse
import sys
import time
from pathlib import Path

from jolk import capacitance, compare, consistency, coverage, devices, kit, kitlib, leakage, liberty, netlist, report
from jolk.ngspice import SimulationError

ERRORS = (kit.KitError, kitlib.LibertyError, kitlib.LefError, netlist.NetlistError, SimulationError,
          consistency.ConsistencyError, compare.ComparisonError, coverage.CoverageError,
          ValueError)


def characterise(args) -> int:
    netlist_path = args.build / "netlist" / f"{netlist.short_name(args.cell)}.sp"
    records = leakage.characterise(args.cell, args.corner, netlist_path, args.build)
    print(f"jolk: {args.cell} at {args.corner}: {len(records)} operating points accepted")
    return 0


def pin_capacitance(args) -> int:
    netlist_path = args.build / "netlist" / f"{netlist.short_name(args.cell)}.sp"
    started = time.monotonic()
    records = capacitance.characterise(args.cell, args.corner, netlist_path, args.build)
    for record in records:
        print(f"jolk: {record['cell']} {args.corner} {record['temp']:g} C {record['pin']}: "
              f"rise {record['rise'] * 1e15:.4f} fF ({record['rise_side']}), "
              f"fall {record['fall'] * 1e15:.4f} fF ({record['fall_side']}), "
              f"least {record['least_rise'] * 1e15:.4f}/{record['least_fall'] * 1e15:.4f} fF")
    print(f"jolk: {args.cell} at {args.corner}: {len(records)} pin values in {time.monotonic() - started:.1f} s")
    return 0


def device_leakage(args) -> int:
    started = time.monotonic()
    rows = devices.characterise(args.cell, args.corner, args.build)
    runs = len(devices.runs_of(rows))
    print(f"jolk: {args.cell} at {args.corner}: {len(rows)} device rows from {runs} runs "
          f"in {time.monotonic() - started:.1f} s")
    return 0


def header(args) -> int:
    process, temp, vdd = kit.parse_liberty_corner(args.corner)
    source = kitlib.kit_source(process, vdd)
    text = kitlib.render_header(kitlib.read_header(source), f"jolk__{args.corner}", temp)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"jolk: header of jolk__{args.corner} from {source.name}")
    return 0


def fragment(args) -> int:
    dropped = compare.cells_left_out(args.corner, args.report_dir)
    liberty.write_fragment(args.cell, args.corner, args.table, args.capacitance, args.out, dropped)
    print(f"jolk: {args.cell} at {args.corner} -> {args.out}")
    return 0


def kit_compare(args) -> int:
    gated = args.corner in compare.GATED
    if not gated and args.corner not in compare.REPORTED:
        raise compare.ComparisonError(f"the kit ships no point {args.corner} to compare with")
    rows = compare.error_rows(args.corner, args.table)
    compare.write(args.corner, rows, args.out_dir, gated)
    print("\n".join(compare.summary(args.corner, rows, gated)))
    if not gated:
        return 0
    failure = compare.corner_failure(rows)
    if failure:
        print(f"jolk: kit comparison at {args.corner} failed: {failure}")
        return 1
    return 0


def check_when(args) -> int:
    tables = {}
    for table in args.table:
        records = leakage.read_csv(table)
        tables.setdefault(records[0]["corner"], {})[records[0]["cell"]] = table
    failed = 0
    for library in args.library:
        process = consistency.library_process(library)
        faults = consistency.check(library, tables.get(process, {}))
        for fault in faults:
            print(f"jolk: {library.name}: {fault}")
        print(f"jolk: {library.name}: when consistency {'failed' if faults else 'passed'}")
        failed += len(faults)
    return 1 if failed else 0


def write_report(args) -> int:
    report.write(args.table, args.out, args.devices)
    print(f"jolk: report -> {args.out}")
    return 0


def corner_coverage(args) -> int:
    status = coverage.corners(args.config, args.pending, Path("."))
    for name, state in status.items():
        print(f"jolk: corner {name}: {state}")
    missing = [name for name, state in status.items() if state == "missing"]
    if missing:
        print(f"jolk: corners with neither a lib nor a pending row: {', '.join(missing)}")
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="jolk", description="Standby leakage of sky130_fd_sc_hd cells.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="flatten kit cells")
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=lambda args: netlist.main(["--out", str(args.out), *args.cells]))

    command = commands.add_parser("characterise", help="prepare states and run the leakage loop")
    command.add_argument("cell")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.set_defaults(run=characterise)

    command = commands.add_parser("capacitance", help="measure input pin capacitance by charge over swing")
    command.add_argument("cell")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.set_defaults(run=pin_capacitance)

    command = commands.add_parser("devices", help="per-device currents of the lowest and highest states")
    command.add_argument("cell")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.set_defaults(run=device_leakage)

    command = commands.add_parser("header", help="write a library header from the kit's")
    command.add_argument("--corner", required=True)
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=header)

    command = commands.add_parser("fragment", help="write one cell's Liberty at one corner")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--table", type=Path, required=True)
    command.add_argument("--capacitance", type=Path, required=True)
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("--report-dir", type=Path, default=Path("build/report"))
    command.set_defaults(run=fragment)

    command = commands.add_parser("compare", help="compare measured states with the kit's shipped leakage")
    command.add_argument("table", type=Path, nargs="+")
    command.add_argument("--corner", required=True)
    command.add_argument("--out-dir", type=Path, default=Path("build/report"))
    command.set_defaults(run=kit_compare)

    command = commands.add_parser("check-when", help="check written when strings against the loop")
    command.add_argument("library", type=Path, nargs="+")
    command.add_argument("--table", type=Path, nargs="+", required=True)
    command.set_defaults(run=check_when)

    command = commands.add_parser("report", help="write the leakage report")
    command.add_argument("table", type=Path, nargs="+")
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("--devices", type=Path, nargs="+", default=[])
    command.set_defaults(run=write_report)

    command = commands.add_parser("corners", help="check that every locked corner has a lib or a pending row")
    command.add_argument("--config", type=Path, default=Path("signoff/jolk.toml"))
    command.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    command.set_defaults(run=corner_coverage)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ERRORS as error:
        print(f"jolk: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
