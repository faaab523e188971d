# Bank layout, extraction and LVS tests

import os
import re
import shutil
import stat
import subprocess
import sys
import time
from pathlib import Path

import pytest

from jolk import bank, kit, layout, netlist, ngspice
from jolk.kit import KitError
from jolk.layout import LayoutError
from jolk.netlist import NetlistError

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "layout"
SMALL = CASES / "extracted_small.spice"

# Nodes that the bank's nodesets and holds name in each cell
NAMED_NODES = {"dfrtp_4": ("a_761_289#", "a_1108_47#", "a_543_47#", "a_1283_21#"),
               "dlclkp_2": ("a_643_307#", "a_477_413#")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The bank placed, routed, extracted and compared once, with the real tools."""
    folder = tmp_path_factory.mktemp("layout")
    begun = time.time()
    started = time.monotonic()
    print("writing the schematic bank and the Verilog")
    schematic = bank.write_netlists(folder / "netlist")[0]
    verilog = layout.write_verilog(folder / "layout" / f"{bank.NAME}.v")

    print("placing and routing with OpenROAD")
    routed, abstract, summary = layout.place_route(verilog, folder / "layout", folder / "run" / "place_route")
    print(f"  {summary[0]} ({time.monotonic() - started:.1f} s)")

    print("extracting with Magic")
    plain, meter, lines = layout.extract_bank(routed, folder / "netlist", folder / "run" / "extract",
                                              folder / "layout" / "cells.txt")
    print("\n".join(f"  {line}" for line in lines))

    print("comparing with netgen")
    result = layout.lvs(plain, schematic, folder / "layout", folder / "run" / "lvs")
    print("\n".join(f"  {line}" for line in result))
    print(f"  done in {time.monotonic() - started:.1f} s")
    return {"folder": folder, "schematic": schematic, "verilog": verilog, "def": routed, "lef": abstract,
            "plain": plain, "meter": meter, "lvs": result, "begun": begun}


def fake_tool(tmp_path, monkeypatch, name, body):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / name
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def instance_lines(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in text.splitlines() if re.match(r"x(gate|bit\d)\s", line)}


# Gate-level netlist

def test_verilog_module_ports_and_instances():
    print("the Verilog holds the bank's module, ports, GCLK and nine named instances")
    text = layout.verilog()
    ports = re.search(r"module (\w+) \(([^)]*)\);", text)
    assert ports.group(1) == "jolk_regbank8"
    assert [port.strip() for port in ports.group(2).split(",")] == list(bank.INPUTS + bank.OUTPUTS)
    assert "  wire GCLK;" in text.splitlines()
    found = re.findall(r"^  (sky130_fd_sc_hd__\w+) (\w+) \(", text, re.MULTILINE)
    assert found == [("sky130_fd_sc_hd__dlclkp_2", "gate")] + [("sky130_fd_sc_hd__dfrtp_4", f"bit{index}")
                                                               for index in range(8)]


def test_verilog_wires_as_the_schematic_bank(tmp_path):
    print("every Verilog pin takes the net of the same pin in the schematic bank")
    library = netlist.read_library(bank.write_netlists(tmp_path)[0])
    top = library[bank.NAME]
    wired = {}
    for match in re.finditer(r"^  \S+ (\w+) \((.*)\);", layout.verilog(), re.MULTILINE):
        wired[match.group(1)] = dict(re.findall(r"\.(\w+)\((\w+)\)", match.group(2)))
    for device in top.devices:
        instance = device.name[1:]
        pins = dict(zip(library[device.model].ports, device.nodes))
        expected = {pin: net for pin, net in pins.items() if pin not in bank.RAILS}
        print(f"  {instance}: {expected}")
        assert wired[instance] == expected


# Placement and routing

def test_routed_def_passes_its_checks(built):
    print("the routed DEF holds every instance, a tap in every row and the pins on their sides")
    summary = layout.check_def(built["def"].read_text())
    print(f"  {summary[0]}")
    assert summary[0].startswith("die 40.02 x 40.8 um, 11 rows")
    layout.check_lef(built["lef"].read_text())


def test_place_route_is_repeatable(built, tmp_path):
    print("a second OpenROAD run gives the same DEF byte for byte")
    again = layout.place_route(built["verilog"], tmp_path / "layout", tmp_path / "run")[0]
    assert again.read_bytes() == built["def"].read_bytes()


def row_taps(text: str, row: int) -> list[str]:
    y = re.search(rf"^ROW ROW_{row} \S+ \d+ (\d+) ", text, re.MULTILINE).group(1)
    return [line for line in text.splitlines()
            if layout.TAP in line and re.search(rf"\( \d+ {y} \)", line)]


def without_lines(text: str, lines: list[str]) -> str:
    count = int(re.search(r"^COMPONENTS (\d+) ;", text, re.MULTILINE).group(1))
    for line in lines:
        text = text.replace(line + "\n", "")
    return text.replace(f"COMPONENTS {count} ;", f"COMPONENTS {count - len(lines)} ;")


def test_row_without_tap_fails(built):
    text = built["def"].read_text()
    taps = row_taps(text, 4)
    print(f"removing the {len(taps)} taps of ROW_4")
    assert taps
    with pytest.raises(LayoutError, match="row ROW_4 has no sky130_fd_sc_hd__tapvpwrvgnd_1"):
        layout.check_def(without_lines(text, taps))


def test_one_tap_left_in_a_row_passes(built):
    text = built["def"].read_text()
    taps = row_taps(text, 0)
    print(f"removing all but one of the {len(taps)} taps of ROW_0")
    assert len(taps) >= 2
    layout.check_def(without_lines(text, taps[1:]))


def test_missing_instance_fails(built):
    print("a DEF whose bit5 is renamed fails")
    text = built["def"].read_text().replace("- bit5 ", "- bit5x ")
    with pytest.raises(LayoutError, match="no instance bit5"):
        layout.check_def(text)


def test_wrong_master_fails(built):
    print("a DEF whose gate is another cell fails")
    text = built["def"].read_text().replace("- gate sky130_fd_sc_hd__dlclkp_2", "- gate sky130_fd_sc_hd__dlclkp_1")
    with pytest.raises(LayoutError, match="gate is a sky130_fd_sc_hd__dlclkp_1"):
        layout.check_def(text)


@pytest.mark.parametrize("pin, side", [("D5", "left"), ("Q2", "right")])
def test_pin_off_its_side_fails(built, pin, side):
    print(f"pin {pin} with its centre 1.0 um from the {side} edge passes, 1.2 um fails")
    text = built["def"].read_text()
    entry = re.search(rf"- {pin} \+ NET.*?PLACED \( (\d+) (\d+) \)", text, re.DOTALL)
    x = int(entry.group(1))
    edge = 0 if side == "left" else 40020
    step = 1 if side == "left" else -1
    for distance, passes in ((1000, True), (1200, False)):
        moved = entry.group(0).replace(f"PLACED ( {x} ", f"PLACED ( {edge + step * distance} ")
        changed = text.replace(entry.group(0), moved)
        if passes:
            layout.check_def(changed)
        else:
            with pytest.raises(LayoutError, match=f"pin {pin} .* not on the {side} edge"):
                layout.check_def(changed)


def test_def_without_units_fails(built):
    print("a DEF with no distance units fails")
    with pytest.raises(LayoutError, match="no distance units"):
        layout.check_def(built["def"].read_text().replace("UNITS DISTANCE MICRONS 1000 ;", ""))


def test_truncated_def_fails(built):
    print("a DEF cut in its components fails")
    text = built["def"].read_text()
    with pytest.raises(LayoutError, match="no complete COMPONENTS"):
        layout.check_def(text[:text.index("- bit3 ")])


def test_component_count_mismatch_fails(built):
    print("a DEF whose component count disagrees with its entries fails")
    text = re.sub(r"^COMPONENTS (\d+) ;", lambda match: f"COMPONENTS {int(match.group(1)) + 1} ;",
                  built["def"].read_text(), flags=re.MULTILINE)
    with pytest.raises(LayoutError, match="announces"):
        layout.check_def(text)


@pytest.mark.parametrize("count, passes", [(0, True), (1, False)])
def test_routing_violations_limit(count, passes):
    print(f"{count} routing violations {'pass' if passes else 'fail'}")
    log = f"[INFO DRT-0180] Post processing.\nplace_route: routing violations {count}\n"
    if passes:
        assert layout.check_routing(log, "test") == 0
    else:
        with pytest.raises(LayoutError, match="left 1 routing violations"):
            layout.check_routing(log, "test")


@pytest.mark.parametrize("log", ["", "place_route: routing violations\n",
                                 "place_route: routing violations 0\nplace_route: routing violations 0\n"])
def test_routing_log_without_one_count_fails(log):
    print(f"an OpenROAD log {log!r} fails")
    with pytest.raises(LayoutError, match="does not give the number"):
        layout.check_routing(log, "test")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    print("with no openroad on PATH the layout fails")
    verilog = layout.write_verilog(tmp_path / "bank.v")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LayoutError, match="openroad is not on PATH"):
        layout.place_route(verilog, tmp_path / "layout", tmp_path / "run")


def test_openroad_crash_fails(tmp_path, monkeypatch):
    print("an openroad that exits with status 3 fails")
    verilog = layout.write_verilog(tmp_path / "bank.v")
    fake_tool(tmp_path, monkeypatch, "openroad", "echo '[ERROR GPL-0301] no placement'; exit 3")
    with pytest.raises(LayoutError, match="exited with status 3"):
        layout.place_route(verilog, tmp_path / "layout", tmp_path / "run")


def test_openroad_without_outputs_fails(tmp_path, monkeypatch):
    print("an openroad that counts no violations and writes nothing fails")
    verilog = layout.write_verilog(tmp_path / "bank.v")
    fake_tool(tmp_path, monkeypatch, "openroad", "echo 'place_route: routing violations 0'")
    with pytest.raises(LayoutError, match="OpenROAD wrote no"):
        layout.place_route(verilog, tmp_path / "layout", tmp_path / "run")


def test_missing_verilog_fails(tmp_path):
    print("a missing Verilog fails")
    with pytest.raises(LayoutError, match="missing Verilog"):
        layout.place_route(tmp_path / "none.v", tmp_path / "layout", tmp_path / "run")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    print("the kit nokit fails")
    verilog = layout.write_verilog(tmp_path / "bank.v")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        layout.place_route(verilog, tmp_path / "layout", tmp_path / "run")


# Extraction

def test_extracted_cells_have_the_kit_names(built):
    print("the extracted dfrtp_4 and dlclkp_2 keep the kit's ports, node names and devices")
    library = netlist.read_library(built["folder"] / "run" / "extract" / f"{bank.NAME}.spice")
    rows = layout.compare_cells(library, netlist.read_library(kit.cell_spice()))
    counts = {"dlclkp_2": 22, "dfrtp_4": 34}
    for row in rows:
        mine, theirs = row["nodes"]
        print(f"  {row['cell']}: {row['devices']} devices, {len(mine)} internal nodes")
        assert row["devices"] == (counts[row["cell"]], counts[row["cell"]])
        assert row["ports"] and row["same_devices"]
        assert mine == theirs
        assert set(NAMED_NODES[row["cell"]]) <= mine


def test_extracted_bank_device_count(built):
    print("the extracted bank holds 294 transistors")
    report = (built["folder"] / "layout" / "cells.txt").read_text()
    assert "The extracted bank holds 294 transistors." in report
    library = netlist.read_library(built["plain"])
    cells = {name: sum(layout.is_transistor(device) for device in cell.devices) for name, cell in library.items()}
    total = sum(cells[device.model] for device in library[layout.EXTRACTED].devices if device.name[0] == "x")
    assert total == 294


def test_plain_netlist_has_its_own_names(built):
    print("the plain extracted netlist names no subcircuit as the kit or the schematic bank does")
    library = netlist.read_library(built["plain"])
    assert set(library) == {"jolk_regbank8_extracted", "jolk_regbank8_extracted_dfrtp_4",
                            "jolk_regbank8_extracted_dlclkp_2"}
    assert library[layout.EXTRACTED].ports == list(layout.PORTS)
    kit_names = {name.lower() for name in netlist.read_library(kit.cell_spice())}
    schematic = {name.lower() for name in netlist.read_library(built["schematic"])}
    assert not {name.lower() for name in library} & (kit_names | schematic)


def test_junction_geometry_is_kept(built):
    print("every extracted transistor carries AD, AS, PD and PS")
    library = netlist.read_library(built["plain"])
    transistors = [device for cell in library.values() for device in cell.devices if layout.is_transistor(device)]
    assert len(transistors) == 22 + 34
    for device in transistors:
        assert {"ad", "as", "pd", "ps"} <= {key.lower() for key in device.params}
        assert all(device.size(key) > 0 for key in ("ad", "as", "pd", "ps"))


def meter_connections(path: Path) -> tuple[dict, list]:
    """Each instance's nets with the 0 V sources shorted and the wells on their rails, and the capacitors."""
    top = netlist.read_library(path)[layout.EXTRACTED_METER]
    sources = {device.nodes[1]: device.nodes[0] for device in top.devices if device.name.startswith("vm_")}

    def net(node):
        node = sources.get(node, node)
        return layout.WELLS.get(node, node)

    instances = {device.name: [net(node) for node in device.nodes] + [device.model]
                 for device in top.devices if device.name[0] == "x"}
    capacitors = [device for device in top.devices if device.name[0] == "C"]
    return instances, capacitors


def test_meter_has_the_bank_ports_and_a_source_per_rail(built):
    print("the measurement variant has bank.PORTS and one 0 V source on every rail of every instance")
    top = netlist.read_library(built["meter"])[layout.EXTRACTED_METER]
    assert top.ports == list(bank.PORTS)
    sources = {device.name: device for device in top.devices if device.name.startswith("vm_")}
    assert len(sources) == 36
    cells = netlist.read_library(built["meter"])
    for instance in bank.INSTANCES:
        device = next(device for device in top.devices if device.name == f"x{instance}")
        pins = dict(zip(cells[device.model].ports, device.nodes))
        for rail in bank.RAILS:
            source = sources[f"vm_{instance}_{rail.lower()}"]
            assert source.nodes == [rail, pins[rail]] and source.model == "0"
            users = [other.name for other in top.devices if pins[rail] in other.nodes]
            assert sorted(users) == sorted([f"x{instance}", source.name])


def test_meter_wires_as_the_plain_netlist(built):
    print("with its sources shorted and the wells on their rails, the variant is the plain bank")
    instances, capacitors = meter_connections(built["meter"])
    plain = netlist.read_library(built["plain"])[layout.EXTRACTED]
    assert instances == {device.name: device.nodes + [device.model] for device in plain.devices if device.name[0] == "x"}
    assert [(device.name, device.nodes, device.model) for device in capacitors] == \
        [(device.name, device.nodes, device.model) for device in plain.devices if device.name[0] == "C"]


def test_extraction_stays_in_its_run_folder(built):
    print("Magic writes its .ext files into the run folder, none into the kit")
    run = built["folder"] / "run" / "extract"
    assert (run / f"{bank.NAME}.ext").is_file()
    assert (run / "sky130_fd_sc_hd__dfrtp_4.ext").is_file()
    written = [path for path in (kit.root() / "libs.ref" / kit.LIBRARY / "mag").glob("*.ext")
               if path.stat().st_mtime >= built["begun"]]
    assert not written


def test_meter_runs_beside_the_kit_cells(built, tmp_path):
    print("ngspice runs the plain and the metered extracted bank beside the kit's cells with no redefinition")
    vdd = kit.CORNERS["tt"].vdd
    levels = {"CLK": 0, "EN": 0, "RESET_B": 0, **{pin: 1 for pin in bank.DATA}}

    # Take the plain bank's top alone, over the cells that the meter's file defines
    text = built["plain"].read_text()
    plain_top = tmp_path / "plain_top.sp"
    plain_top.write_text(text[text.index(f".subckt {layout.EXTRACTED} "):])

    # Give the plain bank its own VPWR source and outputs, so that its current reads apart from the meter's
    plain_nets = {port: port for port in layout.PORTS}
    plain_nets["VPWR"] = "PVPWR"
    plain_nets.update({port: f"p_{port}" for port in bank.OUTPUTS})
    lines = ["* extracted bank beside the kit's cells",
             f".lib {kit.model_lib()} tt",
             ".option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9",
             f".include {kit.cell_spice()}",
             f".include {built['schematic']}",
             f".include {built['meter']}",
             f".include {plain_top}",
             "xplain " + " ".join(plain_nets[port] for port in layout.PORTS) + f" {layout.EXTRACTED}",
             "xdut " + " ".join(bank.PORTS) + f" {layout.EXTRACTED_METER}",
             f"vplain PVPWR 0 {vdd}", f"vvpwr VPWR 0 {vdd}", f"vvpb VPB 0 {vdd}", "vvgnd VGND 0 0", "vvnb VNB 0 0"]
    lines += [f"v{pin} {pin} 0 {vdd * level:g}" for pin, level in levels.items()]
    meters = [bank.meter(instance, rail) for instance in bank.INSTANCES for rail in ("VPWR", "VPB")]
    lines += [".control", "op", "print i(vplain) i(vvpwr) i(vvpb)", "print v(Q3) v(p_Q3)"]
    lines += [f"print {meter}" for meter in meters]
    lines += [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    shutil.copyfile(kit.root() / "libs.tech" / "ngspice" / "spinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    print("\n".join(line for line in log.splitlines() if " = " in line))
    assert result.returncode == 0
    assert "redefinition" not in log.lower()
    assert "error" not in log.lower()
    assert "stepping" not in log.lower()
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}

    # The reset banks hold Q low, and the meter's rails add up to the plain bank's supply
    assert values["v(q3)"] < 0.1 * vdd and values["v(p_q3)"] < 0.1 * vdd
    plain = -values["i(vplain)"]
    metered = -(values["i(vvpwr)"] + values["i(vvpb)"])
    print(f"  plain {plain:.6e} A, metered {metered:.6e} A")
    assert plain > 0
    assert metered == pytest.approx(plain, rel=1e-3)
    assert sum(values[meter.lower()] for meter in meters) == pytest.approx(metered, rel=1e-3)


def test_small_extraction_is_renamed_and_metered(tmp_path):
    print(f"{SMALL.name} gives a plain bank and a metered one under the project's names")
    plain, meter, extraction = layout.write_extracted(SMALL, tmp_path, SMALL.name)
    library = netlist.read_library(plain)
    assert set(library) == {"jolk_regbank8_extracted", "jolk_regbank8_extracted_dfrtp_4",
                            "jolk_regbank8_extracted_dlclkp_2", "jolk_regbank8_extracted_tapvpwrvgnd_1"}
    assert library[layout.EXTRACTED].ports == list(layout.PORTS)
    assert [device.model for device in library[layout.EXTRACTED].devices if device.name == "C1"] == ["-32.6351f"]
    assert netlist.read_library(meter)[layout.EXTRACTED_METER].ports == list(bank.PORTS)
    assert "sky130_fd_sc_hd__" not in plain.read_text() + meter.read_text()


def small_with(tmp_path, old: str, new: str) -> Path:
    text = SMALL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("Xbit5 GCLK D5 RESET_B VGND VGND VPWR VPWR Q5", "Xbit5 GCLK D5 RESET_B VGND VGND w_10_40# VPWR Q5",
     "VPB of bit5 is on w_10_40#, not on VPWR, so its well has no tap"),
    ("Xbit2 GCLK D2 RESET_B VGND VGND VPWR VPWR Q2", "Xbit2 GCLK D2 RESET_B VGND VSUBS VPWR VPWR Q2",
     "VNB of bit2 is on VSUBS, not on VGND"),
    ("Xbit7 GCLK D7 RESET_B VGND VGND VPWR VPWR Q7 sky130_fd_sc_hd__dfrtp_4\n", "", "has no bit7"),
    ("Xgate CLK EN VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__dlclkp_2",
     "Xgate CLK EN VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__dfrtp_4", "has 7 nodes for 8 pins|gate is a"),
    ("C2 GCLK VGND 4.27956f", "Xtap_1 VGND VPWR sky130_fd_sc_hd__tapvpwrvgnd_1", "Xtap_1, which is no bank instance"),
    ("+ VGND VPWR", "+ VGND VPWR VPB", "has ports"),
    (".subckt jolk_regbank8 ", ".subckt jolk_regbank8x ", "no subcircuit jolk_regbank8"),
    ("ad=0.0441 pd=0.63 as=0.1401 ps=1.1 ", "ad=0.0441 pd=0.63 ", "has no as, ps"),
    ("X1 GCLK a_643_307# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.135 ps=1.27 w=1 l=0.15\n"
     "X2 a_643_307# GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.11488 ps=1.03 w=0.65 l=0.15\n"
     "C0 GCLK VNB 0.22887f", "", None),
])
def test_faulty_small_extraction_fails(tmp_path, old, new, message):
    print(f"an extraction with '{old[:40]}' changed fails")
    if message is None:
        old = "X0 GCLK a_643_307# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.08775 ps=0.92 w=0.65 l=0.15\n" + old
        message = "dlclkp_2 has no transistors"
    with pytest.raises(LayoutError, match=message):
        layout.write_extracted(small_with(tmp_path, old, new), tmp_path / "out", "changed.spice")


