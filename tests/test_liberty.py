# Liberty writer tests

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jolk import capacitance, consistency, kitlib, leakage, liberty, states
from jolk.ngspice import SimulationError

DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
CORNER = "tt_025C_1v80"

# Powers in pW at 25 C, all different, and one state at 125 C
POWERS = {
    "!CLK&!GATE&!GCLK": 11.0,
    "!CLK&GATE&!GCLK": 12.5,
    "CLK&!GATE&!GCLK": 10.0,
    "CLK&GATE&!GCLK": 13.0,
    "CLK&!GATE&GCLK": 14.0,
    "CLK&GATE&GCLK": 15.5,
}


def records(temp=25.0):
    rows = []
    for when, power in POWERS.items():
        currents = {"VPWR": 1e-13, "VGND": -power * 1e-12 / 1.8, "VPB": power * 1e-12 / 1.8 - 1e-13,
                    "VNB": 0.0, "CLK": 0.0, "GATE": 0.0}
        rows.append({"cell": DLCLKP, "corner": "tt", "when": when, "pattern": "M0=0", "temp": temp,
                     "currents": currents, "power": power * 1e-12})
    return rows


def load_table(tmp_path, cell, temp=25.0):
    """Pin capacitances of 1.0, 1.1, ... fF on the rise and 0.1 fF less on the fall."""
    full = states.function(cell).full_name
    rows = []
    for index, pin in enumerate(states.function(cell).inputs):
        rise, fall = (1.0 + 0.1 * index) * 1e-15, (0.9 + 0.1 * index) * 1e-15
        side = capacitance.side_name(capacitance.side_states(cell, pin)[0])
        rows.append({"cell": full, "corner": "tt", "temp": temp, "pin": pin, "rise": rise, "fall": fall,
                     "rise_side": side, "fall_side": side, "least_rise": rise, "least_fall": fall})
    path = tmp_path / f"{cell}.capacitance.csv"
    capacitance.write_csv(rows, path)
    return path


def written_cell(tmp_path, rows, dropped=None):
    table = tmp_path / "dlclkp_2.csv"
    leakage.write_csv(rows, table)
    out = tmp_path / "dlclkp_2.lib"
    liberty.write_fragment("dlclkp_2", CORNER, table, load_table(tmp_path, "dlclkp_2"), out, dropped or {})
    return out


def parsed(fragment: Path):
    text = "library (probe) {\n" + fragment.read_text() + "}\n"
    return parse_liberty(text).get_groups("cell")


def test_values_in_nanowatts_and_mean(tmp_path):
    print("writing dlclkp_2 at tt_025C_1v80 from six unequal states")
    (cell,) = parsed(written_cell(tmp_path, records()))
    groups = cell.get_groups("leakage_power")
    assert len(groups) == 6

    # 11.0 pW is 0.011 nW in the kit's unit
    written = {str(group["when"]).strip('"'): float(group["value"]) for group in groups}
    for when, power in POWERS.items():
        assert written[when] == pytest.approx(power * 1e-3, rel=1e-6)

    # mean by hand: (11 + 12.5 + 10 + 13 + 14 + 15.5) / 6 = 12.666... pW
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.0126667, rel=1e-5)


def test_groups_and_pins(tmp_path):
    print("checking pg pins, related_pg_pin, statetable and clock gating")
    (cell,) = parsed(written_cell(tmp_path, records()))
    assert all(str(group["related_pg_pin"]).strip('"') == "VPWR" for group in cell.get_groups("leakage_power"))
    assert str(cell["clock_gating_integrated_cell"]).strip('"') == "latch_posedge"
    assert {str(pin.args[0]).strip('"') for pin in cell.get_groups("pg_pin")} == {"VGND", "VNB", "VPB", "VPWR"}
    assert len(cell.get_groups("statetable")) == 1
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert str(pins["GCLK"]["state_function"]).strip('"') == "(CLK*M0)"
    assert str(pins["CLK"]["direction"]) == "input"

    # area from the kit's LEF: SIZE 6.900 BY 2.720
    assert float(cell["area"]) == pytest.approx(6.9 * 2.72, rel=1e-6)


def test_left_out_cell_writes_a_note_only(tmp_path):
    print("a cell left out by the kit comparison")
    out = written_cell(tmp_path, records(), {DLCLKP: 61.2})
    text = out.read_text()
    assert "cell (" not in text
    assert "61.2%" in text


def test_written_dlclkp_2_states_are_reachable(tmp_path):
    print("merging the dlclkp_2 fragment under the kit's header and checking its when strings")
    fragment = written_cell(tmp_path, records())
    header, _ = kitlib.corner_header(CORNER)
    library = tmp_path / f"jolk__{CORNER}.lib"
    library.write_text(header + fragment.read_text() + "}\n")
    faults = consistency.check(library, {DLCLKP: tmp_path / "dlclkp_2.csv"})
    for fault in faults:
        print(fault)
    assert faults == []


def test_no_record_at_the_corner_temperature_raises(tmp_path):
    print("a table with 125 C rows only, written at 25 C")
    with pytest.raises(SimulationError, match="no leakage records at 25 C"):
        written_cell(tmp_path, records(temp=125.0))


def test_missing_table_raises(tmp_path):
    print("a missing leakage table")
    with pytest.raises(SimulationError, match="missing leakage table"):
        liberty.write_fragment("dlclkp_2", CORNER, tmp_path / "none.csv", load_table(tmp_path, "dlclkp_2"),
                               tmp_path / "out.lib", {})


