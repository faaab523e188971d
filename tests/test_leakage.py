# Leakage measurement tests

import re
import string
import subprocess
import time
from pathlib import Path

import pytest

from jolk import kit, leakage, netlist, ngspice, states
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "leakage"
VDD = 1.8
HELD_ONE = "RESET_B&CLK&!D&Q"

# Currents into the dlclkp_2 stand-in (A)
RAIL_CURRENTS = {"VPWR": 1.0e-11, "VPB": 4.0e-12, "VNB": -2.0e-13}
INPUT_CURRENT = 3.0e-13


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """Build folder with the flat dfrtp_4 netlist, shared so that the preparation is run once."""
    folder = tmp_path_factory.mktemp("build")
    library = netlist.read_library(kit.cell_spice())
    flat = netlist.flatten(netlist.full_name("dfrtp_4"), library)
    (folder / "netlist").mkdir()
    netlist.write_flat(flat, folder / "netlist" / "dfrtp_4.sp", "flat dfrtp_4 for test_leakage")
    return folder


def preparation_job(build):
    return leakage.Job("dfrtp_4", "tt", build / "netlist" / "dfrtp_4.sp",
                       build / "run" / "prepare.dfrtp_4.tt", build / "cache")


# Level check

@pytest.mark.parametrize("value, wanted, passes", [
    (1.8 - 0.179, 1, True),
    (1.8 - 0.181, 1, False),
    (1.8 + 0.179, 1, True),
    (1.8 + 0.181, 1, False),
    (0.179, 0, True),
    (0.181, 0, False),
    (-0.179, 0, True),
    (-0.181, 0, False),
    (0.9, 0, False),
    (0.9, 1, False),
])
def test_check_level(value, wanted, passes):
    if passes:
        leakage.check_level("case", "Q", value, wanted, VDD)
    else:
        with pytest.raises(SimulationError, match=r"case: Q is .* V, not within 10% of"):
            leakage.check_level("case", "Q", value, wanted, VDD)


def test_check_level_follows_supply():
    leakage.check_level("case", "Q", 1.60 - 0.159, 1, 1.60)
    with pytest.raises(SimulationError):
        leakage.check_level("case", "Q", 1.60 - 0.161, 1, 1.60)
    with pytest.raises(SimulationError):
        leakage.check_level("case", "Q", 1.95 - 0.196, 1, 1.95)


# Source power

def test_source_power_by_hand():
    currents = {"VPWR": 3.0e-11, "VGND": -5.2e-11, "VPB": 2.0e-11, "VNB": -1.0e-12,
                "RESET_B": 5.0e-13, "CLK": 2.5e-13, "D": 7.0e-13}
    voltages = {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0, "RESET_B": 1.8, "CLK": 1.8, "D": 0.0}

    # 1.8 V times (30 + 20 + 0.5 + 0.25) pA
    assert leakage.source_power(currents, voltages) == pytest.approx(9.135e-11, rel=1e-9)

    # reverse the CLK current, which returns power to its source
    currents["CLK"] = -2.5e-13
    assert leakage.source_power(currents, voltages) == pytest.approx(9.045e-11, rel=1e-9)


def test_source_power_needs_every_voltage():
    with pytest.raises(KeyError):
        leakage.source_power({"VPWR": 1e-11, "VPB": 1e-11}, {"VPWR": 1.8})


# Leakage loop on a written log

def small_job(tmp_path):
    return leakage.Job("dlclkp_2", "tt", CASES / "dlclkp_2_small.sp", tmp_path / "run", tmp_path / "cache")


def small_nodesets():
    table = {}
    for state in states.states("dlclkp_2"):
        levels = {node: VDD * level for node, level in states.node_levels("dlclkp_2", state).items()}
        levels.update({pin: VDD * level for pin, level in state.outputs.items()})
        table[state.when] = levels
    return table


def state_currents(state, rails=RAIL_CURRENTS, input_current=INPUT_CURRENT):
    """Balanced currents into the cell, with input current at the high inputs."""
    currents = dict(rails)
    for pin, level in state.inputs.items():
        currents[pin] = input_current * level
    currents["VGND"] = -sum(currents.values())
    return currents


