#!/usr/bin/env python3
"""Whole-converter figures from a bench's codes.txt: missing codes, bubbles and code error."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

OUTPUTS = [f"v(d{k})" for k in range(7)]
SIGNALS = ["v(clk)", "v(vinps)", "v(vinns)"] + OUTPUTS

# D is read late in the period, after the decision and before the next one starts
READ_FRACTION = 0.95

# the converter decks give four warm-up clocks (nwarm) before the samples that count
WARMUP_EDGES = 4


def rising_edges(t, clock):
    """Times where the clock rises through its mid level, interpolated."""
    if clock.max() - clock.min() < 0.1:
        raise ValueError("clock does not toggle")
    mid = 0.5 * (clock.max() + clock.min())
    below = clock[:-1] < mid
    above = clock[1:] >= mid
    index = np.nonzero(below & above)[0]
    if len(index) < 3:
        raise ValueError(f"only {len(index)} clock edges")
    fraction = (mid - clock[index]) / (clock[index + 1] - clock[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def conversions(data, skip):
    """Pairs of (source difference at each sampling edge, output word of that sample)."""
    t = data["time"]
    edges = rising_edges(t, data["v(clk)"])
    period = float(np.median(np.diff(edges)))
    edges = edges[skip:]
    edges = edges[edges + READ_FRACTION * period <= t[-1]]
    if len(edges) == 0:
        raise ValueError(f"no sampling edge after skipping {skip}")
    level = 0.5 * max(float(np.max(data[name])) for name in OUTPUTS)
    if level < 0.2:
        raise ValueError("outputs never rise")
    words = measure.words(t, [data[name] for name in OUTPUTS], edges + READ_FRACTION * period, level)
    source = measure.sample(t, data["v(vinps)"] - data["v(vinns)"], edges)
    return source, np.asarray(words)


def serial_word(t, clock, done, serial, bits=35):
    """Bits shifted out on SDO: bit i is read just before the i-th clock edge after DONE rises."""
    edges = rising_edges(t, clock)
    period = float(np.median(np.diff(edges)))
    level = 0.5 * float(np.max(done))
    if level < 0.2:
        raise ValueError("DONE never rises")
    rise, _ = measure.first_crossing(t, done, level)
    after = edges[edges > rise]
    if len(after) < bits:
        raise ValueError(f"only {len(after)} clock edges after DONE, {bits} bits expected")
    instants = after[:bits] - 0.05 * period
    levels = measure.sample(t, serial, instants)
    undecided = np.flatnonzero(np.abs(levels - level) < 0.4 * level)
    if undecided.size:
        raise ValueError(f"SDO is undecided at t={instants[undecided[0]]:.6g} s")
    return [int(value > level) for value in levels]


def slice_codes(bits):
    """Trim code of each slice from the 35-bit word, slice 1 first and LSB first."""
    if len(bits) != 35 or any(bit not in (0, 1) for bit in bits):
        raise ValueError("a trim word has 35 bits of 0 or 1")
    return [sum(bits[5 * index + bit] << bit for bit in range(5)) for index in range(7)]


def judge(mode, source, words):
    """Figures of a run from its sampled source and output words."""
    codes = np.array([measure.code(word) for word in words])
    result = {"bubbles": measure.bubbles(words)}
    if mode == "ramp":
        result["missing_codes"] = measure.missing_codes(words)
    elif mode == "sine":
        result["max_code_error_lsb"] = measure.max_code_error(codes, measure.ideal_codes(source))
    else:
        raise ValueError(f"unknown mode {mode}")
    return result


def figures(mode, data, skip):
    """Figures of a run, and the output words they were taken from."""
    source, words = conversions(data, skip)
    return judge(mode, source, words), words


def against_ideal(source, words):
    """Ideal 3-bit code of each sampled source, and how many output codes differ from it."""
    ideal = measure.ideal_codes(source)
    if len(ideal) != len(words):
        raise ValueError(f"{len(ideal)} samples of the source against {len(words)} output words")
    output = np.array([measure.code(word) for word in words])
    return ideal, int(np.count_nonzero(output != ideal))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["ramp", "sine"])
    parser.add_argument("--skip", type=int, default=WARMUP_EDGES, help="warm-up clock edges left out")
    parser.add_argument("--file", help="wrdata file (default: codes.txt in $SIGNOFF_DIR or here)")
    args = parser.parse_args(argv)
    path = Path(args.file or "codes.txt")
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    data = measure.read_wrdata(path, SIGNALS)
    source, words = conversions(data, args.skip)
    result = judge(args.mode, source, words)
    ideal, differing = against_ideal(source, words)

    # codes and ideal line up column for column, one digit each
    print("thermometer D6..D0 " + " ".join(format(int(word), "07b") for word in words))
    print("codes " + " ".join(str(measure.code(word)) for word in words))
    print("ideal " + " ".join(str(int(value)) for value in ideal))
    print(f"codes differing from ideal: {differing} of {len(words)}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
