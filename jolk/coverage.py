# Corner coverage of the sign-off configuration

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


def pending_keys(path: Path) -> set[str]:
    if not path.is_file():
        raise CoverageError(f"missing {path}")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) < 2:
            raise CoverageError(f"{path}:{number}: a row needs a key and a reason")
        keys.add(words[0])
    return keys


def corners(config_path: Path, pending_path: Path, root: Path) -> dict[str, str]:
    """Each locked corner with 'lib', 'open' or 'missing', where open means a plan:corner row names
    its process."""
    config = read_toml(config_path)
    if "include" not in config:
        raise CoverageError(f"{config_path} includes no limits file")
    limits = read_toml(root / config["include"])
    locked = limits.get("corner")
    if not locked:
        raise CoverageError(f"{config['include']} names no corner")

    libraries = {}
    for corner in config.get("corner", []):
        for pattern in corner.get("lib", []):
            found = sorted(root.glob(pattern))
            if not found:
                raise CoverageError(f"corner {corner['name']}: no file matches {pattern}")
            libraries[corner["name"]] = found
    keys = pending_keys(pending_path)

    status = {}
    for corner in locked:
        if "name" not in corner or "process" not in corner:
            raise CoverageError(f"{config['include']}: a corner lacks its name or process")
        name, process = corner["name"], corner["process"]
        if name in libraries:
            status[name] = "lib"
        elif f"plan:corner:{process}" in keys:
            status[name] = "open"
        else:
            status[name] = "missing"
    return status
