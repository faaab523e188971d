# Input pin capacitance tests

import itertools
import re
from pathlib import Path

import pytest

from jolk import capacitance, kit, leakage, netlist, states
from jolk.capacitance import CapacitanceError

CASES = Path(__file__).parent / "cases" / "capacitance"
VDD = 1.8
EPSILON_0 = 8.8541878128e-12


# Table reading

def test_read_good_table():
    records = capacitance.read_csv(CASES / "dlxtn_1.csv")
    print(f"{len(records)} rows")
    assert len(records) == 6
    assert records[0] == {"cell": "sky130_fd_sc_hd__dlxtn_1", "corner": "tt", "temp": -40.0, "pin": "D",
                          "rise": 1.29e-15, "fall": 1.30e-15, "rise_side": "GATE_N=0", "fall_side": "GATE_N=1",
                          "least_rise": 1.05e-15, "least_fall": 1.15e-15}


def test_pin_values_at_each_temperature():
    for temp, wanted in ((-40.0, (1.29e-15, 1.30e-15)), (25.0, (1.33e-15, 1.34e-15)),
                         (125.0, (1.38e-15, 1.39e-15))):
        values = capacitance.pin_values(CASES / "dlxtn_1.csv", temp)
        print(f"{temp:g} C: {values}")
        assert list(values) == ["D", "GATE_N"]
        assert values["D"] == wanted


def test_least_equal_to_largest_is_read():
    records = capacitance.read_csv(CASES / "least_equal.csv")
    assert (records[0]["least_rise"], records[0]["least_fall"]) == (records[0]["rise"], records[0]["fall"])


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "missing capacitance table"),
    ("garbled.csv", r"garbled.csv:2: cannot read the row"),
    ("short_row.csv", r"short_row.csv:2: cannot read the row"),
    ("nan.csv", r"nan.csv:2: cannot read the row"),
    ("infinite.csv", r"infinite.csv:2: cannot read the row"),
    ("negative.csv", r"negative.csv:2: cannot read the row"),
    ("negative_least.csv", r"negative_least.csv:2: cannot read the row"),
    ("missing_least.csv", r"missing_least.csv:2: cannot read the row"),
    ("side_garbled.csv", r"side_garbled.csv:2: cannot read the row"),
    ("side_empty.csv", r"side_empty.csv:2: cannot read the row"),
    ("side_self.csv", r"side_self.csv:2: cannot read the row"),
    ("least_rise_above.csv", r"least_rise_above.csv:2: least rise 1.330001e-15 F exceeds the largest 1.330000e-15"),
    ("least_fall_above.csv", r"least_fall_above.csv:2: least fall 1.340001e-15 F exceeds the largest 1.340000e-15"),
    ("bad_header.csv", "header is not"),
    ("old_header.csv", "header is not"),
    ("header_only.csv", "no rows"),
    ("empty.csv", "header is not"),
])
def test_read_refuses(name, message):
    print(f"reading {name}")
    with pytest.raises(CapacitanceError, match=message):
        capacitance.read_csv(CASES / name)


@pytest.mark.parametrize("name, temp, message", [
    ("dlxtn_1.csv", 100.0, "no rows at 100 C"),
    ("missing_pin.csv", 25.0, "no value for GATE_N at 25 C"),
    ("duplicate.csv", 25.0, "D appears twice at 25 C"),
    ("two_cells.csv", 25.0, "more than one cell"),
    ("unknown_pin.csv", 25.0, "has no input GATE"),
    ("nan.csv", 25.0, "cannot read the row"),
    ("side_wrong_input.csv", 25.0, "D fall_side 'GATE=0' does not set exactly GATE_N"),
    ("side_extra_input.csv", 25.0, "GATE_N rise_side 'D=0 CLK=1' does not set exactly D"),
])
def test_pin_values_refuses(name, temp, message):
    print(f"{name} at {temp:g} C")
    with pytest.raises(CapacitanceError, match=message):
        capacitance.pin_values(CASES / name, temp)


