# Process kit paths and corners

import os
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float

    def liberty_name(self, temp: float) -> str:
        return f"{self.process}_{temp_tag(temp)}_{volt_tag(self.vdd)}"


# Process corners, each at the voltage of the kit's Liberty for it
CORNERS = {
    "tt": Corner("tt", 1.80),
    "ff": Corner("ff", 1.95),
    "ss": Corner("ss", 1.60),
}

# Loop temperatures; Liberty is written at all but 100 C
TEMPS = (-40.0, 25.0, 100.0, 125.0)
LIBERTY_TEMPS = (-40.0, 25.0, 125.0)


def temp_tag(temp: float) -> str:
    value = int(round(temp))
    return f"n{-value:02d}C" if value < 0 else f"{value:03d}C"


def volt_tag(vdd: float) -> str:
    return f"{vdd:.2f}".replace(".", "v")


def parse_liberty_corner(name: str) -> tuple[str, float, float]:
    """Split a corner name such as tt_n40C_1v80 into process, temperature and voltage."""
    try:
        process, temp, volt = name.split("_")
        if not temp.endswith("C") or "v" not in volt:
            raise ValueError
        sign = -1.0 if temp.startswith("n") else 1.0
        return process, sign * float(temp.lstrip("n")[:-1]), float(volt.replace("v", "."))
    except ValueError:
        raise KitError(f"not a corner name: {name!r}") from None


def root() -> Path:
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = os.environ.get("PDK", "sky130A")
    path = pdk_root / pdk
    if not (path / "libs.ref" / LIBRARY).is_dir():
        raise KitError(f"kit {pdk!r} has no {LIBRARY} under {pdk_root}")
    return path


def need(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"missing kit file: {path}")
    return path


def cell_spice() -> Path:
    return need(root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def model_lib() -> Path:
    return need(root() / "libs.tech" / "combined" / "sky130.lib.spice")


def lef() -> Path:
    return need(root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


def liberty(name: str) -> Path:
    """The kit's Liberty file for a corner name such as tt_025C_1v80."""
    parse_liberty_corner(name)
    return need(root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{name}.lib")