def fake_log(temps, currents=state_currents, note=None, skip=None):
    """A log as the leakage deck prints it, with ngspice's sign of source current."""
    lines = []
    for index, state in enumerate(states.states("dlclkp_2")):
        drawn = currents(state)
        for temp in temps:
            label = f"{index} {temp:g}"
            if label == skip:
                continue
            lines.append(f"JOLK-BEGIN {label}")
            lines.append(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
            if note and state.when == note[0]:
                lines.append(note[1])
            lines.append("No. of Data Rows : 1")
            for pin in leakage.RAILS + ("CLK", "GATE"):
                lines.append(f"i(v{pin.lower()}) = {-drawn[pin]:.12e}")
            lines.append(f"v(gclk) = {VDD * state.outputs['GCLK']:.12e}")
            lines.append(f"v(xdut.a_643_307#) = {VDD * state.stored['M0']:.12e}")
            lines.append(f"JOLK-END {label}")
    return "\n".join(lines) + "\n"


def measure_with_log(tmp_path, monkeypatch, log, temps=(25.0,)):
    decks = []

    def simulate(deck, run_dir, cache_dir):
        decks.append(deck)
        return log

    monkeypatch.setattr(ngspice, "simulate", simulate)
    records = leakage.measure(small_job(tmp_path), small_nodesets(), temps)
    assert len(decks) == 1
    return records


def test_measure_reads_currents_and_power(tmp_path, monkeypatch):
    temps = (25.0, 125.0)
    records = measure_with_log(tmp_path, monkeypatch, fake_log(temps), temps)
    assert len(records) == 12
    assert [(record["when"], record["temp"]) for record in records[:3]] == [
        ("!CLK&!GATE&!GCLK", 25.0), ("!CLK&!GATE&!GCLK", 125.0), ("!CLK&GATE&!GCLK", 25.0)]

    for record, state in zip(records[::2], states.states("dlclkp_2")):
        expected = state_currents(state)
        assert record["cell"] == "sky130_fd_sc_hd__dlclkp_2"
        assert record["pattern"] == f"M0={state.stored['M0']}"
        assert list(record["currents"]) == ["VPWR", "VGND", "VPB", "VNB", "CLK", "GATE"]
        for pin, value in expected.items():
            assert record["currents"][pin] == pytest.approx(value, rel=1e-9, abs=1e-24)

        # compute the power by hand from VPWR, VPB and the high inputs
        high = sum(state.inputs.values())
        power = VDD * (1.0e-11 + 4.0e-12 + high * INPUT_CURRENT)
        assert record["power"] == pytest.approx(power, rel=1e-9)
        print(f"{record['when']}: {record['power']:.4e} W")


def unbalanced(currents, pin, factor):
    """Currents with one pin moved so that the sum is factor times the balance limit."""
    moved = dict(currents)
    for _ in range(6):
        largest = max(abs(moved[rail]) for rail in leakage.RAILS)
        limit = leakage.BALANCE_FLOOR_A + leakage.BALANCE_SHARE * largest
        moved[pin] = currents[pin] + factor * limit
    return moved, limit


@pytest.mark.parametrize("pin", ["GATE", "VNB", "VGND"])
@pytest.mark.parametrize("factor", [0.99, -0.99])
def test_balance_just_inside_passes(tmp_path, monkeypatch, pin, factor):
    def currents(state):
        moved, limit = unbalanced(state_currents(state), pin, factor)
        assert abs(sum(moved.values())) == pytest.approx(0.99 * limit, rel=1e-6)
        return moved

    records = measure_with_log(tmp_path, monkeypatch, fake_log((25.0,), currents))
    assert len(records) == 6


@pytest.mark.parametrize("pin", ["GATE", "VNB", "VGND"])
@pytest.mark.parametrize("factor", [1.01, -1.01])
def test_balance_just_past_fails(tmp_path, monkeypatch, pin, factor):
    chosen = states.states("dlclkp_2")[3]

    def currents(state):
        if state != chosen:
            return state_currents(state)
        moved, limit = unbalanced(state_currents(state), pin, factor)
        print(f"{pin}: sum {sum(moved.values()):.4e} A against a limit of {limit:.4e} A")
        return moved

    with pytest.raises(SimulationError, match=re.escape(f"state {chosen.when} at 25 C: currents sum to")):
        measure_with_log(tmp_path, monkeypatch, fake_log((25.0,), currents))


@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False), (-1.01, False)])
def test_balance_floor(tmp_path, monkeypatch, factor, passes):
    # use rail currents of a few fA, so that the 1 fA floor is most of the limit
    rails = {"VPWR": 2.0e-15, "VPB": 1.0e-15, "VNB": 0.0}

    def currents(state):
        moved, limit = unbalanced(state_currents(state, rails, 0.0), "GATE", factor)
        assert limit == pytest.approx(1.003e-15)
        return moved

    log = fake_log((25.0,), currents)
    if passes:
        assert len(measure_with_log(tmp_path, monkeypatch, log)) == 6
    else:
        with pytest.raises(SimulationError, match="currents sum to"):
            measure_with_log(tmp_path, monkeypatch, log)


