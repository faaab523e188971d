# ngspice log and cache tests

import json
import shutil
from pathlib import Path

import pytest

from jolk import kit, ngspice
from jolk.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "ngspice"

LOG = """
Circuit: * jolk leakage sky130_fd_sc_hd__dlclkp_2 tt

JOLK-BEGIN 0 25
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
i(vvpwr) = -1.25e-11
v(gclk) = 1.799999e+00
JOLK-END 0 25
Reset re-loads circuit * jolk leakage sky130_fd_sc_hd__dlclkp_2 tt
JOLK-BEGIN 0 125
i(vvpwr) = -2.5e-10
JOLK-END 0 125
"""

DIVIDER = """* divider for the cache tests
v1 in 0 1
r1 in out 1k
.include load.sp
.control
op
echo "JOLK-BEGIN op"
print v(out)
echo "JOLK-END op"
.endc
.end
"""


def divider_value(log):
    return ngspice.printed_values(ngspice.sections(log)["op"], ["v(out)"], "divider")["v(out)"]


# Sections

def test_sections():
    found = ngspice.sections(LOG)
    assert list(found) == ["0 25", "0 125"]
    assert found["0 25"][2:] == ["i(vvpwr) = -1.25e-11", "v(gclk) = 1.799999e+00"]
    assert found["0 125"] == ["i(vvpwr) = -2.5e-10"]
    assert ngspice.sections("no markers here\n") == {}


@pytest.mark.parametrize("log, problem", [
    ("JOLK-BEGIN 0 25\ni(vvpwr) = 1\n", "section '0 25' has no end marker"),
    ("JOLK-BEGIN 0 25\nJOLK-BEGIN 1 25\nJOLK-END 1 25\n", "section '0 25' has no end marker"),
    ("JOLK-BEGIN 0 25\nJOLK-END 0 125\n", "end marker '0 125' closes section '0 25'"),
    ("JOLK-END 0 25\n", "end marker '0 25' closes section None"),
])
def test_broken_markers_raise(log, problem):
    with pytest.raises(SimulationError, match=problem):
        ngspice.sections(log)


def test_repeated_section_raises():
    # a second section of one label would replace the first one's values
    log = "JOLK-BEGIN 0 25\nv(q) = 1.8\nJOLK-END 0 25\nJOLK-BEGIN 0 25\nv(q) = 0\nJOLK-END 0 25\n"
    with pytest.raises(SimulationError):
        found = ngspice.sections(log)
        print(f"sections returned {found}")


# Printed values

def test_printed_values():
    lines = ngspice.sections(LOG)["0 25"]
    values = ngspice.printed_values(lines, ["i(vVPWR)", "v(gclk)"], "state 0")
    assert values == {"i(vVPWR)": -1.25e-11, "v(gclk)": 1.799999}
    assert list(values) == ["i(vVPWR)", "v(gclk)"]


def test_missing_value_raises():
    lines = ngspice.sections(LOG)["0 125"]
    with pytest.raises(SimulationError, match="state 1: no value printed for v\\(gclk\\)"):
        ngspice.printed_values(lines, ["i(vvpwr)", "v(gclk)"], "state 1")
    with pytest.raises(SimulationError, match="no value printed for v\\(q\\)"):
        ngspice.printed_values([], ["v(q)"], "empty")


def test_garbled_value_raises():
    with pytest.raises((SimulationError, ValueError)):
        ngspice.printed_values(["v(q) = 1.2.3"], ["v(q)"], "garbled")
    with pytest.raises(SimulationError, match="no value printed"):
        ngspice.printed_values(["v(q) = 1.8 V"], ["v(q)"], "unit")


@pytest.mark.parametrize("note", [
    "Transient op started",
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting source stepping",
    "Warning: singular matrix:  check node xdut.a_643_307#",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Iteration limit reached",
    "Note: no convergence in op",
    "Error: no such vector v(xdut.nonode)",
])
def test_solver_note_refused(note):
    lines = ["i(vvpwr) = -1.25e-11", note, "v(gclk) = 1.8"]
    with pytest.raises(SimulationError, match="state 0: ngspice reported"):
        ngspice.printed_values(lines, ["i(vvpwr)", "v(gclk)"], "state 0")


def test_solver_note_refused_after_values():
    lines = ["i(vvpwr) = -1.25e-11", "v(gclk) = 1.8", "Note: Transient op finished successfully"]
    with pytest.raises(SimulationError, match="Transient op"):
        ngspice.printed_values(lines, ["i(vvpwr)", "v(gclk)"], "state 0")


