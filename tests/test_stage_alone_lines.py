import re
import unittest
from pathlib import Path

from tools import stage_alone_lines as lines


def spans_of(text, name):
    """High spans (ns) of a generated line, read back from its PWL text at mid-edge."""
    match = re.search(rf"^v{name} {name}s 0 pwl\((.*)\)$", text, re.MULTILINE)
    values = match.group(1).split()
    points = [(float(t.rstrip("n")) if t != "0" else 0.0, v) for t, v in zip(values[::2], values[1::2])]
    spans, start = [], None
    if points[0][1] != "0":
        start = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == "0" and v1 != "0":
            start = (t0 + t1) / 2
        elif v0 != "0" and v1 == "0":
            spans.append((start, (t0 + t1) / 2))
    if points[-1][1] != "0":
        spans.append((start, float("inf")))
    return spans


class StageAloneLines(unittest.TestCase):
    def setUp(self):
        self.text = lines.lines()

    def test_committed_file_is_current(self):
        self.assertEqual(lines.OUTPUT.read_text(), self.text)

    def test_phases_never_overlap(self):
        ph1, ph2 = spans_of(self.text, "ph1"), spans_of(self.text, "ph2")
        for start1, end1 in ph1:
            for start2, end2 in ph2:
                self.assertTrue(end1 + lines.EDGE <= start2 or end2 + lines.EDGE <= start1)

    def test_phase_follows_clock_and_early_phase(self):
        ph1 = spans_of(self.text, "ph1")
        self.assertAlmostEqual(ph1[0][0], 10.1 + 0.6 + 0.4, places=6)
        self.assertAlmostEqual(ph1[0][1], 30.1 + 0.4, places=6)
        self.assertEqual(len(ph1), 30)
        self.assertAlmostEqual(ph1[-1][1] - ph1[-1][0], 200.0 - 0.6, places=6)

    def test_deadline_follows_the_other_phase(self):
        ph1, dl2 = spans_of(self.text, "ph1"), spans_of(self.text, "dl2")
        self.assertAlmostEqual(dl2[0][0] - ph1[0][0], 0.5, places=6)
        self.assertAlmostEqual(dl2[0][1], ph1[0][1], places=6)

    def test_comparator_clock_low_in_early_phase(self):
        cmp2, ph2 = spans_of(self.text, "cmp2"), spans_of(self.text, "ph2")
        # high from the start until the first early phase 2, which leads phase 2 by 0.4 ns
        self.assertAlmostEqual(cmp2[1][0] - ph2[0][1], -0.4, places=6)

    def test_wake_holds_summing_and_reset_lines(self):
        for name in ("sum1", "rst2", "wake"):
            self.assertEqual(spans_of(self.text, name)[0][0], 0.0)
            self.assertGreaterEqual(spans_of(self.text, name)[0][1], lines.WAKE_END)
        self.assertLess(spans_of(self.text, "wakeb")[0][0], lines.WAKE_END + 1)
        self.assertGreater(spans_of(self.text, "wakeb")[0][0], lines.WAKE_END - 1)

    def test_unordered_clock_fails(self):
        with self.assertRaises(ValueError):
            lines.pwl([(5.0, 4.0)])


if __name__ == "__main__":
    unittest.main()
