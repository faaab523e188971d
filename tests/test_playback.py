# Bank playback bench tests

import csv
import importlib.util
import re
import sys
from pathlib import Path

import pytest

from jolk import bank

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "playback"

# Load the bench script from its path, since scripts/ is not a package, with the module it imports
sys.path.insert(0, str(REPO / "scripts"))
spec = importlib.util.spec_from_file_location("playback", REPO / "scripts" / "playback.py")
playback = importlib.util.module_from_spec(spec)
spec.loader.exec_module(playback)


def fails(capsys, call, *args):
    with pytest.raises(SystemExit) as stop:
        call(*args)
    message = capsys.readouterr().err
    print(f"exit {stop.value.code}: {message.strip()}")
    assert stop.value.code not in (0, None)
    return message


def listed_rows():
    with (CASES / "states.csv").open(newline="") as handle:
        return list(csv.DictReader(handle))


def write_rows(path, rows, columns=bank.PATTERN_COLUMNS):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    return path


def edited(path, target, changes):
    rows = [dict(row, **changes) if row["name"] == target else row for row in listed_rows()]
    return write_rows(path, rows)


def state(name):
    return next(entry for entry in playback.read_states(CASES / "states.csv") if entry.name == name)


# State list

def test_listed_states_pass():
    table = playback.read_states(CASES / "states.csv")
    print(f"{len(table)} states: {[entry.name for entry in table]}")
    playback.check_states(table)
    assert len(table) == 10
    assert sum(all(entry.stored) for entry in table) >= 4
    assert any(entry.reset_b == 0 for entry in table)


@pytest.mark.parametrize("name, changes, message", [
    ("held_idle", {"D": "11111111"}, "held_idle: every D and every Q is uniform"),
    ("mixed_idle", {"Q": "00000000"}, "mixed_idle: every D and every Q is uniform"),
    ("mixed_enabled", {"Q": "11111111", "D": "00000000"}, "mixed_enabled: every D and every Q is uniform"),
    ("held_enabled", {"Q": "11111110"}, "3 states hold every Q high, fewer than 4"),
    ("held_idle", {"M0": "1"}, "held_idle: M0 differs from EN while CLK is low"),
    ("cleared_enabled", {"Q": "00000100"}, "cleared_enabled: RESET_B is low, but Q is not low"),
    ("cleared_enabled", {"D": "11111111"}, "cleared_enabled: every D and every Q is uniform"),
])
def test_state_rule_broken_fails(tmp_path, capsys, name, changes, message):
    table = playback.read_states(edited(tmp_path / "states.csv", name, changes))
    error = fails(capsys, playback.check_states, table)
    assert message in error


def test_list_without_reset_low_fails(tmp_path, capsys):
    rows = [dict(row, RESET_B="1") if row["RESET_B"] == "0" else row for row in listed_rows()]
    table = playback.read_states(write_rows(tmp_path / "states.csv", rows))
    assert fails(capsys, playback.check_states, table).strip() == "playback: no state has RESET_B low"


@pytest.mark.parametrize("column, level", [("CLK", "0"), ("CLK", "1"), ("EN", "0"), ("EN", "1")])
def test_list_with_one_level_only_fails(tmp_path, capsys, column, level):
    # M0 follows EN, so every state stays reachable with CLK low
    rows = [dict(row, **{column: level}) for row in listed_rows()]
    rows = [dict(row, M0=row["EN"]) for row in rows]
    table = playback.read_states(write_rows(tmp_path / "states.csv", rows))
    assert f"every state has {column} at {level}" in fails(capsys, playback.check_states, table)


def test_duplicate_levels_fail(tmp_path, capsys):
    rows = listed_rows()
    rows[9] = dict(rows[3], name="held_clock_passed_again")
    table = playback.read_states(write_rows(tmp_path / "states.csv", rows))
    error = fails(capsys, playback.check_states, table)
    assert "held_clock_passed_again repeats the levels of held_clock_passed" in error


def test_duplicate_name_fails(tmp_path, capsys):
    table = playback.read_states(edited(tmp_path / "states.csv", "mixed_idle", {"name": "held_idle"}))
    assert "held_idle named more than once" in fails(capsys, playback.check_states, table)


