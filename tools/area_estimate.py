#!/usr/bin/env python3
"""Area estimate of the analog part of the macro, scaled from the drawn slice."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# drawn slice (layout/slice.py), um
SLICE_WIDTH = 97.34
SLICE_HEIGHT = 39.4

SLICE_LEAVES = ["tgmux", "preamp", "trimdac", "strongarm", "srlatch"]
OTHER_BLOCKS = [("th_switch", 2), ("clkgen", 1), ("ladder", 1), ("bias", 1), ("trimref", 1)]

SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}


def microns(text):
    match = re.fullmatch(r"([\d.]+)([un]?)", text)
    if not match:
        raise ValueError(f"cannot read the length {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def footprint(netlist):
    """Devices with their own spacing: each MOS finger with 0.5 um of diffusion and 1 um of space
    across, each cap_cmim with 0.6 um around it, each rppd with 0.5 um around it."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "sg13_lv_nmos" in words or "sg13_lv_pmos" in words:
            width, length, fingers = microns(values["w"]), microns(values["l"]), int(values.get("ng", "1"))
            total += (width / fingers + 1.0) * (fingers * (length + 0.5) + 0.5)
        elif "cap_cmim" in words:
            total += (microns(values["w"]) + 1.2) * (microns(values["l"]) + 1.2)
        elif "rppd" in words:
            total += (microns(values["w"]) + 1.0) * (microns(values["l"]) + 1.0)
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    args = parser.parse_args()

    folder = Path(args.netlists)
    missing = [cell for cell in SLICE_LEAVES + [name for name, _ in OTHER_BLOCKS]
               if not (folder / f"{cell}.spice").exists()]
    if missing:
        sys.exit(f"area_estimate: no netlist of {', '.join(missing)} in {folder} (make netlist)")

    slice_area = SLICE_WIDTH * SLICE_HEIGHT
    slice_devices = sum(footprint(folder / f"{cell}.spice") for cell in SLICE_LEAVES)
    factor = slice_area / slice_devices
    print(f"slice: {slice_area:.0f} um2 drawn, {slice_devices:.0f} um2 of devices, factor {factor:.2f}")

    total = 7 * slice_area
    print(f"seven slices: {total:.0f} um2")
    for name, copies in OTHER_BLOCKS:
        area = copies * factor * footprint(folder / f"{name}.spice")
        total += area
        print(f"{name} x{copies}: {area:.0f} um2")
    print(f"analog total: {total:.0f} um2")


if __name__ == "__main__":
    main()
