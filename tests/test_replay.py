# When replay bench tests

import importlib.util
import shutil
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "replay"
DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"

# Load the bench script from its path, since scripts/ is not a package
spec = importlib.util.spec_from_file_location("replay", REPO / "scripts" / "replay.py")
replay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replay)


def fails(capsys, call, *args):
    with pytest.raises(SystemExit) as stop:
        call(*args)
    message = capsys.readouterr().err
    print(f"exit {stop.value.code}: {message.strip()}")
    assert stop.value.code not in (0, None)
    return message


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A working folder with the small library and the dfrtp_4 table where replay looks for them."""
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "leakage" / "tt").mkdir(parents=True)
    shutil.copy(CASES / f"jolk__{CORNER}.lib", tmp_path / "build" / "lib")
    shutil.copy(CASES / "dfrtp_4.csv", tmp_path / "build" / "leakage" / "tt")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def library_at_125(build):
    text = (CASES / f"jolk__{CORNER}.lib").read_text()
    text = text.replace(CORNER, "tt_125C_1v80").replace("nom_temperature : 25.0", "nom_temperature : 125.0")
    (build / "build" / "lib" / "jolk__tt_125C_1v80.lib").write_text(text)


def edit_library(build, old, new):
    path = build / "build" / "lib" / f"jolk__{CORNER}.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Excess over the allowed distance

@pytest.mark.parametrize("model_pw, share", [(101.9, 0.95), (102.1, 1.05), (98.1, 0.95), (97.9, 1.05)])
def test_excess_on_share_side(model_pw, share):
    # 2% of 100 pW is 2 pW, above the 1.8 pW floor
    value = replay.excess(model_pw * 1e-12, 100.0e-12, 1.8)
    print(f"model {model_pw} pW against 100 pW: {value:.4f}")
    assert value == pytest.approx(share, rel=1e-6)
    assert (value > 1.0) == (share > 1.0)


@pytest.mark.parametrize("model_pw, share", [(11.7, 1.7 / 1.8), (11.9, 1.9 / 1.8), (8.3, 1.7 / 1.8), (8.1, 1.9 / 1.8)])
def test_excess_on_floor_side(model_pw, share):
    # 2% of 10 pW is 0.2 pW, so 1 pA at 1.8 V sets the allowed distance
    value = replay.excess(model_pw * 1e-12, 10.0e-12, 1.8)
    print(f"model {model_pw} pW against 10 pW: {value:.4f}")
    assert value == pytest.approx(share, rel=1e-6)
    assert (value > 1.0) == (share > 1.0)


def test_excess_floor_follows_supply():
    assert replay.excess(11.7e-12, 10.0e-12, 1.8) < 1.0
    assert replay.excess(11.7e-12, 10.0e-12, 1.6) == pytest.approx(1.7 / 1.6, rel=1e-6)


# Subcircuit ports and inner nodes

def test_subcircuit_ports_and_nodes():
    ports, nodes = replay.subcircuit(CASES / "cells.sp", "latch_small")
    print(f"ports {ports}, inner nodes {nodes}")
    assert ports == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert nodes == ["a_27_47#", "net9"]


def test_subcircuit_with_prefix_name():
    ports, nodes = replay.subcircuit(CASES / "cells.sp", "latch_small_2")
    assert nodes == ["other_node"]


@pytest.mark.parametrize("cell", ["latch_absent", "latch_sm"])
def test_missing_subcircuit_fails(capsys, cell):
    message = fails(capsys, replay.subcircuit, CASES / "cells.sp", cell)
    assert f"holds no subcircuit {cell}" in message


# Written value of a state

def test_written_from_library(build):
    value, source = replay.written(DLCLKP, "!CLK&GATE&!GCLK", CORNER, 25.0, "tt")
    print(f"{value:.4e} W from {source}")
    assert value == pytest.approx(1.25e-11, rel=1e-12)
    assert source == f"jolk__{CORNER}.lib"


def test_written_in_picowatts(build):
    edit_library(build, '"1nW"', '"1pW"')
    value, source = replay.written(DLCLKP, "CLK&GATE&GCLK", CORNER, 25.0, "tt")
    assert value == pytest.approx(7.5e-15, rel=1e-12)


def test_written_from_table_when_cell_left_out(build):
    value, source = replay.written(DFRTP, "RESET_B&CLK&D&Q", CORNER, 25.0, "tt")
    print(f"{value:.4e} W from {source}")
    assert value == pytest.approx(2.5e-11, rel=1e-12)
    assert source == "build/leakage/tt/dfrtp_4.csv"

    library_at_125(build)
    value, source = replay.written(DFRTP, "RESET_B&CLK&D&Q", "tt_125C_1v80", 125.0, "tt")
    assert value == pytest.approx(4.0e-10, rel=1e-12)


def test_missing_library_fails(build, capsys):
    message = fails(capsys, replay.written, DLCLKP, "CLK&GATE&GCLK", "tt_125C_1v80", 125.0, "tt")
    assert "missing build/lib/jolk__tt_125C_1v80.lib" in message


def test_state_missing_from_library_fails(build, capsys):
    message = fails(capsys, replay.written, DLCLKP, "CLK&!GATE&GCLK", CORNER, 25.0, "tt")
    assert f"{DLCLKP} has no state CLK&!GATE&GCLK" in message


@pytest.mark.parametrize("unit", ['"10nW"', '"1nJ"', '"1fW"'])
def test_unknown_power_unit_fails(build, capsys, unit):
    edit_library(build, '"1nW"', unit)
    message = fails(capsys, replay.written, DLCLKP, "CLK&GATE&GCLK", CORNER, 25.0, "tt")
    assert "unknown leakage_power_unit" in message


def test_missing_power_unit_fails(build, capsys):
    edit_library(build, 'leakage_power_unit : "1nW";', "")
    message = fails(capsys, replay.written, DLCLKP, "CLK&GATE&GCLK", CORNER, 25.0, "tt")
    assert "leakage_power_unit" in message


def test_missing_table_fails(build, capsys):
    (build / "build" / "leakage" / "tt" / "dfrtp_4.csv").unlink()
    message = fails(capsys, replay.written, DFRTP, "RESET_B&CLK&D&Q", CORNER, 25.0, "tt")
    assert "build/leakage/tt/dfrtp_4.csv is missing" in message


def test_state_missing_from_table_fails(build, capsys):
    message = fails(capsys, replay.written, DFRTP, "RESET_B&CLK&!D&Q", CORNER, 25.0, "tt")
    assert "no RESET_B&CLK&!D&Q at 25 C" in message


def test_temperature_missing_from_table_fails(build, capsys):
    library_at_125(build)
    message = fails(capsys, replay.written, DFRTP, "RESET_B&!CLK&D&Q", "tt_125C_1v80", 125.0, "tt")
    assert "no RESET_B&!CLK&D&Q at 125 C" in message