@pytest.mark.parametrize("count", [9, 11])
def test_wrong_count_fails(tmp_path, capsys, count):
    rows = listed_rows()
    rows = rows[:count] if count < len(rows) else rows + [dict(rows[7], name="extra", D="11001011")]
    table = playback.read_states(write_rows(tmp_path / "states.csv", rows))
    assert f"{count} states listed, not 10" in fails(capsys, playback.check_states, table)


@pytest.mark.parametrize("changes, message", [
    ({"D": "1011001"}, "D is '1011001', not 8 digits"),
    ({"D": "101100101"}, "D is '101100101', not 8 digits"),
    ({"Q": "1111 111"}, "Q is '1111 111', not 8 digits"),
    ({"Q": "11112111"}, "Q is '11112111', not 8 digits"),
    ({"Q": ""}, "Q is '', not 8 digits"),
    ({"CLK": "2"}, "CLK is '2', not 0 or 1"),
    ({"RESET_B": "H"}, "RESET_B is 'H', not 0 or 1"),
    ({"name": "held idle"}, "is not a word"),
])
def test_garbled_row_fails(tmp_path, capsys, changes, message):
    path = edited(tmp_path / "states.csv", "held_idle", changes)
    assert message in fails(capsys, playback.read_states, path)


def test_short_row_fails(tmp_path, capsys):
    path = tmp_path / "states.csv"
    lines = (CASES / "states.csv").read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:]) + "\n")
    assert "states.csv:3: cannot read the row: wrong number of fields" in fails(capsys, playback.read_states, path)


def test_wrong_header_fails(tmp_path, capsys):
    path = write_rows(tmp_path / "states.csv", [], ("name", "CLK", "EN", "M0", "RESET_B", "Q", "D"))
    assert "header is not name,CLK,EN,M0,RESET_B,D,Q" in fails(capsys, playback.read_states, path)


def test_missing_list_fails(tmp_path, capsys):
    assert "missing state list" in fails(capsys, playback.read_states, tmp_path / "states.csv")


# Excess over the allowed distance

@pytest.mark.parametrize("predicted_pw, share", [(101.9, 0.95), (102.1, 1.05), (98.1, 0.95), (97.9, 1.05)])
def test_excess_on_share_side(predicted_pw, share):
    # 2% of 100 pW is 2 pW, above the 1.8 pW floor: 1.9 / 2 = 0.95 and 2.1 / 2 = 1.05
    value = playback.excess(predicted_pw * 1e-12, 100.0e-12, 1.8)
    print(f"predicted {predicted_pw} pW against 100 pW: {value:.4f}")
    assert value == pytest.approx(share, rel=1e-6)
    assert (value > 1.0) == (share > 1.0)


@pytest.mark.parametrize("predicted_pw, share", [(11.7, 1.7 / 1.8), (11.9, 1.9 / 1.8), (8.3, 1.7 / 1.8),
                                                 (8.1, 1.9 / 1.8)])
def test_excess_on_floor_side(predicted_pw, share):
    # 2% of 10 pW is 0.2 pW, so 1 pA at 1.8 V (1.8 pW) sets the allowed distance
    value = playback.excess(predicted_pw * 1e-12, 10.0e-12, 1.8)
    print(f"predicted {predicted_pw} pW against 10 pW: {value:.4f}")
    assert value == pytest.approx(share, rel=1e-6)
    assert (value > 1.0) == (share > 1.0)


def test_excess_floor_follows_supply():
    # 1.7 pW off: within 1.8 pW at 1.8 V, past 1.6 pW at 1.6 V
    assert playback.excess(11.7e-12, 10.0e-12, 1.8) < 1.0
    assert playback.excess(11.7e-12, 10.0e-12, 1.6) == pytest.approx(1.7 / 1.6, rel=1e-6)


# Stimulus against the state's levels

def level_at(steps, time):
    return [level for step, level in steps if step <= time][-1]