@pytest.mark.parametrize("old, new", [(".ends\n\n.subckt sky130_fd_sc_hd__dlclkp_2", "\n.subckt sky130_fd_sc_hd__dlclkp_2"),
                                      ("C0 EN VGND 0.84402f", "C0 EN VGND {0.8"),
                                      ("X0 a_761_289# D VGND VNB", "X0 a_761_289# D VGND")])
def test_garbled_extraction_fails(tmp_path, old, new):
    print(f"an extraction with '{old[:30]}' garbled fails")
    with pytest.raises((LayoutError, NetlistError)):
        layout.write_extracted(small_with(tmp_path, old, new), tmp_path / "out", "changed.spice")


def test_missing_extraction_fails(tmp_path):
    print("a missing extraction fails")
    with pytest.raises(NetlistError, match="cannot read"):
        layout.write_extracted(tmp_path / "none.spice", tmp_path / "out", "none.spice")


def test_missing_def_fails(tmp_path):
    print("extraction of a missing DEF fails")
    with pytest.raises(LayoutError, match="missing DEF"):
        layout.extract(tmp_path / "none.def", tmp_path / "run")


def test_magic_without_netlist_fails(tmp_path, monkeypatch):
    print("a magic that exits cleanly and writes no netlist fails")
    (tmp_path / "bank.def").write_text("VERSION 5.8 ;\n")
    fake_tool(tmp_path, monkeypatch, "magic", "echo 'Sourcing design .magicrc'")
    with pytest.raises(LayoutError, match="Magic wrote no netlist"):
        layout.extract(tmp_path / "bank.def", tmp_path / "run")


