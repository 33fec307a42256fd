import os
import subprocess
import tempfile
import unittest

import numpy as np

from measure import loop, wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_pole(frequency, dc_gain=1000.0, first=100.0, second=1e5):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(dc_gain=1000.0, first=100.0, second=1e5):
    frequency = np.logspace(0, 8, 200001)
    magnitude = np.abs(two_pole(frequency, dc_gain, first, second))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


class PhaseMargin(unittest.TestCase):
    def test_two_pole_known_answer(self):
        frequency = np.logspace(0, 8, 401)
        margin, crossing = loop.phase_margin_deg(frequency, two_pole(frequency))
        expected, expected_crossing = analytic_margin()
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertAlmostEqual(crossing / expected_crossing, 1.0, delta=0.02)

    def test_close_second_pole_gives_less_margin(self):
        frequency = np.logspace(0, 8, 401)
        wide, _ = loop.phase_margin_deg(frequency, two_pole(frequency, second=1e6))
        close, _ = loop.phase_margin_deg(frequency, two_pole(frequency, second=1e4))
        self.assertGreater(wide, 70)
        self.assertLess(close, 25)

    def test_positive_feedback_fails(self):
        frequency = np.logspace(0, 8, 401)
        with self.assertRaises(wrdata.MeasureError):
            loop.phase_margin_deg(frequency, -two_pole(frequency))

    def test_no_crossing_fails(self):
        frequency = np.logspace(0, 3, 50)
        with self.assertRaises(wrdata.MeasureError):
            loop.phase_margin_deg(frequency, two_pole(frequency))

    def test_rising_phase_fails(self):
        frequency = np.logspace(0, 8, 401)
        s = 2j * np.pi * frequency
        right_half_plane = 1000 / (1 - s / (2 * np.pi * 10))
        with self.assertRaises(wrdata.MeasureError):
            loop.phase_margin_deg(frequency, right_half_plane)

    def test_gain_below_one_fails(self):
        frequency = np.logspace(0, 8, 401)
        with self.assertRaises(wrdata.MeasureError):
            loop.phase_margin_deg(frequency, two_pole(frequency, dc_gain=0.5))


class TianProbe(unittest.TestCase):
    def test_probe_reads_the_known_loop(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(CASES, "tian_two_pole.sp")
            subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
            vectors = wrdata.read(os.path.join(folder, "tian.txt"), complex_names=("v1", "i1", "v2", "i2"))
        frequency = vectors["frequency"].real
        gain = loop.tian_loop_gain(vectors["v1"], vectors["i1"], vectors["v2"], vectors["i2"])
        expected = two_pole(frequency)
        self.assertLess(np.max(np.abs(gain / expected - 1)[frequency < 1e6]), 0.02)
        margin, _ = loop.phase_margin_deg(frequency, gain)
        self.assertAlmostEqual(margin, analytic_margin()[0], delta=1.0)


if __name__ == "__main__":
    unittest.main()
