# Kit Liberty and LEF reader tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from jolk import kit, kitlib

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kitlib"
DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"

# Corners rendered for the tool checks, one per process
TOOL_CORNERS = ("tt_125C_1v80", "ff_025C_1v95", "ss_125C_1v60")


@pytest.fixture(scope="module")
def tt_source():
    return kitlib.kit_source("tt", 1.80)


@pytest.fixture(scope="module")
def tt_header(tt_source):
    return kitlib.read_header(tt_source)


@pytest.fixture(scope="module")
def rendered_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headers")
    files = []
    for corner in TOOL_CORNERS:
        process, temp, vdd = kit.parse_liberty_corner(corner)
        text = kitlib.render_header(kitlib.read_header(kitlib.kit_source(process, vdd)), f"jolk__{corner}", temp)
        path = folder / f"jolk__{corner}.lib"
        path.write_text(text + "}\n")
        files.append(path)
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the rendered header cannot be checked")
    return path


def kit_attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    assert match, name
    return match.group(1)


# Source selection

def test_kit_source_per_process():
    assert kitlib.kit_source("tt", 1.80).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kitlib.kit_source("ff", 1.95).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert kitlib.kit_source("ss", 1.60).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"


def test_kit_source_rejects_other_voltage_and_process():
    with pytest.raises(kit.KitError, match="1.80 V"):
        kitlib.kit_source("tt", 1.81)
    with pytest.raises(kit.KitError, match="no process corner"):
        kitlib.kit_source("sf", 1.80)


def test_wrong_kit_raises(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kitlib.kit_source("tt", 1.80)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.lef()


# Header

def test_header_units_and_voltage_match_kit(tt_source, tt_header):
    text = tt_source.read_text()[:20000]
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert tt_header.units[name] == kit_attribute(text, name)
    scale, unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"(\w+)"\s*\)', text).groups()
    assert tt_header.units["capacitive_load_unit"] == f"{float(scale):g}{unit}"
    assert tt_header.leakage_unit == 1e-9

    assert tt_header.voltage == float(kit_attribute(text, "nom_voltage")) == 1.80
    assert tt_header.temperature == float(kit_attribute(text, "nom_temperature")) == 25.0
    supplies = {name: float(value) for name, value in re.findall(r'voltage_map\("(\w+)",\s*([\d.]+)\)', text)}
    assert tt_header.voltage_map == supplies
    assert tt_header.corner == "tt_025C_1v80"


@pytest.mark.parametrize("process, vdd, temp", [("ff", 1.95, -40.0), ("ss", 1.60, -40.0)])
def test_header_of_other_processes(process, vdd, temp):
    header = kitlib.read_header(kitlib.kit_source(process, vdd))
    assert (header.process, header.voltage, header.temperature) == (process, vdd, temp)
    assert header.voltage_map["VPWR"] == vdd


def test_small_header_before_cells():
    header = kitlib.read_header(CASES / "small.lib")
    assert header.corner == "tt_025C_1v80"
    assert header.leakage_unit == 1e-12
    assert header.voltage_map == {"VPWR": 1.80, "VGND": 0.0}
    assert kitlib.read_header(CASES / "header_only.lib").corner == "tt_025C_1v80"


@pytest.mark.parametrize(
    "case, problem",
    [
        ("unbalanced.lib", "unbalanced braces"),
        ("extra_brace.lib", "unbalanced braces"),
        ("no_colon.lib", r"no_colon.lib:6: cannot parse"),
        ("no_group.lib", "no library group"),
        ("no_library.lib", "not a named library group"),
        ("no_leakage_unit.lib", "no leakage_power_unit"),
        ("bad_leakage_unit.lib", "not a power unit"),
        ("no_voltage_map.lib", "no voltage_map"),
        ("no_operating_conditions.lib", "0 operating_conditions groups"),
        ("no_nom_voltage.lib", "no nom_voltage"),
        ("nom_voltage_off.lib", "nom_voltage 1.81 differs"),
    ],
)
def test_garbled_header_raises(case, problem):
    with pytest.raises(kitlib.LibertyError, match=problem) as error:
        kitlib.read_header(CASES / case)
    assert case in str(error.value)


def test_missing_file_raises(tmp_path):
    with pytest.raises(kit.KitError, match="missing kit file"):
        kitlib.read_header(tmp_path / "absent.lib")
    with pytest.raises(kit.KitError, match="missing kit file"):
        kitlib.kit_leakage(tmp_path / "absent.lib", DLCLKP)
    with pytest.raises(kit.KitError, match="missing kit file"):
        kitlib.lef_area(tmp_path / "absent.lef", DFRTP)


# Rendering

