# Monte Carlo loop tests

import csv
import math
import os
import re
import shutil
import string
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

import pytest

from jolk import bank, kit, leakage, montecarlo, netlist, ngspice, states
from jolk.montecarlo import MonteCarloError
from jolk.ngspice import SimulationError

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
CASES = TESTS / "cases" / "montecarlo"
VDD = 1.8
HOT = (125.0,)
NOMINAL = montecarlo.Variant("nominal", "tt_die", False, "nominal")

# Limits of the die and mismatch checks (relative)
EQUAL = 1e-9
SOLVER_FLOOR = 1e-4
SEED_SPREAD = 1e-3
MISMATCH_SPREAD = 1e-3
HELD_AGREEMENT = 1e-3


# Sessions

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("montecarlo")
    models = montecarlo.write_models(folder / "models")
    _, _, mc_netlist = bank.write_netlists(folder / "netlist")

    # Place the cells' nodeset tables as the preparation writes them
    prepare = folder / "prepare"
    prepare.mkdir()
    for cell in (bank.GATE_CELL, bank.BIT_CELL):
        shutil.copyfile(CASES / f"{cell}_tt_nodesets.json", prepare / f"{cell}.json")
    return {"models": models, "netlist": mc_netlist, "prepare": prepare, "folder": folder}


def cell_tables(setup):
    prepare = setup["prepare"]
    return (leakage.read_nodesets(prepare / f"{bank.GATE_CELL}.json", bank.GATE_CELL),
            leakage.read_nodesets(prepare / f"{bank.BIT_CELL}.json", bank.BIT_CELL))


def start_nodesets(setup):
    return bank.point_nodesets(montecarlo.points()[0], *cell_tables(setup))


def run(setup, tmp_path_factory, variant, samples, temps=HOT):
    folder = tmp_path_factory.mktemp(f"run_{variant.name}")
    start = time.perf_counter()
    rows, retried = montecarlo.measure(variant, setup["models"], setup["netlist"], setup["prepare"], samples,
                                       folder / "run", folder / "cache", temps)
    print(f"\n{variant.name} samples {samples.start} to {samples.stop - 1}: {len(rows)} rows "
          f"in {time.perf_counter() - start:.1f} s, points run again {retried}")
    return {"rows": rows, "retried": retried, "folder": folder, "variant": variant, "samples": samples,
            "temps": temps}


@pytest.fixture(scope="module")
def die_run(setup, tmp_path_factory):
    return run(setup, tmp_path_factory, montecarlo.VARIANTS["tt_die"], range(0, 2))


@pytest.fixture(scope="module")
def pair_run(setup, tmp_path_factory):
    return run(setup, tmp_path_factory, montecarlo.VARIANTS["tt"], range(0, 2))


@pytest.fixture(scope="module")
def single_run(setup, tmp_path_factory):
    return run(setup, tmp_path_factory, montecarlo.VARIANTS["tt"], range(1, 2))


@pytest.fixture(scope="module")
def kitmc_run(setup, tmp_path_factory):
    return run(setup, tmp_path_factory, montecarlo.VARIANTS["tt_kitmc"], range(0, 1))


@pytest.fixture(scope="module")
def nominal_run(setup, tmp_path_factory):
    return run(setup, tmp_path_factory, NOMINAL, range(0, 1), (25.0, 125.0))


def bit_powers(rows):
    """Power of bit0 to bit7 by sample, bit state and temperature."""
    found = defaultdict(dict)
    for row in rows:
        if row["instance"] != "gate":
            found[(row["sample"], row["state"], row["temp"])][row["instance"]] = montecarlo.row_power(row)
    return {key: [powers[f"bit{index}"] for index in range(bank.BITS)] for key, powers in found.items()}


def spread(values):
    return (max(values) - min(values)) / max(abs(value) for value in values)


def worst_spread(rows, sample):
    spreads = {key[1]: spread(values) for key, values in bit_powers(rows).items() if key[0] == sample}
    state = max(spreads, key=spreads.get)
    return state, spreads[state]


# Die draw without mismatch

@pytest.mark.xfail(strict=True, reason="ngspice leaves about 2e-15 A of floating-point noise on each bit's VPB meter "
                                       "(up to 1.2e-5 of a bit's power); the kit's own tt section shows it too, and "
                                       "a tighter reltol, abstol or vntol does not move it")
def test_die_draw_gives_equal_bits(die_run):
    for sample in die_run["samples"]:
        state, worst = worst_spread(die_run["rows"], sample)
        print(f"tt_die sample {sample}: bits differ by up to {worst:.2e} ({state})")
        assert worst <= EQUAL, (sample, state)


def test_die_draw_bits_agree_to_the_solver_floor(die_run):
    for sample in die_run["samples"]:
        state, worst = worst_spread(die_run["rows"], sample)
        print(f"tt_die sample {sample}: bits differ by up to {worst:.2e} ({state})")
        assert worst <= SOLVER_FLOOR, (sample, state)


def test_die_draw_differs_between_seeds(die_run):
    powers = bit_powers(die_run["rows"])
    changes = {}
    for (sample, state, temp), values in powers.items():
        if sample == 0:
            other = powers[(1, state, temp)]
            changes[state] = abs(other[0] / values[0] - 1.0)
    state = max(changes, key=changes.get)
    print(f"tt_die samples 0 and 1 differ by up to {changes[state]:.2%} ({state}), "
          f"least {min(changes.values()):.2%}")
    assert changes[state] > SEED_SPREAD


# Seed

def test_seed_repeats_across_sessions(pair_run, single_run):
    second = [row for row in pair_run["rows"] if row["sample"] == 1]
    first = [row for row in pair_run["rows"] if row["sample"] == 0]
    print(f"sample 1 as second of two: {len(second)} rows, alone: {len(single_run['rows'])} rows")
    assert len(second) == len(single_run["rows"]) == 102
    assert {row["seed"] for row in single_run["rows"]} == {1001}
    assert second == single_run["rows"]

    # Check that the repeat is not trivial
    assert [row["sources"] for row in first] != [row["sources"] for row in second]


# Mismatch

def test_mismatch_separates_identical_bits(pair_run):
    for sample in pair_run["samples"]:
        state, worst = worst_spread(pair_run["rows"], sample)
        print(f"tt sample {sample}: bits differ by up to {worst:.1%} ({state})")
        assert worst > MISMATCH_SPREAD


def test_kit_mc_separates_identical_bits(kitmc_run):
    state, worst = worst_spread(kitmc_run["rows"], 0)
    print(f"tt_kitmc sample 0: bits differ by up to {worst:.1%} ({state})")
    assert worst > MISMATCH_SPREAD


