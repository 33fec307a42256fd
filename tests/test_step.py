import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.step import step_response
from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START, STOP = 2.01e-3, 2.8e-3


def second_order(time, step, damping, natural_hz, start=START):
    """Unit-gain second-order step response from start, 0 before."""
    elapsed = np.clip(time - start, 0, None)
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping ** 2)
    angle = np.arccos(damping)
    shape = 1 - np.exp(-damping * omega * elapsed) * np.sin(damped * elapsed + angle) / np.sqrt(1 - damping ** 2)
    return np.where(time > start, step * shape, 0.0)


class Step(unittest.TestCase):
    time = np.linspace(0, STOP, 28001)

    def test_second_order_overshoot(self):
        for damping in (0.3, 0.6):
            for step in (0.05, -0.05):
                _, overshoot, _ = step_response(self.time, second_order(self.time, step, damping, 20e3),
                                                START, STOP, 1e-3)
                expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
                self.assertAlmostEqual(overshoot, expected, delta=0.3)

    def test_first_order_settling(self):
        tau = 20e-6
        vout = np.where(self.time > START, 0.05 * (1 - np.exp(-(self.time - START) / tau)), 0.0) + 1e-3
        step, overshoot, settle = step_response(self.time, vout, START, STOP, 1e-3)
        self.assertAlmostEqual(step, 0.05, delta=1e-6)
        self.assertAlmostEqual(overshoot, 0.0, delta=1e-9)
        self.assertAlmostEqual(settle, tau * np.log(50), delta=0.5e-6)

    def test_ringing_settles_later(self):
        slow = step_response(self.time, second_order(self.time, 0.05, 0.2, 20e3), START, STOP, 1e-3)[2]
        fast = step_response(self.time, second_order(self.time, 0.05, 0.7, 20e3), START, STOP, 1e-3)[2]
        self.assertGreater(slow, 2 * fast)

    def test_no_step_fails(self):
        with self.assertRaises(MeasureError):
            step_response(self.time, np.full(self.time.size, 1e-3), START, STOP, 1e-3)

    def test_unsettled_record_fails(self):
        ramp = np.where(self.time > START, 100 * (self.time - START), 0.0)
        with self.assertRaises(MeasureError):
            step_response(self.time, ramp, START, STOP, 1e-3)

    def test_bad_record_fails(self):
        vout = second_order(self.time, 0.05, 0.6, 20e3)
        with self.assertRaises(MeasureError):
            step_response(self.time[::-1], vout, START, STOP, 1e-3)
        with self.assertRaises(MeasureError):
            step_response(self.time, np.where(self.time > 2.5e-3, np.nan, vout), START, STOP, 1e-3)
        with self.assertRaises(MeasureError):
            step_response(self.time, vout, START, 3e-3, 1e-3)


class PostScript(unittest.TestCase):
    def write_all(self, folder, damping=None, step=0.05):
        time = np.linspace(0, STOP, 2801)
        init = np.interp(time, [0, 10e-6, 2e-3, 2.01e-3, STOP], [0, 3.3, 3.3, 0, 0])
        for ratio, zeta in (damping or {100: 0.9, 50: 0.8, 20: 0.7}).items():
            vout = second_order(time, step, zeta, 20e3)
            np.savetxt(os.path.join(folder, f"preamp_init_{ratio}.txt"),
                       np.column_stack([time, vout, np.full(time.size, 1.65), init]),
                       header="time vout vcm_out v(init)", comments=" ")

    def run_post(self, folder):
        return subprocess.run([sys.executable, "bench/preamp_init.py"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))

    def test_figures_printed_in_setting_order(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, damping={100: 0.9, 50: 0.5, 20: 0.7})
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line.split(" = ") for line in result.stdout.splitlines()]
        overshoots = [float(value) for name, value in lines if name == "overshoot_pct"]
        settles = [float(value) for name, value in lines if name == "settle_us"]
        self.assertEqual(len(overshoots), 3)
        self.assertEqual(len(settles), 3)
        self.assertAlmostEqual(overshoots[1], 16.3, delta=0.3)
        self.assertLess(overshoots[0], 0.5)
        self.assertTrue(all(0 < value < 200 for value in settles))

    def test_wrong_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, step=0.1)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_setting_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            os.remove(os.path.join(folder, "preamp_init_50.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
