# When replay bench tests

import importlib.util
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "replay"
DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_2"
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"
DLXTN = "sky130_fd_sc_hd__dlxtn_1"
SDLCLKP = "sky130_fd_sc_hd__sdlclkp_1"
ADDED = [SDFXTP, EDFXTP, DLXTN, SDLCLKP]
CELLS = [DLCLKP, DFRTP] + ADDED
CORNER = "tt_025C_1v80"

# Load the bench script from its path, since scripts/ is not a package, with the module it imports
sys.path.insert(0, str(REPO / "scripts"))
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


def test_subcircuit_with_continued_lines():
    ports, nodes = replay.subcircuit(CASES / "cells.sp", "latch_wrapped")
    print(f"ports {ports}, inner nodes {nodes}")
    assert ports == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert nodes == ["a_27_47#"]


@pytest.mark.parametrize("cell", ["latch_absent", "latch_sm"])
def test_missing_subcircuit_fails(cell):
    print(f"looking for {cell} in cells.sp")
    with pytest.raises(replay.DirectError, match=f"holds no subcircuit {cell}$"):
        replay.subcircuit(CASES / "cells.sp", cell)


def test_script_turns_a_direct_run_error_into_a_failure(tmp_path):
    print("running the replay script on a netlist without its cell")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(CASES / "cells.sp"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": "tt"}
    done = subprocess.run([sys.executable, str(REPO / "scripts" / "replay.py"), DLCLKP], cwd=REPO,
                          env=environment, capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert done.stderr.strip() == f"replay: {CASES / 'cells.sp'} holds no subcircuit {DLCLKP}"


def test_missing_ngspice_is_a_direct_run_error(tmp_path, monkeypatch):
    print("a direct run with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(replay.DirectError, match="ngspice is not on PATH"):
        replay.ngspice("* deck\n", tmp_path / "run", "point", True)


@pytest.mark.parametrize("strict", [True, False])
def test_second_definition_is_a_direct_run_error(tmp_path, strict):
    print(f"a direct run whose deck defines one subcircuit twice, strict {strict}")
    deck = ("* one name twice\n.subckt load a b\nr1 a b 1k\n.ends load\n.subckt load a b\nr1 a b 2k\n.ends load\n"
            "v1 in 0 1\nx1 in 0 load\n.control\nop\nprint i(v1)\n.endc\n.end\n")
    with pytest.raises(replay.DirectError, match="kept one definition"):
        replay.ngspice(deck, tmp_path / "run", "point", strict)


# Written value of a state

def written(cell, when, corner, temp, process):
    models, source = replay.written_states(cell, corner, temp, process)
    assert when in models, f"{when} not in {source}"
    return models[when], source


def test_written_from_library(build):
    value, source = written(DLCLKP, "!CLK&GATE&!GCLK", CORNER, 25.0, "tt")
    print(f"{value:.4e} W from {source}")
    assert value == pytest.approx(1.25e-11, rel=1e-12)
    assert source == f"jolk__{CORNER}.lib"


def test_written_in_picowatts(build):
    edit_library(build, '"1nW"', '"1pW"')
    value, source = written(DLCLKP, "CLK&GATE&GCLK", CORNER, 25.0, "tt")
    assert value == pytest.approx(7.5e-15, rel=1e-12)


def test_written_from_table_when_cell_left_out(build):
    value, source = written(DFRTP, "RESET_B&CLK&D&Q", CORNER, 25.0, "tt")
    print(f"{value:.4e} W from {source}")
    assert value == pytest.approx(2.5e-11, rel=1e-12)
    assert source == "build/leakage/tt/dfrtp_4.csv"

    library_at_125(build)
    value, source = written(DFRTP, "RESET_B&CLK&D&Q", "tt_125C_1v80", 125.0, "tt")
    assert value == pytest.approx(4.0e-10, rel=1e-12)


def test_missing_library_fails(build, capsys):
    message = fails(capsys, replay.written_states, DLCLKP, "tt_125C_1v80", 125.0, "tt")
    assert "missing build/lib/jolk__tt_125C_1v80.lib" in message


def missing_state_fails(capsys, cell, corner, temp, when):
    """The bench's own test: a listed state that the written model lacks stops it."""
    models, source = replay.written_states(cell, corner, temp, "tt")
    print(f"{source} at {temp:g} C: {sorted(models)}")
    assert when not in models
    message = fails(capsys, replay.check_states, cell, kit_ports(cell), replay.STATES[cell], set(models))
    assert "listed states not written" in message and when in message.split("listed states not written")[1]


def test_state_missing_from_library_fails(build, capsys):
    missing_state_fails(capsys, DLCLKP, CORNER, 25.0, "CLK&!GATE&GCLK")


@pytest.mark.parametrize("unit", ['"10nW"', '"1nJ"', '"1fW"'])
def test_unknown_power_unit_fails(build, capsys, unit):
    edit_library(build, '"1nW"', unit)
    message = fails(capsys, replay.written_states, DLCLKP, CORNER, 25.0, "tt")
    assert "unknown leakage_power_unit" in message


def test_missing_power_unit_fails(build, capsys):
    edit_library(build, 'leakage_power_unit : "1nW";', "")
    message = fails(capsys, replay.written_states, DLCLKP, CORNER, 25.0, "tt")
    assert "leakage_power_unit" in message


def test_missing_table_fails(build, capsys):
    (build / "build" / "leakage" / "tt" / "dfrtp_4.csv").unlink()
    message = fails(capsys, replay.written_states, DFRTP, CORNER, 25.0, "tt")
    assert "build/leakage/tt/dfrtp_4.csv is missing" in message


def test_state_missing_from_table_fails(build, capsys):
    missing_state_fails(capsys, DFRTP, CORNER, 25.0, "RESET_B&CLK&!D&Q")


def test_temperature_missing_from_table_fails(build, capsys):
    library_at_125(build)
    missing_state_fails(capsys, DFRTP, "tt_125C_1v80", 125.0, "RESET_B&!CLK&D&Q")


# Replay state table against the when strings

def kit_ports(cell):
    from jolk import kit
    ports, _ = replay.subcircuit(kit.cell_spice(), cell)
    return ports


def loop_states(cell):
    from jolk import states
    return {state.when for state in states.states(cell)}


def edited_states(cell, when, inputs=None, held=None):
    """A copy of the cell's replay table with one state's inputs or held outputs replaced."""
    table = []
    for entry in replay.STATES[cell]:
        if entry[0] == when:
            entry = (when, {**entry[1], **(inputs or {})}, {**entry[2], **(held or {})})
        table.append(entry)
    return table


@pytest.mark.parametrize("cell", CELLS)
def test_table_matches_when_strings(cell):
    whens = loop_states(cell)
    print(f"{cell}: {len(replay.STATES[cell])} listed, {len(whens)} in the loop's state table")
    replay.check_states(cell, kit_ports(cell), replay.STATES[cell], whens)


@pytest.mark.parametrize("cell", CELLS)
def test_outputs_are_the_cell_functions(cell):
    from jolk import states
    outputs = states.function(cell).outputs
    print(f"{cell}: replay holds {replay.OUTPUTS[cell]}, the cell function gives {outputs}")
    assert sorted(replay.OUTPUTS[cell]) == sorted(outputs)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("dc", [False, True])
def test_deck_sources_match_when_strings(cell, dc):
    lines = replay.copies(cell, kit_ports(cell), 1.8, dc=dc)
    replay.check_sources(cell, lines, 1.8)


@pytest.mark.parametrize("when, inputs, held, message", [
    ("RESET_B&!CLK&D&!Q", {"RESET_B": [(0, 2)]}, None, "RESET_B is driven to level 2, not 0 or 1"),
    ("RESET_B&!CLK&D&!Q", {"RESET_B": [(0, -1), (1, 1)]}, None, "RESET_B is driven to level -1"),
    ("RESET_B&!CLK&D&!Q", {"D": [(0, 0), (8, 1.0)]}, None, "D is driven to level 1.0"),
    ("RESET_B&!CLK&D&!Q", {"D": [(0, 1), (8, 0)]}, None, "D ends at 0, but the state has 1"),
    ("RESET_B&CLK&!D&Q", {"CLK": [(0, 0), (2, 1), (6, 0)]}, None, "CLK ends at 0, but the state has 1"),
    ("RESET_B&CLK&!D&Q", None, {"Q": 0}, "Q is held at 0, but the state has 1"),
    ("RESET_B&CLK&!D&Q", None, {"Q": 2}, "Q is held at level 2"),
    ("RESET_B&CLK&!D&Q", {"D": [(1, 1), (8, 0)]}, None, "D has no level at 0 ns"),
    ("RESET_B&CLK&!D&Q", {"D": [(0, 1), (8, 1), (4, 0)]}, None, "are not in order"),
    ("RESET_B&CLK&!D&Q", {"D": [(0, 1), (12, 0)]}, None, "are not in order before 12 ns"),
    ("RESET_B&CLK&!D&Q", {"Q": [(0, 1)]}, None, "are not the pins"),
])
def test_table_fault_fails(capsys, when, inputs, held, message):
    table = edited_states(DFRTP, when, inputs, held)
    error = fails(capsys, replay.check_states, DFRTP, kit_ports(DFRTP), table, loop_states(DFRTP))
    assert message in error


def test_undriven_input_fails(capsys):
    table = [(when, {pin: steps for pin, steps in inputs.items() if pin != "GATE"}, held)
             for when, inputs, held in replay.STATES[DLCLKP]]
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, loop_states(DLCLKP))
    assert "are not the pins" in error


def test_state_listed_twice_fails(capsys):
    table = replay.STATES[DLCLKP] + [replay.STATES[DLCLKP][2]]
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, loop_states(DLCLKP))
    assert "CLK&!GATE&!GCLK listed more than once" in error


def test_written_state_not_listed_fails(capsys):
    table = [entry for entry in replay.STATES[DLCLKP] if entry[0] != "CLK&GATE&GCLK"]
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, loop_states(DLCLKP))
    assert "written states not listed: ['CLK&GATE&GCLK']" in error