# Device sensitivities

DEVICE_CURRENTS = {
    "sky130_fd_pr__nfet_01v8": "i(vdn)",
    montecarlo.SPECIAL_NFET: "i(vdpass)",
    "sky130_fd_pr__pfet_01v8_hvt": "i(vdp)",
}
AC_HZ = 1e6

# Imaginary currents at AC_HZ: the drain source of a device whose gate carries the AC (gate-drain overlap),
# and the AC drain source of a device with every other terminal still (drain junction and overlap)
DEVICE_CAPACITANCES = {
    "sky130_fd_pr__nfet_01v8": {"gate-drain": "imag(i(vdgn))", "drain": "imag(i(vjn))"},
    "sky130_fd_pr__pfet_01v8_hvt": {"gate-drain": "imag(i(vdgp))", "drain": "imag(i(vjp))"},
}
PRINTED = list(DEVICE_CURRENTS.values()) + [name for names in DEVICE_CAPACITANCES.values() for name in names.values()]


def device_step(label, lines):
    # Set the temperature after reset, which drops an earlier option temp and runs the point at 27 C
    return lines + ["reset", "option temp=125", f'echo "JOLK-BEGIN {label}"', "op",
                    "print " + " ".join(DEVICE_CURRENTS.values()),
                    f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                    *("print " + " ".join(names.values()) for names in DEVICE_CAPACITANCES.values()),
                    f'echo "JOLK-END {label}"']


def device_deck(model_lib, section, vdd, steps):
    return string.Template((CASES / "devices_off.sp").read_text()).substitute(
        model_lib=model_lib, section=section, vdd=f"{vdd:g}", steps="\n".join(steps))


@pytest.fixture(scope="module", params=montecarlo.PROCESSES)
def devices(request, setup, tmp_path_factory):
    """Leakage and AC capacitance of off devices of each type at a process, at its nominal, at 3 sigma of each
    parameter about it, and under the kit's own section for the process."""
    process = request.param
    nominals = montecarlo.nominal_values(process)
    steps = device_step("nominal", [])
    for parameter in montecarlo.PARAMETERS:
        spread = 3.0 * parameter.sigma * (nominals[parameter.name] if parameter.relative else 1.0)
        for label, moved in ((parameter.name, nominals[parameter.name] + spread),
                             (f"{parameter.name}-", nominals[parameter.name] - spread)):
            steps += device_step(label, [f"alterparam {parameter.name}={moved!r}"])
            steps.append(f"alterparam {parameter.name}={nominals[parameter.name]!r}")
    steps += device_step("restored", [])

    vdd = kit.CORNERS[process].vdd
    folder = tmp_path_factory.mktemp(f"devices_{process}")
    start = time.perf_counter()
    deck = device_deck(setup["models"], f"{process}_die", vdd, steps)
    found = ngspice.sections(ngspice.simulate(deck, folder / "run", folder / "cache"))
    kit_deck = device_deck(kit.model_lib(), process, vdd, device_step("kit", []))
    found.update(ngspice.sections(ngspice.simulate(kit_deck, folder / "kit", folder / "cache")))
    print(f"\ndevice decks at {process} in {time.perf_counter() - start:.1f} s")
    values = {label: ngspice.printed_values(lines, PRINTED, label) for label, lines in found.items()}
    return {"process": process, **values}


def relative_change(devices, label, name):
    return abs(devices[label][name] / devices["nominal"][name] - 1.0)


def capacitance(devices, label, name):
    return abs(devices[label][name]) / (2.0 * math.pi * AC_HZ)


def test_devices_restored(devices):
    print(f"{devices['process']} nominal leakage at 125 C: " + ", ".join(
        f"{device} {abs(devices['nominal'][name]):.3e} A" for device, name in DEVICE_CURRENTS.items()))
    assert devices["restored"] == devices["nominal"]


def test_nominal_copy_equals_the_kit(devices):
    # The copies add the drawn deviation only, so at the nominal every device must read as under the kit's section
    for name in PRINTED:
        ratio = devices["nominal"][name] / devices["kit"][name]
        print(f"{devices['process']}: {name} generated over kit {ratio:.9f}")
        assert ratio == pytest.approx(1.0, abs=EQUAL), name


# Listed miss: at ff the off nfet_01v8 of W 0.42 um sits near a turning point of its leakage against the active
# critical dimension (-2.7% at -3 sigma, +0.5% at +1 sigma, +0.6% at +3 sigma about the ff nominal)
UNDER_BOUND_UP = {("ff", "sw_activecd"): "at ff sw_activecd +3 sigma moves the off nfet_01v8 by +0.64%, under the "
                                          "test's 1% bound for a response (it moves -2.7% at -3 sigma)"}


@pytest.mark.parametrize("parameter", [parameter for parameter in montecarlo.PARAMETERS if parameter.direct_current],
                         ids=lambda parameter: parameter.name)
@pytest.mark.parametrize("sense", ["+", "-"])
def test_parameter_moves_its_devices(request, devices, parameter, sense):
    label = parameter.name if sense == "+" else f"{parameter.name}-"
    reason = UNDER_BOUND_UP.get((devices["process"], parameter.name))
    if reason and sense == "+":
        request.applymarker(pytest.mark.xfail(strict=True, reason=reason))
    # Judge every device type before failing, so that a listed miss still checks the others
    wrong = []
    for device, name in DEVICE_CURRENTS.items():
        change = relative_change(devices, label, name)
        ratio = devices[label][name] / devices["nominal"][name]
        print(f"{devices['process']} {parameter.name} {sense}3 sigma: {device} leakage {ratio - 1.0:+.2%}")
        if (device in parameter.moves and not change > 0.01) or (device not in parameter.moves and not change < 1e-6):
            wrong.append(device)
    if reason and sense == "+":
        assert wrong == ["sky130_fd_pr__nfet_01v8"], wrong
    assert not wrong


@pytest.mark.parametrize("parameter", [parameter for parameter in montecarlo.PARAMETERS
                                       if not parameter.direct_current], ids=lambda parameter: parameter.name)
def test_capacitance_parameter_leaves_leakage(devices, parameter):
    # These parameters do not enter an operating point
    for device, name in DEVICE_CURRENTS.items():
        change = relative_change(devices, parameter.name, name)
        print(f"{devices['process']} {parameter.name} +3 sigma: {device} leakage moves by {change:.1e}")
        assert change < EQUAL, device