def test_missing_pin_table_still_gives_the_complete_temperature():
    values = capacitance.pin_values(CASES / "missing_pin.csv", 125.0)
    assert set(values) == {"D", "GATE_N"}


def test_wrong_side_table_still_gives_the_other_temperature():
    values = capacitance.pin_values(CASES / "side_wrong_input.csv", 125.0)
    assert values["D"] == (1.38e-15, 1.39e-15)


# Integration

def test_integral_of_a_ramp_is_exact():
    # i(t) = 2 + 3 t on irregular points; from 0.25 to 3.5 the charge is
    # 2 * 3.25 + 1.5 * (3.5**2 - 0.25**2) = 6.5 + 18.28125 = 24.78125
    times = [0.0, 0.1, 0.7, 1.0, 2.2, 3.0, 4.0]
    values = [2 + 3 * time for time in times]
    charge = capacitance.integrate(times, values, 0.25, 3.5)
    print(f"ramp charge {charge!r}")
    assert charge == pytest.approx(24.78125, rel=1e-12)


def test_integral_of_a_triangle_pulse_is_exact():
    # 36 uA peak over a 0.1 ns base: 0.5 * 36e-6 * 1e-10 = 1.8e-15 C
    times = [0.0, 1.0e-9, 1.05e-9, 1.1e-9, 4.0e-9]
    values = [0.0, 0.0, 36e-6, 0.0, 0.0]
    charge = capacitance.integrate(times, values, 1.0e-9, 4.0e-9)
    print(f"pulse charge {charge:.6e} C")
    assert charge == pytest.approx(1.8e-15, rel=1e-12)


def test_integral_of_trapezoidal_ringing_cancels():
    # Alternating samples as the trapezoidal method leaves after a corner
    times = [index * 1e-12 for index in range(11)]
    values = [(-1) ** index * 2e-8 for index in range(11)]
    assert capacitance.integrate(times, values, times[0], times[-1]) == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("times, values, start, stop", [
    ([0.0, 1.0], [1.0, 1.0], -0.1, 1.0),
    ([0.0, 1.0], [1.0, 1.0], 0.0, 1.1),
    ([0.0, 1.0], [1.0, 1.0], 0.5, 0.5),
    ([0.0], [1.0], 0.0, 0.0),
    ([0.0, 1.0], [1.0], 0.0, 1.0),
])
def test_integral_refuses_a_bad_window(times, values, start, stop):
    with pytest.raises(CapacitanceError):
        capacitance.integrate(times, values, start, stop)


# Settling

def settling_wave(share: float) -> tuple[list[float], list[float]]:
    """A unit pulse plus a constant current that puts `share` of the window's charge in its last tenth."""
    offset = share / (1 - 10 * share)
    times = [0.0, 1.0, 1.5, 2.0, 10.0]
    values = [offset, offset, offset + 2.0, offset, offset]
    return times, values


def test_settling_just_inside_passes():
    times, values = settling_wave(0.0099)
    charge = capacitance.edge_charge(times, values, 0.0, 10.0, "case")
    print(f"tail share 0.99%: charge {charge:.6f}")
    assert charge == pytest.approx(1.0 + 10 * 0.0099 / (1 - 0.099), rel=1e-12)


def test_settling_just_past_fails():
    times, values = settling_wave(0.0101)
    with pytest.raises(CapacitanceError, match="has not settled"):
        capacitance.edge_charge(times, values, 0.0, 10.0, "case")


# Sign of the charge

def test_sign_just_inside_passes():
    rise, fall = capacitance.capacitances(1e-21, -2e-21, VDD, "case")
    assert (rise, fall) == (pytest.approx(1e-21 / VDD), pytest.approx(2e-21 / VDD))


@pytest.mark.parametrize("rise_charge, fall_charge, edge", [
    (-1e-21, -2e-21, "rising"),
    (0.0, -2e-21, "rising"),
    (1e-21, 1e-21, "falling"),
    (1e-21, 0.0, "falling"),
    (float("nan"), -2e-21, "rising"),
])
def test_sign_just_past_fails(rise_charge, fall_charge, edge):
    with pytest.raises(CapacitanceError, match=f"the {edge} edge delivers"):
        capacitance.capacitances(rise_charge, fall_charge, VDD, "case")


