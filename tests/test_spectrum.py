import math

import numpy as np
import pytest

import spectrum

CASES = "tests/cases"


def test_tone_with_third_harmonic_has_known_sndr():
    samples, cycles = 4096, 1967
    index = np.arange(samples)
    tone = np.sin(2 * math.pi * cycles * index / samples)
    third = 0.1 * np.sin(2 * math.pi * 3 * cycles * index / samples)
    # the third harmonic aliases to a bin of its own, 20 dB under the tone
    assert spectrum.sndr_db(tone + third, cycles) == pytest.approx(20.0, abs=1e-6)
    assert spectrum.sndr_db(tone + 0.5 * third, cycles) == pytest.approx(26.0206, abs=1e-3)


def test_tone_with_white_noise():
    samples, cycles = 8192, 1001
    rng = np.random.default_rng(7)
    values = np.sin(2 * math.pi * cycles * np.arange(samples) / samples) + rng.normal(0, 0.01, samples)
    # 0.5 / 1e-4 is 37.0 dB
    assert spectrum.sndr_db(values, cycles) == pytest.approx(36.99, abs=0.2)


def test_ideal_three_bit_quantizer_near_full_scale():
    samples, rate = 4096, 250e6
    frequency = spectrum.coherent_frequency(samples, rate, 120e6)
    cycles = spectrum.coherent_cycles(samples, rate, frequency)
    amplitude = spectrum.FULL_SCALE * 10 ** (-1 / 20)
    codes = spectrum.ideal_codes(spectrum.sine(samples, rate, frequency, amplitude))
    assert set(codes) == set(range(8))
    # 6.02 N + 1.76 is 19.8 dB; a coarse quantizer near full scale does not follow it to the tenth
    assert 19.0 < spectrum.sndr_db(codes, cycles) < 20.5


def test_one_bit_quantizer_is_a_square_wave():
    samples, cycles = 4096, 1967
    values = spectrum.sine(samples, 1.0, cycles / samples, 1.0)
    codes = spectrum.ideal_codes(values, lsb=1.0, slices=1)
    # a square wave keeps 8 / pi^2 of its power in the fundamental
    expected = 10 * math.log10((8 / math.pi ** 2) / (1 - 8 / math.pi ** 2))
    assert spectrum.sndr_db(codes, cycles) == pytest.approx(expected, abs=0.05)


def test_ideal_codes_edges():
    lsb = spectrum.measure.LSB
    assert list(spectrum.ideal_codes([-0.2, -0.151, -0.149, -0.001, 0.001, 0.149, 0.151, 0.2])) == \
        [0, 0, 1, 3, 4, 6, 7, 7]
    assert list(spectrum.ideal_codes([3.5 * lsb, -3.5 * lsb])) == [7, 0]


def test_coherent_frequency_is_prime_to_the_length():
    frequency = spectrum.coherent_frequency(4096, 250e6, 120e6)
    assert frequency == pytest.approx(1967 / 4096 * 250e6)
    assert spectrum.coherent_cycles(4096, 250e6, frequency) == 1967


def test_record_that_is_not_coherent_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_cycles(4096, 250e6, 120e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_cycles(4096, 250e6, 1968 / 4096 * 250e6)


def test_record_without_noise_or_tone_fails():
    index = np.arange(1024)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.sin(2 * math.pi * 31 * index / 1024), 31)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(1024), 31)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(1024, np.nan), 31)


def test_read_record():
    codes = spectrum.read_record(f"{CASES}/record_good.txt", 4)
    assert list(codes) == [3, 7, 0, 4]


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_gap.txt", "record_range.txt", "record_short.txt"])
def test_bad_record_fails(name):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(f"{CASES}/{name}", 4)


def test_missing_record_fails():
    with pytest.raises(OSError):
        spectrum.read_record(f"{CASES}/no_such_record.txt", 4)