def test_listed_state_not_written_fails(capsys):
    whens = loop_states(DLCLKP) - {"!CLK&GATE&!GCLK"}
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), replay.STATES[DLCLKP], whens)
    assert "listed states not written: ['!CLK&GATE&!GCLK']" in error


@pytest.mark.parametrize("when", ["!!CLK&GATE&GCLK", "CLK&GATE&GCLK&", "CLK&CLK&GCLK"])
def test_garbled_when_fails(capsys, when):
    table = [(when, {"CLK": [(0, 1)], "GATE": [(0, 1)]}, {"GCLK": 1})]
    fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, {when})


# Deck sources against the when strings

def dc_lines():
    return replay.copies(DLCLKP, kit_ports(DLCLKP), 1.8, dc=True)


def replaced(lines, old, new):
    assert old in lines, old
    return [new if line == old else line for line in lines]


@pytest.mark.parametrize("old, new, message", [
    ("vGATE_1 GATE_1 0 1.8", "vGATE_1 GATE_1 0 3.6", "GATE is driven to [3.6] V"),
    ("vGATE_1 GATE_1 0 1.8", "vGATE_1 GATE_1 0 0", "GATE ends at 0 V, not 1.8 V"),
    ("vVPB_3 VPB_3 0 1.8", "vVPB_3 VPB_3 0 0", "VPB ends at 0 V, not 1.8 V"),
    ("vCLK_4 CLK_4 0 1.8", "vCLK_4 CLK_4 0 1.8V", "cannot read the source line"),
    ("vCLK_4 CLK_4 0 1.8", "vCLK_4 CLK_5 0 1.8", "drives another net"),
    ("vCLK_4 CLK_4 0 1.8", "vCLK_4 CLK_4 VGND_4 1.8", "cannot read the source line"),
    ("vGATE_1 GATE_1 0 1.8", "* no GATE source", "!CLK&GATE&!GCLK: no source for GATE"),
])
def test_deck_source_fault_fails(capsys, old, new, message):
    error = fails(capsys, replay.check_sources, DLCLKP, replaced(dc_lines(), old, new), 1.8)
    assert message in error


def test_extra_source_fails(capsys):
    error = fails(capsys, replay.check_sources, DLCLKP, dc_lines() + ["vGATE_9 GATE_9 0 0"], 1.8)
    assert "sources of no state" in error


def test_transient_source_between_rails_fails(capsys):
    lines = replay.copies(DFRTP, kit_ports(DFRTP), 1.8, dc=False)
    index = [entry[0] for entry in replay.STATES[DFRTP]].index("RESET_B&!CLK&!D&Q")
    old = next(line for line in lines if line.startswith(f"vCLK_{index} "))
    # start the clock at 1.0 V, so it swings between 1.0 and 1.8 V and ends at the state's level
    new = old.replace("pwl(0 0 2n 0 ", "pwl(0 1 2n 1 ")
    assert new != old
    error = fails(capsys, replay.check_sources, DFRTP, replaced(lines, old, new), 1.8)
    assert "CLK is driven to [1.0" in error


# Bench refuses a wrong table before simulating

