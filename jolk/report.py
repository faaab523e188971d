# Leakage report

from pathlib import Path

from jolk import kit, leakage

PAPER_NOTE = ("The 65 nm and 45 nm figures of the paper on dual-Vt footed domino leakage are not "
              "reproduced here and are not used as pass marks.")


def lowest(values: dict) -> str:
    return min(values, key=values.get)


def highest(values: dict) -> str:
    return max(values, key=values.get)


def pico(value: float) -> str:
    return f"{value * 1e12:.3f}"


def cell_section(records: list[dict]) -> list[str]:
    cell = records[0]["cell"]
    corner = records[0]["corner"]
    temps = sorted({record["temp"] for record in records})
    lines = [f"## {cell} at {corner}", ""]

    # Table of states by rail
    lines += ["Power is in pW, rail currents into the cell in pA.", ""]
    lines.append("| state | T (C) | power | " + " | ".join(leakage.RAILS) + " |")
    lines.append("|---" * (3 + len(leakage.RAILS)) + "|")
    for record in records:
        currents = record["currents"]
        lines.append(f"| `{record['when']}` | {record['temp']:g} | {pico(record['power'])} | "
                     + " | ".join(pico(currents[rail]) for rail in leakage.RAILS) + " |")
    lines.append("")

    # Lowest and highest per temperature
    lines.append("| T (C) | lowest state | power (pW) | highest state | power (pW) |")
    lines.append("|---|---|---|---|---|")
    for temp in temps:
        values = {record["when"]: record["power"] for record in records if record["temp"] == temp}
        low, high = lowest(values), highest(values)
        lines.append(f"| {temp:g} | `{low}` | {pico(values[low])} | `{high}` | {pico(values[high])} |")
    lines.append("")
    return lines


def write(tables: list[Path], out: Path) -> None:
    lines = ["# Standby leakage", "",
             f"Every figure below comes from the ngspice runs of this build, with the kit's "
             f"{kit.LIBRARY} netlists and the {kit.model_lib().name} models.", "",
             PAPER_NOTE, ""]
    for table in tables:
        lines += cell_section(leakage.read_csv(table))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
