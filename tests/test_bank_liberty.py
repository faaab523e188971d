# Register bank Liberty, consistency and parking tests

import json
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from jolk import bank, capacitance, consistency, kit, kitlib, leakage, liberty, netlist, report, states
from jolk.consistency import ConsistencyError
from jolk.ngspice import SimulationError
from jolk.report import ReportError
from test_kitlib import tool

CORNER = "tt_025C_1v80"
LIBRARY = f"jolk__{CORNER}"
STATES = bank.bank_states()
WRITTEN = [state for state in STATES if state.written]
UNWRITTEN = [state for state in STATES if not state.written]

# Made-up pin capacitances in fF, rise and fall
LOADS_FF = {
    "dlclkp_2": {"CLK": (1.7, 1.5), "GATE": (1.9, 1.8)},
    "dfrtp_4": {"RESET_B": (2.3, 2.1), "CLK": (1.3, 1.2), "D": (1.6, 1.4)},
}


def power_pw(state, temp=25.0):
    """Written states draw 10 to 33 pW and unwritten 100 to 111 pW at 25 C, twenty times that at 125 C."""
    base = 10 + WRITTEN.index(state) if state.written else 100 + UNWRITTEN.index(state)
    return base * (20 if temp == 125.0 else 1)


def record(label, power, temp, cell=bank.NAME, corner="tt"):
    # Split the power over the rails, 60/40 in through VPWR/VPB and 90/10 out through VGND/VNB
    current = power / 1.8
    return {"cell": cell, "corner": corner, "when": label, "pattern": "", "temp": temp,
            "currents": {"VPWR": 0.6 * current, "VGND": -0.9 * current, "VPB": 0.4 * current,
                         "VNB": -0.1 * current},
            "power": power}


def bank_records(temps=(25.0, 125.0)):
    return [record(state.label, power_pw(state, temp) * 1e-12, temp) for temp in temps for state in STATES]


def load_table(tmp_path, cell, corner="tt", name=None):
    full = netlist.full_name(cell)
    rows = []
    for pin, (rise, fall) in LOADS_FF[cell].items():
        side = capacitance.side_name(capacitance.side_states(cell, pin)[0])
        rows.append({"cell": full, "corner": corner, "temp": 25.0, "pin": pin, "rise": rise * 1e-15,
                     "fall": fall * 1e-15, "rise_side": side, "fall_side": side,
                     "least_rise": rise * 1e-15, "least_fall": fall * 1e-15})
    path = tmp_path / f"{name or cell}.capacitance.csv"
    capacitance.write_csv(rows, path)
    return path


def capacitances():
    gate = {pin: (rise * 1e-15, fall * 1e-15) for pin, (rise, fall) in LOADS_FF["dlclkp_2"].items()}
    bit = {pin: (rise * 1e-15, fall * 1e-15) for pin, (rise, fall) in LOADS_FF["dfrtp_4"].items()}
    return liberty.bank_capacitances(gate, bit)


def written_library(tmp_path, records=None):
    """The kit-derived header, the macro's fragment and the closing brace, with the leakage table beside it."""
    table = tmp_path / f"{bank.NAME}.csv"
    leakage.write_csv(records or bank_records(), table)
    fragment = tmp_path / f"{bank.NAME}.lib"
    liberty.write_bank_fragment(CORNER, table, load_table(tmp_path, "dlclkp_2"), load_table(tmp_path, "dfrtp_4"),
                                fragment)
    header, _ = kitlib.corner_header(CORNER)
    path = tmp_path / f"{LIBRARY}.lib"
    path.write_text(header + fragment.read_text() + "}\n")
    return path, table


def unquoted(value) -> str:
    return str(value).strip('"')


def parsed_cell(path):
    library = parse_liberty(path.read_text())
    (cell,) = library.get_groups("cell")
    return library, cell


# Fragment

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path, _ = written_library(tmp_path_factory.mktemp("bank_liberty"))
    return path


