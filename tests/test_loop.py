import os
import subprocess
import tempfile
import unittest

import numpy as np

from bench import integrator_loop, preamp_loop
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


def lagging_start(frequency, sign=1.0):
    s = 2j * np.pi * frequency
    doublet = (1 + s / (2 * np.pi * 5.0)) / (1 + s / (2 * np.pi * 0.5))
    return sign * 1e6 * doublet / ((1 + s / (2 * np.pi * 0.05)) * (1 + s / (2 * np.pi * 2e3)))


class LaggingStart(unittest.TestCase):
    """A loop that is already past 90 degrees of lag at its first frequency, as the CMFB loop is."""

    def test_known_answer(self):
        fine = np.logspace(0, 6, 600001)
        magnitude = np.abs(lagging_start(fine))
        index = np.argmin(np.abs(magnitude - 1))
        expected = 180 + np.degrees(np.unwrap(np.angle(lagging_start(fine[:index + 1])))[-1])
        frequency = np.logspace(0, 6, 121)
        self.assertLess(np.degrees(np.angle(lagging_start(frequency[:1])))[0], -90)
        margin, crossing = loop.phase_margin_deg(frequency, lagging_start(frequency))
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertAlmostEqual(crossing / fine[index], 1.0, delta=0.02)
        self.assertLess(margin, 45)

    def test_swapped_sign_fails(self):
        frequency = np.logspace(0, 6, 121)
        with self.assertRaises(wrdata.MeasureError):
            loop.phase_margin_deg(frequency, lagging_start(frequency, sign=-1.0))


class ProbeFiles(unittest.TestCase):
    def test_garbled_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for run in ("v", "i"):
                source = os.path.join(CASES, f"tian_garbled_{run}.txt")
                with open(source) as handle, open(os.path.join(folder, f"probe_{run}.txt"), "w") as target:
                    target.write(handle.read())
            with self.assertRaises(wrdata.MeasureError):
                preamp_loop.margin(folder, "probe")

    def test_common_probe_sits_on_the_load_gates(self):
        with open(os.path.join(CASES, "tian_preamp.sp")) as handle:
            lines = preamp_loop.split_preamp(handle.readlines(), "common")
        text = "".join(lines)
        self.assertIn("XN3a d1 loop_c vss vss", text)
        self.assertIn("XN4a d2 loop_c vss vss", text)
        self.assertIn("XNc1 vc vc vss vss", text)
        self.assertIn("XPc1 vc cms ctail ctail", text)
        self.assertIn("Vloop_c loop_c vc dc 0 ac 0", text)
        self.assertIn("Xcore ina inb outp outn", text)
        self.assertNotIn("Vloop_p", text)

    def test_differential_probes_sit_on_the_core_pins(self):
        with open(os.path.join(CASES, "tian_preamp.sp")) as handle:
            text = "".join(preamp_loop.split_preamp(handle.readlines(), "differential"))
        self.assertIn("Xcore ina inb loop_p loop_n", text)
        self.assertIn("Vloop_p loop_p outp", text)
        self.assertIn("XRsa outp cms", text)
        self.assertIn("XN3a d1 vc vss vss", text)

    def test_probe_nodes_start_at_the_broken_nodes(self):
        with tempfile.TemporaryDirectory() as folder:
            for mode, expected in (("common", {"xpre.loop_c": "xpre.vc"}),
                                   ("differential", {"xpre.loop_p": "outp", "xpre.loop_n": "outn"})):
                split = os.path.join(folder, f"{mode}.sp")
                with open(os.path.join(CASES, "tian_preamp.sp")) as handle, open(split, "w") as target:
                    target.writelines(preamp_loop.split_preamp(handle.readlines(), mode))
                self.assertEqual(preamp_loop.probe_aliases(split), expected)
            plain = os.path.join(folder, "plain.sp")
            with open(plain, "w") as handle:
                handle.write("* run\nR1 a 0 1k\n.end\n")
            with self.assertRaises(wrdata.MeasureError):
                preamp_loop.probe_aliases(plain)

    def test_start_deck_needs_node_voltages(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, nodes, target = (os.path.join(folder, name) for name in ("run.sp", "nodes.txt", "start.sp"))
            with open(deck, "w") as handle:
                handle.write("* run\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
            with open(nodes, "w") as handle:
                handle.write("* Intermediate Transient Solution\n.ic v(a) = 1.5\n")
            integrator_loop.start_deck(deck, nodes, target)
            with open(target) as handle:
                text = handle.read()
            self.assertIn(".nodeset v(a) = 1.5", text)
            self.assertNotIn(".control", text)
            with open(nodes, "w") as handle:
                handle.write("* nothing recorded\n")
            with self.assertRaises(wrdata.MeasureError):
                integrator_loop.start_deck(deck, nodes, target)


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
