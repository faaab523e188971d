# Liberty writer tests

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jolk import leakage, liberty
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


def written_cell(tmp_path, rows, dropped=None):
    table = tmp_path / "dlclkp_2.csv"
    leakage.write_csv(rows, table)
    out = tmp_path / "dlclkp_2.lib"
    liberty.write_fragment("dlclkp_2", CORNER, table, out, dropped or {})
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


def test_no_record_at_the_corner_temperature_raises(tmp_path):
    print("a table with 125 C rows only, written at 25 C")
    with pytest.raises(SimulationError, match="no leakage records at 25 C"):
        written_cell(tmp_path, records(temp=125.0))


def test_missing_table_raises(tmp_path):
    print("a missing leakage table")
    with pytest.raises(SimulationError, match="missing leakage table"):
        liberty.write_fragment("dlclkp_2", CORNER, tmp_path / "none.csv", tmp_path / "out.lib", {})