def test_capacitance_probe_reads_overlap(devices):
    print("nominal capacitance at 125 C: " + ", ".join(
        f"{device.removeprefix('sky130_fd_pr__')} {probe} {capacitance(devices, 'nominal', name) * 1e15:.4f} fF"
        for device, names in DEVICE_CAPACITANCES.items() for probe, name in names.items()))

    # Check that the probe reads tenths of a femtofarad, the overlap of a 0.42 um wide device
    for names in DEVICE_CAPACITANCES.values():
        assert 1e-17 < capacitance(devices, "nominal", names["gate-drain"]) < 1e-15


@pytest.mark.parametrize("parameter", [parameter for parameter in montecarlo.PARAMETERS
                                       if not parameter.direct_current], ids=lambda parameter: parameter.name)
def test_capacitance_parameter_moves_its_devices(devices, parameter):
    # The oxide term moves the overlap and the junction terms the gate-edge sidewall, so any probe may move
    for device, names in DEVICE_CAPACITANCES.items():
        changes = {probe: capacitance(devices, parameter.name, name) / capacitance(devices, "nominal", name) - 1.0
                   for probe, name in names.items()}
        print(f"{devices['process']} {parameter.name} +3 sigma: {device} capacitance "
              + ", ".join(f"{probe} {change:+.2%}" for probe, change in changes.items()))
        if device in parameter.moves:
            assert max(abs(change) for change in changes.values()) > 0.01, device
        else:
            assert max(abs(change) for change in changes.values()) < EQUAL, device


# Held state against nodesets

@pytest.fixture(scope="module")
def nodeset_records(tmp_path_factory):
    """dfrtp_4 at tt from the leakage loop, with the nodeset table that leakage.prepare writes for this kit."""
    folder = tmp_path_factory.mktemp("nodeset")
    library = netlist.read_library(kit.cell_spice())
    flat = netlist.flatten(netlist.full_name(bank.BIT_CELL), library)
    netlist.write_flat(flat, folder / "dfrtp_4.sp", "flat dfrtp_4 for test_montecarlo")
    nodesets = leakage.read_nodesets(CASES / "dfrtp_4_tt_nodesets.json", bank.BIT_CELL)
    job = leakage.Job(bank.BIT_CELL, "tt", folder / "dfrtp_4.sp", folder / "run", folder / "cache")
    start = time.perf_counter()
    records = leakage.measure(job, nodesets, HOT)
    print(f"\ndfrtp_4 nodeset run in {time.perf_counter() - start:.1f} s")
    return {record["when"]: record for record in records}


def test_held_bits_agree_with_nodesets(nominal_run, nodeset_records):
    rows = [row for row in nominal_run["rows"] if row["temp"] == 125.0 and row["instance"] != "gate"]
    assert len(rows) == 12 * bank.BITS
    held, rails = {}, {}
    for row in rows:
        reference = nodeset_records[row["state"]]["power"]
        without = sum(current * voltage for source, (current, voltage) in row["sources"].items()
                      if not source.startswith("hold_"))
        held.setdefault(row["state"], []).append(montecarlo.row_power(row) / reference - 1.0)
        rails.setdefault(row["state"], []).append(without / reference - 1.0)

    for state in sorted(held):
        print(f"{state}: held {max(held[state], key=abs):+.1e}, without holds {max(rails[state], key=abs):+.2%}")
    assert any(state.endswith("&Q") for state in held) and any(state.endswith("&!Q") for state in held)
    assert max(abs(value) for values in held.values() for value in values) <= HELD_AGREEMENT
    assert max(abs(value) for values in rails.values() for value in values) > HELD_AGREEMENT


# Hold limit

@pytest.fixture(scope="module")
def real_point(setup, nominal_run):
    """Printed values of one point of the nominal run at 125 C, read back from the session's cache."""
    index = 7
    variant, samples, temps = nominal_run["variant"], nominal_run["samples"], nominal_run["temps"]
    assert (0, index) not in nominal_run["retried"]
    runs = [(sample, list(range(len(montecarlo.points()))), False) for sample in samples]
    found, current_names, level_names = montecarlo.session(
        variant, setup["models"], setup["netlist"].read_text(), runs, montecarlo.nominal_values(),
        start_nodesets(setup), nominal_run["folder"] / "run", nominal_run["folder"] / "cache", temps)
    lines = found[f"0 {index} 125"]
    return montecarlo.points()[index], ngspice.printed_values(lines, current_names + level_names, "point")


def moved_point(values, instance, role, rails, factor):
    """A balanced point in which the instance's first rail carries L and its second L/2, far above the others,
    and the hold carries factor times L. The instance's own input returns the difference, so that no rail of the
    instance carries more than L."""
    values = dict(values)
    hold = next(hold for hold in bank.holds() if (hold.instance, hold.role) == (instance, role))
    source = f"i({hold.source})"
    pin = "CLK" if instance == "gate" else f"D{instance.removeprefix('bit')}"
    own = [abs(values[bank.meter(instance, name)]) for name in leakage.RAILS] + [abs(values[source])]
    largest = 1e6 * max(own)

    def sign(rail):
        return 1.0 if rail in ("VPWR", "VPB") else -1.0

    def move(name, step):
        values[bank.meter(instance, name)] += step
        values[f"i(v{name})"] -= step

    # Set the two rails and the hold, and rebalance through another rail
    steps = 0.0
    for rail, size in zip(rails, (largest, 0.5 * largest)):
        step = sign(rail) * size - values[bank.meter(instance, rail)]
        move(rail, step)
        steps += step
    hold_step = -sign(rails[0]) * factor * largest + values[source]
    values[source] -= hold_step
    values[f"i({montecarlo.input_name(pin)})"] += steps + hold_step
    return values, largest


def test_real_point_passes(real_point):
    state, values = real_point
    rows = montecarlo.point_rows("point", state, values, bank.holds(), VDD)
    print(f"{state.label}: {len(rows)} instance rows")
    assert [row["instance"] for row in rows] == list(bank.INSTANCES)


def test_real_point_holds_are_far_inside_the_limit(real_point):
    state, values = real_point
    rows = montecarlo.point_rows("point", state, values, bank.holds(), VDD)
    ratios = [abs(current) / max(abs(row["sources"][rail][0]) for rail in leakage.RAILS)
              for row in rows for source, (current, _) in row["sources"].items() if source.startswith("hold_")]
    print(f"{state.label}: largest hold over its instance's largest rail {max(ratios):.3f}")
    assert max(ratios) < 0.1 * bank.HOLD_RATIO


@pytest.mark.parametrize("instance, role", [("bit3", "master"), ("gate", "M0")])
@pytest.mark.parametrize("rails", [("VPWR", "VGND"), ("VGND", "VPWR"), ("VNB", "VPB")], ids="-".join)
@pytest.mark.parametrize("factor, passes", [(bank.HOLD_RATIO * 0.9999, True),
                                            (bank.HOLD_RATIO * 1.0001, False)])
