# Extracted cells against the kit's schematic netlists

import re
from pathlib import Path

import pytest

from jolk import bank, cli, kit, leakage, netlist, ngspice, report, states
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "layout"
EXTRACTED = CASES / "dfrtp_4_extracted.sp"
JUNCTION = ("ad", "as", "pd", "ps")
PINS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")

# RESET_B&!CLK&D&Q: both latches hold 1
LEVELS = {"CLK": 0, "D": 1, "RESET_B": 1}
STORED = ("a_761_289#", "a_1108_47#")


def stripped(text: str) -> str:
    """The extracted cell without its drain and source areas and perimeters, under a name of its own."""
    text = re.sub(rf"\s(?:{'|'.join(JUNCTION)})=\S+", "", text, flags=re.IGNORECASE)
    return text.replace(bank.extracted_cell(bank.BIT_CELL), "jolk_stripped_dfrtp_4")


def hand_deck(temp: float) -> tuple[str, dict, list[str], list[str]]:
    """Three copies side by side, each on supplies of its own: the kit's schematic cell, the extracted cell and
    the extracted cell stripped of its junction geometry."""
    vdd = kit.CORNERS["tt"].vdd
    copies = {"kit": netlist.full_name(bank.BIT_CELL), "extracted": bank.extracted_cell(bank.BIT_CELL),
              "stripped": "jolk_stripped_dfrtp_4"}
    lines = [f"* dfrtp_4 RESET_B&!CLK&D&Q at {temp:g} C: schematic, extracted and stripped",
             f'.lib "{kit.model_lib()}" tt', ".option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9",
             f".temp {temp:g}", f".include {kit.cell_spice()}", f".include {EXTRACTED.resolve()}",
             stripped(EXTRACTED.read_text())]
    for copy, name in copies.items():
        nets = {pin: f"{pin}_{copy}" for pin in PINS}
        for pin in ("VPWR", "VPB"):
            lines.append(f"v{pin}_{copy} {nets[pin]} 0 {vdd}")
        for pin in ("VGND", "VNB"):
            lines.append(f"v{pin}_{copy} {nets[pin]} 0 0")
        for pin, level in LEVELS.items():
            lines.append(f"v{pin}_{copy} {nets[pin]} 0 {vdd * level}")
        lines.append(f"x{copy} " + " ".join(nets[pin] for pin in PINS) + f" {name}")
        lines += [f".nodeset v(x{copy}.{node})={vdd}" for node in STORED]
    sources = [f"i(v{pin}_{copy})" for copy in copies for pin in ("VPWR", "VPB", "VGND", "VNB", "CLK", "D", "RESET_B")]
    levels = [f"v(Q_{copy})" for copy in copies] + [f"v(x{copy}.{node})" for copy in copies for node in STORED]
    lines += [".control", "op", 'echo "JOLK-BEGIN op"']
    lines += [f"print {chunk}" for chunk in ngspice.chunks(sources + levels)]
    lines += ['echo "JOLK-END op"', ".endc", ".end"]
    return "\n".join(lines) + "\n", copies, sources, levels


def powers(temp: float, folder: Path) -> dict[str, float]:
    deck, copies, sources, levels = hand_deck(temp)
    log = ngspice.simulate(deck, folder / "run", folder / "cache")
    values = ngspice.section_values(ngspice.sections(log), "op", sources + levels, f"hand deck at {temp:g} C")
    vdd = kit.CORNERS["tt"].vdd
    for name in levels:
        assert values[name] > 0.9 * vdd, f"{name} is {values[name]:.4f} V, not high"
    found = {}
    for copy in copies:
        levels_of = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0, **{pin: vdd * level for pin, level in LEVELS.items()}}
        found[copy] = sum(-values[f"i(v{pin}_{copy})"] * level for pin, level in levels_of.items())
    return found


def test_stripped_case_has_no_junction_geometry():
    text = stripped(EXTRACTED.read_text())
    print(f"{EXTRACTED.name}: {len(re.findall(r' ad=', EXTRACTED.read_text()))} devices with AD, none after stripping")
    assert not re.search(r"\s(ad|as|pd|ps)=", text, re.IGNORECASE)
    assert re.search(r"\sad=", EXTRACTED.read_text())


