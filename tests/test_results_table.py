import os
import shutil
import tempfile
import unittest

from tools import results_table

CASE = os.path.join(os.path.dirname(__file__), "cases", "signoff_run")


class ResultsTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        shutil.copytree(CASE, self.folder, dirs_exist_ok=True)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def add_run(self, bench, corner, seconds, files=("run.sp", "run.log")):
        run = os.path.join(self.folder, "spec", bench, corner)
        os.makedirs(run)
        for name, stamp in ((files[0], 1000.0), (files[1], 1000.0 + seconds)):
            path = os.path.join(run, name)
            open(path, "w").close()
            os.utime(path, (stamp, stamp))

    def test_every_corner_with_its_limit_and_status(self):
        table = results_table.results(self.folder).splitlines()
        self.assertIn("| ota_dc_gain | at least 60 | tt: 68.5; slow: 69.25; fast: 65.12 | dB | schematic | pass |",
                      table)
        self.assertIn("| stage_settling | at most 0.1 | slow: 0.1268 | % | schematic | fail |", table)
        self.assertIn("| wake | at most 1000 | slow: 1200 | ns | schematic | open (signoff/pending) |", table)
        self.assertIn("| model_sndr |  | not measured |  |  | open (signoff/pending) |", table)
        self.assertIn("| model_sndr_stretch |  | not measured |  |  | stretch, not measured |", table)
        self.assertIn("| wake_stretch | at most 400 | slow: 1200 | ns | schematic | stretch, missed |", table)

    def test_longest_bench_first_in_both_orders(self):
        self.add_run("convert", "tt", 30.0)
        self.add_run("convert", "slow", 120.0)
        self.add_run("wake", "tt", 60.0)
        lines = results_table.times(self.folder).splitlines()
        self.assertEqual(lines[2], "| convert | 2 | 120 | 150 |")
        self.assertEqual(lines[3], "| wake | 1 | 60 | 60 |")

    def test_command_bench_runs(self):
        self.add_run("model", "slow_sample_1", 70.0, ("command.log.cmd", "command.log"))
        self.add_run("model", "slow_sample_2", 55.0, ("command.log.cmd", "command.log"))
        self.add_run("wake", "tt", 60.0)
        lines = results_table.times(self.folder).splitlines()
        self.assertEqual(lines[2], "| model | 2 | 70 | 125 |")
        self.assertEqual(lines[3], "| wake | 1 | 60 | 60 |")

    def test_garbled_stretch_note_fails(self):
        report = os.path.join(self.folder, "report.json")
        with open(report) as handle:
            text = handle.read()
        with open(report, "w") as handle:
            handle.write(text.replace("stretch row wake_stretch, missed", "stretch row wake_stretch, skipped"))
        with self.assertRaises(ValueError):
            results_table.results(self.folder)

    def test_missing_values_fail(self):
        os.remove(os.path.join(self.folder, "spec", "values.csv"))
        with self.assertRaises(OSError):
            results_table.results(self.folder)

    def test_no_runs_fail(self):
        with self.assertRaises(ValueError):
            results_table.times(self.folder)


if __name__ == "__main__":
    unittest.main()