def bench_environment(tmp_path, monkeypatch, build, cell=DFRTP, power=None):
    from jolk import kit
    (tmp_path / "header.sp").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(kit.cell_spice()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")

    # Write every state at 25 C, where the small library leaves the cell out
    from jolk import states
    rows = ["cell,corner,when,pattern,temp_C,power_W"]
    for index, state in enumerate(states.states(cell)):
        pattern = ";".join(f"{name}={level}" for name, level in state.stored.items())
        value = power[state.when] if power else (20 + index) * 1e-12
        rows.append(f"{cell},tt,{state.when},{pattern},25,{value:.6e}")
    table = build / "build" / "leakage" / "tt" / f"{cell.split('__')[-1]}.csv"
    table.write_text("\n".join(rows) + "\n")

    simulated = []

    def no_simulation(deck, folder, name, strict):
        simulated.append(name)
        raise RuntimeError("reached ngspice")

    monkeypatch.setattr(replay, "ngspice", no_simulation)
    monkeypatch.setattr(sys, "argv", ["replay.py", cell])
    return simulated


@pytest.mark.parametrize("cell", [DFRTP] + ADDED)
def test_bench_reaches_ngspice_with_good_table(build, tmp_path, monkeypatch, cell):
    simulated = bench_environment(tmp_path, monkeypatch, build, cell)
    with pytest.raises(RuntimeError, match="reached ngspice"):
        replay.main()
    assert simulated == ["transient"]


def test_bench_refuses_state_at_twice_supply(build, tmp_path, monkeypatch, capsys):
    simulated = bench_environment(tmp_path, monkeypatch, build)
    monkeypatch.setitem(replay.STATES, DFRTP, edited_states(DFRTP, "RESET_B&!CLK&D&!Q", {"RESET_B": [(0, 2)]}))
    error = fails(capsys, replay.main)
    assert "RESET_B is driven to level 2" in error
    assert simulated == []


def test_bench_refuses_missing_written_state(build, tmp_path, monkeypatch, capsys):
    simulated = bench_environment(tmp_path, monkeypatch, build)
    table = [entry for entry in replay.STATES[DFRTP] if entry[0] != "RESET_B&CLK&D&Q"]
    monkeypatch.setitem(replay.STATES, DFRTP, table)
    error = fails(capsys, replay.main)
    assert "written states not listed: ['RESET_B&CLK&D&Q']" in error
    assert simulated == []


# State table faults past each limit

def test_when_pins_short_of_cell_ports_fail(capsys):
    # the state names and drives only the inputs, so the output is missing on both sides
    table = [("CLK&GATE", {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 1)]}, {})]
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, {"CLK&GATE"})
    assert "are not the pins" in error


@pytest.mark.parametrize("steps, message", [
    ([], "CLK has no level at 0 ns"),
    ([(-1, 0), (2, 1)], "CLK has no level at 0 ns"),
    ([(0, 0), (2, 1), (2, 1)], "are not in order"),
    ([(0, 0), (11.95, 1)], "are not in order before 12 ns"),
    ([(0, 0), (11.96, 1)], "are not in order before 12 ns"),
])
def test_clock_step_fault_fails(capsys, steps, message):
    table = edited_states(DLCLKP, "CLK&GATE&GCLK", {"CLK": steps})
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, loop_states(DLCLKP))
    assert message in error


def test_last_step_just_before_stop_passes():
    # the edge ends at 11.95 ns, inside the 12 ns transient
    table = edited_states(DLCLKP, "CLK&GATE&GCLK", {"CLK": [(0, 0), (11.9, 1)]})
    print(f"CLK steps {dict(table[-1][1])['CLK']}")
    replay.check_states(DLCLKP, kit_ports(DLCLKP), table, loop_states(DLCLKP))


@pytest.mark.parametrize("level", [True, 1.0])
def test_held_level_not_an_integer_fails(capsys, level):
    table = edited_states(DFRTP, "RESET_B&CLK&!D&Q", held={"Q": level})
    error = fails(capsys, replay.check_states, DFRTP, kit_ports(DFRTP), table, loop_states(DFRTP))
    assert f"Q is held at level {level!r}" in error


@pytest.mark.parametrize("when, clk, gate, gclk", [
    ("!!CLK&GATE&!GCLK", 0, 1, 0),
    ("CLK&GATE&GCLK+", 1, 1, 1),
    ("CLK&!CLK&GATE&!GCLK", 0, 1, 0),
])
def test_garbled_when_read_loosely_fails(capsys, when, clk, gate, gclk):
    # the table agrees with a loose reading of the string, so only the reader can refuse it
    table = [(when, {"CLK": [(0, clk)], "GATE": [(0, gate)]}, {"GCLK": gclk})]
    error = fails(capsys, replay.check_states, DLCLKP, kit_ports(DLCLKP), table, {when})
    assert "cannot read the literal" in error or "appears twice" in error


def test_output_driven_and_input_held_fails(capsys):
    # Q gets the source and D is left floating, yet every pin of the state is named once
    table = [(when, inputs, held) if when != "RESET_B&CLK&D&Q" else
             (when, {"RESET_B": [(0, 1)], "CLK": [(0, 0), (2, 1)], "Q": [(0, 1)]}, {"D": 1})
             for when, inputs, held in replay.STATES[DFRTP]]
    error = fails(capsys, replay.check_states, DFRTP, kit_ports(DFRTP), table, loop_states(DFRTP))
    assert "D" in error and "Q" in error


# Deck source faults past each limit

def test_source_named_for_another_pin_fails(capsys):
    lines = replaced(dc_lines(), "vCLK_4 CLK_4 0 1.8", "vCLK_4 GATE_4 0 1.8")
    error = fails(capsys, replay.check_sources, DLCLKP, lines, 1.8)
    assert "drives another net" in error


def test_transient_source_one_millivolt_off_rail_fails(capsys):
    lines = replay.copies(DLCLKP, kit_ports(DLCLKP), 1.8, dc=False)
    old = "vCLK_2 CLK_2 0 pwl(0 0 2n 0 2.05n 1.8)"
    new = "vCLK_2 CLK_2 0 pwl(0 0.001 2n 0.001 2.05n 1.8)"
    error = fails(capsys, replay.check_sources, DLCLKP, replaced(lines, old, new), 1.8)
    assert "CLK is driven to [0.001" in error


def test_source_written_twice_fails(capsys):
    # a first GATE source at the wrong level, then the right one under the same name
    lines = dc_lines()
    at = lines.index("vGATE_1 GATE_1 0 1.8")
    lines = lines[:at] + ["vGATE_1 GATE_1 0 0"] + lines[at:]
    error = fails(capsys, replay.check_sources, DLCLKP, lines, 1.8)
    assert "GATE" in error


# Written values past each limit

def test_library_state_twice_fails(build, capsys):
    edit_library(build, 'when : "!CLK&GATE&!GCLK";', 'when : "CLK&GATE&GCLK";')
    message = fails(capsys, replay.written_states, DLCLKP, CORNER, 25.0, "tt")
    assert f"{DLCLKP} has CLK&GATE&GCLK twice" in message


def test_table_state_twice_fails(build, capsys):
    path = build / "build" / "leakage" / "tt" / "dfrtp_4.csv"
    row = next(line for line in path.read_text().splitlines() if ",RESET_B&CLK&D&Q,IQ=1,25," in line)
    path.write_text(path.read_text() + row.replace("2.500000e-11", "9.000000e-11") + "\n")
    message = fails(capsys, replay.written_states, DFRTP, CORNER, 25.0, "tt")
    assert "RESET_B&CLK&D&Q twice at 25 C" in message


