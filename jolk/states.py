# Sleep states of the cells

import itertools
import re
from dataclasses import dataclass, field
from typing import Callable

PREFIX = "sky130_fd_sc_hd__"


class StateError(ValueError):
    pass


@dataclass(frozen=True)
class CellFunction:
    """A cell's logic as Liberty states it, with the nodes that hold its state.

    `stable` says whether a stored value can persist under an input vector, and
    `outputs` gives the output levels. `stored_nodes` maps a transistor-level node
    to the level it must take, as a function of the pin and stored levels.
    `write` gives each input's level in the preparation transient for a stored
    pattern: a number is a fixed level, "clock" pulses and ends high, "release"
    is low for the first pulse and then high, and a stored name follows it.
    `order` lists the signal pins as the kit's when strings do, where outputs
    are not last. A cell that is not `written` is run for the kit report only
    and never goes into a Liberty file.
    """

    name: str
    inputs: tuple[str, ...]
    stored: tuple[str, ...]
    outputs: tuple[str, ...]
    stable: Callable[[dict], bool]
    output_levels: Callable[[dict], dict]
    stored_nodes: dict[str, Callable[[dict], int]]
    write: dict[str, object]
    group: str
    liberty: dict = field(default_factory=dict)
    order: tuple[str, ...] = ()
    written: bool = True

    @property
    def full_name(self) -> str:
        return PREFIX + self.name

    @property
    def pins(self) -> tuple[str, ...]:
        """Signal pins in the order of the kit's when strings."""
        return self.order or self.inputs + self.outputs


@dataclass(frozen=True)
class State:
    cell: str
    inputs: dict
    stored: dict
    outputs: dict

    @property
    def levels(self) -> dict:
        values = {**self.inputs, **self.outputs}
        return {pin: values[pin] for pin in function(self.cell).pins}

    @property
    def when(self) -> str:
        return when_string(self.levels)

    @property
    def pattern(self) -> tuple:
        return tuple(sorted(self.stored.items()))


def when_string(levels: dict) -> str:
    return "&".join(pin if level else "!" + pin for pin, level in levels.items())


def parse_when(text: str, pins: tuple[str, ...]) -> dict:
    """Pin levels of a conjunction such as RESET_B&!CLK&D&Q; every pin exactly once."""
    levels = {}
    for literal in text.strip().split("&"):
        literal = literal.strip()
        negated = literal.startswith("!")
        pin = literal[1:].strip() if negated else literal
        if not re.fullmatch(r"[A-Za-z_]\w*", pin):
            raise StateError(f"when {text!r}: cannot read the literal {literal!r}")
        if pin not in pins:
            raise StateError(f"when {text!r}: unknown pin {pin!r}")
        if pin in levels:
            raise StateError(f"when {text!r}: pin {pin} appears twice")
        levels[pin] = 0 if negated else 1
    missing = [pin for pin in pins if pin not in levels]
    if missing:
        raise StateError(f"when {text!r}: no level for {', '.join(missing)}")
    return levels


def scan_mux(values: dict) -> int:
    return values["SCD"] if values["SCE"] else values["D"]


