# Leakage report

import csv
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from jolk import bank, devices, kit, leakage, netlist, rank, states

PAPER_NOTE = ("The 65 nm and 45 nm figures of the paper on dual-Vt footed domino leakage are not "
              "reproduced here and are not used as pass marks.")
FLIP_TEMPS = (25.0, 125.0)
BANK_NAMES = tuple(variant.name for variant in bank.BANKS.values())


class ReportError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    cell: str
    corner: str
    vdd: float
    records: list[dict]

    @property
    def short(self) -> str:
        return netlist.short_name(self.cell)

    @property
    def temps(self) -> list[float]:
        return sorted({record["temp"] for record in self.records})

    @property
    def states(self) -> list[str]:
        return list(dict.fromkeys(record["when"] for record in self.records))

    def powers(self, temp: float) -> dict[str, float]:
        return {record["when"]: record["power"] for record in self.records if record["temp"] == temp}


def pico(value: float) -> str:
    return f"{value * 1e12:.3f}"


def load(path: Path) -> Table:
    records = leakage.read_csv(path)

    # Refuse mixed or unknown cells and corners
    cells = sorted({record["cell"] for record in records})
    corners = sorted({record["corner"] for record in records})
    if len(cells) != 1 or len(corners) != 1:
        raise ReportError(f"{path}: one cell at one corner expected, found {cells} at {corners}")
    if corners[0] not in kit.CORNERS:
        raise ReportError(f"{path}: unknown process corner {corners[0]!r}")
    if states.plain(cells[0]):
        raise ReportError(f"{path}: {cells[0]} is run for the kit report only, not for the leakage report")
    table = Table(path, cells[0], corners[0], kit.CORNERS[corners[0]].vdd, records)

    # Require every state once at every temperature
    seen = set()
    for record in records:
        key = (record["when"], record["temp"])
        if key in seen:
            raise ReportError(f"{path}: {record['when']} at {record['temp']:g} C is listed twice")
        seen.add(key)
    for temp in table.temps:
        missing = [when for when in table.states if (when, temp) not in seen]
        if missing:
            raise ReportError(f"{path}: no row at {temp:g} C for {', '.join(missing)}")
    for temp in FLIP_TEMPS:
        if temp not in table.temps:
            raise ReportError(f"{path}: no rows at {temp:g} C, so the flip cannot be judged")

    # Refuse powers that a log axis cannot show
    for record in records:
        if record["power"] <= 0.0:
            raise ReportError(f"{path}: {record['when']} at {record['temp']:g} C has power "
                              f"{record['power']:g} W, not above zero")
    return table


def opening() -> list[str]:
    floor_pa = rank.TIE_FLOOR_A * 1e12
    return [
        "# Standby leakage", "",
        f"Every figure below comes from the ngspice runs of this build, with the kit's "
        f"{kit.LIBRARY} netlists and the {kit.model_lib().name} models.", "",
        PAPER_NOTE, "",
        f"Two states are tied when their powers differ by no more than {rank.TIE_SHARE:.0%} of the larger "
        f"or {floor_pa:g} pA times the supply voltage, whichever is larger. Tied states are named together, "
        f"the least (or greatest) first. The lowest state flips when no state tied for lowest at "
        f"{FLIP_TEMPS[0]:g} C is also tied for lowest at {FLIP_TEMPS[1]:g} C, and the highest state likewise.", "",
        "`cell_leakage_power` in the Liberty is the mean of the written states, given in the mean column.", "",
    ]


def unresolved(table: Table, temp: float) -> bool:
    """Whether some state ties both the lowest and the highest, so the order is within a tie."""
    powers = table.powers(temp)
    return not set(rank.lowest(powers, table.vdd)).isdisjoint(rank.highest(powers, table.vdd))


def flip_table(tables: list[Table]) -> list[str]:
    cold, hot = FLIP_TEMPS
    lines = [f"## Flips between {cold:g} and {hot:g} C", "",
             "A cell whose lowest and highest states share a state at a temperature is not resolved there "
             "by the tie rule, and its flags say little.", "",
             "| cell | corner | lowest flips | highest flips | not resolved at |", "|---|---|---|---|---|"]
    for table in tables:
        flags = rank.flips(table.powers(cold), table.powers(hot), table.vdd)
        open_temps = [f"{temp:g} C" for temp in FLIP_TEMPS if unresolved(table, temp)]
        lines.append(f"| {table.cell} | {table.corner} | {'yes' if flags['lowest'] else 'no'} | "
                     f"{'yes' if flags['highest'] else 'no'} | {', '.join(open_temps) or 'resolved'} |")
    lines.append("")
    return lines