def follow(steps):
    """Gate latch and stored bits that the steps leave, by the cells' logic: the latch follows EN while CLK
    is low, a rising GCLK writes D where RESET_B is high, and RESET_B low clears every bit."""
    times = sorted({time for levels in steps.values() for time, _ in levels})
    latch, stored, gated = None, [None] * 8, 0
    for time in times:
        now = {pin: level_at(levels, time) for pin, levels in steps.items()}
        before = {pin: level_at(levels, time - 1e-9) if time else levels[0][1] for pin, levels in steps.items()}
        if now["CLK"] == 0:
            latch = now["EN"]
        elif before["CLK"] == 0:
            latch = before["EN"]
        rising = gated == 0 and now["CLK"] & (latch or 0) == 1
        if rising:
            if any(before[f"D{bit}"] != now[f"D{bit}"] for bit in range(8)):
                return None, None
            stored = [before[f"D{bit}"] if now["RESET_B"] else 0 for bit in range(8)]
        if now["RESET_B"] == 0:
            stored = [0] * 8
        gated = now["CLK"] & (latch or 0)
    return latch, tuple(stored)


@pytest.mark.parametrize("name", [row["name"] for row in listed_rows()])
def test_steps_end_at_the_state(name):
    entry = state(name)
    steps = playback.waves(entry)
    playback.check_waves(entry, steps)
    final = {pin: levels[-1][1] for pin, levels in steps.items()}
    latch, stored = follow(steps)
    print(f"{name}: ends at {final}, latch {latch}, stored {stored}")
    assert final == entry.levels
    assert (latch, stored) == (entry.latch, entry.stored)


def test_logic_model_sees_a_missing_write():
    # no clock edge reaches the bits, so nothing is stored
    steps = {"CLK": [(0, 0)], "EN": [(0, 1)], "RESET_B": [(0, 1)], **{f"D{bit}": [(0, 1)] for bit in range(8)}}
    assert follow(steps) == (1, (None,) * 8)


def test_sources_end_at_the_state():
    entry = state("latch_open_enable_low")
    steps = playback.waves(entry)
    # CLK 1, EN 0, RESET_B 1, D 01110100 at 1.8 V
    wanted = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0, "CLK": 1.8, "EN": 0.0, "RESET_B": 1.8,
              "D0": 0.0, "D1": 1.8, "D2": 1.8, "D3": 1.8, "D4": 0.0, "D5": 1.8, "D6": 0.0, "D7": 0.0}
    for dc in (False, True):
        lines = playback.sources(steps, 1.8, dc=dc)
        print("\n".join(lines))
        ends = {}
        for line in lines:
            name, node, ground, value = line.split(" ", 3)
            assert (name, ground) == (f"v{node}", "0")
            ends[node] = float(value.rstrip(")").split()[-1] if value.startswith("pwl(") else value)
        assert ends == wanted


@pytest.mark.parametrize("pin, levels, message", [
    ("EN", [(0.0, 1), (10, 1), (14, 1)], "EN ends at 1, but the state has 0"),
    ("D3", [(0.0, 1), (14, 2)], "D3 is driven to level 2"),
    ("CLK", [(0.0, 0), (12, 1), (8, 0)], "are not in order"),
    ("CLK", [(0.0, 0), (20, 1)], "are not in order before 20 ns"),
    ("RESET_B", [(1.0, 1)], "RESET_B has no level at 0 ns"),
])
def test_wrong_steps_fail(capsys, pin, levels, message):
    entry = state("latch_open_enable_low")
    steps = {**playback.waves(entry), pin: levels}
    assert message in fails(capsys, playback.check_waves, entry, steps)


def test_undriven_input_fails(capsys):
    entry = state("held_idle")
    steps = {pin: levels for pin, levels in playback.waves(entry).items() if pin != "D7"}
    assert "are not the bank's" in fails(capsys, playback.check_waves, entry, steps)


# Bank wiring against the judged macro

def kit_ports():
    from jolk import kit
    return {cell: playback.subcircuit(kit.cell_spice(), cell)[0] for cell in (playback.GATE_CELL, playback.BIT_CELL)}


def test_bank_wired_as_the_macro():
    lines = playback.instances(kit_ports())
    print("\n".join(lines))
    assert lines[0] == "xgate CLK EN VGND VNB VPB VPWR GCLK sky130_fd_sc_hd__dlclkp_2"
    assert lines[8] == "xbit7 GCLK D7 RESET_B VGND VNB VPB VPWR Q7 sky130_fd_sc_hd__dfrtp_4"
    playback.check_macro(CASES / "cells.spice", kit_ports())


