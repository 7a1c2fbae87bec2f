#!/usr/bin/env python3
"""Tester sequence of the testmode bench: the codes after each search step, DONE and the word on SDO."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import measure  # noqa: E402

SLICES = 7
BITS = 5
WORD = SLICES * BITS
TRIM = [f"v(xmacro.t{bit})" for bit in range(WORD)]
SIGNALS = ["time", "v(clk)", "v(test)", "v(done)", "v(sdo)"] + TRIM

# logic timing in CLK rising edges, edge 0 being the first that samples TEST high
SEARCH_START = 2
STEP_EDGES = 10
DONE_EDGE = SEARCH_START + BITS * STEP_EDGES

# a register is read just before the edge after the one that launched it, as SDO is
STROBE = 0.05


class SequenceError(ValueError):
    pass


def logic_level(wave, name):
    high = float(np.max(wave))
    if high < 0.2:
        raise SequenceError(f"{name} never rises")
    return 0.5 * high


def first_edge_after_test(edges, t, test):
    """Index of edge 0: the first rising edge of CLK after TEST rises."""
    rise, _ = measure.first_crossing(t, test, logic_level(test, "TEST"))
    period = float(np.median(np.diff(edges)))
    gaps = np.abs(edges - rise)
    if np.min(gaps) < 0.1 * period:
        raise SequenceError(f"TEST rises {np.min(gaps) * 1e12:.0f} ps from a clock edge, so edge 0 is not known")
    later = np.flatnonzero(edges > rise)
    if not later.size:
        raise SequenceError("no clock edge after TEST rises")
    return int(later[0]), rise


def read_trim(t, trim_waves, instant, level):
    """The 35 TRIM bits at one instant, TRIM[0] first."""
    bits = []
    for bit, wave in enumerate(trim_waves):
        value = measure.sample(t, wave, instant)
        if abs(value - level) < 0.4 * level:
            raise SequenceError(f"TRIM[{bit}] is undecided at t={instant:.6g} s ({value:.3g} V)")
        bits.append(int(value > level))
    return bits


def check_step(before, after, bit, step):
    """The step that decides this bit may change only that bit, and sets the next trial bit."""
    for index, (old, new) in enumerate(zip(before, after), start=1):
        below = (1 << bit) - 1
        trial = (1 << (bit - 1)) if bit else 0
        if (old >> (bit + 1)) != (new >> (bit + 1)) or new & below != trial:
            raise SequenceError(f"slice {index}: code {new} after step {step} cannot follow code {old}")


def sequence(data):
    """Edge 0, the TRIM codes through the search, DONE and the bits read on SDO."""
    t = data["time"]
    edges = codes.rising_edges(t, data["v(clk)"])
    period = float(np.median(np.diff(edges)))
    zero, test_rise = first_edge_after_test(edges, t, data["v(test)"])

    # DONE is counted from the last edge before it rises, as the tester counts from DONE
    done_level = logic_level(data["v(done)"], "DONE")
    if measure.sample(t, data["v(done)"], edges[zero]) > done_level:
        raise SequenceError("DONE is already high at edge 0")
    done_rise, _ = measure.first_crossing(t, data["v(done)"], done_level)
    done_index = int(np.searchsorted(edges, done_rise)) - 1
    if done_index < zero + DONE_EDGE - SEARCH_START:
        raise SequenceError(f"DONE rises after edge {done_index - zero}, before a search could end")
    if done_index + 1 >= len(edges):
        raise SequenceError("the run ends before the edge after DONE")

    # the search register from its start code to the last step, each read at the next edge
    trim_level = logic_level(np.concatenate([data[name] for name in TRIM]), "TRIM")
    trim_waves = [data[name] for name in TRIM]
    steps = []
    for step in range(BITS + 1):
        launch = done_index - (BITS - step) * STEP_EDGES
        bits = read_trim(t, trim_waves, edges[launch + 1] - STROBE * period, trim_level)
        steps.append({"step": step, "edge": launch - zero, "codes": codes.slice_codes(bits)})
    if steps[0]["codes"] != [1 << (BITS - 1)] * SLICES:
        raise SequenceError(f"the search starts from codes {steps[0]['codes']}, not 16 on every slice")
    for before, after in zip(steps, steps[1:]):
        check_step(before["codes"], after["codes"], BITS - after["step"], after["step"])

    bits = codes.serial_word(t, data["v(clk)"], data["v(done)"], data["v(sdo)"], bits=WORD)
    return {
        "period": period,
        "edge_zero": edges[zero],
        "test_rise": test_rise,
        "done_edge": done_index - zero,
        "done_rise": done_rise,
        "steps": steps,
        "sdo": bits,
        "sdo_codes": codes.slice_codes(bits),
    }


def report(result):
    """Lines for the log, and what disagrees."""
    zero = result["edge_zero"]
    done = result["done_edge"]
    lines = [
        f"CLK {1e-6 / result['period']:.1f} MHz, TEST rises at {result['test_rise'] * 1e9:.3f} ns, "
        f"edge 0 (the first to sample TEST high) at {zero * 1e9:.3f} ns",
        "",
        "search: TRIM of each slice after the edge that decides a bit, as code and bits 4..0",
        "step  bit  edge  " + "  ".join(f"slice {index:<3d}" for index in range(1, SLICES + 1)),
    ]
    for entry in result["steps"]:
        step = entry["step"]
        label = f"{'start' if step == 0 else step:<5}  {'-' if step == 0 else BITS - step:<3}  {entry['edge']:>4}"
        lines.append(label + "  " + "  ".join(f"{code:2d} {code:05b}" for code in entry["codes"]))
    lines += [
        "",
        f"DONE rises after edge {done}, at {result['done_rise'] * 1e9:.3f} ns "
        f"({(result['done_rise'] - zero) * 1e9:.3f} ns after edge 0)",
        "",
        f"SDO: fuse bit i read at edge {done + 1} + i, slice 1 first, LSB first",
    ]
    bits = result["sdo"]
    for index, code in enumerate(result["sdo_codes"]):
        first = BITS * index
        group = " ".join(str(bit) for bit in bits[first:first + BITS])
        lines.append(f"  slice {index + 1}: fuse bits {first:2d} to {first + BITS - 1:2d}, "
                     f"edges {done + 1 + first} to {done + first + BITS}: {group}  code {code}")
    word = sum(bit << index for index, bit in enumerate(bits))
    lines.append(f"sdo {''.join(str(bit) for bit in bits)} (word 0x{word:09x})")

    problems = []
    final = result["steps"][-1]["codes"]
    if result["sdo_codes"] != final:
        problems.append(f"SDO carries codes {result['sdo_codes']}, the search ended on {final}")
    if done != DONE_EDGE:
        problems.append(f"DONE rises after edge {done}, the logic's timing gives edge {DONE_EDGE}")

    lines.append("")
    lines += [f"trim_code_s{index} = {code}" for index, code in enumerate(result["sdo_codes"], start=1)]
    lines.append(f"done_edge = {done}")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of the bench, relative to $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = Path(args.file)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    data = measure.read_wrdata(path, SIGNALS)
    lines, problems = report(sequence(data))
    print("\n".join(line.rstrip() for line in lines))
    if problems:
        sys.exit("testmode_report: " + "; ".join(problems))


if __name__ == "__main__":
    main()