def named(states: list[str], powers: dict[str, float]) -> tuple[str, str]:
    return (", ".join(f"`{state}`" for state in states),
            ", ".join(pico(powers[state]) for state in states))


def cell_section(table: Table, plot: str, devices_lines: list[str]) -> list[str]:
    lines = [f"## {table.cell} at {table.corner}", "",
             f"![Leakage power of {table.short} by state at {FLIP_TEMPS[0]:g} and {FLIP_TEMPS[1]:g} C]({plot})", ""]

    # Table of states by rail
    lines += ["Power is in pW, rail currents into the cell in pA.", ""]
    lines.append("| state | T (C) | power | " + " | ".join(leakage.RAILS) + " |")
    lines.append("|---" * (3 + len(leakage.RAILS)) + "|")
    for record in table.records:
        currents = record["currents"]
        lines.append(f"| `{record['when']}` | {record['temp']:g} | {pico(record['power'])} | "
                     + " | ".join(pico(currents[rail]) for rail in leakage.RAILS) + " |")
    lines.append("")

    # Lowest, highest and mean per temperature
    lines.append("| T (C) | lowest state | power (pW) | highest state | power (pW) | mean (pW) |")
    lines.append("|---|---|---|---|---|---|")
    for temp in table.temps:
        powers = table.powers(temp)
        low_states, low_powers = named(rank.lowest(powers, table.vdd), powers)
        high_states, high_powers = named(rank.highest(powers, table.vdd), powers)
        mean = sum(powers.values()) / len(powers)
        lines.append(f"| {temp:g} | {low_states} | {low_powers} | {high_states} | {high_powers} | {pico(mean)} |")
    lines.append("")

    return lines + devices_lines


def parking_section(table: Table) -> list[str]:
    """Where to park the macro: its lowest and highest state at each temperature of the loop."""
    shown = [temp for temp in kit.TEMPS if temp in table.temps]
    missing = [f"{temp:g} C" for temp in kit.TEMPS if temp not in table.temps]
    if missing:
        raise ReportError(f"{table.path}: no rows at {', '.join(missing)}, so the parking answer cannot be given")
    currents = {(record["when"], record["temp"]): record["currents"] for record in table.records}

    def rails(state: str, temp: float) -> str:
        return " / ".join(pico(currents[(state, temp)][rail]) for rail in leakage.RAILS)

    def marked(names: list[str]) -> str:
        return ", ".join(f"`{name}`" + ("" if bank.state_of_label(name).written else " *") for name in names)

    cold, hot = FLIP_TEMPS
    flags = rank.flips(table.powers(cold), table.powers(hot), table.vdd)
    lines = [f"## Parking {table.cell} at {table.corner}", "",
             f"The bank was run in all {len(table.states)} states with uniform data, where D and Q stand for every "
             f"bit's D and Q and M0 is the gate latch. A state marked * holds a gate latch that differs from EN. "
             f"It is reached by changing EN after the last rising edge of CLK. "
             + (f"It is not in the Liberty, whose pins cannot tell it from the state with M0 equal to EN."
                if table.cell == bank.NAME else f"No Liberty is written for {table.cell} yet."), "",
             f"Rail currents into the bank are given in pA as {' / '.join(leakage.RAILS)}, power in pW.", "",
             "| T (C) | lowest state | power | rails | highest state | power | rails | highest / lowest |",
             "|---|---|---|---|---|---|---|---|"]
    for temp in shown:
        powers = table.powers(temp)
        low, high = rank.lowest(powers, table.vdd), rank.highest(powers, table.vdd)
        lines.append(f"| {temp:g} | {marked(low)} | {pico(powers[low[0]])} | {rails(low[0], temp)} | "
                     f"{marked(high)} | {pico(powers[high[0]])} | {rails(high[0], temp)} | "
                     f"{powers[high[0]] / powers[low[0]]:.2f} |")
    lines.append("")
    lines.append(f"The lowest state {'changes' if flags['lowest'] else 'does not change'} between {cold:g} and "
                 f"{hot:g} C, and the highest state {'changes' if flags['highest'] else 'does not change'}. "
                 f"Where several states are tied, the rails and the ratio are those of the first named.")
    lines.append("")

    # Give the Liberty's reading of every marked state named above
    readings = []
    for temp in shown:
        powers = table.powers(temp)
        for name in rank.lowest(powers, table.vdd) + rank.highest(powers, table.vdd):
            state = bank.state_of_label(name)
            if state.written:
                continue
            twin = bank.BankState(state.clock, state.enable, state.enable, state.reset_b, state.data, state.stored)
            readings.append(f"| {temp:g} | `{name}` | {pico(powers[name])} | `{twin.label}` | "
                            f"{pico(powers[twin.label])} |")
    if readings and table.cell == bank.NAME:
        lines += ["OpenSTA reads a state marked * as the state with M0 equal to EN, whose value the Liberty "
                  "gives. These are the marked states named above.", "",
                  "| T (C) | state | power (pW) | read as | Liberty value (pW) |", "|---|---|---|---|---|"]
        lines += readings + [""]

    # Cost of parking in one temperature's lowest state at the other
    cold_powers, hot_powers = table.powers(cold), table.powers(hot)
    cold_best, hot_best = rank.lowest(cold_powers, table.vdd)[0], rank.lowest(hot_powers, table.vdd)[0]
    lines.append(f"Parked at {hot:g} C in `{cold_best}`, the first lowest state at {cold:g} C, the bank draws "
                 f"{pico(hot_powers[cold_best])} pW, {hot_powers[cold_best] / hot_powers[hot_best] - 1:.1%} more than "
                 f"in `{hot_best}`. Parked at {cold:g} C in `{hot_best}`, it draws {pico(cold_powers[hot_best])} pW, "
                 f"{cold_powers[hot_best] / cold_powers[cold_best] - 1:.1%} more than in `{cold_best}`.")
    lines.append("")
    return lines


