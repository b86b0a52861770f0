# Design file writer for tests
import tomllib
from pathlib import Path

DESIGN = Path(__file__).resolve().parents[1] / "design" / "coarse_tdc.toml"


def dump(data):
    """Write a design dict back as TOML (the kit and one level of device tables)."""
    lines = [f'kit = "{data["kit"]}"']
    for section, devices in data.items():
        if section == "kit":
            continue
        for name, fields in devices.items():
            lines.append(f"\n[{section}.{name}]")
            lines += [f"{key} = {value}" for key, value in fields.items()]
    return "\n".join(lines) + "\n"


def edited(section, name, **fields):
    """The project's design file with one device's fields changed."""
    data = tomllib.loads(DESIGN.read_text())
    data[section][name].update(fields)
    return dump(data)
