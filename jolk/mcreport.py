# Monte Carlo statistics table and report

import csv
from pathlib import Path

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from jolk import bank, devices, kit, montecarlo, rank, statistics
from jolk.leakage import RAILS
from jolk.report import PAPER_NOTE

STATISTICS_COLUMNS = ("state", "temp_C", "samples", "mean_W", "sd_W", "u", "u_low", "u_high",
                      "mean_low_W", "mean_high_W", "sd_low_W", "sd_high_W")
PERCENTILE = 90


class ReportError(ValueError):
    pass


# Statistics table

def summaries(powers: dict) -> dict:
    return {key: statistics.summarise(values) for key, values in powers.items()}


def write_statistics(raw: Path, out: Path, process: str = "tt") -> int:
    powers = montecarlo.compose(montecarlo.read_raw(raw, process))
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(STATISTICS_COLUMNS)
        for (state, temp), summary in summaries(powers).items():
            writer.writerow([state, f"{temp:g}", summary.samples] + [repr(float(value)) for value in (
                summary.mean, summary.sd, summary.u, *summary.u_interval, *summary.mean_interval, *summary.sd_interval)])
    return len(powers)


def read_statistics(path: Path) -> dict[tuple[str, float], dict]:
    found = {}
    for where, row in montecarlo.table_rows(path, STATISTICS_COLUMNS, "statistics table", ReportError):
        try:
            bank.state_of_label(row["state"])
            entry = {"samples": int(row["samples"])}
            entry.update({name: montecarlo.finite_number(row[name]) for name in STATISTICS_COLUMNS[3:]})
            key = (row["state"], montecarlo.finite_number(row["temp_C"]))
        except (ValueError, bank.BankError) as error:
            raise ReportError(f"{where}: cannot read the row ({error})") from None
        if key in found:
            raise ReportError(f"{where}: {key[0]} at {key[1]:g} C is listed twice")
        found[key] = entry
    if not found:
        raise ReportError(f"{path}: no rows")
    return found


# Choices

def best_two(powers: dict, temp: float) -> list[str]:
    """The two states with the lowest mean power at a temperature, lowest first."""
    means = {state: float(numpy.mean(values)) for (state, at), values in powers.items() if at == temp}
    if len(means) < 2:
        raise ReportError(f"fewer than two states at {temp:g} C")
    return sorted(means, key=lambda state: (means[state], state))[:2]