def twin_name(cell: str) -> str | None:
    """The schematic twin of the extracted bank, or None for any other table."""
    return bank.NAME if cell == bank.EXTRACTED.name else None


def difference(extracted: float, schematic: float) -> str:
    return f"{extracted / schematic - 1:+.1%}"


def comparison_section(schematic: Table, extracted: Table) -> list[str]:
    """Every state of an extracted netlist beside its schematic twin, in power and in each rail."""
    if schematic.states != extracted.states or schematic.temps != extracted.temps:
        raise ReportError(f"{extracted.path} and {schematic.path} do not hold the same states and temperatures")
    theirs = {(record["when"], record["temp"]): record for record in schematic.records}
    lines = [f"## {extracted.cell} against {schematic.cell} at {extracted.corner}", "",
             "The extracted netlist carries the drain and source areas and perimeters that Magic writes, and the "
             "schematic netlist carries none, so the junction currents count only in the extracted one. Power is "
             f"in pW and rail currents in pA as {' / '.join(leakage.RAILS)}, each given as extracted against "
             "schematic.", "",
             "| state | T (C) | extracted | schematic | difference | extracted rails | schematic rails |",
             "|---|---|---|---|---|---|---|"]
    for record in extracted.records:
        twin = theirs[(record["when"], record["temp"])]
        lines.append(f"| `{record['when']}` | {record['temp']:g} | {pico(record['power'])} | {pico(twin['power'])} | "
                     f"{difference(record['power'], twin['power'])} | "
                     + " / ".join(pico(record["currents"][rail]) for rail in leakage.RAILS) + " | "
                     + " / ".join(pico(twin["currents"][rail]) for rail in leakage.RAILS) + " |")
    lines.append("")

    # Lowest state and flip of each netlist
    cold, hot = FLIP_TEMPS
    lines += ["| T (C) | extracted lowest | power (pW) | schematic lowest | power (pW) | same |", "|---|---|---|---|---|---|"]
    for temp in extracted.temps:
        mine, twins = extracted.powers(temp), schematic.powers(temp)
        low, twin_low = rank.lowest(mine, extracted.vdd), rank.lowest(twins, schematic.vdd)
        same = "yes" if set(low) == set(twin_low) else ("shares a state" if set(low) & set(twin_low) else "no")
        lines.append(f"| {temp:g} | {', '.join(f'`{name}`' for name in low)} | {pico(mine[low[0]])} | "
                     f"{', '.join(f'`{name}`' for name in twin_low)} | {pico(twins[twin_low[0]])} | {same} |")
    lines.append("")
    for kind, pick in (("lowest", rank.lowest), ("highest", rank.highest)):
        answers = {name: {temp: pick(table.powers(temp), table.vdd) for temp in FLIP_TEMPS}
                   for name, table in (("schematic", schematic), ("extracted", extracted))}
        if all(set(answers["schematic"][temp]) & set(answers["extracted"][temp]) for temp in FLIP_TEMPS):
            flips = rank.flips(extracted.powers(cold), extracted.powers(hot), extracted.vdd)[kind]
            lines.append(f"The {kind} state of the extracted netlist ties that of the schematic netlist at {cold:g} "
                         f"and at {hot:g} C, and {'flips' if flips else 'does not flip'} between them, so the "
                         f"schematic answer holds on the extracted netlist.")
        else:
            said = {name: " and ".join(f"{', '.join(f'`{state}`' for state in found[temp])} at {temp:g} C"
                                       for temp in FLIP_TEMPS) for name, found in answers.items()}
            lines.append(f"The {kind} state of the schematic netlist is {said['schematic']}, and that of the "
                         f"extracted netlist {said['extracted']}, so the schematic answer does not hold on the "
                         f"extracted netlist.")
    lines.append("")
    return lines


