# Yosys mapping tests

import json
from pathlib import Path

import pytest

from jolk import mapping
from jolk.mapping import MappingError

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "synth"
SAMPLES = REPO / "lib"

DFRTP = "sky130_fd_sc_hd__dfrtp_4"
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_2"
DLXTN = "sky130_fd_sc_hd__dlxtn_1"
BITS = 8

# The kit comparison leaves the flops out of tt_025C_1v80, so they are mapped at 125 C
DESIGNS = {
    "reg_reset": ("tt_125C_1v80", DFRTP),
    "reg_enable": ("tt_125C_1v80", EDFXTP),
    "reg_scan": ("tt_125C_1v80", SDFXTP),
    "latch_low": ("tt_025C_1v80", DLXTN),
}



def map_design(design: str, library: Path, folder: Path) -> mapping.Mapping:
    print(f"mapping {design} onto {library.name}")
    result = mapping.run(CASES / f"{design}.v", design, library, folder)
    print(mapping.table(result))
    return result


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    done = {}

    def get(design):
        if design not in done:
            corner = DESIGNS[design][0]
            done[design] = map_design(design, SAMPLES / f"jolk__{corner}.lib", tmp_path_factory.mktemp(design))
        return done[design]

    return get


def netlist_with(tmp_path, old, new, count=1):
    data = json.loads((CASES / "reg_scan_netlist.json").read_text())
    cells = [cell for cell in data["modules"]["reg_scan"]["cells"].values() if cell["type"] == old]
    for cell in cells[:count]:
        cell["type"] = new
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(data))
    return path


def check(netlist, storage=BITS):
    counts = mapping.read_netlist(netlist, "reg_scan")
    faults = mapping.check(counts, storage, mapping.written_cells(CASES / "written.lib"))
    for fault in faults:
        print(fault)
    return faults


# Designs on the committed samples

@pytest.mark.parametrize("design", DESIGNS)
def test_every_storage_bit_maps_to_a_written_cell(mapped, design):
    result = mapped(design)
    assert result.faults == []
    assert result.storage == BITS


@pytest.mark.parametrize("design", DESIGNS)
def test_design_maps_onto_its_own_cell(mapped, design):
    cell = DESIGNS[design][1]
    assert mapped(design).counts.get(cell, 0) == BITS


# Pins of each written cell, by bit, as the design's nets
CONNECTIONS = {
    "reg_reset": lambda bit: {"CLK": "clk", "D": f"d[{bit}]", "RESET_B": "reset_n"},
    "reg_enable": lambda bit: {"CLK": "clk", "D": f"d[{bit}]", "DE": "enable"},
    "reg_scan": lambda bit: {"CLK": "clk", "D": f"d[{bit}]", "SCD": "scan_in" if bit == 0 else f"q[{bit - 1}]",
                             "SCE": "scan_enable"},
    "latch_low": lambda bit: {"D": f"d[{bit}]", "GATE_N": "gate_n"},
}


@pytest.mark.parametrize("design", DESIGNS)
def test_storage_pins_keep_their_sense(tmp_path, design):
    corner, cell = DESIGNS[design]
    map_design(design, SAMPLES / f"jolk__{corner}.lib", tmp_path)
    module = json.loads((tmp_path / "netlist.json").read_text())["modules"][design]
    names = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, name if len(net["bits"]) == 1 else f"{name}[{index}]")

    # Check that each bit's data, clock, enable, reset and scan pins reach the design's own nets
    # with no inverter between, so that a swapped mux input or an inverted enable is seen
    flops = {}
    for instance in module["cells"].values():
        if instance["type"] == cell:
            pins = {pin: names[bits[0]] for pin, bits in instance["connections"].items()}
            print(pins)
            flops[pins["Q"]] = pins
    assert sorted(flops) == [f"q[{bit}]" for bit in range(BITS)]
    for bit in range(BITS):
        wanted = CONNECTIONS[design](bit)
        assert {pin: flops[f"q[{bit}]"][pin] for pin in wanted} == wanted


# Checker on a mapped netlist

def test_mapped_netlist_passes():
    assert check(CASES / "reg_scan_netlist.json") == []


def test_netlist_counts():
    counts = mapping.read_netlist(CASES / "reg_scan_netlist.json", "reg_scan")
    assert counts == {"sky130_fd_sc_hd__conb_1": 1, DFRTP: BITS, "sky130_fd_sc_hd__mux2_1": BITS}


def test_unmapped_flop_fails(tmp_path):
    faults = check(netlist_with(tmp_path, DFRTP, "$_DFF_PN0_"))
    assert "1 flop or latch $_DFF_PN0_ left unmapped" in faults


