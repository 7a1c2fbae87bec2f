#!/usr/bin/env python3
"""SNDR of a coherent single-tone record, and the ideal quantizer on the same record."""
import math

import numpy as np

import measure

# full-scale amplitude of the differential input
FULL_SCALE = 0.2
SLICES = 7


class SpectrumError(ValueError):
    pass


def coherent_cycles(samples, rate, frequency):
    """Whole input cycles in the record; the tone must fall on a bin, prime to the length."""
    if samples < 16:
        raise SpectrumError(f"a record of {samples} samples is too short")
    cycles = frequency * samples / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6 * max(1.0, cycles):
        raise SpectrumError(f"{frequency:.6g} Hz is not coherent: {cycles:.6f} cycles in {samples} samples")
    if not 0 < whole < samples / 2:
        raise SpectrumError(f"{whole} cycles lies outside the first Nyquist zone of {samples} samples")
    if math.gcd(whole, samples) != 1:
        raise SpectrumError(f"{whole} cycles and {samples} samples share a factor, so codes repeat")
    return whole


def coherent_frequency(samples, rate, target):
    """Frequency of the odd cycle count closest to the target that is prime to the length."""
    best = None
    for cycles in range(1, samples // 2):
        if math.gcd(cycles, samples) != 1:
            continue
        frequency = cycles * rate / samples
        if best is None or abs(frequency - target) < abs(best - target):
            best = frequency
    if best is None:
        raise SpectrumError(f"no coherent frequency in {samples} samples")
    return best


def sndr_db(values, cycles):
    """Tone power against everything else but DC, from a rectangular-window FFT."""
    values = measure.finite_array(values, "record", minimum=16)
    samples = values.size
    if not 0 < cycles < samples / 2:
        raise SpectrumError(f"tone bin {cycles} lies outside 1 to {samples // 2 - 1}")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    power[0] = 0.0
    if samples % 2 == 0:
        # the Nyquist bin appears once in a one-sided spectrum
        power[-1] /= 2.0
    signal = power[cycles]
    rest = np.sum(power) - signal
    if signal <= 0:
        raise SpectrumError("the record has no tone")
    if rest <= 0:
        raise SpectrumError("the record has no noise or distortion, so its SNDR is unbounded")
    return 10.0 * math.log10(signal / rest)


def ideal_codes(inputs, lsb=measure.LSB, slices=SLICES):
    """Ideal flash quantizer: code k for inputs between thresholds k-1 and k, thresholds at (k-4) LSB."""
    inputs = measure.finite_array(inputs, "input")
    thresholds = (np.arange(1, slices + 1) - (slices + 1) / 2) * lsb
    return np.sum(inputs[:, None] > thresholds[None, :], axis=1)


def sine(samples, rate, frequency, amplitude, phase=0.0):
    """Input difference at each sampling instant."""
    index = np.arange(samples)
    return amplitude * np.sin(2 * math.pi * frequency * index / rate + phase)


def read_record(path, samples):
    """Codes of a model record: lines 'index code', indices 0..samples-1 in order."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 or not all(word.lstrip("-").isdigit() for word in words):
                raise SpectrumError(f"{path}:{number}: cannot read {line.strip()!r}")
            index, code = int(words[0]), int(words[1])
            if index != len(codes):
                raise SpectrumError(f"{path}:{number}: sample {index} where {len(codes)} was expected")
            if not 0 <= code <= SLICES:
                raise SpectrumError(f"{path}:{number}: code {code} outside 0 to {SLICES}")
            codes.append(code)
    if len(codes) != samples:
        raise SpectrumError(f"{path} holds {len(codes)} samples, expected {samples}")
    return np.array(codes)
