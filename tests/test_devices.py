# Per-device leakage tests

import string
from pathlib import Path

import pytest

from jolk import devices, kit, leakage, netlist, ngspice
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "devices"
VDD = 1.8

# Pin currents of the five-device table (A)
FIVE_PINS = {"VPWR": 2e-12, "VGND": -9e-12, "VPB": 1e-11, "VNB": 0.0, "CLK": 0.0, "GATE": 0.0}


def five_records(**changes) -> list[dict]:
    currents = {**FIVE_PINS, **changes}
    return [{"cell": "sky130_fd_sc_hd__dlclkp_2", "corner": "tt", "when": "!CLK&!GATE&!GCLK", "pattern": "M0=0",
             "temp": 25.0, "currents": currents, "power": 37.8e-12}]


def power_rows(powers: list[float]) -> list[dict]:
    """One nfet per power, each drawing its channel current from a node at VDD."""
    return [{"when": "!CLK&!GATE&!GCLK", "temp": 25.0, "choice": "lowest", "device": f"X{index}",
             "model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15,
             "nodes": {"drain": f"a_{index}", "gate": "VGND", "source": "VGND", "bulk": "VNB"},
             "volts": {"drain": VDD, "gate": 0.0, "source": 0.0, "bulk": 0.0},
             "currents": {"drain": value / VDD, "gate": 0.0, "source": -value / VDD, "bulk": 0.0,
                          "channel": value / VDD, "gidl": 0.0, "gisl": 0.0}}
            for index, value in enumerate(powers)]


# Terminal currents against ngspice's own source currents

def test_terminal_currents_of_lone_devices(tmp_path):
    deck = string.Template((CASES / "lone.sp").read_text()).substitute(model_lib=kit.model_lib())
    log = ngspice.run(deck, tmp_path / "run")
    found = ngspice.sections(log)
    models = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}
    assert sorted(found) == ["mixed", "off", "on", "reversed"]

    checked = 0
    for case, lines in found.items():
        for kind, model in models.items():
            sources = {terminal: f"i(v{terminal[0]}{kind})" for terminal in devices.TERMINALS}
            names = {value: f"@m.x{kind}.m{model}[{value}]" for value in devices.VALUES}
            printed = ngspice.printed_values(lines, list(sources.values()) + list(names.values()), case)
            currents = devices.terminal_currents({value: printed[name] for value, name in names.items()},
                                                 devices.polarity(model))

            # Compare with the current that each source drives into its terminal. The four
            # sources balance only to the deck's abstol (1 fA), so that is the absolute bound.
            for terminal, source in sources.items():
                wanted = -printed[source]
                print(f"{case} {model} {terminal}: {currents[terminal]:.6e} A, source {wanted:.6e} A")
                assert currents[terminal] == pytest.approx(wanted, rel=1e-6, abs=1e-15)
                checked += 1
    assert checked == 32


def test_reversed_channel_flows_source_to_drain():
    values = dict.fromkeys(devices.VALUES, 0.0)
    values.update(vds=-1.8, id=3e-11, isub=1e-14)
    currents = devices.terminal_currents(values, 1)
    assert currents["channel"] == -3e-11
    assert currents["drain"] == pytest.approx(-3e-11)
    assert currents["source"] == pytest.approx(3e-11 + 1e-14)
    assert currents["bulk"] == pytest.approx(-1e-14)


def test_polarity_refuses_other_devices():
    assert devices.polarity("sky130_fd_pr__special_nfet_01v8") == 1
    assert devices.polarity("sky130_fd_pr__pfet_01v8_hvt") == -1
    with pytest.raises(SimulationError, match="neither an nfet nor a pfet"):
        devices.polarity("sky130_fd_pr__res_generic_po")


# Device table reader

def test_read_five():
    rows = devices.read_csv(CASES / "five.csv")
    assert [row["device"] for row in rows] == ["XA", "XB", "XC", "XD", "XE"]
    assert rows[0]["nodes"]["bulk"] == "VPB"
    assert rows[0]["currents"]["gidl"] == -1e-11
    assert devices.power(rows[0]) == pytest.approx(18e-12)


def test_round_trip(tmp_path):
    rows = devices.read_csv(CASES / "five.csv")
    devices.write_csv(rows, tmp_path / "tt" / "dlclkp_2.csv")
    assert devices.read_csv(tmp_path / "tt" / "dlclkp_2.csv") == rows


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "missing device table"),
    ("header_only.csv", "no rows"),
    ("short_row.csv", r"short_row.csv:4: 23 fields, not 24"),
    ("bad_number.csv", r"bad_number.csv:5: cannot read the row"),
    ("nan_current.csv", r"nan_current.csv:3: cannot read the row"),
    ("bad_choice.csv", r"bad_choice.csv:6: cannot read the row"),
    ("blank_node.csv", r"blank_node.csv:2: cannot read the row"),
    ("no_bulk.csv", "the header is not the device table's"),
])
def test_read_refuses(name, message):
    with pytest.raises(SimulationError, match=message):
        devices.read_csv(CASES / name)


