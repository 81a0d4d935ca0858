import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from dunpac import agreement
from dunpac.ngspice import SimulationError


class Tone(unittest.TestCase):
    def test_sine_of_the_deck(self):
        # 31 cycles in 64 samples at 25 MS/s, -0.5 dBFS, 30 deg at time zero
        self.assertAlmostEqual(agreement.frequency(), 12.109375e6)
        self.assertAlmostEqual(agreement.AMPLITUDE, 0.5 * 10 ** (-0.025), places=12)
        values, slopes = agreement.tone(np.array([0.0, 1 / (4 * agreement.frequency())]))
        self.assertAlmostEqual(values[0], agreement.AMPLITUDE / 2)
        self.assertAlmostEqual(slopes[0], agreement.AMPLITUDE * 2 * math.pi * agreement.frequency() * math.sqrt(3) / 2)
        self.assertAlmostEqual(values[1], agreement.AMPLITUDE * math.sqrt(3) / 2)

    def test_window_holds_the_record(self):
        self.assertAlmostEqual((agreement.LAST - agreement.FIRST) / agreement.PERIOD, agreement.SAMPLES - 0.5)


class Logic(unittest.TestCase):
    def test_cosim_file_is_linked_into_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            built = folder / "Built.vvp"
            built.write_text("")
            logic = folder / "logic.spice"
            logic.write_text(f'.model rtl d_cosim simulation="ivlng"\n+ sim_args=["{built}"] delay=0.3n\n')
            run = folder / "run"
            run.mkdir()
            deck = f"* t\n.include {agreement.LOGIC}\n"
            text = agreement.localised(deck, run, str(logic))
            self.assertIn(".include correction.spice", text)
            copied = (run / "correction.spice").read_text()
            self.assertIn('sim_args=["./cosim_Built.vvp"]', copied)
            self.assertEqual((run / "cosim_Built.vvp").resolve(), built.resolve())

    def test_missing_logic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            with self.assertRaises(SimulationError):
                agreement.localised(f".include {agreement.LOGIC}\n", folder, str(folder / "none.spice"))
            logic = folder / "logic.spice"
            logic.write_text('.model rtl d_cosim sim_args=["/nowhere/correction.vvp"]\n')
            with self.assertRaises(SimulationError):
                agreement.localised(f".include {agreement.LOGIC}\n", folder, str(logic))
            logic.write_text("* no cosim\n")
            with self.assertRaises(SimulationError):
                agreement.localised("* deck without the logic\n", folder, str(logic))


if __name__ == "__main__":
    unittest.main()