# Cell functions, inputs in the order of the kit's when strings
FUNCTIONS = {
    "dfrtp_4": CellFunction(
        name="dfrtp_4",
        inputs=("RESET_B", "CLK", "D"),
        stored=("IQ",),
        outputs=("Q",),
        stable=lambda v: v["RESET_B"] == 1 or v["IQ"] == 0,
        output_levels=lambda v: {"Q": v["IQ"]},
        stored_nodes={
            "a_1108_47#": lambda v: v["IQ"],
            "a_761_289#": lambda v: v["IQ"] if v["CLK"] else v["D"],
        },
        write={"RESET_B": "release", "CLK": "clock", "D": "IQ"},
        group="ff",
        liberty={"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"},
    ),
    "dlclkp_2": CellFunction(
        name="dlclkp_2",
        inputs=("CLK", "GATE"),
        stored=("M0",),
        outputs=("GCLK",),
        stable=lambda v: v["CLK"] == 1 or v["M0"] == v["GATE"],
        output_levels=lambda v: {"GCLK": v["CLK"] & v["M0"]},
        stored_nodes={"a_643_307#": lambda v: v["M0"]},
        write={"CLK": "clock", "GATE": "M0"},
        group="clock_gating",
        liberty={"clock_gating_integrated_cell": "latch_posedge", "state_function": "(CLK*M0)",
                 "statetable": ("CLK GATE", "M0", "L L : - : L,L H : - : H,H - : - : N")},
    ),
    "sdfxtp_2": CellFunction(
        name="sdfxtp_2",
        inputs=("CLK", "D", "SCD", "SCE"),
        stored=("IQ",),
        outputs=("Q",),
        stable=lambda v: True,
        output_levels=lambda v: {"Q": v["IQ"]},
        stored_nodes={
            "a_1355_413#": lambda v: v["IQ"],
            "a_1098_183#": lambda v: v["IQ"] if v["CLK"] else scan_mux(v),
        },
        write={"CLK": "clock", "D": "IQ", "SCD": "IQ", "SCE": 0},
        group="ff",
        liberty={"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
    ),
    "edfxtp_1": CellFunction(
        name="edfxtp_1",
        inputs=("CLK", "D", "DE"),
        stored=("IQ",),
        outputs=("Q",),
        stable=lambda v: True,
        output_levels=lambda v: {"Q": v["IQ"]},
        stored_nodes={
            "a_1591_413#": lambda v: 1 - v["IQ"],
            "a_1150_159#": lambda v: v["IQ"] if v["CLK"] or not v["DE"] else v["D"],
        },
        write={"CLK": "clock", "D": "IQ", "DE": 1},
        group="ff",
        liberty={"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"},
    ),
    "dlxtn_1": CellFunction(
        name="dlxtn_1",
        inputs=("D", "GATE_N"),
        stored=("IQ",),
        outputs=("Q",),
        stable=lambda v: v["GATE_N"] == 1 or v["IQ"] == v["D"],
        output_levels=lambda v: {"Q": v["IQ"]},
        stored_nodes={"a_560_47#": lambda v: v["IQ"]},
        write={"GATE_N": "clock", "D": "IQ"},
        group="latch",
        liberty={"data_in": "D", "enable": "!GATE_N"},
    ),
    "sdlclkp_1": CellFunction(
        name="sdlclkp_1",
        inputs=("CLK", "GATE", "SCE"),
        stored=("M0",),
        outputs=("GCLK",),
        stable=lambda v: v["CLK"] == 1 or v["M0"] == (v["GATE"] | v["SCE"]),
        output_levels=lambda v: {"GCLK": v["CLK"] & v["M0"]},
        stored_nodes={"a_464_315#": lambda v: v["M0"]},
        write={"CLK": "clock", "GATE": "M0", "SCE": 0},
        group="clock_gating",
        liberty={"clock_gating_integrated_cell": "latch_posedge_precontrol", "state_function": "(CLK*M0)",
                 "statetable": ("CLK GATE SCE", "M0",
                                "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N")},
        order=("CLK", "GATE", "GCLK", "SCE"),
    ),
}


# Plain cells for the kit report only. They store nothing, and the kit's when strings name their inputs alone.
PLAIN = {
    "inv_1": CellFunction(
        name="inv_1",
        inputs=("A",),
        stored=(),
        outputs=("Y",),
        stable=lambda v: True,
        output_levels=lambda v: {"Y": 1 - v["A"]},
        stored_nodes={},
        write={"A": 0},
        group="plain",
        order=("A",),
        written=False,
    ),
    "nand2_1": CellFunction(
        name="nand2_1",
        inputs=("A", "B"),
        stored=(),
        outputs=("Y",),
        stable=lambda v: True,
        output_levels=lambda v: {"Y": 1 - (v["A"] & v["B"])},
        stored_nodes={},
        write={"A": 0, "B": 0},
        group="plain",
        order=("A", "B"),
        written=False,
    ),
    "buf_1": CellFunction(
        name="buf_1",
        inputs=("A",),
        stored=(),
        outputs=("X",),
        stable=lambda v: True,
        output_levels=lambda v: {"X": v["A"]},
        stored_nodes={"a_27_47#": lambda v: 1 - v["A"]},
        write={"A": 0},
        group="plain",
        order=("A",),
        written=False,
    ),
}
FUNCTIONS.update(PLAIN)


def function(cell: str) -> CellFunction:
    short = cell.removeprefix(PREFIX)
    if short not in FUNCTIONS:
        raise StateError(f"no function for cell {cell!r}")
    return FUNCTIONS[short]


def written_function(cell: str) -> CellFunction:
    """The function of a cell that Liberty may carry; a plain cell of the kit report is refused."""
    spec = function(cell)
    if not spec.written:
        raise StateError(f"{spec.full_name} is run for the kit report only and is not a library cell")
    return spec


def plain(cell: str) -> bool:
    """Whether a cell is known and run for the kit report only."""
    short = cell.removeprefix(PREFIX)
    return short in FUNCTIONS and not FUNCTIONS[short].written


def states(cell: str) -> list[State]:
    """Every combination of input levels and stored values that the function can reach."""
    spec = function(cell)
    table = []
    for levels in itertools.product((0, 1), repeat=len(spec.inputs) + len(spec.stored)):
        inputs = dict(zip(spec.inputs, levels[: len(spec.inputs)]))
        stored = dict(zip(spec.stored, levels[len(spec.inputs):]))
        values = {**inputs, **stored}
        if not spec.stable(values):
            continue
        table.append(State(spec.name, inputs, stored, spec.output_levels(values)))

    whens = [state.when for state in table]
    if len(set(whens)) != len(whens):
        raise StateError(f"{cell}: two states share a when string")
    return table


def patterns(cell: str) -> list[tuple]:
    return sorted({state.pattern for state in states(cell)})


def reachable(cell: str, when: str) -> bool:
    spec = function(cell)
    levels = parse_when(when, spec.pins)
    return any(state.levels == levels for state in states(cell))


def node_levels(cell: str, state: State) -> dict:
    spec = function(cell)
    values = {**state.inputs, **state.stored, **state.outputs}
    return {node: rule(values) for node, rule in spec.stored_nodes.items()}
