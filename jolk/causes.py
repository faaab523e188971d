# Causes of the kit comparison's misses

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from jolk import compare, devices, kit, kitlib, leakage, netlist, states

HOT_TEMP = 100.0

# Agreement of a device table's power with the loop's, as in the device run's rail check
DEVICE_SHARE = 0.01
DEVICE_FLOOR_A = 1e-15

# Mechanism groups: a name, the text that the model name must contain, and the mechanisms summed
GROUPS = (
    ("PMOS GIDL and GISL", "pfet", ("gidl", "gisl")),
    ("of it in hvt PMOS", "pfet_01v8_hvt", ("gidl", "gisl")),
    ("NMOS GIDL and GISL", "nfet", ("gidl", "gisl")),
    ("channel (subthreshold)", "", ("channel",)),
    ("junction", "", ("junction",)),
    ("gate", "", ("gate",)),
    ("impact ionisation", "", ("impact",)),
)


class CauseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spread:
    median: float
    least: float
    least_state: str
    greatest: float
    greatest_state: str


def spread(values: dict[str, float], what: str) -> Spread:
    """Median, least and greatest over states; of equal values the first state by name is named."""
    if not values:
        raise CauseError(f"{what}: no states")
    for state, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CauseError(f"{what}: {state} has the value {value!r}")
    least = min(values, key=lambda state: (values[state], state))
    greatest = min(values, key=lambda state: (-values[state], state))
    return Spread(statistics.median(values.values()), values[least], least, values[greatest], greatest)


def hot_point(corner: str) -> str:
    """The kit's 100 C point of a gated point's process, at the same supply."""
    if corner not in compare.GATED:
        raise CauseError(f"{corner} is not a gated point of the kit comparison")
    process, _, vdd = kit.parse_liberty_corner(corner)
    hot = kit.Corner(process, vdd).liberty_name(HOT_TEMP)
    if hot not in compare.REPORTED:
        raise CauseError(f"the kit ships no {hot} to take the slope of {corner}")
    return hot


# Loop and kit tables

def loop_records(path: Path, cell: str, process: str, temp: float) -> dict[str, dict]:
    """The loop's records of one cell at one process and temperature, by state, each state once."""
    full = netlist.full_name(cell)
    found = {}
    for record in leakage.read_csv(path):
        if record["cell"] != full or record["corner"] != process:
            raise CauseError(f"{path}: holds {record['cell']} at {record['corner']}, not {full} at {process}")
        if record["temp"] != temp:
            continue
        if not record["power"] > 0.0:
            raise CauseError(f"{path}: {record['when']} at {temp:g} C has the power {record['power']:g} W")
        if record["when"] in found:
            raise CauseError(f"{path}: {record['when']} appears twice at {temp:g} C")
        found[record["when"]] = record
    if not found:
        raise CauseError(f"{path}: no rows at {temp:g} C")
    return found


def powers(records: dict[str, dict]) -> dict[str, float]:
    return {when: record["power"] for when, record in records.items()}


def paired(first: dict, second: dict, what: str) -> None:
    if set(first) != set(second):
        raise CauseError(f"{what}: the states {sorted(set(first) ^ set(second))} do not pair up")


def kit_powers(corner: str, cell: str) -> dict[str, float]:
    values = kitlib.kit_leakage(kit.liberty(corner), netlist.full_name(cell))
    for when, value in values.items():
        if not value > 0.0:
            raise CauseError(f"the kit's {cell} {when} at {corner} is {value:g} W, so no ratio can be taken")
    return values


@dataclass
class Point:
    """One cell at one gated point: the loop's and the kit's values there and at 100 C."""

    cell: str
    corner: str
    vdd: float
    cold: dict[str, dict]
    hot: dict[str, dict]
    kit_cold: dict[str, float]
    kit_hot: dict[str, float]


def load_point(build: Path, cell: str, corner: str) -> Point:
    process, temp, vdd = kit.parse_liberty_corner(corner)
    hot = hot_point(corner)
    short = netlist.short_name(cell)
    table = build / "leakage" / process / f"{short}.csv"
    point = Point(short, corner, vdd, loop_records(table, short, process, temp),
                  loop_records(table, short, process, HOT_TEMP), kit_powers(corner, short), kit_powers(hot, short))
    paired(point.cold, point.hot, f"{table} at {temp:g} and {HOT_TEMP:g} C")
    paired(point.cold, point.kit_cold, f"{short} at {corner} against the kit")
    paired(point.hot, point.kit_hot, f"{short} at {hot} against the kit")
    return point