@pytest.mark.parametrize("old, new, message", [
    ("xbit3 GCLK D3 ", "xbit3 GCLK D4 ", "is wired"),
    ("xgate CLK EN ", "xgate EN CLK ", "is wired"),
    ("VPB VPWR\n+ Q0", "VPWR VPB\n+ Q0", "has ports"),
    (".subckt jolk_regbank8 ", ".subckt jolk_regbank4 ", "defines no subcircuit jolk_regbank8"),
])
def test_macro_wired_otherwise_fails(tmp_path, capsys, old, new, message):
    text = (CASES / "macro.sp").read_text()
    assert old in text
    (tmp_path / "macro.sp").write_text(text.replace(old, new))
    (tmp_path / "cells.spice").write_text((CASES / "cells.spice").read_text())
    assert message in fails(capsys, playback.check_macro, tmp_path / "cells.spice", kit_ports())


def test_missing_included_netlist_fails(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text('.include "macro.sp"\n')
    assert "cannot read the netlist" in fails(capsys, playback.check_macro, tmp_path / "cells.spice", kit_ports())


# Direct power and held levels

def test_direct_power_by_hand():
    entry = state("latch_open_enable_low")
    values = {f"i(v{name.lower()})": 0.0 for name in playback.RAILS + playback.INPUTS}
    values.update({"i(vvpwr)": -100e-12, "i(vvpb)": -10e-12, "i(vclk)": -5e-12, "i(vd1)": 2e-12,
                   "i(vd0)": -7e-12, "i(vvgnd)": 90e-12, "i(ven)": 3e-12})
    # 1.8 V x (100 + 10 + 5 - 2) pA = 203.4 pW; D0, EN and VGND sit at 0 V and deliver nothing
    assert playback.direct_power(entry, values, 1.8) == pytest.approx(203.4e-12, rel=1e-9)


def test_missing_current_fails(capsys):
    entry = state("held_idle")
    values = {f"i(v{name.lower()})": 0.0 for name in playback.RAILS + playback.INPUTS if name != "VPB"}
    assert "held_idle: no current printed for VPB" in fails(capsys, playback.direct_power, entry, values, 1.8)


def held_values(entry, **volts):
    values = {"v(gclk)": 1.8 * entry.gated_clock}
    values.update({f"v(q{bit})": 1.8 * level for bit, level in enumerate(entry.stored)})
    values.update({f"v({pin})": value for pin, value in volts.items()})
    return values


@pytest.mark.parametrize("pin, volts, passes", [
    ("q0", 1.8 - 0.179, True), ("q0", 1.8 - 0.181, False),
    ("q1", 0.179, True), ("q1", 0.181, False),
    ("gclk", 1.8 - 0.179, True), ("gclk", 1.8 - 0.181, False),
])
def test_held_level_inside_and_past_the_limit(capsys, pin, volts, passes):
    # latch_open_enable_low holds GCLK high, Q0 high and Q1 low; 10% of 1.8 V is 0.18 V
    entry = state("latch_open_enable_low")
    values = held_values(entry, **{pin: volts})
    if passes:
        playback.check_outputs(entry, values, 1.8)
    else:
        assert f"{pin.upper()} is {volts} V" in fails(capsys, playback.check_outputs, entry, values, 1.8)


def test_missing_output_fails(capsys):
    entry = state("held_idle")
    values = held_values(entry)
    del values["v(q5)"]
    assert "Q5 is None V" in fails(capsys, playback.check_outputs, entry, values, 1.8)


# Prediction from the instance table

COLUMNS = "state,temp_C,instance,I_VPWR_A,I_VGND_A,I_VPB_A,I_VNB_A,power_W"


def table_row(label, instance, power_pw, temp=25):
    return f"{label},{temp},{instance},0,0,0,0,{power_pw * 1e-12:.6e}"


def small_table(folder):
    """The rows that held_idle needs at 25 C: the gate with D and Q low, each bit with Q high and D at 1 or 0."""
    rows = [COLUMNS, table_row("!CLK&!EN&!M0&RESET_B&!D&!Q", "gate", 5)]
    rows += [table_row("!CLK&!EN&!M0&RESET_B&D&Q", f"bit{bit}", 10 + bit) for bit in range(8)]
    rows += [table_row("!CLK&!EN&!M0&RESET_B&!D&Q", f"bit{bit}", 30 + 2 * bit) for bit in range(8)]
    path = folder / "build" / "leakage" / "tt" / "jolk_regbank8.instances.csv"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_prediction_by_hand(tmp_path, monkeypatch):
    small_table(tmp_path)
    monkeypatch.chdir(tmp_path)
    rows = playback.instance_rows("tt")
    value = playback.predicted(rows, state("held_idle"), 25.0)
    # D 10110010: bits 0, 2, 3, 6 hold D high (10, 12, 13, 16 pW), bits 1, 4, 5, 7 D low (32, 38, 40, 44 pW),
    # and the gate 5 pW: 51 + 154 + 5 = 210 pW. D read last bit first would give 204 pW.
    print(f"held_idle: {value * 1e12:.4f} pW")
    assert value == pytest.approx(210e-12, rel=1e-6)


def test_state_missing_from_table_fails(tmp_path, monkeypatch, capsys):
    small_table(tmp_path)
    monkeypatch.chdir(tmp_path)
    rows = playback.instance_rows("tt")
    error = fails(capsys, playback.predicted, rows, state("held_enabled"), 25.0)
    assert "held_enabled: no measurement of gate" in error


def test_temperature_missing_from_table_fails(tmp_path, monkeypatch, capsys):
    small_table(tmp_path)
    monkeypatch.chdir(tmp_path)
    rows = playback.instance_rows("tt")
    assert "at 125 C" in fails(capsys, playback.predicted, rows, state("held_idle"), 125.0)


def test_missing_instance_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    message = fails(capsys, playback.instance_rows, "tt")
    assert "missing instance table build/leakage/tt/jolk_regbank8.instances.csv" in message


def test_garbled_instance_table_fails(tmp_path, monkeypatch, capsys):
    path = small_table(tmp_path)
    path.write_text(path.read_text().replace("bit3,0,0,0,0,1.3", "bit3,0,0,0,0,1.3x", 1))
    monkeypatch.chdir(tmp_path)
    assert "cannot read the row" in fails(capsys, playback.instance_rows, "tt")


# Bench verdict from answered runs

def uniform_table(folder, power_pw):
    """Every instance of every bank state at 25 C draws the same power."""
    rows = [COLUMNS] + [table_row(entry.label, instance, power_pw)
                        for entry in bank.bank_states() for instance in bank.INSTANCES]
    path = folder / "build" / "leakage" / "tt" / "jolk_regbank8.instances.csv"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(rows) + "\n")


