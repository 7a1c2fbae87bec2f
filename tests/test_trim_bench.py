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


SCHEMATIC_SLICE = """.subckt slice VDDA VSSA INP INN REFP REFN TEST EQ LCK IBN IUN T0 T1 T2 T3 T4 D
xmux VDDA VSSA INP INN REFP REFN TEST GP GN tgmux
xpre VDDA VSSA GP GN REFP REFN EQ OUTP OUTN IBN preamp
.ends slice
"""

EXTRACTED_SLICE = """* slice, extracted
.subckt slice VDDA VSSA INP INN REFP REFN TEST EQ LCK IBN IUN T0 T1 T2 T3 T4 D
X16 outp REFP xpre_ta VSSA sg13_lv_nmos w=6e-06 l=0.5u ng=2
X2 gn TEST INN VDDA sg13_lv_pmos w=1.6e-05 l=0.13u ng=4
X27 xpre_tb REFN outn VSSA sg13_lv_nmos w=6e-06 l=0.5u ng=2
X38 gp TEST REFP VSSA sg13_lv_nmos w=1e-06 l=0.13u
X52 outp gn xpre_tb VSSA sg13_lv_nmos w=6e-06 l=0.5u ng=2
X111 outn gp xpre_ta VSSA sg13_lv_nmos w=6e-06 l=0.5u ng=2
C1 outp VSSA 1f
.ends
"""


def test_matched_devices_schematic():
    names = trim_bench.matched_devices(SCHEMATIC_SLICE, slices=[1, 7])
    assert names[:4] == [f"xmacro.xadc.xs1.xpre.{name}" for name in ("xma1", "xma2", "xmb1", "xmb2")]
    assert names[4] == "xmacro.xadc.xs7.xpre.xma1"
    assert names[-2:] == trim_bench.REPLICA


def test_matched_devices_extracted_takes_the_four_pair_devices():
    names = trim_bench.matched_devices(EXTRACTED_SLICE, slices=[3])
    # the mux device X38 has TEST on its gate, the PMOS X2 is no pair device
    assert names[:4] == ["xmacro.xadc.xs3.x16", "xmacro.xadc.xs3.x27", "xmacro.xadc.xs3.x52", "xmacro.xadc.xs3.x111"]


def test_matched_devices_fails_without_slice_or_pairs():
    with pytest.raises(BenchError):
        trim_bench.matched_devices("* nothing\n.subckt other A B\n.ends\n")
    broken = EXTRACTED_SLICE.replace("X111 outn gp", "X111 outn TEST")
    with pytest.raises(BenchError):
        trim_bench.matched_devices(broken)


# figures at the pessimistic edge of their bins
def bisected(offsets_mv, window, centers=None):
    session = FakeSession(np.asarray(offsets_mv) * 1e-3)
    if centers is not None:
        session.thresholds = np.asarray(centers) + np.asarray(offsets_mv) * 1e-3
    return trim_bench.thresholds(session, window, [0] * 35, "case", centers=centers)


def test_bin_widths():
    assert trim_bench.bin_mv(trim_bench.AFTER) == pytest.approx(1.0)
    assert trim_bench.bin_mv(trim_bench.BEFORE) == pytest.approx(0.625)
    assert trim_bench.bin_mv(trim_bench.LOWEST) == pytest.approx(1.71875)
    assert trim_bench.resolutions() == pytest.approx(
        {"offset_before_mv": 0.625, "reach_mv": 2.34375, "threshold_error_mv": 1.0})


@pytest.mark.parametrize("worst_slice", [0, 6])
@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_error_is_the_far_edge(worst_slice, sign):
    # a true 12.9 mV sits in the 12 to 13 mV bin, whose centre would read 12.5 mV
    after = [1.2, -0.4, 2.2, 0.1, -3.3, 0.7, 2.6]
    after[worst_slice] = sign * 12.9
    quiet = [0.2] * 7
    for trimmed in ([after, quiet], [quiet, after]):
        found = [bisected(offsets, trim_bench.AFTER) for offsets in trimmed]
        figures = trim_bench.pessimistic_figures(IDEALS, IDEALS - 0.06, IDEALS + 0.06, found)
        assert figures["threshold_error_mv"] == pytest.approx(13.0)


@pytest.mark.parametrize("worst_slice", [1, 5])
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_before_is_the_larger_magnitude(worst_slice, sign):
    offsets = [0.5, -2.0, 3.0, 0.0, -1.0, 2.2, 1.1]
    offsets[worst_slice] = sign * 17.3
    before = bisected(offsets, trim_bench.BEFORE)
    figures = trim_bench.pessimistic_figures(before, IDEALS - 0.06, IDEALS + 0.06, [IDEALS])
    # 17.3 mV lies in the 16.875 to 17.5 mV bin
    assert figures["offset_before_mv"] == pytest.approx(17.5)


def test_reach_is_the_edge_nearer_zero():
    before = IDEALS + np.array([0.3125, -0.3125, 0.9375, 0.3125, -0.9375, 0.3125, -0.3125]) * 1e-3
    lowest = before - 60e-3
    highest = before + 58e-3
    figures = trim_bench.pessimistic_figures(before, lowest, highest, [IDEALS])
    assert figures["reach_mv"] == pytest.approx(58.0 - 1.171875)
    assert figures["offset_before_mv"] == pytest.approx(0.9375 + 0.3125)
    assert figures["threshold_error_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("weak_slice", [0, 6])
def test_reach_bounds_the_true_reach(direction, weak_slice):
    offsets = np.array([2.0, -3.1, 0.4, 1.7, -0.6, 4.4, -2.9])
    up = np.full(7, 63.0)
    down = np.full(7, 61.0)
    (up if direction == "up" else down)[weak_slice] = 44.3
    before = bisected(offsets, trim_bench.BEFORE)
    lowest = bisected(offsets - down, trim_bench.LOWEST, IDEALS)
    highest = bisected(offsets + up, trim_bench.HIGHEST, IDEALS)
    reach = trim_bench.pessimistic_figures(before, lowest, highest, [IDEALS])["reach_mv"]
    assert 44.3 - trim_bench.resolutions()["reach_mv"] <= reach <= 44.3