# Splits

def rail_shares(records: dict[str, dict], vdd: float) -> dict[str, float]:
    """Share of each state's power that the nwell (VPB) source delivers."""
    return {when: vdd * record["currents"]["VPB"] / record["power"] for when, record in records.items()}


def mechanism_shares(path: Path, cell: str, process: str, temp: float, records: dict[str, dict],
                     vdd: float) -> dict[str, dict[str, float]]:
    """Share of each state's device power in each mechanism group, by group and state."""
    rows = devices.read_csv(path)
    full = netlist.full_name(cell)
    for row in rows:
        if row["cell"] != full or row["corner"] != process or row["temp"] != temp or row["choice"] != "every":
            raise CauseError(f"{path}: holds {row['cell']} ({row['choice']}) at {row['corner']} and "
                             f"{row['temp']:g} C, not every state of {full} at {process} and {temp:g} C")
        if "mechanisms" not in row:
            raise CauseError(f"{path}: has no mechanism powers")
    grouped = {when: members for (when, _, _), members in devices.runs_of(rows).items()}
    paired(grouped, records, f"{path} against the leakage table")

    shares = {name: {} for name, _, _ in GROUPS}
    for when, members in grouped.items():
        total = sum(sum(row["mechanisms"].values()) for row in members)

        # Refuse a table that no longer matches the loop
        measured = records[when]["power"]
        bound = DEVICE_SHARE * measured + DEVICE_FLOOR_A * vdd
        if abs(total - measured) > bound:
            raise CauseError(f"{path}: the devices of {when} draw {total:.4e} W, the loop {measured:.4e} W, "
                             f"more than {bound:.2e} W apart")
        if not total > 0.0:
            raise CauseError(f"{path}: the devices of {when} draw {total:.4e} W, so no share can be taken")
        for name, model, parts in GROUPS:
            carried = sum(row["mechanisms"][part] for row in members if model in row["model"] for part in parts)
            shares[name][when] = carried / total
    return shares


def slopes(cold: dict[str, float], hot: dict[str, float]) -> dict[str, float]:
    """Each state's value at 100 C over its value at the gated point."""
    paired(cold, hot, "temperature slope")
    return {when: hot[when] / cold[when] for when in cold}


def ratios(ours: dict[str, float], kit_values: dict[str, float]) -> dict[str, float]:
    paired(ours, kit_values, "models over kit")
    return {when: ours[when] / kit_values[when] for when in ours}


# Report

def percent(value: float) -> str:
    text = f"{100.0 * value:.1f}%"
    return "0.0%" if text == "-0.0%" else text


def times(value: float) -> str:
    return f"{value:.3g}"


def spread_cells(values: Spread, form) -> str:
    """Median, least and greatest as table cells, naming the states where they differ as printed."""
    if form(values.least) == form(values.greatest):
        return f"{form(values.median)} | {form(values.least)} | {form(values.greatest)}"
    return (f"{form(values.median)} | {form(values.least)} (`{values.least_state}`) | "
            f"{form(values.greatest)} (`{values.greatest_state}`)")


@dataclass
class Split:
    point: Point
    median_pct: float
    ratio: Spread
    vpb: Spread
    mechanisms: dict[str, Spread]
    kit_slope: Spread
    model_slope: Spread


def split(build: Path, cell: str, corner: str, median_pct: float) -> Split:
    point = load_point(build, cell, corner)
    process, temp, _ = kit.parse_liberty_corner(corner)
    short = point.cell
    device_path = build / "devices" / process / f"{devices.table_name(short, temp)}.csv"
    shares = mechanism_shares(device_path, short, process, temp, point.cold, point.vdd)
    return Split(
        point, median_pct,
        spread(ratios(powers(point.cold), point.kit_cold), f"{short} models over kit"),
        spread(rail_shares(point.cold, point.vdd), f"{short} VPB share"),
        {name: spread(values, f"{short} {name}") for name, values in shares.items()},
        spread(slopes(point.kit_cold, point.kit_hot), f"{short} kit slope"),
        spread(slopes(powers(point.cold), powers(point.hot)), f"{short} model slope"),
    )