def test_unmapped_logic_fails(tmp_path):
    faults = check(netlist_with(tmp_path, "sky130_fd_sc_hd__mux2_1", "$_MUX_"))
    assert faults == ["1 cell $_MUX_ left unmapped"]


@pytest.mark.parametrize("cell", [EDFXTP, "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlclkp_2"])
def test_flop_on_unwritten_kit_cell_fails(tmp_path, cell):
    faults = check(netlist_with(tmp_path, DFRTP, cell))
    assert any(fault.startswith(f"1 {cell} is a kit cell with a") for fault in faults)
    assert f"{BITS} flops and latches before mapping but {BITS - 1} written flops and latches after" in faults


def test_cell_in_neither_library_fails(tmp_path):
    faults = check(netlist_with(tmp_path, "sky130_fd_sc_hd__mux2_1", "jolk_unknown_mux"))
    assert faults == ["1 jolk_unknown_mux is in neither the written library nor the kit"]


@pytest.mark.parametrize("storage", [BITS - 1, BITS + 1])
def test_storage_count_just_off_fails(storage):
    faults = check(CASES / "reg_scan_netlist.json", storage)
    assert faults == [f"{storage} flops and latches before mapping but {BITS} written flops and latches after"]


def test_storage_count():
    assert mapping.read_storage(CASES / "reg_scan_storage.json") == BITS


# Missing and garbled outputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="Yosys wrote no netlist"):
        mapping.read_netlist(tmp_path / "netlist.json", "reg_scan")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "netlist.json"
    path.write_text((CASES / "reg_scan_netlist.json").read_text()[:-40])
    with pytest.raises(MappingError, match="cannot be parsed"):
        mapping.read_netlist(path, "reg_scan")


def test_netlist_of_other_top_fails():
    with pytest.raises(MappingError, match="no module reg_reset"):
        mapping.read_netlist(CASES / "reg_scan_netlist.json", "reg_reset")


def test_cell_without_type_fails(tmp_path):
    path = netlist_with(tmp_path, DFRTP, "")
    with pytest.raises(MappingError, match="has no type"):
        mapping.read_netlist(path, "reg_scan")


def test_unflattened_netlist_fails(tmp_path):
    data = json.loads((CASES / "reg_scan_netlist.json").read_text())
    data["modules"]["scan_bit"] = {"cells": {}}
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MappingError, match="not flattened"):
        mapping.read_netlist(path, "reg_scan")


def test_storage_without_design_fails(tmp_path):
    data = json.loads((CASES / "reg_scan_storage.json").read_text())
    del data["design"]
    path = tmp_path / "storage.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MappingError, match="no num_cells_by_type"):
        mapping.read_storage(path)


def test_coarse_storage_fails(tmp_path):
    data = json.loads((CASES / "reg_scan_storage.json").read_text())
    data["design"]["num_cells_by_type"] = {"$dff": 1, "$_MUX_": 8}
    path = tmp_path / "storage.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MappingError, match=r"coarse cell \$dff"):
        mapping.read_storage(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="missing Liberty file"):
        mapping.written_cells(tmp_path / "jolk__tt_025C_1v80.lib")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CASES / "written.lib").read_text().replace("next_state : \"D\";", "next_state \"D\""))
    with pytest.raises(MappingError, match="cannot be parsed"):
        mapping.written_cells(path)


def test_written_cells():
    assert mapping.written_cells(CASES / "written.lib") == {DFRTP: "ff", DLXTN: "latch"}


# Yosys runs on the written function groups

@pytest.mark.parametrize("design, cell", [("reg_reset", DFRTP), ("reg_scan", DFRTP), ("latch_low", DLXTN)])
def test_run_maps_onto_written_library(tmp_path, design, cell):
    result = map_design(design, CASES / "written.lib", tmp_path)
    assert result.faults == []
    assert result.storage == BITS
    assert result.counts[cell] == BITS


def test_yosys_error_fails(tmp_path):
    with pytest.raises(MappingError, match="D latches are not supported"):
        map_design("latch_low", CASES / "flops.lib", tmp_path)


def test_script_without_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="Yosys wrote no netlist"):
        mapping.run(CASES / "reg_reset.v", "reg_reset", CASES / "written.lib", tmp_path, CASES / "no_netlist.ys")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        mapping.run(CASES / "reg_reset.v", "reg_reset", CASES / "written.lib", tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(MappingError, match="missing file"):
        mapping.run(CASES / "reg_nothing.v", "reg_nothing", CASES / "written.lib", tmp_path)
