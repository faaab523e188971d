# Jolk command line

import argparse
import sys
import time
from pathlib import Path

from jolk import (bank, capacitance, causes, compare, consistency, coverage, devices, kit, kitlib, layout, leakage, liberty,
                  mcreport, montecarlo, netlist, report, states)
from jolk.ngspice import SimulationError

ERRORS = (bank.BankError, kit.KitError, kitlib.LibertyError, kitlib.LefError, netlist.NetlistError, SimulationError,
          consistency.ConsistencyError, compare.ComparisonError, coverage.CoverageError, causes.CauseError,
          layout.LayoutError, ValueError)


def characterise(args) -> int:
    netlist_path = args.build / "netlist" / f"{netlist.short_name(args.cell)}.sp"
    records = leakage.characterise(args.cell, args.corner, netlist_path, args.build)
    print(f"jolk: {args.cell} at {args.corner}: {len(records)} operating points accepted")
    return 0


def prepare_cell(args) -> int:
    netlist_path = args.build / "netlist" / f"{netlist.short_name(args.cell)}.sp"
    subckt, solver = (bank.extracted_cell(netlist.short_name(args.cell)), bank.EXTRACTED.solver) if args.extracted \
        else (None, None)
    nodesets = leakage.prepare_cell(args.cell, args.corner, netlist_path, args.build, subckt, solver)
    print(f"jolk: {subckt or args.cell} at {args.corner}: {len(nodesets)} states prepared")
    return 0


def bank_netlist(args) -> int:
    for path in bank.write_netlists(args.out):
        print(f"jolk: {bank.NAME} -> {path}")
    return 0


def bank_leakage(args) -> int:
    started = time.monotonic()
    variant = bank.BANKS[args.bank]
    records, rows, refined = bank.characterise(args.corner, args.build, variant)
    print(f"jolk: {variant.name} at {args.corner}: {len(records)} operating points and {len(rows)} instance rows "
          f"accepted in {time.monotonic() - started:.1f} s, under one reset with {len(refined)} states refined")
    return 0


def extracted_cells(args) -> int:
    for path in bank.write_extracted_cells(args.netlist, args.out):
        print(f"jolk: {bank.extracted_cell(path.stem)} -> {path}")
    return 0


def bank_fragment(args) -> int:
    liberty.write_bank_fragment(args.corner, args.table, args.gate_capacitance, args.bit_capacitance, args.out)
    print(f"jolk: {bank.NAME} at {args.corner} -> {args.out}")
    return 0


def bank_compose(args) -> int:
    shared = states.parse_when(args.state, ("CLK", "EN", "M0", "RESET_B"))
    levels = []
    for name, text in (("data", args.data), ("stored", args.stored)):
        if len(text) != bank.BITS or set(text) - {"0", "1"}:
            raise bank.BankError(f"--{name} takes {bank.BITS} digits 0 or 1, bit 0 first, not {text!r}")
        levels.append(tuple(int(digit) for digit in text))
    pattern = bank.Pattern(shared["CLK"], shared["EN"], shared["M0"], shared["RESET_B"], *levels)
    result = bank.compose(bank.read_instances(args.instances), pattern, args.temp)
    print(f"jolk: gate {result['gate'] * 1e12:.3f} pW, bits "
          + " ".join(f"{power * 1e12:.3f}" for power in result["bits"])
          + f" pW, bank {result['power'] * 1e12:.3f} pW at {args.temp:g} C")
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
    rows = devices.characterise(args.cell, args.corner, args.build, args.temp)
    runs = len(devices.runs_of(rows))
    print(f"jolk: {args.cell} at {args.corner}: {len(rows)} device rows from {runs} runs "
          f"in {time.monotonic() - started:.1f} s")
    return 0


def header(args) -> int:
    text, source = kitlib.corner_header(args.corner)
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

    # Compare the cells left out with the pending rows of the release configuration, and give every reason
    found = []
    if args.corner in compare.LISTED:
        if args.pending is None:
            raise compare.ComparisonError(f"{args.corner} needs the pending list (--pending) to check the cells left out")
        found = compare.pending_mismatch(args.corner, rows, args.pending)
        for message in found:
            print(f"jolk: kit comparison at {args.corner}: {message}")
        if not found:
            print(f"jolk: the cells left out of {args.corner} are those that {args.pending} lists")
    return 1 if failure or found else 0


