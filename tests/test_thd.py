import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure import thd
from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
OMEGA = 2 * np.pi * 10
TAU = 1 / (2 * np.pi * 0.7)
AMPLITUDE = 0.15


def uneven_time(end=0.5, seed=1):
    """Steps of 0.2 to 0.5 ms, like a simulator's."""
    steps = np.random.default_rng(seed).uniform(0.2e-3, 0.5e-3, int(end / 0.2e-3) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def linear_highpass(time):
    """First-order high-pass at 0.7 Hz, cosine switched on at t = 0 from rest."""
    response = 1j * OMEGA * TAU / (1 + 1j * OMEGA * TAU)
    steady = (AMPLITUDE * response * np.exp(1j * OMEGA * time)).real
    return steady + AMPLITUDE * (1 - response.real) * np.exp(-time / TAU)


def settling(time):
    return 0.02 * AMPLITUDE * np.exp(-time / TAU) + 3e-3


class Distortion(unittest.TestCase):
    def test_linear_highpass_reads_clean(self):
        time = uneven_time()
        self.assertLess(thd.thd_pct(time, linear_highpass(time)), 0.01)

    def test_third_harmonic(self):
        time = uneven_time()
        signal = AMPLITUDE * np.cos(OMEGA * time) + 0.01 * AMPLITUDE * np.cos(3 * OMEGA * time + 0.4)
        self.assertAlmostEqual(thd.thd_pct(time, signal + settling(time)), 1.0, delta=0.05)

    def test_second_and_third_add_as_rms(self):
        time = uneven_time()
        signal = (AMPLITUDE * np.sin(OMEGA * time + 0.2) + 0.005 * AMPLITUDE * np.cos(2 * OMEGA * time + 1.0)
                  + 0.005 * AMPLITUDE * np.sin(3 * OMEGA * time))
        self.assertAlmostEqual(thd.thd_pct(time, signal + settling(time)), 100 * np.sqrt(0.5e-4), delta=0.01)

    def test_distortion_doubles_with_the_harmonic(self):
        time = uneven_time()
        base = linear_highpass(time)
        small = thd.thd_pct(time, base + 0.002 * AMPLITUDE * np.cos(5 * OMEGA * time))
        large = thd.thd_pct(time, base + 0.004 * AMPLITUDE * np.cos(5 * OMEGA * time))
        self.assertAlmostEqual(small, 0.2, delta=0.01)
        self.assertAlmostEqual(large / small, 2, delta=0.02)

    def test_short_record_fails(self):
        time = uneven_time(end=0.39)
        with self.assertRaises(MeasureError):
            thd.thd_pct(time, linear_highpass(time))

    def test_bad_record_fails(self):
        time = uneven_time()
        signal = linear_highpass(time)
        with self.assertRaises(MeasureError):
            thd.thd_pct(time[::-1], signal)
        with self.assertRaises(MeasureError):
            thd.thd_pct(time, signal[:-1])
        signal[100] = np.nan
        with self.assertRaises(MeasureError):
            thd.thd_pct(time, signal)
        with self.assertRaises(MeasureError):
            thd.thd_pct(time, np.zeros_like(time))


class PostScript(unittest.TestCase):
    def run_post(self, folder):
        return subprocess.run([sys.executable, "bench/preamp_thd.py"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))

    def write_record(self, folder, time, vout):
        columns = [time, vout, np.zeros_like(time)]
        np.savetxt(os.path.join(folder, "preamp_thd.txt"), np.column_stack(columns), header="time vout vsig",
                   comments=" ")

    def test_figures_printed(self):
        time = uneven_time()
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, time, linear_highpass(time) + 0.003 * AMPLITUDE * np.cos(3 * OMEGA * time))
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["thd_pct"]), 0.3, delta=0.01)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("thd_pct", result.stdout)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "thd_garbled.txt"), os.path.join(folder, "preamp_thd.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("thd_pct", result.stdout)

    def test_short_record_fails(self):
        time = uneven_time(end=0.3)
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, time, linear_highpass(time))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("thd_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