def test_pin_capacitance_in_picofarads(tmp_path):
    print("writing dlclkp_2 with CLK 1.0/0.9 fF and GATE 1.1/1.0 fF")
    (cell,) = parsed(written_cell(tmp_path, records()))
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}

    # mean of rise and fall, in the kit's unit of 1 pF
    assert float(pins["CLK"]["capacitance"]) == pytest.approx(0.00095, abs=1e-9)
    assert float(pins["CLK"]["rise_capacitance"]) == pytest.approx(0.0010, abs=1e-9)
    assert float(pins["CLK"]["fall_capacitance"]) == pytest.approx(0.0009, abs=1e-9)
    assert float(pins["GATE"]["capacitance"]) == pytest.approx(0.00105, abs=1e-9)
    assert pins["GCLK"]["capacitance"] is None and pins["M0"]["capacitance"] is None


@pytest.mark.parametrize("cell, corner, problem", [
    ("dlxtn_1", "tt", "holds sky130_fd_sc_hd__dlxtn_1 at tt, not sky130_fd_sc_hd__dlclkp_2 at tt"),
    ("dlclkp_2", "ff", "holds sky130_fd_sc_hd__dlclkp_2 at ff, not sky130_fd_sc_hd__dlclkp_2 at tt"),
], ids=["other_cell", "other_corner"])
def test_capacitance_of_another_cell_or_corner_raises(tmp_path, cell, corner, problem):
    print(f"a capacitance table of {cell} at {corner} for dlclkp_2 at tt")
    table = tmp_path / "dlclkp_2.csv"
    leakage.write_csv(records(), table)
    loads = load_table(tmp_path, cell)
    loads.write_text(loads.read_text().replace(",tt,", f",{corner},"))
    with pytest.raises(SimulationError, match=problem):
        liberty.write_fragment("dlclkp_2", CORNER, table, loads, tmp_path / "out.lib", {})


def test_missing_pin_capacitance_raises(tmp_path):
    print("a capacitance table without the 25 C rows")
    table = tmp_path / "dlclkp_2.csv"
    leakage.write_csv(records(), table)
    with pytest.raises(SimulationError, match="no rows at 25 C"):
        liberty.write_fragment("dlclkp_2", CORNER, table, load_table(tmp_path, "dlclkp_2", temp=125.0),
                               tmp_path / "out.lib", {})


def cell_records(cell):
    rows = []
    for index, state in enumerate(states.states(cell)):
        power = (10.0 + index) * 1e-12
        currents = {"VPWR": 0.0, "VGND": -power / 1.8, "VPB": power / 1.8, "VNB": 0.0}
        rows.append({"cell": states.function(cell).full_name, "corner": "tt", "when": state.when,
                     "pattern": "", "temp": 25.0, "currents": currents, "power": power})
    return rows


def written_group(tmp_path, cell):
    table = tmp_path / f"{cell}.csv"
    leakage.write_csv(cell_records(cell), table)
    out = tmp_path / f"{cell}.lib"
    liberty.write_fragment(cell, CORNER, table, load_table(tmp_path, cell), out, {})
    (group,) = parsed(out)
    return group, {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}


def unquoted(value) -> str:
    return str(value).strip('"')


def test_latch_group_of_dlxtn(tmp_path):
    print("writing dlxtn_1 with its latch group")
    cell, pins = written_group(tmp_path, "dlxtn_1")
    (latch,) = cell.get_groups("latch")
    assert [unquoted(arg) for arg in latch.args] == ["IQ", "IQ_N"]
    assert unquoted(latch["data_in"]) == "D" and unquoted(latch["enable"]) == "!GATE_N"
    assert not cell.get_groups("ff") and not cell.get_groups("statetable")
    assert unquoted(pins["Q"]["function"]) == "IQ"
    assert len(cell.get_groups("leakage_power")) == 6


def test_ff_groups_of_scan_and_enable_flops(tmp_path):
    print("writing sdfxtp_2 and edfxtp_1 with their next_state functions")
    cell, pins = written_group(tmp_path, "sdfxtp_2")
    (flop,) = cell.get_groups("ff")
    assert unquoted(flop["next_state"]) == "(D&!SCE) | (SCD&SCE)"
    assert unquoted(flop["clocked_on"]) == "CLK" and flop["clear"] is None
    assert {name: unquoted(pin["nextstate_type"]) for name, pin in pins.items() if pin["nextstate_type"]} == {
        "D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    assert len(cell.get_groups("leakage_power")) == 32

    cell, pins = written_group(tmp_path, "edfxtp_1")
    (flop,) = cell.get_groups("ff")
    assert unquoted(flop["next_state"]) == "(D&DE) | (IQ&!DE)"
    assert len(cell.get_groups("leakage_power")) == 16


def test_scan_clock_gate(tmp_path):
    print("writing sdlclkp_1 with its statetable and test pin")
    cell, pins = written_group(tmp_path, "sdlclkp_1")
    assert unquoted(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    (table,) = cell.get_groups("statetable")
    assert [unquoted(arg) for arg in table.args] == ["CLK GATE SCE", "M0"]
    assert unquoted(table["table"]).split(",")[-1].strip() == "H - - : - : N"
    assert unquoted(pins["SCE"]["clock_gate_test_pin"]) == "true"
    assert unquoted(pins["GATE"]["clock_gate_enable_pin"]) == "true"
    assert unquoted(pins["GCLK"]["state_function"]) == "(CLK*M0)"
    whens = [unquoted(group["when"]) for group in cell.get_groups("leakage_power")]
    assert "!CLK&!GATE&!GCLK&SCE" in whens and len(whens) == 12