def test_magic_on_an_empty_def_fails(tmp_path):
    print("the real Magic on a DEF with no components writes no netlist, which fails")
    (tmp_path / "bank.def").write_text("VERSION 5.8 ;\nDESIGN jolk_regbank8 ;\nUNITS DISTANCE MICRONS 1000 ;\n"
                                       "DIEAREA ( 0 0 ) ( 40020 40800 ) ;\nEND DESIGN\n")
    with pytest.raises(LayoutError, match="Magic wrote no netlist"):
        layout.extract(tmp_path / "bank.def", tmp_path / "run")


def test_stale_netlist_is_not_taken(built, tmp_path, monkeypatch):
    print("a netlist left in the run folder by an earlier run does not pass for a new one")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copyfile(built["folder"] / "run" / "extract" / f"{bank.NAME}.spice", run / f"{bank.NAME}.spice")
    fake_tool(tmp_path, monkeypatch, "magic", f"echo 'extract: wrote {run.resolve() / bank.NAME}.spice'")
    with pytest.raises(LayoutError, match="Magic wrote no netlist"):
        layout.extract(built["def"], run)


# LVS

def test_real_extraction_matches(built):
    print("the extracted bank matches the schematic bank uniquely")
    assert built["lvs"][-1] == "result: Circuits match uniquely."
    summary = (built["folder"] / "layout" / "lvs.txt").read_text()
    assert "result: Circuits match uniquely." in summary
    assert (built["folder"] / "layout" / "lvs_report.txt").is_file()


