# Direct ngspice runs of the replay and playback benches

import os
import re
import subprocess
from pathlib import Path

# Set after signoff's header, whose defaults would add about 1.8 pA per reverse-biased drain
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9"
SHARE = 0.02
FLOOR_A = 1e-12
REFUSED = ("gmin stepping", "source stepping", "transient op", "iteration limit", "singular",
           "timestep too small", "no convergence", "error")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class DirectError(RuntimeError):
    pass


def excess(model: float, direct: float, vdd: float) -> float:
    """Distance of a model value from the direct run, as a share of max(2%, 1 pA at vdd)."""
    return abs(model - direct) / max(SHARE * abs(direct), FLOOR_A * vdd)


def judged(line: str, model: float, direct: float, vdd: float, digits: int = 2) -> float:
    """Print a model value beside its direct run with the figure excess, and return the figure."""
    share = excess(model, direct, vdd)
    print(f"{line}, {100 * (model - direct) / direct:+.{digits}f}%", flush=True)
    print(f"excess = {share:.4f}", flush=True)
    return share


def ngspice(deck: str, folder: Path, name: str, strict: bool) -> str:
    """Run one batch session with one thread, and return its log; with strict, refuse solver notes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise DirectError("ngspice is not on PATH") from None
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or not log:
        raise DirectError(f"ngspice {folder.name}/{name} exited {result.returncode}")
    lowered = log.lower()

    # Refuse a shadowed subcircuit in every run, because ngspice simulates the first definition with a clean log
    if "redefinition" in lowered:
        raise DirectError(f"ngspice {folder.name}/{name} kept one definition of a name and ignored another")
    for word in REFUSED if strict else ():
        if word in lowered:
            raise DirectError(f"ngspice {folder.name}/{name} reported '{word}'")
    return log


def printed(log: str) -> dict[str, float]:
    """Values printed as 'name = number', by lower-case name."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DirectError(f"cannot read the value in {line.strip()!r}") from None
    return values


def subcircuit(path: Path, cell: str) -> tuple[list[str], list[str]]:
    """Ports and inner nodes of a cell in a SPICE file."""
    # Join continuation lines first, since a long port list can wrap
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise DirectError(f"{path} holds no subcircuit {cell}")
    ports = match.group(1).split()
    nodes = set()
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0][0].upper() == "X":
            nodes.update(word for word in words[1:5] if "=" not in word)
    return ports, sorted(nodes - set(ports))