def test_swapped_edges_fail():
    # A falling ramp first, as a swapped source would give
    with pytest.raises(CapacitanceError, match="rising edge"):
        capacitance.capacitances(-2.4e-15, 2.4e-15, VDD, "case")


# Log reading

def table(name: str, times: list[float], values: list[float]) -> list[str]:
    lines = ["-" * 80, f"Index   time            {name}        ", "-" * 80]
    lines += [f"{index}\t{time:.12e}\t{value:.12e}\t" for index, (time, value) in enumerate(zip(times, values))]
    return lines


def pulse_log(temps=(25.0,), analysed=None, pins=("D", "GATE_N"), peak=36e-6, extra=(), rows=None,
              changed=None, dropped=None) -> str:
    """A dlxtn_1 log as the capacitance deck prints it, one table per pin and side state.

    Source current is negative while charge flows into the pin. `changed` maps a
    (pin, side) copy to its own waveform values, and `dropped` names a copy left out.
    """
    times = [0.0, 1.0e-9, 1.05e-9, 1.1e-9, 4.0e-9, 4.05e-9, 4.1e-9, 7.0e-9]
    values = [0.0, 0.0, -peak, 0.0, 0.0, peak, 0.0, 0.0]
    lines = ["", "Circuit: * jolk capacitance sky130_fd_sc_hd__dlxtn_1 tt", *extra]
    for temp in temps:
        lines += [f"JOLK-BEGIN {temp:g}",
                  f"Doing analysis at TEMP = {analysed if analysed is not None else temp:f} and TNOM = 27.000000",
                  f"No. of Data Rows : {rows or len(times)}"]
        for index, (pin, levels) in enumerate(capacitance.copies("dlxtn_1", list(pins))):
            copy = (pin, capacitance.side_name(levels))
            if copy == dropped:
                continue
            lines += table(f"i(v{pin.lower()}_c{index})", times, (changed or {}).get(copy, values))
        lines.append(f"JOLK-END {temp:g}")
    return "\n".join(lines) + "\n"


def test_parse_pulse_log():
    records = capacitance.parse(pulse_log(temps=(-40.0, 25.0)), "dlxtn_1", "tt", ["D", "GATE_N"], (-40.0, 25.0))
    for record in records:
        print(f"{record['temp']:g} C {record['pin']} with {record['side']}: "
              f"{record['rise']:.4e} F, {record['fall']:.4e} F")

    # 1.8e-15 C over 1.8 V, for two pins under two side states each
    assert [(record["temp"], record["pin"], record["side"]) for record in records] == [
        (temp, pin, side) for temp in (-40.0, 25.0)
        for pin, side in (("D", "GATE_N=0"), ("D", "GATE_N=1"), ("GATE_N", "D=0"), ("GATE_N", "D=1"))]
    for record in records:
        assert record["rise"] == pytest.approx(1.0e-15, rel=1e-9)
        assert record["fall"] == pytest.approx(1.0e-15, rel=1e-9)


def test_parse_keeps_each_side_state_apart():
    # Double the rise charge of GATE_N=1 only
    doubled_rise = [0.0, 0.0, -72e-6, 0.0, 0.0, 36e-6, 0.0, 0.0]
    records = capacitance.parse(pulse_log(changed={("D", "GATE_N=1"): doubled_rise}), "dlxtn_1", "tt", ["D"], (25.0,))
    values = {record["side"]: (record["rise"], record["fall"]) for record in records}
    print(values)
    assert values["GATE_N=0"] == (pytest.approx(1.0e-15, rel=1e-9), pytest.approx(1.0e-15, rel=1e-9))
    assert values["GATE_N=1"] == (pytest.approx(2.0e-15, rel=1e-9), pytest.approx(1.0e-15, rel=1e-9))