def plain_with(built, tmp_path, change) -> Path:
    text = built["plain"].read_text()
    lines = instance_lines(text)
    changed = change(dict(lines))
    for name, words in changed.items():
        text = text.replace(" ".join(lines[name]) + "\n", " ".join(words) + "\n")
    path = tmp_path / "changed.sp"
    path.write_text(text)
    return path


def test_swapped_data_fails(built, tmp_path):
    print("a copy with the D nets of bit0 and bit1 swapped fails and leaves no lvs.txt")

    def swap(lines):
        lines["xbit0"] = [word if word != "D0" else "D1" for word in lines["xbit0"]]
        lines["xbit1"] = [word if word != "D1" else "D0" for word in lines["xbit1"]]
        return lines

    changed = plain_with(built, tmp_path, swap)
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "lvs.txt").write_text("result: Circuits match uniquely.\n")
    with pytest.raises(LayoutError, match="LVS of jolk_regbank8_extracted against jolk_regbank8 failed"):
        layout.lvs(changed, built["schematic"], tmp_path / "layout", tmp_path / "run")
    assert not (tmp_path / "layout" / "lvs.txt").exists()


def test_opened_net_fails(built, tmp_path):
    print("a copy with RESET_B of bit3 on a net of its own fails")

    def opened(lines):
        lines["xbit3"] = [word if word != "RESET_B" else "RESET_B_open" for word in lines["xbit3"]]
        return lines

    changed = plain_with(built, tmp_path, opened)
    with pytest.raises(LayoutError, match=re.escape("failed: netgen's final result is 'Netlists do not match.")):
        layout.lvs(changed, built["schematic"], tmp_path / "layout", tmp_path / "run")


