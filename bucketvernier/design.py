# Design file reader
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

GRID_UM = 0.01
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13

# Every device that a cell draws, by section
SECTIONS = {
    "start": ("nmos", "pmos"),
    "stop": ("nmos", "pmos"),
    "tap": ("nmos", "pmos"),
    "relay": ("nmos", "pmos"),
    "trim": ("ncap", "nswitch", "nhold", "pcap", "pswitch", "phold"),
    "nand": ("nmos", "pmos", "feedback_nmos", "feedback_pmos", "filter_nmos", "filter_pmos"),
}

# Trim fingers grow up to this many unit widths, then the finger count doubles
TRIM_FINGER_UNITS = 2
FIELDS = ("w", "l", "ng", "count")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor: w is the total width of one instance over its ng fingers."""

    w: float
    l: float
    ng: int
    count: int

    @property
    def finger(self):
        return round(self.w / self.ng, 6)

    def bit(self, bit):
        """Trim bit `bit`: 2**bit times the width, in fingers of at most TRIM_FINGER_UNITS unit widths."""
        weight = 2**bit
        return Device(round(self.w * weight, 6), self.l, self.ng * max(1, weight // TRIM_FINGER_UNITS), self.count)


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def check_kit(kit):
    if not (pdk_root() / kit / "libs.tech" / "ngspice").is_dir():
        raise DesignError(f"kit '{kit}' is not installed under PDK_ROOT")


def _device(where, table):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table of {', '.join(FIELDS)}")
    unknown = set(table) - set(FIELDS)
    if unknown:
        raise DesignError(f"{where}: unknown key {sorted(unknown)[0]}")
    missing = [name for name in FIELDS if name not in table]
    if missing:
        raise DesignError(f"{where}: missing {missing[0]}")
    w, l, ng, count = (table[name] for name in FIELDS)
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{where}.{name}: not a number")
    for name, value in (("ng", ng), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{where}.{name}: must be a whole number of at least 1")
    if not on_grid(w) or not on_grid(l):
        raise DesignError(f"{where}: w = {w} um and l = {l} um must be multiples of 10 nm")
    device = Device(float(w), float(l), ng, count)
    if not on_grid(device.finger):
        raise DesignError(f"{where}: finger width {device.finger} um is not a multiple of 10 nm")
    if device.finger < MIN_WIDTH_UM - 1e-9:
        raise DesignError(f"{where}: finger width {device.finger} um is under {MIN_WIDTH_UM} um")
    if l < MIN_LENGTH_UM - 1e-9:
        raise DesignError(f"{where}: l = {l} um is under {MIN_LENGTH_UM} um")
    return device


def parse(text, source="design file", check_installed=True):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not valid TOML ({error})") from None
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise DesignError(f"{source}: no kit is named")
    if check_installed:
        check_kit(kit)
    design = {"kit": kit}
    for section, names in SECTIONS.items():
        block = data.get(section)
        if not isinstance(block, dict):
            raise DesignError(f"{source}: section [{section}] is missing")
        unknown = set(block) - set(names)
        if unknown:
            raise DesignError(f"{source}: [{section}] has an unknown device {sorted(unknown)[0]}")
        design[section] = {name: _device(f"{section}.{name}", block.get(name)) for name in names}
    unknown = set(data) - set(SECTIONS) - {"kit"}
    if unknown:
        raise DesignError(f"{source}: unknown section {sorted(unknown)[0]}")
    return design


def load(path, check_installed=True):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    return parse(path.read_text(), str(path), check_installed)


def _number(value):
    return f"{value:.6g}"


def dump(design, title):
    """A design file's text for the design, every section in the reader's order, with a title line."""
    lines = [f"# {title}", f'kit = "{design["kit"]}"']
    for section, names in SECTIONS.items():
        for name in names:
            device = design[section][name]
            lines += ["", f"[{section}.{name}]", f"w = {_number(device.w)}", f"l = {_number(device.l)}",
                      f"ng = {device.ng}", f"count = {device.count}"]
    return "\n".join(lines) + "\n"
