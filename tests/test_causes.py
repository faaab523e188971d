# Kit comparison causes tests

import math
import re
import shutil
import statistics
import string
from pathlib import Path

import pytest

from jolk import causes, cli, compare, consistency, devices, kit, kitlib, leakage, liberty, netlist, ngspice, report, states
from jolk.causes import CauseError
from jolk.compare import ComparisonError
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "causes"
BUILD = CASES / "build"
PLAIN = CASES / "plain"
POINT = "ff_n40C_1v95"
VDD = 1.95
DLXTN = "sky130_fd_sc_hd__dlxtn_1"
LEAKAGE = BUILD / "leakage" / "ff" / "dlxtn_1.csv"
DEVICES = BUILD / "devices" / "ff" / "dlxtn_1.n40C.csv"

# The case table's states, power at -40 C (pW), slope to 100 C and VPB share, as written into it
CASE = {
    "!D&!GATE_N&!Q": (10.0, 30.0, 0.90),
    "!D&GATE_N&!Q": (12.0, 40.0, 0.95),
    "!D&GATE_N&Q": (8.0, 25.0, 0.99),
    "D&!GATE_N&Q": (20.0, 50.0, 0.80),
    "D&GATE_N&!Q": (15.0, 35.0, 0.97),
    "D&GATE_N&Q": (9.0, 45.0, 0.85),
}


def kit_value(corner: str, cell: str, when: str) -> float:
    """The kit's leakage of one state in W, read with a plain expression rather than the project's reader."""
    text = kit.liberty(corner).read_text()
    assert re.search(r'leakage_power_unit\s*:\s*"1nW"', text)
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    block = text[start:text.index("pin (", start)]
    found = dict((name, float(value)) for value, name in
                 re.findall(r'value\s*:\s*([-+0-9.eE]+);\s*when\s*:\s*"([^"]+)";', block))
    return found[when] * 1e-9


def cold_records():
    return causes.loop_records(LEAKAGE, "dlxtn_1", "ff", -40.0)


def copy_build(tmp_path) -> Path:
    build = tmp_path / "build"
    shutil.copytree(BUILD, build)
    return build


# Median, least and greatest

@pytest.mark.parametrize("values, least, greatest", [
    ({"a": 1.0, "b": 2.0, "c": 3.0}, "a", "c"),
    ({"c": 3.0, "b": 2.0, "a": 1.0}, "a", "c"),
    ({"a": 3.0, "b": 2.0, "c": 1.0}, "c", "a"),
    ({"c": 1.0, "b": 2.0, "a": 3.0}, "c", "a"),
])
def test_spread_in_both_orders(values, least, greatest):
    found = causes.spread(values, "case")
    print(found)
    assert (found.least_state, found.greatest_state) == (least, greatest)
    assert (found.least, found.median, found.greatest) == (1.0, 2.0, 3.0)


def test_spread_of_an_even_count_and_a_tie():
    found = causes.spread({"d": 4.0, "b": 1.0, "a": 1.0, "c": 4.0}, "case")
    assert found.median == 2.5
    assert (found.least_state, found.greatest_state) == ("a", "c")


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": math.inf}, {"a": "1"}, {"a": True}])
def test_spread_refuses(values):
    with pytest.raises(CauseError):
        causes.spread(values, "case")


# Loop table

def test_loop_records_of_the_case():
    records = cold_records()
    assert list(records) == list(CASE)
    assert records["D&!GATE_N&Q"]["power"] == pytest.approx(20e-12)
    assert len(causes.loop_records(LEAKAGE, "dlxtn_1", "ff", 100.0)) == 6


def with_line(tmp_path, old: str, new: str) -> Path:
    text = LEAKAGE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "dlxtn_1.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("1.000000e-11\n", "1.0000x0e-11\n", "cannot read the row"),
    ("1.000000e-11\n", "nan\n", "cannot read the row"),
    ("1.000000e-11\n", "0.000000e+00\n", "has the power 0 W"),
    (",D&GATE_N&Q,IQ=1,-40", ",D&GATE_N&!Q,IQ=1,-40", "appears twice at -40 C"),
    ("sky130_fd_sc_hd__dlxtn_1,ff,D&GATE_N&Q,IQ=1,-40", "sky130_fd_sc_hd__dlxtn_1,tt,D&GATE_N&Q,IQ=1,-40", "not .* at ff"),
])
def test_loop_records_refuse(tmp_path, old, new, message):
    with pytest.raises((CauseError, SimulationError), match=message):
        causes.loop_records(with_line(tmp_path, old, new), "dlxtn_1", "ff", -40.0)