def test_untied_well_schematic_fails(built, tmp_path):
    print("against a schematic whose bit6 has its well on a net of its own, the LVS fails")
    text = built["schematic"].read_text()
    old = "xbit6 GCLK D6 RESET_B VGND VNB VPB VPWR Q6"
    assert old in text
    changed = tmp_path / "schematic.sp"
    changed.write_text(text.replace(old, "xbit6 GCLK D6 RESET_B VGND VNB nwell6 VPWR Q6"))
    with pytest.raises(LayoutError, match="failed"):
        layout.lvs(built["plain"], changed, tmp_path / "layout", tmp_path / "run")


def test_lvs_schematic_ties_the_wells(built, tmp_path):
    print("the LVS schematic has no VPB or VNB and its wells on VPWR and VGND")
    library = netlist.read_library(layout.lvs_schematic(built["schematic"], tmp_path / "tied.sp"))
    top = library[bank.NAME]
    assert top.ports == list(layout.PORTS)
    for device in top.devices:
        pins = dict(zip(library[device.model].ports, device.nodes))
        assert not {"VPB", "VNB"} & set(device.nodes)
        assert [pins[rail] for rail in bank.RAILS] == ["VPWR", "VGND", "VPWR", "VGND"]


def test_lvs_schematic_without_wells_fails(tmp_path):
    print("a schematic bank with no VPB port fails")
    path = tmp_path / "bank.sp"
    path.write_text(".subckt jolk_regbank8 CLK VGND VNB VPWR\n.ends jolk_regbank8\n")
    with pytest.raises(LayoutError, match="has no port"):
        layout.lvs_schematic(path, tmp_path / "tied.sp")