@pytest.mark.parametrize("line", [
    "Error: no such vector i(vd_c0)",
    "Warning: timestep too small; time = 1.0e-09",
    "doAnalyses: iteration limit reached",
    "Note: Starting gmin stepping",
    "Transient op failed",
])
def test_parse_refuses_solver_notes(line):
    with pytest.raises(CapacitanceError, match="ngspice reported"):
        capacitance.parse(pulse_log(extra=[line]), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


def test_parse_refuses_wrong_temperature():
    with pytest.raises(CapacitanceError, match="ran the transient at 27 C"):
        capacitance.parse(pulse_log(analysed=27.0), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


def test_parse_refuses_missing_temperature():
    with pytest.raises(CapacitanceError, match="at 125 C: no values"):
        capacitance.parse(pulse_log(), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0, 125.0))


def test_parse_refuses_missing_pin():
    with pytest.raises(CapacitanceError, match="no waveform for GATE_N with D=0"):
        capacitance.parse(pulse_log(pins=("D",)), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


def test_parse_refuses_missing_side_state():
    with pytest.raises(CapacitanceError, match="no waveform for D with GATE_N=1"):
        capacitance.parse(pulse_log(dropped=("D", "GATE_N=1")), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


def test_parse_refuses_truncated_table():
    with pytest.raises(CapacitanceError, match="has 8 of 9 rows"):
        capacitance.parse(pulse_log(rows=9), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


def test_parse_refuses_reversed_current():
    # Source current of the wrong sign: the rise would draw charge out of the pin
    with pytest.raises(CapacitanceError, match="rising edge delivers"):
        capacitance.parse(pulse_log(peak=-36e-6), "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


def test_parse_refuses_one_reversed_side_state():
    reversed_fall = [0.0, 0.0, -36e-6, 0.0, 0.0, -36e-6, 0.0, 0.0]
    with pytest.raises(CapacitanceError, match=r"GATE_N with D=1: the falling edge delivers"):
        capacitance.parse(pulse_log(changed={("GATE_N", "D=1"): reversed_fall}), "dlxtn_1", "tt",
                          ["D", "GATE_N"], (25.0,))


def test_parse_refuses_one_unsettled_side_state():
    # A steady 1 uA into the pin puts 0.3 fC in the last tenth of each 3 ns window
    drifting = [-1e-6, -1e-6, -37e-6, -1e-6, -1e-6, 35e-6, -1e-6, -1e-6]
    with pytest.raises(CapacitanceError, match=r"D with GATE_N=0 rise: .* has not settled"):
        capacitance.parse(pulse_log(changed={("D", "GATE_N=0"): drifting}), "dlxtn_1", "tt",
                          ["D", "GATE_N"], (25.0,))


def test_parse_refuses_garbled_row():
    text = pulse_log().replace("\t4.050000000000e-09\t", "\t4.05OOOOOOOOOe-09\t", 1)
    with pytest.raises(CapacitanceError, match="cannot read"):
        capacitance.parse(text, "dlxtn_1", "tt", ["D", "GATE_N"], (25.0,))


# Side states

@pytest.fixture(scope="module")
def kit_library():
    return netlist.read_library(kit.cell_spice())


@pytest.mark.parametrize("cell, count", [
    ("dfrtp_4", 3), ("dlclkp_2", 2), ("sdfxtp_2", 4), ("edfxtp_1", 3), ("dlxtn_1", 2), ("sdlclkp_1", 3),
])
def test_side_states_of_every_cell(cell, count, kit_library):
    pins = capacitance.inputs(cell)
    per_pin = 2 ** (count - 1)
    print(f"{cell}: {count} inputs, {count} x {per_pin} side states")

    # Check the inputs against the kit's port order
    ports = kit_library[netlist.full_name(cell)].ports
    assert pins == [port for port in ports if port in pins] and len(pins) == count

    # Check every combination of the other inputs, each once
    for pin in pins:
        others = [other for other in pins if other != pin]
        states = capacitance.side_states(cell, pin)
        assert len(states) == per_pin
        assert all(list(levels) == others for levels in states)
        assert sorted(tuple(levels.values()) for levels in states) == sorted(
            itertools.product((0, 1), repeat=count - 1))
    assert len(capacitance.copies(cell, pins)) == count * per_pin


def test_side_state_names():
    levels = {"CLK": 0, "D": 1, "SCD": 1}
    assert capacitance.side_name(levels) == "CLK=0 D=1 SCD=1"
    assert capacitance.read_side("CLK=0 D=1 SCD=1") == levels
    assert capacitance.side_states("dlxtn_1", "D") == [{"GATE_N": 0}, {"GATE_N": 1}]
    with pytest.raises(CapacitanceError, match="has no input Q"):
        capacitance.side_states("dfrtp_4", "Q")


@pytest.mark.parametrize("text", ["", "CLK=2", "CLK=0  D=1", "clk=0", "CLK=0 CLK=1", "CLK=0,D=1", "CLK"])
def test_garbled_side_state_refused(text):
    with pytest.raises(ValueError):
        capacitance.read_side(text)


def test_unknown_cell_refused():
    with pytest.raises(CapacitanceError, match="no input list for sky130_fd_sc_hd__inv_1"):
        capacitance.inputs("inv_1")


# Largest over the side states

def side_records(pin: str, values: dict[str, tuple[float, float]], cell="sky130_fd_sc_hd__dlxtn_1") -> list[dict]:
    return [{"cell": cell, "corner": "tt", "temp": 25.0, "pin": pin, "side": side, "rise": rise, "fall": fall}
            for side, (rise, fall) in values.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_unequal_values_in_both_orders(order):
    # Peak the rise under one side state and the fall under the other
    records = side_records("D", {"GATE_N=0": (2.0e-15, 1.0e-15), "GATE_N=1": (1.5e-15, 1.7e-15)})[::order]
    rows = capacitance.largest(records)
    print(rows)
    assert rows == [{"cell": "sky130_fd_sc_hd__dlxtn_1", "corner": "tt", "temp": 25.0, "pin": "D",
                     "rise": 2.0e-15, "fall": 1.7e-15, "rise_side": "GATE_N=0", "fall_side": "GATE_N=1",
                     "least_rise": 1.5e-15, "least_fall": 1.0e-15}]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_eight_side_states_in_both_orders(order):
    sides = [capacitance.side_name(levels) for levels in capacitance.side_states("sdfxtp_2", "SCE")]
    values = {side: ((2.0 + 0.01 * index) * 1e-15, (2.1 - 0.01 * index) * 1e-15) for index, side in enumerate(sides)}
    values["CLK=0 D=0 SCD=1"] = (2.64e-15, 2.645e-15)
    records = side_records("SCE", values, "sky130_fd_sc_hd__sdfxtp_2")[::order]
    row = capacitance.largest(records)[0]
    print(row)
    assert (row["rise"], row["rise_side"]) == (2.64e-15, "CLK=0 D=0 SCD=1")
    assert (row["fall"], row["fall_side"]) == (2.645e-15, "CLK=0 D=0 SCD=1")
    assert (row["least_rise"], row["least_fall"]) == (pytest.approx(2.0e-15), pytest.approx(2.03e-15))


def test_largest_refuses_a_missing_side_state():
    records = side_records("D", {"GATE_N=0": (2.0e-15, 1.0e-15)})
    with pytest.raises(CapacitanceError, match=r"D: side states GATE_N=0 are not the 2 expected \(missing GATE_N=1\)"):
        capacitance.largest(records)


def test_largest_refuses_a_repeated_side_state():
    records = side_records("D", {"GATE_N=0": (2.0e-15, 1.0e-15), "GATE_N=1": (1.0e-15, 1.0e-15)})
    records.append(dict(records[0]))
    with pytest.raises(CapacitanceError, match="are not the 2 expected"):
        capacitance.largest(records)


def test_largest_written_and_read_back(tmp_path):
    records = (side_records("D", {"GATE_N=0": (1.1e-15, 1.4e-15), "GATE_N=1": (1.3e-15, 1.2e-15)})
               + side_records("GATE_N", {"D=0": (1.25e-15, 1.3e-15), "D=1": (1.35e-15, 1.15e-15)}))
    path = tmp_path / "dlxtn_1.csv"
    capacitance.write_csv(capacitance.largest(records), path)
    print(path.read_text())
    assert capacitance.pin_values(path, 25.0) == {"D": (1.3e-15, 1.4e-15), "GATE_N": (1.35e-15, 1.3e-15)}
    row = capacitance.read_csv(path)[0]
    assert (row["rise_side"], row["fall_side"], row["least_rise"], row["least_fall"]) == (
        "GATE_N=1", "GATE_N=0", 1.1e-15, 1.2e-15)


# Cells and decks

def test_missing_netlist_refused(tmp_path):
    with pytest.raises(CapacitanceError, match="missing flat netlist"):
        capacitance.load_cell(tmp_path / "dlxtn_1.sp", "dlxtn_1")


def test_port_mismatch_refused():
    with pytest.raises(CapacitanceError, match="ports D GATE_N EN"):
        capacitance.load_cell(CASES / "wrong_ports.sp", "dlxtn_1")


@pytest.fixture(scope="module")
def flat(tmp_path_factory, kit_library):
    folder = tmp_path_factory.mktemp("netlist")
    for cell in ("dlxtn_1", "sdfxtp_2"):
        subckt = netlist.flatten(netlist.full_name(cell), kit_library)
        netlist.write_flat(subckt, folder / f"{cell}.sp", f"flat {cell} for test_capacitance")
    return folder


def nodesets(cell):
    return leakage.read_nodesets(CASES / f"{cell}_tt_nodesets.json", netlist.full_name(cell))


def test_deck_loops_temperatures_inside_the_session(flat):
    path = flat / "sdfxtp_2.sp"
    subckt = capacitance.load_cell(path, "sdfxtp_2")
    deck = capacitance.deck("sdfxtp_2", "ss", subckt, path.read_text(), capacitance.inputs("sdfxtp_2"),
                            kit.LIBERTY_TEMPS, nodesets("sdfxtp_2"))
    control = deck[deck.index(".control"):]
    print(control[:400])
    assert deck.count(".lib ") == 1 and re.search(r"^\.lib \S+ ss$", deck, re.M)
    assert ".option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9" in deck
    assert "set num_threads=1" in control
    assert re.findall(r"option temp=(\S+)\n.*\ntran ", control) == ["-40", "25", "125"]
    assert control.count("print time i(v") == 3 * 32

    # Read back each copy's ramped pin and its side levels at the ss supply
    copies = re.findall(r"^\* pin (\S+) ramped with (.*)\n((?:v.*\n)+)(xc\d+ .*)$", deck, re.M)
    print(f"{len(copies)} copies")
    assert len(copies) == 32
    seen = set()
    for index, (pin, side, sources, instance) in enumerate(copies):
        levels = capacitance.read_side(side)
        assert f"v{pin}_c{index} {pin}_c{index} 0 pwl(0n 0 1n 0 1.1n 1.6 4n 1.6 4.1n 0)" in sources
        for other, level in levels.items():
            assert f"v{other}_c{index} {other}_c{index} 0 {1.6 * level:g}\n" in sources
        assert len(sources.splitlines()) == 4
        assert instance.startswith(f"xc{index} CLK_c{index} D_c{index} SCD_c{index} SCE_c{index} VGND")
        seen.add((pin, side))
    assert len(seen) == 32
    assert ("SCD", "CLK=0 D=0 SCE=1") in seen and ("SCE", "CLK=1 D=1 SCD=1") in seen



def test_every_copy_starts_in_its_prepared_state(flat):
    path = flat / "sdfxtp_2.sp"
    subckt = capacitance.load_cell(path, "sdfxtp_2")
    tables = nodesets("sdfxtp_2")
    deck = capacitance.deck("sdfxtp_2", "tt", subckt, path.read_text(), capacitance.inputs("sdfxtp_2"),
                            (25.0,), tables)
    blocks = re.findall(r"^\* pin (\S+) ramped with (.*)\n(?:v.*\n)+xc(\d+) .*\n\* starts in (\S+)\n((?:\.nodeset .*\n)+)",
                        deck, re.M)
    print(f"{len(blocks)} copies with nodesets")
    assert len(blocks) == 32
    for pin, side, index, when, lines in blocks:
        # The ramped pin starts low, the others at their side levels, with the stored value low
        wanted = {**capacitance.read_side(side), pin: 0}
        levels = states.parse_when(when, states.function("sdfxtp_2").pins)
        assert {name: levels[name] for name in wanted} == wanted and levels["Q"] == 0
        values = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", lines, re.M))
        assert len(values) == len(tables[when])
        for node, value in tables[when].items():
            name = f"Q_c{index}" if node == "Q" else f"xc{index}.{node}"
            assert float(values[name]) == pytest.approx(value, rel=1e-8, abs=1e-12)


@pytest.mark.parametrize("gate, stored", [(0, 0), (1, 1)])
def test_latch_copy_starts_in_the_least_stored_value_it_allows(gate, stored):
    # With CLK low the gate latch follows GATE, so GATE high leaves M0 high as the only state
    tables = {state.when: {"node": float(state.stored["M0"])} for state in states.states("dlclkp_2")}
    when, start = capacitance.start_state("dlclkp_2", "CLK", {"GATE": gate}, tables)
    print(f"CLK ramped with GATE={gate}: starts in {when}")
    assert when == f"!CLK&{'' if gate else '!'}GATE&!GCLK" and start == {"node": float(stored)}


def test_copy_without_a_nodeset_table_fails():
    tables = nodesets("dlxtn_1")
    del tables["!D&GATE_N&!Q"]
    with pytest.raises(CapacitanceError, match="no nodeset table for !D&GATE_N&!Q"):
        capacitance.start_state("dlxtn_1", "D", {"GATE_N": 1}, tables)


# Real runs

def measure_pin(flat, build, cell, pin):
    """One pin of one cell at tt and 25 C over every side state."""
    records = capacitance.measure(cell, "tt", flat / f"{cell}.sp", build / "run" / f"capacitance.{cell}.tt",
                                  build / "cache", nodesets(cell), temps=(25.0,), pins=[pin])
    for record in records:
        print(f"{cell} {pin} with {record['side']} at {record['temp']:g} C: rise {record['rise'] * 1e15:.4f} fF, "
              f"fall {record['fall'] * 1e15:.4f} fF")
    return records


@pytest.fixture(scope="module")
def measured(flat, tmp_path_factory):
    return measure_pin(flat, tmp_path_factory.mktemp("build"), "dlxtn_1", "D")


def test_real_run_of_one_pin_over_its_side_states(measured):
    assert [(record["pin"], record["side"], record["temp"]) for record in measured] == [
        ("D", "GATE_N=0", 25.0), ("D", "GATE_N=1", 25.0)]
    for record in measured:
        assert 0.5e-15 < record["rise"] < 3e-15
        assert 0.5e-15 < record["fall"] < 3e-15

    # Write the largest of the two side states
    row = capacitance.largest(measured)[0]
    print(row)
    for edge in ("rise", "fall"):
        assert row[edge] == max(record[edge] for record in measured)
        assert row[f"least_{edge}"] == min(record[edge] for record in measured)
        assert row[f"{edge}_side"] in ("GATE_N=0", "GATE_N=1")


@pytest.fixture(scope="module")
def scan_enable(flat, tmp_path_factory):
    return measure_pin(flat, tmp_path_factory.mktemp("build"), "sdfxtp_2", "SCE")


def test_scan_enable_written_at_least_its_scan_data_high_value(scan_enable):
    assert len(scan_enable) == 8
    row = capacitance.largest(scan_enable)[0]
    by_side = {record["side"]: record for record in scan_enable}
    print(f"written rise {row['rise'] * 1e15:.4f} fF ({row['rise_side']}), "
          f"fall {row['fall'] * 1e15:.4f} fF ({row['fall_side']})")

    # Compare with SCD high and with every other input low
    for edge in ("rise", "fall"):
        assert row[edge] >= by_side["CLK=0 D=0 SCD=1"][edge]
        assert row[edge] >= max(record[edge] for record in scan_enable if "SCD=1" in record["side"].split())
        assert row[edge] > 1.1 * by_side["CLK=0 D=0 SCD=0"][edge]
        assert "SCD=1" in row[f"{edge}_side"].split()


def model_bin(device: str, width: float, length: float) -> dict[str, str]:
    """Parameters of the kit's model bin for a device size in metres."""
    path = kit.root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{device}\s", text, re.M).start()
    block = text[start:text.index(".ends", start)]
    for match in re.finditer(r"^\.model \S+ [np]mos\n((?:\+.*\n)*)", block, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1).replace("+", " ")))
        if (float(values["lmin"]) <= length < float(values["lmax"])
                and float(values["wmin"]) <= width < float(values["wmax"])):
            return values
    raise AssertionError(f"no bin of {device} for w={width} l={length}")


def test_hand_calculation_of_dlxtn_1_d(flat, measured):
    """Gate capacitance of dlxtn_1 pin D at tt 25 C from its two gates.

    D drives X7 (pfet_01v8_hvt, W 0.64 um, L 0.15 um) and X15 (nfet_01v8,
    W 0.42 um, L 0.15 um). The kit's model bins for these sizes give toxe
    4.23 nm (pfet_01v8_hvt) and 4.148 nm (nfet_01v8) with epsrox 3.9, so
    Cox is 8.163 and 8.325 fF/um2, and gate-source plus gate-drain overlap
    of 2 x 0.5932e-10 and 2 x 2.449e-10 F/m (their tox ratio is 1 at tt).

        X7   0.096 um2 x 8.163 fF/um2 = 0.7837 fF, overlap 0.64 um x 0.1186 fF/um = 0.0759 fF
        X15  0.063 um2 x 8.325 fF/um2 = 0.5245 fF, overlap 0.42 um x 0.4898 fF/um = 0.2057 fF
        total 1.590 fF

    A full swing sees less than the full oxide capacitance, because each
    channel spends part of the swing in depletion, so the measured value is
    expected below the total (about 0.84 of it). The band 0.7 to 1.3 spans
    less than a factor of 2, so a doubled or halved measurement cannot pass.
    The copy compared is the one with GATE_N high, because the latch is then
    opaque and D drives nothing past those two gates.
    """
    devices = {device.name: device for device in capacitance.load_cell(flat / "dlxtn_1.sp", "dlxtn_1").devices}
    gates = sorted(name for name, device in devices.items() if device.nodes[1] == "D")
    assert gates == ["X15", "X7"]
    sizes = {
        "X7": ("sky130_fd_pr__pfet_01v8_hvt", 0.64e-6, 0.15e-6, 4.23e-9, 5.932020000000001e-11),
        "X15": ("sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6, 4.148e-9, 2.449068e-10),
    }

    hand = 0.0
    for name, (model, width, length, toxe, overlap) in sizes.items():
        device = devices[name]
        assert device.model == model
        assert (device.size("w") * 1e-6, device.size("l") * 1e-6) == (pytest.approx(width), pytest.approx(length))

        # Tie the figures to the kit's model bin
        values = model_bin(model, width, length)
        assert float(values["toxe"]) == toxe and float(values["epsrox"]) == 3.9
        for key in ("cgso", "cgdo"):
            scaled = re.fullmatch(r"\{(\S+)/sw_func_tox_lv_ratio\}", values[key])
            assert scaled and float(scaled.group(1)) == overlap

        oxide = 3.9 * EPSILON_0 / toxe
        part = width * length * oxide + 2 * overlap * width
        print(f"{name} {model}: Cox {oxide * 1e3:.3f} fF/um2, gate and overlap {part * 1e15:.4f} fF")
        hand += part

    assert hand == pytest.approx(1.590e-15, rel=1e-3)
    opaque = [record for record in measured if record["side"] == "GATE_N=1"]
    assert len(opaque) == 1
    for edge in ("rise", "fall"):
        ratio = opaque[0][edge] / hand
        print(f"D {edge} with GATE_N=1: measured {opaque[0][edge] * 1e15:.4f} fF, hand {hand * 1e15:.4f} fF, "
              f"ratio {ratio:.3f}")
        assert 0.7 <= ratio <= 1.3