@pytest.mark.parametrize("temp", [25.0, 125.0])
def test_stripped_extracted_cell_equals_the_schematic_cell(tmp_path, temp):
    found = powers(temp, tmp_path)
    stripped_share = found["stripped"] / found["kit"] - 1
    extracted_share = found["extracted"] / found["kit"] - 1
    print(f"dfrtp_4 RESET_B&!CLK&D&Q at {temp:g} C: schematic {found['kit'] * 1e12:.4f} pW, extracted "
          f"{found['extracted'] * 1e12:.4f} pW ({extracted_share:+.2%}), stripped {found['stripped'] * 1e12:.4f} pW "
          f"({stripped_share:+.4%})")
    assert abs(stripped_share) <= 1e-3

    # The junction geometry is what moves the extracted cell, by the sign and size of the layout probe
    if temp == 125.0:
        assert extracted_share > 0.10
    else:
        assert -0.05 < extracted_share < 0.0


# Solver of the extracted netlists

NODESETS = CASES / "dfrtp_4_extracted_nodesets.json"
HARD_STATE = "RESET_B&!CLK&D&!Q"


def extracted_job(folder: Path, solver: str | None) -> leakage.Job:
    return leakage.Job(bank.BIT_CELL, "tt", EXTRACTED, folder / "run", folder / "cache",
                       bank.extracted_cell(bank.BIT_CELL), solver)


def test_default_solver_steps_at_minus_40(tmp_path):
    print(f"extracted dfrtp_4 at -40 C under ngspice's default solver")
    nodesets = leakage.read_nodesets(NODESETS, bank.BIT_CELL)
    with pytest.raises(SimulationError, match=re.escape(f"state {HARD_STATE} at -40 C: ngspice reported") + ".*gmin"):
        leakage.measure(extracted_job(tmp_path, None), nodesets, (-40.0,))


def test_klu_solves_minus_40_as_its_neighbours(tmp_path):
    nodesets = leakage.read_nodesets(NODESETS, bank.BIT_CELL)
    solved = {record["when"]: record["power"]
              for record in leakage.measure(extracted_job(tmp_path / "klu", "klu"), nodesets, (-40.0,))}
    around = {}
    for temp in (-40.1, -39.9):
        around[temp] = {record["when"]: record["power"]
                        for record in leakage.measure(extracted_job(tmp_path / f"{temp:g}", None), nodesets, (temp,))}
    print(f"{HARD_STATE}: {solved[HARD_STATE] * 1e12:.5f} pW at -40 C under KLU, {around[-40.1][HARD_STATE] * 1e12:.5f} "
          f"and {around[-39.9][HARD_STATE] * 1e12:.5f} pW at -40.1 and -39.9 C by default")
    for when, power in solved.items():
        assert power == pytest.approx((around[-40.1][when] + around[-39.9][when]) / 2, rel=1e-4)


@pytest.mark.parametrize("temp", [
    pytest.param(25.0, marks=pytest.mark.xfail(strict=True, reason="listed miss: KLU and the default solver differ by "
                                               "1.65e-4 in one state at 25 C, over the 1e-4 of this case")),
    125.0])
def test_klu_agrees_with_the_default_solver(tmp_path, temp):
    nodesets = leakage.read_nodesets(NODESETS, bank.BIT_CELL)
    results = {solver: {record["when"]: record["power"]
                        for record in leakage.measure(extracted_job(tmp_path / str(solver), solver), nodesets, (temp,))}
               for solver in (None, "klu")}
    worst = max(abs(results["klu"][when] / results[None][when] - 1) for when in results[None])
    print(f"extracted dfrtp_4 at {temp:g} C: KLU against the default solver, worst {worst:.2e} over "
          f"{len(results[None])} states")
    assert worst <= 1e-4


# Composition from the extracted bank's instances

def test_compose_takes_the_extracted_instance_table(tmp_path, capsys):
    print("jolk compose reads the extracted bank's instance table and adds the gate and each bit by hand")
    rows = []
    for number, state in enumerate(bank.bank_states()):
        for offset, instance in enumerate(bank.INSTANCES):
            power = (number + 1) * 1e-12 + offset * 1e-14
            rows.append({"state": state.label, "temp": 125.0, "instance": instance,
                         "currents": {"VPWR": power / 1.8, "VGND": -power / 1.8, "VPB": 0.0, "VNB": 0.0},
                         "power": power})
    path = tmp_path / f"{bank.EXTRACTED.name}.instances.csv"
    bank.write_instances(rows, path)
    assert cli.main(["compose", str(path), "--temp", "125", "--state", "CLK&EN&M0&RESET_B", "--data", "10000000",
                     "--stored", "11000000"]) == 0
    printed = capsys.readouterr().out
    print(printed)

    # Gate from CLK&EN&M0&RESET_B&!D&!Q, bit0 from D&Q, bit1 from !D&Q, the others from !D&!Q
    number = {state.label: index + 1 for index, state in enumerate(bank.bank_states())}
    gate = number["CLK&EN&M0&RESET_B&!D&!Q"] + 0.0
    bits = [number["CLK&EN&M0&RESET_B&D&Q"] + 0.01, number["CLK&EN&M0&RESET_B&!D&Q"] + 0.02]
    bits += [number["CLK&EN&M0&RESET_B&!D&!Q"] + 0.01 * (bit + 1) for bit in range(2, 8)]
    assert f"bank {gate + sum(bits):.3f} pW at 125 C" in printed