@pytest.mark.parametrize("case, message", [
    ("netgen_pins.txt", "'Top level cell failed pin matching.', not 'Circuits match uniquely.'"),
    ("netgen_property.txt", "'Circuits match uniquely. Property errors were found.'"),
    ("netgen_truncated.txt", "no final result"),
])
def test_netgen_verdicts_refused(case, message):
    print(f"{case} is refused")
    with pytest.raises(LayoutError, match=re.escape(message)):
        layout.lvs_verdict((CASES / case).read_text())


def test_netgen_match_accepted():
    print("netgen_match.txt is a unique match with 244 devices and 136 nets on each side")
    text = (CASES / "netgen_match.txt").read_text()
    assert layout.lvs_verdict(text) == "Circuits match uniquely."
    assert layout.lvs_counts(text) == ((244, 244), (136, 136))


def test_last_final_result_counts():
    print("a unique match followed by a later mismatch is refused")
    text = (CASES / "netgen_match.txt").read_text() + "\nFinal result: Netlists do not match.\n"
    with pytest.raises(LayoutError, match="Netlists do not match"):
        layout.lvs_verdict(text)


def test_empty_final_result_fails():
    print("a final result with nothing after it is refused")
    with pytest.raises(LayoutError, match="empty"):
        layout.lvs_verdict("Final result: \n.\n")


