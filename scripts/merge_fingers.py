"""Merges the parallel fingers of Magic's extraction into one device each.

Usage: python3 scripts/merge_fingers.py EXTRACTED.spice SCHEMATIC.sp MERGED.spice

Magic extracts every finger and every unit device of a drawn cell as a MOS of
its own. Fingers with the same model, length, gate, bulk and pair of source and
drain nets are merged into one device with their widths, finger counts and
junction areas and perimeters added, as the schematic writes a multi-finger
device. A device with all four terminals on one net (a tied-off dummy) carries
no current and is dropped. Every other line, the wiring capacitors among them,
is kept as it is.

A merged device takes the name of the schematic's device on the same nets with
the same model and length, where exactly one such device exists, so that the
benches' probes of device currents (@n.xdut.xsw.xmcl...) reach it.
"""

import re
import sys

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
ADDED = ("w", "ng", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def mos(words):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None."""
    if len(words) < 6 or not words[0].lower().startswith("x") or not words[5].startswith("sg13_"):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word '{word}' in '{' '.join(words)}'")
        key, value = word.split("=", 1)
        parameters[key] = value
    return words[0], *words[1:6], parameters


def key_of(drain, gate, source, bulk, model, parameters):
    return (model, number(parameters.get("l", "0")), gate, bulk, frozenset((drain, source)))


def schematic_names(lines):
    """Schematic device name by key, for keys that exactly one device has."""
    found = {}
    for line in lines:
        device = mos(line.split())
        if device is not None:
            found.setdefault(key_of(*device[1:]), []).append(device[0])
    return {key: names[0] for key, names in found.items() if len(names) == 1}


def merge(lines, names=None):
    names = names or {}
    merged, out = {}, []
    for line in lines:
        device = mos(line.split())
        if device is None:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if drain == gate == source == bulk:
            continue
        key = key_of(drain, gate, source, bulk, model, parameters)
        if key not in merged:
            name = names.get(key, name)
            totals = {k: number(parameters[k]) if k in parameters else (1.0 if k == "ng" else 0.0) for k in ADDED}
            merged[key] = {"words": [name, drain, gate, source, bulk, model], "parameters": parameters, "totals": totals}
            out.append(("device", key))
            continue
        entry = merged[key]
        swapped = drain != entry["words"][1]
        for k in ADDED:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(k, k) if swapped else k
            entry["totals"][k] += number(parameters[side]) if side in parameters else (1.0 if k == "ng" else 0.0)
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        entry = merged[item]
        parameters = dict(entry["parameters"])
        for k, total in entry["totals"].items():
            if k in parameters or (k == "ng" and total > 1):
                parameters[k] = f"{total:.6g}"
        text.append(" ".join(entry["words"] + [f"{k}={v}" for k, v in parameters.items()]))
    return text


def read_lines(path):
    with open(path) as handle:
        return handle.read().replace("\n+", " ").splitlines()


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    source, schematic, target = arguments
    try:
        lines = read_lines(source)
        names = schematic_names(read_lines(schematic))
        text = merge(lines, names)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers failed: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by scripts/merge_fingers.py\n")
        handle.write("\n".join(text) + "\n")
    before = sum(1 for line in lines if mos(line.split()))
    after = [mos(line.split())[0] for line in text if mos(line.split())]
    named = sum(1 for name in after if name in names.values())
    print(f"{target}: {before} MOS extracted, {len(after)} after merging, {named} named as in the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
