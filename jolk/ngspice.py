# ngspice sessions, logs and the result cache

import hashlib
import json
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import jinja2

from jolk import kit

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# Log lines that void an operating point
STEPPING = ("gmin stepping", "source stepping", "transient op")
REFUSED = (
    *STEPPING,
    "iteration limit",
    "singular",
    "timestep too small",
    "no convergence",
    "error",
)

# Log text that voids a whole session. ngspice keeps the first definition of a subcircuit and only warns of a
# second, so a deck that loads the kit's cells before a netlist of the same names simulates the wrong ones.
SHADOWED = "redefinition"

CACHE_VERSION = 3


class SimulationError(RuntimeError):
    pass


def render(template: str, **values) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**values)


def executable() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def startup() -> str:
    """The kit's own ngspice start-up lines, which every session runs."""
    return kit.need(kit.root() / "libs.tech" / "ngspice" / "spinit").read_text()


def starting_lines(start: str | None) -> str:
    # Take the kit's own start-up lines unless told otherwise, because their ngbehavior=hsa picks the upper
    # model bin of a device exactly on a bin edge (an off pfet_01v8_hvt of W 1 um read 28% apart at ff 125 C)
    return startup() if start is None else start


@lru_cache(maxsize=None)
def version() -> str:
    result = subprocess.run([executable(), "-v"], capture_output=True, text=True, check=False)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if match is None:
        raise SimulationError("cannot read the ngspice version")
    return match.group(0)


def include_target(line: str, folder: Path) -> tuple[list[str], Path] | None:
    """The words of a .lib or .include line and the file it names, or None for any other line."""
    words = line.strip().split()
    if not words:
        return None
    keyword = words[0].lower()
    included = keyword in (".include", ".inc") and len(words) >= 2
    library = keyword == ".lib" and len(words) >= 3
    if not (included or library):
        return None
    return words, (folder / words[1].strip("\"'")).resolve()


def included_files(deck: str, base: Path) -> list[Path]:
    """Every file reached from a deck through .lib and .include, followed recursively."""
    found: dict[Path, None] = {}

    def visit(text: str, folder: Path) -> None:
        for line in text.splitlines():
            target = include_target(line, folder)
            if target is None:
                continue
            path = target[1]
            if path in found:
                continue
            if not path.is_file():
                raise SimulationError(f"deck includes a missing file: {path}")
            found[path] = None
            visit(path.read_text(errors="replace"), path.parent)

    visit(deck, base)
    return list(found)


@lru_cache(maxsize=None)
def _file_digest(path: Path, size: int, mtime: float) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def file_digest(path: Path) -> str:
    stat = path.stat()
    return _file_digest(path, stat.st_size, stat.st_mtime)


def cache_key(deck: str, base: Path, start: str | None = None) -> str:
    """Key of a deck by content only, so that a kit or project installed elsewhere keeps its cache."""
    start = starting_lines(start)
    files = included_files(deck, base)

    # Name each included file in the deck by its digest instead of its path
    lines = []
    for line in deck.splitlines():
        target = include_target(line, base)
        if target is not None:
            words, path = target
            line = " ".join([words[0], f"sha256:{file_digest(path)}", *words[2:]])
        lines.append(line)

    digest = hashlib.sha256()
    digest.update(f"jolk-cache-{CACHE_VERSION}\n{version()}\n".encode())
    digest.update(f"{start}\n".encode())
    digest.update("\n".join(lines).encode())
    for path in files:
        digest.update(f"\n{file_digest(path)}".encode())
    return digest.hexdigest()


def cache_read(cache_dir: Path, key: str) -> str | None:
    path = cache_dir / f"{key}.json"
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
        if record["key"] != key:
            raise KeyError("key")
        if not isinstance(record["log"], str):
            raise TypeError("log")
        return record["log"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SimulationError(f"cache file {path} cannot be read ({error}); delete it to rerun") from None


def cache_write(cache_dir: Path, key: str, log: str) -> None:
    cache_dir.mkdir(parents=True, exist_ok=True)
    path = cache_dir / f"{key}.json"
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps({"key": key, "log": log}))
    temporary.replace(path)


def run(deck: str, run_dir: Path, start: str | None = None) -> str:
    """Run one batch session in its own folder with one thread, and return its log."""
    start = starting_lines(start)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(deck)
    log_path = run_dir / "ngspice.log"
    log_path.unlink(missing_ok=True)

    # Log through -o, which keeps solver notes in order with the echoed markers. Give the session the start-up
    # lines asked for and no one else's.
    (run_dir / ".spiceinit").write_text(start)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(run_dir.resolve())}
    result = subprocess.run(
        [executable(), "-b", "-o", "ngspice.log", "deck.sp"],
        cwd=run_dir,
        capture_output=True,
        text=True,
        env=environment,
        check=False,
    )
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or not log:
        tail = "\n".join((log + result.stdout + result.stderr).splitlines()[-15:])
        raise SimulationError(f"ngspice exited {result.returncode} in {run_dir}:\n{tail}")
    return log


def simulate(deck: str, run_dir: Path, cache_dir: Path, start: str | None = None) -> str:
    """The log of a deck, from the cache when the deck and every file it reads are unchanged.

    Only the log is kept, so that every check and sum runs again on a cached result.
    """
    start = starting_lines(start)
    key = cache_key(deck, run_dir, start)
    log = cache_read(cache_dir, key)
    if log is None:
        log = run(deck, run_dir, start)
        cache_write(cache_dir, key, log)
    check_shadowing(log, run_dir)
    return log


def check_shadowing(log: str, run_dir: Path) -> None:
    for line in log.splitlines():
        if SHADOWED in line.lower():
            raise SimulationError(f"ngspice in {run_dir} kept one definition of a name and ignored another: "
                                  f"'{line.strip()}'")


def sections(log: str) -> dict[str, list[str]]:
    """Log lines between JOLK-BEGIN and JOLK-END markers, by marker label."""
    found: dict[str, list[str]] = {}
    current = None
    for line in log.splitlines():
        stripped = line.strip()
        if stripped.startswith("JOLK-BEGIN "):
            if current is not None:
                raise SimulationError(f"section {current!r} has no end marker")
            current = stripped.removeprefix("JOLK-BEGIN ").strip()
            if current in found:
                raise SimulationError(f"section {current!r} appears twice")
            found[current] = []
        elif stripped.startswith("JOLK-END "):
            label = stripped.removeprefix("JOLK-END ").strip()
            if label != current:
                raise SimulationError(f"end marker {label!r} closes section {current!r}")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise SimulationError(f"section {current!r} has no end marker")
    return found


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_values(lines: list[str], names: list[str], label: str) -> dict[str, float]:
    """Values printed as 'name = number', refusing any solver note on the way."""
    values: dict[str, float] = {}
    for line in lines:
        lowered = line.lower()
        for word in REFUSED:
            if word in lowered:
                raise SimulationError(f"{label}: ngspice reported '{line.strip()}'")
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"{label}: no value printed for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def section_values(found: dict[str, list[str]], marker: str, names: list[str], label: str) -> dict[str, float]:
    """The values printed in one marked section, refusing a missing section as printed_values refuses a note."""
    if marker not in found:
        raise SimulationError(f"{label}: no values in the log")
    return printed_values(found[marker], names, label)


def chunks(items: list[str], size: int = 8) -> list[str]:
    return [" ".join(items[start:start + size]) for start in range(0, len(items), size)]