def kit_causes(args) -> int:
    report_dir = args.report_dir or args.build / "report"
    corners = tuple(args.point or compare.GATED)
    if args.out is None:
        raise causes.CauseError("--out is needed to write the report")
    count = causes.write(args.build, args.plain_build, report_dir, args.out, corners)
    print(f"jolk: causes of {count} cells left out at {', '.join(corners)} -> {args.out}")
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
    report.write(args.table, args.out, args.devices, args.opensta, args.instances)
    print(f"jolk: report -> {args.out}")
    return 0


def corner_coverage(args) -> int:
    built = set(args.built) if args.built is not None else None
    found = coverage.every_corner(args.config or [Path("signoff/jolk.toml")], args.pending, Path("."), built)
    missing = []
    for config, status in found.items():
        for name, state in status.items():
            print(f"jolk: {config}: corner {name}: {state}")
            if state == "missing":
                missing.append(name)
    if missing:
        print(f"jolk: corners with neither a lib nor a pending row: {', '.join(missing)}")
        return 1
    return 0


def mc_models(args) -> int:
    path = montecarlo.write_models(args.out)
    print(f"jolk: Monte Carlo models -> {path}")
    return 0


def mc_run(args) -> int:
    started = time.monotonic()
    count, retried = montecarlo.characterise(args.variant, args.first, args.count, args.build, args.out)
    again = "".join(f", sample {sample} point {index} refined" for sample, index in retried)
    print(f"jolk: {bank.NAME} {args.variant} samples {args.first} to {args.first + args.count - 1}: {count} raw rows "
          f"accepted in {time.monotonic() - started:.1f} s{again}")
    return 0


def mc_merge(args) -> int:
    count = montecarlo.merge(args.parts, args.out, montecarlo.VARIANTS[args.variant].process)
    montecarlo.write_draws(args.variant, count, args.draws)
    print(f"jolk: {count} samples -> {args.out}, their draws -> {args.draws}")
    return 0


def mc_statistics(args) -> int:
    count = mcreport.write_statistics(args.raw, args.out, montecarlo.VARIANTS[args.variant].process)
    print(f"jolk: mean, SD and U of {count} states and temperatures -> {args.out}")
    return 0


def mc_report(args) -> int:
    statistics_paths, raw_paths = {}, {}
    for path in args.statistics:
        statistics_paths[path.name.removesuffix("_statistics.csv")] = path
    for path in args.raw:
        raw_paths[path.stem] = path
    unknown = sorted((set(statistics_paths) | set(raw_paths)) - set(montecarlo.VARIANTS))
    if unknown:
        raise mcreport.ReportError(f"no Monte Carlo variant named {', '.join(unknown)}")
    mcreport.write(statistics_paths, raw_paths, args.devices, args.out)
    print(f"jolk: Monte Carlo report -> {args.out}")
    return 0


def bank_verilog(args) -> int:
    path = layout.write_verilog(args.out)
    print(f"jolk: {bank.NAME} gate-level Verilog with {len(bank.INSTANCES)} instances -> {path}")
    return 0


def bank_layout(args) -> int:
    started = time.monotonic()
    routed, abstract, summary = layout.place_route(args.verilog, args.out, args.run_dir)
    print(f"jolk: {bank.NAME} placed and routed by OpenROAD with no routing violations in "
          f"{time.monotonic() - started:.1f} s: {'; '.join(summary)}")
    print(f"jolk: {bank.NAME} -> {routed}, {abstract}")
    return 0


def bank_extract(args) -> int:
    started = time.monotonic()
    plain, meter, lines = layout.extract_bank(args.def_path, args.out, args.run_dir, args.report)
    print(f"jolk: {bank.NAME} extracted by Magic in {time.monotonic() - started:.1f} s -> {plain}, {meter}")
    for line in lines:
        print(f"jolk: {line}" if line else "jolk:")
    print(f"jolk: cell comparison -> {args.report}")
    return 0