def test_loop_records_need_the_table_and_the_temperature(tmp_path):
    with pytest.raises(SimulationError, match="missing leakage table"):
        causes.loop_records(tmp_path / "dlxtn_1.csv", "dlxtn_1", "ff", -40.0)
    with pytest.raises(CauseError, match="no rows at 25 C"):
        causes.loop_records(LEAKAGE, "dlxtn_1", "ff", 25.0)
    with pytest.raises(CauseError, match="not sky130_fd_sc_hd__dlxtn_2 at ff"):
        causes.loop_records(LEAKAGE, "dlxtn_2", "ff", -40.0)


# Shares and slopes

def test_rail_shares_by_hand():
    shares = causes.rail_shares(cold_records(), VDD)
    for when, (_, _, share) in CASE.items():
        assert shares[when] == pytest.approx(share, rel=1e-6)
    found = causes.spread(shares, "VPB")
    assert found.median == pytest.approx(0.925, rel=1e-6)
    assert (found.least_state, found.greatest_state) == ("D&!GATE_N&Q", "!D&GATE_N&Q")


def expected_mechanisms(when: str) -> dict[str, float]:
    share = CASE[when][2]
    return {"PMOS GIDL and GISL": share - 0.02, "of it in hvt PMOS": share - 0.02, "NMOS GIDL and GISL": 0.0,
            "channel (subthreshold)": 1.0 - share, "junction": 0.02, "gate": 0.0, "impact ionisation": 0.0}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_mechanism_shares_by_hand(tmp_path, order):
    path = DEVICES
    if order == "reversed":
        lines = DEVICES.read_text().splitlines()
        path = tmp_path / "dlxtn_1.n40C.csv"
        path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    shares = causes.mechanism_shares(path, "dlxtn_1", "ff", -40.0, cold_records(), VDD)
    for when in CASE:
        for name, share in expected_mechanisms(when).items():
            assert shares[name][when] == pytest.approx(share, rel=1e-6, abs=1e-9), (name, when)
    channel = causes.spread(shares["channel (subthreshold)"], "channel")
    assert (channel.least_state, channel.greatest_state) == ("!D&GATE_N&Q", "D&!GATE_N&Q")


def scaled_devices(tmp_path, factor: float) -> Path:
    """The case's device table with the powers of one state scaled, so that its total moves by the factor."""
    rows = devices.read_csv(DEVICES)
    for row in rows:
        if row["when"] == "D&!GATE_N&Q":
            row["mechanisms"] = {name: value * factor for name, value in row["mechanisms"].items()}
    path = tmp_path / "dlxtn_1.n40C.csv"
    devices.write_csv(rows, path)
    return path


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("part, passes", [(0.99, True), (1.01, False)])
def test_device_power_just_past_the_loop(tmp_path, sign, part, passes):
    # 1% of 20 pW plus 1 fA at 1.95 V
    bound = 0.01 * 20e-12 + 1e-15 * VDD
    path = scaled_devices(tmp_path, 1.0 + sign * part * bound / 20e-12)
    if passes:
        causes.mechanism_shares(path, "dlxtn_1", "ff", -40.0, cold_records(), VDD)
    else:
        with pytest.raises(CauseError, match="the devices of D&!GATE_N&Q draw"):
            causes.mechanism_shares(path, "dlxtn_1", "ff", -40.0, cold_records(), VDD)


def test_device_table_without_power_is_refused(tmp_path):
    # A loop power of 1 fW leaves a device total of zero within the bound, so only the power check refuses it
    records = cold_records()
    records["D&!GATE_N&Q"]["power"] = 1e-15
    with pytest.raises(CauseError, match="the devices of D&!GATE_N&Q draw 0.0000e\\+00 W, so no share can be taken"):
        causes.mechanism_shares(scaled_devices(tmp_path, 0.0), "dlxtn_1", "ff", -40.0, records, VDD)


