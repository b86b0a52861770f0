# Finger merge of extracted netlists
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Kit transistors that the merge folds; any other line passes unchanged
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Kit defaults for junction geometry (sg13g2_moslv_mod.lib)
Z1 = 0.34e-6
WMIN = 0.15e-6
ZERO_AREA = 1e-50

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"'{text}' is not a number")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    def junctions(self):
        """Junction area and perimeter as the kit's subcircuit hands them to the model."""
        width = self.params["w"]
        if self.params.get("as", 0.0) <= ZERO_AREA:
            # The kit recomputes all four for a single finger whenever as is zero
            area = max(width, WMIN) * Z1
            perimeter = 2 * (max(width, WMIN) + Z1)
            return area, area, perimeter, perimeter
        return tuple(self.params.get(key, 0.0) for key in JUNCTIONS)


@dataclass
class Group:
    ends: tuple
    fingers: list = field(default_factory=list)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"device line too short: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"{name}: '{item}' is not a parameter")
        key, text = item.split("=", 1)
        params[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name}: no {key}")
    if "m" in params or "ng" in params:
        raise MergeError(f"{name}: already carries m or ng, and the merge reads one finger a line")
    return Finger(name, drain, gate, source, bulk, model, params)


def joined(text):
    """Lines with continuations folded in."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def key_of(finger):
    ends = tuple(sorted((finger.drain, finger.source)))
    others = tuple(sorted((k, v) for k, v in finger.params.items() if k not in JUNCTIONS))
    return (finger.model, finger.gate, finger.bulk, ends, others)


def merged_line(group):
    """One line for a group: m copies of its finger, with the mean junctions on each end's net."""
    first = group.fingers[0]
    count = len(group.fingers)
    if count == 1:
        return None
    low, high = group.ends
    sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger in group.fingers:
        ad, as_, pd, ps = finger.junctions()
        if finger.drain == low:
            sums["ad"] += ad
            sums["pd"] += pd
            sums["as"] += as_
            sums["ps"] += ps
        else:
            sums["ad"] += as_
            sums["pd"] += ps
            sums["as"] += ad
            sums["ps"] += pd
    params = {k: v for k, v in first.params.items() if k not in JUNCTIONS}
    words = [first.name, low, first.gate, high, first.bulk, first.model]
    words += [f"w={params.pop('w'):.6g}", f"l={params.pop('l'):.6g}"]
    words += [f"{key}={sums[key] / count:.6g}" for key in JUNCTIONS]
    words += [f"{key}={params[key]:.6g}" for key in sorted(params)]
    words.append(f"m={count}")
    return " ".join(words)


def merge_text(text, keep=()):
    """The netlist with parallel fingers folded into m copies, and the device counts before and after.

    Devices with a drain or source on a net in keep stay one line a finger, so that a Monte Carlo draws
    their width and length offsets finger by finger.
    """
    keep = {net.lower() for net in keep}
    lines = joined(text)
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        fields = line.split()
        if line[:1].upper() == "X" and len(fields) >= 6 and fields[5] in MODELS:
            finger = parse_device(line)
            key = key_of(finger)
            if {finger.drain.lower(), finger.source.lower()} & keep:
                key = key + (finger.name,)
            if key not in groups:
                groups[key] = Group(tuple(sorted((finger.drain, finger.source))))
                order.append((index, key))
            groups[key].fingers.append((finger, line))
        else:
            kept.append((index, line))
    if not groups:
        raise MergeError("no kit transistor found")

    out = dict(kept)
    for index, key in order:
        group = groups[key]
        fingers = [finger for finger, _ in group.fingers]
        line = merged_line(Group(group.ends, fingers))
        out[index] = line if line is not None else group.fingers[0][1]
    before = sum(len(group.fingers) for group in groups.values())
    return "\n".join(out[index] for index in sorted(out)) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bucketvernier merge", description="fold parallel fingers into m copies")
    parser.add_argument("source", help="Magic's netlist")
    parser.add_argument("target", help="merged netlist to write")
    parser.add_argument("--keep", nargs="*", default=[], help="nets whose devices stay one line a finger")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        merged, before, after = merge_text(text, args.keep)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    kept = f", fingers kept on {' '.join(args.keep)}" if args.keep else ""
    header = f"* Merged from {Path(args.source).name} by bucketvernier.merge: {before} fingers as {after} devices{kept}\n"
    target.write_text(header + merged)
    print(f"merge: {args.source}: {before} fingers as {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
