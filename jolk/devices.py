# Per-device leakage

import csv
from pathlib import Path

from jolk import kit, leakage, ngspice, rank, states
from jolk.ngspice import SimulationError

TEMPS = (25.0, 125.0)
CHOICES = ("lowest", "highest", "every")
TERMINALS = ("drain", "gate", "source", "bulk")
CURRENTS = TERMINALS + ("channel", "gidl", "gisl")
MECHANISMS = ("channel", "gidl", "gisl", "junction", "gate", "impact")

# BSIM4 operating-point values read for every transistor
VALUES = ("vds", "id", "isub", "ibd", "ibs", "igidl", "igisl", "igs", "igd", "igcs", "igcd", "igb")

# Agreement of the device sums with the leakage table, per pin
RAIL_FLOOR_A = 1e-15
RAIL_SHARE = 0.01

# Devices listed in the report
DOMINANT_SHARE = 0.80

COLUMNS = (["cell", "corner", "when", "temp_C", "choice", "device", "model", "W_um", "L_um"]
           + list(TERMINALS)
           + [f"V_{name}_V" for name in TERMINALS]
           + [f"I_{name}_A" for name in CURRENTS])
MECHANISM_COLUMNS = [f"P_{name}_W" for name in MECHANISMS]


def polarity(model: str) -> int:
    if "nfet" in model:
        return 1
    if "pfet" in model:
        return -1
    raise SimulationError(f"model {model} is neither an nfet nor a pfet")


def terminal_currents(values: dict, sign: int) -> dict:
    """Currents into the drain, gate, source and bulk of one transistor, and the parts of them.

    BSIM4 gives every value in the n-channel frame. Its id is the magnitude of the
    channel current, and isub leaves the physical drain, which is the named source
    when vds is negative.
    """
    forward = values["vds"] >= 0.0
    mode = 1 if forward else -1
    channel = mode * values["id"]
    gate_drain = values["igd"] + values["igcd"]
    gate_source = values["igs"] + values["igcs"]

    drain = channel + (values["isub"] if forward else 0.0) + values["igidl"] - values["ibd"] - gate_drain
    source = -channel + (0.0 if forward else values["isub"]) + values["igisl"] - values["ibs"] - gate_source
    gate = gate_drain + gate_source + values["igb"]
    bulk = -values["isub"] - values["igidl"] - values["igisl"] + values["ibd"] + values["ibs"] - values["igb"]

    # Turn the n-channel frame into currents at the pins
    frame = {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "channel": channel,
             "gidl": values["igidl"], "gisl": values["igisl"]}
    return {name: sign * value for name, value in frame.items()}


def mechanism_powers(values: dict, volts: dict, sign: int) -> dict:
    """Power of each leakage mechanism of one transistor, from its BSIM4 values and terminal voltages.

    Each part of the current flows from one terminal to another, so its power is the part
    times the voltage between them. The parts sum to the currents of terminal_currents,
    and the powers to the device's power.
    """
    forward = values["vds"] >= 0.0
    channel = (1 if forward else -1) * values["id"]

    # Each flow as (current in the n-channel frame, from, to)
    flows = {
        "channel": [(channel, "drain", "source")],
        "gidl": [(values["igidl"], "drain", "bulk")],
        "gisl": [(values["igisl"], "source", "bulk")],
        "junction": [(values["ibd"], "bulk", "drain"), (values["ibs"], "bulk", "source")],
        "gate": [(values["igd"] + values["igcd"], "gate", "drain"), (values["igs"] + values["igcs"], "gate", "source"),
                 (values["igb"], "gate", "bulk")],
        "impact": [(values["isub"], "drain" if forward else "source", "bulk")],
    }
    return {name: sum(sign * current * (volts[start] - volts[end]) for current, start, end in parts)
            for name, parts in flows.items()}


# State choice

def chosen_runs(records: list[dict], vdd: float, temps=TEMPS) -> list[dict]:
    """The lowest and highest state at every temperature, by the project's ranking."""
    runs = []
    for temp in temps:
        powers = {record["when"]: record["power"] for record in records if record["temp"] == temp}
        if not powers:
            raise SimulationError(f"{records[0]['cell']}: the leakage table has no {temp:g} C rows")
        runs.append({"when": rank.lowest(powers, vdd)[0], "temp": temp, "choice": "lowest"})
        runs.append({"when": rank.highest(powers, vdd)[0], "temp": temp, "choice": "highest"})
    return runs


# Device deck

def device_path(device) -> str:
    """Name of the BSIM4 instance inside the kit's wrapper subcircuit."""
    return f"m.xdut.{device.name.lower()}.m{device.model.lower()}"