def test_hold_limit(real_point, instance, role, rails, factor, passes):
    state, values = real_point
    moved, largest = moved_point(values, instance, role, rails, factor)
    print(f"{instance} {role}: {rails[0]} carries {largest:.3e} A and {rails[1]} half of it, hold {factor:g} times "
          f"the larger {'passes' if passes else 'fails'}")
    currents = {name: moved[bank.meter(instance, name)] for name in leakage.RAILS}
    assert abs(currents[rails[0]]) == pytest.approx(largest, rel=1e-12)
    assert abs(currents[rails[1]]) == pytest.approx(0.5 * largest, rel=1e-12)
    assert max(abs(current) for current in currents.values()) == pytest.approx(largest, rel=1e-12)
    if passes:
        rows = montecarlo.point_rows("point", state, moved, bank.holds(), VDD)
        sources = next(row["sources"] for row in rows if row["instance"] == instance)
        assert abs(sources[f"hold_{role}"][0]) == pytest.approx(factor * largest, rel=1e-9)
    else:
        with pytest.raises(SimulationError, match=rf"point: hold {role} of {instance} carries .* more than 100 "
                                                  rf"times the instance's largest rail current"):
            montecarlo.point_rows("point", state, moved, bank.holds(), VDD)


def free_probes(state):
    """The other node of each held latch, with the level that it must have in the state."""
    levels = bank.held_levels(state)
    found = {}
    for hold in bank.holds():
        cell = bank.GATE_CELL if hold.instance == "gate" else bank.BIT_CELL
        for role, node in bank.FREE_NODES[cell]:
            if role == hold.role:
                probe = bank.instance_probe(hold.instance, node)
                found[probe] = levels[probe]
    return found


@pytest.mark.parametrize("wanted", [0, 1])
@pytest.mark.parametrize("share, passes", [(0.0999, True), (0.1001, False)])
def test_free_node_limit(real_point, wanted, share, passes):
    state, values = real_point
    probe = next(probe for probe, level in free_probes(state).items() if level == wanted)
    moved = dict(values)
    moved[f"v({probe})"] = VDD * (share if wanted == 0 else 1.0 - share)
    print(f"{probe} wanted at {wanted * VDD:g} V, set {share:.2%} of the supply away: "
          f"{'passes' if passes else 'fails'}")
    if passes:
        montecarlo.point_rows("point", state, moved, bank.holds(), VDD)
    else:
        with pytest.raises(SimulationError, match=rf"point: {re.escape(probe)} is \S+ V, not within 10% of "
                                                  rf"{wanted * VDD:g} V"):
            montecarlo.point_rows("point", state, moved, bank.holds(), VDD)


def test_every_held_latch_has_its_other_node_checked(real_point):
    state, _ = real_point
    probes = free_probes(state)
    print(f"{len(probes)} other nodes of {len(bank.holds())} holds checked")
    assert len(probes) == len(bank.holds())
    assert set(probes.values()) == {0, 1}


# Hold fighting its latch

# A fight through the master's own inverter moves the latch's other node; one between the master and slave
# holds through the open pass gate leaves every level right and is seen by the hold limit only
FIGHTS = [
    ("master_hold_fight.patch", r"\S+ is \S+ V, not within 10% of \S+ V"),
    ("master_clocked_fight.patch", r"hold master of bit\d carries \S+ A, more than 100 times the instance's "
                                   r"largest rail current \S+ A"),
]
FIGHT_RUN = """
import sys
from pathlib import Path

import jolk
from jolk import montecarlo
from jolk.ngspice import SimulationError

copy, models, netlist, prepare, folder = map(Path, sys.argv[1:])
if Path(jolk.__file__).resolve().parent != copy / "jolk":
    sys.exit(f"jolk was imported from {jolk.__file__}, not from the patched copy")
print("one tt sample at 125 C through the patched copy", flush=True)
try:
    rows, _ = montecarlo.measure(montecarlo.VARIANTS["tt"], models, netlist, prepare, range(0, 1), folder / "run",
                              folder / "cache", (125.0,))
except SimulationError as error:
    print(f"refused: {error}")
    sys.exit(3)
print(f"accepted {len(rows)} rows")
"""


@pytest.mark.parametrize("patch_name, refusal", FIGHTS, ids=[name for name, _ in FIGHTS])
def test_hold_fighting_its_latch_fails(setup, tmp_path, patch_name, refusal):
    patch_path = TESTS / "faults" / patch_name
    print(f"applying {patch_path.name} to a copy of jolk")
    copy = (tmp_path / "copy").resolve()
    shutil.copytree(REPO / "jolk", copy / "jolk", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(REPO / "templates", copy / "templates")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch_path)], check=True)
    assert (copy / "jolk" / "states.py").read_text() != (REPO / "jolk" / "states.py").read_text()

    start = time.perf_counter()
    done = subprocess.run([sys.executable, "-c", FIGHT_RUN, str(copy), str(setup["models"]), str(setup["netlist"]),
                           str(setup["prepare"]), str(tmp_path / "fight")],
                          capture_output=True, text=True, cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)})
    print(done.stdout.strip())
    if done.stderr:
        print(done.stderr.strip()[-2000:])
    print(f"patched run in {time.perf_counter() - start:.1f} s, exit {done.returncode}")
    assert done.returncode == 3
    assert re.search(rf"^refused: {bank.NAME} tt sample 0 state \S+ at 125 C: {refusal}$", done.stdout, re.M)


# Errors outside the sections

def test_error_in_log_fails(setup, tmp_path, monkeypatch):
    print("an alterparam of an unknown name fails the run")
    unknown = montecarlo.Parameter("sw_no_such_parameter", 1e-3, False, (), False)
    monkeypatch.setattr(montecarlo, "PARAMETERS", montecarlo.PARAMETERS + (unknown,))

    # Keep the session to one point, because the log is scanned before any section is read
    first = montecarlo.points()[:1]
    monkeypatch.setattr(montecarlo, "points", lambda: first)
    text, _, _ = montecarlo.deck(montecarlo.VARIANTS["tt"], setup["models"], setup["netlist"].read_text(),
                                 [(0, [0], False)], montecarlo.nominal_values(), start_nodesets(setup), HOT)
    assert "alterparam sw_no_such_parameter=" in text
    with pytest.raises(SimulationError) as caught:
        montecarlo.measure(montecarlo.VARIANTS["tt"], setup["models"], setup["netlist"], setup["prepare"],
                           range(0, 1), tmp_path / "run", tmp_path / "cache", HOT)
    print(caught.value)
    assert str(caught.value) == (f"{bank.NAME} tt in {tmp_path / 'run'}: ngspice reported "
                                 "'Error: parameter 'sw_no_such_parameter' not found,'")