def instance_states(rows: list[dict], instance: str) -> dict[tuple[str, float], float]:
    """An instance's power in each state of its own cell, from the first bank state that puts it there."""
    cell_state = (lambda state: state.gate_state()) if instance == "gate" else (lambda state: state.bit_state())
    found = {}
    for row in rows:
        if row["instance"] == instance:
            key = (cell_state(bank.state_of_label(row["state"])).when, row["temp"])
            found.setdefault(key, row["power"])
    return found


def extracted_cells_section(extracted: Table, rows: list[dict], cells: dict[str, Table]) -> list[str]:
    """The extracted gate and bit cells, as the extracted bank's gate and bit0 draw, beside the schematic cells."""
    lines = [f"## Extracted {bank.GATE_CELL} and {bank.BIT_CELL} against the schematic cells at {extracted.corner}", "",
             f"The extracted cells are measured inside {extracted.cell}: each state's power is that of its gate "
             f"instance or of bit0, under the first bank state that puts the instance in it, with its holds booked "
             f"to the rails. The schematic cells are the kit's netlists in the cell loop. Power is in pW.", "",
             "| cell | state | T (C) | extracted | schematic | difference |", "|---|---|---|---|---|---|"]
    for instance, cell in (("gate", bank.GATE_CELL), ("bit0", bank.BIT_CELL)):
        powers = instance_states(rows, instance)
        table = cells[cell]
        for record in table.records:
            key = (record["when"], record["temp"])
            if key not in powers:
                raise ReportError(f"{extracted.cell} at {extracted.corner} never puts {instance} in {cell} "
                                  f"{record['when']} at {record['temp']:g} C")
            lines.append(f"| {cell} | `{record['when']}` | {record['temp']:g} | {pico(powers[key])} | "
                         f"{pico(record['power'])} | {difference(powers[key], record['power'])} |")
    lines.append("")
    return lines


FALLBACK_MATCH = 1e-6
HELD_ONES = tuple(range(bank.BITS + 1))


def held_best(rows: list[dict], temp: float, ones: int, vdd: float, uniform: bool) -> tuple[list[str], dict]:
    """The cheapest clock, enable and data for a bank holding `ones` bits high, from composed patterns.

    Bits that hold the same value get the same D, and with `uniform` every bit gets the same D.
    """
    candidates = {}
    for state in bank.bank_states():
        if state.data or state.stored or (ones and not state.reset_b):
            continue
        for high_data, low_data in itertools.product((0, 1), repeat=2):
            if uniform and ones not in (0, bank.BITS) and high_data != low_data:
                continue
            data = (high_data,) * ones + (low_data,) * (bank.BITS - ones)
            stored = (1,) * ones + (0,) * (bank.BITS - ones)
            pattern = bank.Pattern(state.clock, state.enable, state.latch, state.reset_b, data, stored)
            levels = {"CLK": state.clock, "EN": state.enable, "M0": state.latch, "RESET_B": state.reset_b}
            name = states.when_string(levels)
            name += f" D={''.join(map(str, data))}"
            candidates[name] = bank.compose(rows, pattern, temp)["power"]
    best = rank.lowest(candidates, vdd)
    return best, candidates


