#!/usr/bin/env python3
"""Device voltages over a transient: every sg13_lv MOS against the 1.5 V rule, every isolbox reverse-biased."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

LIMIT_V = 1.5

# an isolated junction counts as forward-biased above this, to stay clear of solver noise
FORWARD_TOLERANCE_V = 1e-3

PAIRS = (("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b"))
GROUND = {"0", "gnd"}

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")
MOS_MODEL = re.compile(r"sg13g2_lv_[np]mos")


class StressError(RuntimeError):
    pass


def listing_cards(text):
    """Cards of ngspice's expanded listing, without the line numbers."""
    cards = []
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if match:
            cards.append(match.group(1).strip())
    if not cards:
        raise StressError("the listing holds no numbered card")
    return cards


def instance_name(card_name, tail):
    """n.xmacro.xadc.xthp.xms.nsg13_lv_nmos reads as xmacro.xadc.xthp.xms."""
    name = card_name[2:]
    if name.endswith("." + tail):
        name = name[: -len(tail) - 1]
    return name


def mos_devices(cards):
    devices = {}
    for card in cards:
        fields = card.lower().split()
        if not fields[0].startswith("n.") or len(fields) < 6:
            continue
        if not MOS_MODEL.search(fields[5]):
            continue
        leaf = fields[0].split(".")[-1]
        devices[instance_name(fields[0], leaf)] = dict(zip("dgsb", fields[1:5]))
    return devices


def isolated_wells(cards):
    """Terminals of each isolbox, read from its two junction subcircuits.

    The kit's dpwdnw holds the diode dinner from the p-well (isosub) to the n-well, and dnwpsub holds
    douter from the substrate (bn) to the n-well.
    """
    wells = {}
    for card in cards:
        fields = card.lower().split()
        if not fields[0].startswith("d.") or len(fields) < 3:
            continue
        path = fields[0][2:].split(".")
        if len(path) < 3:
            continue
        parent, junction, diode = ".".join(path[:-2]), path[-2], path[-1]
        if junction == "xdpwdnw" and diode == "dinner":
            wells.setdefault(parent, {}).update(isosub=fields[1], nwell_p=fields[2])
        elif junction == "xdnwpsub" and diode == "douter":
            wells.setdefault(parent, {}).update(bn=fields[1], nwell_b=fields[2])
    for name, nets in wells.items():
        if set(nets) != {"isosub", "nwell_p", "bn", "nwell_b"}:
            raise StressError(f"isolbox {name}: only {sorted(nets)} found in the listing")
        if nets["nwell_p"] != nets["nwell_b"]:
            raise StressError(f"isolbox {name}: its two junctions name different n-wells")
    return {name: {"isosub": nets["isosub"], "nwell": nets["nwell_p"], "bn": nets["bn"]}
            for name, nets in wells.items()}


def read_raw(path):
    """Node voltages from an ngspice binary raw file of one real transient, by lower-case net name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:") and "real" not in line:
            raise StressError(f"{path}: data are not real ({line.strip()})")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise StressError(f"{path}: garbled variable line '{line.strip()}'")
            names.append((fields[1].lower(), fields[2].lower()))
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: garbled header")
    if points < 2:
        raise StressError(f"{path}: {points} points")

    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise StressError(f"{path}: {data.size} values for {count} variables x {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: values that are not finite")

    voltages = {}
    for index, (name, kind) in enumerate(names):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = data[:, index]
    return voltages


def node(voltages, net, where):
    if net in GROUND:
        return 0.0
    if net not in voltages:
        raise StressError(f"{where}: net {net} is not in the waveform file")
    return voltages[net]


def device_stress(devices, voltages):
    """Worst pair and its largest |V(a) - V(b)| over the run, for every device."""
    result = {}
    for name, nets in devices.items():
        waves = {terminal: node(voltages, net, name) for terminal, net in nets.items()}
        worst = (None, -1.0)
        for a, b in PAIRS:
            value = float(np.max(np.abs(np.asarray(waves[a] - waves[b]))))
            if value > worst[1]:
                worst = (a + b, value)
        result[name] = worst
    return result


def well_forward(wells, voltages):
    """Largest forward voltage of either junction of each isolbox (negative while reverse-biased)."""
    result = {}
    for name, nets in wells.items():
        nwell = node(voltages, nets["nwell"], name)
        forward = max(float(np.max(np.asarray(node(voltages, nets[side], name) - nwell)))
                      for side in ("isosub", "bn"))
        result[name] = forward
    return result


def resolve(path):
    path = Path(path)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", required=True)
    parser.add_argument("--listing", required=True)
    parser.add_argument("--limit", type=float, default=LIMIT_V)
    arguments = parser.parse_args(argv)

    try:
        listing = resolve(arguments.listing)
        if not listing.is_file():
            raise StressError(f"{listing}: no such file")
        cards = listing_cards(listing.read_text(errors="replace"))
        devices = mos_devices(cards)
        if not devices:
            raise StressError(f"{listing}: no sg13_lv MOS device")
        wells = isolated_wells(cards)
        voltages = read_raw(resolve(arguments.raw))
        stress = device_stress(devices, voltages)
        forward = well_forward(wells, voltages)
    except (StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    over = sorted((item for item in stress.items() if item[1][1] > arguments.limit), key=lambda item: -item[1][1])
    for name, (pair, value) in over:
        print(f"over {arguments.limit:g} V: {name} {pair} {value:.3f} V")
    forward_biased = sorted((item for item in forward.items() if item[1] > FORWARD_TOLERANCE_V), key=lambda item: -item[1])
    for name, value in forward_biased:
        print(f"forward-biased isolbox: {name} {value:.3f} V")

    worst_name = max(stress, key=lambda name: stress[name][1])
    print(f"checked {len(stress)} MOS devices and {len(forward)} isolated wells; worst {worst_name} "
          f"{stress[worst_name][0]} {stress[worst_name][1]:.3f} V")
    if forward:
        worst_well = max(forward, key=forward.get)
        print(f"least reverse bias of an isolated junction: {worst_well} {-forward[worst_well]:.3f} V")
    print(f"vmax_v = {stress[worst_name][1]:.4f}")
    print(f"devices_over = {len(over)}")
    print(f"iso_forward = {len(forward_biased)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