def test_chunks():
    names = [f"v(n{index})" for index in range(17)]
    lines = ngspice.chunks(names)
    assert len(lines) == 3
    assert lines[0] == " ".join(names[:8])
    assert lines[2] == "v(n16)"
    assert " ".join(lines).split() == names
    assert ngspice.chunks(names, 20) == [" ".join(names)]
    assert ngspice.chunks([]) == []


# Included files

def test_included_files():
    deck = (CASES / "deck.sp").read_text()
    found = ngspice.included_files(deck, CASES)
    assert found == [
        (CASES / "models.lib").resolve(),
        (CASES / "sub" / "inner.sp").resolve(),
        (CASES / "cell.sp").resolve(),
    ]


def test_missing_include_raises():
    deck = (CASES / "missing_include.sp").read_text()
    with pytest.raises(SimulationError, match="deck includes a missing file: .*absent.sp"):
        ngspice.included_files(deck, CASES)
    with pytest.raises(SimulationError, match="missing file"):
        ngspice.cache_key(deck, CASES)


# Cache

def test_cache_key_follows_included_files(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    folder = tmp_path / "cases"
    deck = (folder / "deck.sp").read_text()
    first = ngspice.cache_key(deck, folder)
    assert ngspice.cache_key(deck, folder) == first
    assert ngspice.cache_key(deck + "* one more line\n", folder) != first

    # edit the netlist two levels down
    inner = folder / "sub" / "inner.sp"
    inner.write_text(inner.read_text().replace("is=1e-15", "is=2e-15"))
    second = ngspice.cache_key(deck, folder)
    assert second != first

    # edit a directly included netlist
    cell = folder / "cell.sp"
    cell.write_text(cell.read_text().replace("1k", "2k"))
    assert ngspice.cache_key(deck, folder) not in (first, second)


def absolute_deck(folder: Path, includes=("cell.sp", "cell.sp")) -> str:
    lines = ["* deck", f'.lib "{folder}/models.lib" tt'] + [f".include {folder}/{name}" for name in includes]
    return "\n".join(lines + [".end"]) + "\n"


def test_cache_key_is_the_same_for_the_same_files_elsewhere(tmp_path):
    print("copying the model files to two folders and keying the same deck in each")
    for name in ("kit_a", "deeper/kit_b"):
        shutil.copytree(CASES, tmp_path / name)
    first = ngspice.cache_key(absolute_deck(tmp_path / "kit_a"), tmp_path)
    second = ngspice.cache_key(absolute_deck(tmp_path / "deeper/kit_b"), tmp_path / "deeper")
    assert first == second

    # a relative path to the same content keys alike too
    relative = absolute_deck(tmp_path / "kit_a").replace(f"{tmp_path}/", "")
    assert ngspice.cache_key(relative, tmp_path) == first


def test_cache_key_differs_for_other_content_elsewhere(tmp_path):
    for name in ("kit_a", "kit_b"):
        shutil.copytree(CASES, tmp_path / name)
    inner = tmp_path / "kit_b" / "sub" / "inner.sp"
    inner.write_text(inner.read_text().replace("is=1e-15", "is=2e-15"))
    assert ngspice.cache_key(absolute_deck(tmp_path / "kit_a"), tmp_path) != \
        ngspice.cache_key(absolute_deck(tmp_path / "kit_b"), tmp_path)


def test_cache_key_tells_which_file_a_line_includes(tmp_path):
    print("two decks that reach the same files in the same order, one naming cell.sp again, one other.sp")
    shutil.copytree(CASES, tmp_path / "kit")
    (tmp_path / "kit" / "other.sp").write_text("* another netlist\n.subckt other a b\nr1 a b 3k\n.ends\n")
    again = absolute_deck(tmp_path / "kit", ("cell.sp", "other.sp", "cell.sp"))
    other = absolute_deck(tmp_path / "kit", ("cell.sp", "other.sp", "other.sp"))
    assert ngspice.included_files(again, tmp_path) == ngspice.included_files(other, tmp_path)
    assert ngspice.cache_key(again, tmp_path) != ngspice.cache_key(other, tmp_path)


def test_cache_round_trip(tmp_path):
    cache = tmp_path / "cache"
    assert ngspice.cache_read(cache, "abc") is None
    ngspice.cache_write(cache, "abc", LOG)
    assert ngspice.cache_read(cache, "abc") == LOG
    assert [path.name for path in cache.iterdir()] == ["abc.json"]


@pytest.mark.parametrize("text", [
    "",
    "not json",
    '{"key": "abc"',
    '{"key": "abc"}',
    '{"log": "JOLK-BEGIN"}',
    '{"key": "other", "log": "JOLK-BEGIN"}',
    '{"key": "abc", "log": 12}',
    '["abc", "log"]',
])
def test_garbled_cache_file_raises(tmp_path, text):
    (tmp_path / "abc.json").write_text(text)
    with pytest.raises(SimulationError, match="cannot be read"):
        ngspice.cache_read(tmp_path, "abc")


def test_simulate_uses_and_refreshes_the_cache(tmp_path, monkeypatch):
    run_dir, cache_dir = tmp_path / "run", tmp_path / "cache"
    run_dir.mkdir()
    (run_dir / "load.sp").write_text("r2 out 0 1k\n")

    # run ngspice the first time
    log = ngspice.simulate(DIVIDER, run_dir, cache_dir)
    assert divider_value(log) == pytest.approx(0.5, rel=1e-9)
    print(f"{ngspice.version()}: v(out) = {divider_value(log)}")
    assert len(list(cache_dir.glob("*.json"))) == 1

    # take the second run from the cache
    real_run = ngspice.run
    calls = []

    def counted(deck, folder, start):
        calls.append(folder)
        return real_run(deck, folder, start)

    monkeypatch.setattr(ngspice, "run", counted)
    assert ngspice.simulate(DIVIDER, run_dir, cache_dir) == log
    assert calls == []

    # change the included netlist so that the cache misses
    (run_dir / "load.sp").write_text("r2 out 0 3k\n")
    changed = ngspice.simulate(DIVIDER, run_dir, cache_dir)
    assert len(calls) == 1
    assert divider_value(changed) == pytest.approx(0.75, rel=1e-9)
    assert len(list(cache_dir.glob("*.json"))) == 2


def test_simulate_refuses_garbled_cache(tmp_path, monkeypatch):
    run_dir, cache_dir = tmp_path / "run", tmp_path / "cache"
    run_dir.mkdir()
    (run_dir / "load.sp").write_text("r2 out 0 1k\n")
    key = ngspice.cache_key(DIVIDER, run_dir, ngspice.startup())
    cache_dir.mkdir()
    (cache_dir / f"{key}.json").write_text(json.dumps({"key": key})[:-3])

    def refuse(deck, folder, start):
        raise AssertionError("a garbled cache file was taken as a miss")

    monkeypatch.setattr(ngspice, "run", refuse)
    with pytest.raises(SimulationError, match="delete it to rerun"):
        ngspice.simulate(DIVIDER, run_dir, cache_dir)


def test_failing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="ngspice exited"):
        ngspice.run("* broken deck\n.control\nquit 1\n.endc\n.end\n", tmp_path)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.executable()
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "run")


