import math

import numpy as np


def coherent(samples, cycles, rate, amplitude, phase=0.0, start=0.0):
    """Instants (s), values (V) and slopes (V/s) of a tone of cycles whole periods in samples."""
    if samples < 4 or cycles < 1 or 2 * cycles >= samples:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a tone below Nyquist")
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples repeat within the record")
    frequency = cycles * rate / samples
    instants = start + np.arange(samples) / rate
    angle = 2 * np.pi * frequency * instants + phase
    return instants, amplitude * np.sin(angle), amplitude * 2 * np.pi * frequency * np.cos(angle)


def sndr_db(codes, cycles):
    """Signal over noise and distortion of a coherent record, from its DFT without a window.

    The signal is the power in the tone's bin, the rest is every other bin except DC.
    """
    codes = np.asarray(codes, dtype=float)
    samples = codes.size
    if codes.ndim != 1 or samples < 4:
        raise ValueError("a record is a row of at least four codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a record holds a value that is not finite")
    if cycles < 1 or 2 * cycles >= samples or math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent tone")
    power = np.abs(np.fft.fft(codes)) ** 2
    signal = power[cycles] + power[samples - cycles]
    rest = power.sum() - power[0] - signal
    if signal <= 0:
        raise ValueError("the record holds no tone")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def enob(sndr):
    """Effective number of bits of a full-scale sine."""
    return (sndr - 1.76) / 6.02


def sine_histogram(codes, bits):
    """Transition levels, DNL and INL (LSB) from the code histogram of an overdriven sine.

    As in IEEE Std 1241, section 4.1.6: transition k lies at -cos(pi H[k-1] / S), with H the
    cumulative histogram and S the number of samples. DNL is each inner code's width over
    the mean inner width, less one, and INL each transition's distance from the straight
    line through the first and last transitions.
    """
    codes = np.asarray(codes)
    levels = 2 ** bits
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("a record is a row of codes")
    if np.any(codes < 0) or np.any(codes >= levels) or np.any(codes != np.round(codes)):
        raise ValueError(f"a code lies outside 0..{levels - 1}")
    counts = np.bincount(codes.astype(int), minlength=levels)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine does not reach both end codes, so the edges are unknown")
    cumulative = np.cumsum(counts)[:-1]
    transitions = -np.cos(np.pi * cumulative / codes.size)
    widths = np.diff(transitions)
    step = (transitions[-1] - transitions[0]) / (levels - 2)
    dnl = widths / step - 1
    line = transitions[0] + step * np.arange(levels - 1)
    inl = (transitions - line) / step
    return transitions, dnl, inl
