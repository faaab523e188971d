# When-string consistency tests

from pathlib import Path

import pytest

from jolk import consistency, kitlib
from jolk.consistency import ConsistencyError
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "consistency"
DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
TABLES = {DLCLKP: CASES / "dlclkp_2.csv"}


def check(case, tables=TABLES):
    faults = consistency.check(CASES / case if isinstance(case, str) else case, tables)
    for fault in faults:
        print(fault)
    return faults


def with_value(tmp_path, old, new):
    text = (CASES / "good.lib").read_text()
    assert text.count(f"value : {old};") == 1
    path = tmp_path / "value.lib"
    path.write_text(text.replace(f"value : {old};", f"value : {new};"))
    return path


# Passing library

def test_good_library_passes():
    assert check("good.lib") == []


def test_library_cells():
    process, temp, unit, cells = consistency.library_cells(CASES / "good.lib")
    assert (process, temp, unit) == ("tt", 25.0, 1e-9)
    assert list(cells) == [DLCLKP]
    assert cells[DLCLKP]["CLK&GATE&GCLK"] == pytest.approx(1.5e-11, rel=1e-12)


# Written values against the table

@pytest.mark.parametrize("new", ["1.20000119e-02", "1.19999881e-02"])
def test_value_just_inside_passes(tmp_path, new):
    assert check(with_value(tmp_path, "1.200000e-02", new)) == []


@pytest.mark.parametrize("new", ["1.20000121e-02", "1.19999879e-02"])
def test_value_just_past_fails(tmp_path, new):
    faults = check(with_value(tmp_path, "1.200000e-02", new))
    assert len(faults) == 1
    assert faults[0].startswith(f"{DLCLKP}: CLK&!GATE&!GCLK is written as")
    assert "but measured 1.200000e-11 W" in faults[0]


def test_value_of_other_temperature_fails(tmp_path):
    # write the 125 C power of the state at 25 C
    faults = check(with_value(tmp_path, "1.200000e-02", "2.400000e-01"))
    assert faults == [f"{DLCLKP}: CLK&!GATE&!GCLK is written as 2.400000e-10 W but measured 1.200000e-11 W"]


def test_not_a_number_fails():
    try:
        faults = check("nan_value.lib")
    except (ConsistencyError, ValueError) as error:
        print(f"raised: {error}")
        return
    assert any("CLK&!GATE&GCLK" in fault for fault in faults), faults


# States

def test_unreachable_state_fails():
    faults = check("unreachable.lib")
    assert f"{DLCLKP}: !CLK&GATE&GCLK is not reachable under the cell's function" in faults
    assert f"{DLCLKP}: state !CLK&GATE&!GCLK is not written" in faults
    assert len(faults) == 2


def test_missing_state_fails():
    assert check("missing_state.lib") == [f"{DLCLKP}: state CLK&GATE&GCLK is not written"]


def test_state_not_measured_fails(tmp_path):
    text = (CASES / "dlclkp_2.csv").read_text().splitlines()
    table = tmp_path / "dlclkp_2.csv"
    table.write_text("\n".join(line for line in text if ",CLK&GATE&GCLK," not in line) + "\n")
    faults = check("good.lib", {DLCLKP: table})
    assert faults == [f"{DLCLKP}: CLK&GATE&GCLK was not measured at 25 C"]


def test_state_written_twice_raises():
    with pytest.raises(ConsistencyError, match="writes CLK&GATE&!GCLK twice"):
        check("twice.lib")


# Missing and garbled input

def test_missing_library_raises(tmp_path):
    with pytest.raises(ConsistencyError, match="missing Liberty file"):
        check(tmp_path / "absent.lib")


def test_garbled_library_raises():
    with pytest.raises(ConsistencyError, match="garbled.lib: cannot be parsed"):
        check("garbled.lib")


def test_no_operating_conditions_raises():
    with pytest.raises(ConsistencyError, match="0 operating_conditions groups"):
        check("no_conditions.lib")


def test_bad_power_unit_raises(tmp_path):
    path = tmp_path / "unit.lib"
    path.write_text((CASES / "good.lib").read_text().replace('"1nW"', '"1nJ"'))
    with pytest.raises(kitlib.LibertyError, match="is not a power unit"):
        check(path)


def test_temperature_not_in_table_raises():
    with pytest.raises(ConsistencyError, match="no records at tt and 100 C"):
        check("hot.lib")


def test_cell_without_table_raises():
    with pytest.raises(ConsistencyError, match=f"no leakage table for {DLCLKP}"):
        check("good.lib", {})


def test_missing_table_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing leakage table"):
        check("good.lib", {DLCLKP: tmp_path / "dlclkp_2.csv"})


def test_table_of_another_process_raises(tmp_path):
    print("a tt library checked against an ff table")
    table = tmp_path / "dlclkp_2.csv"
    table.write_text((CASES / "dlclkp_2.csv").read_text().replace(",tt,", ",ff,"))
    with pytest.raises(ConsistencyError, match="no records at tt and 25 C"):
        check("good.lib", {DLCLKP: table})