# Start-up lines

BIN_EDGE = """* off pfet_01v8_hvt on both sides of the W 1 um bin edge of the ff models
.lib "{model_lib}" ff
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.temp 125
vdd vdd 0 1.95
xbelow 0 vdd d1 d1 sky130_fd_pr__pfet_01v8_hvt w=0.99 l=0.15
vbelow vdd d1 0
xedge 0 vdd d2 d2 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
vedge vdd d2 0
xabove 0 vdd d3 d3 sky130_fd_pr__pfet_01v8_hvt w=1.01 l=0.15
vabove vdd d3 0
.control
op
echo "JOLK-BEGIN edge"
print i(vbelow) i(vedge) i(vabove)
echo "JOLK-END edge"
.endc
.end
"""


def test_session_starts_with_the_kit_start_up_lines(tmp_path):
    ngspice.run(DIVIDER.replace(".include load.sp\n", "r2 out 0 1k\n"), tmp_path / "run")
    written = (tmp_path / "run" / ".spiceinit").read_text()
    print(written)
    assert written == ngspice.startup() and "set ngbehavior=hsa" in written.splitlines()


def test_cache_key_follows_the_start_up_lines(tmp_path):
    (tmp_path / "load.sp").write_text("r2 out 0 1k\n")
    assert ngspice.cache_key(DIVIDER, tmp_path, "") != ngspice.cache_key(DIVIDER, tmp_path, ngspice.startup())


@pytest.mark.parametrize("start, side", [(None, "above"), ("", "below")])
def test_device_on_a_bin_edge_takes_the_bin_of_its_mode(tmp_path, start, side):
    # At ff 125 C the bins below and above W 1 um give 1.14 and 0.88 nA; the kit's start-up lines take the
    # device on the edge into the upper bin
    deck = BIN_EDGE.format(model_lib=kit.model_lib())
    log = ngspice.simulate(deck, tmp_path / "run", tmp_path / "cache", start)
    values = ngspice.printed_values(ngspice.sections(log)["edge"], ["i(vbelow)", "i(vedge)", "i(vabove)"], "edge")
    print(f"start-up {'kit' if start is None else 'none'}: {values}")
    assert values["i(vbelow)"] > 1.2 * values["i(vabove)"]
    assert values["i(vedge)"] == pytest.approx(values[f"i(v{side})"], rel=0.04)


