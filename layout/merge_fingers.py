#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a Magic-extracted netlist into multi-finger devices.

Magic writes one device for each finger. Fingers of equal width, length and nets are one
device of the kit's model with ng fingers, which simulates the same and costs one instance.
Fingers of different width are never merged, because the model's narrow-width effect differs.
Capacitors, resistors and every other line pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line, number):
    fields = line.split()
    if len(fields) < 6 or "=" in "".join(fields[1:6]):
        raise NetlistError(f"line {number}: a MOS line needs four nodes and a model: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"line {number}: {field!r} is no parameter")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", *JUNCTION):
        if key not in params:
            raise NetlistError(f"line {number}: {name} has no {key}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"line {number}: {name} is already a multi-finger device")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "params": params}


def is_mos(line):
    fields = line.split()
    return (bool(fields) and fields[0][:1] in "Xx"
            and any(re.search(r"_[np]mos$", field.lower()) for field in fields[1:]))


def merge(lines):
    """Return the netlist lines with parallel fingers merged, and the device counts."""
    groups = OrderedDict()
    slots = []
    for number, line in enumerate(lines, 1):
        if not is_mos(line):
            slots.append(line)
            continue
        device = parse_mos(line, number)
        others = tuple((k, v) for k, v in device["params"].items() if k not in JUNCTION)
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               others)
        if key not in groups:
            groups[key] = []
            slots.append(key)
        groups[key].append(device)

    out = []
    for slot in slots:
        if isinstance(slot, str):
            out.append(slot)
            continue
        fingers = groups[slot]
        first = fingers[0]
        drain, source = first["d"], first["s"]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for finger in fingers:
            same = finger["d"] == drain
            totals["ad"] += value(finger["params"]["ad" if same else "as"])
            totals["pd"] += value(finger["params"]["pd" if same else "ps"])
            totals["as"] += value(finger["params"]["as" if same else "ad"])
            totals["ps"] += value(finger["params"]["ps" if same else "pd"])
        params = OrderedDict(first["params"])
        params["w"] = f"{value(params['w']) * len(fingers):.6g}"
        for key in JUNCTION:
            params[key] = f"{totals[key]:.6g}"
        if len(fingers) > 1:
            params["ng"] = str(len(fingers))
        text = " ".join(f"{k}={v}" for k, v in params.items())
        nodes = f"{drain} {first['g']} {source} {first['b']}"
        out.append(f"{first['name']} {nodes} {first['model']} {text}")
    before = sum(len(group) for group in groups.values())
    return out, before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} has no .subckt")
        out, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    if before == 0:
        print(f"merge_fingers: {argv[1]} has no MOS device", file=sys.stderr)
        return 2
    with open(argv[2], "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {before} MOS fingers in {argv[1]} are {after} devices in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