def device_text(tmp_path, old: str, new: str, count: int = 1) -> Path:
    text = DEVICES.read_text()
    assert text.count(old) == count
    path = tmp_path / "dlxtn_1.n40C.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, count, error, message", [
    ("8.800000000e-12", "8.8000x0000e-12", 1, SimulationError, "cannot read the row"),
    ("8.800000000e-12", "inf", 1, SimulationError, "cannot read the row"),
    (",every,", ",lowest,", 12, CauseError, "not every state"),
    (",-40,every,", ",25,every,", 12, CauseError, "not every state"),
    ("P_gate_W,P_impact_W", "P_gate_W,P_impact", 1, SimulationError, "the header is not the device table's"),
])
def test_device_table_refused(tmp_path, old, new, count, error, message):
    with pytest.raises(error, match=message):
        causes.mechanism_shares(device_text(tmp_path, old, new, count), "dlxtn_1", "ff", -40.0, cold_records(), VDD)


def test_device_table_without_mechanisms_or_a_state(tmp_path):
    rows = devices.read_csv(DEVICES)
    for row in rows:
        del row["mechanisms"]
    path = tmp_path / "plain_columns.csv"
    devices.write_csv(rows, path)
    with pytest.raises(CauseError, match="has no mechanism powers"):
        causes.mechanism_shares(path, "dlxtn_1", "ff", -40.0, cold_records(), VDD)

    lines = [line for line in DEVICES.read_text().splitlines() if ",D&GATE_N&Q," not in line]
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CauseError, match=r"the states \['D&GATE_N&Q'\] do not pair up"):
        causes.mechanism_shares(path, "dlxtn_1", "ff", -40.0, cold_records(), VDD)

    with pytest.raises(SimulationError, match="missing device table"):
        causes.mechanism_shares(tmp_path / "none.csv", "dlxtn_1", "ff", -40.0, cold_records(), VDD)


def test_slopes_and_ratios_need_paired_states():
    assert causes.slopes({"a": 2.0, "b": 4.0}, {"b": 8.0, "a": 10.0}) == {"a": 5.0, "b": 2.0}
    assert causes.ratios({"a": 3.0}, {"a": 2.0}) == {"a": 1.5}
    with pytest.raises(CauseError, match="do not pair up"):
        causes.slopes({"a": 2.0}, {"b": 8.0})
    with pytest.raises(CauseError, match="do not pair up"):
        causes.ratios({"a": 2.0, "b": 1.0}, {"a": 8.0})


@pytest.mark.parametrize("corner, hot", [("tt_025C_1v80", "tt_100C_1v80"), ("ff_n40C_1v95", "ff_100C_1v95"),
                                         ("ss_n40C_1v60", "ss_100C_1v60")])
def test_hot_point(corner, hot):
    assert causes.hot_point(corner) == hot


@pytest.mark.parametrize("corner", ["tt_100C_1v80", "tt_n40C_1v80", "ff_025C_1v95"])
def test_hot_point_only_of_gated_points(corner):
    with pytest.raises(CauseError, match="not a gated point"):
        causes.hot_point(corner)


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit'"):
        causes.load_point(BUILD, "dlxtn_1", POINT)


# Whole split of the case

def test_split_of_the_case_by_hand():
    item = causes.split(BUILD, "dlxtn_1", POINT, 61.5)
    kit_cold = {when: kit_value(POINT, "dlxtn_1", when) for when in CASE}
    kit_hot = {when: kit_value("ff_100C_1v95", "dlxtn_1", when) for when in CASE}

    ratios = {when: power * 1e-12 / kit_cold[when] for when, (power, _, _) in CASE.items()}
    least = min(ratios, key=ratios.get)
    greatest = max(ratios, key=ratios.get)
    print(f"models over kit: {ratios}")
    assert item.ratio.median == pytest.approx(statistics.median(ratios.values()), rel=1e-6)
    assert (item.ratio.least_state, item.ratio.greatest_state) == (least, greatest)

    kit_slopes = {when: kit_hot[when] / kit_cold[when] for when in CASE}
    assert item.kit_slope.greatest == pytest.approx(max(kit_slopes.values()), rel=1e-9)
    assert item.kit_slope.least_state == min(kit_slopes, key=kit_slopes.get)
    assert item.model_slope.median == pytest.approx(37.5, rel=1e-6)
    assert (item.model_slope.least_state, item.model_slope.greatest_state) == ("!D&GATE_N&Q", "D&!GATE_N&Q")
    assert item.vpb.median == pytest.approx(0.925, rel=1e-6)
    assert item.mechanisms["PMOS GIDL and GISL"].median == pytest.approx(0.905, rel=1e-6)