def bench_environment(tmp_path, monkeypatch):
    (tmp_path / "header.sp").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.chdir(tmp_path)


def answered(monkeypatch, direct):
    """Answer each transient with 0 V on every probe and each operating point with the state's direct power on
    VPWR and its outputs at their levels."""
    runs = []

    def ngspice(deck, folder, name, strict):
        state_name = re.match(r"\* playback \w[\w ]* (\w+)$", deck.splitlines()[0]).group(1)
        runs.append((state_name, name))
        entry = state(state_name)
        lines = []
        for line in deck.splitlines():
            if not line.startswith("print "):
                continue
            probe = line.removeprefix("print ")
            value = 0.0
            if name == "point" and probe == "i(vVPWR)":
                value = -direct.get(state_name, 90e-12) / 1.8
            elif name == "point" and probe.startswith("v("):
                value = held_values(entry)[probe.lower()]
            lines.append(f"{probe} = {value:.9e}")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(playback, "ngspice", ngspice)
    return runs


@pytest.mark.parametrize("first, last, worst", [
    # Every prediction is 9 x 10 pW = 90 pW, and the other states run at 90 pW.
    # 94.5 pW direct: 4.5 / max(1.89, 1.8) = 2.381; 88.9 pW: 1.1 / max(1.778, 1.8) = 0.611
    (88.9e-12, 94.5e-12, 4.5 / 1.89),
    (94.5e-12, 88.9e-12, 4.5 / 1.89),
    # 91 pW: 1 / 1.82 = 0.549; 89 pW: 1 / 1.8 = 0.556
    (91e-12, 89e-12, 1 / 1.8),
    (89e-12, 91e-12, 1 / 1.8),
])
def test_bench_reports_the_worst_state(tmp_path, monkeypatch, capsys, first, last, worst):
    bench_environment(tmp_path, monkeypatch)
    uniform_table(tmp_path, 10)
    runs = answered(monkeypatch, {"held_idle": first, "latch_open_enable_low": last})
    playback.main()
    out = capsys.readouterr().out
    print(out)
    shares = [float(value) for value in re.findall(r"^excess = (\S+)$", out, re.M)]
    assert len(shares) == 10
    assert out.splitlines()[-1] == f"worst_excess = {worst:.4f}"
    assert max(shares) == pytest.approx(worst, abs=1e-4)
    assert len(runs) == 20 and runs[:2] == [("held_idle", "transient"), ("held_idle", "point")]


