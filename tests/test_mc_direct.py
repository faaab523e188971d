# Monte Carlo second simulation tests

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from jolk import bank, kit, montecarlo

REPO = Path(__file__).resolve().parent.parent

# Load the bench script from its path, since scripts/ is not a package, with the modules it imports
sys.path.insert(0, str(REPO / "scripts"))
spec = importlib.util.spec_from_file_location("mc_direct", REPO / "scripts" / "mc_direct.py")
mc_direct = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_direct)
playback = sys.modules["playback"]


@pytest.fixture(scope="module")
def bank_ports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc_direct")
    plain, _, _ = bank.write_netlists(folder / "netlist")
    return mc_direct.kit_bank(plain)


def direct_states():
    found = []
    for label in mc_direct.STATES:
        level = bank.state_of_label(label)
        found.append(playback.State(label.replace("&", "_").replace("!", "n"), level.clock, level.enable,
                                    level.latch, level.reset_b, (level.data,) * playback.BITS,
                                    (level.stored,) * playback.BITS))
    return found


def fails(capsys, call, *args):
    with pytest.raises(SystemExit) as stop:
        call(*args)
    message = capsys.readouterr().err
    print(f"exit {stop.value.code}: {message.strip()}")
    assert stop.value.code not in (0, None)
    return message


def printed_names(text):
    return [name.lower() for line in text.splitlines() if line.startswith("print ")
            for name in line.split()[1:]]


# Decks

@pytest.mark.parametrize("process", montecarlo.PROCESSES)
@pytest.mark.parametrize("index", range(len(mc_direct.STATES)))
def test_point_deck_prints_every_source(bank_ports, process, index):
    cells, ports, nodes = bank_ports
    state = direct_states()[index]
    vdd = kit.CORNERS[process].vdd
    values = montecarlo.draw(17, montecarlo.VARIANTS[process], montecarlo.nominal_values(process))
    text = mc_direct.deck(state, process, 17, values, cells, ports, nodes, vdd, 125.0, {node: 0.0 for node in nodes})
    sources = [match.group(1).lower() for match in re.finditer(r"^v(\S+) \S+ 0 ", text, re.M)]
    currents = [name for name in printed_names(text) if name.startswith("i(")]
    print(f"{process} {state.name}: {len(sources)} sources, currents printed {currents}")
    assert sorted(sources) == sorted(name.lower() for name in playback.source_levels(state, vdd))
    assert sorted(currents) == sorted(f"i(v{name})" for name in sources)


@pytest.mark.parametrize("process", montecarlo.PROCESSES)
def test_transient_deck_prints_every_node(bank_ports, process):
    cells, ports, nodes = bank_ports
    state = direct_states()[0]
    values = montecarlo.draw(62, montecarlo.VARIANTS[process], montecarlo.nominal_values(process))
    text = mc_direct.deck(state, process, 62, values, cells, ports, nodes, kit.CORNERS[process].vdd, 25.0, None)
    printed = printed_names(text)
    print(f"{process}: transient prints {len(printed)} node voltages of {len(nodes)} nodes")
    assert sorted(printed) == sorted(f"v({node.lower()})[last]" for node in nodes)


@pytest.mark.parametrize("process", montecarlo.PROCESSES)
def test_deck_loads_the_process_draw(bank_ports, process):
    cells, ports, nodes = bank_ports
    values = montecarlo.draw(17, montecarlo.VARIANTS[process], montecarlo.nominal_values(process))
    text = mc_direct.deck(direct_states()[1], process, 17, values, cells, ports, nodes, kit.CORNERS[process].vdd,
                          125.0, None)
    library = re.findall(r"^\.lib \"(\S+)\" (\S+)$", text, re.M)
    print(f"{process}: {library}, seed line {re.findall(r'^setseed .*$', text, re.M)}")
    assert library == [(str(mc_direct.MODELS), f"{process}_die_mm")]
    assert re.findall(r"^setseed (\d+)$", text, re.M) == [str(montecarlo.seed(17))]
    for name, value in values.items():
        assert f".param {name}={value!r}" in text.splitlines()
    assert text.index("if $?ngbehavior") < text.index("reset")


# Start-up mode

def test_kit_mode_is_read_from_the_kit():
    print(f"the kit's start-up lines set ngbehavior={mc_direct.kit_mode()}")
    assert mc_direct.kit_mode() == "hsa"


def test_session_in_the_kit_mode_passes():
    mc_direct.check_mode("Circuit: x\nngbehavior = hsa\nDoing analysis\n", "run")


@pytest.mark.parametrize("case, log", [
    ("no start-up lines", "ngbehavior = none\n"),
    ("another mode", "ngbehavior = ps\n"),
    ("mode not printed", "Circuit: x\n"),
    ("two sessions in one log", "ngbehavior = hsa\nngbehavior = hsa\n"),
])
def test_session_out_of_the_kit_mode_fails(capsys, case, log):
    print(f"a log with {case} fails")
    message = fails(capsys, mc_direct.check_mode, log, "run")
    assert "not the kit's hsa" in message


# Corners

@pytest.mark.parametrize("process, vdd", [("nokit", 1.8), ("ff", 1.8), ("ss", 1.95), ("tt", 1.6)])
def test_corner_outside_the_monte_carlo_fails(capsys, monkeypatch, tmp_path, process, vdd):
    print(f"{process} at {vdd:g} V fails before any run")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "bank.sp"),
                   "SIGNOFF_CORNER": f"{process}_025C", "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": f"{vdd:g}",
                   "SIGNOFF_TEMP": "25"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    message = fails(capsys, mc_direct.main)
    assert f"not at {process}_025C" in message


@pytest.mark.parametrize("process", ["ff", "ss"])
def test_missing_raw_samples_fail(capsys, monkeypatch, tmp_path, process):
    print(f"{process} without its raw samples fails")
    monkeypatch.setattr(mc_direct, "MONTE_CARLO", tmp_path / "mc")
    models = tmp_path / "mc" / "models" / "sky130_montecarlo.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    monkeypatch.setattr(mc_direct, "MODELS", models)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "bank.sp"),
                   "SIGNOFF_CORNER": f"{process}_025C", "SIGNOFF_PROCESS": process,
                   "SIGNOFF_VDD": f"{kit.CORNERS[process].vdd:g}", "SIGNOFF_TEMP": "25"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    message = fails(capsys, mc_direct.main)
    assert f"missing raw samples {tmp_path / 'mc' / f'{process}.csv'}" in message