def test_written_report_of_the_case(tmp_path):
    out = tmp_path / "kit_causes.md"
    count = causes.write(BUILD, PLAIN, BUILD / "report", out, (POINT,))
    lines = out.read_text().splitlines()
    print("\n".join(lines))
    assert count == 1
    assert lines[0] == "<!-- generated by jolk causes; do not edit -->"
    assert lines.count("### dlxtn_1 at ff_n40C_1v95") == 1
    row = next(line for line in lines if line.startswith("| ff_n40C_1v95 | dlxtn_1 |"))
    assert "| 61.50% |" in row and "| 92.5% | 90.5% | 7.5% |" in row and row.endswith("| 37.5 |")
    assert "| nwell (VPB) source | 92.5% | 80.0% (`D&!GATE_N&Q`) | 99.0% (`!D&GATE_N&Q`) |" in lines
    assert "| junction | 2.0% | 2.0% | 2.0% |" in lines

    # The plain cells, model over kit computed here from the case tables
    ratio = 10e-12 / kit_value(POINT, "inv_1", "A")
    plain = next(line for line in lines if line.startswith("| inv_1 | ff_n40C_1v95 | `A` |"))
    assert plain.startswith(f"| inv_1 | ff_n40C_1v95 | `A` | 10.000 | {kit_value(POINT, 'inv_1', 'A') * 1e12:.3f} | "
                            f"{ratio:.3g} | 99.9% |")
    assert sum(line.startswith("| nand2_1 | ff_n40C_1v95 |") for line in lines) == 4
    assert sum(line.startswith("| buf_1 | ff_n40C_1v95 |") for line in lines) == 2


def test_plain_table_of_another_process_is_refused(tmp_path):
    out = tmp_path / "kit_causes.md"
    shutil.copytree(PLAIN, tmp_path / "plain")
    for process in ("tt", "ss"):
        shutil.copytree(PLAIN / "leakage" / "ff", tmp_path / "plain" / "leakage" / process)
    with pytest.raises(CauseError, match="holds sky130_fd_sc_hd__inv_1 at ff, not sky130_fd_sc_hd__inv_1 at tt"):
        causes.write(BUILD, tmp_path / "plain", BUILD / "report", out)
    assert not out.exists()


def test_left_out_cells_by_point():
    found = causes.left_out_cells(BUILD / "report")
    print(found)
    assert set(found) == {"tt_025C_1v80", "ff_n40C_1v95", "ss_n40C_1v60"}
    assert causes.left_out_cells(BUILD / "report", ("tt_025C_1v80",)) == {"tt_025C_1v80": found["tt_025C_1v80"]}


def test_decisions_missing_garbled_or_plain(tmp_path):
    build = copy_build(tmp_path)
    decision = build / "report" / "kit_ss_n40C_1v60.json"
    decision.unlink()
    with pytest.raises(ComparisonError, match="kit_ss_n40C_1v60.json is missing"):
        causes.write(build, PLAIN, build / "report", tmp_path / "out.md")

    decision.write_text('{"corner": "ss_n40C_1v60", "left_out": {"sky130_fd_sc_hd__dfrtp_4": "high"}}')
    with pytest.raises(ComparisonError, match="cannot be read"):
        causes.left_out_cells(build / "report")

    decision.write_text('{"corner": "ss_n40C_1v60", "left_out": {"sky130_fd_sc_hd__inv_1": 60.0}}')
    with pytest.raises(CauseError, match="inv_1 is left out of ss_n40C_1v60, but it is run for this report only"):
        causes.left_out_cells(build / "report")

    with pytest.raises(CauseError, match="not a gated point"):
        causes.left_out_cells(build / "report", ("tt_100C_1v80",))


def test_missing_device_table_fails(tmp_path):
    build = copy_build(tmp_path)
    (build / "devices" / "ff" / "dlxtn_1.n40C.csv").unlink()
    with pytest.raises(SimulationError, match="missing device table"):
        causes.write(build, PLAIN, build / "report", tmp_path / "out.md", (POINT,))


def test_command(tmp_path, capsys):
    out = tmp_path / "kit_causes.md"
    assert cli.main(["causes", "--build", str(BUILD), "--plain-build", str(PLAIN), "--point", POINT,
                     "--out", str(out)]) == 0
    assert out.is_file()

    # A missing decision or output fails the command
    assert cli.main(["causes", "--build", str(tmp_path), "--plain-build", str(PLAIN), "--out", str(out)]) == 1
    assert cli.main(["causes", "--build", str(BUILD), "--plain-build", str(PLAIN)]) == 1
    assert "is missing" in capsys.readouterr().err