def summary_table(splits: list[Split]) -> list[str]:
    lines = ["| point | cell | median error | models over kit | VPB share | PMOS GIDL and GISL | channel | "
             "kit slope to 100 C | models' slope |", "|---|---|---|---|---|---|---|---|---|"]
    for item in splits:
        lines.append(f"| {item.point.corner} | {item.point.cell} | {item.median_pct:.2f}% | {times(item.ratio.median)} | "
                     f"{percent(item.vpb.median)} | {percent(item.mechanisms[GROUPS[0][0]].median)} | "
                     f"{percent(item.mechanisms['channel (subthreshold)'].median)} | "
                     f"{times(item.kit_slope.median)} | {times(item.model_slope.median)} |")
    return lines + [""]


def cell_section(item: Split) -> list[str]:
    point = item.point
    hot = hot_point(point.corner)
    lines = [f"### {point.cell} at {point.corner}", "",
             f"The comparison left it out with a median error of {item.median_pct:.2f}%. Over its "
             f"{len(point.cold)} states the models give {times(item.ratio.median)} times the kit's value (median), "
             f"from {times(item.ratio.least)} (`{item.ratio.least_state}`) to {times(item.ratio.greatest)} "
             f"(`{item.ratio.greatest_state}`).", "",
             "| share of the power | median | least | greatest |", "|---|---|---|---|",
             f"| nwell (VPB) source | {spread_cells(item.vpb, percent)} |"]
    lines += [f"| {name} | {spread_cells(item.mechanisms[name], percent)} |" for name, _, _ in GROUPS]
    lines += ["", f"| {hot} over {point.corner} | median | least | greatest |", "|---|---|---|---|",
              f"| kit | {spread_cells(item.kit_slope, times)} |",
              f"| models | {spread_cells(item.model_slope, times)} |", ""]
    return lines


def plain_section(plain_build: Path, cells=tuple(states.PLAIN), corners=compare.GATED) -> list[str]:
    lines = ["## Plain cells", "",
             "These cells are run through the same loop and the same definition of power (all sources, VPB "
             "included) for this comparison only, and are never written to a Liberty file. Power is in pW, and "
             "the slopes are the value at 100 C over the value at the point.", "",
             "| cell | point | state | models | kit | models over kit | VPB share | kit slope | models' slope |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        if not states.plain(cell):
            raise CauseError(f"{cell} is not a plain cell of this report")
        for corner in corners:
            point = load_point(plain_build, cell, corner)
            ours = powers(point.cold)
            ratio = ratios(ours, point.kit_cold)
            shares = rail_shares(point.cold, point.vdd)
            kit_slope = slopes(point.kit_cold, point.kit_hot)
            model_slope = slopes(ours, powers(point.hot))
            for state in states.states(cell):
                when = state.when
                lines.append(f"| {point.cell} | {corner} | `{when}` | {ours[when] * 1e12:.3f} | "
                             f"{point.kit_cold[when] * 1e12:.3f} | {times(ratio[when])} | {percent(shares[when])} | "
                             f"{times(kit_slope[when])} | {times(model_slope[when])} |")
    return lines + [""]


def left_out_cells(report_dir: Path, corners=compare.GATED) -> dict[str, dict[str, float]]:
    """Cells left out at each gated point, from the kit comparison's decisions."""
    decisions = {}
    for corner in corners:
        if corner not in compare.GATED:
            raise CauseError(f"{corner} is not a gated point of the kit comparison")
        decisions[corner] = compare.cells_left_out(corner, report_dir)
        for cell in decisions[corner]:
            if states.plain(cell):
                raise CauseError(f"{report_dir}: {cell} is left out of {corner}, but it is run for this report only")
    return decisions


def write(build: Path, plain_build: Path, report_dir: Path, out: Path, corners=compare.GATED) -> int:
    """Write the report of causes and return the number of cells and points that it splits."""
    splits = [split(build, cell, corner, median)
              for corner, cells in left_out_cells(report_dir, corners).items() for cell, median in cells.items()]
    lines = ["<!-- generated by jolk causes; do not edit -->", "# Causes of the kit comparison's misses", "",
             "Each cell that the kit comparison left out of a gated point is split here at that point, by rail "
             "from the leakage table and by device and mechanism from the BSIM4 operating-point values of every "
             "transistor in every state. A share is of the power of all sources, and the figures of a row are "
             f"taken over the cell's states. The slope is the value at {HOT_TEMP:g} C of the same process over the "
             "value at the point, per state.", ""]
    if splits:
        lines += summary_table(splits)
    for corner in corners:
        lines += [f"## {corner}", ""]
        chosen = [item for item in splits if item.point.corner == corner]
        if not chosen:
            lines += ["No cell was left out at this point.", ""]
        for item in chosen:
            lines += cell_section(item)
    lines += plain_section(plain_build, corners=corners)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return len(splits)