@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9), ("1uW", 1e-6), ("1mW", 1e-3)])
def test_written_in_each_unit(build, unit, scale):
    edit_library(build, '"1nW"', f'"{unit}"')
    value, _ = written(DLCLKP, "CLK&GATE&GCLK", CORNER, 25.0, "tt")
    print(f"7.5e-3 {unit}: {value:.4e} W")
    assert value == pytest.approx(7.5e-3 * scale, rel=1e-12)


def test_written_from_named_cell_not_its_sibling(build):
    # a dlclkp_1 group ahead of dlclkp_2 with other values
    sibling = ('    cell ("sky130_fd_sc_hd__dlclkp_1") {\n        leakage_power () {\n'
               '            when : "CLK&GATE&GCLK";\n            value : 9.000000e-03;\n        }\n    }\n')
    opening = '    cell ("sky130_fd_sc_hd__dlclkp_2") {'
    edit_library(build, opening, sibling + opening)
    value, _ = written(DLCLKP, "CLK&GATE&GCLK", CORNER, 25.0, "tt")
    print(f"{DLCLKP} CLK&GATE&GCLK: {value:.4e} W")
    assert value == pytest.approx(7.5e-12, rel=1e-12)


# Bench refuses a wrong deck before simulating it

def nwell_grounded(monkeypatch, in_dc_deck):
    """Tie the first copy's nwell to ground in the transient or the operating-point deck."""
    original = replay.copies

    def copies(cell, ports, vdd, dc, rows=None):
        lines = original(cell, ports, vdd, dc=dc, rows=rows)
        if dc != in_dc_deck:
            return lines
        return [line.replace("vVPB_0 VPB_0 0 1.8", "vVPB_0 VPB_0 0 0") for line in lines]

    monkeypatch.setattr(replay, "copies", copies)


def test_bench_refuses_wrong_transient_deck(build, tmp_path, monkeypatch, capsys):
    simulated = bench_environment(tmp_path, monkeypatch, build)
    nwell_grounded(monkeypatch, in_dc_deck=False)
    error = fails(capsys, replay.main)
    assert "VPB ends at 0 V, not 1.8 V" in error
    assert simulated == []


def test_bench_refuses_wrong_operating_point_deck(build, tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, build)
    simulated = []

    # Answer the transient with 0 V on every probe
    def transient_only(deck, folder, name, strict):
        simulated.append(name)
        if name != "transient":
            raise RuntimeError("reached the operating point")
        probes = [line.removeprefix("print ") for line in deck.splitlines() if line.startswith("print ")]
        return "\n".join(f"{probe} = 0.0" for probe in probes) + "\n"

    monkeypatch.setattr(replay, "ngspice", transient_only)
    nwell_grounded(monkeypatch, in_dc_deck=True)
    error = fails(capsys, replay.main)
    assert "VPB ends at 0 V, not 1.8 V" in error
    assert simulated == ["transient"]


# Added cells against their Liberty functions

def every_combination(pins):
    return {"&".join(pin if level else "!" + pin for pin, level in zip(pins, levels))
            for levels in itertools.product((0, 1), repeat=len(pins))}


# Flops reach every combination, and an open latch holds its input
INDEPENDENT = {
    SDFXTP: every_combination(["CLK", "D", "SCD", "SCE", "Q"]),
    EDFXTP: every_combination(["CLK", "D", "DE", "Q"]),
    DLXTN: {"!D&!GATE_N&!Q", "D&!GATE_N&Q", "!D&GATE_N&!Q", "!D&GATE_N&Q", "D&GATE_N&!Q", "D&GATE_N&Q"},
    SDLCLKP: {"!CLK&!GATE&!GCLK&!SCE", "!CLK&!GATE&!GCLK&SCE", "!CLK&GATE&!GCLK&!SCE", "!CLK&GATE&!GCLK&SCE"}
    | {"CLK&" + when for when in every_combination(["GATE", "GCLK", "SCE"])},
}


@pytest.mark.parametrize("cell, count", [(SDFXTP, 32), (EDFXTP, 16), (DLXTN, 6), (SDLCLKP, 12)])
def test_added_table_matches_independent_states(cell, count):
    print(f"{cell}: {len(replay.STATES[cell])} listed, {len(INDEPENDENT[cell])} worked out")
    assert len(INDEPENDENT[cell]) == count
    replay.check_states(cell, kit_ports(cell), replay.STATES[cell], INDEPENDENT[cell])


@pytest.mark.parametrize("cell", ADDED)
def test_independent_states_are_the_loops(cell):
    assert INDEPENDENT[cell] == loop_states(cell)


@pytest.mark.parametrize("cell, when, inputs, held", [
    (SDFXTP, "!CLK&D&!SCD&SCE&Q",
     {"CLK": [(0, 0), (2, 1), (6, 0)], "D": [(0, 1)], "SCD": [(0, 0)], "SCE": [(0, 0), (8, 1)]}, {"Q": 1}),
    (SDFXTP, "CLK&!D&SCD&!SCE&Q",
     {"CLK": [(0, 0), (2, 1)], "D": [(0, 1), (8, 0)], "SCD": [(0, 1)], "SCE": [(0, 0)]}, {"Q": 1}),
    (SDFXTP, "CLK&D&SCD&SCE&!Q",
     {"CLK": [(0, 0), (2, 1)], "D": [(0, 0), (8, 1)], "SCD": [(0, 1)], "SCE": [(0, 0), (8, 1)]}, {"Q": 0}),
    (EDFXTP, "CLK&!D&!DE&Q",
     {"CLK": [(0, 0), (2, 1)], "D": [(0, 1), (8, 0)], "DE": [(0, 1), (8, 0)]}, {"Q": 1}),
    (EDFXTP, "!CLK&D&DE&!Q",
     {"CLK": [(0, 0), (2, 1), (6, 0)], "D": [(0, 0), (8, 1)], "DE": [(0, 1)]}, {"Q": 0}),
    (DLXTN, "!D&!GATE_N&!Q", {"D": [(0, 0)], "GATE_N": [(0, 0)]}, {"Q": 0}),
    (DLXTN, "D&GATE_N&!Q", {"D": [(0, 0), (4, 1)], "GATE_N": [(0, 0), (2, 1)]}, {"Q": 0}),
    (SDLCLKP, "!CLK&!GATE&!GCLK&SCE", {"CLK": [(0, 0)], "GATE": [(0, 0)], "SCE": [(0, 1)]}, {"GCLK": 0}),
    (SDLCLKP, "CLK&!GATE&GCLK&SCE",
     {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 1), (4, 0)], "SCE": [(0, 0), (4, 1)]}, {"GCLK": 1}),
    (SDLCLKP, "CLK&GATE&!GCLK&SCE",
     {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 0), (4, 1)], "SCE": [(0, 0), (4, 1)]}, {"GCLK": 0}),
])
def test_pinned_rows(cell, when, inputs, held):
    rows = [entry for entry in replay.STATES[cell] if entry[0] == when]
    print(f"{cell} {when}: {rows}")
    assert rows == [(when, inputs, held)]