def percentile_die(powers: dict, state: str, temp: float, percentile: int = PERCENTILE) -> int:
    """Index of the sample whose power in the state is at the percentile, counted from the lowest."""
    if isinstance(percentile, bool) or not isinstance(percentile, int) or not 0 < percentile <= 100:
        raise ReportError(f"percentile {percentile!r} is not a whole number from 1 to 100")
    values = powers[(state, temp)]
    order = numpy.argsort(values, kind="stable")

    # Take the rank in integers, because 55 / 100 * 100 rounds up past 55 in floating point
    rank_index = max(0, -(-percentile * len(values) // 100) - 1)
    return int(order[rank_index])


def die_lowest(powers: dict, sample: int, temp: float, vdd: float) -> list[str]:
    die = {state: float(values[sample]) for (state, at), values in powers.items() if at == temp}
    return rank.lowest(die, vdd)


def bit_spread(rows: list[dict], temp: float) -> float:
    """Median over samples and bit states of the spread of the eight bits, as a share of their mean."""
    groups: dict[tuple, list[float]] = {}
    for row in rows:
        if row["instance"] != "gate" and row["temp"] == temp:
            groups.setdefault((row["sample"], row["state"]), []).append(montecarlo.row_power(row))
    spreads = [(max(values) - min(values)) / abs(numpy.mean(values)) for values in groups.values()
               if len(values) == bank.BITS]
    if not spreads:
        raise ReportError(f"no sample holds all {bank.BITS} bits at {temp:g} C")
    return float(numpy.median(spreads))


def special_share(paths: list[Path]) -> list[tuple[str, str, float, float]]:
    """Share of each run's device power carried by the pass gates."""
    shares = []
    for path in paths:
        for (when, temp, choice), members in devices.runs_of(devices.read_csv(path)).items():
            total = sum(devices.power(row) for row in members)
            if not total > 0.0:
                raise ReportError(f"{path}: the devices of {when} at {temp:g} C draw {total:.3e} W in total")
            carried = sum(devices.power(row) for row in members if row["model"] == montecarlo.SPECIAL_NFET)
            shares.append((members[0]["cell"], when, temp, carried / total))
    return shares


def hold_ratio(rows: list[dict]) -> tuple[float, dict]:
    """The largest ratio of a hold's current to its instance's largest rail current, and where it occurs."""
    if not rows:
        raise ReportError("no raw rows to take the hold ratio of")
    worst, where = None, None
    for row in rows:
        place = f"sample {row['sample']}, {row['instance']} in {row['state']} at {row['temp']:g} C"
        rails = [row["sources"].get(rail, (None,))[0] for rail in RAILS]
        if any(current is None or not numpy.isfinite(current) for current in rails):
            raise ReportError(f"{place}: rail currents {rails} are missing or not finite")
        largest = max(abs(current) for current in rails)
        if largest == 0.0:
            raise ReportError(f"{place}: every rail current is zero, so no hold ratio can be taken")
        holds = sorted(source for source in row["sources"] if source.startswith("hold_"))
        if not holds:
            raise ReportError(f"{place}: no hold")
        for source in holds:
            ratio = abs(row["sources"][source][0]) / largest
            if not numpy.isfinite(ratio):
                raise ReportError(f"{place}: {source} carries {row['sources'][source][0]!r} A")
            if worst is None or ratio > worst:
                worst = ratio
                where = {"sample": row["sample"], "instance": row["instance"], "hold": source.removeprefix("hold_"),
                         "state": row["state"], "temp": row["temp"]}
    return worst, where


def hold_margin_line(name: str, rows: list[dict]) -> str:
    ratio, where = hold_ratio(rows)
    within = "yes" if ratio <= bank.HOLD_RATIO else "no"
    return (f"| {name} | {ratio:.6g} | {bank.HOLD_RATIO:g} | {within} | sample {where['sample']}, "
            f"{where['instance']}, hold {where['hold']}, in {where['state']} at {where['temp']:g} C |")


def joined(names: list[str]) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def compare_best(powers: dict[str, dict], temp: float) -> tuple[dict[str, list[str]], str]:
    """The states within a tie of the lowest mean at each process, in the order of montecarlo.PROCESSES, and a
    sentence saying whether one state is among them at every process."""
    unknown = sorted(set(powers) - set(montecarlo.PROCESSES))
    if unknown:
        raise ReportError(f"no Monte Carlo at process {', '.join(unknown)}")
    if not powers:
        raise ReportError("no process to compare")
    best = {}
    for process in montecarlo.PROCESSES:
        if process in powers:
            means = {state: float(numpy.mean(values)) for (state, at), values in powers[process].items() if at == temp}
            if len(means) < 2:
                raise ReportError(f"fewer than two states at {temp:g} C at {process}")
            best[process] = rank.lowest(means, kit.CORNERS[process].vdd)

    # Look for a state tied for the lowest at every process
    if len(best) == 1:
        return best, f"At {temp:g} C only {next(iter(best))} was run, so there is no other process to compare."
    shared = sorted(set.intersection(*(set(states) for states in best.values())))
    if shared:
        return best, (f"At {temp:g} C {joined(shared)} {'is' if len(shared) == 1 else 'are'} within a tie of the "
                      f"lowest mean at every process run ({joined(best)}).")
    groups: dict[tuple, list[str]] = {}
    for process, states in best.items():
        groups.setdefault(tuple(states), []).append(process)
    named = ", ".join(f"{joined(states)} at {joined(processes)}" for states, processes in groups.items())
    return best, f"At {temp:g} C no state is within a tie of the lowest mean at every process: {named}."


# Report

def pico(value: float) -> str:
    return f"{value * 1e12:.3f}"


def parameter_table() -> list[str]:
    lines = ["| parameter | sigma | drawn as | moves | enters an operating point |", "|---|---|---|---|---|"]
    for parameter in montecarlo.PARAMETERS:
        sigma = f"{parameter.sigma * 100:g}% of nominal" if parameter.relative else f"{parameter.sigma:g}"
        moved = ", ".join(name.removeprefix("sky130_fd_pr__") for name in parameter.moves)
        lines.append(f"| `{parameter.name}` | {sigma} | Gaussian, once a die | {moved} | "
                     f"{'yes' if parameter.direct_current else 'no'} |")
    return lines


def bit_state(label: str) -> tuple:
    state = bank.state_of_label(label)
    return state.reset_b, state.gated_clock, state.data, state.stored


def best_other_bits(powers: dict, temp: float, state: str) -> str | None:
    """The state with the lowest mean whose bits sit in another state than the given one's."""
    means = {label: float(numpy.mean(values)) for (label, at), values in powers.items()
             if at == temp and bit_state(label) != bit_state(state)}
    return min(means, key=lambda label: (means[label], label)) if means else None


def pair_words(powers: dict, temp: float, first: str, second: str) -> tuple[str, statistics.Crossing]:
    found = statistics.crossing(powers[(first, temp)], powers[(second, temp)])
    if not found.overlap:
        words = f"{first} and {second} show no overlap: no sample of one lies within the range of the other."
    elif found.count == 0:
        words = f"The densities of {first} and {second} overlap but do not cross."
    else:
        low, high = (first, second) if found.first_is_low else (second, first)
        words = (f"The densities of {first} and {second} cross at {pico(found.value)} pW "
                 f"({found.count} crossing{'s' if found.count > 1 else ''} in the overlap). "
                 f"{found.fraction_low:.0%} of the samples of {low} lie below it and "
                 f"{found.fraction_high:.0%} of those of {high} above it.")

    # Compare the two in each die, which the densities alone do not
    below = int(numpy.sum(powers[(first, temp)] < powers[(second, temp)]))
    words += f" {first} is the lower of the two in {below} of {len(powers[(first, temp)])} samples."
    return words, found


def crossing_lines(powers: dict, temp: float, vdd: float) -> tuple[list[str], statistics.Crossing, list[str]]:
    first, second = best_two(powers, temp)
    words, found = pair_words(powers, temp, first, second)
    lines = [f"At {temp:g} C: {words}"]

    # Name the pair's twin bits, whose densities differ only by the gate
    if bit_state(first) == bit_state(second):
        other = best_other_bits(powers, temp, first)
        if other is not None:
            other_words, _ = pair_words(powers, temp, first, other)
            lines.append(f"The two share their bit states and differ only in the clock gate. Against the best "
                         f"state with other bit levels: {other_words}")

    # Best state for the percentile die
    die = percentile_die(powers, first, temp)
    lowest = die_lowest(powers, die, temp, vdd)
    if first in lowest:
        words = f"In the {PERCENTILE}th-percentile die of {first} (sample {die}), it is still the lowest state."
    else:
        named = ", ".join(lowest)
        words = (f"In the {PERCENTILE}th-percentile die of {first} (sample {die}), it is not the lowest state: "
                 f"{named} {'is' if len(lowest) == 1 else 'are'}, within a tie.")
    lines.append(words)
    return [" ".join(lines)], found, [first, second]


def draw(powers: dict, temps, crossings: dict, path: Path, process: str = "tt") -> None:
    figure = Figure(figsize=(10, 4))
    FigureCanvasAgg(figure)
    for position, temp in enumerate(temps, start=1):
        axes = figure.add_subplot(1, len(temps), position)
        pair, found = crossings[temp]
        values = [powers[(state, temp)] * 1e12 for state in pair]
        bins = numpy.geomspace(min(v.min() for v in values), max(v.max() for v in values), 30)
        for state, sample in zip(pair, values):
            axes.hist(sample, bins=bins, alpha=0.5, label=state)
        if found.value is not None:
            axes.axvline(found.value * 1e12, color="black", linestyle="--", label="crossing")
        axes.set_xscale("log")
        axes.set_xlabel("leakage power (pW)")
        axes.set_ylabel("samples")
        axes.set_title(f"{bank.NAME}, {process}, {temp:g} C")
        axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def uncertainty_lines(table: dict, temps, others: dict[str, dict], heading: str = "") -> list[str]:
    lines = []
    for temp in temps:
        header = "| state | written | mean (pW) | SD (pW) | U | U interval | samples |"
        rule = "|---|---|---|---|---|---|---|"
        for name in others:
            header += f" U, {montecarlo.VARIANTS[name].about} (samples) |"
            rule += "---|"
        lines += [f"### {heading}{temp:g} C", "", header, rule]
        for state in bank.bank_states():
            entry = table[(state.label, temp)]
            line = (f"| {state.label} | {'yes' if state.written else 'no'} | {pico(entry['mean_W'])} | "
                    f"{pico(entry['sd_W'])} | {entry['u']:.4f} | {entry['u_low']:.4f} to {entry['u_high']:.4f} | "
                    f"{entry['samples']} |")
            for name, other_table in others.items():
                other = other_table.get((state.label, temp))
                line += f" {other['u']:.4f} ({other['samples']}) |" if other else " not run |"
            lines.append(line)
        lines.append("")
    return lines


def crossing_section(powers: dict, temps, process: str, out: Path) -> list[str]:
    lines, crossings = [], {}
    for temp in temps:
        words, found, pair = crossing_lines(powers, temp, kit.CORNERS[process].vdd)
        crossings[temp] = (pair, found)
        lines += words + [""]
    plot = out.with_name(f"montecarlo_{process}.png")
    draw(powers, temps, crossings, plot, process)
    return lines + [f"![The two best states at each temperature at {process}]({plot.name})", ""]


def check_tables(tables: dict, rows: dict) -> None:
    """Refuse a statistics table that does not match its raw samples."""
    for name, table in tables.items():
        if name in rows:
            composed = montecarlo.compose(rows[name])
            if set(table) != set(composed) or any(table[key]["samples"] != len(composed[key]) for key in table):
                raise ReportError(f"the statistics of {name} do not match its raw samples")
            for key, entry in table.items():
                mean = float(numpy.mean(composed[key]))
                if abs(entry["mean_W"] - mean) > 1e-9 * abs(mean):
                    raise ReportError(f"the statistics of {name} give {key[0]} at {key[1]:g} C a mean of "
                                      f"{entry['mean_W']:.6e} W, its raw samples {mean:.6e} W")


def write(statistics_paths: dict[str, Path], raw_paths: dict[str, Path], device_paths: list[Path], out: Path) -> None:
    if "tt" not in statistics_paths or "tt" not in raw_paths:
        raise ReportError("the report needs the tt statistics and raw samples")
    unknown = sorted((set(statistics_paths) | set(raw_paths)) - set(montecarlo.VARIANTS))
    if unknown:
        raise ReportError(f"no Monte Carlo variant named {', '.join(unknown)}")

    # Take a process section only with both its statistics and its raw samples
    processes = [process for process in montecarlo.PROCESSES if process in statistics_paths or process in raw_paths]
    for process in processes:
        if process not in statistics_paths or process not in raw_paths:
            raise ReportError(f"the {process} section needs both the {process} statistics and raw samples")

    # Read every raw file at its own variant's supply
    tables = {name: read_statistics(path) for name, path in statistics_paths.items()}
    rows = {name: montecarlo.read_raw(path, montecarlo.VARIANTS[name].process) for name, path in raw_paths.items()}
    check_tables(tables, rows)
    powers = {process: montecarlo.compose(rows[process]) for process in processes}
    temps = sorted({temp for _, temp in powers["tt"]})
    for process in processes:
        found = sorted({temp for _, temp in powers[process]})
        if found != temps:
            raise ReportError(f"the {process} samples are at {', '.join(f'{temp:g}' for temp in found)} C, "
                              f"the tt samples at {', '.join(f'{temp:g}' for temp in temps)} C")
    count = len(next(iter(powers["tt"].values())))

    # Take the comparison and hold margins before any plot is drawn
    compared = {temp: compare_best(powers, temp) for temp in temps}
    margins = [hold_margin_line(name, rows[name]) for name in montecarlo.VARIANTS if name in rows]

    lines = [f"# Monte Carlo of {bank.NAME} at {joined(processes)}", "",
             f"Each of the {count} samples{' at tt' if len(processes) > 1 else ''} is one die. The process parameters below are drawn once a die with NumPy "
             f"(seed {montecarlo.SEED_BASE} + k for sample k) and applied to every device of the bank, and mismatch "
             f"is drawn for each device by the kit's `tt_mm` section after `setseed {montecarlo.SEED_BASE}+k`. "
             "Stored values are set by hold sources, whose power is booked with the rails. Every bank state is "
             "composed from the gate's and each bit's own currents in that sample.", "",
             "## Varied parameters", "", *parameter_table(), "",
             "The last three move capacitance only: `sw_tox_lv_mc` the overlap capacitance, and the junction terms "
             "the gate-edge sidewall junction, which needs no drain or source area.", "",
             f"`{montecarlo.SPECIAL_NFET}` has no process parameter of its own in the kit's tt model. The draw reaches "
             "it through a generated copy of that model, whose threshold takes the drawn nfet_01v8 offset with "
             "nfet_01v8's own scaling by length and width, and whose `wint` and `lint` take the drawn critical "
             "dimensions.", ""]

    # Uncertainty by state
    others = {name: tables[name] for name in ("tt_die", "tt_mismatch", "tt_kitmc") if name in tables}
    lines += ["## Uncertainty by state", "",
              f"U = SD/mean with its bootstrap 95% interval ({statistics.RESAMPLES} resamples, seed "
              f"{statistics.BOOTSTRAP_SEED}). The states whose gate latch differs from EN are not written to Liberty.",
              "", *uncertainty_lines(tables["tt"], temps, others)]

    # Crossing of the two best states
    lines += ["## Crossing of the two best states", "",
              "The two states with the lowest mean are compared by their densities (Gaussian kernels on the "
              "logarithm of the leakage, Scott's bandwidth), searched over the whole range where the samples "
              "overlap.", "", *crossing_section(powers["tt"], temps, "tt", out)]

    # One die or not
    lines += ["## The eight bits of one sample", "",
              "The spread of the eight bits in the same state within one sample, as a share of their mean "
              "(median over samples and bit states), shows whether a sample is one die. With mismatch off the "
              "bits must be equal.", "",
              "| draw | samples | " + " | ".join(f"spread at {temp:g} C" for temp in temps) + " |",
              "|---|---|" + "---|" * len(temps)]
    for name in montecarlo.VARIANTS:
        if name in rows:
            spread = [f"{bit_spread(rows[name], temp):.2%}" for temp in temps]
            samples = len({row['sample'] for row in rows[name]})
            lines.append(f"| {montecarlo.VARIANTS[name].about} | {samples} | {' | '.join(spread)} |")
    lines.append("")

    # Other processes
    for process in processes[1:]:
        samples = len(next(iter(powers[process].values())))
        lines += [f"## Process {process}", "",
                  f"Each of the {samples} samples is one die at {kit.CORNERS[process].vdd:.2f} V. The die draw takes "
                  f"the same standard normals as at tt, about the {process} nominal of each parameter from the kit's "
                  f"`parameters_fet_{process}.spice`, and mismatch is drawn for each device by the kit's "
                  f"`{process}_mm` section after `setseed {montecarlo.SEED_BASE}+k`. The pass gate takes the draw "
                  f"through a generated copy of the kit's {process} model of it. That model already carries the "
                  f"corner's size shift, so only the deviation of the critical dimensions from the {process} nominal "
                  "is added.", "",
                  *uncertainty_lines(tables[process], temps, {}, "Uncertainty at "),
                  "### Crossing of the two best states", "", *crossing_section(powers[process], temps, process, out)]

    # Best state by process
    lines += ["## Best state by process", "",
              f"The states within a tie (max({rank.TIE_SHARE:.0%}, {rank.TIE_FLOOR_A * 1e12:g} pA)) of the lowest "
              "mean at each process run, lowest first, with the lowest mean.", "",
              "| process | " + " | ".join(f"{temp:g} C" for temp in temps) + " |",
              "|---|" + "---|" * len(temps)]
    for process in processes:
        cells = []
        for temp in temps:
            states = compared[temp][0][process]
            mean = float(numpy.mean(powers[process][(states[0], temp)]))
            cells.append(f"{', '.join(states)} ({pico(mean)} pW)")
        lines.append(f"| {process} | {' | '.join(cells)} |")
    if len(processes) == 1:
        lines += ["", f"Only {processes[0]} was run, so there is no other process to compare.", ""]
    else:
        lines += ["", " ".join(words for _, words in compared.values()), ""]

    # Hold margin
    lines += ["## Hold margin", "",
              f"A point is refused at run time when a hold carries more than {bank.HOLD_RATIO:g} times its "
              "instance's largest rail current. This is the largest such ratio in each variant's raw samples and "
              "where it occurs.", "",
              "| variant | largest ratio | limit | within the limit | where |", "|---|---|---|---|---|"]
    lines += margins + [""]

    # Pass gate share
    if device_paths:
        lines += ["## Pass gates", "",
                  f"The kit's `mc` section does not define `{montecarlo.SPECIAL_NFET}`, so its row loads the tt model "
                  "of it unvaried. These are the pass gates' shares of the device power of each cell's lowest and "
                  "highest state at tt, from the device tables.", "",
                  "| cell | state | temperature (C) | pass gate share |", "|---|---|---|---|"]
        for cell, when, temp, share in special_share(device_paths):
            lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {when} | {temp:g} | {share:.1%} |")
        lines.append("")

    lines += ["## Caveat", "", PAPER_NOTE, ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
