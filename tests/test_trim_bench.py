import numpy as np
import pytest

import trim_bench
from trim_bench import BenchError, FIRST_EDGE, PERIOD

IDEALS = np.array([trim_bench.ideal(k) for k in range(1, 8)])


class FakeSession:
    """Seven ideal comparators behind the same stop/alter/resume calls as the bench session."""

    def __init__(self, offsets, code=None, inverted=()):
        self.thresholds = IDEALS + np.asarray(offsets)
        self.code = code
        self.inverted = set(inverted)
        self.now = FIRST_EDGE + 3 * PERIOD - 1.2e-9
        self.samples = {}
        self.sequence = []
        self.pending = None

    def edge(self, number):
        return FIRST_EDGE + number * PERIOD

    def next_edge(self):
        return round((self.now - FIRST_EDGE) / PERIOD)

    def set_input(self, difference):
        self.pending = difference

    def run_to(self, time):
        sampled = round((self.now + 1.2e-9 - FIRST_EDGE) / PERIOD)
        self.samples[sampled] = self.pending
        self.sequence.append(self.pending)
        self.now = time

    def bits(self, names, instants):
        rows = []
        for instant in instants:
            level = self.samples[round((instant - 2.7e-9 - FIRST_EDGE) / PERIOD)]
            row = []
            for name in names:
                slice_index = int(name[1:])
                decision = level > self.thresholds[slice_index]
                row.append(int(decision != (slice_index in self.inverted)))
            rows.append(row)
        return rows

    def check_code(self, instants, expected, what):
        if self.code is not None and list(expected) != self.code:
            raise BenchError(f"{what}: wrong code")


def test_unequal_thresholds_found_within_resolution():
    offsets = np.array([3.0, -7.0, 1.5, 0.0, -2.0, 8.0, -8.5]) * 1e-3
    found = trim_bench.thresholds(FakeSession(offsets), trim_bench.AFTER, [0] * 35, "case")
    resolution = (trim_bench.AFTER[1] - trim_bench.AFTER[0]) * 1e-3 / 2 ** trim_bench.AFTER[2]
    assert np.all(np.abs(found - (IDEALS + offsets)) <= resolution / 2 + 1e-12)


def test_reversed_offsets_give_reversed_results():
    offsets = np.array([3.0, -7.0, 1.5, 0.0, -2.0, 8.0, -9.0]) * 1e-3
    forward = trim_bench.thresholds(FakeSession(offsets), trim_bench.BEFORE, [0] * 35, "case") - IDEALS
    backward = trim_bench.thresholds(FakeSession(offsets[::-1]), trim_bench.BEFORE, [0] * 35, "case") - IDEALS
    assert forward == pytest.approx(backward[::-1], abs=1e-9)
    assert forward[1] < 0 < forward[5]


def test_threshold_in_outermost_bin_fails():
    offsets = np.zeros(7)
    low, high, steps = trim_bench.AFTER
    offsets[6] = (low + (high - low) / 2 ** (steps + 1)) * 1e-3
    with pytest.raises(BenchError):
        trim_bench.thresholds(FakeSession(offsets), trim_bench.AFTER, [0] * 35, "case")


def test_threshold_outside_window_fails():
    offsets = np.zeros(7)
    offsets[2] = (trim_bench.AFTER[1] + 5) * 1e-3
    with pytest.raises(BenchError):
        trim_bench.thresholds(FakeSession(offsets), trim_bench.AFTER, [0] * 35, "case")


def test_inverted_decision_fails():
    with pytest.raises(BenchError):
        trim_bench.thresholds(FakeSession(np.zeros(7), inverted=[4]), trim_bench.AFTER, [0] * 35, "case")


def test_code_other_than_expected_fails():
    session = FakeSession(np.zeros(7), code=[1] + [0] * 34)
    with pytest.raises(BenchError):
        trim_bench.thresholds(session, trim_bench.AFTER, [0] * 35, "case")


def test_code_bits_round_trip():
    codes_in = [0, 31, 16, 15, 1, 30, 7]
    import codes

    assert codes.slice_codes(trim_bench.code_bits(codes_in)) == codes_in


def test_slice_order_alternates():
    assert trim_bench.slice_order(0) == [0, 1, 2, 3, 4, 5, 6]
    assert trim_bench.slice_order(1) == [6, 5, 4, 3, 2, 1, 0]
    assert trim_bench.slice_order(2) == trim_bench.slice_order(0)


def test_no_large_step_between_samples():
    # In slice order every round would start 300 mV below where the last one ended.
    session = FakeSession(np.zeros(7))
    trim_bench.thresholds(session, trim_bench.BEFORE, [0] * 35, "case")
    steps = np.abs(np.diff(session.sequence))
    assert steps.max() < 0.1
    assert len(session.sequence) == 7 * trim_bench.BEFORE[2]
