import unittest

import numpy as np

from dunpac import blocks, model
from dunpac.ngspice import SimulationError


def printed_trips(offset):
    """Figures of the comparator deck with every trip point offset(number) from its threshold."""
    found = {"reference": 0.5001, "tap_quarter": 0.125, "tap_half": 0.25}
    for number, threshold, _ in blocks.COMPARATORS:
        found[f"trip{number}"] = threshold + offset(number)
    return found


class Comparators(unittest.TestCase):
    def test_offsets_land_in_their_slots(self):
        trips = blocks.trips_from(printed_trips(lambda number: 1e-3 * number))
        self.assertAlmostEqual(trips.offset_high[0], 1e-3)  # comparator 1: stage 1, +Vr/4
        self.assertAlmostEqual(trips.offset_low[0], 2e-3)  # comparator 2: stage 1, -Vr/4
        self.assertAlmostEqual(trips.offset_high[5], 11e-3)
        self.assertAlmostEqual(trips.offset_low[5], 12e-3)
        self.assertEqual([round(value * 1e3) for value in trips.flash_offsets], [13, 14, 15])
        self.assertAlmostEqual(trips.reference, 0.5001)

    def test_trip_at_the_end_of_the_search_fails(self):
        with self.assertRaises(SimulationError):
            blocks.trips_from(printed_trips(lambda number: blocks.SEARCH_SPAN if number == 7 else 0.0))
        with self.assertRaises(SimulationError):
            blocks.trips_from(printed_trips(lambda number: -blocks.SEARCH_SPAN if number == 14 else 0.0))

    def test_missing_trip_fails(self):
        found = printed_trips(lambda number: 0.0)
        del found["trip9"]
        with self.assertRaises(SimulationError):
            blocks.trips_from(found)

    def test_search_clocks_even_stages_apart(self):
        text = blocks.bisection(1.2)
        self.assertIn("alter vinp15 dc = $&sidep15", text)
        self.assertIn("meas tran decided3 find v(above3) at=41.5n", text)
        self.assertIn("meas tran decided1 find v(above1) at=21.5n", text)
        self.assertIn(f"while step < {blocks.SEARCH_STEPS}", text)


class Capacitors(unittest.TestCase):
    def printed(self, values):
        found = {}
        for stage in range(1, 7):
            for plate, value in zip(blocks.PLATES, values):
                side, other = ("p", "n") if plate.endswith("p") else ("n", "p")
                found[f"{plate}_{side}{stage}_ff"] = value
                found[f"{plate}_{other}{stage}_ff"] = 0.01
        return found

    def test_ratio_of_each_side_and_their_mean(self):
        arrays = blocks.arrays_from(self.printed([204.0, 200.0, 200.0, 202.0]))
        self.assertAlmostEqual(arrays.sides[0][0], 1.02)
        self.assertAlmostEqual(arrays.sides[0][1], 200 / 202)
        self.assertAlmostEqual(arrays.ratios[3], (1.02 + 200 / 202) / 2)
        self.assertAlmostEqual(arrays.stray, 0.01e-15)

    def test_missing_unit_shows_as_a_ratio_of_two(self):
        arrays = blocks.arrays_from(self.printed([200.0, 100.0, 200.0, 200.0]))
        self.assertAlmostEqual(arrays.sides[0][0], 2.0)
        self.assertAlmostEqual(arrays.ratios[0], 1.5)

    def test_missing_or_empty_plate_fails(self):
        found = self.printed([200.0, 200.0, 200.0, 200.0])
        del found["cfn_n4_ff"]
        with self.assertRaises(SimulationError):
            blocks.arrays_from(found)
        with self.assertRaises(SimulationError):
            blocks.arrays_from(self.printed([200.0, 0.0, 200.0, 200.0]))