def test_render_moves_temperature_only(tt_header):
    text = kitlib.render_header(tt_header, "jolk__tt_125C_1v80", 125.0)
    assert text.splitlines()[0] == (
        "/* generated by jolk from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib header; do not edit */"
    )
    with pytest.raises(LibertyParserError):
        parse_liberty(text)

    library = parse_liberty(text + "}\n")
    assert library.args[0].value == "jolk__tt_125C_1v80"
    assert library["default_operating_conditions"].value == "tt_125C_1v80"
    assert library["nom_temperature"] == 125.0
    assert library["nom_voltage"] == 1.80
    condition = library.get_group("operating_conditions")
    assert condition.args[0].value == "tt_125C_1v80"
    assert condition["temperature"] == 125.0
    assert condition["voltage"] == 1.80
    assert not library.get_groups("lu_table_template")

    # Compare every other library attribute with the kit
    def attributes(group):
        return [(a.name, str(a.value)) for a in group.attributes]

    changed = {"default_operating_conditions", "nom_temperature"}
    assert [a for a in attributes(library) if a[0] not in changed] == [
        a for a in attributes(tt_header.library) if a[0] not in changed
    ]
    assert tt_header.library["nom_temperature"] == 25.0


def test_render_at_minus_40(tt_header):
    text = kitlib.render_header(tt_header, "jolk__tt_n40C_1v80", -40.0)
    assert 'operating_conditions ("tt_n40C_1v80")' in text
    assert "nom_temperature : -40.0;" in text


def test_render_rejects_temperature_off_the_name(tt_header):
    kitlib.render_header(tt_header, "jolk__tt_125C_1v80", 125.0)
    with pytest.raises(ValueError, match="does not survive"):
        kitlib.render_header(tt_header, "jolk__tt_125C_1v80", 125.001)


def test_render_rejects_library_name_of_other_corner(tt_header):
    with pytest.raises(ValueError, match="does not end with __tt_125C_1v80"):
        kitlib.render_header(tt_header, "jolk__tt_025C_1v80", 125.0)
    with pytest.raises(ValueError, match="does not end with __tt_125C_1v80"):
        kitlib.render_header(tt_header, "jolk__tt_125C_1v95", 125.0)


def test_sta_reads_rendered_header(rendered_files, tmp_path):
    sta = tool("sta")
    script = tmp_path / "read.tcl"
    script.write_text(
        "".join(f'read_liberty {path}\nputs "read [get_name [get_libs jolk__{corner}]]"\n'
                for path, corner in zip(rendered_files, TOOL_CORNERS))
    )
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120
    )
    output = (result.stdout + result.stderr).splitlines()
    print("\n".join(output))
    assert result.returncode == 0
    assert output == [f"read jolk__{corner}" for corner in TOOL_CORNERS]