def bank_lvs(args) -> int:
    started = time.monotonic()
    lines = layout.lvs(args.extracted, args.schematic, args.out, args.run_dir)
    for line in lines:
        print(f"jolk: {line}")
    print(f"jolk: LVS passed in {time.monotonic() - started:.1f} s -> {args.out / 'lvs.txt'}, "
          f"{args.out / 'lvs_report.txt'}")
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

    command = commands.add_parser("prepare", help="prepare every state of a cell for its nodesets, without the "
                                  "leakage loop")
    command.add_argument("cell")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.add_argument("--extracted", action="store_true",
                         help=f"prepare the cell extracted from {bank.EXTRACTED.name}, with its solver")
    command.set_defaults(run=prepare_cell)

    command = commands.add_parser("bank-netlist", help=f"write the {bank.NAME} netlist and its measurement variant")
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=bank_netlist)

    command = commands.add_parser("extracted-cells", help=f"write the extracted {bank.GATE_CELL} and {bank.BIT_CELL} "
                                  f"of {bank.EXTRACTED.name}, a file each")
    command.add_argument("netlist", type=Path)
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=extracted_cells)

    command = commands.add_parser("bank", help=f"run the leakage loop of {bank.NAME}")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.add_argument("--bank", choices=sorted(bank.BANKS), default="schematic",
                         help="the schematic netlist or the extracted one")
    command.set_defaults(run=bank_leakage)

    command = commands.add_parser("bank-fragment", help=f"write the Liberty of {bank.NAME} at one corner")
    command.add_argument("--corner", required=True)
    command.add_argument("--table", type=Path, required=True)
    command.add_argument("--gate-capacitance", type=Path, required=True)
    command.add_argument("--bit-capacitance", type=Path, required=True)
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=bank_fragment)

    command = commands.add_parser("compose", help=f"leakage of a {bank.NAME} data pattern from its instances")
    command.add_argument("instances", type=Path)
    command.add_argument("--temp", type=float, required=True)
    command.add_argument("--state", required=True, help="levels of CLK, EN, M0 (the gate latch) and RESET_B, "
                         "such as CLK&EN&M0&RESET_B")
    command.add_argument("--data", required=True, help="D0 to D7, such as 10110000")
    command.add_argument("--stored", required=True, help="Q0 to Q7, such as 10010000")
    command.set_defaults(run=bank_compose)

    command = commands.add_parser("capacitance", help="measure input pin capacitance by charge over swing")
    command.add_argument("cell")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.set_defaults(run=pin_capacitance)

    command = commands.add_parser("devices", help="per-device currents of the lowest and highest states")
    command.add_argument("cell")
    command.add_argument("--corner", choices=sorted(kit.CORNERS), required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.add_argument("--temp", type=float, help="run every state at this loop temperature instead, "
                         "into build/devices/PROCESS/CELL.TEMP.csv (such as dfrtp_4.n40C.csv)")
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
    command.add_argument("--pending", type=Path, help="the pending list, whose rows must name exactly the cells "
                         "left out of ff_n40C_1v95 and ss_n40C_1v60")
    command.set_defaults(run=kit_compare)

    command = commands.add_parser("causes", help="split the cells that the kit comparison leaves out by rail, "
                                  "device and mechanism, beside the plain cells")
    command.add_argument("--build", type=Path, default=Path("build"))
    command.add_argument("--plain-build", type=Path, default=Path("build/plain"),
                         help="the build folder of the plain cells inv_1, nand2_1 and buf_1")
    command.add_argument("--report-dir", type=Path, help="where the kit comparison's decisions are (default BUILD/report)")
    command.add_argument("--point", action="append", choices=compare.GATED,
                         help="a gated point to explain; give each once (default: all three)")
    command.add_argument("--out", type=Path)
    command.set_defaults(run=kit_causes)

    command = commands.add_parser("check-when", help="check written when strings against the loop")
    command.add_argument("library", type=Path, nargs="+")
    command.add_argument("--table", type=Path, nargs="+", required=True)
    command.set_defaults(run=check_when)

    command = commands.add_parser("report", help="write the leakage report")
    command.add_argument("table", type=Path, nargs="+")
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("--devices", type=Path, nargs="+", default=[])
    command.add_argument("--instances", type=Path, nargs="+", default=[],
                         help="the macro's instance tables, one a process, for the parking with held data")
    command.add_argument("--opensta", type=Path, nargs="+", default=[],
                         help="OpenSTA's leakage of the macro in states with mixed data (jolk.sta --mixed --csv)")
    command.set_defaults(run=write_report)

    command = commands.add_parser("corners", help="check that every locked corner has a lib or a pending row")
    command.add_argument("--config", type=Path, action="append",
                         help="a sign-off configuration; give each once (default: signoff/jolk.toml)")
    command.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    command.add_argument("--built", nargs="*", help="the corners that this build wrote; the libs of other "
                         "configured corners are not looked for")
    command.set_defaults(run=corner_coverage)

    command = commands.add_parser("mc-models", help="write the Monte Carlo model library")
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=mc_models)

    command = commands.add_parser("mc-run", help=f"run a range of Monte Carlo samples of {bank.NAME}")
    command.add_argument("--variant", choices=sorted(montecarlo.VARIANTS), required=True)
    command.add_argument("--first", type=int, required=True)
    command.add_argument("--count", type=int, required=True)
    command.add_argument("--build", type=Path, default=Path("build"))
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=mc_run)

    command = commands.add_parser("mc-merge", help="merge the workers' raw samples and write their draws")
    command.add_argument("parts", type=Path, nargs="+")
    command.add_argument("--variant", choices=sorted(montecarlo.VARIANTS), required=True)
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("--draws", type=Path, required=True)
    command.set_defaults(run=mc_merge)

    command = commands.add_parser("mc-statistics", help="mean, SD and U of every bank state from raw samples")
    command.add_argument("raw", type=Path)
    command.add_argument("--variant", choices=sorted(montecarlo.VARIANTS), required=True)
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=mc_statistics)

    command = commands.add_parser("mc-report", help="write the Monte Carlo report")
    command.add_argument("--statistics", type=Path, nargs="+", required=True, help="VARIANT_statistics.csv files")
    command.add_argument("--raw", type=Path, nargs="+", required=True, help="VARIANT.csv raw samples")
    command.add_argument("--devices", type=Path, nargs="*", default=[])
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=mc_report)

    command = commands.add_parser("bank-verilog", help=f"write the gate-level Verilog of {bank.NAME}")
    command.add_argument("--out", type=Path, required=True)
    command.set_defaults(run=bank_verilog)

    command = commands.add_parser("layout", help=f"place and route {bank.NAME} with OpenROAD")
    command.add_argument("--verilog", type=Path, required=True)
    command.add_argument("--out", type=Path, required=True, help="folder of the DEF and the abstract LEF")
    command.add_argument("--run-dir", type=Path, required=True, help="run folder of OpenROAD")
    command.set_defaults(run=bank_layout)

    command = commands.add_parser("extract", help=f"extract the routed {bank.NAME} with Magic and write its netlists")
    command.add_argument("--def", dest="def_path", type=Path, required=True)
    command.add_argument("--out", type=Path, required=True, help="folder of the two extracted netlists")
    command.add_argument("--run-dir", type=Path, required=True, help="run folder of Magic")
    command.add_argument("--report", type=Path, required=True, help="the extracted cells against the kit's")
    command.set_defaults(run=bank_extract)

    command = commands.add_parser("lvs", help=f"compare the extracted {bank.NAME} with the schematic one by netgen")
    command.add_argument("--extracted", type=Path, required=True)
    command.add_argument("--schematic", type=Path, required=True)
    command.add_argument("--out", type=Path, required=True, help="folder of lvs.txt and netgen's report")
    command.add_argument("--run-dir", type=Path, required=True, help="run folder of netgen")
    command.set_defaults(run=bank_lvs)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ERRORS as error:
        print(f"jolk: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
