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
START = 20e-3


def tone_run(gain, corner, amplitude=0.5e-3, frequency=40.0, stop=0.12):
    """Input tone from START and the output of an ideal first-order high-pass with its transient."""
    time = np.linspace(0, stop, 4801)
    after = np.clip(time - START, 0, None)
    omega, pole = 2 * np.pi * frequency, 2 * np.pi * corner
    vin = np.where(time > START, amplitude * np.sin(omega * after), 0.0)
    response = 1j * omega / (pole + 1j * omega)
    steady = gain * amplitude * np.abs(response) * np.sin(omega * after + np.angle(response))
    start_value = gain * amplitude * np.abs(response) * np.sin(np.angle(response))
    vout = np.where(time > START, steady - start_value * np.exp(-pole * after), 0.0)
    return time, vin, vout


def step_run(gain, corner, step=0.2e-3, stop=0.72):
    time = np.linspace(0, stop, 1441)
    after = np.clip(time - START, 0, None)
    vin = np.where(time > START, step, 0.0)
    vout = np.where(time > START, gain * step * np.exp(-2 * np.pi * corner * after), 0.0)
    return time, vin, vout


class Transient(unittest.TestCase):
    def test_tone_amplitude_and_phase(self):
        time = np.linspace(0, 0.1, 5001)
        signal = 0.03 * np.cos(2 * np.pi * 40 * time - 0.4) + 0.01 + 0.2 * time
        phasor = preamp.sine_phasor(time, signal, 40.0, 0.05, 0.1)
        self.assertAlmostEqual(abs(phasor), 0.03, delta=0.0003)
        self.assertAlmostEqual(np.angle(phasor), -0.4, delta=0.01)

    def test_decay_of_known_corner(self):
        for corner in (0.7, 2.5):
            time, _, vout = step_run(100, corner)
            tau, step = preamp.decay_time_constant(time, vout + 0.003, START + 1e-3, 0.72)
            self.assertAlmostEqual(preamp.corner_from_decay(tau) / corner, 1, delta=0.01)
            self.assertAlmostEqual(step / (0.02 * np.exp(-2 * np.pi * corner * 1e-3)), 1, delta=0.01)

    def test_gain_low_reads_positive(self):
        self.assertAlmostEqual(preamp.gain_error_from_tone(1e-3, 0.1 * 10 ** (-1 / 20), 100), 1.0, delta=1e-6)

    def test_gain_high_reads_positive(self):
        self.assertAlmostEqual(preamp.gain_error_from_tone(1e-3, 0.05 * 10 ** (0.5 / 20), 50), 0.5, delta=1e-6)

    def test_wrong_ratio_is_caught(self):
        self.assertAlmostEqual(preamp.gain_error_from_tone(1e-3, 0.1, 50), 20 * np.log10(2), delta=1e-6)

    def test_flat_record_has_no_decay(self):
        time = np.linspace(0, 0.72, 1441)
        with self.assertRaises(MeasureError):
            preamp.decay_time_constant(time, np.full(time.size, 0.01), START + 1e-3, 0.72)

    def test_short_window_fails(self):
        time, vin, _ = tone_run(100, 0.7)
        with self.assertRaises(MeasureError):
            preamp.sine_phasor(time, vin, 40.0, 0.06, 0.08)
        with self.assertRaises(MeasureError):
            preamp.sine_phasor(time, vin, 40.0, 0.06, 0.2)


class PostScript(unittest.TestCase):
    CORNERS = {100: 0.7, 50: 0.8, 20: 0.9}

    def run_post(self, folder):
        return subprocess.run([sys.executable, "bench/preamp_ac.py"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder))

    def write(self, folder, name, run):
        time, vin, vout = run
        np.savetxt(os.path.join(folder, name), np.column_stack([time, vin, vout]), header="time vin vout",
                   comments=" ")

    def write_all(self, folder, gains=None):
        for ratio, corner in self.CORNERS.items():
            gain = (gains or {}).get(ratio, ratio)
            self.write(folder, f"preamp_ac_tone_{ratio}.txt", tone_run(gain, corner))
            self.write(folder, f"preamp_ac_step_{ratio}.txt", step_run(gain, corner))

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
        # a first-order high-pass at 0.9 Hz costs 0.002 dB at 40 Hz
        self.assertAlmostEqual(max(errors), 0.2, delta=0.01)
        for value, expected in zip(corners, self.CORNERS.values()):
            self.assertAlmostEqual(value / expected, 1, delta=0.01)

    def test_negative_error_beyond_limit_reads_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder, gains={100: 100 * 10 ** (-1 / 20)})
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        errors, _ = self.figures(result)
        self.assertAlmostEqual(errors[0], 1.0, delta=0.01)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            os.remove(os.path.join(folder, "preamp_ac_step_50.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_all(folder)
            shutil.copy(os.path.join(CASES, "preamp_ac_garbled.txt"), os.path.join(folder, "preamp_ac_tone_20.txt"))
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