def test_yosys_reads_rendered_header(rendered_files):
    yosys = tool("yosys")
    commands = "; ".join(f"read_liberty -lib {path}" for path in rendered_files)
    result = subprocess.run([yosys, "-p", commands], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert output.count("Imported 0 cell types from liberty file.") == len(rendered_files), output


# Cells

def test_kit_pg_pins_dlclkp(tt_source):
    pins = kitlib.kit_pg_pins(tt_source, DLCLKP)
    assert {pin["name"]: pin["pg_type"] for pin in pins} == {
        "VGND": "primary_ground",
        "VNB": "pwell",
        "VPB": "nwell",
        "VPWR": "primary_power",
    }
    assert all(pin["voltage_name"] == pin["name"] for pin in pins)
    bias = {pin["name"]: pin.get("related_bias_pin") for pin in pins}
    assert bias == {"VGND": "VNB", "VNB": None, "VPB": None, "VPWR": "VPB"}


def test_kit_pins_dlclkp(tt_source):
    pins = {pin["name"]: pin for pin in kitlib.kit_pins(tt_source, DLCLKP)}
    assert set(pins) == {"CLK", "GATE", "GCLK", "M0"}
    assert pins["CLK"]["clock"] is True and pins["CLK"]["clock_gate_clock_pin"] is True
    assert pins["GATE"]["clock"] is False and pins["GATE"]["clock_gate_enable_pin"] is True
    assert pins["GCLK"]["direction"] == "output" and pins["GCLK"]["clock_gate_out_pin"] is True
    assert pins["M0"]["direction"] == "internal"
    assert all(pin["related_power_pin"] == "VPWR" and pin["related_ground_pin"] == "VGND" for pin in pins.values())
    assert not any("capacitance" in pin for pin in pins.values())


def test_kit_leakage_dlclkp(tt_source):
    leakage = kitlib.kit_leakage(tt_source, DLCLKP)
    assert len(leakage) == 6

    # Read the same states straight from the kit text
    text = tt_source.read_text()
    start = text.index(f'cell ("{DLCLKP}")')
    cell = text[start : text.index("pg_pin", start)]
    states = re.findall(r'value : ([\d.]+);\s*when : "([^"]+)";', cell)
    assert len(states) == 6
    assert leakage == {when: pytest.approx(float(value) * 1e-9, rel=1e-12) for value, when in states}


def test_small_leakage_in_picowatts():
    assert kitlib.kit_leakage(CASES / "small.lib", "latch_ok") == {"D": 2.5e-12, "!D": 4.0e-12}


@pytest.mark.parametrize(
    "cell, problem",
    [
        ("latch_empty", "no leakage_power groups"),
        ("latch_twice", "D appears twice"),
        ("latch_no_value", "has no value"),
        ("latch_open", "is not closed"),
        ("latch_missing", "no cell latch_missing"),
    ],
)
def test_garbled_leakage_raises(cell, problem):
    with pytest.raises(kitlib.LibertyError, match=problem):
        kitlib.kit_leakage(CASES / "small.lib", cell)


def test_kit_leakage_of_missing_cell_raises(tt_source):
    with pytest.raises(kitlib.LibertyError, match="no cell sky130_fd_sc_hd__dlclkp_3"):
        kitlib.kit_leakage(tt_source, "sky130_fd_sc_hd__dlclkp_3")


def test_garbled_pins_raise():
    with pytest.raises(kitlib.LibertyError, match="VDDX"):
        kitlib.kit_pg_pins(CASES / "small.lib", "latch_bad_supply")
    with pytest.raises(kitlib.LibertyError, match="no pg_pin groups"):
        kitlib.kit_pg_pins(CASES / "small.lib", "latch_empty")
    with pytest.raises(kitlib.LibertyError, match="no direction"):
        kitlib.kit_pins(CASES / "small.lib", "latch_no_direction")
    with pytest.raises(kitlib.LibertyError, match="no pin groups"):
        kitlib.kit_pins(CASES / "small.lib", "latch_empty")
    with pytest.raises(kitlib.LibertyError, match="nextstate_type 'scan_out'"):
        kitlib.kit_pins(CASES / "small.lib", "latch_bad_nextstate")


def test_kit_pins_of_scan_flop_and_test_pin(tt_source):
    print("reading the scan pins of sdfxtp_2 and the test pin of sdlclkp_1")
    scan = {pin["name"]: pin for pin in kitlib.kit_pins(tt_source, "sky130_fd_sc_hd__sdfxtp_2")}
    assert {name: pin.get("nextstate_type") for name, pin in scan.items()} == {
        "CLK": None, "D": "data", "Q": None, "SCD": "scan_in", "SCE": "scan_enable"}
    gate = {pin["name"]: pin for pin in kitlib.kit_pins(tt_source, "sky130_fd_sc_hd__sdlclkp_1")}
    assert gate["SCE"]["clock_gate_test_pin"] is True
    assert "clock_gate_test_pin" not in gate["GATE"]


# Layout

def test_lef_area_dfrtp():
    lef = kit.lef()
    lines = lef.read_text().splitlines()
    start = lines.index(f"MACRO {DFRTP}")
    size = next(line for line in lines[start:] if line.strip().startswith("SIZE")).split()
    assert kitlib.lef_area(lef, DFRTP) == float(size[1]) * float(size[3])


def test_lef_area_missing_macro_raises():
    with pytest.raises(kitlib.LefError, match="no MACRO sky130_fd_sc_hd__dfrtp_3"):
        kitlib.lef_area(kit.lef(), "sky130_fd_sc_hd__dfrtp_3")


def test_lef_area_small_cases():
    assert kitlib.lef_area(CASES / "sizes.lef", "cell_good") == 10.0
    assert kitlib.lef_area(CASES / "sizes.lef", "cell_thin") == pytest.approx(0.0272)


@pytest.mark.parametrize(
    "cell, problem",
    [
        ("cell_flat", "not a positive area"),
        ("cell_no_height", "unreadable SIZE"),
        ("cell_comma", "unreadable SIZE"),
        ("cell_no_size", "0 SIZE statements"),
        ("cell_two_sizes", "2 SIZE statements"),
        ("cell_open", "no END cell_open"),
    ],
)
def test_garbled_lef_raises(cell, problem):
    with pytest.raises(kitlib.LefError, match=problem):
        kitlib.lef_area(CASES / "sizes.lef", cell)


# Command line

def test_command_writes_header(tmp_path):
    out = tmp_path / "jolk__tt_125C_1v80.head"
    result = subprocess.run(
        [sys.executable, "-m", "jolk.kitlib", "header", "--corner", "tt_125C_1v80", "--out", str(out)],
        cwd=REPO, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"kitlib: wrote jolk__tt_125C_1v80 header to {out} from sky130_fd_sc_hd__tt_025C_1v80.lib"
    ]
    text = out.read_text()
    assert 'library ("jolk__tt_125C_1v80") {' in text
    assert "temperature : 125.0;" in text and "voltage : 1.8;" in text


def test_command_rejects_corner_off_the_kit_voltage(tmp_path):
    out = tmp_path / "jolk__tt_125C_1v95.head"
    result = subprocess.run(
        [sys.executable, "-m", "jolk.kitlib", "header", "--corner", "tt_125C_1v95", "--out", str(out)],
        cwd=REPO, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 1
    assert "characterised at 1.80 V" in result.stderr
    assert not out.exists()
