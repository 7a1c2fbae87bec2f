import math
import pathlib

import numpy as np
import pytest

import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.2
VTH = 0.6


# wrdata files
def test_read_wrdata_columns():
    columns = measure.read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(out)"])
    assert list(columns) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert columns["time"].size == 73
    assert columns["time"][0] == 0.0
    assert columns["time"][-1] == pytest.approx(4e-9)

    # one time constant after the step at 1 ns
    assert measure.sample(columns["time"], columns["v(out)"], 2.0005e-9) == pytest.approx(
        1 - math.exp(-1), rel=0.01
    )
    # the source delivers current, so ngspice reports it negative
    assert columns["i(vin)"][-1] < -1e-5


def test_read_wrdata_missing_name():
    with pytest.raises(ValueError, match="v\\(nosuch\\)"):
        measure.read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(nosuch)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc.txt", "time")


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_absent.txt",
        "wrdata_empty.txt",
        "wrdata_no_header.txt",
        "wrdata_header_only.txt",
        "wrdata_ragged.txt",
        "wrdata_text_field.txt",
        "wrdata_nan.txt",
    ],
)
def test_read_wrdata_garbled(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


# sampling
def test_sample_interpolates():
    t = [0.0, 1.0, 3.0]
    y = [0.0, 2.0, -2.0]
    assert measure.sample(t, y, 0.5) == pytest.approx(1.0)
    assert list(measure.sample(t, y, [2.0, 3.0, 0.0])) == pytest.approx([0.0, -2.0, 0.0])


@pytest.mark.parametrize(
    "t, y, times",
    [
        ([0.0, 1.0], [0.0, 1.0], 1.5),
        ([0.0, 1.0], [0.0, 1.0], [-0.1, 0.5]),
        ([0.0, 1.0], [0.0], 0.5),
        ([1.0, 0.0], [0.0, 1.0], 0.5),
        ([0.0, 1.0], [0.0, np.nan], 0.5),
        ([0.0, 1.0], [0.0, 1.0], []),
        ([], [], 0.0),
    ],
)
def test_sample_rejects(t, y, times):
    with pytest.raises(ValueError):
        measure.sample(t, y, times)


# digitising
def logic_waves(rows, rise=0.1):
    """Seven logic waveforms, each row of bits held from n + rise to n + 1."""
    t = [0.0]
    waves = [[VDD * rows[0][bit]] for bit in range(7)]
    for index, row in enumerate(rows):
        t += [index + rise, index + 1.0]
        for bit in range(7):
            waves[bit] += [VDD * row[bit]] * 2
    return np.array(t), [np.array(wave) for wave in waves]


def test_words_known_pattern():
    rows = [
        [0, 0, 0, 0, 0, 0, 0],
        [1, 0, 0, 0, 0, 0, 0],
        [1, 1, 1, 0, 0, 0, 0],
        [1, 1, 1, 1, 1, 1, 1],
        [0, 1, 0, 0, 0, 0, 0],
    ]
    t, waves = logic_waves(rows)
    result = measure.words(t, waves, [0.5, 1.5, 2.5, 3.5, 4.5], VTH)
    assert list(result) == [0b0000000, 0b0000001, 0b0000111, 0b1111111, 0b0000010]


def test_words_undecided_names_instant_and_bit():
    t = np.array([0.0, 1.0, 2.0])
    waves = [np.zeros(3) for _ in range(7)]
    waves[4] = np.array([0.0, VDD, 0.0])
    # D4 passes mid-rail at 0.5 on its way up
    assert list(measure.words(t, waves, [1.0], VTH)) == [0b0010000]
    with pytest.raises(ValueError, match="D4.*t=0.5"):
        measure.words(t, waves, [0.0, 0.5], VTH)


def test_words_band_edges():
    t = np.array([0.0, 1.0])
    waves = [np.zeros(2) for _ in range(7)]
    waves[0] = np.array([0.35, 0.85])
    assert list(measure.words(t, waves, [0.0, 1.0], VTH)) == [0, 1]


@pytest.mark.parametrize("count", [6, 8])
def test_words_wrong_count(count):
    t = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        measure.words(t, [np.zeros(2)] * count, [0.5], VTH)


def test_words_rejects_bad_vth_and_instant():
    t = np.array([0.0, 1.0])
    waves = [np.zeros(2)] * 7
    with pytest.raises(ValueError):
        measure.words(t, waves, [0.5], 0.0)
    with pytest.raises(ValueError):
        measure.words(t, waves, [2.0], VTH)


# thermometer codes
@pytest.mark.parametrize(
    "word, expected",
    [(0b0000000, True), (0b0000001, True), (0b0011111, True), (0b1111111, True),
     (0b0000010, False), (0b1000000, False), (0b1111110, False), (0b0010111, False)],
)
def test_is_thermometer(word, expected):
    assert measure.is_thermometer(word) is expected


def test_bubbles_counts_in_any_order():
    good = [0b0000000, 0b0000111, 0b1111111]
    bad = [0b0000101, 0b1000000]
    assert measure.bubbles(good + bad) == 2
    assert measure.bubbles(bad + good) == 2
    assert measure.bubbles(good) == 0


@pytest.mark.parametrize("word", [-1, 128, 1.0, True, "7", None])
def test_word_checks(word):
    with pytest.raises(ValueError):
        measure.is_thermometer(word)
    with pytest.raises(ValueError):
        measure.code(word)


def test_bubbles_rejects_empty_and_garbled():
    with pytest.raises(ValueError):
        measure.bubbles([])
    with pytest.raises(ValueError):
        measure.bubbles([0b0000001, 200])


def test_code_counts_ones():
    assert measure.code(0b0000000) == 0
    assert measure.code(0b0000111) == 3
    assert measure.code(0b1111111) == 7
    assert measure.code(0b1000001) == 2


def test_missing_codes():
    every = [(1 << count) - 1 for count in range(8)]
    assert measure.missing_codes(every) == 0
    assert measure.missing_codes(every[::-1]) == 0
    assert measure.missing_codes([0b0000000, 0b0000111, 0b0000111]) == 6
    assert measure.missing_codes([0b1111111]) == 7
    with pytest.raises(ValueError):
        measure.missing_codes([])
    with pytest.raises(ValueError):
        measure.missing_codes([0b0000001, -3])


# ideal quantizer
def test_ideal_codes_thresholds():
    vdiff = [-0.2, -0.151, -0.149, -0.051, -0.001, 0.001, 0.049, 0.051, 0.149, 0.151, 0.2]
    assert list(measure.ideal_codes(vdiff)) == [0, 0, 1, 2, 3, 4, 4, 5, 6, 7, 7]


def test_ideal_codes_other_lsb():
    assert list(measure.ideal_codes([-0.06, 0.03, 0.08], lsb=0.025)) == [1, 5, 7]


@pytest.mark.parametrize(
    "vdiff, lsb", [([150.0], 0.05), ([np.nan], 0.05), ([], 0.05), ([0.1], 0.0), ([0.1], -0.05),
                   ([[0.1]], 0.05)]
)
def test_ideal_codes_rejects(vdiff, lsb):
    with pytest.raises(ValueError):
        measure.ideal_codes(vdiff, lsb=lsb)


def test_max_code_error_both_orders():
    ideal = [0, 1, 2, 3, 4]
    assert measure.max_code_error([0, 1, 2, 3, 4], ideal) == 0
    assert measure.max_code_error([0, 2, 2, 3, 1], ideal) == 3
    assert measure.max_code_error([1, 2, 2, 3, 4][::-1], ideal[::-1]) == 1
    assert measure.max_code_error([3, 1, 2, 3, 4], ideal) == 3
    assert measure.max_code_error([3, 1, 2, 3, 4][::-1], ideal[::-1]) == 3
    assert measure.max_code_error(np.array([7, 0]), np.array([0, 7])) == 7


@pytest.mark.parametrize(
    "codes, ideal",
    [([1, 2], [1]), ([], []), ([8], [0]), ([-1], [0]), ([1.5], [1]), ([np.nan], [1]),
     ([True], [1])],
)
def test_max_code_error_rejects(codes, ideal):
    with pytest.raises(ValueError):
        measure.max_code_error(codes, ideal)


# threshold search
def test_bisect_finds_threshold():
    calls = []

    def decide(level):
        calls.append(level)
        return level > 0.0123

    found = measure.bisect(decide, -0.1, 0.1, 20)
    assert found == pytest.approx(0.0123, abs=0.2 / 2**20)
    assert len(calls) == 20


def test_bisect_negative_threshold():
    found = measure.bisect(lambda level: level > -0.0377, -0.1, 0.1, 16)
    assert found == pytest.approx(-0.0377, abs=0.2 / 2**16)


def test_bisect_bracket_check():
    calls = []

    def decide(level):
        calls.append(level)
        return level > 0.5

    measure.bisect(decide, 0.0, 1.0, 4, check_bracket=True)
    assert len(calls) == 6
    with pytest.raises(ValueError, match="lo"):
        measure.bisect(decide, 0.6, 1.0, 4, check_bracket=True)
    with pytest.raises(ValueError, match="hi"):
        measure.bisect(decide, 0.0, 0.4, 4, check_bracket=True)


@pytest.mark.parametrize(
    "decide, lo, hi, steps",
    [
        (lambda level: level > 0, 1.0, -1.0, 4),
        (lambda level: level > 0, 0.0, 0.0, 4),
        (lambda level: level > 0, -1.0, 1.0, 0),
        (lambda level: level > 0, -1.0, 1.0, 2.5),
        (lambda level: level > 0, -1.0, np.inf, 4),
        (lambda level: 1, -1.0, 1.0, 4),
        (lambda level: None, -1.0, 1.0, 4),
    ],
)
def test_bisect_rejects(decide, lo, hi, steps):
    with pytest.raises(ValueError):
        measure.bisect(decide, lo, hi, steps)


def test_bisect_many_parallel():
    thresholds = np.array([-0.147, -0.052, 0.0, 0.0513, 0.149])
    calls = []

    def decide_vector(levels):
        calls.append(levels)
        return [level > threshold for level, threshold in zip(levels, thresholds)]

    found = measure.bisect_many(decide_vector, -0.2, 0.2, 18, count=5)
    assert np.allclose(found, thresholds, atol=0.4 / 2**18)
    assert len(calls) == 18

    # per-threshold brackets, given in both orders
    lo = list(thresholds - 0.01)
    hi = list(thresholds + 0.03)
    assert np.allclose(measure.bisect_many(decide_vector, lo, hi, 12), thresholds, atol=1e-5)
    reversed_thresholds = thresholds[::-1].copy()

    def decide_reversed(levels):
        return [level > threshold for level, threshold in zip(levels, reversed_thresholds)]

    assert np.allclose(
        measure.bisect_many(decide_reversed, lo[::-1], hi[::-1], 12), reversed_thresholds, atol=1e-5
    )


def test_bisect_many_bracket_check():
    thresholds = [0.1, 0.2]

    def decide_vector(levels):
        return [level > threshold for level, threshold in zip(levels, thresholds)]

    assert np.allclose(
        measure.bisect_many(decide_vector, [0.0, 0.0], [0.3, 0.3], 16, check_bracket=True),
        thresholds,
        atol=1e-5,
    )
    with pytest.raises(ValueError, match="\\[1\\]"):
        measure.bisect_many(decide_vector, [0.0, 0.0], [0.3, 0.15], 4, check_bracket=True)
    with pytest.raises(ValueError, match="\\[0\\]"):
        measure.bisect_many(decide_vector, [0.15, 0.0], [0.3, 0.3], 4, check_bracket=True)


@pytest.mark.parametrize(
    "decide_vector, lo, hi, count",
    [
        (lambda levels: [True] * len(levels), 0.0, 1.0, None),
        (lambda levels: [True] * len(levels), [0.0, 0.0], [1.0, 1.0, 1.0], None),
        (lambda levels: [True] * len(levels), [0.0, 0.0], 1.0, 3),
        (lambda levels: [True], [0.0, 0.0], [1.0, 1.0], None),
        (lambda levels: [1, 0], [0.0, 0.0], [1.0, 1.0], None),
        (lambda levels: [True, False], [0.0, 2.0], [1.0, 1.0], None),
    ],
)
def test_bisect_many_rejects(decide_vector, lo, hi, count):
    with pytest.raises(ValueError):
        measure.bisect_many(decide_vector, lo, hi, 8, count=count)


# step response
TAU = 1e-9


def rc_step(rising=True, delay=2e-9, stop=20e-9, points=20001):
    t = np.linspace(0.0, stop, points)
    y = np.where(t < delay, 0.0, 1.0 - np.exp(-(t - delay) / TAU))
    if not rising:
        y = 1.2 - 0.8 * y
    return t, y


def test_rise_time_rc():
    t, y = rc_step()
    assert measure.rise_time(t, y, 1e-9, 20e-9) == pytest.approx(TAU * math.log(9), rel=0.01)
    bandwidth = measure.bandwidth_from_step(t, y, 1e-9, 20e-9)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * TAU), rel=0.01)


