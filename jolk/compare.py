# Comparison with the kit's shipped leakage

import csv
import fnmatch
import json
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from jolk import bank, coverage, kit, kitlib, leakage, states

LIMIT_PCT = 50.0
BIN_PCT = 25.0

# Written points that the kit ships, and the 100 C points it ships for the report only
GATED = ("tt_025C_1v80", "ff_n40C_1v95", "ss_n40C_1v60")
REPORTED = ("tt_100C_1v80", "ff_100C_1v95", "ss_100C_1v60")

# Gated points whose left-out cells stand on the pending list under the release configuration. Signoff
# checks the rows of tt_025C_1v80 itself, because CI signs that corner off.
LISTED = {"ff_n40C_1v95": "jolk_corners", "ss_n40C_1v60": "jolk_corners"}
LEFT_OUT_ROW = re.compile(r"(?P<name>[^:]+):liberty:(?P<item>.+)")
WILDCARD = re.compile(r"[*?\[]")


class ComparisonError(RuntimeError):
    pass


@dataclass
class Row:
    cell: str
    when: str
    ours: float
    kit: float

    @property
    def error_pct(self) -> float:
        return 100.0 * abs(self.ours - self.kit) / abs(self.kit)


def error_rows(corner: str, tables: list[Path]) -> list[Row]:
    """Each measured state beside the kit's value at the same corner."""
    process, temp, vdd = kit.parse_liberty_corner(corner)
    source = kit.liberty(corner)
    rows = []
    for table in tables:
        records = [record for record in leakage.read_csv(table)
                   if record["temp"] == temp and record["corner"] == process]
        if not records:
            raise ComparisonError(f"{table}: no records at {process} and {temp:g} C")
        cell = records[0]["cell"]
        if states.plain(cell):
            raise ComparisonError(f"{table}: {cell} is run for the kit report only, not gated")
        shipped = kitlib.kit_leakage(source, cell)
        ours = {}
        for record in records:
            if record["when"] in ours:
                raise ComparisonError(f"{table}: {record['when']} appears twice at {temp:g} C")
            ours[record["when"]] = record["power"]
        if set(ours) != set(shipped):
            raise ComparisonError(f"{cell}: the kit's states {sorted(set(shipped) - set(ours))} and ours "
                                  f"{sorted(set(ours) - set(shipped))} do not pair up at {corner}")
        rows += [Row(cell, when, ours[when], shipped[when]) for when in ours]
    return rows


def cell_medians(rows: list[Row]) -> dict[str, float]:
    cells = {}
    for row in rows:
        cells.setdefault(row.cell, []).append(row.error_pct)
    return {cell: statistics.median(errors) for cell, errors in cells.items()}


def left_out(rows: list[Row]) -> dict[str, float]:
    """Cells whose own median error exceeds the limit, with that median."""
    return {cell: median for cell, median in cell_medians(rows).items() if median > LIMIT_PCT}


def corner_median(rows: list[Row]) -> float:
    """Median error over the states still written."""
    dropped = left_out(rows)
    kept = [row.error_pct for row in rows if row.cell not in dropped]
    if not kept:
        raise ComparisonError("no written state is left to compare")
    return statistics.median(kept)


def corner_failure(rows: list[Row]) -> str | None:
    """Why a gated corner fails, or None when its median over the written states is within the limit."""
    try:
        median = corner_median(rows)
    except ComparisonError as error:
        return str(error)
    if median > LIMIT_PCT:
        return f"median error {median:.1f}%"
    return None


def misses(rows: list[Row]) -> list[Row]:
    return [row for row in rows if row.error_pct > LIMIT_PCT]


def histogram(rows: list[Row]) -> list[tuple[str, int]]:
    # Bins are closed on the right, so that a state exactly at the limit counts below it
    top = max(row.error_pct for row in rows)
    bins = []
    low = 0.0
    while not bins or low < top:
        count = sum((low < row.error_pct or low == 0.0) and row.error_pct <= low + BIN_PCT for row in rows)
        bins.append((f"{low:.0f} to {low + BIN_PCT:.0f}%", count))
        low += BIN_PCT
    return bins


def summary(corner: str, rows: list[Row], gated: bool) -> list[str]:
    lines = [f"## Kit comparison at {corner}", ""]
    if gated:
        lines.append(f"A cell whose median error exceeds {LIMIT_PCT:g}% is left out of this corner's library. "
                     f"The corner's median over the states still written must be at most {LIMIT_PCT:g}%.")
    else:
        lines.append("No Liberty is written at this point, so the comparison is printed only.")
    lines += ["", "| cell | states | median error (%) | written |", "|---|---|---|---|"]
    dropped = left_out(rows)
    for cell, median in cell_medians(rows).items():
        count = sum(row.cell == cell for row in rows)
        written = "no" if gated and cell in dropped else ("yes" if gated else "not a written point")
        lines.append(f"| {cell} | {count} | {median:.1f} | {written} |")
    lines += ["", "| error | states |", "|---|---|"]
    lines += [f"| {label} | {count} |" for label, count in histogram(rows)]
    lines += ["", f"States more than {LIMIT_PCT:g}% from the kit:", ""]
    missed = misses(rows)
    if not missed:
        lines.append("none")
    lines += [f"- {row.cell} `{row.when}`: {row.ours * 1e12:.2f} pW against the kit's {row.kit * 1e12:.2f} pW "
              f"({row.error_pct:.0f}%)" for row in missed]
    if gated and len(dropped) < len(cell_medians(rows)):
        lines += ["", f"Median error over the written states: {corner_median(rows):.1f}%"]
    elif gated:
        lines += ["", "No cell is left to write at this corner."]
    lines.append("")
    return lines


