import csv
import dataclasses
import tempfile
import unittest
from pathlib import Path

import numpy as np

from dunpac import blocks, model, model_bench, ngspice, spectrum

LSB = model.LSB


class Ideal(unittest.TestCase):
    def test_codes_of_known_inputs(self):
        inputs = np.array([-model.VR + LSB / 2, -LSB / 2, LSB / 2, model.VR - LSB / 2, 0.126, -0.126])
        codes = model.convert(model.ideal(), inputs, noise=False).codes
        np.testing.assert_array_equal(codes, [0, 127, 128, 255, 160, 95])

    def test_ideal_is_a_uniform_quantiser(self):
        # forty inputs a code, none on a transition
        inputs = -model.VR + (np.arange(256 * 40) + 0.5) / 40 * LSB
        codes = model.convert(model.ideal(), inputs, noise=False).codes
        np.testing.assert_array_equal(codes, np.arange(256 * 40) // 40)

    def test_ideal_tone_gives_eight_bits(self):
        sndr = model_bench.tone_sndr(model.ideal(), model_bench.CYCLES, noise=False)
        self.assertAlmostEqual(sndr, 6.02 * 8 + 1.76 + model_bench.LEVEL_DBFS, delta=0.3)


class Stage(unittest.TestCase):
    def test_residue_equation(self):
        parameters = dataclasses.replace(model.ideal(), ratio=(1.01,) * 6, gain_error=(0.002,) * 6,
                                         stage_offset=(0.001,) * 6, reference=0.499)
        decision, residue = model.stage(parameters, 0, np.array([0.3, 0.0, -0.3]))
        np.testing.assert_array_equal(decision, [1, 0, -1])
        expected = (2.01 * np.array([0.3, 0.0, -0.3]) - 1.01 * np.array([1, 0, -1]) * 0.499) * 0.998 + 0.001
        np.testing.assert_allclose(residue, expected, atol=1e-12)

    def test_settling_is_taken_from_the_final_residue(self):
        parameters = dataclasses.replace(model.ideal(), settling=((-0.5, -0.002), (0.5, 0.001)))
        _, residue = model.stage(parameters, 0, np.array([0.5, -0.5]))
        np.testing.assert_allclose(residue, [0.5 - 0.001, -0.5 + 0.002], atol=1e-12)

    def test_comparator_offsets_move_each_threshold(self):
        parameters = dataclasses.replace(model.ideal(), offset_high=(0.01,) + (0.0,) * 5,
                                         offset_low=(-0.02,) + (0.0,) * 5)
        decision, _ = model.stage(parameters, 0, np.array([0.13, 0.136, -0.13, -0.146]))
        np.testing.assert_array_equal(decision, [0, 1, 0, -1])

    def test_flash_offsets(self):
        parameters = dataclasses.replace(model.ideal(), flash_offsets=(0.0, 0.05, -0.05))
        np.testing.assert_array_equal(model.flash(parameters, np.array([0.04, 0.06, 0.21, -0.3])), [1, 2, 3, 0])


class SampleAndHold(unittest.TestCase):
    def test_lag_gain_and_offset(self):
        parameters = dataclasses.replace(model.ideal(), sah_gain_error=0.001, sah_offset=0.002,
                                         sah_lags=((-0.4, 300e-12), (0.0, 250e-12), (0.4, 300e-12)))
        held = model.sample_and_hold(parameters, np.array([0.0, 0.2, -0.4]), np.array([3.6e7, -3.6e7, 1e7]))
        expected = (np.array([0.0, 0.2, -0.4]) - np.array([250e-12 * 3.6e7, -275e-12 * 3.6e7, 300e-12 * 1e7])) \
            * 0.999 + 0.002
        np.testing.assert_allclose(held, expected, atol=1e-12)

    def test_no_slope_no_lag(self):
        parameters = dataclasses.replace(model.ideal(), sah_lags=((0.0, 1e-9),))
        np.testing.assert_allclose(model.sample_and_hold(parameters, np.array([0.1]), None), [0.1])


class Noise(unittest.TestCase):
    def test_quiet_turns_every_noise_term_off(self):
        parameters = dataclasses.replace(model.ideal(), sah_noise=1e-3, stage_noise=(1e-3,) * 6)
        inputs = np.linspace(-0.4, 0.4, 101)
        quiet = model.convert(model.quiet(parameters), inputs).codes
        np.testing.assert_array_equal(quiet, model.convert(model.ideal(), inputs, noise=False).codes)
        self.assertGreater(np.sum(model.convert(parameters, inputs).codes != quiet), 10)

    def test_noise_of_one_lsb_costs_what_it_should(self):
        # quantisation 1/sqrt(12) LSB rms and 1 LSB of input noise: 10 log10(13) = 11.1 dB more noise
        parameters = dataclasses.replace(model.ideal(), sah_noise=LSB)
        quiet = model_bench.tone_sndr(model.ideal(), model_bench.CYCLES, noise=False)
        noisy = model_bench.tone_sndr(parameters, model_bench.CYCLES, noise=True)
        self.assertAlmostEqual(quiet - noisy, 11.1, delta=0.6)

    def test_input_noise_refers_each_term_to_the_input(self):
        parameters = dataclasses.replace(model.ideal(), sah_noise=3e-4, stage_noise=(4e-4, 8e-4, 0.0, 0.0, 0.0, 0.0))
        self.assertAlmostEqual(model_bench.input_noise(parameters), np.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 4e-4 ** 2))


