import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

from model import channel

# Ideal blocks at 3.3 V: 10 uA a sensor, gain 100, no high-pass, Cs/Cint = 5/3,
# pulse step Cref Vr / Cint = 2 x 0.495 / 3, trip points at vcm +/- 0.06 avdd.
IDEAL = {
    "avdd": 3.3,
    "temp_c": 27,
    "isens_a": 10e-6,
    "isens_b": 10e-6,
    "preamp_gain": 100.0,
    "highpass_hz": 0.0,
    "leg_lag": 0.0,
    "preamp_offset": 0.0,
    "init_offset": 0.0,
    "input_gain": 5 / 3,
    "pulse_step": 2 * 0.15 * 3.3 / 3,
    "leak": 0.0,
    "threshold_up": 0.198,
    "threshold_down": -0.198,
    "noise_nv": 0.0,
}


class Model(unittest.TestCase):
    def test_hand_count(self):
        # A 0.05% step of 100 kOhm at 10 uA is 0.5 mV, 50 mV at the output. The pulse
        # density is Cs x 50 mV / (Cref Vr) = 5 x 0.05 / (2 x 0.495) = 0.2525 while ref
        # is high and 0 while it is low, so 200 clocks high give 50.5. The counter's
        # sign follows ref two decisions late, so at each of the window's three rises
        # (open, middle, close) two decisions of the high level are lost or counted
        # against it: 50.5 - 4 x 2 x 0.2525 = 48.5, within one count for the residues.
        count = channel.run(IDEAL)["counts"][0]
        self.assertLessEqual(abs(count - 48.48), 1)

    def test_count_with_highpass(self):
        # With fc = 0.7 Hz (tau = 0.227 s) each half period of 50 ms keeps on average
        # tau/T (1 - exp(-T/tau)) = 0.898 of the level it starts at. The levels at the
        # four starts are 50, -9.9, 42.1 and -16.2 mV, so the count is
        # 100 x 0.898 x (50 + 9.9 + 42.1 + 16.2) / 200 mV = 53.0 with 0.2 V full scale.
        # The two late decisions at each edge take off about 2 counts, as above.
        parameters = dict(IDEAL, highpass_hz=0.7, pulse_step=0.33)
        count = channel.run(parameters)["counts"][0]
        self.assertLessEqual(abs(count - 51.0), 1.5)

    def test_init_release_offset(self):
        # An output released 50 mV above its rest decays with tau = 0.227 s, so the four
        # half periods start at 50, 40.1, 32.2 and 25.9 mV and keep 0.898 of it each:
        # 100 x 0.898 x (50 - 40.1 + 32.2 - 25.9) / 198 mV = 7.3 counts more.
        base = dict(IDEAL, highpass_hz=0.7, pulse_step=0.33)
        plain = channel.run(base)["counts"][0]
        raised = channel.run(dict(base, init_offset=0.05))["counts"][0]
        lowered = channel.run(dict(base, init_offset=-0.05))["counts"][0]
        self.assertLessEqual(abs(raised - plain - 7.3), 1.5)
        self.assertLessEqual(abs(plain - lowered - 7.3), 1.5)

    def test_offset_at_rest_from_release_counts_nothing(self):
        # released at the rest offset, the output holds a constant, which the lock-in rejects
        base = dict(IDEAL, highpass_hz=0.7, pulse_step=0.33)
        held = channel.run(dict(base, init_offset=0.02, preamp_offset=0.02))["counts"][0]
        self.assertLessEqual(abs(held - channel.run(base)["counts"][0]), 1)

    def test_count_doubles_with_depth(self):
        single = channel.run(IDEAL, depth=0.0005)["counts"][0]
        double = channel.run(IDEAL, depth=0.001)["counts"][0]
        self.assertLessEqual(abs(double - 2 * single), 1)

    def test_sign_follows_modulation(self):
        self.assertLess(channel.run(IDEAL, depth=-0.0005)["counts"][0], -45)

    def test_quadrature_counts_near_zero(self):
        # Modulation 25 ms late: each half of the window sees as much high level counted
        # up as down, except the two late decisions after each of the two falls of ref
        # inside the high level, 2 x 2 x 0.2525 = 1.0, and a residue.
        count = channel.run(IDEAL, phase_s=25e-3)["counts"][0]
        self.assertLessEqual(abs(count), 3)

    def test_window_closes_as_on_transistors(self):
        self.assertAlmostEqual(channel.run(IDEAL)["valid_ms"][0], 202.25)

    def test_lower_gain_setting_counts_less(self):
        count = channel.run(IDEAL, gain_db=26)["counts"][0]
        self.assertLessEqual(abs(count - 48.48 / 5), 1)

    def test_noise_is_seeded(self):
        parameters = dict(IDEAL, noise_nv=400)
        first = channel.run(parameters, noise=True, seed=3, windows=4)["counts"]
        again = channel.run(parameters, noise=True, seed=3, windows=4)["counts"]
        self.assertEqual(first, again)
        self.assertEqual(channel.run(parameters)["counts"], channel.run(IDEAL)["counts"])

    def test_legs_compress_only_at_large_swing(self):
        # At 1 V the legs' tanh(v/8Ut) carries 0.2 of the linear current, so the
        # output decays more slowly than exp(-t/tau); at 20 mV the law stays linear.
        results = {}
        for swing in (0.02, 1.0):
            preamp = channel.Preamp(gain=1.0, highpass_hz=0.7, temp_c=27)
            preamp.start(0.0, swing)
            preamp.step(swing, 0.0)
            results[swing] = (preamp.compressive, preamp.step(swing, 0.05) / swing)
        linear = math.exp(-0.05 * 2 * math.pi * 0.7)
        self.assertFalse(results[0.02][0])
        self.assertAlmostEqual(results[0.02][1], linear, places=9)
        self.assertTrue(results[1.0][0])
        self.assertGreater(results[1.0][1], linear + 0.1)

    def test_missing_parameter_fails(self):
        parameters = dict(IDEAL)
        del parameters["pulse_step"]
        with self.assertRaises(channel.ModelError):
            channel.run(parameters)

    def test_garbled_parameter_fails(self):
        for value in ("0.33 V", None, float("nan"), -0.33):
            with self.subTest(value=value):
                with self.assertRaises(channel.ModelError):
                    channel.run(dict(IDEAL, pulse_step=value))

    def test_trip_points_must_enclose_vcm(self):
        with self.assertRaises(channel.ModelError):
            channel.run(dict(IDEAL, threshold_up=-0.1))


class Command(unittest.TestCase):
    def run_command(self, parameters, text=None):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            with open(path, "w") as handle:
                handle.write(text if text is not None else json.dumps(parameters))
            return subprocess.run([sys.executable, "-m", "model.channel", path],
                                  capture_output=True, text=True)

    def test_prints_count(self):
        ran = self.run_command(IDEAL)
        self.assertEqual(ran.returncode, 0, ran.stderr)
        self.assertRegex(ran.stdout, r"count = (48|49)\b")

    def test_missing_parameter_exits_non_zero(self):
        parameters = dict(IDEAL)
        del parameters["isens_a"]
        ran = self.run_command(parameters)
        self.assertNotEqual(ran.returncode, 0)
        self.assertIn("isens_a", ran.stderr)

    def test_garbled_file_exits_non_zero(self):
        ran = self.run_command(None, text='{"avdd": 3.3, "isens_a": ')
        self.assertNotEqual(ran.returncode, 0)


if __name__ == "__main__":
    unittest.main()