def write(corner: str, rows: list[Row], out_dir: Path, gated: bool) -> None:
    out_dir.mkdir(parents=True, exist_ok=True)
    with (out_dir / f"kit_{corner}.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "when", "jolk_W", "kit_W", "error_pct"])
        for row in rows:
            writer.writerow([row.cell, row.when, f"{row.ours:.6e}", f"{row.kit:.6e}", f"{row.error_pct:.2f}"])
    (out_dir / f"kit_{corner}.md").write_text("\n".join(summary(corner, rows, gated)))
    decision = {"corner": corner, "gated": gated, "limit_pct": LIMIT_PCT,
                "left_out": left_out(rows) if gated else {}}
    (out_dir / f"kit_{corner}.json").write_text(json.dumps(decision, indent=1))


def listed_left_out(corner: str, pending: Path, cells=()) -> dict[str, str]:
    """The cells that the pending list leaves out of a gated corner, with each row's reason.

    A row that leaves out the whole corner, or that reaches this corner through a wildcard for any of the
    given cells or any library cell, is refused, because the set of cells left out could then not be compared.
    """
    name = LISTED[corner]
    try:
        rows = coverage.pending_rows(pending)
    except coverage.CoverageError as error:
        raise ComparisonError(str(error)) from None
    known = set(cells) | {spec.full_name for spec in states.FUNCTIONS.values() if spec.written} | {bank.NAME}
    listed = {}
    for key, reason in rows.items():
        match = LEFT_OUT_ROW.fullmatch(key)
        if match is None or not fnmatch.fnmatchcase(name, match["name"]):
            continue
        item = match["item"]
        if fnmatch.fnmatchcase(f"{corner}/present", item):
            raise ComparisonError(f"{pending}: {key} leaves out the whole of {corner}, so the cells that the "
                                  f"kit comparison leaves out cannot be checked")
        if WILDCARD.search(key):
            if any(fnmatch.fnmatchcase(f"{cell}/{corner}/present", item) for cell in sorted(known)):
                raise ComparisonError(f"{pending}: {key} reaches {corner} through a wildcard; list every cell "
                                      f"left out there by its own row")
            continue
        parts = item.split("/")
        if len(parts) == 3 and parts[1:] == [corner, "present"]:
            listed[parts[0]] = reason
    return listed


def states_median(reason: str, median: float) -> bool:
    """Whether a row's reason gives a median to one or two decimals, as a whole number."""
    return any(re.search(rf"(?<![\d.]){re.escape(f'{median:.{places}f}%')}", reason) for places in (1, 2))


def pending_mismatch(corner: str, rows: list[Row], pending: Path) -> list[str]:
    """Why the cells left out of a gated corner differ from that corner's rows on the pending list."""
    name = LISTED[corner]
    measured = left_out(rows)
    medians = cell_medians(rows)
    listed = listed_left_out(corner, pending, medians)
    found = []
    for cell in sorted(set(measured) - set(listed)):
        found.append(f"{cell} is left out of {corner} (median {measured[cell]:.2f}%), but {pending} has no row "
                     f"{name}:liberty:{cell}/{corner}/present")
    for cell in sorted(set(listed) - set(measured)):
        if cell in medians:
            found.append(f"{pending} lists {cell} as left out of {corner}, but its median error there is "
                         f"{medians[cell]:.2f}%, within the {LIMIT_PCT:g}% limit, so it is written")
        else:
            found.append(f"{pending} lists {cell} as left out of {corner}, but this comparison has no table of it")
    for cell in sorted(set(listed) & set(measured)):
        if not states_median(listed[cell], measured[cell]):
            found.append(f"the row of {cell} at {corner} in {pending} does not give its measured median "
                         f"{measured[cell]:.1f}% (or {measured[cell]:.2f}%)")
    return found


def cells_left_out(corner: str, report_dir: Path) -> dict[str, float]:
    """Cells that the kit comparison leaves out of a written corner; none where the kit ships no point."""
    if corner not in GATED:
        return {}
    path = report_dir / f"kit_{corner}.json"
    if not path.is_file():
        raise ComparisonError(f"{corner} is compared with the kit, but {path} is missing")
    try:
        decision = json.loads(path.read_text())
        if decision["corner"] != corner:
            raise ValueError("corner")
        return {str(cell): float(median) for cell, median in decision["left_out"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError):
        raise ComparisonError(f"{path} cannot be read") from None