def measure(job: leakage.Job, nodesets: dict, runs: list[dict]) -> list[dict]:
    """Terminal currents of every transistor in each run, one operating point per run."""
    function = job.function
    subckt = leakage.load_cell(job.netlist, job.cell)
    table = {state.when: state for state in states.states(job.cell)}
    parameters, probe_of, node_rows = leakage.nodeset_parameters(subckt, function)

    # Group the runs by state, temperatures rising as in the loop
    order = []
    for run in runs:
        if run["when"] not in table:
            raise SimulationError(f"{job.cell}: {run['when']} is not a state of the cell")
        if run["when"] not in order:
            order.append(run["when"])
    groups = []
    for index, when in enumerate(order):
        group = leakage.state_group(job, index, table[when], nodesets, parameters)
        group["temps"] = [f"{temp:g}" for temp in sorted({run["temp"] for run in runs if run["when"] == when})]
        groups.append(group)

    # Refuse any device that is not a four-terminal transistor
    devices = subckt.devices
    for device in devices:
        if len(device.nodes) != 4:
            raise SimulationError(f"{job.cell}: {device.name} has {len(device.nodes)} nodes, not four")
        polarity(device.model)
    value_names = [f"@{device_path(device)}[{value}]" for device in devices for value in VALUES]
    level_names = [f"v({probe_of[node]})" for node in parameters]
    deck = ngspice.render(
        "devices.sp.j2",
        **job.deck_values(subckt),
        inputs=function.inputs,
        instance="xdut " + " ".join(subckt.ports) + f" {subckt.name}",
        nodes=node_rows,
        states=groups,
        probes=ngspice.chunks(level_names + value_names),
    )
    log = ngspice.simulate(deck, job.run_dir, job.cache_dir)
    found = ngspice.sections(log)

    rows = []
    for run in runs:
        index = order.index(run["when"])
        state = table[run["when"]]
        label = f"{job.cell} {job.corner} state {run['when']} at {run['temp']:g} C"
        printed = ngspice.section_values(found, f"{index} {run['temp']:g}", level_names + value_names, label)

        # Check the state held
        volts = {pin: leakage.rail_level(pin, job.vdd) for pin in leakage.RAILS}
        volts.update({pin: job.vdd * level for pin, level in state.inputs.items()})
        volts.update({node: printed[f"v({probe_of[node]})"] for node in parameters})
        for pin, wanted in state.outputs.items():
            leakage.check_level(label, pin, volts[pin], wanted, job.vdd)
        for node, wanted in states.node_levels(job.cell, state).items():
            leakage.check_level(label, node, volts[node], wanted, job.vdd)

        # Read every transistor
        for device in devices:
            path = device_path(device)
            values = {value: printed[f"@{path}[{value}]"] for value in VALUES}
            terminal_volts = {name: volts[node] for name, node in zip(TERMINALS, device.nodes)}
            rows.append({
                "cell": function.full_name,
                "corner": job.corner,
                "when": run["when"],
                "temp": run["temp"],
                "choice": run["choice"],
                "device": device.name,
                "model": device.model,
                "w": device.size("w"),
                "l": device.size("l"),
                "nodes": dict(zip(TERMINALS, device.nodes)),
                "volts": terminal_volts,
                "currents": terminal_currents(values, polarity(device.model)),
                "mechanisms": mechanism_powers(values, terminal_volts, polarity(device.model)),
            })
    return rows


# Device table

def write_csv(rows: list[dict], path: Path) -> None:
    """Write the device table, with the mechanism powers when every row carries them."""
    carried = {"mechanisms" in row for row in rows}
    if len(carried) > 1:
        raise SimulationError(f"{path}: only some rows carry mechanism powers")
    mechanisms = carried == {True}
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS + (MECHANISM_COLUMNS if mechanisms else []))
        for row in rows:
            writer.writerow([row["cell"], row["corner"], row["when"], f"{row['temp']:g}", row["choice"],
                             row["device"], row["model"], f"{row['w']:g}", f"{row['l']:g}"]
                            + [row["nodes"][name] for name in TERMINALS]
                            + [f"{row['volts'][name]:.9e}" for name in TERMINALS]
                            + [f"{row['currents'][name]:.9e}" for name in CURRENTS]
                            + ([f"{row['mechanisms'][name]:.9e}" for name in MECHANISMS] if mechanisms else []))