# Logic of the cells, to follow each row's steps without ngspice

def level_at(steps, time):
    return [level for step, level in steps if step <= time][-1]


def stored_after(cell, inputs):
    """The stored value that a row's steps leave, or None where no edge or open latch wrote it or a data
    pin moves with the edge that closes the cell."""
    times = sorted({time for steps in inputs.values() for time, _ in steps})
    stored = None
    before = {pin: steps[0][1] for pin, steps in inputs.items()}
    for time in times:
        now = {pin: level_at(steps, time) for pin, steps in inputs.items()}
        moved = {pin for pin in now if now[pin] != before[pin]}
        if cell in (SDFXTP, EDFXTP, DFRTP):
            if "CLK" in moved and now["CLK"] == 1:
                if moved - {"CLK"}:
                    return None
                if cell == SDFXTP:
                    stored = before["SCD"] if before["SCE"] else before["D"]
                elif cell == EDFXTP:
                    stored = before["D"] if before["DE"] else stored
                elif before["RESET_B"]:
                    stored = before["D"]
            if cell == DFRTP and now["RESET_B"] == 0:
                stored = 0
        else:
            enable = {DLXTN: ("GATE_N", 0), DLCLKP: ("CLK", 0), SDLCLKP: ("CLK", 0)}[cell]
            data = {DLXTN: ("D",), DLCLKP: ("GATE",), SDLCLKP: ("GATE", "SCE")}[cell]
            if enable[0] in moved and now[enable[0]] != enable[1] and moved - {enable[0]}:
                return None
            if now[enable[0]] == enable[1]:
                stored = max(now[pin] for pin in data)
        before = now
    return stored


def output_after(cell, inputs):
    stored = stored_after(cell, inputs)
    if stored is None:
        return None
    if cell in (DLCLKP, SDLCLKP):
        return {"GCLK": inputs["CLK"][-1][1] & stored}
    return {"Q": stored}


@pytest.mark.parametrize("cell", CELLS)
def test_every_row_writes_its_held_output(cell):
    for when, inputs, held in replay.STATES[cell]:
        print(f"{cell} {when}: {output_after(cell, inputs)}")
        assert output_after(cell, inputs) == held, when


@pytest.mark.parametrize("cell, inputs, expected", [
    # no clock edge, so nothing writes the flop
    (SDFXTP, {"CLK": [(0, 1)], "D": [(0, 1)], "SCD": [(0, 1)], "SCE": [(0, 0)]}, None),
    # scan enabled while the clock rises, so SCD is written and not D
    (SDFXTP, {"CLK": [(0, 0), (2, 1)], "D": [(0, 1)], "SCD": [(0, 0)], "SCE": [(0, 1)]}, {"Q": 0}),
    # enable low at the edge, so the flop keeps its unknown value
    (EDFXTP, {"CLK": [(0, 0), (2, 1)], "D": [(0, 1)], "DE": [(0, 0)]}, None),
    # D moves with the closing edge of the latch
    (DLXTN, {"D": [(0, 1), (2, 0)], "GATE_N": [(0, 0), (2, 1)]}, None),
    # SCE alone opens the gate while the clock is low
    (SDLCLKP, {"CLK": [(0, 0), (2, 1)], "GATE": [(0, 0)], "SCE": [(0, 1), (4, 0)]}, {"GCLK": 1}),
])
def test_logic_follows_a_wrong_sequence(cell, inputs, expected):
    assert output_after(cell, inputs) == expected


# Added cells' wrong rows

def renamed(cell, old, new, inputs=None, held=None):
    table = []
    for when, row_inputs, row_held in replay.STATES[cell]:
        if when == old:
            when, row_inputs, row_held = new, inputs or row_inputs, held or row_held
        table.append((when, row_inputs, row_held))
    return table


@pytest.mark.parametrize("cell, table, message", [
    (SDFXTP, lambda: edited_states(SDFXTP, "!CLK&D&!SCD&SCE&Q", {"SCE": [(0, 0)]}),
     "!CLK&D&!SCD&SCE&Q: SCE ends at 0, but the state has 1"),
    (SDFXTP, lambda: edited_states(SDFXTP, "CLK&D&SCD&SCE&!Q", held={"Q": 1}),
     "CLK&D&SCD&SCE&!Q: Q is held at 1, but the state has 0"),
    (EDFXTP, lambda: [(when, {pin: steps for pin, steps in inputs.items() if pin != "DE"}, held)
                      for when, inputs, held in replay.STATES[EDFXTP]], "are not the pins"),
    (EDFXTP, lambda: edited_states(EDFXTP, "CLK&!D&!DE&Q", {"CLK": [(0, 0), (2, 1), (6, 0)]}),
     "CLK&!D&!DE&Q: CLK ends at 0, but the state has 1"),
    # Q differs from D while the latch is open, which the function never reaches
    (DLXTN, lambda: renamed(DLXTN, "D&!GATE_N&Q", "!D&!GATE_N&Q", {"D": [(0, 0)], "GATE_N": [(0, 0)]}),
     "written states not listed: ['D&!GATE_N&Q'], listed states not written: ['!D&!GATE_N&Q']"),
    # GCLK placed last, as a port list would have it, and not between GATE and SCE
    (SDLCLKP, lambda: renamed(SDLCLKP, "CLK&GATE&GCLK&SCE", "CLK&GATE&SCE&GCLK"),
     "listed states not written: ['CLK&GATE&SCE&GCLK']"),
    (SDLCLKP, lambda: replay.STATES[SDLCLKP] + [replay.STATES[SDLCLKP][7]],
     "CLK&!GATE&GCLK&SCE listed more than once"),
])
def test_added_wrong_row_fails(capsys, cell, table, message):
    error = fails(capsys, replay.check_states, cell, kit_ports(cell), table(), INDEPENDENT[cell])
    assert message in error


def test_bench_refuses_added_cell_with_a_state_short(build, tmp_path, monkeypatch, capsys):
    simulated = bench_environment(tmp_path, monkeypatch, build, SDLCLKP)
    table = [entry for entry in replay.STATES[SDLCLKP] if entry[0] != "!CLK&GATE&!GCLK&SCE"]
    monkeypatch.setitem(replay.STATES, SDLCLKP, table)
    error = fails(capsys, replay.main)
    assert "written states not listed: ['!CLK&GATE&!GCLK&SCE']" in error
    assert simulated == []


# Bench verdict from answered runs

