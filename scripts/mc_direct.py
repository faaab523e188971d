#!/usr/bin/env python3
# Direct runs of Monte Carlo samples

import os
import re
import sys
from pathlib import Path

from direct import OPTIONS, DirectError, judged, ngspice, printed
from playback import (BITS, STEP_NS, STOP_NS, State, check_outputs, check_waves, direct_power, instances, kit_bank,
                      sources, waves)

from jolk import bank, kit, montecarlo
from jolk.ngspice import startup as ngspice_startup

ROOT = Path(__file__).resolve().parent.parent
MONTE_CARLO = ROOT / "build" / "mc"
MODELS = MONTE_CARLO / "models" / "sky130_montecarlo.lib.spice"

# Two samples, each in a state with CLK high and every Q high and one with CLK low, neither of them a loop point
SAMPLES = (17, 62)
STATES = ("CLK&!EN&M0&RESET_B&D&Q", "!CLK&!EN&!M0&RESET_B&!D&Q")


def fail(message: str) -> None:
    print(f"mc_direct: {message}", file=sys.stderr)
    sys.exit(1)


# Print the session's compatibility mode, which must be the kit's, because another mode draws other mismatch for
# the same seed and picks another model bin on a bin edge
MODE_LINES = ["if $?ngbehavior", 'echo "ngbehavior = $ngbehavior"', "else", 'echo "ngbehavior = none"', "end"]
MODE = re.compile(r"^ngbehavior = (\S+)\s*$", re.M)


def kit_mode() -> str:
    """The compatibility mode that the kit's start-up lines set."""
    found = re.findall(r"^\s*set\s+ngbehavior\s*=\s*(\S+)\s*$", ngspice_startup(), re.M)
    if len(found) != 1:
        fail(f"the kit's start-up lines set ngbehavior {len(found)} times, not once")
    return found[0]


def check_mode(log: str, where: str) -> None:
    found = MODE.findall(log)
    wanted = kit_mode()
    if found != [wanted]:
        fail(f"{where}: the session ran with ngbehavior {', '.join(found) or 'not printed'}, not the kit's {wanted}")


def header(process: str, values: dict[str, float], temp: float) -> list[str]:
    """Models with the die's drawn values written in, and the sample's temperature."""
    lines = [f'.lib "{MODELS}" {montecarlo.VARIANTS[process].section}']
    lines += [f".param {name}={value!r}" for name, value in values.items()]
    return lines + [f".temp {temp:g}"]


def deck(state: State, process: str, sample: int, values: dict, cells: Path, ports: dict, nodes: list[str],
         vdd: float, temp: float, finals: dict[str, float] | None) -> str:
    """The transient that writes the state, or with the final voltages given, the operating point, both with
    the sample's mismatch, which setseed before reset draws again."""
    steps = waves(state)
    check_waves(state, steps)
    kind = "transient" if finals is None else "operating point"
    lines = [f"* mc_direct {kind} {process} sample {sample} {state.name}", *header(process, values, temp),
             f'.include "{cells}"', OPTIONS]
    lines += sources(steps, vdd, dc=finals is not None) + instances(ports)
    if finals is not None:
        lines += [f".nodeset v({node})={finals[node]:.9g}" for node in nodes]
    lines += [".control", *MODE_LINES, "set num_threads=1", "set numdgt=12", f"setseed {montecarlo.seed(sample)}",
              "reset"]
    if finals is None:
        lines += [f"tran {STEP_NS:g}n {STOP_NS:g}n", "let last = length(time) - 1"]
        lines += [f"print v({node})[last]" for node in nodes]
    else:
        lines += ["op"] + [f"print i(v{name})" for name in ("VPWR", "VPB", "VGND", "VNB") + bank.INPUTS]
        lines += [f"print v({node})" for node in ("GCLK",) + bank.OUTPUTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(state: State, process: str, sample: int, values: dict, folder: Path, cells: Path, ports: dict,
        nodes: list[str], vdd: float, temp: float) -> float:
    log = ngspice(deck(state, process, sample, values, cells, ports, nodes, vdd, temp, None), folder, "transient",
                  strict=False)
    check_mode(log, f"sample {sample} {state.name} transient")
    found = printed(log)
    finals = {}
    for node in nodes:
        value = found.get(f"v({node.lower()})[last]")
        if value is None:
            fail(f"sample {sample} {state.name}: the transient printed no value for {node}")
        finals[node] = value

    log = ngspice(deck(state, process, sample, values, cells, ports, nodes, vdd, temp, finals), folder, "point",
                  strict=True)
    check_mode(log, f"sample {sample} {state.name} operating point")
    found = printed(log)
    check_outputs(state, found, vdd)
    return direct_power(state, found, vdd)


def main() -> None:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError, OSError) as error:
        fail(f"cannot read the signoff environment ({error})")
    if process not in montecarlo.PROCESSES or abs(vdd - kit.CORNERS[process].vdd) > 1e-9:
        supplies = ", ".join(f"{name} {kit.CORNERS[name].vdd:g} V" for name in montecarlo.PROCESSES)
        fail(f"the Monte Carlo runs at {supplies}, not at {corner}")
    if not MODELS.is_file():
        fail(f"missing Monte Carlo models {MODELS}")

    # Loop values, composed from each instance's own rows of the sample, in the process's die draw
    raw = MONTE_CARLO / f"{process}.csv"
    draws_path = MONTE_CARLO / f"{process}_draws.csv"
    try:
        powers = montecarlo.compose(montecarlo.read_raw(raw, process))
        draws = montecarlo.read_draws(draws_path)
    except (montecarlo.MonteCarloError, ValueError) as error:
        fail(str(error))
    for sample in SAMPLES:
        if sample not in draws:
            fail(f"sample {sample} is not in {draws_path}")
    table = []
    for label in STATES:
        level = bank.state_of_label(label)
        if (label, temp) not in powers:
            fail(f"no loop value of {label} at {temp:g} C in {raw}")
        if len(powers[(label, temp)]) <= max(SAMPLES):
            fail(f"{raw} holds {len(powers[(label, temp)])} samples, not sample {max(SAMPLES)}")
        table.append(State(label.replace("&", "_").replace("!", "n"), level.clock, level.enable, level.latch,
                           level.reset_b, (level.data,) * BITS, (level.stored,) * BITS))

    cells, ports, probes = kit_bank(netlist)

    # Run each sample and state in its own session pair
    print(f"mc_direct: samples {', '.join(map(str, SAMPLES))} of {bank.NAME} at {corner}, {temp:g} C", flush=True)
    worst = 0.0
    for sample in SAMPLES:
        for label, state in zip(STATES, table):
            direct = run(state, process, sample, draws[sample], folder / f"sample{sample}_{state.name}", cells,
                         ports, probes, vdd, temp)
            model = float(powers[(label, temp)][sample])
            worst = max(worst, judged(f"mc_direct: sample {sample} {label} at {temp:g} C: direct "
                                      f"{direct * 1e12:.4f} pW, loop {model * 1e12:.4f} pW", model, direct, vdd, 3))
    print(f"worst_excess = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except DirectError as error:
        fail(str(error))