def test_device_listed_twice_is_refused():
    with pytest.raises(SimulationError, match="lists a device twice"):
        devices.runs_of(devices.read_csv(CASES / "twice.csv"))


@pytest.mark.parametrize("name, message", [
    ("nodesets_missing.json", "missing nodeset table"),
    ("nodesets_garbled.json", "cannot read the nodeset table"),
    ("nodesets_nan.json", "gives GCLK the voltage nan"),
    ("nodesets_text.json", "the voltage 'low'"),
    ("nodesets_empty_state.json", "has no node voltages"),
])
def test_nodesets_refused(name, message):
    with pytest.raises(SimulationError, match=message):
        leakage.read_nodesets(CASES / name)


# State choice

def choice_records(order):
    powers = {25.0: {"A": 3e-11, "B": 1e-11, "C": 2e-11}, 125.0: {"A": 4e-10, "B": 6e-10, "C": 5e-10}}
    records = [{"cell": "sky130_fd_sc_hd__dlclkp_2", "when": when, "temp": temp, "power": value}
               for temp, table in powers.items() for when, value in table.items()]
    return records if order == "forward" else records[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_chosen_runs_in_both_orders(order):
    runs = devices.chosen_runs(choice_records(order), VDD)
    assert runs == [
        {"when": "B", "temp": 25.0, "choice": "lowest"},
        {"when": "A", "temp": 25.0, "choice": "highest"},
        {"when": "A", "temp": 125.0, "choice": "lowest"},
        {"when": "B", "temp": 125.0, "choice": "highest"},
    ]


def test_chosen_runs_need_every_temperature():
    records = [record for record in choice_records("forward") if record["temp"] == 25.0]
    with pytest.raises(SimulationError, match="no 125 C rows"):
        devices.chosen_runs(records, VDD)


# Share split

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_dominant_devices_in_both_orders(order):
    rows = devices.read_csv(CASES / "five.csv")
    rows = rows if order == "forward" else rows[::-1]
    chosen, total = devices.dominant(rows)

    # 18 + 9 + 5.4 of 37.8 pW is 85.7%, and 18 + 9 alone is 71.4%
    assert [row["device"] for row in chosen] == ["XA", "XB", "XC"]
    assert total == pytest.approx(37.8e-12)
    assert devices.nwell_power(rows) / total == pytest.approx(18 / 37.8)
    assert [devices.path_of(row) for row in chosen] == ["nwell bulk (VPB)", "channel", "channel"]


@pytest.mark.parametrize("powers, count", [
    ([50e-12, 29.9e-12, 20.1e-12], 3),
    ([50e-12, 30.1e-12, 19.9e-12], 2),
    ([20.1e-12, 29.9e-12, 50e-12], 3),
    ([19.9e-12, 30.1e-12, 50e-12], 2),
])
def test_dominant_just_past_the_share(powers, count):
    chosen, _ = devices.dominant(power_rows(powers))
    assert len(chosen) == count
    assert devices.power(chosen[0]) == pytest.approx(50e-12)


def test_dominant_refuses_no_power():
    with pytest.raises(SimulationError, match="draw 0.000e\\+00 W in total"):
        devices.dominant(power_rows([0.0, 0.0]))


def test_report_section_of_five():
    lines = devices.report_section(CASES / "five.csv")
    text = "\n".join(lines)
    print(text)
    assert lines[0] == "### Dominant devices of sky130_fd_sc_hd__dlclkp_2 at tt"
    assert "Every gate current is zero in these runs." in text
    assert ("Lowest state at 25 C, `!CLK&!GATE&!GCLK`: the devices draw 37.800 pW, "
            "and bulk current into the nwell (VPB) carries 47.6% of it.") in lines
    assert "| XA | sky130_fd_pr__pfet_01v8_hvt | 0.42/0.15 | 47.6% | 100% | nwell bulk (VPB) |" in lines
    assert "| XC | sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 14.3% | 0% | channel |" in lines
    assert not any(line.startswith("| XD") for line in lines)


def test_report_section_refuses_missing_table(tmp_path):
    with pytest.raises(SimulationError, match="missing device table"):
        devices.report_section(tmp_path / "dlclkp_2.csv")


# Rail check

def test_rails_agree():
    rows = devices.read_csv(CASES / "five.csv")
    assert devices.rail_sums(rows, FIVE_PINS) == pytest.approx(FIVE_PINS)
    assert devices.check_rails(rows, five_records()) == len(FIVE_PINS)


@pytest.mark.parametrize("changes, passes", [
    # 1% of the loop's value plus 1 fA, either side of the bound
    ({"VGND": -9e-12 * 1.0101}, True),
    ({"VGND": -9e-12 * 1.0103}, False),
    ({"VGND": -9e-12 * 0.9903}, True),
    ({"VGND": -9e-12 * 0.9897}, False),
    ({"VNB": 0.9e-15}, True),
    ({"VNB": 1.1e-15}, False),
    # a factor of 2 and a swapped rail
    ({"VPB": 2e-11}, False),
    ({"VPWR": 1e-11, "VPB": 2e-12}, False),
    ({"VGND": 0.0, "VNB": -9e-12}, False),
    ({"VGND": 9e-12}, False),
])
def test_rails_just_past_the_bound(changes, passes):
    rows = devices.read_csv(CASES / "five.csv")
    if passes:
        devices.check_rails(rows, five_records(**changes))
    else:
        with pytest.raises(SimulationError, match="more than .* apart"):
            devices.check_rails(rows, five_records(**changes))


def test_rails_need_the_loop_state():
    rows = devices.read_csv(CASES / "five.csv")
    records = five_records()
    records[0]["temp"] = 125.0
    with pytest.raises(SimulationError, match="no !CLK&!GATE&!GCLK at 25 C"):
        devices.check_rails(rows, records)


def test_rails_need_every_rail():
    rows = devices.read_csv(CASES / "five.csv")
    records = five_records()
    del records[0]["currents"]["VPB"]
    with pytest.raises(SimulationError, match="no VPB current"):
        devices.check_rails(rows, records)


# Current balance at inner nodes

def stack(drawn=2e-12, returned=2e-12, order=list):
    """A pfet from VPWR and an nfet to VGND in series through the inner node mid."""
    def device(name, model, drain, source, into_drain, into_source):
        return {"cell": "sky130_fd_sc_hd__dlclkp_2", "corner": "tt", "when": "!CLK&!GATE&!GCLK", "temp": 25.0,
                "choice": "lowest", "device": name, "model": model, "w": 0.42, "l": 0.15,
                "nodes": {"drain": drain, "gate": "CLK", "source": source, "bulk": "VNB" if "nfet" in model else "VPB"},
                "currents": {"drain": into_drain, "gate": 0.0, "source": into_source, "bulk": 0.0}}

    rows = [device("XP", "sky130_fd_pr__pfet_01v8_hvt", "mid", "VPWR", -drawn, drawn),
            device("XN", "sky130_fd_pr__nfet_01v8", "mid", "VGND", returned, -returned)]
    return order(rows)


PINS = ("VPWR", "VGND", "VPB", "VNB", "CLK", "GATE")


@pytest.mark.parametrize("order", [list, lambda rows: rows[::-1]], ids=["listed", "reversed"])
@pytest.mark.parametrize("returned, passes", [
    # 1% of the larger current at mid plus 1 fA, either side of the bound
    (2e-12, True),
    (2e-12 * 1.0105, True),
    (2e-12 * 1.0111, False),
    (2e-12 * 0.9897, True),
    (2e-12 * 0.9885, False),
    (1e-12, False),
])
def test_inner_node_balance(order, returned, passes):
    rows = stack(returned=returned, order=order)
    if passes:
        assert devices.check_nodes(rows, PINS) == 1
    else:
        with pytest.raises(SimulationError, match="into mid sum to"):
            devices.check_nodes(rows, PINS)


def test_dropped_device_fails():
    rows = [row for row in stack() if row["device"] != "XN"]
    with pytest.raises(SimulationError, match="into mid sum to -2.0000e-12 A"):
        devices.check_nodes(rows, PINS)


# Real run of dlclkp_2

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    library = netlist.read_library(kit.cell_spice())
    flat = netlist.flatten(netlist.full_name("dlclkp_2"), library)
    (build / "netlist").mkdir()
    netlist.write_flat(flat, build / "netlist" / "dlclkp_2.sp", "flat dlclkp_2 for test_devices")
    print("running the leakage loop of dlclkp_2")
    leakage.characterise("dlclkp_2", "tt", build / "netlist" / "dlclkp_2.sp", build)
    print("running the device deck of dlclkp_2")
    rows = devices.characterise("dlclkp_2", "tt", build)
    return build, rows


def test_real_run(real):
    build, rows = real
    table = devices.read_csv(build / "devices" / "tt" / "dlclkp_2.csv")
    records = leakage.read_csv(build / "leakage" / "tt" / "dlclkp_2.csv")
    assert len(table) == len(rows) == 4 * 22
    assert devices.check_rails(table, records) == 4 * 6

    # Every run's device power against the loop's source power
    loop = {(record["when"], record["temp"]): record["power"] for record in records}
    for (when, temp, choice), members in devices.runs_of(table).items():
        total = sum(devices.power(row) for row in members)
        print(f"{choice} {when} at {temp:g} C: devices {total:.4e} W, loop {loop[when, temp]:.4e} W")
        assert total == pytest.approx(loop[when, temp], rel=1e-3)

    lines = devices.report_section(build / "devices" / "tt" / "dlclkp_2.csv")
    assert sum(line.startswith("| device |") for line in lines) == 4


def test_real_run_catches_a_lost_reverse_mode(real, monkeypatch):
    build, _ = real
    forward = devices.terminal_currents
    monkeypatch.setattr(devices, "terminal_currents",
                        lambda values, sign: forward({**values, "vds": abs(values["vds"])}, sign))
    with pytest.raises(SimulationError, match="more than .* apart"):
        devices.characterise("dlclkp_2", "tt", build)
