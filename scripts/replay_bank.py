#!/usr/bin/env python3
# Direct replay of the macro's lowest and highest states

import os
import sys
from pathlib import Path

from direct import DirectError, judged
from playback import State, kit_bank, run_state
from replay import extremes, fail, library_states, print_choice

from jolk import bank, states


def written_bank(corner: str) -> tuple[dict[str, float], dict[str, bank.BankState], str]:
    """The macro's written leakage by when string, the bank state that each string names, and the library,
    after checking that the written strings are exactly those of the bank's written states."""
    models, library_path = library_states(bank.NAME, corner)
    if models is None:
        fail(f"{bank.NAME} is not in {library_path}")
    if not models:
        fail(f"{library_path}: no written state of {bank.NAME}")

    found = {}
    for when in models:
        try:
            found[when] = bank.state_of_when(when)
        except (bank.BankError, states.StateError) as error:
            fail(f"{library_path}: {error}")

    listed = {state.when for state in bank.bank_states() if state.written}
    if set(models) != listed:
        fail(f"{library_path}: written states not listed: {sorted(set(models) - listed)}, "
             f"listed states not written: {sorted(listed - set(models))}")
    return models, found, library_path.name


def playback_state(name: str, state: bank.BankState) -> State:
    return State(name, state.clock, state.enable, state.latch, state.reset_b, (state.data,) * bank.BITS,
                 (state.stored,) * bank.BITS)


def main() -> None:
    if sys.argv[1:]:
        fail(f"takes no arguments, not {' '.join(sys.argv[1:])}")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError, OSError) as error:
        fail(f"cannot read the signoff environment ({error})")

    # Check the written states and pick the lowest and highest
    models, found, source = written_bank(corner)
    chosen = extremes(models, vdd)
    for label, when, tied in chosen:
        print_choice(label, when, tied, models, f"of {bank.NAME} at {corner}, {temp:g} C ({source})")

    cells, ports, probes = kit_bank(netlist)

    # Run each chosen state in its own session pair
    worst = 0.0
    for label, when, _ in chosen:
        state = playback_state(label.replace(" ", "_"), found[when])
        direct = run_state(state, folder / state.name, header, cells, ports, probes, vdd)
        model = models[when]
        worst = max(worst, judged(f"replay: {label} {found[when].label} ({state.pins}) at {corner}: direct "
                                  f"{direct * 1e12:.4f} pW, written {model * 1e12:.4f} pW ({source})", model, direct, vdd))
    print(f"worst_excess = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except DirectError as error:
        fail(str(error))