def test_report_without_counts_fails():
    print("a matched report without its summary table is refused")
    with pytest.raises(LayoutError, match="no device and net counts"):
        layout.lvs_counts("Final result: Circuits match uniquely.\n")


@pytest.mark.parametrize("body, message", [
    ("exit 0", "netgen wrote no report"),
    ('echo "garbled %%% output" > "$6"', "no final result"),
    ('echo "Final result: Circuits match uniquely." > "$6"', "no device and net counts"),
    ("kill -SEGV $$", "exited with status"),
    ("exit 1", "exited with status 1"),
])
def test_bad_netgen_run_fails(built, tmp_path, monkeypatch, body, message):
    print(f"a netgen that runs '{body}' fails")
    fake_tool(tmp_path, monkeypatch, "netgen", body)
    with pytest.raises(LayoutError, match=re.escape(message)):
        layout.lvs(built["plain"], built["schematic"], tmp_path / "layout", tmp_path / "run")
    assert not (tmp_path / "layout" / "lvs.txt").exists()


def test_missing_netgen_fails(built, tmp_path, monkeypatch):
    print("with no netgen on PATH the LVS fails")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LayoutError, match="netgen is not on PATH"):
        layout.lvs(built["plain"], built["schematic"], tmp_path / "layout", tmp_path / "run")