def test_rise_time_falling():
    t, y = rc_step(rising=False)
    assert measure.rise_time(t, y, 1e-9, 20e-9) == pytest.approx(TAU * math.log(9), rel=0.01)
    assert measure.bandwidth_from_step(t, y, 1e-9, 20e-9) == pytest.approx(
        1 / (2 * math.pi * TAU), rel=0.01
    )


def test_rise_time_faster_edge_gives_wider_bandwidth():
    t, slow = rc_step()
    fast = np.where(t < 2e-9, 0.0, 1.0 - np.exp(-(t - 2e-9) / (TAU / 3)))
    assert measure.bandwidth_from_step(t, fast, 1e-9, 20e-9) == pytest.approx(
        3 * measure.bandwidth_from_step(t, slow, 1e-9, 20e-9), rel=0.01
    )


def test_rise_time_with_ringing_uses_first_ninety_percent():
    t = np.linspace(0.0, 10.0, 100001)
    y = np.where(t < 1.0, 0.0, np.clip((t - 1.0) / 1.0, 0.0, None))
    y = np.where(t < 2.0, y, 1.0 + 0.5 * np.exp(-(t - 2.0)) * np.sin(4 * (t - 2.0)))
    assert measure.rise_time(t, y, 0.0, 10.0) == pytest.approx(0.8, rel=1e-3)


