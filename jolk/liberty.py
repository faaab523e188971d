# Liberty cell fragments

from pathlib import Path

from jolk import bank, capacitance, kit, kitlib, leakage, netlist, ngspice, states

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


def pg_groups(pg_pins: list[dict]) -> list[dict]:
    """The template's pg_pin groups from the kit's pg pins."""
    keys = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
    return [{"name": pg["name"], "attributes": [(key, pg[key]) for key in keys if key in pg]} for pg in pg_pins]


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
    function = states.written_function(cell)
    process, temp, vdd = kit.parse_liberty_corner(corner)
    kit_library = kitlib.kit_source(process, vdd)
    header = kitlib.read_header(kit_library)
    unit = capacitance_unit(header)

    groups = leakage_groups(records, temp, header.leakage_unit)
    if not groups:
        raise ngspice.SimulationError(f"{cell}: no leakage records at {temp:g} C for {corner}")
    mean = sum(float(group["value"]) for group in groups) / len(groups)

    pg_pins = pg_groups(kitlib.kit_pg_pins(kit_library, function.full_name))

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
    storages = []
    if function.group in ("ff", "latch"):
        keys = ("clear", "clocked_on", "next_state") if function.group == "ff" else ("data_in", "enable")
        storages.append({"group": function.group, "names": ("IQ", "IQ_N"),
                         "attributes": [(key, function.liberty[key]) for key in keys if key in function.liberty]})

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
        storages=storages,
        statetable=statetable,
        pins=pins,
    )


def write_fragment(cell: str, corner: str, table: Path, loads: Path, out: Path, dropped: dict[str, float]) -> None:
    """Write a cell's fragment, or only a note where the kit comparison leaves the cell out."""
    full = states.written_function(cell).full_name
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


# Register bank macro

def bank_capacitances(gate: dict[str, tuple[float, float]],
                      bit: dict[str, tuple[float, float]]) -> dict[str, tuple[float, float]]:
    """Macro pin capacitance as the sum of the cell inputs that each pin drives."""
    values = {"CLK": gate["CLK"], "EN": gate["GATE"],
              "RESET_B": tuple(bank.BITS * value for value in bit["RESET_B"])}
    values.update({pin: bit["D"] for pin in bank.DATA})
    return values


def bank_pins(capacitances: dict, unit: float) -> list[dict]:
    supplies = [("related_power_pin", quoted("VPWR")), ("related_ground_pin", quoted("VGND"))]
    pins = []
    for pin in bank.INPUTS:
        rise, fall = capacitances[pin]
        attributes = [("direction", "input"), ("capacitance", f"{(rise + fall) / 2 / unit:.6f}"),
                      ("rise_capacitance", f"{rise / unit:.6f}"), ("fall_capacitance", f"{fall / unit:.6f}")]
        if pin == "CLK":
            attributes.append(("clock", quoted("true")))
        pins.append({"name": pin, "attributes": attributes + supplies})
    for index, pin in enumerate(bank.OUTPUTS):
        pins.append({"name": pin, "attributes": [("direction", "output"), ("function", quoted(f"IQ{index}"))]
                     + supplies})
    return pins


def bank_fragment(corner: str, records: list[dict], capacitances: dict, source: str) -> str:
    """The macro's group at one Liberty corner: the states whose gate latch holds EN, one ff group a bit."""
    process, temp, vdd = kit.parse_liberty_corner(corner)
    kit_library = kitlib.kit_source(process, vdd)
    header = kitlib.read_header(kit_library)
    unit = capacitance_unit(header)

    powers = {}
    for record in records:
        if record["cell"] != bank.NAME or record["corner"] != process:
            raise ngspice.SimulationError(f"{source}: holds {record['cell']} at {record['corner']}, "
                                          f"not {bank.NAME} at {process}")
        state = bank.state_of_label(record["when"])
        if record["temp"] != temp or not state.written:
            continue
        if state in powers:
            raise ngspice.SimulationError(f"{source}: {state.label} appears twice at {temp:g} C")
        powers[state] = record["power"]

    # Require every written state once, in the order of the state table
    written = [state for state in bank.bank_states() if state.written]
    missing = [state.label for state in written if state not in powers]
    if missing:
        raise ngspice.SimulationError(f"{source}: no row at {temp:g} C for {', '.join(missing)}")
    groups = [{"when": state.when, "value": f"{powers[state] / header.leakage_unit:.6e}"} for state in written]
    mean = sum(float(group["value"]) for group in groups) / len(groups)

    # Take the rails as both kit cells declare them
    pg_sets = [kitlib.kit_pg_pins(kit_library, netlist.full_name(cell)) for cell in (bank.GATE_CELL, bank.BIT_CELL)]
    if pg_sets[0] != pg_sets[1]:
        raise kitlib.LibertyError(f"{kit_library}: {bank.GATE_CELL} and {bank.BIT_CELL} declare different pg pins")
    pg_pins = pg_groups(pg_sets[0])

    area = kitlib.lef_area(kit.lef(), netlist.full_name(bank.GATE_CELL))
    area += bank.BITS * kitlib.lef_area(kit.lef(), netlist.full_name(bank.BIT_CELL))
    storages = [{"group": "ff", "names": (f"IQ{index}", f"IQ_N{index}"),
                 "attributes": [("clear", "!RESET_B"), ("clocked_on", "CLK"),
                                ("next_state", f"(D{index}&EN) | (IQ{index}&!EN)")]}
                for index in range(bank.BITS)]

    return ngspice.render(
        "cell.lib.j2",
        cell=bank.NAME,
        corner=corner,
        source=source,
        area=f"{area:.6f}",
        cell_leakage=f"{mean:.6e}",
        gating=None,
        pg_pins=pg_pins,
        leakage=groups,
        storages=storages,
        statetable=None,
        pins=bank_pins(capacitances, unit),
    )


def write_bank_fragment(corner: str, table: Path, gate_loads: Path, bit_loads: Path, out: Path) -> None:
    process, temp, _ = kit.parse_liberty_corner(corner)
    loads = {}
    for cell, path in ((bank.GATE_CELL, gate_loads), (bank.BIT_CELL, bit_loads)):
        full = netlist.full_name(cell)
        for row in capacitance.read_csv(path):
            if row["cell"] != full or row["corner"] != process:
                raise ngspice.SimulationError(f"{path}: holds {row['cell']} at {row['corner']}, not {full} at {process}")
        loads[cell] = capacitance.pin_values(path, temp)
    capacitances = bank_capacitances(loads[bank.GATE_CELL], loads[bank.BIT_CELL])
    records = leakage.read_csv(table)
    source = f"{table.as_posix()}, {gate_loads.as_posix()} and {bit_loads.as_posix()}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(bank_fragment(corner, records, capacitances, source))