def test_refused_words_in_a_log_fail(tmp_path, capsys, monkeypatch):
    # A stand-in ngspice that writes a log with a solver note and exits 0
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\nprintf "Note: Starting source stepping\\nv(q0) = 1.8\\n" > "$3"\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{Path(sys.executable).parent}:/usr/bin:/bin")
    log = playback.ngspice("* deck\n", tmp_path / "run", "transient", strict=False)
    assert "source stepping" in log.lower()
    with pytest.raises(playback.DirectError, match="reported 'source stepping'"):
        playback.ngspice("* deck\n", tmp_path / "run", "point", True)


def test_bench_refuses_missing_table_before_simulating(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    runs = answered(monkeypatch, {})
    assert "missing instance table" in fails(capsys, playback.main)
    assert runs == []


def test_bench_refuses_broken_list_before_simulating(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    uniform_table(tmp_path, 10)
    monkeypatch.setattr(playback, "STATES_PATH", edited(tmp_path / "states.csv", "held_idle", {"D": "11111111"}))
    runs = answered(monkeypatch, {})
    assert "held_idle: every D and every Q is uniform" in fails(capsys, playback.main)
    assert runs == []


def test_bench_refuses_level_off(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    uniform_table(tmp_path, 10)
    answered(monkeypatch, {})
    original = playback.check_outputs

    # Drop Q3 of the first state to mid-rail
    def check_outputs(entry, values, vdd):
        original(entry, {**values, "v(q3)": 0.9} if entry.name == "held_idle" else values, vdd)

    monkeypatch.setattr(playback, "check_outputs", check_outputs)
    assert "held_idle: Q3 is 0.9 V, not 1.8 V" in fails(capsys, playback.main)


def test_unprinted_transient_node_fails(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    uniform_table(tmp_path, 10)
    monkeypatch.setattr(playback, "ngspice", lambda deck, folder, name, strict: "v(gclk)[last] = 0.0\n")
    assert "held_idle: transient printed no value for Q0" in fails(capsys, playback.main)


def test_unparsed_environment_fails(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", "1v8")
    assert "cannot read the signoff environment" in fails(capsys, playback.main)


# One state's session pair in ngspice

def test_one_state_direct_run(tmp_path):
    from jolk import kit
    entry = state("held_idle")
    header = tmp_path / "header.sp"
    header.write_text(f'.lib "{kit.model_lib()}" tt\n.temp 25\n.param vdd=1.8\n')
    cells = kit.cell_spice()
    ports, nodes = {}, {}
    for cell in (playback.GATE_CELL, playback.BIT_CELL):
        ports[cell], nodes[cell] = playback.subcircuit(cells, cell)
    print(f"running {entry.name} at tt 25 C, two ngspice sessions")
    power = playback.run_state(entry, tmp_path / entry.name, header.read_text(), cells, ports,
                               playback.bank_nodes(nodes), 1.8)
    print(f"{entry.name}: direct {power * 1e12:.4f} pW")
    point = (tmp_path / entry.name / "point.sp").read_text()
    assert point.index(".option gmin=1e-15") > point.index(".param vdd=1.8")
    assert point.count(".nodeset v(") == len(playback.bank_nodes(nodes))
    # Nine cells of tens of pW each; the built table composes 167.5 pW for this state
    assert 50e-12 < power < 500e-12