def test_rise_time_no_step():
    t = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(ValueError, match="no step"):
        measure.rise_time(t, np.full(t.size, 0.7), 1e-9, 19e-9)

    # a pulse that returns to its base has no rise time either
    pulse = np.where((t > 5e-9) & (t < 10e-9), 1.0, 0.0)
    with pytest.raises(ValueError, match="no step"):
        measure.bandwidth_from_step(t, pulse, 1e-9, 19e-9)


@pytest.mark.parametrize(
    "t0, t1", [(5e-9, 1e-9), (1e-9, 1e-9), (-1e-9, 10e-9), (1e-9, 25e-9), (1e-9, 1.001e-9),
               (np.nan, 10e-9)]
)
def test_rise_time_wrong_window(t0, t1):
    t, y = rc_step()
    with pytest.raises(ValueError):
        measure.rise_time(t, y, t0, t1)
    with pytest.raises(ValueError):
        measure.bandwidth_from_step(t, y, t0, t1)


def test_rise_time_step_outside_window():
    t, y = rc_step()
    with pytest.raises(ValueError, match="no step"):
        measure.rise_time(t, y, 0.0, 1.9e-9)


# settling
def test_settling_time_rc():
    t, y = rc_step(stop=30e-9, points=30001)
    # within 5 percent after ln(20) time constants
    assert measure.settling_time(t, y, 2e-9) == pytest.approx(TAU * math.log(20), rel=0.01)
    assert measure.settling_time(t, y, 2e-9, tol=0.01) == pytest.approx(
        TAU * math.log(100), rel=0.01
    )