def test_missing_netlist_fails(built, tmp_path):
    print("a missing extracted netlist fails")
    with pytest.raises(LayoutError, match="missing netlist"):
        layout.lvs(tmp_path / "none.sp", built["schematic"], tmp_path / "layout", tmp_path / "run")


# Command line

def test_lvs_command_reports_a_missing_netlist(tmp_path):
    print("jolk lvs with a missing netlist prints its error and exits 1")
    result = subprocess.run([sys.executable, "-m", "jolk", "lvs", "--extracted", str(tmp_path / "none.sp"),
                             "--schematic", str(tmp_path / "none.sp"), "--out", str(tmp_path / "layout"),
                             "--run-dir", str(tmp_path / "run")], cwd=REPO, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "jolk: missing netlist" in result.stderr


def test_verilog_command_prints_what_it_wrote(tmp_path):
    print("jolk bank-verilog writes the Verilog and says so")
    target = tmp_path / "bank.v"
    result = subprocess.run([sys.executable, "-m", "jolk", "bank-verilog", "--out", str(target)], cwd=REPO,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert f"-> {target}" in result.stdout
    assert target.read_text() == layout.verilog()


def test_committed_extracted_cell_is_the_extraction(built, tmp_path):
    print("the extracted dfrtp_4 in tests/cases/layout is the cell of this extraction")
    written = {path.stem: path for path in bank.write_extracted_cells(built["plain"], tmp_path)}
    fresh = written[bank.BIT_CELL].read_text().splitlines()[1:]
    committed = (CASES / "dfrtp_4_extracted.sp").read_text().splitlines()[1:]
    assert fresh == committed


def test_extraction_under_the_kit_names_is_refused_beside_the_kit(built, tmp_path):
    print("a session that loads the kit's cells and then an extraction under the kit's names is refused")
    text = built["plain"].read_text().replace(f"{layout.EXTRACTED}_", f"{kit.LIBRARY}__")
    (tmp_path / "kit_names.sp").write_text(text)
    deck = "\n".join([
        "* extraction under the kit's names beside the kit's cells", f'.lib "{kit.model_lib()}" tt',
        f".include {kit.cell_spice()}", f".include {tmp_path / 'kit_names.sp'}",
        "xdut " + " ".join(layout.PORTS) + f" {layout.EXTRACTED}",
        "vvpwr VPWR 0 1.8", "vvgnd VGND 0 0", *(f"v{pin} {pin} 0 0" for pin in bank.INPUTS),
        ".control", "op", ".endc", ".end"]) + "\n"
    with pytest.raises(ngspice.SimulationError, match="redefinition of .subckt sky130_fd_sc_hd__dfrtp_4"):
        ngspice.simulate(deck, tmp_path / "run", tmp_path / "cache")


@pytest.mark.parametrize("change, passes", [
    (lambda row: None, True),
    (lambda row: row.update(ports=False), False),
    (lambda row: row.update(same_devices=False), False),
    (lambda row: row.update(nodes=(row["nodes"][0] | {"a_1_1#"}, row["nodes"][1])), False),
    (lambda row: row.update(nodes=(row["nodes"][0], row["nodes"][1] | {"a_1_1#"})), False),
])
def test_extracted_cells_unlike_the_kit_fail(change, passes):
    print("an extracted cell unlike the kit's in ports, devices or either side's nodes fails")
    kit_library = netlist.read_library(kit.cell_spice())
    rows = layout.compare_cells(kit_library, kit_library)
    change(rows[1])
    if passes:
        layout.check_cells(rows, Path("cells.txt"))
    else:
        with pytest.raises(LayoutError, match=f"the extracted {bank.BIT_CELL} differ from the kit's cells"):
            layout.check_cells(rows, Path("cells.txt"))


def test_extracted_meter_has_every_probe(built):
    print("the extracted measurement netlist has every node that the holds and level checks name")
    bank.check_probes(netlist.read_library(built["meter"]), bank.EXTRACTED)