# Plain cells stay out of the library

@pytest.mark.parametrize("corner", compare.GATED)
def test_plain_cells_read_as_the_kit(corner):
    for cell in states.PLAIN:
        shipped = kitlib.kit_leakage(kit.liberty(corner), netlist.full_name(cell))
        assert sorted(state.when for state in states.states(cell)) == sorted(shipped)


def test_plain_outputs_follow_the_inputs():
    levels = {cell: {state.when: state.outputs for state in states.states(cell)} for cell in states.PLAIN}
    assert levels["inv_1"] == {"!A": {"Y": 1}, "A": {"Y": 0}}
    assert levels["nand2_1"] == {"!A&!B": {"Y": 1}, "!A&B": {"Y": 1}, "A&!B": {"Y": 1}, "A&B": {"Y": 0}}
    assert levels["buf_1"] == {"!A": {"X": 0}, "A": {"X": 1}}
    assert all(not state.stored for cell in states.PLAIN for state in states.states(cell))
    assert states.plain("sky130_fd_sc_hd__inv_1") and not states.plain("dfrtp_4") and not states.plain("nocell")


def test_liberty_writer_refuses_plain_cells(tmp_path):
    for cell in states.PLAIN:
        with pytest.raises(states.StateError, match="not a library cell"):
            liberty.write_fragment(cell, "ff_n40C_1v95", PLAIN / "leakage" / "ff" / f"{cell}.csv",
                                   tmp_path / "none.csv", tmp_path / f"{cell}.lib", {})
        assert not (tmp_path / f"{cell}.lib").exists()
    assert states.written_function("dlxtn_1").name == "dlxtn_1"


def test_report_refuses_plain_tables():
    with pytest.raises(report.ReportError, match="run for the kit report only"):
        report.load(PLAIN / "leakage" / "ff" / "inv_1.csv")


def test_consistency_flags_a_written_plain_cell():
    tables = {"sky130_fd_sc_hd__dlclkp_2": Path(__file__).parent / "cases" / "consistency" / "dlclkp_2.csv"}
    faults = consistency.check(CASES / "plain.lib", tables)
    print(faults)
    assert faults == ["sky130_fd_sc_hd__inv_1: is run for the kit report only and must not be written"]


# Mechanism powers against ngspice's sources

def test_mechanisms_sum_to_the_source_power(tmp_path):
    deck = string.Template((CASES.parent / "devices" / "lone.sp").read_text()).substitute(model_lib=kit.model_lib())
    found = ngspice.sections(ngspice.run(deck, tmp_path / "run"))
    models = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}
    checked = 0
    for case, lines in found.items():
        for kind, model in models.items():
            sources = {terminal: f"i(v{terminal[0]}{kind})" for terminal in devices.TERMINALS}
            names = {value: f"@m.x{kind}.m{model}[{value}]" for value in devices.VALUES}
            volts = {terminal: f"v({terminal[0]}{kind})" for terminal in devices.TERMINALS}
            printed = ngspice.printed_values(lines, list(sources.values()) + list(names.values()), case)
            settings = lone_settings(deck, case)
            biases = {terminal: settings[f"v{terminal[0]}{kind}"] for terminal in devices.TERMINALS}
            values = {value: printed[name] for value, name in names.items()}
            parts = devices.mechanism_powers(values, biases, devices.polarity(model))
            wanted = sum(-printed[sources[terminal]] * biases[terminal] for terminal in devices.TERMINALS)
            print(f"{case} {model}: mechanisms {sum(parts.values()):.6e} W, sources {wanted:.6e} W, {parts}")
            assert sum(parts.values()) == pytest.approx(wanted, rel=1e-6, abs=2e-15)
            checked += 1
    assert checked == 8


def lone_settings(deck: str, case: str) -> dict[str, float]:
    """The terminal voltages that the lone deck has set when a case begins, the last setting of each."""
    before = deck[:deck.index(f'echo "JOLK-BEGIN {case}"')]
    return {name: float(value) for name, value in re.findall(r"alterparam (\w+)=([-0-9.]+)", before)}