class Mdac(unittest.TestCase):
    def steps(self, ratio, static, lost):
        inputs = np.array([value for value, _ in blocks.MDAC_CASES])
        decisions = np.array([decision for _, decision in blocks.MDAC_CASES])
        finals = ((1 + ratio) * inputs - ratio * decisions * model.VR) * (1 - static) + 1e-4
        return inputs, decisions, finals, finals - lost * np.sign(finals)

    def test_bench_ratio_and_deadline_error(self):
        inputs, decisions, finals, deadlines = self.steps(1.003, 0.002, 2e-4)
        stage = blocks.mdac_table(inputs, decisions, finals, deadlines, 0.001, 1e-4)
        self.assertAlmostEqual(stage.ratio, 1.003, places=9)
        self.assertAlmostEqual(stage.static_gain_error, 0.002, places=9)
        table = dict(stage.settling)
        # the table holds the static error beyond 1/(1 + A0 beta) and the settling error
        largest = max(table)
        self.assertAlmostEqual(table[largest], 0.001 * (largest - 1e-4) / 0.999 + 2e-4, places=7)
        self.assertLess(min(table), 0)
        self.assertLess(table[min(table)], 0)

    def test_figures_of_the_deck(self):
        inputs, decisions, finals, deadlines = self.steps(1.0, 0.001, 1e-4)
        found = {f"deadline{case}": value for case, value in enumerate(deadlines, start=1)}
        found |= {f"final{case}": value for case, value in enumerate(finals, start=1)}
        found |= {"dc_gain_db": 60.0, "feedback": 0.4, "feedback_hz": 1e6, "amplify_noise_uv": 300.0,
                  "op_shift_mv": 0.01}
        stage = blocks.mdac_from(found)
        self.assertAlmostEqual(stage.gain_error, 1 / (1 + 1000 * 0.4))
        self.assertAlmostEqual(stage.offset, 1e-4)
        self.assertAlmostEqual(stage.amplify_noise, 3e-4)
        for name, value in (("feedback_hz", 1e5), ("feedback", 1.2), ("op_shift_mv", 25.0)):
            with self.assertRaises(SimulationError):
                blocks.mdac_from(found | {name: value})
        del found["final3"]
        with self.assertRaises(SimulationError):
            blocks.mdac_from(found)


class Hold(unittest.TestCase):
    def held(self, gain, offset, lag):
        inputs = np.array([level for level, _ in blocks.SAH_CASES])
        slopes = np.array([slope for _, slope in blocks.SAH_CASES])
        return inputs, gain * (inputs - lag(inputs) * slopes) + offset

    def test_gain_offset_and_lag_of_each_level(self):
        inputs, helds = self.held(0.999, 2e-3, lambda v: 250e-12 + 100e-12 * v ** 2)
        hold = blocks.hold_fit(blocks.SAH_CASES, inputs, helds, 3e-4)
        self.assertAlmostEqual(hold.gain, 0.999, places=9)
        self.assertAlmostEqual(hold.offset, 2e-3, places=9)
        lags = dict(hold.lags)
        self.assertAlmostEqual(lags[0.0], 250e-12, delta=1e-16)
        self.assertAlmostEqual(lags[-0.4], 266e-12, delta=1e-16)
        self.assertAlmostEqual(lags[0.2], 254e-12, delta=1e-16)

    def test_swapped_slope_reads_a_negative_lag(self):
        inputs, helds = self.held(1.0, 0.0, lambda v: 250e-12 + 0 * v)
        cases = [(level, -slope) for level, slope in blocks.SAH_CASES]
        hold = blocks.hold_fit(cases, inputs, helds, 0.0)
        self.assertAlmostEqual(dict(hold.lags)[0.0], -250e-12, delta=1e-16)

    def test_edge_away_from_its_ramp_fails(self):
        inputs, helds = self.held(1.0, 0.0, lambda v: 250e-12 + 0 * v)
        found = {f"held{case}": value for case, value in enumerate(helds, start=1)}
        nominal = [blocks.SAH_INSTANT + blocks.SAH_PERIOD * case for case in range(len(helds))]
        found |= {f"instant{case}": instant * 1e-9 for case, instant in enumerate(nominal, start=1)}
        found |= {"hold_noise_uv": 300.0, "op_shift_mv": 0.01}
        self.assertAlmostEqual(dict(blocks.hold_from(found, nominal).lags)[0.0], 250e-12, delta=1e-16)
        with self.assertRaises(SimulationError):
            blocks.hold_from(found | {"op_shift_mv": 25.0}, nominal)
        found["instant3"] += 2e-9
        with self.assertRaises(SimulationError):
            blocks.hold_from(found, nominal)

    def test_level_without_both_slopes_fails(self):
        inputs, helds = self.held(1.0, 0.0, lambda v: 0 * v)
        with self.assertRaises(ValueError):
            blocks.hold_fit(blocks.SAH_CASES[:-1], inputs[:-1], helds[:-1], 0.0)


