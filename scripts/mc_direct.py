#!/usr/bin/env python3
# Direct runs of Monte Carlo samples

import os
import sys
from pathlib import Path

from direct import OPTIONS, DirectError, judged, ngspice, printed
from playback import (BITS, STEP_NS, STOP_NS, State, check_outputs, check_waves, direct_power, instances, kit_bank,
                      sources, waves)

from jolk import bank, kit, montecarlo

ROOT = Path(__file__).resolve().parent.parent
RAW = ROOT / "build" / "mc" / "tt.csv"
DRAWS = ROOT / "build" / "mc" / "tt_draws.csv"
MODELS = ROOT / "build" / "mc" / "models" / "sky130_montecarlo.lib.spice"
SECTION = "die_mm"

# Two samples, each in a state with CLK high and every Q high and one with CLK low, neither of them a loop point
SAMPLES = (17, 62)
STATES = ("CLK&!EN&M0&RESET_B&D&Q", "!CLK&!EN&!M0&RESET_B&!D&Q")


def fail(message: str) -> None:
    print(f"mc_direct: {message}", file=sys.stderr)
    sys.exit(1)


def header(sample: int, values: dict[str, float], temp: float) -> list[str]:
    """Models with the die's drawn values written in, and the sample's temperature."""
    lines = [f'.lib "{MODELS}" {SECTION}']
    lines += [f".param {name}={value!r}" for name, value in values.items()]
    return lines + [f".temp {temp:g}"]


def deck(state: State, sample: int, values: dict, cells: Path, ports: dict, nodes: list[str], vdd: float,
         temp: float, finals: dict[str, float] | None) -> str:
    """The transient that writes the state, or with the final voltages given, the operating point, both with
    the sample's mismatch, which setseed before reset draws again."""
    steps = waves(state)
    check_waves(state, steps)
    kind = "transient" if finals is None else "operating point"
    lines = [f"* mc_direct {kind} sample {sample} {state.name}", *header(sample, values, temp),
             f'.include "{cells}"', OPTIONS]
    lines += sources(steps, vdd, dc=finals is not None) + instances(ports)
    if finals is not None:
        lines += [f".nodeset v({node})={finals[node]:.9g}" for node in nodes]
    lines += [".control", "set num_threads=1", "set numdgt=12", f"setseed {montecarlo.seed(sample)}", "reset"]
    if finals is None:
        lines += [f"tran {STEP_NS:g}n {STOP_NS:g}n", "let last = length(time) - 1"]
        lines += [f"print v({node})[last]" for node in nodes]
    else:
        lines += ["op"] + [f"print i(v{name})" for name in ("VPWR", "VPB", "VGND", "VNB") + bank.INPUTS]
        lines += [f"print v({node})" for node in ("GCLK",) + bank.OUTPUTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(state: State, sample: int, values: dict, folder: Path, cells: Path, ports: dict, nodes: list[str],
        vdd: float, temp: float) -> float:
    log = ngspice(deck(state, sample, values, cells, ports, nodes, vdd, temp, None), folder, "transient",
                  strict=False)
    found = printed(log)
    finals = {}
    for node in nodes:
        value = found.get(f"v({node.lower()})[last]")
        if value is None:
            fail(f"sample {sample} {state.name}: the transient printed no value for {node}")
        finals[node] = value

    log = ngspice(deck(state, sample, values, cells, ports, nodes, vdd, temp, finals), folder, "point", strict=True)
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
    if process != "tt" or abs(vdd - kit.CORNERS["tt"].vdd) > 1e-9:
        fail(f"the Monte Carlo runs at tt, {kit.CORNERS['tt'].vdd:g} V, not at {corner}")
    if not MODELS.is_file():
        fail(f"missing Monte Carlo models {MODELS}")

    # Run without signoff's start-up file, as the Monte Carlo loop does, because its ngbehavior=hsa draws other
    # mismatch for the same seed (sample 17 read 18% apart at 125 C)
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    if (folder / ".spiceinit").exists():
        fail(f"{folder} holds a .spiceinit")

    # Loop values, composed from each instance's own rows of the sample
    try:
        powers = montecarlo.compose(montecarlo.read_raw(RAW))
        draws = montecarlo.read_draws(DRAWS)
    except (montecarlo.MonteCarloError, ValueError) as error:
        fail(str(error))
    for sample in SAMPLES:
        if sample not in draws:
            fail(f"sample {sample} is not in {DRAWS}")
    table = []
    for label in STATES:
        level = bank.state_of_label(label)
        if (label, temp) not in powers:
            fail(f"no loop value of {label} at {temp:g} C in {RAW}")
        if len(powers[(label, temp)]) <= max(SAMPLES):
            fail(f"{RAW} holds {len(powers[(label, temp)])} samples, not sample {max(SAMPLES)}")
        table.append(State(label.replace("&", "_").replace("!", "n"), level.clock, level.enable, level.latch,
                           level.reset_b, (level.data,) * BITS, (level.stored,) * BITS))

    cells, ports, probes = kit_bank(netlist)

    # Run each sample and state in its own session pair
    print(f"mc_direct: samples {', '.join(map(str, SAMPLES))} of {bank.NAME} at {corner}, {temp:g} C", flush=True)
    worst = 0.0
    for sample in SAMPLES:
        for label, state in zip(STATES, table):
            direct = run(state, sample, draws[sample], folder / f"sample{sample}_{state.name}", cells, ports,
                         probes, vdd, temp)
            model = float(powers[(label, temp)][sample])
            worst = max(worst, judged(f"mc_direct: sample {sample} {label} at {temp:g} C: direct "
                                      f"{direct * 1e12:.4f} pW, loop {model * 1e12:.4f} pW", model, direct, vdd, 3))
    print(f"worst_excess = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except DirectError as error:
        fail(str(error))
