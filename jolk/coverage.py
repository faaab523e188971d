# Corner coverage of the sign-off configurations

import tomllib
from pathlib import Path


class CoverageError(RuntimeError):
    pass


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise CoverageError(f"missing {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CoverageError(f"{path}: {error}") from None


def pending_rows(path: Path) -> dict[str, str]:
    """The reason of every row of the pending list, by key."""
    if not path.is_file():
        raise CoverageError(f"missing {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) < 2:
            raise CoverageError(f"{path}:{number}: a row needs a key and a reason")
        if words[0] in rows:
            raise CoverageError(f"{path}:{number}: {words[0]} is listed twice")
        rows[words[0]] = words[1]
    return rows


def pending_keys(path: Path) -> set[str]:
    return set(pending_rows(path))


def corners(config_path: Path, pending_path: Path, root: Path, built: set[str] | None = None) -> dict[str, str]:
    """Each locked corner of one configuration with 'lib', 'not built', 'open' or 'missing'.

    'open' means a plan:corner row names its process. A configured corner in `built`, or any configured
    corner when `built` is None, must have its lib files; 'not built' is a configured corner that this
    build left out.
    """
    config = read_toml(config_path)
    if "include" not in config:
        raise CoverageError(f"{config_path} includes no limits file")
    limits = read_toml(root / config["include"])
    locked = limits.get("corner")
    if not locked:
        raise CoverageError(f"{config['include']} names no corner")
    names = set()
    for corner in locked:
        if "name" not in corner or "process" not in corner:
            raise CoverageError(f"{config['include']}: a corner lacks its name or process")
        names.add(corner["name"])

    # Check each configured corner's lib files
    configured = {}
    for corner in config.get("corner", []):
        name = corner.get("name")
        if name not in names:
            raise CoverageError(f"{config_path}: corner {name} is not locked in {config['include']}")
        if not corner.get("lib"):
            continue
        if built is not None and name not in built:
            configured[name] = "not built"
            continue
        for pattern in corner["lib"]:
            if not sorted(root.glob(pattern)):
                raise CoverageError(f"corner {name}: no file matches {pattern}")
        configured[name] = "lib"
    keys = pending_keys(pending_path)

    status = {}
    for corner in locked:
        name, process = corner["name"], corner["process"]
        if name in configured:
            status[name] = configured[name]
        elif f"plan:corner:{process}" in keys:
            status[name] = "open"
        else:
            status[name] = "missing"
    return status


def every_corner(config_paths: list[Path], pending_path: Path, root: Path,
                 built: set[str] | None = None) -> dict[str, dict[str, str]]:
    """The status of every locked corner, by configuration; a corner locked twice is refused."""
    found: dict[str, dict[str, str]] = {}
    owner: dict[str, Path] = {}
    for path in config_paths:
        status = corners(path, pending_path, root, built)
        for name in status:
            if name in owner:
                raise CoverageError(f"corner {name} is locked for both {owner[name]} and {path}")
            owner[name] = path
        found[path.stem] = status
    return found
