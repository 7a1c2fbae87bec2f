"""Checks the waveforms of tests/cases/dervish_cosim_check.sp (wrdata with a single time column)."""

import sys

VDDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 2e-9
LEVEL_START = 32e-9
LEVEL_LENGTH = 12e-9
LEVELS = 8
TEST_RISE = 140e-9
TEST_FALL = 520e-9
FUSE_CHANGE = 130e-9
CODES = [19, 9, 0, 31, 15, 5, 27]
DONE_EDGE = 52
WORD_BITS = 35
SETUP = 0.5e-9


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    if not rows or names[0] != "time" or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: no waveform table with a time column")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    needed = ["clk", "test", "done", "sdo"] + [f"d{k}" for k in range(7)]
    needed += [f"xdut.t{i}" for i in range(WORD_BITS)]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing vectors {' '.join(missing)}")
    return columns


class Waves:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def value(self, name, when):
        time = self.time
        low, high = 0, len(time) - 1
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"{when:.4g} s is outside the simulation")
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        values = self.columns[name]
        if span <= 0:
            return values[low]
        return values[low] + (values[high] - values[low]) * (when - time[low]) / span

    def logic(self, name, when):
        volts = self.value(name, when)
        if volts > 0.7 * VDDD:
            return 1
        if volts < 0.3 * VDDD:
            return 0
        return None

    def rising_edges(self, name):
        edges = []
        values = self.columns[name]
        middle = 0.5 * VDDD
        for index in range(1, len(values)):
            if values[index - 1] < middle <= values[index]:
                fraction = (middle - values[index - 1]) / (values[index] - values[index - 1])
                edges.append(self.time[index - 1] + fraction * (self.time[index] - self.time[index - 1]))
        return edges

    def word(self, when):
        bits = [self.logic(f"xdut.t{i}", when) for i in range(WORD_BITS)]
        if None in bits:
            return None
        return sum(bit << index for index, bit in enumerate(bits))


def main(path):
    waves = Waves(load(path))
    results = []

    def check(condition, what):
        results.append(condition)
        if not condition:
            print(f"FAIL: {what}")

    word = sum(code << (5 * slice) for slice, code in enumerate(CODES))
    mask = (1 << WORD_BITS) - 1

    # clock
    edges = waves.rising_edges("clk")
    check(len(edges) > 130, f"{len(edges)} clock edges")
    check(all(abs(b - a - PERIOD) < 5e-12 for a, b in zip(edges, edges[1:])), "clock period 4 ns")

    # mission mode, comparators follow the input
    for level in range(LEVELS):
        start = LEVEL_START + level * LEVEL_LENGTH
        latches = [edge for edge in edges if start + 0.1e-9 < edge < start + LEVEL_LENGTH - 0.1e-9]
        for edge in latches:
            decisions = [waves.logic(f"d{k}", edge + PERIOD - SETUP) for k in range(7)]
            expected = [1 if k < level else 0 for k in range(7)]
            check(decisions == expected,
                  f"level {level}: D0..D6 {decisions} after the edge at {edge * 1e9:.2f} ns, expected {expected}")

    # mission mode, TRIM follows the fuses
    check(waves.word(100e-9) == word, "TRIM equals the fuses at 100 ns")
    check(waves.word(FUSE_CHANGE + 5e-9) == (~word & mask), "TRIM follows the changed fuses")

    # search, edge n at edge_zero + n * PERIOD, value launched at edge n read before edge n + 1
    edge_zero = min(edge for edge in edges if edge > TEST_RISE)

    def before(edge_number):
        return edge_zero + edge_number * PERIOD - SETUP

    check(waves.word(before(1)) == (~word & mask), "TRIM still shows the fuses after edge 0")
    check(waves.word(before(2)) == 0, "TRIM shows the cleared search register after edge 1")
    check(waves.word(before(3)) == sum(16 << (5 * slice) for slice in range(7)), "code 16 after edge 2")
    check(all(waves.logic("done", before(n)) == 0 for n in range(1, DONE_EDGE + 1)), "DONE low up to edge 51")
    check(waves.logic("done", before(DONE_EDGE + 1)) == 1, "DONE high after edge 52")
    check(all(waves.logic("sdo", before(n)) == 0 for n in range(1, DONE_EDGE + 1)), "SDO low before edge 52")
    check(waves.word(before(DONE_EDGE + 1)) == word, "TRIM shows the searched codes after edge 52")

    captured = 0
    for bit in range(WORD_BITS):
        level = waves.logic("sdo", before(DONE_EDGE + 1 + bit))
        check(level in (0, 1), f"SDO bit {bit} is a valid level")
        captured |= (level or 0) << bit
    check(captured == word, f"SDO word {captured:#011x}, expected {word:#011x}")
    check(all(waves.logic("sdo", before(n)) == 0 for n in range(DONE_EDGE + WORD_BITS + 1, 92)),
          "SDO low after the word")
    check(waves.word(before(92)) == word and waves.logic("done", before(92)) == 1,
          "TRIM and DONE hold while TEST stays high")

    # back to mission mode
    check(waves.word(TEST_FALL + 2 * PERIOD + 2e-9) == (~word & mask), "TRIM returns to the fuses")
    check(waves.logic("done", TEST_FALL + 3 * PERIOD + 2e-9) == 0, "DONE low in mission mode")

    failed = results.count(False)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cosim_check.py WAVEFORM_FILE")
    sys.exit(main(sys.argv[1]))