def test_mechanism_columns_round_trip(tmp_path):
    rows = devices.read_csv(DEVICES)
    devices.write_csv(rows, tmp_path / "round.csv")
    assert devices.read_csv(tmp_path / "round.csv") == rows
    del rows[0]["mechanisms"]
    with pytest.raises(SimulationError, match="only some rows carry mechanism powers"):
        devices.write_csv(rows, tmp_path / "mixed.csv")


# Second simulation: the kit's inv_1 by a hand-written deck against the loop

@pytest.fixture(scope="module")
def inv_run(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    library = netlist.read_library(kit.cell_spice())
    (build / "netlist").mkdir()
    netlist.write_flat(netlist.flatten(netlist.full_name("inv_1"), library), build / "netlist" / "inv_1.sp",
                       "flat inv_1 for test_causes")
    print("running the leakage loop of inv_1 at ff")
    leakage.characterise("inv_1", "ff", build / "netlist" / "inv_1.sp", build)
    print("running the device deck of inv_1 at ff, -40 C")
    devices.characterise("inv_1", "ff", build, -40.0)

    print("running the hand-written deck")
    deck = string.Template((CASES / "inv_1_ff_n40C.sp").read_text()).substitute(model_lib=kit.model_lib(),
                                                                                cells=kit.cell_spice())
    lines = ngspice.sections(ngspice.run(deck, build / "run" / "hand"))["inv_1"]
    names = ["i(vpwr)", "i(vpb)", "i(vgnd)", "i(vnb)", "i(va)", "v(y)",
             "@m.xinv.x1.msky130_fd_pr__pfet_01v8_hvt[igisl]", "@m.xinv.x1.msky130_fd_pr__pfet_01v8_hvt[igidl]"]
    return build, ngspice.printed_values(lines, names, "hand-written inv_1")


def test_hand_deck_against_the_loop(inv_run):
    build, hand = inv_run
    assert abs(hand["v(y)"]) < 0.1 * VDD
    levels = {"i(vpwr)": VDD, "i(vpb)": VDD, "i(vgnd)": 0.0, "i(vnb)": 0.0, "i(va)": VDD}
    power = sum(-hand[name] * level for name, level in levels.items())

    point = causes.load_point(build, "inv_1", POINT)
    loop = point.cold["A"]["power"]
    print(f"inv_1 A at {POINT}: hand deck {power * 1e12:.4f} pW, loop {loop * 1e12:.4f} pW")
    assert loop == pytest.approx(power, rel=0.01)

    # The nwell share, and the PMOS's GISL at Y (its named source), which the pfet's sign turns into power
    share = causes.rail_shares(point.cold, VDD)["A"]
    assert share == pytest.approx(-hand["i(vpb)"] * VDD / power, rel=0.01)
    shares = causes.mechanism_shares(build / "devices" / "ff" / "inv_1.n40C.csv", "inv_1", "ff", -40.0,
                                     point.cold, VDD)
    gisl = hand["@m.xinv.x1.msky130_fd_pr__pfet_01v8_hvt[igisl]"] * VDD
    print(f"GISL of X1: {gisl * 1e12:.4f} pW, {gisl / power:.2%} of the power; report {shares['PMOS GIDL and GISL']['A']:.2%}")
    assert shares["PMOS GIDL and GISL"]["A"] == pytest.approx(gisl / power, rel=0.01)
    assert shares["of it in hvt PMOS"]["A"] == pytest.approx(gisl / power, rel=0.01)

    # The model over the kit, against the kit's value read with a plain expression
    line = next(line for line in causes.plain_section(build, ("inv_1",), (POINT,)) if "| `A` |" in line)
    assert f"| {power / kit_value(POINT, 'inv_1', 'A'):.3g} |" in line


def test_device_run_at_one_temperature_keeps_its_checks(inv_run, monkeypatch):
    build, _ = inv_run
    rows = devices.read_csv(build / "devices" / "ff" / "inv_1.n40C.csv")
    assert {(row["when"], row["temp"], row["choice"]) for row in rows} == {("!A", -40.0, "every"), ("A", -40.0, "every")}
    forward = devices.terminal_currents
    monkeypatch.setattr(devices, "terminal_currents",
                        lambda values, sign: forward({**values, "vds": abs(values["vds"])}, sign))
    with pytest.raises(SimulationError, match="more than .* apart"):
        devices.characterise("inv_1", "ff", build, -40.0)