def test_settling_time_falling():
    t, y = rc_step(rising=False, stop=30e-9, points=30001)
    assert measure.settling_time(t, y, 2e-9) == pytest.approx(TAU * math.log(20), rel=0.01)


def test_settling_time_late_excursion():
    t = np.linspace(0.0, 10.0, 10001)
    y = np.where(t < 1.0, 0.0, 1.0)
    early = measure.settling_time(t, y, 0.5)
    assert early == pytest.approx(0.5, abs=2e-3)

    # a glitch at 6 moves the settling point past it
    glitch = y.copy()
    glitch[(t > 5.9) & (t < 6.0)] = 0.8
    assert measure.settling_time(t, glitch, 0.5) == pytest.approx(5.5, abs=2e-3)


def test_settling_time_never_settles():
    t = np.linspace(0.0, 10.0, 10001)
    y = np.where(t < 1.0, 0.0, 1.0)
    y[-1] = 1.5
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(t, y, 0.5)


def test_settling_time_record_too_short():
    t = np.linspace(0.0, 10e-9, 10001)
    y = np.where(t < 9.5e-9, 0.0, 1.0)
    with pytest.raises(ValueError, match="10 percent"):
        measure.settling_time(t, y, 0.0)
    assert measure.settling_time(t, y, 9e-9) == pytest.approx(0.5e-9, rel=0.01)


@pytest.mark.parametrize(
    "t_start, tol", [(-1.0, 0.05), (10.0, 0.05), (0.5, 0.0), (0.5, 1.0), (0.5, np.nan)]
)
def test_settling_time_rejects(t_start, tol):
    t = np.linspace(0.0, 10.0, 1001)
    y = np.where(t < 1.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, y, t_start, tol=tol)


def test_settling_time_no_step():
    t = np.linspace(0.0, 10.0, 1001)
    with pytest.raises(ValueError, match="no step"):
        measure.settling_time(t, np.ones(t.size), 0.5)