def answered(monkeypatch, cell, direct, outputs=None, rows=None, vdd=1.8):
    """Answer the transient with 0 V on every probe and the operating point with each state's direct power
    on VPWR and its held outputs at their levels, or at the volts given by state index."""
    rows = replay.STATES[cell] if rows is None else rows
    decks = []

    def ngspice(deck, folder, name, strict):
        decks.append((name, deck))
        lines = []
        for line in deck.splitlines():
            if not line.startswith("print "):
                continue
            probe = line.removeprefix("print ")
            value = 0.0
            current = re.fullmatch(r"i\(vVPWR_(\d+)\)", probe)
            voltage = re.fullmatch(r"v\((\w+)_(\d+)\)", probe)
            if name == "point" and current:
                value = -direct[int(current.group(1))] / vdd
            elif name == "point" and voltage:
                index = int(voltage.group(2))
                level = rows[index][2][voltage.group(1)]
                value = (outputs or {}).get(index, vdd * level)
            lines.append(f"{probe} = {value:.9e}")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(replay, "ngspice", ngspice)
    return decks


def dlxtn_power(first, last):
    """Written power of dlxtn_1, 100 pW in every state except the first and last listed."""
    whens = [entry[0] for entry in replay.STATES[DLXTN]]
    power = {when: 100e-12 for when in whens}
    power[whens[0]], power[whens[-1]] = first, last
    return power


@pytest.mark.parametrize("first, last, worst", [
    (101e-12, 104e-12, 2.0),
    (104e-12, 101e-12, 2.0),
    (98e-12, 100.5e-12, 1.0),
])
def test_bench_reports_the_worst_state(build, tmp_path, monkeypatch, capsys, first, last, worst):
    bench_environment(tmp_path, monkeypatch, build, DLXTN, dlxtn_power(first, last))
    answered(monkeypatch, DLXTN, [100e-12] * len(replay.STATES[DLXTN]))
    replay.main()
    printed = capsys.readouterr().out
    print(printed)
    assert f"worst_excess = {worst:.4f}" in printed
    assert printed.count("excess = ") == len(replay.STATES[DLXTN]) + 1


@pytest.mark.parametrize("volts, passes", [(1.8 - 0.179, True), (1.8 - 0.181, False), (0.179, False)])
def test_held_output_just_inside_and_past_the_limit(build, tmp_path, monkeypatch, capsys, volts, passes):
    # the last dlxtn_1 row holds Q high
    count = len(replay.STATES[DLXTN])
    bench_environment(tmp_path, monkeypatch, build, DLXTN, dlxtn_power(100e-12, 100e-12))
    answered(monkeypatch, DLXTN, [100e-12] * count, {count - 1: volts})
    if passes:
        replay.main()
        assert "worst_excess = 0.0000" in capsys.readouterr().out
    else:
        error = fails(capsys, replay.main)
        assert "D&GATE_N&Q: Q is" in error and "not the state's level" in error


# Lowest and highest written state

FF_CORNER = "ff_025C_1v95"


@pytest.mark.parametrize("powers, lowest, highest", [
    ({"A": 10e-12, "B": 20e-12}, "A", "B"),
    ({"B": 20e-12, "A": 10e-12}, "A", "B"),
    ({"A": 20e-12, "B": 10e-12}, "B", "A"),
    ({"B": 10e-12, "A": 20e-12}, "B", "A"),
], ids=["ordered", "reversed", "swapped", "swapped-reversed"])
def test_extremes_of_unequal_powers(powers, lowest, highest):
    chosen = replay.extremes(powers, 1.95)
    print(f"{powers}: {chosen}")
    assert chosen == [("lowest", lowest, []), ("highest", highest, [])]


@pytest.mark.parametrize("powers, lowest, highest", [
    # equal powers: the tie names the states by name
    ({"B": 100e-12, "A": 100e-12, "C": 300e-12}, ("A", ["B"]), ("C", [])),
    # unequal within 2%: the tie names the least first, whatever its name
    ({"X": 101.5e-12, "Y": 100e-12, "Z": 300e-12}, ("Y", ["X"]), ("Z", [])),
    ({"X": 100e-12, "Y": 101.5e-12, "Z": 300e-12}, ("X", ["Y"]), ("Z", [])),
    ({"A": 10e-12, "X": 298.5e-12, "Y": 300e-12}, ("A", []), ("Y", ["X"])),
    ({"A": 10e-12, "X": 300e-12, "Y": 298.5e-12}, ("A", []), ("X", ["Y"])),
])
def test_extremes_of_a_tie_take_the_first_named(powers, lowest, highest):
    chosen = replay.extremes(powers, 1.95)
    print(f"{powers}: {chosen}")
    assert chosen == [("lowest", *lowest), ("highest", *highest)]


@pytest.mark.parametrize("second_pw, vdd, tied", [
    # 2% of 102 pW is 2.04 pW, above the 1.95 pW floor
    (102.0, 1.95, True), (102.05, 1.95, False),
    # 2% of about 11.6 pW is below the floor of 1 pA at 1.6 V
    (11.59, 1.6, True), (11.61, 1.6, False),
])
def test_extremes_tie_limit(second_pw, vdd, tied):
    least = 100.0 if second_pw > 50 else 10.0
    powers = {"B": second_pw * 1e-12, "A": least * 1e-12, "C": 900e-12}
    chosen = replay.extremes(powers, vdd)
    print(f"{least} pW and {second_pw} pW at {vdd} V: {chosen}")
    assert chosen[0] == ("lowest", "A", ["B"] if tied else [])


@pytest.mark.parametrize("powers", [{"A": 50e-12}, {"B": 50e-12, "A": 50e-12}])
def test_one_state_both_lowest_and_highest_runs_once(powers):
    chosen = replay.extremes(powers, 1.95)
    print(f"{powers}: {chosen}")
    assert [(label, when) for label, when, _ in chosen] == [("lowest and highest", "A")]


@pytest.mark.parametrize("powers, message", [
    ({"A": -1e-12, "B": 20e-12}, "not a finite value of zero or more"),
    ({"A": float("nan"), "B": 20e-12}, "not a finite value of zero or more"),
    ({}, "holds no states"),
])
def test_extremes_of_a_garbled_table_fail(capsys, powers, message):
    assert message in fails(capsys, replay.extremes, powers, 1.95)


def written_library(folder, corner, cells):
    """A small library at a corner, cells giving each cell's power in watts by when string."""
    lines = [f'library ("jolk__{corner}") {{', '    leakage_power_unit : "1nW";']
    for cell, powers in cells.items():
        lines.append(f'    cell ("{cell}") {{')
        for when, watts in powers.items():
            lines += ["        leakage_power () {", f'            when : "{when}";', f"            value : {watts * 1e9:.6e};",
                      '            related_pg_pin : "VPWR";', "        }"]
        lines.append("    }")
    path = folder / "build" / "lib" / f"jolk__{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return path