def read_csv(path: Path) -> list[dict]:
    if not path.is_file():
        raise SimulationError(f"missing device table {path}")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header not in (COLUMNS, COLUMNS + MECHANISM_COLUMNS):
            raise SimulationError(f"{path}: the header is not the device table's")
        mechanisms = len(header) > len(COLUMNS)
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise SimulationError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
            row = dict(zip(header, fields))
            try:
                if row["choice"] not in CHOICES:
                    raise ValueError(row["choice"])
                if not all(row[name] for name in ("cell", "corner", "when", "device", "model") + TERMINALS):
                    raise ValueError("blank field")
                rows.append({
                    "cell": row["cell"],
                    "corner": row["corner"],
                    "when": row["when"],
                    "temp": leakage.finite(row["temp_C"]),
                    "choice": row["choice"],
                    "device": row["device"],
                    "model": row["model"],
                    "w": leakage.finite(row["W_um"]),
                    "l": leakage.finite(row["L_um"]),
                    "nodes": {name: row[name] for name in TERMINALS},
                    "volts": {name: leakage.finite(row[f"V_{name}_V"]) for name in TERMINALS},
                    "currents": {name: leakage.finite(row[f"I_{name}_A"]) for name in CURRENTS},
                })
                if mechanisms:
                    rows[-1]["mechanisms"] = {name: leakage.finite(row[f"P_{name}_W"]) for name in MECHANISMS}
            except ValueError:
                raise SimulationError(f"{path}:{number}: cannot read the row") from None
    if not rows:
        raise SimulationError(f"{path}: no rows")
    return rows


def runs_of(rows: list[dict]) -> dict[tuple, list[dict]]:
    """Device rows by state, temperature and choice, in table order."""
    grouped: dict[tuple, list[dict]] = {}
    for row in rows:
        grouped.setdefault((row["when"], row["temp"], row["choice"]), []).append(row)
    for key, members in grouped.items():
        names = [row["device"] for row in members]
        if len(set(names)) != len(names):
            raise SimulationError(f"{key[0]} at {key[1]:g} C ({key[2]}) lists a device twice")
    return grouped


# Rail check against the leakage loop

def rail_sums(members: list[dict], pins) -> dict[str, float]:
    sums = {pin: 0.0 for pin in pins}
    for row in members:
        for terminal in TERMINALS:
            node = row["nodes"][terminal]
            if node in sums:
                sums[node] += row["currents"][terminal]
    return sums


def check_rails(rows: list[dict], records: list[dict]) -> int:
    """Compare the current that the devices draw at every pin with the loop's measurement.

    Returns the number of values compared and raises on the first that misses.
    """
    table = {(record["when"], record["temp"]): record for record in records}
    compared = 0
    for (when, temp, choice), members in runs_of(rows).items():
        record = table.get((when, temp))
        if record is None:
            raise SimulationError(f"the leakage table has no {when} at {temp:g} C")
        missing = [rail for rail in leakage.RAILS if rail not in record["currents"]]
        if missing:
            raise SimulationError(f"the leakage table has no {', '.join(missing)} current for {when}")
        sums = rail_sums(members, record["currents"])
        for pin, measured in record["currents"].items():
            bound = RAIL_FLOOR_A + RAIL_SHARE * abs(measured)
            if abs(sums[pin] - measured) > bound:
                raise SimulationError(
                    f"{record['cell']} {when} at {temp:g} C ({choice}): the devices draw {sums[pin]:.4e} A "
                    f"at {pin}, the leakage loop {measured:.4e} A, more than {bound:.2e} A apart")
            compared += 1
    return compared


def check_nodes(rows: list[dict], pins) -> int:
    """Balance the device currents at every node that no source drives.

    A device left out of the table, whose terminals are all inner nodes, moves
    no pin current but leaves its nodes unbalanced. Returns the number of nodes
    checked and raises on the first that misses.
    """
    checked = 0
    for (when, temp, choice), members in runs_of(rows).items():
        totals: dict[str, float] = {}
        largest: dict[str, float] = {}
        for row in members:
            for terminal in TERMINALS:
                node = row["nodes"][terminal]
                if node in pins:
                    continue
                current = row["currents"][terminal]
                totals[node] = totals.get(node, 0.0) + current
                largest[node] = max(largest.get(node, 0.0), abs(current))
        for node, total in totals.items():
            bound = RAIL_FLOOR_A + RAIL_SHARE * largest[node]
            if abs(total) > bound:
                raise SimulationError(f"{members[0]['cell']} {when} at {temp:g} C ({choice}): the device currents "
                                      f"into {node} sum to {total:.4e} A, more than {bound:.2e} A")
            checked += 1
    return checked


# Power shares

def power(row: dict) -> float:
    return sum(row["volts"][name] * row["currents"][name] for name in TERMINALS)


def channel_power(row: dict) -> float:
    return row["currents"]["channel"] * (row["volts"]["drain"] - row["volts"]["source"])