# Section values

def test_section_values():
    found = ngspice.sections(LOG)
    assert ngspice.section_values(found, "0 125", ["i(vvpwr)"], "dlclkp_2 at 125 C") == {"i(vvpwr)": -2.5e-10}


def test_missing_section_raises():
    with pytest.raises(SimulationError, match="dlclkp_2 at 100 C: no values in the log"):
        ngspice.section_values(ngspice.sections(LOG), "0 100", ["i(vvpwr)"], "dlclkp_2 at 100 C")


def test_section_with_a_solver_note_raises():
    found = {"0 25": ["Note: Starting dynamic gmin stepping", "i(vvpwr) = -1.25e-11"]}
    with pytest.raises(SimulationError, match="gmin stepping"):
        ngspice.section_values(found, "0 25", ["i(vvpwr)"], "dlclkp_2 at 25 C")


# Shadowed subcircuits

TWO_DEFINITIONS = """* one subcircuit name defined twice
.subckt load a b
r1 a b 1k
.ends load
.subckt load a b
r1 a b 2k
.ends load
v1 in 0 1
x1 in 0 load
.control
op
echo "JOLK-BEGIN op"
print i(v1)
echo "JOLK-END op"
.endc
.end
"""


def kit_cells_beside(netlist: Path, cell: str) -> str:
    """A deck that loads the kit's cells first and then a netlist, and runs one instance of a cell from it."""
    lines = [f"* the kit's cells beside {netlist.name}", f'.lib "{kit.model_lib()}" tt', f".include {kit.cell_spice()}",
             f".include {netlist}", "vpwr vpwr 0 1.8", "vgnd vgnd 0 0", "vin in 0 0"]
    lines += [f"xdut in vgnd vgnd vpwr vpwr out {cell}", ".control", "op", 'echo "JOLK-BEGIN op"', "print i(vpwr)",
              'echo "JOLK-END op"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_second_definition_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="redefinition of .subckt load"):
        ngspice.simulate(TWO_DEFINITIONS, tmp_path / "run", tmp_path / "cache")


def test_cached_log_with_a_second_definition_is_refused(tmp_path, monkeypatch):
    log = "Warning: redefinition of .subckt load, ignored\nJOLK-BEGIN op\ni(v1) = -1e-3\nJOLK-END op\n"
    key = ngspice.cache_key(TWO_DEFINITIONS, tmp_path / "run", ngspice.startup())
    ngspice.cache_write(tmp_path / "cache", key, log)
    monkeypatch.setattr(ngspice, "run", lambda *args: pytest.fail("the cached log was not used"))
    with pytest.raises(SimulationError, match="ignored another"):
        ngspice.simulate(TWO_DEFINITIONS, tmp_path / "run", tmp_path / "cache")


def test_log_without_a_second_definition_passes():
    ngspice.check_shadowing("Warning: redefined nothing\ni(v1) = -1e-3\n", Path("run"))


def test_kit_cell_under_its_own_name_is_refused_beside_the_kit(tmp_path):
    # A copy of the kit's inverter under the kit's name, loaded after the kit's cells
    source = kit.cell_spice().read_text()
    start = source.index(".subckt sky130_fd_sc_hd__inv_1 ")
    copy = source[start:source.index(".ends", start)] + ".ends\n"
    (tmp_path / "copy.sp").write_text(copy)
    deck = kit_cells_beside(tmp_path / "copy.sp", "sky130_fd_sc_hd__inv_1")
    with pytest.raises(SimulationError, match="sky130_fd_sc_hd__inv_1"):
        ngspice.simulate(deck, tmp_path / "run", tmp_path / "cache")


def test_renamed_kit_cell_runs_beside_the_kit(tmp_path):
    source = kit.cell_spice().read_text()
    start = source.index(".subckt sky130_fd_sc_hd__inv_1 ")
    copy = source[start:source.index(".ends", start)].replace("sky130_fd_sc_hd__inv_1", "jolk_inv_1") + ".ends\n"
    (tmp_path / "copy.sp").write_text(copy)
    log = ngspice.simulate(kit_cells_beside(tmp_path / "copy.sp", "jolk_inv_1"), tmp_path / "run",
                           tmp_path / "cache")
    current = ngspice.section_values(ngspice.sections(log), "op", ["i(vpwr)"], "inverter")["i(vpwr)"]
    print(f"renamed inverter beside the kit's cells: i(vpwr) = {current:.4e} A")
    assert current < 0
