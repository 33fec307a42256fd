import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure import preamp
from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.logspace(-2, 3, 201)


def highpass(gain, corner, frequency=FREQUENCY):
    s = 1j * frequency / corner
    return gain * s / (1 + s)


class GainAndCorner(unittest.TestCase):
    def test_known_highpass(self):
        for gain, corner in ((100, 0.7), (20, 2.5)):
            response = highpass(gain, corner)
            expected_db = 20 * np.log10(abs(highpass(gain, corner, np.array([40.0]))[0]))
            self.assertAlmostEqual(preamp.gain_db_at(FREQUENCY, response), expected_db, delta=0.01)
            self.assertAlmostEqual(preamp.highpass_corner_hz(FREQUENCY, response) / corner, 1, delta=0.01)

    def test_gain_low_reads_positive(self):
        vin = np.full(FREQUENCY.size, 0.5 + 0j)
        vout = vin * highpass(100 * 10 ** (-1 / 20), 0.01)
        self.assertAlmostEqual(preamp.gain_error_db(FREQUENCY, vin, vout, 100), 1.0, delta=0.01)

    def test_gain_high_reads_positive(self):
        vin = np.ones(FREQUENCY.size, dtype=complex)
        vout = highpass(50 * 10 ** (0.5 / 20), 0.01)
        self.assertAlmostEqual(preamp.gain_error_db(FREQUENCY, vin, vout, 50), 0.5, delta=0.01)

    def test_wrong_ratio_is_caught(self):
        vin = np.ones(FREQUENCY.size, dtype=complex)
        error = preamp.gain_error_db(FREQUENCY, vin, highpass(100, 0.7), 50)
        self.assertAlmostEqual(error, 20 * np.log10(2), delta=0.01)

    def test_no_corner_in_range_fails(self):
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(FREQUENCY, highpass(100, 0.005))
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(FREQUENCY, np.full(FREQUENCY.size, 100 + 0j))

    def test_short_or_bad_sweep_fails(self):
        with self.assertRaises(MeasureError):
            preamp.gain_db_at(FREQUENCY[:2], highpass(100, 0.7)[:2])
        with self.assertRaises(MeasureError):
            preamp.gain_db_at(FREQUENCY[::-1], highpass(100, 0.7))
        with self.assertRaises(MeasureError):
            preamp.gain_db_at(FREQUENCY[:50], highpass(100, 0.7)[:50])


class PostScript(unittest.TestCase):
    def run_post(self, folder):
        return subprocess.run([sys.executable, "bench/preamp_ac.py"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))

    def write_sweep(self, folder, name, gain, corner):
        vin = np.full(FREQUENCY.size, 0.99 + 0.001j)
        vout = vin * highpass(gain, corner)
        columns = [FREQUENCY, vin.real, vin.imag, vout.real, vout.imag]
        np.savetxt(os.path.join(folder, name), np.column_stack(columns), header="frequency vin vin vout vout",
                   comments=" ")

    def write_all(self, folder, low_gain=20):
        self.write_sweep(folder, "preamp_ac_100.txt", 100, 0.7)
        self.write_sweep(folder, "preamp_ac_50.txt", 50, 0.8)
        self.write_sweep(folder, "preamp_ac_20.txt", low_gain, 0.9)

    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, low_gain=20 * 10 ** (-0.2 / 20))
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line.split(" = ") for line in result.stdout.splitlines()]
        errors = [float(value) for name, value in lines if name == "gain_error_db"]
        corners = [float(value) for name, value in lines if name == "fc_hz"]
        self.assertEqual(len(errors), 3)
        self.assertAlmostEqual(max(errors), 0.2, delta=0.01)
        for value, expected in zip(corners, (0.7, 0.8, 0.9)):
            self.assertAlmostEqual(value / expected, 1, delta=0.01)

    def test_missing_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            os.remove(os.path.join(folder, "preamp_ac_50.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            shutil.copy(os.path.join(CASES, "preamp_ac_garbled.txt"), os.path.join(folder, "preamp_ac_20.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_no_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            self.write_sweep(folder, "preamp_ac_50.txt", 50, 0.001)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("fc_hz", result.stdout)


if __name__ == "__main__":
    unittest.main()