def held_section(table: Table, instances: Path) -> list[str]:
    """The cheapest inputs for data that the bank must keep, with a D of its own for each stored level."""
    rows = bank.read_instances(instances)
    lines = [f"## Parking {table.cell} with held data at {table.corner}", "",
             "In a sleep that keeps the register contents, Q is given and you choose CLK, EN and every D. "
             "The bits are alike, so only the number of bits holding 1 matters, and the bits that hold the same "
             "value take the same D. The powers are composed from the instances' own currents, with Q high on "
             "the first bits (D lists D0 first). The last column is the best with one D for every bit, as in "
             "the states above.", "",
             "| T (C) | bits at 1 | cheapest inputs | power (pW) | one D for all bits (pW) |",
             "|---|---|---|---|---|"]
    for temp in [temp for temp in kit.LIBERTY_TEMPS if temp in table.temps]:
        for ones in HELD_ONES:
            best, candidates = held_best(rows, temp, ones, table.vdd, uniform=False)
            best_uniform, uniform_candidates = held_best(rows, temp, ones, table.vdd, uniform=True)
            named = ", ".join(f"`{name}`" for name in best)
            lines.append(f"| {temp:g} | {ones} | {named} | {pico(candidates[best[0]])} | "
                         f"{pico(uniform_candidates[best_uniform[0]])} |")
    lines.append("")
    return lines


OPENSTA_COLUMNS = ["name", "when", "temp_C", "opensta_W", "composed_W", "cell_leakage_W"]


def opensta_section(paths: list[Path]) -> list[str]:
    """What OpenSTA reports for the macro in states with mixed data, against their composed leakage."""
    rows = []
    for path in paths:
        if not path.is_file():
            raise ReportError(f"missing OpenSTA table {path}")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != OPENSTA_COLUMNS:
                raise ReportError(f"{path}: header is not {','.join(OPENSTA_COLUMNS)}")
            for number, row in enumerate(reader, start=2):
                try:
                    values = [float(row[name]) for name in OPENSTA_COLUMNS[2:]]
                    if not all(math.isfinite(value) for value in values) or min(values[1:]) <= 0:
                        raise ValueError(row)
                except (TypeError, ValueError):
                    raise ReportError(f"{path}:{number}: cannot read the row") from None
                rows.append((row["name"], *values))
    if not rows:
        raise ReportError("no OpenSTA rows for states with mixed data")

    fallback = all(abs(reported - mean) <= FALLBACK_MATCH * mean for _, _, reported, _, mean in rows)
    seen = ("OpenSTA reported the cell's `cell_leakage_power`, the mean of its written states, for each of them"
            if fallback else "OpenSTA's figures are not all the cell's `cell_leakage_power`")
    lines = [f"## {bank.NAME} in OpenSTA with mixed data", "",
             f"The Liberty writes only states with uniform data, so no `when` group matches a state whose bits "
             f"differ. The table gives what OpenSTA reported for such states against the leakage composed from "
             f"the bank's instances. {seen}, and printed no warning. Use the composition for such a state.", "",
             "| state | T (C) | OpenSTA (pW) | composed (pW) | OpenSTA against composed | cell_leakage_power (pW) |",
             "|---|---|---|---|---|---|"]
    for name, temp, reported, composed, mean in rows:
        lines.append(f"| {name} | {temp:g} | {pico(reported)} | {pico(composed)} | {reported / composed - 1:+.1%} | "
                     f"{pico(mean)} |")
    lines.append("")
    return lines


def draw(tables: list[Table], path: Path) -> Figure:
    widths = [max(4.0, 0.3 * len(table.states) + 1.5) for table in tables]
    figure = Figure(figsize=(sum(widths), 4.5))
    FigureCanvasAgg(figure)
    axes_list = figure.subplots(1, len(tables), squeeze=False, width_ratios=widths)[0]

    # Plot one panel per corner, one series per temperature
    for axes, table in zip(axes_list, tables):
        positions = range(len(table.states))
        for temp, marker in zip(FLIP_TEMPS, ("o", "s")):
            powers = table.powers(temp)
            axes.plot(positions, [powers[state] * 1e12 for state in table.states], marker=marker,
                      linestyle="none", label=f"{temp:g} C")
        axes.set_yscale("log")
        axes.set_xticks(list(positions), table.states, rotation=90, fontsize=7)
        axes.set_ylabel("leakage power (pW)")
        axes.set_title(f"{table.short} at {table.corner}")
        axes.grid(True, which="both", axis="y", linewidth=0.3)
        axes.legend()

    figure.tight_layout()
    figure.savefig(path, format="png", dpi=100)
    return figure


def by_process(paths, process_of, kind: str) -> dict[str, list[Path]]:
    """Paths grouped by the process that each belongs to."""
    found: dict[str, list[Path]] = {}
    for path in paths:
        process = process_of(Path(path))
        if process not in kit.CORNERS:
            raise ReportError(f"cannot tell the process of the {kind} {path}")
        found.setdefault(process, []).append(Path(path))
    return found