# Report of the extracted bank

def bank_records(name: str, scale: float) -> list[dict]:
    """Every state at every loop temperature, with powers that all differ; the lowest state flips."""
    records = []
    for number, state in enumerate(bank.bank_states()):
        for temp in kit.TEMPS:
            power = (100.0 + number) * 1e-12 * (1.0 + temp / 50.0 if temp > 0 else 1.0)
            if temp >= 100.0 and state.label == "CLK&EN&M0&RESET_B&D&Q":
                power = 1e-12
            power *= scale if temp >= 100.0 else 1.0
            records.append({"cell": name, "corner": "tt", "when": state.label, "pattern": "IQ=0,M0=0", "temp": temp,
                            "currents": {"VPWR": power / 1.8, "VGND": -power / 1.8, "VPB": 0.0, "VNB": 0.0,
                                         **{pin: 0.0 for pin in bank.INPUTS}},
                            "power": power})
    return records


def cell_records(cell: str) -> list[dict]:
    records = []
    for number, state in enumerate(states.states(cell)):
        for temp in kit.TEMPS:
            power = (10.0 + number) * 1e-12
            records.append({"cell": netlist.full_name(cell), "corner": "tt", "when": state.when, "pattern": "x",
                            "temp": temp, "currents": {"VPWR": power / 1.8, "VGND": -power / 1.8, "VPB": 0.0, "VNB": 0.0},
                            "power": power})
    return records


def instance_rows(scale: float) -> list[dict]:
    rows = []
    for state in bank.bank_states():
        for temp in kit.TEMPS:
            for offset, instance in enumerate(bank.INSTANCES):
                power = (20.0 + offset) * 1e-12 * scale
                rows.append({"state": state.label, "temp": temp, "instance": instance,
                             "currents": {"VPWR": power / 1.8, "VGND": -power / 1.8, "VPB": 0.0, "VNB": 0.0},
                             "power": power})
    return rows


def report_folder(tmp_path: Path, with_cells: bool = True) -> dict:
    folder = tmp_path / "leakage" / "tt"
    paths = {}
    for name, scale in ((bank.NAME, 1.0), (bank.EXTRACTED.name, 1.3)):
        paths[name] = folder / f"{name}.csv"
        leakage.write_csv(bank_records(name, scale), paths[name])
        bank.write_instances(instance_rows(scale), folder / f"{name}.instances.csv")
    if with_cells:
        for cell in (bank.GATE_CELL, bank.BIT_CELL):
            paths[cell] = folder / f"{cell}.csv"
            leakage.write_csv(cell_records(cell), paths[cell])
    return paths


def test_report_sets_the_extracted_bank_beside_its_twin(tmp_path):
    print("the report's extracted sections, with differences worked by hand")
    paths = report_folder(tmp_path)
    out = tmp_path / "report" / "leakage.md"
    instances = [path.with_suffix(".instances.csv") for name, path in paths.items() if name.startswith(bank.NAME)]
    report.write(list(paths.values()), out, instances=instances)
    text = out.read_text()
    assert f"## {bank.EXTRACTED.name} against {bank.NAME} at tt" in text
    assert f"## Parking {bank.EXTRACTED.name} at tt" in text
    assert f"## Parking {bank.EXTRACTED.name} with held data at tt" in text

    # State 0 at 125 C: 100 pW x 3.5, and 1.3 times that extracted, +30.0%
    first = bank.bank_states()[0].label
    assert f"| `{first}` | 125 | 455.000 | 350.000 | +30.0% |" in text
    assert f"| `{first}` | 25 | 150.000 | 150.000 | +0.0% |" in text

    # The lowest state flips on both netlists
    assert ("The lowest state of the extracted netlist ties that of the schematic netlist at 25 and at 125 C, and "
            "flips between them, so the schematic answer holds on the extracted netlist.") in text

    # Gate instance 20 pW x 1.3 = 26 pW against dlclkp_2's first state, 10 pW: +160.0%
    gate_first = states.states(bank.GATE_CELL)[0].when
    bit_first = states.states(bank.BIT_CELL)[0].when
    assert f"| {bank.GATE_CELL} | `{gate_first}` | -40 | 26.000 | 10.000 | +160.0% |" in text
    # bit0 21 pW x 1.3 = 27.3 pW against dfrtp_4's first state, 10 pW
    assert f"| {bank.BIT_CELL} | `{bit_first}` | 125 | 27.300 | 10.000 | +173.0% |" in text