def dominant(members: list[dict], share: float = DOMINANT_SHARE) -> tuple[list[dict], float]:
    """The fewest devices, largest first, that carry at least the share of the total power."""
    total = sum(power(row) for row in members)
    if not total > 0.0:
        raise SimulationError(f"the devices of {members[0]['when']} draw {total:.3e} W in total")
    ranked = sorted(members, key=lambda row: (-power(row), row["device"]))
    chosen, carried = [], 0.0
    for row in ranked:
        chosen.append(row)
        carried += power(row)
        if carried >= share * total:
            break
    return chosen, total


def nwell_power(members: list[dict]) -> float:
    """Power of everything but the channel in the devices whose bulk is the nwell."""
    return sum(power(row) - channel_power(row) for row in members if row["nodes"]["bulk"] == "VPB")


def path_of(row: dict) -> str:
    through_bulk = power(row) - channel_power(row)
    if through_bulk <= channel_power(row):
        return "channel"
    return "nwell bulk (VPB)" if row["nodes"]["bulk"] == "VPB" else f"bulk ({row['nodes']['bulk']})"


def report_section(path: Path) -> list[str]:
    rows = read_csv(path)
    cell, corner = rows[0]["cell"], rows[0]["corner"]
    grouped = runs_of(rows)
    order = sorted(grouped, key=lambda key: (key[1], CHOICES.index(key[2])))

    gate = ("Every gate current is zero in these runs." if all(row["currents"]["gate"] == 0.0 for row in rows)
            else "Gate current is counted in the bulk part.")
    lines = [f"### Dominant devices of {cell} at {corner}", "",
             "Each table lists the fewest transistors that together draw at least "
             f"{DOMINANT_SHARE:.0%} of the power of a state. A device's power is the sum of its terminal "
             "voltages times the currents into its terminals, from ngspice's BSIM4 values, and its "
             f"bulk part is everything but the channel current. {gate}", ""]
    for key in order:
        when, temp, choice = key
        members = grouped[key]
        chosen, total = dominant(members)
        lines.append(f"{choice.capitalize()} state at {temp:g} C, `{when}`: the devices draw "
                     f"{total * 1e12:.3f} pW, and bulk current into the nwell (VPB) carries "
                     f"{nwell_power(members) / total:.1%} of it.")
        lines += ["", "| device | model | W/L (um) | share | bulk part | path |", "|---|---|---|---|---|---|"]
        for row in chosen:
            device_power = power(row)
            bulk_part = (device_power - channel_power(row)) / device_power if device_power > 0.0 else 0.0
            lines.append(f"| {row['device']} | {row['model']} | {row['w']:g}/{row['l']:g} | "
                         f"{device_power / total:.1%} | {bulk_part:.0%} | {path_of(row)} |")
        lines.append("")
    return lines


# Whole job

def every_run(records: list[dict], temp: float) -> list[dict]:
    """Every state of the leakage table at one temperature, in table order."""
    runs = [{"when": record["when"], "temp": temp, "choice": "every"} for record in records if record["temp"] == temp]
    if not runs:
        raise SimulationError(f"{records[0]['cell']}: the leakage table has no {temp:g} C rows")
    return runs


def table_name(short: str, temp: float | None = None) -> str:
    """CELL for the lowest and highest states, CELL.TEMP (such as dfrtp_4.n40C) for every state at one temperature."""
    return short if temp is None else f"{short}.{kit.temp_tag(temp)}"


def characterise(cell: str, corner: str, build: Path, temp: float | None = None) -> list[dict]:
    """Device currents of the lowest and highest state at 25 and 125 C, or of every state at one temperature."""
    function = states.function(cell)
    short = function.name
    vdd = kit.CORNERS[corner].vdd
    records = leakage.read_csv(build / "leakage" / corner / f"{short}.csv")
    if {record["cell"] for record in records} != {function.full_name}:
        raise SimulationError(f"the leakage table of {short} at {corner} holds other cells")
    nodesets = leakage.read_nodesets(build / "prepare" / corner / f"{short}.json")

    # Choose the states and run them
    if temp is None:
        runs = chosen_runs(records, vdd)
        for run in runs:
            print(f"jolk: {short} {corner} {run['choice']} at {run['temp']:g} C: {run['when']}")
    else:
        runs = every_run(records, temp)
        print(f"jolk: {short} {corner}: every state at {temp:g} C, {len(runs)} in all")

    name = table_name(short, temp)
    job = leakage.Job(cell, corner, build / "netlist" / f"{short}.sp", build / "run" / f"devices.{name}.{corner}",
                      build / "cache")
    rows = measure(job, nodesets, runs)
    compared = check_rails(rows, records)
    print(f"jolk: {short} {corner}: {compared} pin currents agree with the leakage loop")
    balanced = check_nodes(rows, records[0]["currents"])
    print(f"jolk: {short} {corner}: the device currents balance at {balanced} inner nodes")
    write_csv(rows, build / "devices" / corner / f"{name}.csv")
    return rows
