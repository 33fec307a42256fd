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
SWEEP = 10 ** np.arange(-2, 3.0001, 0.05)          # ac dec 20 0.01 1k


def response(frequency, gain, corner, low_pass=5e3):
    """First-order high-pass at corner and low-pass at low_pass, times gain."""
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (s / corner) / (1 + s / corner) / (1 + s / low_pass)


class Gain(unittest.TestCase):
    def test_low_gain_reads_positive(self):
        self.assertAlmostEqual(preamp.gain_error_db([1e-3], [0.1 * 10 ** (-1 / 20)], 100), 1.0, delta=1e-9)

    def test_high_gain_reads_positive(self):
        self.assertAlmostEqual(preamp.gain_error_db([1e-3 + 0j], [0.05j * 10 ** (0.5 / 20)], 50), 0.5, delta=1e-9)

    def test_wrong_ratio_is_caught(self):
        self.assertAlmostEqual(preamp.gain_error_db([1.0], [100.0], 50), 20 * np.log10(2), delta=1e-9)

    def test_bad_input_fails(self):
        for vin, vout in (([0.0], [1.0]), ([1.0, 1.0], [1.0, 1.0]), ([1.0], [np.nan]), ([], [])):
            with self.assertRaises(MeasureError):
                preamp.gain_error_db(vin, vout, 100)


class Corner(unittest.TestCase):
    def test_known_corners(self):
        for corner in (0.35, 0.7, 2.5):
            vin = np.full(SWEEP.size, 0.5 + 0.1j)
            vout = vin * response(SWEEP, 100, corner)
            self.assertAlmostEqual(preamp.highpass_corner_hz(SWEEP, vin, vout) / corner, 1, delta=0.01)

    def test_corner_below_the_sweep_fails(self):
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(SWEEP, np.ones(SWEEP.size), response(SWEEP, 100, 0.002))

    def test_no_passband_fails(self):
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(SWEEP, np.ones(SWEEP.size), response(SWEEP, 100, 5e3))
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(SWEEP, np.ones(SWEEP.size), response(SWEEP, 100, 0.7, low_pass=1e-3))

    def test_bad_sweep_fails(self):
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(SWEEP[::-1], np.ones(SWEEP.size), response(SWEEP, 100, 0.7))
        with self.assertRaises(MeasureError):
            preamp.highpass_corner_hz(SWEEP, np.ones(SWEEP.size - 1), response(SWEEP, 100, 0.7))


class PostScript(unittest.TestCase):
    CORNERS = {100: 0.7, 50: 0.8, 20: 0.9}

    def run_post(self, folder, seed=""):
        return subprocess.run([sys.executable, "bench/preamp_ac.py"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_SEED=seed))

    def write_ac(self, path, frequency, vin, vout):
        columns = [frequency, vin.real, vin.imag, vout.real, vout.imag]
        np.savetxt(path, np.column_stack(columns), header="frequency vin vin vout vout", comments=" ")

    def write_all(self, folder, gains=None, draw=(0.0, 0.0), level=1.65):
        for ratio, corner in self.CORNERS.items():
            gain = (gains or {}).get(ratio, ratio)
            name = os.path.join(folder, f"preamp_ac_{ratio}")
            vin = np.full(SWEEP.size, 1.0 + 0j)
            self.write_ac(f"{name}.txt", SWEEP, vin, response(SWEEP, gain, corner))
            self.write_ac(f"{name}_40.txt", np.array([40.0]), vin[:1], response([40.0], gain, corner))
            with open(f"{name}_op.txt", "w") as handle:
                handle.write(f" outcm\n {level}\n")
            with open(f"{name}_draw.txt", "w") as handle:
                handle.write(f"const.const.run_pair = {draw[0]}\nop1.start_pair = {draw[1]}\n")

    def figures(self, result):
        lines = [line.split(" = ") for line in result.stdout.splitlines()]
        errors = [float(value) for name, value in lines if name == "gain_error_db"]
        corners = [float(value) for name, value in lines if name == "fc_hz"]
        return errors, corners

    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, gains={20: 20 * 10 ** (-0.2 / 20)})
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        errors, corners = self.figures(result)
        self.assertEqual(len(errors), 3)
        # the high-pass at 0.9 Hz and the low-pass at 5 kHz cost 0.002 dB at 40 Hz
        self.assertAlmostEqual(errors[2], 0.2, delta=0.005)
        self.assertLess(max(errors[:2]), 0.005)
        for value, expected in zip(corners, self.CORNERS.values()):
            self.assertAlmostEqual(value / expected, 1, delta=0.01)

    def test_negative_error_beyond_limit_reads_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, gains={100: 100 * 10 ** (-1 / 20)})
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(self.figures(result)[0][0], 1.0, delta=0.005)

    def test_mismatch_needs_a_kept_draw(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, draw=(1e-3, 1e-3))
            self.assertEqual(self.run_post(folder, seed="3").returncode, 0)
            self.write_all(folder, draw=(1e-3, -2e-3))
            self.assertNotEqual(self.run_post(folder, seed="3").returncode, 0)
            self.write_all(folder)
            self.assertNotEqual(self.run_post(folder, seed="3").returncode, 0)

    def test_failed_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, level=0.02)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            os.remove(os.path.join(folder, "preamp_ac_50_40.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            shutil.copy(os.path.join(CASES, "preamp_ac_garbled.txt"), os.path.join(folder, "preamp_ac_20.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