class Linearity(unittest.TestCase):
    def test_gain_error_of_stage_one_shows_at_its_transitions(self):
        parameters = dataclasses.replace(model.quiet(model.ideal()), ratio=(1.02,) + (1.0,) * 5)
        _, dnl, _ = spectrum.sine_histogram(
            model.convert(parameters, spectrum.coherent(2 ** 16, 4099, 25e6, 1.02 * model.VR)[1], noise=False).codes, 8)
        # dnl[k - 1] is code k; stage 1 decides between codes 95 and 96 and between 159 and 160
        worst = set(np.argsort(-np.abs(dnl))[:4] + 1)
        self.assertEqual(worst, {95, 96, 159, 160})
        self.assertLess(np.max(np.abs(np.delete(dnl, [94, 95, 158, 159]))), 0.1)


def block_results():
    """Block results of a nearly ideal converter, as the block runs return them."""
    trips = blocks.Trips((0.002,) * 6, (-0.003,) * 6, (0.001, 0.0, -0.001), 0.5001, (0.125, 0.25))
    arrays = blocks.Arrays((1.001,) * 6, ((1.001, 1.001),) * 6, ((200e-15, 199.8e-15, 200e-15, 199.8e-15),) * 6, 1e-17)
    stage = blocks.Mdac(((-0.5, -2e-4), (0.0, 0.0), (0.5, 2e-4)), 1e-4, 1.001, 0.0015, 68.0, 0.375, 0.001, 3e-4)
    hold = blocks.Hold(0.999, 2e-4, ((-0.4, 270e-12), (0.0, 260e-12), (0.4, 270e-12)),
                       ((-0.4, 1e-5), (0.0, -2e-5), (0.4, 1e-5)), 2e-5, 3e-4)
    sampling = blocks.Sampling(1.4e-4, 1.4e-4, tuple((level, 100.0) for level in blocks.SWITCH_LEVELS))
    return trips, arrays, stage, hold, sampling


class Bench(unittest.TestCase):
    def corner(self, folder):
        return blocks.Corner("slow", 1.08, -40.0, Path("/h"), Path("/n"), Path(folder), "2")

    def test_parameters_come_from_their_block_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            parameters = blocks.parameters(*block_results(), self.corner(folder))
        self.assertEqual(parameters.ratio, (1.001,) * 6)
        self.assertEqual(parameters.gain_error, (0.001,) * 6)
        self.assertAlmostEqual(parameters.sah_gain_error, 0.001)
        self.assertEqual(parameters.stage_noise, (3e-4,) * 6)
        self.assertEqual(parameters.sah_noise, 1.4e-4)
        self.assertAlmostEqual(parameters.reference, 0.5001)
        self.assertIn("sample 2", parameters.source["ratio"])

    def test_figures_read_back_and_curves_are_written(self):
        runs = block_results()
        with tempfile.TemporaryDirectory() as folder:
            parameters = blocks.parameters(*runs, self.corner(folder))
            lines = model_bench.figures(parameters, runs)
            found = ngspice.values("\n".join(lines))
            self.assertEqual(len(found), len(lines))
            self.assertAlmostEqual(found["sah_lag_ps"], 260.0)
            self.assertAlmostEqual(found["sah_lag_spread_ps"], 10.0)
            self.assertAlmostEqual(found["offset_low_stage6_mv"], -3.0)
            self.assertAlmostEqual(found["settling_mv_at_p500mv"], 0.2)
            dnl, inl = model_bench.write_curves(parameters, Path(folder))
            with open(Path(folder) / "sndr_frequency.csv") as handle:
                rows = list(csv.reader(handle))
            self.assertEqual(rows[0], ["frequency_mhz", "cycles", "sndr_db", "sndr_quiet_db"])
            self.assertEqual(len(rows), 1 + len(model_bench.SWEEP_CYCLES))
            self.assertAlmostEqual(float(rows[-1][0]), 2047 * 25 / 4096, places=3)
            self.assertGreater(float(rows[-1][2]), 40)
            with open(Path(folder) / "linearity.csv") as handle:
                rows = list(csv.reader(handle))
            self.assertEqual(rows[0], ["code", "dnl_lsb", "inl_lsb"])
            self.assertEqual(len(rows), 255)
            self.assertLess(np.max(np.abs(dnl)), 0.3)


if __name__ == "__main__":
    unittest.main()