# Refined runs

def alterparam_lines(text):
    return re.findall(r"^alterparam (\w+)\s*=", text, re.M)


@pytest.mark.parametrize("name", ["tt_mismatch", "tt_kitmc"])
def test_deck_without_die_sets_no_parameter(setup, name):
    print(f"{name} deck of plain runs has no alterparam line")
    text, _, _ = montecarlo.deck(montecarlo.VARIANTS[name], setup["models"], setup["netlist"].read_text(),
                                 [(0, [0, 1], False), (1, [0], False)], montecarlo.nominal_values(),
                                 start_nodesets(setup), HOT)
    assert alterparam_lines(text) == []
    assert text.count("\nreset\n") == 2


def test_deck_refined_run(setup):
    print("a refined run solves twice under the sample's seed and prints the second solution")
    start = start_nodesets(setup)
    text, _, _ = montecarlo.deck(montecarlo.VARIANTS["tt"], setup["models"], setup["netlist"].read_text(),
                                 [(3, [5], True)], montecarlo.nominal_values(), start, HOT)
    names = [parameter.name for parameter in montecarlo.PARAMETERS]
    assert alterparam_lines(text) == names + [f"n{index}" for index in range(len(start))]
    assert text.count("setseed 1003\nreset\n") == 2
    assert text.index("alterparam n0 =") < text.index('"JOLK-BEGIN 3 5 125"')
    assert text.count("JOLK-BEGIN") == 1


@pytest.mark.parametrize("name", ["tt_mismatch", "tt_kitmc"])
def test_refined_run_without_die(setup, tmp_path, name):
    # A refined run sets the nodeset parameters by alterparam, also where no die is drawn
    print(f"{name}: one point refined at 125 C")
    table = montecarlo.points()
    found, current_names, level_names = montecarlo.session(
        montecarlo.VARIANTS[name], setup["models"], setup["netlist"].read_text(), [(0, [6], True)],
        montecarlo.nominal_values(), start_nodesets(setup), tmp_path / "run", tmp_path / "cache", HOT)
    assert list(found) == ["0 6 125"]
    values = ngspice.printed_values(found["0 6 125"], current_names + level_names, name)
    rows = montecarlo.point_rows(name, table[6], values, bank.holds(), VDD)
    print(f"{len(rows)} instance rows")
    assert len(rows) == len(bank.INSTANCES)


# Raw CSV

def test_raw_round_trip(nominal_run, tmp_path):
    path = tmp_path / "raw" / "tt.csv"
    montecarlo.write_raw(nominal_run["rows"], path)
    read = montecarlo.read_raw(path)
    print(f"wrote and read {len(read)} rows")
    assert len(read) == 204
    assert read == nominal_run["rows"]


def edit_raw(path, number, column, value):
    """Set one field of the file, counting lines from 1 at the header."""
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    lines[number - 1][montecarlo.RAW_COLUMNS.index(column)] = value
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows(lines)


def first_line(path, instance):
    with path.open(newline="") as handle:
        for number, fields in enumerate(csv.reader(handle), start=1):
            if fields[2] == instance:
                return number
    raise AssertionError(instance)


def garble(case, path):
    if case == "garbled number":
        edit_raw(path, 3, "I_VPWR_A", "1.2.3e-12")
    elif case == "not finite":
        edit_raw(path, 3, "I_VPB_A", "nan")
    elif case == "short row":
        text = path.read_text().splitlines()
        text[4] = text[4].rsplit(",", 1)[0]
        path.write_text("\n".join(text) + "\n")
    elif case == "duplicated row":
        text = path.read_text().splitlines()
        path.write_text("\n".join(text + [text[5]]) + "\n")
    elif case == "current without voltage":
        edit_raw(path, first_line(path, "bit2"), "V_hold_slave_V", "")
    elif case == "wrong seed":
        edit_raw(path, 2, "seed", "1001")
    elif case == "source of another cell":
        edit_raw(path, first_line(path, "gate"), "I_D_A", "1e-12")
    elif case == "unknown instance":
        edit_raw(path, first_line(path, "bit7"), "instance", "bit8")
    elif case == "state of another cell":
        edit_raw(path, first_line(path, "gate"), "state", "RESET_B&CLK&D&Q")
    elif case == "unreachable state":
        edit_raw(path, first_line(path, "gate"), "state", "!CLK&!GATE&GCLK")


@pytest.mark.parametrize("case, problem", [
    ("garbled number", r"tt.csv:3: cannot read the row"),
    ("not finite", r"tt.csv:3: cannot read the row \(nan is not finite\)"),
    ("short row", r"tt.csv:5: 26 fields, not 27"),
    ("duplicated row", r"tt.csv:\d+: sample 0, \w+ in .* is listed twice"),
    ("current without voltage", r"no current or voltage for hold_slave"),
    ("wrong seed", r"tt.csv:2: cannot read the row \(sample 0 with seed 1001\)"),
    ("source of another cell", r"gate has no source D"),
    ("unknown instance", r"unknown instance 'bit8'"),
    ("state of another cell", r"tt.csv:2: cannot read the row"),
    ("unreachable state", r"'!CLK&!GATE&GCLK' is not a state of dlclkp_2"),
])
def test_garbled_raw_fails(nominal_run, tmp_path, case, problem):
    print(f"raw file with {case} fails")
    path = tmp_path / "tt.csv"
    montecarlo.write_raw(nominal_run["rows"][:30], path)
    garble(case, path)
    with pytest.raises(MonteCarloError, match=problem):
        montecarlo.read_raw(path)


def raw_line(path, instance, state_test):
    with path.open(newline="") as handle:
        for number, fields in enumerate(csv.reader(handle), start=1):
            if fields[2] == instance and state_test(fields[3]):
                return number, fields[3]
    raise AssertionError(instance)


