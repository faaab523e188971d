# Cell state tests

import pytest

from jolk import states
from jolk.states import StateError

DLCLKP_PINS = ("CLK", "GATE", "GCLK")
DLCLKP_WHENS = [
    "!CLK&!GATE&!GCLK",
    "!CLK&GATE&!GCLK",
    "CLK&!GATE&!GCLK",
    "CLK&!GATE&GCLK",
    "CLK&GATE&!GCLK",
    "CLK&GATE&GCLK",
]


def by_when(cell):
    return {state.when: state for state in states.states(cell)}


# State tables

def test_dfrtp_has_twelve_states():
    table = states.states("dfrtp_4")
    whens = [state.when for state in table]
    print(f"dfrtp_4: {len(table)} states")
    assert len(table) == 12
    assert len(set(whens)) == 12

    # check that reset holds Q low
    held = [state for state in table if not state.inputs["RESET_B"]]
    assert len(held) == 4
    assert all(state.outputs == {"Q": 0} and state.stored == {"IQ": 0} for state in held)
    assert sum(1 for state in table if state.inputs["RESET_B"]) == 8


def test_dlclkp_has_six_states():
    table = states.states("sky130_fd_sc_hd__dlclkp_2")
    print(f"dlclkp_2: {[state.when for state in table]}")
    assert [state.when for state in table] == DLCLKP_WHENS
    assert [state.stored["M0"] for state in table] == [0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("cell, count", [("sdfxtp_2", 32), ("edfxtp_1", 16), ("dlxtn_1", 6), ("sdlclkp_1", 12)])
def test_state_counts_of_the_other_cells(cell, count):
    table = states.states(cell)
    print(f"{cell}: {len(table)} states")
    assert len(table) == count
    assert len({state.when for state in table}) == count


def test_flops_hold_either_value_in_every_input_vector():
    for cell, inputs in (("sdfxtp_2", 4), ("edfxtp_1", 3)):
        table = states.states(cell)
        assert sorted(state.stored["IQ"] for state in table) == [0] * 2 ** inputs + [1] * 2 ** inputs
        assert all(state.outputs == {"Q": state.stored["IQ"]} for state in table)


def test_transparent_latch_follows_d():
    table = by_when("dlxtn_1")
    assert sorted(table) == sorted(["!D&!GATE_N&!Q", "D&!GATE_N&Q", "!D&GATE_N&!Q", "!D&GATE_N&Q",
                                    "D&GATE_N&!Q", "D&GATE_N&Q"])
    assert not states.reachable("dlxtn_1", "D&!GATE_N&!Q")
    assert not states.reachable("dlxtn_1", "!D&!GATE_N&Q")


def test_scan_clock_gate_in_kit_pin_order():
    table = by_when("sdlclkp_1")

    # the kit puts the output GCLK between GATE and SCE
    assert "!CLK&!GATE&!GCLK&SCE" in table
    assert table["!CLK&!GATE&!GCLK&SCE"].stored == {"M0": 1}
    assert table["!CLK&!GATE&!GCLK&!SCE"].stored == {"M0": 0}
    assert states.reachable("sdlclkp_1", "CLK&!GATE&GCLK&!SCE")
    assert not states.reachable("sdlclkp_1", "!CLK&GATE&GCLK&!SCE")
    assert sum(1 for state in table.values() if state.inputs["CLK"] == 0) == 4
    with pytest.raises(StateError, match="no level for SCE"):
        states.reachable("sdlclkp_1", "CLK&GATE&GCLK")


def test_node_levels_of_the_masters():
    scan = by_when("sdfxtp_2")

    # a low clock opens the master to the scan mux, a high one shows Q
    assert states.node_levels("sdfxtp_2", scan["!CLK&D&!SCD&SCE&Q"]) == {"a_1355_413#": 1, "a_1098_183#": 0}
    assert states.node_levels("sdfxtp_2", scan["!CLK&!D&SCD&SCE&!Q"]) == {"a_1355_413#": 0, "a_1098_183#": 1}
    assert states.node_levels("sdfxtp_2", scan["!CLK&D&!SCD&!SCE&!Q"]) == {"a_1355_413#": 0, "a_1098_183#": 1}
    assert states.node_levels("sdfxtp_2", scan["CLK&D&SCD&!SCE&!Q"]) == {"a_1355_413#": 0, "a_1098_183#": 0}
    enable = by_when("edfxtp_1")
    assert states.node_levels("edfxtp_1", enable["!CLK&D&DE&!Q"]) == {"a_1591_413#": 1, "a_1150_159#": 1}
    assert states.node_levels("edfxtp_1", enable["!CLK&D&!DE&!Q"]) == {"a_1591_413#": 1, "a_1150_159#": 0}
    assert states.node_levels("edfxtp_1", enable["CLK&!D&DE&Q"]) == {"a_1591_413#": 0, "a_1150_159#": 1}


def test_state_fields():
    state = by_when("dfrtp_4")["RESET_B&CLK&!D&Q"]
    assert state.cell == "dfrtp_4"
    assert state.inputs == {"RESET_B": 1, "CLK": 1, "D": 0}
    assert state.stored == {"IQ": 1}
    assert state.outputs == {"Q": 1}
    assert state.levels == {"RESET_B": 1, "CLK": 1, "D": 0, "Q": 1}
    assert state.pattern == (("IQ", 1),)


def test_patterns():
    assert states.patterns("dfrtp_4") == [(("IQ", 0),), (("IQ", 1),)]
    assert states.patterns("dlclkp_2") == [(("M0", 0),), (("M0", 1),)]


# When strings

def test_when_string():
    assert states.when_string({"CLK": 1, "GATE": 0, "GCLK": 0}) == "CLK&!GATE&!GCLK"
    assert states.when_string({"RESET_B": 0}) == "!RESET_B"


def test_parse_when():
    assert states.parse_when("!CLK&GATE&!GCLK", DLCLKP_PINS) == {"CLK": 0, "GATE": 1, "GCLK": 0}
    assert states.parse_when(" CLK & !GATE & GCLK ", DLCLKP_PINS) == {"CLK": 1, "GATE": 0, "GCLK": 1}

    # read back through when_string
    for when in DLCLKP_WHENS:
        assert states.when_string(states.parse_when(when, DLCLKP_PINS)) == when


@pytest.mark.parametrize("when, problem", [
    ("CLK&GATE", "no level for GCLK"),
    ("CLK&GATE&GCLK&!CLK", "pin CLK appears twice"),
    ("CLK&GATE&Q", "unknown pin 'Q'"),
    ("CLK&&GATE&GCLK", "cannot read the literal ''"),
    ("", "cannot read the literal ''"),
    ("CLK|GATE&GCLK", "cannot read the literal 'CLK|GATE'"),
])
def test_garbled_when_raises(when, problem):
    with pytest.raises(StateError, match=problem):
        states.parse_when(when, DLCLKP_PINS)


def test_double_negation_is_not_read_as_low():
    # Liberty reads !!CLK as CLK, so either that level or a refusal is right
    try:
        levels = states.parse_when("!!CLK&GATE&GCLK", DLCLKP_PINS)
    except StateError as error:
        print(f"refused: {error}")
        return
    assert levels["CLK"] == 1, f"!!CLK read as {levels}"


def test_reachable():
    assert states.reachable("dlclkp_2", "CLK&GATE&GCLK")
    assert states.reachable("dlclkp_2", "!CLK&GATE&!GCLK")
    assert states.reachable("dfrtp_4", "RESET_B&CLK&!D&Q")

    # check that GCLK stays low while CLK is low
    assert not states.reachable("sky130_fd_sc_hd__dlclkp_2", "!CLK&GATE&GCLK")
    assert not states.reachable("dlclkp_2", "!CLK&!GATE&GCLK")

    # check that reset forces Q low
    assert not states.reachable("dfrtp_4", "!RESET_B&CLK&D&Q")


def test_reachable_rejects_garbled_when():
    with pytest.raises(StateError, match="no level for Q"):
        states.reachable("dfrtp_4", "RESET_B&CLK&D")
    with pytest.raises(StateError, match="unknown pin 'GCLK'"):
        states.reachable("dfrtp_4", "RESET_B&CLK&D&GCLK")


# Stored nodes

def test_node_levels_dfrtp():
    table = by_when("dfrtp_4")
    assert states.node_levels("dfrtp_4", table["RESET_B&CLK&!D&Q"]) == {"a_1108_47#": 1, "a_761_289#": 1}
    assert states.node_levels("dfrtp_4", table["RESET_B&CLK&D&!Q"]) == {"a_1108_47#": 0, "a_761_289#": 0}

    # check that the master follows D while CLK is low
    assert states.node_levels("dfrtp_4", table["RESET_B&!CLK&!D&Q"]) == {"a_1108_47#": 1, "a_761_289#": 0}
    assert states.node_levels("dfrtp_4", table["RESET_B&!CLK&D&!Q"]) == {"a_1108_47#": 0, "a_761_289#": 1}


def test_node_levels_dlclkp():
    for state in states.states("dlclkp_2"):
        assert states.node_levels("dlclkp_2", state) == {"a_643_307#": state.stored["M0"]}


# Cell functions

def test_function_by_either_name():
    assert states.function("dfrtp_4") is states.function("sky130_fd_sc_hd__dfrtp_4")
    spec = states.function("dlclkp_2")
    assert spec.full_name == "sky130_fd_sc_hd__dlclkp_2"
    assert spec.pins == ("CLK", "GATE", "GCLK")


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfrtp_1", "nocell", ""])
def test_unknown_cell_raises(cell):
    with pytest.raises(StateError, match="no function for cell"):
        states.function(cell)
    with pytest.raises(StateError, match="no function for cell"):
        states.states(cell)
    with pytest.raises(StateError, match="no function for cell"):
        states.reachable(cell, "CLK&GATE&GCLK")
