import os
import unittest

from tools import area_estimate

CASES = os.path.join(os.path.dirname(__file__), "cases", "area")


class AreaEstimate(unittest.TestCase):
    def setUp(self):
        self.netlists = area_estimate.subcircuits(os.path.join(CASES, "cells.spice"))
        self.kit = area_estimate.liberty_areas(os.path.join(CASES, "cells.lib"))

    def test_liberty_areas_quoted_or_not(self):
        self.assertEqual(self.kit, {"sg13g2_inv_1": 5.4432, "sg13g2_buf_2": 9.072})

    def test_device_areas(self):
        # MOS 2u x (0.38u + 2 x 0.31u) = 2.0, MIM 10u x 5u = 50
        self.assertAlmostEqual(area_estimate.schematic_area("pair", self.netlists, self.kit), 52.0)

    def test_children_kit_cells_and_continued_lines(self):
        # two pairs, one inverter, rppd 0.5u x 20u on a continued line
        self.assertAlmostEqual(area_estimate.schematic_area("parent", self.netlists, self.kit),
                               2 * 52.0 + 5.4432 + 10.0)

    def test_drawn_area_from_report(self):
        self.assertAlmostEqual(area_estimate.drawn_area(os.path.join(CASES, "run"), "ota"), 4496.94)

    def test_report_without_area_fails(self):
        with self.assertRaises(area_estimate.EstimateError):
            area_estimate.drawn_area(os.path.join(CASES, "run"), "tgate")

    def test_missing_report_fails(self):
        with self.assertRaises(area_estimate.EstimateError):
            area_estimate.drawn_area(os.path.join(CASES, "run"), "comparator")

    def test_liberty_without_areas_fails(self):
        with self.assertRaises(area_estimate.EstimateError):
            area_estimate.liberty_areas(os.path.join(CASES, "garbled.lib"))

    def test_device_without_size_fails(self):
        with self.assertRaises(area_estimate.EstimateError):
            area_estimate.device_area("xc a b cap_cmim w=10u", self.kit)

    def test_unknown_child_fails(self):
        netlists = {"top": ["x1 a b mystery"]}
        with self.assertRaises(area_estimate.EstimateError):
            area_estimate.schematic_area("top", netlists, self.kit)


if __name__ == "__main__":
    unittest.main()