def test_solver_note_in_log_fails(tmp_path, monkeypatch):
    log = fake_log((25.0,), note=("CLK&GATE&GCLK", "Note: Starting dynamic gmin stepping"))
    with pytest.raises(SimulationError, match="state CLK&GATE&GCLK at 25 C: ngspice reported"):
        measure_with_log(tmp_path, monkeypatch, log)


def test_missing_section_fails(tmp_path, monkeypatch):
    log = fake_log((25.0, 125.0), skip="2 125")
    with pytest.raises(SimulationError, match="state CLK&!GATE&!GCLK at 125 C: no values in the log"):
        measure_with_log(tmp_path, monkeypatch, log, (25.0, 125.0))


def test_wrong_level_fails(tmp_path, monkeypatch):
    log = fake_log((25.0,)).replace("v(gclk) = 1.800000000000e+00", "v(gclk) = 1.500000000000e+00", 1)
    with pytest.raises(SimulationError, match="state CLK&!GATE&GCLK at 25 C: GCLK is 1.5 V"):
        measure_with_log(tmp_path, monkeypatch, log)


def test_missing_nodeset_fails(tmp_path, monkeypatch):
    nodesets = small_nodesets()
    del nodesets["CLK&GATE&!GCLK"]
    monkeypatch.setattr(ngspice, "simulate", lambda *args: fake_log((25.0,)))
    with pytest.raises(SimulationError, match="no nodeset table for CLK&GATE&!GCLK"):
        leakage.measure(small_job(tmp_path), nodesets, (25.0,))


def test_netlist_without_the_cell_fails(tmp_path):
    job = leakage.Job("dfrtp_4", "tt", CASES / "dlclkp_2_small.sp", tmp_path / "run", tmp_path / "cache")
    with pytest.raises(SimulationError, match="holds no subcircuit sky130_fd_sc_hd__dfrtp_4"):
        leakage.measure(job, {}, (25.0,))


# Leakage tables

def test_csv_round_trip(tmp_path):
    records = [
        {"cell": "sky130_fd_sc_hd__dlclkp_2", "corner": "tt", "when": when, "pattern": pattern, "temp": temp,
         "currents": {"VPWR": 1.234567e-11 * scale, "VGND": -1.6e-11 * scale, "VPB": 3.7654321e-12 * scale,
                      "VNB": -1.1e-14 * scale, "CLK": 0.0, "GATE": -2.5e-16},
         "power": 2.9e-11 * scale}
        for when, pattern, temp, scale in [
            ("!CLK&!GATE&!GCLK", "M0=0", -40.0, 0.5),
            ("!CLK&!GATE&!GCLK", "M0=0", 125.0, 20.0),
            ("CLK&GATE&GCLK", "M0=1", 25.0, 1.0),
        ]
    ]
    path = tmp_path / "leakage" / "dlclkp_2.csv"
    leakage.write_csv(records, path)
    read = leakage.read_csv(path)
    print(path.read_text())
    assert len(read) == len(records)
    for ours, theirs in zip(read, records):
        assert {key: ours[key] for key in ("cell", "corner", "when", "pattern", "temp")} == \
               {key: theirs[key] for key in ("cell", "corner", "when", "pattern", "temp")}
        assert list(ours["currents"]) == list(theirs["currents"])
        for pin, value in theirs["currents"].items():
            assert ours["currents"][pin] == pytest.approx(value, rel=1e-6, abs=1e-30)
        assert ours["power"] == pytest.approx(theirs["power"], rel=1e-6)


@pytest.mark.parametrize("case, problem", [
    ("empty.csv", "header lacks"),
    ("no_power.csv", "header lacks"),
    ("header_only.csv", "no rows"),
    ("bad_number.csv", "bad_number.csv:3: cannot read the row"),
    ("short_row.csv", "short_row.csv:3: cannot read the row"),
    ("blank_current.csv", "blank_current.csv:3: cannot read the row"),
    ("nan_power.csv", "nan_power.csv:3"),
    ("no_vpb.csv", "VPB"),
])
def test_garbled_csv_raises(case, problem):
    with pytest.raises(SimulationError, match=problem):
        records = leakage.read_csv(CASES / case)
        print(f"{case} read as {records}")


def test_missing_csv_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing leakage table"):
        leakage.read_csv(tmp_path / "dlclkp_2.csv")


# Simulation