@pytest.mark.parametrize("case, instance, state_test, column, value, problem", [
    ("supply at half", "gate", lambda when: True, "V_VPWR_V", "0.9", r"VPWR is at 0.9 V, not 1.8 V in "),
    ("slave hold low under Q", "bit4", lambda when: when.endswith("&Q"), "V_hold_slave_V", "0.0",
     r"hold_slave is at 0.0 V, not 1.8 V in RESET_B&\S+&Q\)"),
    ("master hold at D while clocked", "bit6", lambda when: "&CLK&!D&Q" in when, "V_hold_master_V", "0.0",
     r"hold_master is at 0.0 V, not 1.8 V in RESET_B&CLK&!D&Q\)"),
    ("gate hold low under enable", "gate", lambda when: when == "!CLK&GATE&!GCLK", "V_hold_M0_V", "0.0",
     r"hold_M0 is at 0.0 V, not 1.8 V in !CLK&GATE&!GCLK\)"),
    ("ground just past the limit", "bit1", lambda when: True, "V_VGND_V", "2e-09", r"VGND is at 2e-09 V, not 0 V"),
    ("body just past the limit", "bit1", lambda when: True, "V_VPB_V", repr(1.8 - 2e-9),
     r"VPB is at 1.799999998 V, not 1.8 V"),
])
def test_raw_source_off_level_fails(nominal_run, tmp_path, case, instance, state_test, column, value, problem):
    path = tmp_path / "tt.csv"
    montecarlo.write_raw(nominal_run["rows"], path)
    number, state = raw_line(path, instance, state_test)
    print(f"raw file with {case} ({instance} in {state}, line {number}) fails")
    edit_raw(path, number, column, value)
    with pytest.raises(MonteCarloError, match=rf"tt.csv:{number}: cannot read the row \({problem}"):
        montecarlo.read_raw(path)


@pytest.mark.parametrize("column, value", [("V_VGND_V", "5e-10"), ("V_VPB_V", repr(1.8 - 5e-10))])
def test_raw_source_within_limit_passes(nominal_run, tmp_path, column, value):
    path = tmp_path / "tt.csv"
    montecarlo.write_raw(nominal_run["rows"], path)
    number, _ = raw_line(path, "bit1", lambda when: True)
    print(f"{column} at {value} V on line {number} passes")
    edit_raw(path, number, column, value)
    assert len(montecarlo.read_raw(path)) == len(nominal_run["rows"])