def test_written_states_only(library):
    print("the fragment holds the 24 written states at 25 C and no unwritten state")
    top, cell = parsed_cell(library)
    assert unquoted(top["leakage_power_unit"]) == "1nW"
    groups = {unquoted(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert len(cell.get_groups("leakage_power")) == len(groups) == 24
    assert set(groups) == {state.when for state in WRITTEN}

    # CLK&EN&M0&RESET_B&D&Q is the last written state, 10 + 23 = 33 pW, so 0.033 nW
    last = bank.state_of_label("CLK&EN&M0&RESET_B&D&Q")
    assert groups[last.when] == pytest.approx(0.033, rel=1e-9)

    # Unwritten states draw 100 to 111 pW, 0.100 to 0.111 nW, at 25 C and twenty times that at 125 C
    text = library.read_text()
    for state in UNWRITTEN:
        for temp in (25.0, 125.0):
            assert f"{power_pw(state, temp) * 1e-3:.6e}" not in text, state.label


def test_mean_of_written_states(library):
    print("cell_leakage_power is the mean of the written states")
    _, cell = parsed_cell(library)

    # mean of 10, 11, ..., 33 pW is (10 + 33) / 2 = 21.5 pW, 0.0215 nW
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.0215, rel=1e-9)


def test_area_from_the_lef(library):
    print("area of one dlclkp_2 and eight dfrtp_4")
    _, cell = parsed_cell(library)

    # Kit LEF: dlclkp_2 SIZE 6.900 BY 2.720, dfrtp_4 SIZE 10.580 BY 2.720
    # 6.9 x 2.72 + 8 x 10.58 x 2.72 = 18.768 + 8 x 28.7776 = 18.768 + 230.2208 = 248.9888 um^2
    assert float(cell["area"]) == pytest.approx(248.9888, abs=1e-6)


def test_pg_pins_of_the_kit_cells(library):
    print("pg_pin groups as the kit declares them for dfrtp_4")
    _, cell = parsed_cell(library)
    source = kitlib.kit_source("tt", 1.8)
    expected = kitlib.kit_pg_pins(source, netlist.full_name("dfrtp_4"))
    assert expected == kitlib.kit_pg_pins(source, netlist.full_name("dlclkp_2"))
    written = [{"name": unquoted(pg.args[0]),
                **{attribute.name: unquoted(attribute.value) for attribute in pg.attributes}}
               for pg in cell.get_groups("pg_pin")]
    assert written == expected


def test_pg_pins_that_differ_raise(monkeypatch):
    print("dlclkp_2 and dfrtp_4 with different pg pins")
    kit_pg_pins = kitlib.kit_pg_pins

    # Drop VNB from dlclkp_2 only
    def pg_pins(path, cell):
        pins = kit_pg_pins(path, cell)
        return [pin for pin in pins if pin["name"] != "VNB"] if cell.endswith("dlclkp_2") else pins

    monkeypatch.setattr(kitlib, "kit_pg_pins", pg_pins)
    with pytest.raises(kitlib.LibertyError, match="declare different pg pins"):
        liberty.bank_fragment(CORNER, bank_records(), capacitances(), "test")


def test_pin_capacitance_in_picofarads(library):
    print("RESET_B is eight dfrtp_4 RESET_B, D3 is one dfrtp_4 D, CLK and EN are dlclkp_2 CLK and GATE")
    _, cell = parsed_cell(library)
    pins = {unquoted(pin.args[0]): pin for pin in cell.get_groups("pin")}

    def loads(pin):
        return [float(pins[pin][name]) for name in ("capacitance", "rise_capacitance", "fall_capacitance")]

    # RESET_B: 8 x 2.3 fF = 18.4 fF rise, 8 x 2.1 fF = 16.8 fF fall, mean 17.6 fF
    assert loads("RESET_B") == pytest.approx([0.0176, 0.0184, 0.0168], abs=1e-9)

    # D3: 1.6 fF rise, 1.4 fF fall, mean 1.5 fF
    assert loads("D3") == pytest.approx([0.0015, 0.0016, 0.0014], abs=1e-9)

    # CLK: dlclkp_2 CLK 1.7 and 1.5 fF, EN: dlclkp_2 GATE 1.9 and 1.8 fF
    assert loads("CLK") == pytest.approx([0.0016, 0.0017, 0.0015], abs=1e-9)
    assert loads("EN") == pytest.approx([0.00185, 0.0019, 0.0018], abs=1e-9)
    assert unquoted(pins["CLK"]["clock"]) == "true"
    assert all(pins[pin]["clock"] is None for pin in pins if pin != "CLK")


def test_pins_and_ff_groups(library):
    print("19 signal pins and one ff group a bit")
    _, cell = parsed_cell(library)
    pins = {unquoted(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert list(pins) == list(bank.INPUTS + bank.OUTPUTS)
    assert {name for name, pin in pins.items() if str(pin["direction"]) == "input"} == set(bank.INPUTS)
    assert {name: unquoted(pins[name]["function"]) for name in bank.OUTPUTS} == {
        f"Q{index}": f"IQ{index}" for index in range(8)}
    assert all(pins[name]["capacitance"] is None for name in bank.OUTPUTS)

    flops = cell.get_groups("ff")
    assert [[unquoted(arg) for arg in flop.args] for flop in flops] == [[f"IQ{index}", f"IQ_N{index}"]
                                                                        for index in range(8)]
    assert all(unquoted(flop["clear"]) == "!RESET_B" and unquoted(flop["clocked_on"]) == "CLK" for flop in flops)
    assert unquoted(flops[0]["next_state"]) == "(D0&EN) | (IQ0&!EN)"
    assert unquoted(flops[5]["next_state"]) == "(D5&EN) | (IQ5&!EN)"


def test_sta_reads_the_library(library, tmp_path):
    print("OpenSTA reads the kit header with the macro fragment")
    sta = tool("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f'puts "cell [get_full_name [get_lib_cells {LIBRARY}/{bank.NAME}]]"\n')
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert "Warning" not in output and "Error" not in output
    assert f"cell {LIBRARY}/{bank.NAME}" in output.splitlines()


def test_yosys_reads_the_library(library, tmp_path):
    print("Yosys read_liberty -lib gives the macro with its 19 signal ports")
    yosys = tool("yosys")
    out = tmp_path / "cells.json"
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {library}; write_json {out}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    modules = json.loads(out.read_text())["modules"]
    assert list(modules) == [bank.NAME]
    ports = {name: port["direction"] for name, port in modules[bank.NAME]["ports"].items()}
    print(f"ports: {' '.join(ports)}")
    assert ports == {**{pin: "input" for pin in bank.INPUTS}, **{pin: "output" for pin in bank.OUTPUTS}}


# Fragment refusals

@pytest.mark.parametrize("cell, corner, problem", [
    ("sky130_fd_sc_hd__dfrtp_4", "tt", "holds sky130_fd_sc_hd__dfrtp_4 at tt, not jolk_regbank8 at tt"),
    (bank.NAME, "ff", "holds jolk_regbank8 at ff, not jolk_regbank8 at tt"),
], ids=["other_cell", "other_process"])
def test_records_of_another_cell_or_process_raise(cell, corner, problem):
    print(f"one record of {cell} at {corner} among the macro's")
    records = bank_records()
    records[7] = {**records[7], "cell": cell, "corner": corner}
    with pytest.raises(SimulationError, match=problem):
        liberty.bank_fragment(CORNER, records, capacitances(), "test")


def test_missing_written_state_raises():
    print("a table without one written state at 25 C")
    records = [row for row in bank_records() if not (row["when"] == WRITTEN[3].label and row["temp"] == 25.0)]
    with pytest.raises(SimulationError, match=rf"no row at 25 C for {re.escape(WRITTEN[3].label)}$"):
        liberty.bank_fragment(CORNER, records, capacitances(), "test")


def test_no_rows_at_the_corner_temperature_raise():
    print("a table with 125 C rows only, written at 25 C")
    with pytest.raises(SimulationError, match=r"no row at 25 C for (\S+, ){23}\S+$"):
        liberty.bank_fragment(CORNER, bank_records(temps=(125.0,)), capacitances(), "test")


def test_missing_unwritten_state_is_not_needed():
    print("a table without the unwritten states still gives 24 groups")
    records = [row for row in bank_records() if bank.state_of_label(row["when"]).written]
    text = liberty.bank_fragment(CORNER, records, capacitances(), "test")
    assert text.count("leakage_power ()") == 24


def test_written_state_twice_and_one_missing_raises():
    print("a table with one written state twice and another missing at 25 C")
    records = [row for row in bank_records() if not (row["when"] == WRITTEN[3].label and row["temp"] == 25.0)]
    records.append(record(WRITTEN[4].label, 14e-12, 25.0))
    with pytest.raises(SimulationError):
        liberty.bank_fragment(CORNER, records, capacitances(), "test")


def test_unknown_label_raises():
    print("a record whose label is no state of the macro")
    records = bank_records()
    records[0] = {**records[0], "when": "!CLK&EN&!M0&RESET_B&!D&!Q"}
    with pytest.raises(bank.BankError, match="is not a state of jolk_regbank8"):
        liberty.bank_fragment(CORNER, records, capacitances(), "test")


@pytest.mark.parametrize("which, cell, corner, problem", [
    ("gate", "dfrtp_4", "tt", "holds sky130_fd_sc_hd__dfrtp_4 at tt, not sky130_fd_sc_hd__dlclkp_2 at tt"),
    ("bit", "dlclkp_2", "tt", "holds sky130_fd_sc_hd__dlclkp_2 at tt, not sky130_fd_sc_hd__dfrtp_4 at tt"),
    ("gate", "dlclkp_2", "ff", "holds sky130_fd_sc_hd__dlclkp_2 at ff, not sky130_fd_sc_hd__dlclkp_2 at tt"),
    ("bit", "dfrtp_4", "ff", "holds sky130_fd_sc_hd__dfrtp_4 at ff, not sky130_fd_sc_hd__dfrtp_4 at tt"),
], ids=["gate_other_cell", "bit_other_cell", "gate_other_process", "bit_other_process"])
def test_capacitance_of_another_cell_or_process_raises(tmp_path, which, cell, corner, problem):
    print(f"{cell} at {corner} given as the {which} capacitance table")
    table = tmp_path / f"{bank.NAME}.csv"
    leakage.write_csv(bank_records(), table)
    loads = {"gate": load_table(tmp_path, "dlclkp_2"), "bit": load_table(tmp_path, "dfrtp_4")}
    loads[which] = load_table(tmp_path, cell, corner, name=f"wrong_{cell}")
    out = tmp_path / "out.lib"
    with pytest.raises(SimulationError, match=problem):
        liberty.write_bank_fragment(CORNER, table, loads["gate"], loads["bit"], out)
    assert not out.exists()


# Consistency

def check(path, table):
    faults = consistency.check(path, {bank.NAME: table})
    for fault in faults:
        print(fault)
    return faults


def edited(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} appears {text.count(old)} times"
    path.write_text(text.replace(old, new))
    return path


def group_of(when, value):
    return f'    leakage_power () {{\n        when : "{when}";\n        value : {value};\n'


LAST = bank.state_of_label("CLK&EN&M0&RESET_B&D&Q")


def test_good_library_passes(tmp_path):
    print("the written library against its own table of 36 states")
    assert check(*written_library(tmp_path)) == []


@pytest.mark.parametrize("new", ["3.30000165e-02", "3.29999835e-02"], ids=["up", "down"])
def test_value_off_by_half_a_millionth_passes(tmp_path, new):
    # 33 pW is written 3.300000e-02 nW; 0.5e-6 of it is 1.65e-8 nW
    print(f"the last written state as {new} nW")
    path, table = written_library(tmp_path)
    edited(path, "value : 3.300000e-02;", f"value : {new};")
    assert check(path, table) == []


@pytest.mark.parametrize("new", ["3.3000066e-02", "3.2999934e-02"], ids=["up", "down"])
def test_value_off_by_two_millionths_fails(tmp_path, new):
    # 2e-6 of 3.3e-2 nW is 6.6e-8 nW
    print(f"the last written state as {new} nW")
    path, table = written_library(tmp_path)
    edited(path, "value : 3.300000e-02;", f"value : {new};")
    assert check(path, table) == [f"{bank.NAME}: {LAST.when} is written as {float(new) * 1e-9:.6e} W "
                                  f"but measured 3.300000e-11 W"]


@pytest.mark.parametrize("label, old, new", [
    ("CLK&EN&M0&RESET_B&D&Q", "&D2&D3&D4&", "&D2&!D3&D4&"),
    ("!CLK&!EN&!M0&RESET_B&!D&Q", "!CLK&!EN&RESET_B&", "!CLK&!EN&!RESET_B&"),
], ids=["d3_differs", "cleared_bit_holds_1"])
def test_unreachable_when_fails(tmp_path, label, old, new):
    state = bank.state_of_label(label)
    changed = state.when.replace(old, new)
    print(f"{label} written as {changed}")
    path, table = written_library(tmp_path)
    edited(path, f'"{state.when}"', f'"{changed}"')
    assert check(path, table) == [f"{bank.NAME}: {changed} is not reachable under the cell's function",
                                  f"{bank.NAME}: state {label} is not written"]


def test_missing_written_state_fails(tmp_path):
    print("the library without the group of the last written state")
    path, table = written_library(tmp_path)
    edited(path, group_of(LAST.when, "3.300000e-02") + '        related_pg_pin : "VPWR";\n    }\n', "")
    assert check(path, table) == [f"{bank.NAME}: state {LAST.label} is not written"]


def test_state_not_measured_fails(tmp_path):
    print("a table without the 25 C row of the last written state")
    records = [row for row in bank_records() if not (row["when"] == LAST.label and row["temp"] == 25.0)]
    path, _ = written_library(tmp_path)
    table = tmp_path / "short.csv"
    leakage.write_csv(records, table)
    assert check(path, table) == [f"{bank.NAME}: {LAST.when} was not measured at 25 C"]


def test_state_written_twice_raises(tmp_path):
    print("the group of the last written state written twice")
    path, table = written_library(tmp_path)
    group = group_of(LAST.when, "3.300000e-02")
    edited(path, group, group + '        related_pg_pin : "VPWR";\n    }\n' + group)
    with pytest.raises(ConsistencyError, match=f"writes {re.escape(LAST.when)} twice"):
        check(path, table)


def test_state_written_twice_in_another_order_fails(tmp_path):
    reordered = LAST.when.replace("CLK&EN&", "EN&CLK&", 1)
    print(f"the last written state written again as {reordered}")
    path, table = written_library(tmp_path)
    group = group_of(LAST.when, "3.300000e-02")
    edited(path, group, group + '        related_pg_pin : "VPWR";\n    }\n' + group_of(reordered, "3.300000e-02"))
    try:
        faults = check(path, table)
    except ConsistencyError as error:
        print(f"raised: {error}")
        return
    assert faults


# Parking

W_LOW = "!CLK&!EN&!M0&RESET_B&!D&!Q"
U_LOW = "CLK&EN&!M0&RESET_B&D&Q"
HIGH = "CLK&EN&M0&RESET_B&D&Q"
U_HIGH = "CLK&!EN&M0&RESET_B&!D&!Q"
PARKING = "| T (C) | lowest state | power | rails | highest state | power | rails | highest / lowest |"

# The lowest and highest states by temperature, in pW; every other state draws 1000 + 10 i pW
STEADY = {
    -40.0: {U_LOW: 20.0, HIGH: 6000.0},
    25.0: {U_LOW: 36.0, HIGH: 7200.0},
    100.0: {U_LOW: 200.0, HIGH: 8000.0},
    125.0: {U_LOW: 400.0, HIGH: 9000.0},
}


def park_table(tmp_path, picks, temps=kit.TEMPS):
    assert not bank.state_of_label(U_LOW).written and not bank.state_of_label(U_HIGH).written
    assert bank.state_of_label(W_LOW).written and bank.state_of_label(HIGH).written
    records = []
    for temp in temps:
        for index, state in enumerate(STATES):
            power = picks.get(temp, {}).get(state.label, 1000.0 + 10.0 * index)
            records.append(record(state.label, power * 1e-12, temp))
    path = tmp_path / f"{bank.NAME}.csv"
    leakage.write_csv(records, path)
    return path


def parking(path):
    lines = report.parking_section(report.load(path))
    print("\n".join(lines))
    return lines


def parking_rows(lines):
    start = lines.index(PARKING)
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


def sentence(lines):
    (line,) = [line for line in lines if line.startswith("The lowest state")]
    return line


def test_parking_rows_by_hand(tmp_path):
    lines = parking(park_table(tmp_path, STEADY))
    assert lines[0] == f"## Parking {bank.NAME} at tt"
    rows = parking_rows(lines)
    assert list(rows) == ["-40", "25", "100", "125"]

    # 36 pW is 20 pA at 1.8 V: VPWR 0.6 x 20 = 12, VGND -0.9 x 20 = -18, VPB 0.4 x 20 = 8, VNB -0.1 x 20 = -2
    # 7200 pW is 4000 pA: 2400, -3600, 1600, -400; the ratio is 7200 / 36 = 200
    assert rows["25"] == [f"`{U_LOW}` *", "36.000", "12.000 / -18.000 / 8.000 / -2.000",
                          f"`{HIGH}`", "7200.000", "2400.000 / -3600.000 / 1600.000 / -400.000", "200.00"]

    # 9000 / 400 = 22.5 and 6000 / 20 = 300
    assert rows["125"][-1] == "22.50" and rows["-40"][-1] == "300.00"
    assert rows["125"][0] == f"`{U_LOW}` *" and rows["-40"][3] == f"`{HIGH}`"


@pytest.mark.parametrize("picks, lowest, highest", [
    (STEADY, "does not change", "does not change"),
    ({**STEADY, 25.0: {W_LOW: 36.0, U_LOW: 100.0, HIGH: 7200.0},
      125.0: {W_LOW: 500.0, U_LOW: 300.0, HIGH: 9000.0}}, "changes", "does not change"),
    ({**STEADY, 25.0: {U_LOW: 36.0, HIGH: 7200.0, U_HIGH: 5000.0},
      125.0: {U_LOW: 400.0, HIGH: 8000.0, U_HIGH: 9000.0}}, "does not change", "changes"),
], ids=["steady", "lowest_changes", "highest_changes"])
def test_change_between_25_and_125(tmp_path, picks, lowest, highest):
    print(f"lowest {lowest}, highest {highest}")
    lines = parking(park_table(tmp_path, picks))
    assert sentence(lines).startswith(f"The lowest state {lowest} between 25 and 125 C, "
                                      f"and the highest state {highest}.")
    rows = parking_rows(lines)
    low_25, low_125 = rows["25"][0], rows["125"][0]
    assert (low_25 != low_125) == (lowest == "changes")
    assert (rows["25"][3] != rows["125"][3]) == (highest == "changes")


def test_cost_of_the_other_lowest_state_by_hand(tmp_path):
    print("parking in the 25 C lowest state at 125 C and the reverse")
    picks = {**STEADY, 25.0: {W_LOW: 36.0, U_LOW: 48.0, HIGH: 7200.0},
             125.0: {W_LOW: 500.0, U_LOW: 300.0, HIGH: 9000.0}}
    (line,) = [line for line in parking(park_table(tmp_path, picks)) if line.startswith("Parked at")]

    # At 125 C the 25 C lowest draws 500 pW against 300 pW, 500 / 300 - 1 = 66.7% more
    # At 25 C the 125 C lowest draws 48 pW against 36 pW, 48 / 36 - 1 = 33.3% more
    assert line == (f"Parked at 125 C in `{W_LOW}`, the first lowest state at 25 C, the bank draws 500.000 pW, "
                    f"66.7% more than in `{U_LOW}`. Parked at 25 C in `{U_LOW}`, it draws 48.000 pW, "
                    f"33.3% more than in `{W_LOW}`.")


def test_unwritten_highest_is_marked(tmp_path):
    print("an unwritten highest state at 125 C")
    picks = {**STEADY, 125.0: {U_LOW: 400.0, HIGH: 8000.0, U_HIGH: 9000.0}}
    rows = parking_rows(parking(park_table(tmp_path, picks)))
    assert rows["125"][3] == f"`{U_HIGH}` *"
    assert rows["25"][0] == f"`{U_LOW}` *" and rows["25"][3] == f"`{HIGH}`"


# 101.9 and 100 pW differ by 1.9 pW, within 2% of 101.9 (2.038 pW); 102.1 and 100 differ by 2.1 pW, past 2.042 pW.
# 5000 and 4902 pW differ by 98 pW, within 2% of 5000 (100 pW); 5000 and 4898 differ by 102 pW.
@pytest.mark.parametrize("first, second, named, power, ratio", [
    ({W_LOW: 100.0, U_LOW: 101.9}, {}, f"`{W_LOW}`, `{U_LOW}` *", "100.000", "50.00"),
    ({W_LOW: 101.9, U_LOW: 100.0}, {}, f"`{U_LOW}` *, `{W_LOW}`", "100.000", "50.00"),
    ({W_LOW: 100.0, U_LOW: 102.1}, {}, f"`{W_LOW}`", "100.000", "50.00"),
    ({W_LOW: 102.1, U_LOW: 100.0}, {}, f"`{U_LOW}` *", "100.000", "50.00"),
], ids=["lowest_tie", "lowest_tie_swapped", "lowest_apart", "lowest_apart_swapped"])
def test_lowest_tie(tmp_path, first, second, named, power, ratio):
    print(f"lowest pair {first}")
    picks = {**STEADY, 25.0: {**first, HIGH: 5000.0}}
    row = parking_rows(parking(park_table(tmp_path, picks)))["25"]

    # 5000 / 100 = 50
    assert row[0:2] == [named, power]
    assert row[-1] == ratio

    # 100 pW is 55.556 pA at 1.8 V: VPWR 33.333, VGND -50.000, VPB 22.222, VNB -5.556
    assert row[2] == "33.333 / -50.000 / 22.222 / -5.556"


@pytest.mark.parametrize("pair, named", [
    ({HIGH: 5000.0, U_HIGH: 4902.0}, f"`{HIGH}`, `{U_HIGH}` *"),
    ({HIGH: 4902.0, U_HIGH: 5000.0}, f"`{U_HIGH}` *, `{HIGH}`"),
    ({HIGH: 5000.0, U_HIGH: 4898.0}, f"`{HIGH}`"),
    ({HIGH: 4898.0, U_HIGH: 5000.0}, f"`{U_HIGH}` *"),
], ids=["highest_tie", "highest_tie_swapped", "highest_apart", "highest_apart_swapped"])
def test_highest_tie(tmp_path, pair, named):
    print(f"highest pair {pair}")
    picks = {**STEADY, 25.0: {W_LOW: 40.0, **pair}}
    row = parking_rows(parking(park_table(tmp_path, picks)))["25"]

    # 5000 / 40 = 125
    assert row[3:5] == [named, "5000.000"]
    assert row[-1] == "125.00"


def test_section_in_the_report(tmp_path):
    print("report.write places the parking section ahead of the macro's own section")
    out = tmp_path / "report" / "leakage.md"
    report.write([park_table(tmp_path, STEADY)], out)
    lines = out.read_text().splitlines()
    assert lines.count(f"## Parking {bank.NAME} at tt") == 1
    assert lines.index(f"## Parking {bank.NAME} at tt") < lines.index(f"## {bank.NAME} at tt")


def test_no_rows_at_100_raises(tmp_path):
    path = park_table(tmp_path, STEADY, temps=(-40.0, 25.0, 125.0))
    with pytest.raises(ReportError, match="no rows at 100 C, so the parking answer cannot be given"):
        report.parking_section(report.load(path))


def test_no_rows_at_minus_40_raises(tmp_path):
    print("a macro table without -40 C rows")
    path = park_table(tmp_path, STEADY, temps=(25.0, 100.0, 125.0))
    with pytest.raises(ReportError, match="no rows at -40 C, so the parking answer cannot be given"):
        report.parking_section(report.load(path))
    out = tmp_path / "report" / "leakage.md"
    with pytest.raises(ReportError, match="no rows at -40 C"):
        report.write([path], out)
    assert not out.exists()


# Marked states and held data

def test_marked_state_read_as_its_twin(tmp_path):
    print("the Liberty reading of a marked lowest state")
    lines = parking(park_table(tmp_path, STEADY))

    # U_LOW holds M0 low with EN high, so OpenSTA reads it as HIGH, which draws 7200 pW at 25 C
    assert f"| 25 | `{U_LOW}` | 36.000 | `{HIGH}` | 7200.000 |" in lines
    assert not any(line.startswith(f"| 25 | `{HIGH}`") for line in lines)


HELD = "!CLK&!EN&!M0&RESET_B"


def held_rows(path):
    """Gate 10 pW everywhere; a bit draws 20 pW in HELD with D equal to Q, 25 pW with D not Q, and
    30 pW in every other state."""
    rows = []
    for temp in kit.TEMPS:
        for state in STATES:
            shared = states.when_string({"CLK": state.clock, "EN": state.enable, "M0": state.latch,
                                         "RESET_B": state.reset_b})
            for instance in bank.INSTANCES:
                if instance == "gate":
                    power = 10.0
                elif shared == HELD:
                    power = 20.0 if state.data == state.stored else 25.0
                else:
                    power = 30.0
                rows.append({"state": state.label, "temp": temp, "instance": instance,
                             "currents": {"VPWR": power * 1e-12 / 1.8, "VGND": -power * 1e-12 / 1.8,
                                          "VPB": 0.0, "VNB": 0.0},
                             "power": power * 1e-12})
    bank.write_instances(rows, path)
    return path


def test_held_data_by_hand(tmp_path):
    print("cheapest inputs for four bits at 1, with a D of their own")
    table = report.load(park_table(tmp_path, STEADY))
    lines = report.held_section(table, held_rows(tmp_path / "instances.csv"))
    rows = {(cells[0], cells[1]): cells[2:] for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("| 125"))}

    # Four bits at 1 take D high and four at 0 take D low: 10 + 8 x 20 = 170 pW.
    # One D for all: 10 + 4 x 20 + 4 x 25 = 190 pW
    assert rows[("125", "4")] == [f"`{HELD} D=11110000`", "170.000", "190.000"]

    # All bits alike: 10 + 8 x 20 = 170 pW both ways, every other shared state 10 + 8 x 30 = 250 pW
    assert rows[("125", "8")] == [f"`{HELD} D=11111111`", "170.000", "170.000"]
    assert rows[("125", "0")] == [f"`{HELD} D=00000000`", "170.000", "170.000"]

    # Every count from 0 to 8, each once per temperature: one at 1 is 10 + 20 + 7 x 20 = 170 pW, or
    # 10 + 25 + 7 x 20 = 175 pW with one D for all
    assert sorted(rows, key=lambda key: int(key[1])) == [("125", str(ones)) for ones in range(9)]
    assert rows[("125", "1")] == [f"`{HELD} D=10000000`", "170.000", "175.000"]
    assert rows[("125", "7")] == [f"`{HELD} D=11111110`", "170.000", "175.000"]


def test_held_data_needs_its_table(tmp_path):
    print("a missing instance table")
    table = report.load(park_table(tmp_path, STEADY))
    with pytest.raises(SimulationError, match="missing instance table"):
        report.held_section(table, tmp_path / "none.csv")


# Sections of the macro at every process

def ff_copy(path, folder):
    """The tt macro table moved to the ff process."""
    folder.mkdir(parents=True, exist_ok=True)
    moved = folder / path.name
    moved.write_text(path.read_text().replace(",tt,", ",ff,"))
    return moved


INSTANCES = f"{bank.NAME}.instances.csv"


def test_each_process_takes_its_own_instance_table(tmp_path):
    print("a report of the macro at tt and ff, each with its instance table")
    tt_table = park_table(tmp_path, STEADY)
    ff_table = ff_copy(tt_table, tmp_path / "ff")
    instances = [held_rows(tmp_path / "leakage" / "tt" / INSTANCES),
                 held_rows(tmp_path / "leakage" / "ff" / INSTANCES)]
    out = tmp_path / "report" / "leakage.md"
    report.write([tt_table, ff_table], out, instances=instances[::-1])
    lines = out.read_text().splitlines()
    for process in ("tt", "ff"):
        assert lines.count(f"## Parking {bank.NAME} at {process}") == 1
        assert lines.count(f"## Parking {bank.NAME} with held data at {process}") == 1


@pytest.mark.parametrize("given", ["tt", "ff", "tt ff ss"])
def test_instance_tables_unlike_the_macro_tables_fail(tmp_path, given):
    # Macro tables at tt and ff: an instance table missing or with no macro table is refused
    tt_table = park_table(tmp_path, STEADY)
    ff_table = ff_copy(tt_table, tmp_path / "ff")
    paths = [held_rows(tmp_path / "leakage" / process / INSTANCES) for process in given.split()]
    with pytest.raises(ReportError, match="the instance tables are for"):
        report.write([tt_table, ff_table], tmp_path / "report" / "leakage.md", instances=paths)


def test_report_without_instance_tables_has_no_held_section(tmp_path):
    out = tmp_path / "report" / "leakage.md"
    report.write([park_table(tmp_path, STEADY)], out)
    assert not any(line.startswith("## Parking jolk_regbank8 with held data") for line in out.read_text().splitlines())


@pytest.mark.parametrize("folder", ["nokit", "build"])
def test_instance_table_of_no_process_fails(tmp_path, folder):
    path = held_rows(tmp_path / folder / INSTANCES)
    with pytest.raises(ReportError, match="cannot tell the process of the instance table"):
        report.write([park_table(tmp_path, STEADY)], tmp_path / "report" / "leakage.md", instances=[path])


def test_two_instance_tables_of_one_process_fail(tmp_path):
    paths = [held_rows(tmp_path / "a" / "tt" / INSTANCES), held_rows(tmp_path / "b" / "tt" / INSTANCES)]
    with pytest.raises(ReportError, match="are for the same bank and process"):
        report.write([park_table(tmp_path, STEADY)], tmp_path / "report" / "leakage.md", instances=paths)


def test_instance_table_of_no_bank_fails(tmp_path):
    print("an instance table whose name names neither bank")
    path = held_rows(tmp_path / "leakage" / "tt" / "instances.csv")
    with pytest.raises(ReportError, match="is not the instance table of jolk_regbank8 or jolk_regbank8_extracted"):
        report.write([park_table(tmp_path, STEADY)], tmp_path / "report" / "leakage.md", instances=[path])


@pytest.mark.parametrize("name", ["opensta_mixed_nokit.csv", "opensta_mixed_tt_025C.csv", "mixed.csv"])
def test_opensta_table_of_no_corner_fails(tmp_path, name):
    path = tmp_path / name
    path.write_text("")
    with pytest.raises(ReportError, match="cannot tell the process of the OpenSTA table"):
        report.write([park_table(tmp_path, STEADY)], tmp_path / "report" / "leakage.md", opensta_paths=[path])