def opensta_process(path: Path) -> str:
    try:
        return kit.parse_liberty_corner(path.stem.removeprefix("opensta_mixed_"))[0]
    except kit.KitError:
        return ""


def write(tables: list[Path], out: Path, device_paths: list[Path] = (), opensta_paths: list[Path] = (),
          instances: list[Path] = ()) -> None:
    loaded = [load(path) for path in tables]

    # Match instance tables (build/leakage/PROCESS/BANK.instances.csv) to the banks, and OpenSTA tables
    # (opensta_mixed_CORNER.csv) to the schematic macro
    instance_tables = {}
    for process, paths in by_process(instances, lambda path: path.parent.name, "instance table").items():
        for path in paths:
            key = (process, path.name.removesuffix(".instances.csv"))
            if key[1] not in BANK_NAMES:
                raise ReportError(f"{path} is not the instance table of {' or '.join(BANK_NAMES)}")
            if key in instance_tables:
                raise ReportError(f"instance tables {instance_tables[key]} and {path} are for the same bank and "
                                  f"process")
            instance_tables[key] = path
    opensta_tables = by_process(opensta_paths, opensta_process, "OpenSTA table")

    # Pair every bank table with an instance table when any is given
    macros = {(table.corner, table.cell) for table in loaded if table.cell in BANK_NAMES}
    if instance_tables and set(instance_tables) != macros:
        raise ReportError(f"the instance tables are for {', '.join(' '.join(key) for key in sorted(instance_tables))}, "
                          f"but the banks' tables for {', '.join(' '.join(key) for key in sorted(macros)) or 'none'}")

    # Refuse a cell and corner given twice
    keys = [(table.corner, table.short) for table in loaded]
    for key in set(keys):
        if keys.count(key) > 1:
            raise ReportError(f"{key[1]} at {key[0]} is given by more than one table")

    # Match device tables by their path, build/devices/PROCESS/CELL.csv
    device_tables = {}
    for path in device_paths:
        key = (path.parent.name, path.stem)
        if key not in keys:
            raise ReportError(f"device table {path} has no leakage table of {key[1]} at {key[0]}")
        if key in device_tables:
            raise ReportError(f"device tables {device_tables[key]} and {path} are for the same cell and corner")
        if not path.is_file():
            raise ReportError(f"missing device table {path}")
        device_tables[key] = path

    # Pair every extracted table with its schematic twin
    by_key = {(table.corner, table.cell): table for table in loaded}
    twins = {}
    for table in loaded:
        name = twin_name(table.cell)
        if name is None:
            continue
        if (table.corner, name) not in by_key:
            raise ReportError(f"{table.path}: no table of its schematic twin {name} at {table.corner}")
        twins[(table.corner, table.cell)] = by_key[(table.corner, name)]

    # Build every section before anything is written
    lines = opening() + flip_table(loaded)
    plots = {}
    for table, key in zip(loaded, keys):
        plots.setdefault(table.short, []).append(table)
        devices_lines = []
        if key in device_tables:
            devices_lines = devices.report_section(device_tables[key])
        if table.cell in BANK_NAMES:
            lines += parking_section(table)
            if (table.corner, table.cell) in instance_tables:
                lines += held_section(table, instance_tables[(table.corner, table.cell)])
            if table.cell == bank.NAME and table.corner in opensta_tables:
                lines += opensta_section(opensta_tables[table.corner])
        if (table.corner, table.cell) in twins:
            lines += comparison_section(twins[(table.corner, table.cell)], table)
        if table.cell == bank.EXTRACTED.name and (table.corner, table.cell) in instance_tables:
            cells = {cell: by_key.get((table.corner, netlist.full_name(cell))) for cell in (bank.GATE_CELL, bank.BIT_CELL)}
            missing = [cell for cell, found in cells.items() if found is None]
            if missing:
                raise ReportError(f"no table of the schematic {', '.join(missing)} at {table.corner} to set beside "
                                  f"the extracted cells")
            lines += extracted_cells_section(table, bank.read_instances(instance_tables[(table.corner, table.cell)]),
                                             cells)
        lines += cell_section(table, f"{table.short}.png", devices_lines)

    # Draw one figure per cell, then write the markdown last
    out.parent.mkdir(parents=True, exist_ok=True)
    for short, cell_tables in plots.items():
        draw(cell_tables, out.parent / f"{short}.png")
    out.write_text("\n".join(lines))