def test_extracted_bank_without_its_twin_fails(tmp_path):
    paths = report_folder(tmp_path)
    del paths[bank.NAME]
    with pytest.raises(report.ReportError, match=f"no table of its schematic twin {bank.NAME} at tt"):
        report.write(list(paths.values()), tmp_path / "report" / "leakage.md")


def test_extracted_cells_without_the_schematic_cells_fail(tmp_path):
    paths = report_folder(tmp_path, with_cells=False)
    instances = [path.with_suffix(".instances.csv") for path in paths.values()]
    with pytest.raises(report.ReportError, match="no table of the schematic dlclkp_2, dfrtp_4 at tt"):
        report.write(list(paths.values()), tmp_path / "report" / "leakage.md", instances=instances)


def test_extracted_bank_with_other_states_fails(tmp_path):
    paths = report_folder(tmp_path)
    records = [record for record in leakage.read_csv(paths[bank.EXTRACTED.name]) if record["temp"] != 100.0]
    leakage.write_csv(records, paths[bank.EXTRACTED.name])
    with pytest.raises(report.ReportError, match="do not hold the same states and temperatures|no rows at 100 C"):
        report.write([paths[bank.NAME], paths[bank.EXTRACTED.name]], tmp_path / "report" / "leakage.md")


def flip_tables(tmp_path: Path, schematic_hot: str, extracted_hot: str) -> tuple:
    """Bank tables whose lowest state at 100 and 125 C is the one named, all else alike."""
    labels = [state.label for state in bank.bank_states()]
    paths = []
    for name, hot in ((bank.NAME, schematic_hot), (bank.EXTRACTED.name, extracted_hot)):
        records = bank_records(name, 1.0)
        for record in records:
            if record["temp"] >= 100.0:
                record["power"] = 1e-12 if record["when"] == labels[hot] else record["power"] * 10
        path = tmp_path / f"{name}.csv"
        leakage.write_csv(records, path)
        paths.append(report.load(path))
    return paths


def test_flip_to_another_hot_state_does_not_hold(tmp_path):
    print("both netlists flip, the schematic to the last state and the extracted to the one before it")
    labels = [state.label for state in bank.bank_states()]
    text = "\n".join(report.comparison_section(*flip_tables(tmp_path, -1, -2)))
    print(text[-900:])
    lowest = [line for line in text.splitlines() if line.startswith("The lowest state")]
    cold = ", ".join(f"`{label}`" for label in labels[:3])
    assert lowest == [f"The lowest state of the schematic netlist is {cold} at 25 C and `{labels[-1]}` at 125 C, and "
                      f"that of the extracted netlist {cold} at 25 C and `{labels[-2]}` at 125 C, so the schematic "
                      f"answer does not hold on the extracted netlist."]


def test_same_flip_holds(tmp_path):
    text = "\n".join(report.comparison_section(*flip_tables(tmp_path, -1, -1)))
    print(text[-400:])
    assert ("The lowest state of the extracted netlist ties that of the schematic netlist at 25 and at 125 C, and "
            "flips between them, so the schematic answer holds on the extracted netlist.") in text


def test_neither_flips_but_the_states_differ(tmp_path):
    print("the lowest state never flips on either netlist, but the two netlists differ in it")
    labels = [state.label for state in bank.bank_states()]
    schematic, extracted = flip_tables(tmp_path, 0, 0)
    for record in extracted.records:
        if record["when"] == labels[0]:
            record["power"] *= 1000
    text = "\n".join(report.comparison_section(schematic, extracted))
    assert "so the schematic answer does not hold on the extracted netlist" in text.split("lowest state")[1]