def extremes_environment(tmp_path, monkeypatch, cell, powers):
    from jolk import kit
    written_library(tmp_path, FF_CORNER, {cell: powers})
    (tmp_path / "header.sp").write_text("* header\n")
    for name, value in {"DIR": tmp_path, "HEADER": tmp_path / "header.sp", "NETLIST": kit.cell_spice(),
                        "VDD": "1.95", "TEMP": "25", "CORNER": FF_CORNER, "PROCESS": "ff"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(sys, "argv", ["replay.py", cell, "--extremes"])
    monkeypatch.chdir(tmp_path)


@pytest.mark.parametrize("low_at, high_at", [(1, 4), (4, 1)])
def test_bench_runs_only_the_extremes(tmp_path, monkeypatch, capsys, low_at, high_at):
    whens = [entry[0] for entry in replay.STATES[DLXTN]]
    powers = {when: 100e-12 for when in whens}
    powers[whens[low_at]], powers[whens[high_at]] = 50e-12, 150e-12
    extremes_environment(tmp_path, monkeypatch, DLXTN, powers)
    rows = [replay.STATES[DLXTN][low_at], replay.STATES[DLXTN][high_at]]
    decks = answered(monkeypatch, DLXTN, [51e-12, 145e-12], rows=rows, vdd=1.95)
    replay.main()
    out = capsys.readouterr().out
    print(out)

    # 1 pW from 51 pW is within max(1.02, 1.95) pW; 5 pW from 145 pW is 5 / 2.9 = 1.7241 of the bound
    assert f"replay: lowest written state of {DLXTN} at {FF_CORNER} (jolk__{FF_CORNER}.lib): " \
           f"{whens[low_at]}, 50.0000 pW" in out
    assert f"replay: highest written state of {DLXTN} at {FF_CORNER} (jolk__{FF_CORNER}.lib): " \
           f"{whens[high_at]}, 150.0000 pW" in out
    assert f"replay: lowest {whens[low_at]} at {FF_CORNER}: direct 51.0000 pW, written 50.0000 pW" in out
    assert f"replay: highest {whens[high_at]} at {FF_CORNER}: direct 145.0000 pW, written 150.0000 pW" in out
    assert re.findall(r"^excess = (\S+)$", out, re.M) == [f"{1 / 1.95:.4f}", f"{5 / 2.9:.4f}"]
    assert out.splitlines()[-1] == f"worst_excess = {5 / 2.9:.4f}"

    # Two copies in each deck, the lowest state first
    assert [name for name, _ in decks] == ["transient", "point"]
    for _, deck in decks:
        assert re.findall(r"^x(\d+) ", deck, re.M) == ["0", "1"]
    point = decks[1][1]
    for index, row in enumerate(rows):
        for pin, steps in row[1].items():
            assert f"v{pin}_{index} {pin}_{index} 0 {1.95 * steps[-1][1]:g}" in point


def test_bench_extremes_keep_the_whole_list_check(tmp_path, monkeypatch, capsys):
    whens = [entry[0] for entry in replay.STATES[DLXTN]]
    extremes_environment(tmp_path, monkeypatch, DLXTN, {when: 100e-12 for when in whens[1:]})
    decks = answered(monkeypatch, DLXTN, [])
    error = fails(capsys, replay.main)
    assert f"listed states not written: ['{whens[0]}']" in error
    assert decks == []


def test_bench_extremes_missing_library_fails(tmp_path, monkeypatch, capsys):
    extremes_environment(tmp_path, monkeypatch, DLXTN, {})
    (tmp_path / "build" / "lib" / f"jolk__{FF_CORNER}.lib").unlink()
    decks = answered(monkeypatch, DLXTN, [])
    assert f"missing build/lib/jolk__{FF_CORNER}.lib" in fails(capsys, replay.main)
    assert decks == []


@pytest.mark.parametrize("garbled", ["1.0x-01", "1.0.0e-01", "nan", "inf", '"1.0e-01"', "abc"])
def test_bench_extremes_garbled_value_fails(tmp_path, monkeypatch, capsys, garbled):
    whens = [entry[0] for entry in replay.STATES[DLXTN]]
    extremes_environment(tmp_path, monkeypatch, DLXTN, {when: 100e-12 for when in whens})
    path = tmp_path / "build" / "lib" / f"jolk__{FF_CORNER}.lib"
    path.write_text(path.read_text().replace("1.000000e-01", garbled, 1))
    decks = answered(monkeypatch, DLXTN, [])
    error = fails(capsys, replay.main)
    assert f"{DLXTN} {whens[0]}: value" in error and "is not a finite number" in error
    assert decks == []


def test_garbled_table_value_fails(build, capsys):
    path = build / "build" / "leakage" / "tt" / "dfrtp_4.csv"
    path.write_text(path.read_text().replace("2.500000e-11\n", "2.5e-1x\n", 1))
    message = fails(capsys, replay.written_states, DFRTP, CORNER, 25.0, "tt")
    assert "dfrtp_4.csv: RESET_B&CLK&D&Q at 25 C: value '2.5e-1x' is not a finite number" in message


def test_unreadable_library_fails(build, capsys):
    edit_library(build, "    cell (", "    cell ((")
    assert "cannot read the library" in fails(capsys, replay.written_states, DLCLKP, CORNER, 25.0, "tt")


@pytest.mark.parametrize("option", ["--extreme", "--extremus", "--lowest"])
def test_unknown_option_fails(tmp_path, monkeypatch, capsys, option):
    # an abbreviation is refused too, so that a mistyped row cannot run every state
    extremes_environment(tmp_path, monkeypatch, DLXTN, {})
    monkeypatch.setattr(sys, "argv", ["replay.py", DLXTN, option])
    assert f"unrecognized arguments: {option}" in fails(capsys, replay.main)


# Lowest and highest written state of the macro

bank_spec = importlib.util.spec_from_file_location("replay_bank", REPO / "scripts" / "replay_bank.py")
replay_bank = importlib.util.module_from_spec(bank_spec)
bank_spec.loader.exec_module(replay_bank)
PLAYBACK_CASES = Path(__file__).resolve().parent / "cases" / "playback"


def bank_powers(changes=None):
    """Written power of the macro's 24 states, 200 pW and up, with the changes given in watts by when string."""
    from jolk import bank
    whens = [state.when for state in bank.bank_states() if state.written]
    powers = {when: (200 + index) * 1e-12 for index, when in enumerate(whens)}
    powers.update(changes or {})
    return powers


def bank_environment(tmp_path, monkeypatch, powers):
    written_library(tmp_path, FF_CORNER, {"jolk_regbank8": powers} if powers is not None else {})
    (tmp_path / "header.sp").write_text("* header\n")
    for name, value in {"DIR": tmp_path, "HEADER": tmp_path / "header.sp",
                        "NETLIST": PLAYBACK_CASES / "cells.spice", "VDD": "1.95", "TEMP": "25",
                        "CORNER": FF_CORNER, "PROCESS": "ff"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(sys, "argv", ["replay_bank.py"])
    monkeypatch.chdir(tmp_path)
    runs = []

    # Answer each run with the direct power given by the state's name, or else its written power
    def run_state(state, folder, header, cells, ports, nodes, vdd):
        runs.append(state)
        return {"lowest": 101e-12, "highest": 290e-12}.get(state.name, 0.0)

    monkeypatch.setattr(replay_bank, "run_state", run_state)
    return runs


def bank_when(clock, enable, reset_b, data, stored):
    from jolk import bank
    return bank.BankState(clock, enable, enable, reset_b, data, stored).when


LOW_WHEN = bank_when(1, 1, 1, 0, 1)
HIGH_WHEN = bank_when(0, 0, 0, 1, 0)


def test_bank_written_states_read():
    from jolk import bank
    assert LOW_WHEN == "CLK&EN&RESET_B&" + "&".join(f"!D{bit}" for bit in range(8)) + "&" \
        + "&".join(f"Q{bit}" for bit in range(8))
    assert len(bank_powers()) == 24 == sum(state.written for state in bank.bank_states())


@pytest.mark.parametrize("low, high", [(LOW_WHEN, HIGH_WHEN), (HIGH_WHEN, LOW_WHEN)])
def test_bank_bench_runs_the_extremes(tmp_path, monkeypatch, capsys, low, high):
    from jolk import bank
    runs = bank_environment(tmp_path, monkeypatch, bank_powers({low: 100e-12, high: 300e-12}))
    replay_bank.main()
    out = capsys.readouterr().out
    print(out)

    # Each chosen state is the uniform bank state of its when string, the lowest first
    assert [state.name for state in runs] == ["lowest", "highest"]
    for state, when in zip(runs, (low, high)):
        wanted = bank.state_of_when(when)
        assert (state.clock, state.enable, state.latch, state.reset_b) == \
            (wanted.clock, wanted.enable, wanted.latch, wanted.reset_b)
        assert state.data == (wanted.data,) * 8 and state.stored == (wanted.stored,) * 8

    # 1 pW from 101 pW is within max(2.02, 1.95) pW; 10 pW from 290 pW is 10 / 5.8 = 1.7241 of the bound
    assert f"replay: lowest written state of jolk_regbank8 at {FF_CORNER}, 25 C (jolk__{FF_CORNER}.lib): " \
           f"{low}, 100.0000 pW" in out
    assert f"replay: highest {bank.state_of_when(high).label} (" in out
    assert re.findall(r"^excess = (\S+)$", out, re.M) == [f"{1 / 2.02:.4f}", f"{10 / 5.8:.4f}"]
    assert out.splitlines()[-1] == f"worst_excess = {10 / 5.8:.4f}"


def test_bank_bench_tie_takes_the_least(tmp_path, monkeypatch, capsys):
    # 100 and 101.5 pW tie within 2%, and the least is named first although its string sorts later
    runs = bank_environment(tmp_path, monkeypatch, bank_powers({HIGH_WHEN: 101.5e-12, LOW_WHEN: 100e-12}))
    replay_bank.main()
    out = capsys.readouterr().out
    assert sorted([LOW_WHEN, HIGH_WHEN])[0] == HIGH_WHEN
    assert f"replay: lowest written state of jolk_regbank8 at {FF_CORNER}, 25 C (jolk__{FF_CORNER}.lib): " \
           f"{LOW_WHEN}, 100.0000 pW, tied with {HIGH_WHEN}" in out
    assert runs[0].stored == (1,) * 8


def test_bank_written_states_pass_the_playback_wave_check():
    import playback
    from jolk import bank
    for when in bank_powers():
        state = replay_bank.playback_state("state", bank.state_of_when(when))
        print(f"{when}: {state.pins}")
        playback.check_waves(state, playback.waves(state))


def edited_bank(tmp_path, old, new):
    path = tmp_path / "build" / "lib" / f"jolk__{FF_CORNER}.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("&D3&", "&!D3&", "D0 to D7 are not uniform"),
    (f'"{LOW_WHEN}"', f'"{LOW_WHEN.replace("CLK&EN&", "CLK&EN&M0&")}"', "unknown pin 'M0'"),
    (f'"{LOW_WHEN}"', f'"{LOW_WHEN.replace("CLK&EN&RESET_B&", "CLK&EN&!RESET_B&")}"', "is not reachable"),
    (f'"{LOW_WHEN}"', f'"{LOW_WHEN.replace("CLK&EN&", "EN&CLK&")}"', "listed states not written"),
    (f'"{LOW_WHEN}"', f'"{HIGH_WHEN}"', f"jolk_regbank8 has {HIGH_WHEN} twice"),
    ("2.000000e-01", "2.0e-0l", "is not a finite number"),
])
def test_bank_garbled_library_fails(tmp_path, monkeypatch, capsys, old, new, message):
    runs = bank_environment(tmp_path, monkeypatch, bank_powers())
    edited_bank(tmp_path, old, new)
    assert message in fails(capsys, replay_bank.main)
    assert runs == []


