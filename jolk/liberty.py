# Liberty cell fragments

from pathlib import Path

from jolk import capacitance, kit, kitlib, leakage, ngspice, states

CAPACITANCE_UNITS = {"1pf": 1e-12, "1ff": 1e-15}
FLAGS = ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin", "clock_gate_test_pin")


def quoted(value: str) -> str:
    return f'"{value}"'


def leakage_groups(records: list[dict], temp: float, unit: float) -> list[dict]:
    groups = []
    for record in records:
        if record["temp"] != temp:
            continue
        groups.append({"when": record["when"], "value": f"{record['power'] / unit:.6e}"})
    return groups


def capacitance_unit(header: kitlib.Header) -> float:
    unit = header.units["capacitive_load_unit"].lower()
    if unit not in CAPACITANCE_UNITS:
        raise kitlib.LibertyError(f"{header.source}: capacitive_load_unit {unit} is not read")
    return CAPACITANCE_UNITS[unit]


def pin_attributes(pin: dict, function: states.CellFunction, loads: dict | None = None) -> list[tuple[str, str]]:
    attributes = [("direction", pin["direction"])]
    if loads is not None:
        attributes += [(name, f"{value:.6f}") for name, value in loads.items()]
    for flag in FLAGS:
        if flag in pin:
            attributes.append((flag, quoted("true" if pin[flag] else "false")))
    if "nextstate_type" in pin:
        attributes.append(("nextstate_type", quoted(pin["nextstate_type"])))
    for supply in ("related_power_pin", "related_ground_pin"):
        if supply in pin:
            attributes.append((supply, quoted(pin[supply])))
    if pin["direction"] == "output":
        if function.group in ("ff", "latch"):
            attributes.append(("function", quoted("IQ")))
        else:
            attributes.append(("state_function", quoted(function.liberty["state_function"])))
    if pin["direction"] == "internal":
        attributes.append(("internal_node", quoted(pin["name"])))
    return attributes


def fragment(cell: str, corner: str, records: list[dict], source: str,
             capacitances: dict[str, tuple[float, float]]) -> str:
    """One cell's group at one Liberty corner, from the loop's records and the pin capacitances
    at its temperature."""
    function = states.function(cell)
    process, temp, vdd = kit.parse_liberty_corner(corner)
    kit_library = kitlib.kit_source(process, vdd)
    header = kitlib.read_header(kit_library)
    unit = capacitance_unit(header)

    groups = leakage_groups(records, temp, header.leakage_unit)
    if not groups:
        raise ngspice.SimulationError(f"{cell}: no leakage records at {temp:g} C for {corner}")
    mean = sum(float(group["value"]) for group in groups) / len(groups)

    pg_pins = []
    for pg in kitlib.kit_pg_pins(kit_library, function.full_name):
        attributes = [(key, pg[key]) for key in ("pg_type", "voltage_name", "related_bias_pin",
                                                  "physical_connection") if key in pg]
        pg_pins.append({"name": pg["name"], "attributes": attributes})

    # Write the mean of rise and fall as the pin's capacitance, as the kit does
    pins = []
    for pin in kitlib.kit_pins(kit_library, function.full_name):
        loads = None
        if pin["direction"] == "input":
            if pin["name"] not in capacitances:
                raise ngspice.SimulationError(f"{cell}: no capacitance of input {pin['name']} at {corner}")
            rise, fall = capacitances[pin["name"]]
            loads = {"capacitance": (rise + fall) / 2 / unit, "rise_capacitance": rise / unit,
                     "fall_capacitance": fall / unit}
        pins.append({"name": pin["name"], "attributes": pin_attributes(pin, function, loads)})

    statetable = None
    if "statetable" in function.liberty:
        inputs, internal, table = function.liberty["statetable"]
        statetable = {"inputs": inputs, "internal": internal, "table": table}
    storage = None
    if function.group in ("ff", "latch"):
        keys = ("clear", "clocked_on", "next_state") if function.group == "ff" else ("data_in", "enable")
        storage = {"group": function.group,
                   "attributes": [(key, function.liberty[key]) for key in keys if key in function.liberty]}

    return ngspice.render(
        "cell.lib.j2",
        cell=function.full_name,
        corner=corner,
        source=source,
        area=f"{kitlib.lef_area(kit.lef(), function.full_name):.6f}",
        cell_leakage=f"{mean:.6e}",
        gating=function.liberty.get("clock_gating_integrated_cell"),
        pg_pins=pg_pins,
        leakage=groups,
        storage=storage,
        statetable=statetable,
        pins=pins,
    )


def write_fragment(cell: str, corner: str, table: Path, loads: Path, out: Path, dropped: dict[str, float]) -> None:
    """Write a cell's fragment, or only a note where the kit comparison leaves the cell out."""
    full = states.function(cell).full_name
    out.parent.mkdir(parents=True, exist_ok=True)
    if full in dropped:
        out.write_text(f"/* {full} is left out at {corner}: its median error against the kit's "
                       f"shipped leakage is {dropped[full]:.1f}% */\n")
        return
    records = leakage.read_csv(table)
    process, temp, _ = kit.parse_liberty_corner(corner)

    # Refuse a capacitance table of another cell or process corner
    for row in capacitance.read_csv(loads):
        if row["cell"] != full or row["corner"] != process:
            raise ngspice.SimulationError(f"{loads}: holds {row['cell']} at {row['corner']}, not {full} at {process}")
    capacitances = capacitance.pin_values(loads, temp)
    out.write_text(fragment(cell, corner, records, f"{table.as_posix()} and {loads.as_posix()}", capacitances))
