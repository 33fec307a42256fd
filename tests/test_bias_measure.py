import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure import bias
from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIME = np.linspace(0, 1e-3, 5001)


def settling(final, tau, delay=5e-6, time=TIME):
    """A current that starts after delay and settles exponentially."""
    ramp = np.clip(time - delay, 0, None)
    return final * (1 - np.exp(-ramp / tau))


class SettleTime(unittest.TestCase):
    def test_known_answer(self):
        expected = 5e-6 + 10e-6 * math.log(100)
        result = bias.sensor_settle_time(TIME, [settling(10e-6, 10e-6)])
        self.assertAlmostEqual(result, expected, delta=0.5e-6)

    def test_slower_current_decides_in_either_order(self):
        fast = settling(10e-6, 10e-6)
        slow = settling(9e-6, 25e-6)
        expected = 5e-6 + 25e-6 * math.log(100)
        self.assertAlmostEqual(bias.sensor_settle_time(TIME, [fast, slow]), expected, delta=0.5e-6)
        self.assertAlmostEqual(bias.sensor_settle_time(TIME, [slow, fast]), expected, delta=0.5e-6)

    def test_start_of_ramp_is_subtracted(self):
        expected = 10e-6 * math.log(100)
        result = bias.sensor_settle_time(TIME, [settling(10e-6, 10e-6)], start=5e-6)
        self.assertAlmostEqual(result, expected, delta=0.5e-6)

    def test_overshoot_counts_until_it_returns(self):
        current = 10e-6 * (1 + 0.05 * np.exp(-TIME / 20e-6))
        expected = 20e-6 * math.log(5 * 1.0)
        self.assertAlmostEqual(bias.sensor_settle_time(TIME, [current]), expected, delta=0.5e-6)

    def test_never_started_fails(self):
        leak = settling(2e-9, 10e-6)
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME, [leak, leak])

    def test_one_dead_source_fails_in_either_order(self):
        good = settling(10e-6, 10e-6)
        dead = settling(1e-9, 10e-6)
        for pair in ([good, dead], [dead, good]):
            with self.assertRaises(MeasureError):
                bias.sensor_settle_time(TIME, pair)

    def test_current_out_of_range_fails(self):
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME, [settling(13e-6, 10e-6)])
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME, [settling(7e-6, 10e-6)])

    def test_still_moving_at_the_end_fails(self):
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME, [settling(10e-6, 400e-6)])

    def test_short_or_mismatched_record_fails(self):
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME[:2], [np.array([1e-5, 1e-5])])
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME, [settling(10e-6, 10e-6)[:-1]])
        with self.assertRaises(MeasureError):
            bias.sensor_settle_time(TIME, [])


class FinalCurrentShift(unittest.TestCase):
    def test_matching_run_gives_its_shift(self):
        time = np.linspace(0, 5e-3, 300)
        currents = [settling(10.05e-6, 10e-6, time=time), settling(9.9e-6, 10e-6, time=time)]
        shift = bias.final_current_shift(time, currents, [10e-6, 10e-6], 5e-3)
        self.assertAlmostEqual(shift, 0.01, delta=1e-6)

    def test_stopped_run_fails(self):
        time = np.linspace(0, 0.2e-3, 100)
        currents = [settling(10e-6, 10e-6, time=time)] * 2
        with self.assertRaises(MeasureError):
            bias.final_current_shift(time, currents, [10e-6, 10e-6], 5e-3)

    def test_unpaired_currents_fail(self):
        time = np.linspace(0, 5e-3, 300)
        with self.assertRaises(MeasureError):
            bias.final_current_shift(time, [settling(10e-6, 10e-6, time=time)], [10e-6, 10e-6], 5e-3)


class PostScript(unittest.TestCase):
    def run_post(self, folder):
        return subprocess.run([sys.executable, "bench/bias_startup.py"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))

    def write_record(self, folder, sensor_a, sensor_b):
        columns = [TIME, sensor_a, sensor_b, sensor_a + sensor_b + 8e-6, np.full_like(TIME, 6e-6),
                   np.full_like(TIME, 3.3), np.full_like(TIME, 1.65), np.full_like(TIME, 1.8975),
                   np.full_like(TIME, 1.4025), np.full_like(TIME, 1.848), np.full_like(TIME, 1.452)]
        header = "time isens_a isens_b isupply iload v(avdd) v(vcm) v(vrefp) v(vrefn) v(vthp) v(vthn)"
        np.savetxt(os.path.join(folder, "bias_startup.txt"), np.column_stack(columns), header=header, comments=" ")
        self.write_long_record(folder, sensor_a[-1], sensor_b[-1])

    def write_long_record(self, folder, final_a, final_b, stop=5e-3):
        time = np.linspace(0, stop, 400)
        columns = [time, settling(final_a, 10e-6, time=time), settling(final_b, 10e-6, time=time)]
        np.savetxt(os.path.join(folder, "bias_startup_long.txt"), np.column_stack(columns),
                   header="time isens_a isens_b", comments=" ")

    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, settling(10e-6, 10e-6), settling(10.1e-6, 12e-6))
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["settle_us"]), 5 + 12 * math.log(100), delta=0.5)
        self.assertAlmostEqual(float(figures["idd_ua"]), 8, delta=0.01)
        self.assertAlmostEqual(float(figures["vcm_ratio"]), 0.5, delta=1e-4)
        self.assertLess(float(figures["long_step_shift_pct"]), 0.01)

    def test_stopped_long_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, settling(10e-6, 10e-6), settling(10.1e-6, 12e-6))
            self.write_long_record(folder, 10e-6, 10.1e-6, stop=196e-6)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_long_run_at_other_currents_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, settling(10e-6, 10e-6), settling(10.1e-6, 12e-6))
            self.write_long_record(folder, 10e-6, 10.5e-6)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_dead_block_prints_no_settle_time(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, settling(1e-9, 10e-6), settling(1e-9, 10e-6))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(ROOT, "tests/cases/bias_startup_garbled.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "bias_startup.txt"), "w") as target:
                target.write(text)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)


if __name__ == "__main__":
    unittest.main()
