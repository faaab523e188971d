# When replay bench tests

import importlib.util
import shutil
import sys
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


def test_subcircuit_with_continued_lines():
    ports, nodes = replay.subcircuit(CASES / "cells.sp", "latch_wrapped")
    print(f"ports {ports}, inner nodes {nodes}")
    assert ports == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert nodes == ["a_27_47#"]


@pytest.mark.parametrize("cell", ["latch_absent", "latch_sm"])
def test_missing_subcircuit_fails(capsys, cell):
    message = fails(capsys, replay.subcircuit, CASES / "cells.sp", cell)
    assert f"holds no subcircuit {cell}" in message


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


@pytest.mark.parametrize("cell", [DLCLKP, DFRTP])
def test_table_matches_when_strings(cell):
    whens = loop_states(cell)
    print(f"{cell}: {len(replay.STATES[cell])} listed, {len(whens)} in the loop's state table")
    replay.check_states(cell, kit_ports(cell), replay.STATES[cell], whens)


@pytest.mark.parametrize("cell", [DLCLKP, DFRTP])
def test_outputs_are_the_cell_functions(cell):
    from jolk import states
    outputs = states.function(cell).outputs
    print(f"{cell}: replay holds {replay.OUTPUTS[cell]}, the cell function gives {outputs}")
    assert sorted(replay.OUTPUTS[cell]) == sorted(outputs)


@pytest.mark.parametrize("cell", [DLCLKP, DFRTP])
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

def bench_environment(tmp_path, monkeypatch, build):
    from jolk import kit
    (tmp_path / "header.sp").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(kit.cell_spice()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")

    # every dfrtp_4 state at 25 C, where the library leaves the cell out
    from jolk import states
    rows = ["cell,corner,when,pattern,temp_C,power_W"]
    rows += [f"{DFRTP},tt,{state.when},IQ={state.stored['IQ']},25,{20 + index}e-12"
             for index, state in enumerate(states.states("dfrtp_4"))]
    (build / "build" / "leakage" / "tt" / "dfrtp_4.csv").write_text("\n".join(rows) + "\n")

    simulated = []

    def no_simulation(deck, folder, name, strict):
        simulated.append(name)
        raise RuntimeError("reached ngspice")

    monkeypatch.setattr(replay, "ngspice", no_simulation)
    monkeypatch.setattr(sys, "argv", ["replay.py", DFRTP])
    return simulated


def test_bench_reaches_ngspice_with_good_table(build, tmp_path, monkeypatch):
    simulated = bench_environment(tmp_path, monkeypatch, build)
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

    def copies(cell, ports, vdd, dc):
        lines = original(cell, ports, vdd, dc=dc)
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