def test_bank_state_missing_from_library_fails(tmp_path, monkeypatch, capsys):
    powers = bank_powers()
    del powers[LOW_WHEN]
    runs = bank_environment(tmp_path, monkeypatch, powers)
    assert f"listed states not written: ['{LOW_WHEN}']" in fails(capsys, replay_bank.main)
    assert runs == []


def test_bank_missing_library_fails(tmp_path, monkeypatch, capsys):
    runs = bank_environment(tmp_path, monkeypatch, bank_powers())
    (tmp_path / "build" / "lib" / f"jolk__{FF_CORNER}.lib").unlink()
    assert f"missing build/lib/jolk__{FF_CORNER}.lib" in fails(capsys, replay_bank.main)
    assert runs == []


def test_bank_left_out_of_library_fails(tmp_path, monkeypatch, capsys):
    runs = bank_environment(tmp_path, monkeypatch, None)
    assert f"jolk_regbank8 is not in build/lib/jolk__{FF_CORNER}.lib" in fails(capsys, replay_bank.main)
    assert runs == []


def test_bank_bench_refuses_arguments(tmp_path, monkeypatch, capsys):
    bank_environment(tmp_path, monkeypatch, bank_powers())
    monkeypatch.setattr(sys, "argv", ["replay_bank.py", "--extremes"])
    assert "takes no arguments" in fails(capsys, replay_bank.main)


def test_bank_bench_script_fails_on_a_missing_library(tmp_path):
    print("running the macro's replay script where no library was built")
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(PLAYBACK_CASES / "cells.spice"), "SIGNOFF_VDD": "1.95",
                   "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": FF_CORNER, "SIGNOFF_PROCESS": "ff"}
    done = subprocess.run([sys.executable, str(REPO / "scripts" / "replay_bank.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert done.stderr.strip() == f"replay: missing build/lib/jolk__{FF_CORNER}.lib"
