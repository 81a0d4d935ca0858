import math
import unittest

import numpy as np

from dunpac import spectrum

SAMPLES = 4096
CYCLES = 1021


class Sndr(unittest.TestCase):
    def test_sine_with_known_noise(self):
        # amplitude 1 V and 10 mV rms of white noise: 10 log10(0.5 / 1e-4) = 36.99 dB
        rng = np.random.default_rng(3)
        _, values, _ = spectrum.coherent(SAMPLES, CYCLES, 1.0, 1.0)
        noisy = values + rng.normal(0.0, 0.01, SAMPLES)
        self.assertAlmostEqual(spectrum.sndr_db(noisy, CYCLES), 36.99, delta=0.25)

    def test_noise_twice_as_large_costs_six_db(self):
        rng = np.random.default_rng(4)
        _, values, _ = spectrum.coherent(SAMPLES, CYCLES, 1.0, 1.0)
        noise = rng.normal(0.0, 0.01, SAMPLES)
        difference = spectrum.sndr_db(values + noise, CYCLES) - spectrum.sndr_db(values + 2 * noise, CYCLES)
        self.assertAlmostEqual(difference, 6.02, delta=0.01)

    def test_offset_is_not_noise(self):
        rng = np.random.default_rng(5)
        _, values, _ = spectrum.coherent(SAMPLES, CYCLES, 1.0, 1.0)
        noisy = values + rng.normal(0.0, 0.01, SAMPLES)
        self.assertAlmostEqual(spectrum.sndr_db(noisy + 0.3, CYCLES), spectrum.sndr_db(noisy, CYCLES), places=9)

    def test_distortion_counts(self):
        # third harmonic at 1% of the fundamental, aliased to bin 1033: 40 dB
        angle = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
        self.assertAlmostEqual(spectrum.sndr_db(np.sin(angle) + 0.01 * np.sin(3 * angle), CYCLES), 40.0, delta=0.01)

    def test_wrong_bin_reads_no_tone(self):
        rng = np.random.default_rng(6)
        _, values, _ = spectrum.coherent(SAMPLES, CYCLES, 1.0, 1.0)
        noisy = values + rng.normal(0.0, 0.01, SAMPLES)
        self.assertLess(spectrum.sndr_db(noisy, CYCLES + 2), -30)

    def test_record_that_repeats_fails(self):
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.zeros(64) + np.arange(64), 32)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.arange(64.0), 30)

    def test_garbled_record_fails(self):
        values = np.sin(2 * np.pi * 31 * np.arange(64) / 64)
        values[5] = math.nan
        with self.assertRaises(ValueError):
            spectrum.sndr_db(values, 31)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(values[:3], 1)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.zeros(64), 31)

    def test_enob(self):
        self.assertAlmostEqual(spectrum.enob(6.02 * 8 + 1.76), 8.0)


class Tone(unittest.TestCase):
    def test_slope_is_the_derivative(self):
        instants, _, slopes = spectrum.coherent(64, 31, 25e6, 0.4, phase=0.3)
        step = 1e-12
        _, later, _ = spectrum.coherent(64, 31, 25e6, 0.4, phase=0.3, start=step)
        _, earlier, _ = spectrum.coherent(64, 31, 25e6, 0.4, phase=0.3, start=-step)
        np.testing.assert_allclose((later - earlier) / (2 * step), slopes, rtol=1e-6, atol=10)
        self.assertAlmostEqual(instants[1] - instants[0], 40e-9)

    def test_tone_must_be_coherent_and_below_nyquist(self):
        with self.assertRaises(ValueError):
            spectrum.coherent(64, 32, 25e6, 0.4)
        with self.assertRaises(ValueError):
            spectrum.coherent(64, 40, 25e6, 0.4)


class Histogram(unittest.TestCase):
    def quantise(self, values, edges):
        return np.searchsorted(edges, values)

    def test_ideal_quantiser(self):
        edges = np.arange(1, 16) - 8.0  # 15 transitions of a 4-bit quantiser, 1 LSB apart
        _, values, _ = spectrum.coherent(2 ** 16, 4099, 1.0, 8.3)
        _, dnl, inl = spectrum.sine_histogram(self.quantise(values, edges), 4)
        self.assertLess(np.max(np.abs(dnl)), 0.03)
        self.assertLess(np.max(np.abs(inl)), 0.03)
        self.assertEqual(dnl.size, 14)
        self.assertEqual(inl.size, 15)

    def test_one_transition_moved_both_ways(self):
        _, values, _ = spectrum.coherent(2 ** 16, 4099, 1.0, 8.3)
        for shift in (0.4, -0.4):
            edges = np.arange(1, 16) - 8.0
            edges[6] += shift  # transition 7, between codes 6 and 7
            _, dnl, inl = spectrum.sine_histogram(self.quantise(values, edges), 4)
            self.assertAlmostEqual(dnl[5], shift, delta=0.05)  # code 6 is wider by the shift
            self.assertAlmostEqual(dnl[6], -shift, delta=0.05)
            self.assertAlmostEqual(inl[6], shift, delta=0.05)

    def test_sine_that_misses_an_end_fails(self):
        edges = np.arange(1, 16) - 8.0
        _, values, _ = spectrum.coherent(2 ** 12, 1021, 1.0, 6.0)
        with self.assertRaises(ValueError):
            spectrum.sine_histogram(self.quantise(values, edges), 4)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            spectrum.sine_histogram(np.array([0, 3, 16, 15]), 4)
        with self.assertRaises(ValueError):
            spectrum.sine_histogram(np.array([0, 1.5, 15]), 4)


if __name__ == "__main__":
    unittest.main()