def test_raw_without_hold_columns_fails(nominal_run, tmp_path):
    print("a raw file written before the holds fails")
    path = tmp_path / "tt.csv"
    montecarlo.write_raw(nominal_run["rows"][:30], path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    kept = [index for index, column in enumerate(lines[0]) if "_hold_" not in column]
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows([[fields[index] for index in kept] for fields in lines])
    with pytest.raises(MonteCarloError, match="lacks the hold columns I_hold_M0_A, I_hold_master_A, I_hold_slave_A"):
        montecarlo.read_raw(path)


@pytest.mark.parametrize("case, text, problem", [
    ("empty", "", r"tt.csv: no header"),
    ("header only", ",".join(montecarlo.RAW_COLUMNS) + "\n", "no rows"),
])
def test_empty_raw_fails(tmp_path, case, text, problem):
    print(f"{case} raw file fails")
    path = tmp_path / "tt.csv"
    path.write_text(text)
    with pytest.raises(MonteCarloError, match=problem):
        montecarlo.read_raw(path)


def test_missing_raw_fails(tmp_path):
    print("a missing raw file fails")
    with pytest.raises(MonteCarloError, match="missing raw samples"):
        montecarlo.read_raw(tmp_path / "tt.csv")


def as_sample(rows, sample):
    return [{**row, "sample": sample, "seed": montecarlo.seed(sample)} for row in rows]


def write_part(rows, path, samples):
    montecarlo.write_raw([row for sample in samples for row in as_sample(rows, sample)], path)
    return path


def test_merge_runs_on(nominal_run, tmp_path):
    rows = nominal_run["rows"]
    parts = [write_part(rows, tmp_path / "part.2.csv", [2]), write_part(rows, tmp_path / "part.0.csv", [0, 1])]
    count = montecarlo.merge(parts, tmp_path / "tt.csv")
    merged = montecarlo.read_raw(tmp_path / "tt.csv")
    print(f"merged {count} samples, {len(merged)} rows")
    assert count == 3
    assert sorted({row["sample"] for row in merged}) == [0, 1, 2]
    assert len(merged) == 3 * len(rows)


@pytest.mark.parametrize("case, samples, problem", [
    ("gap", ([0, 1], [3]), "the parts hold samples 0 to 3 with gaps or repeats"),
    ("no sample 0", ([1], [2]), "the parts hold samples 1 to 2 with gaps or repeats"),
    ("same sample twice", ([0, 1], [1, 2]), "two parts hold the same sample"),
])
def test_merge_refused(nominal_run, tmp_path, case, samples, problem):
    print(f"merge refuses parts with a {case}")
    parts = [write_part(nominal_run["rows"], tmp_path / f"part.{index}.csv", group)
             for index, group in enumerate(samples)]
    with pytest.raises(MonteCarloError, match=problem):
        montecarlo.merge(parts, tmp_path / "tt.csv")
    assert not (tmp_path / "tt.csv").exists()


def test_compose_states(nominal_run):
    rows = nominal_run["rows"] + as_sample(nominal_run["rows"], 1)
    powers = montecarlo.compose(rows)
    for temp in (25.0, 125.0):
        labels = [label for label, at in powers if at == temp]
        print(f"{temp:g} C: {len(labels)} states")
        assert sorted(labels) == sorted(state.label for state in bank.bank_states())
    assert len(powers) == 72

    # Sum one state by hand
    state = bank.state_of_label("CLK&!EN&M0&RESET_B&D&!Q")
    own = [row for row in nominal_run["rows"] if row["temp"] == 125.0 and row["state"] in
           (state.gate_state().when, state.bit_state().when)]
    assert len(own) == 1 + bank.BITS
    total = sum(montecarlo.row_power(row) for row in own)
    assert powers[(state.label, 125.0)].tolist() == pytest.approx([total, total], rel=1e-12)


def test_compose_missing_instance_fails(nominal_run):
    print("compose refuses a sample without bit5 in one bit state")
    rows = [row for row in nominal_run["rows"]
            if not (row["instance"] == "bit5" and row["state"] == "RESET_B&CLK&D&!Q" and row["temp"] == 25.0)]
    with pytest.raises(MonteCarloError, match=r"sample 0 has no row of bit5 in RESET_B&CLK&D&!Q at 25 C"):
        montecarlo.compose(rows)


# Operating points

def test_points_cover_the_cells():
    table = montecarlo.points()
    bit_states = [state.bit_state().when for state in table]
    gate_states = {state.gate_state().when for state in table}
    print(f"{len(table)} points, {len(set(bit_states))} bit states, {len(gate_states)} gate states")
    assert len(table) == 12
    assert sorted(bit_states) == sorted(state.when for state in states.states(bank.BIT_CELL))
    assert gate_states == {state.when for state in states.states(bank.GATE_CELL)}
    assert all(state in bank.bank_states() for state in table)


# Draws

def test_draw_repeats_and_moves():
    nominals = montecarlo.nominal_values()
    variant = montecarlo.VARIANTS["tt"]
    first = montecarlo.draw(3, variant, nominals)
    print("sample 3: " + ", ".join(f"{name} {value:.4g}" for name, value in first.items()))
    assert montecarlo.draw(3, variant, nominals) == first
    assert list(first) == [parameter.name for parameter in montecarlo.PARAMETERS]
    other = montecarlo.draw(4, variant, nominals)
    assert all(other[name] != first[name] for name in first)


@pytest.mark.parametrize("name", ["tt_mismatch", "tt_kitmc"])
def test_draw_without_die_gives_nominals(name):
    print(f"{name} draws the nominals")
    nominals = montecarlo.nominal_values()
    for sample in (0, 7):
        assert montecarlo.draw(sample, montecarlo.VARIANTS[name], nominals) == \
            {parameter.name: nominals[parameter.name] for parameter in montecarlo.PARAMETERS}


def test_relative_spread_follows_nominal():
    nominals = montecarlo.nominal_values()
    doubled = {name: 2.0 * value + (1e-9 if value == 0.0 else 0.0) for name, value in nominals.items()}
    variant = montecarlo.VARIANTS["tt_die"]
    base, moved = montecarlo.draw(5, variant, nominals), montecarlo.draw(5, variant, doubled)
    for parameter in montecarlo.PARAMETERS:
        offset = base[parameter.name] - nominals[parameter.name]
        moved_offset = moved[parameter.name] - doubled[parameter.name]
        print(f"{parameter.name}: offset {offset:.4g} at nominal, {moved_offset:.4g} at twice it")
        if parameter.relative:
            assert moved_offset == pytest.approx(2.0 * offset, rel=1e-9)
        else:
            assert moved_offset == pytest.approx(offset, rel=1e-9)
    assert any(parameter.relative for parameter in montecarlo.PARAMETERS)


def test_draws_round_trip(tmp_path):
    path = tmp_path / "tt_draws.csv"
    montecarlo.write_draws("tt", 3, path)
    read = montecarlo.read_draws(path)
    print(f"wrote and read the draws of {len(read)} samples")
    nominals = montecarlo.nominal_values()
    assert read == {sample: montecarlo.draw(sample, montecarlo.VARIANTS["tt"], nominals) for sample in range(3)}

    # Refuse a row whose seed is not its sample's
    text = path.read_text().replace("\n1,1001,", "\n1,1002,")
    path.write_text(text)
    with pytest.raises(MonteCarloError, match=r"tt_draws.csv:3: cannot read the row"):
        montecarlo.read_draws(path)


# Pass-gate model copy

def special_source(process="tt"):
    return kit.root() / "libs.ref" / "sky130_fd_pr" / "spice" / f"{montecarlo.SPECIAL_NFET}__{process}.pm3.spice"


# The kit's pass-gate wint and lint at each process, and the nominal critical dimensions there
KIT_PASS_GATE = {
    "tt": ("2.1859e-8", "1.1932e-8", "0.0", "0.0"),
    "ff": ("-6.60999999999998e-10", "2.40595e-8", "-2.25e-08", "-5.5e-09"),
    "ss": ("4.4379e-8", "-1.955e-10", "2.25e-08", "5.5e-09"),
}


@pytest.mark.parametrize("process", montecarlo.PROCESSES)
def test_special_nfet_copy(process):
    wint, lint, active, poly = KIT_PASS_GATE[process]
    text = montecarlo.special_nfet_file(special_source(process), montecarlo.nominal_values(process))
    widths = re.findall(rf"^\+ wint = \{{{re.escape(wint)}\+\(sw_activecd-\({re.escape(active)}\)\)\}}$", text, re.M)
    lengths = re.findall(rf"^\+ lint = \{{{re.escape(lint)}-\(sw_polycd-\({re.escape(poly)}\)\)\}}$", text, re.M)
    delvto = re.findall(r"delvto = \{sw_vth0_sky130_fd_pr__nfet_01v8_mc\*", text)
    print(f"{process} pass-gate copy: {len(widths)} wint, {len(lengths)} lint, {len(delvto)} delvto")
    assert (len(widths), len(lengths), len(delvto)) == (2, 2, 1)


def drop_first(pattern):
    def edit(text):
        return re.sub(pattern, "", text, count=1, flags=re.M)
    return edit


@pytest.mark.parametrize("case, edit, problem", [
    ("one wint line missing", drop_first(r"^\+\s*wint\s*=.*\n"), "2 model bins, 1 wint and 2 lint lines"),
    ("one lint line missing", drop_first(r"^\+\s*lint\s*=.*\n"), "2 model bins, 2 wint and 1 lint lines"),
    ("wint garbled", lambda text: text.replace("wint = 2.1859e-8", "wint = 2,1859e-8"),
     "2 model bins, 0 wint and 2 lint lines"),
    ("wint with two points", lambda text: text.replace("wint = 2.1859e-8", "wint = 2.18.59e-8"),
     "2 model bins, 0 wint and 2 lint lines"),
    ("no device line", drop_first(r"^msky130_fd_pr__special_nfet_01v8\s.*\n"), "expected one"),
])
def test_special_nfet_garbled_fails(tmp_path, case, edit, problem):
    print(f"pass-gate model with {case} fails")
    path = tmp_path / "special.spice"
    path.write_text(edit(special_source().read_text()))
    with pytest.raises(MonteCarloError, match=problem):
        montecarlo.special_nfet_file(path, montecarlo.nominal_values())


# Start-up mode

def test_generated_sections(setup):
    sections = re.findall(r"^\.lib (\S+)$", setup["models"].read_text(), re.M)
    print(sections)
    assert tuple(sections) == montecarlo.SECTIONS
    assert {variant.section for variant in montecarlo.VARIANTS.values()} <= set(montecarlo.SECTIONS)


def test_session_starts_with_the_kit_lines(setup, tmp_path):
    print("a Monte Carlo session runs with the kit's start-up lines as its only start-up file")
    runs = [(0, [0], False)]
    montecarlo.session(montecarlo.VARIANTS["tt"], setup["models"], setup["netlist"].read_text(), runs,
                       montecarlo.nominal_values(), start_nodesets(setup), tmp_path / "run", tmp_path / "cache", HOT)
    assert (tmp_path / "run" / ".spiceinit").read_text() == ngspice.startup()
    assert "set ngbehavior=hsa" in ngspice.startup().splitlines()


# Sound points with a hold above one rail current, each run directly on the same die. Sample 88 of the
# mismatch-alone draw was found without the kit's start-up lines (1.04 times), and runs so here.
SOUND_SAMPLES = [("tt", 45, 125.0, None), ("tt_mismatch", 23, 125.0, None), ("tt_mismatch", 88, 125.0, ""),
                 ("ff", 10, 25.0, None)]


@pytest.mark.parametrize("name, sample, temp, start", SOUND_SAMPLES,
                         ids=[f"{name}-{sample}" for name, sample, _, _ in SOUND_SAMPLES])
def test_sound_sample_is_accepted(setup, tmp_path, monkeypatch, name, sample, temp, start):
    variant = montecarlo.VARIANTS[name]
    mode = "without start-up lines" if start == "" else "in the kit's mode"
    print(f"{name} sample {sample} at {temp:g} C {mode}")
    if start is not None:
        simulate = ngspice.simulate
        monkeypatch.setattr(montecarlo.ngspice, "simulate",
                            lambda deck, run_dir, cache_dir: simulate(deck, run_dir, cache_dir, start=start))
    prepare = setup["prepare"]
    if variant.process != "tt":
        prepare = tmp_path / "prepare"
        prepare.mkdir()
        for cell in (bank.GATE_CELL, bank.BIT_CELL):
            shutil.copyfile(CASES / f"{cell}_{variant.process}_nodesets.json", prepare / f"{cell}.json")
    rows, retried = montecarlo.measure(variant, setup["models"], setup["netlist"], prepare,
                                       range(sample, sample + 1), tmp_path / "run", tmp_path / "cache", (temp,))
    ratios = {}
    for row in rows:
        largest = max(abs(row["sources"][rail][0]) for rail in leakage.RAILS)
        for source, (current, _) in row["sources"].items():
            if source.startswith("hold_"):
                ratios[(row["instance"], source, row["state"])] = abs(current) / largest
    worst = max(ratios, key=ratios.get)
    print(f"{len(rows)} rows accepted, points refined {retried}; largest hold over its instance's largest rail "
          f"{ratios[worst]:.3f} ({' '.join(worst)})")
    assert len(rows) == 102
    assert 1.0 < ratios[worst] < bank.HOLD_RATIO


# Processes

@pytest.fixture(scope="module", params=["ff", "ss"])
def process_nominal(request, tmp_path_factory):
    """The nominal sample of a process (no deviation, mismatch off) beside the leakage loop of its two cells."""
    process = request.param
    folder = tmp_path_factory.mktemp(f"nominal_{process}")
    models = montecarlo.write_models(folder / "models")
    _, _, mc_netlist = bank.write_netlists(folder / "netlist")
    prepare = folder / "prepare"
    prepare.mkdir()
    library = netlist.read_library(kit.cell_spice())
    loop = {}
    start = time.perf_counter()
    for cell in (bank.GATE_CELL, bank.BIT_CELL):
        shutil.copyfile(CASES / f"{cell}_{process}_nodesets.json", prepare / f"{cell}.json")
        flat = netlist.flatten(netlist.full_name(cell), library)
        netlist.write_flat(flat, folder / f"{cell}.sp", f"flat {cell} for test_montecarlo")
        job = leakage.Job(cell, process, folder / f"{cell}.sp", folder / f"run_{cell}", folder / "cache")
        nodesets = leakage.read_nodesets(prepare / f"{cell}.json", cell)
        loop.update({(cell, record["when"], record["temp"]): record["power"]
                     for record in leakage.measure(job, nodesets, montecarlo.TEMPS)})
    variant = montecarlo.Variant(f"{process}_nominal", f"{process}_die", False, "nominal", process)
    rows, retried = montecarlo.measure(variant, models, mc_netlist, prepare, range(0, 1), folder / "run",
                                       folder / "cache")
    print(f"\n{process}: loop of both cells and the nominal sample in {time.perf_counter() - start:.1f} s, "
          f"points refined {retried}")
    return {"process": process, "rows": rows, "loop": loop}


def test_nominal_sample_equals_the_loop(process_nominal):
    process = process_nominal["process"]
    vdd = kit.CORNERS[process].vdd
    worst, where = 0.0, None
    for row in process_nominal["rows"]:
        cell = bank.GATE_CELL if row["instance"] == "gate" else bank.BIT_CELL
        loop = process_nominal["loop"][(cell, row["state"], row["temp"])]
        share = abs(montecarlo.row_power(row) - loop) / max(0.02 * abs(loop), 1e-12 * vdd)
        if share > worst:
            worst, where = share, (row["instance"], row["state"], row["temp"], montecarlo.row_power(row), loop)
    print(f"{process}: {len(process_nominal['rows'])} instance rows, worst {worst:.4f} of max(2%, 1 pA) "
          f"({where[0]} {where[1]} at {where[2]:g} C: {where[3] * 1e12:.3f} pW against {where[4] * 1e12:.3f} pW)")
    assert len(process_nominal["rows"]) == 102 * len(montecarlo.TEMPS)
    assert {row["sources"]["VPWR"][1] for row in process_nominal["rows"]} == {vdd}
    assert worst <= 1.0


@pytest.mark.parametrize("process", ["ff", "ss"])
def test_die_draw_is_about_the_process_nominal(process):
    nominals = montecarlo.nominal_values(process)
    typical = montecarlo.nominal_values("tt")
    drawn = montecarlo.draw(4, montecarlo.VARIANTS[process], nominals)
    at_tt = montecarlo.draw(4, montecarlo.VARIANTS["tt"], typical)
    for parameter in montecarlo.PARAMETERS:
        offset = drawn[parameter.name] - nominals[parameter.name]
        expected = at_tt[parameter.name] - typical[parameter.name]
        if parameter.relative:
            expected *= nominals[parameter.name] / typical[parameter.name]
        print(f"{process} {parameter.name}: nominal {nominals[parameter.name]:.4g}, drawn offset {offset:.4g}")
        assert offset == pytest.approx(expected, rel=1e-9, abs=1e-30)
    assert nominals["sw_polycd"] == pytest.approx(-5.5e-9 if process == "ff" else 5.5e-9, rel=1e-12)
    assert nominals["sw_activecd"] == pytest.approx(-2.25e-8 if process == "ff" else 2.25e-8, rel=1e-12)


def test_unknown_process_fails():
    with pytest.raises(MonteCarloError, match="no Monte Carlo at process 'nokit'"):
        montecarlo.nominal_values("nokit")


@pytest.mark.parametrize("process", ["ff", "ss"])
def test_raw_of_another_supply_fails(nominal_run, tmp_path, process):
    print(f"tt raw samples read as {process} fail on the supply")
    path = tmp_path / "tt.csv"
    montecarlo.write_raw(nominal_run["rows"][:30], path)
    with pytest.raises(MonteCarloError, match=rf"VPWR is at 1.8 V, not {kit.CORNERS[process].vdd:g} V"):
        montecarlo.read_raw(path, process)