def test_prepare_holds_a_stored_one(build):
    start = time.perf_counter()
    nodesets = leakage.prepare(preparation_job(build))
    print(f"\nprepared {len(nodesets)} dfrtp_4 states in {time.perf_counter() - start:.1f} s")
    assert len(nodesets) == 12

    levels = nodesets[HELD_ONE]
    print(f"{HELD_ONE}: Q {levels['Q']:.4f} V, a_1108_47# {levels['a_1108_47#']:.4f} V, "
          f"a_761_289# {levels['a_761_289#']:.4f} V")
    for node in ("Q", "a_1108_47#", "a_761_289#"):
        assert levels[node] > 0.9 * VDD, node

    # check the same inputs with a stored zero
    levels = nodesets["RESET_B&CLK&!D&!Q"]
    for node in ("Q", "a_1108_47#", "a_761_289#"):
        assert levels[node] < 0.1 * VDD, node


def test_prepare_reaches_every_latch_state(tmp_path):
    library = netlist.read_library(kit.cell_spice())
    flat = tmp_path / "dlxtn_1.sp"
    netlist.write_flat(netlist.flatten(netlist.full_name("dlxtn_1"), library), flat, "flat dlxtn_1 for test_leakage")
    job = leakage.Job("dlxtn_1", "tt", flat, tmp_path / "run", tmp_path / "cache")
    start = time.perf_counter()
    nodesets = leakage.prepare(job)
    print(f"\nprepared {len(nodesets)} dlxtn_1 states in {time.perf_counter() - start:.1f} s")
    assert len(nodesets) == 6

    # check the stored node of the held and the transparent states
    for when, level in (("D&GATE_N&!Q", 0), ("!D&GATE_N&Q", 1), ("D&!GATE_N&Q", 1), ("!D&!GATE_N&!Q", 0)):
        print(f"{when}: Q {nodesets[when]['Q']:.4f} V, a_560_47# {nodesets[when]['a_560_47#']:.4f} V")
        for node in ("Q", "a_560_47#"):
            assert abs(nodesets[when][node] - level * VDD) < 0.1 * VDD, (when, node)
        assert abs(nodesets[when]["a_715_21#"] - (1 - level) * VDD) < 0.1 * VDD, when


def test_prepare_without_ngspice_fails(build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = leakage.Job("dfrtp_4", "tt", build / "netlist" / "dfrtp_4.sp", tmp_path / "run", tmp_path / "cache")
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        leakage.prepare(job)


def second_simulation(folder):
    """Rail and input currents of the hand-written deck, as ngspice prints them."""
    deck = string.Template((CASES / "dfrtp_4_100C.sp").read_text()).substitute(
        model_lib=kit.model_lib(), cell_spice=kit.cell_spice())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice.executable(), "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"gmin|source stepping|singular|error", output, re.I), output[-2000:]

    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.M):
        values[name] = float(value)
    names = ["i(vvpwr)", "i(vvgnd)", "i(vvpb)", "i(vvnb)", "i(vreset_b)", "i(vclk)", "i(vd)",
             "v(q)", "v(x1.a_1108_47#)", "v(x1.a_761_289#)"]
    assert sorted(values) == sorted(names), output[-2000:]
    return values


def test_second_simulation_at_100C(build, tmp_path):
    start = time.perf_counter()
    records = leakage.characterise("dfrtp_4", "tt", build / "netlist" / "dfrtp_4.sp", build)
    print(f"\ncharacterised dfrtp_4 in {time.perf_counter() - start:.1f} s")
    record = next(record for record in records if record["when"] == HELD_ONE and record["temp"] == 100.0)
    assert (build / "leakage" / "tt" / "dfrtp_4.csv").is_file()

    start = time.perf_counter()
    values = second_simulation(tmp_path / "second")
    print(f"second simulation in {time.perf_counter() - start:.1f} s")
    for node in ("v(q)", "v(x1.a_1108_47#)", "v(x1.a_761_289#)"):
        assert values[node] > 0.9 * VDD, node

    # negate the ngspice source currents to get the currents into the cell
    for rail in leakage.RAILS:
        drawn = -values[f"i(v{rail.lower()})"]
        print(f"{rail}: jolk {record['currents'][rail]:.5e} A, second deck {drawn:.5e} A")
        assert record["currents"][rail] == pytest.approx(drawn, rel=0.01), rail
    assert abs(values["i(vvpb)"]) > 1e-12

    inputs = -(values["i(vreset_b)"] + values["i(vclk)"])
    power = VDD * (-values["i(vvpwr)"] - values["i(vvpb)"] + inputs)
    print(f"power: jolk {record['power']:.5e} W, second deck {power:.5e} W")
    assert record["power"] == pytest.approx(power, rel=0.01)