class Sampling(unittest.TestCase):
    def test_switch_table_and_noise(self):
        found = {"sah_sampled_uv": 140.0, "stage_sampled_uv": 141.0}
        found |= {f"ron_{index}": 100.0 + index for index in range(11)}
        sampling = blocks.sampling_from(found)
        self.assertEqual(sampling.switch[0], (0.3, 100.0))
        self.assertEqual(sampling.switch[-1], (0.8, 110.0))
        self.assertAlmostEqual(sampling.sah_sampled, 1.4e-4)
        found["ron_4"] = -5.0
        with self.assertRaises(SimulationError):
            blocks.sampling_from(found)

    def test_ron_lag_spread(self):
        switch = tuple((level, 100.0 + 200.0 * (level - 0.55) ** 2) for level in blocks.SWITCH_LEVELS)
        lags = ((-0.4, 0.0), (0.0, 0.0), (0.4, 0.0))
        # 200 ohm/V2 at 0.2 V from the middle is 8 ohm, over 400 fF
        self.assertAlmostEqual(blocks.ron_lag_spread(lags, switch, 400e-15), 8.0 * 400e-15, delta=1e-16)


class Lines(unittest.TestCase):
    def test_pulses_and_pwl(self):
        levels = blocks.pulses([(0.0, 19.4), (40.3, None)], 1.2)
        self.assertEqual(levels, [(19.4, 0.0), (40.3, 1.2)])
        self.assertEqual(blocks.pwl(levels, 1.2), "pwl(0n 1.2 19.4n 1.2 19.6n 0 40.3n 0 40.5n 1.2)")
        self.assertEqual(blocks.inverted(levels, 1.2), [(19.4, 1.2), (40.3, 0.0)])
        with self.assertRaises(ValueError):
            blocks.pwl([(5.0, 1.0), (5.0, 0.0)], 0.0)

    def test_mdac_reads_each_case_in_its_own_amplify_phase(self):
        _, readings, stop = blocks.mdac_sources(1.08)
        starts = [blocks.MDAC_FIRST_AMPLIFY + blocks.MDAC_PERIOD * case for case in range(len(blocks.MDAC_CASES))]
        for start, (deadline, final) in zip(starts, readings):
            self.assertAlmostEqual(deadline - start, 0.1 + blocks.DEADLINE)
            self.assertLess(final, start + 38.7)
        self.assertGreater(stop, readings[-1][1])


class Environment(unittest.TestCase):
    def test_corner_needs_signoff(self):
        with self.assertRaises(SimulationError):
            blocks.Corner.from_environment({"SIGNOFF_CORNER": "tt"})
        corner = blocks.Corner.from_environment({
            "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_HEADER": "/h",
            "SIGNOFF_NETLIST": "/n", "SIGNOFF_DIR": "/d", "SIGNOFF_SEED": "3"})
        self.assertEqual((corner.name, corner.supply, corner.seed), ("slow", 1.08, "3"))


if __name__ == "__main__":
    unittest.main()
