import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import plots
from measure import wrdata
from tests.test_modulator_measure import FULL_SCALE, LEVELS, ideal_run


def write(folder, name, header, columns):
    path = os.path.join(folder, name)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


class PlotInputs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_gain_of_known_sweep(self):
        frequency = np.logspace(-2, 3, 11)
        vin = np.full(frequency.size, 1.0 + 0.0j)
        vout = -100.0 * vin * (1j * frequency / 0.7) / (1 + 1j * frequency / 0.7)
        path = write(self.folder.name, "preamp_ac_100.txt", "frequency vin vin vout vout",
                     [frequency, vin.real, vin.imag, vout.real, vout.imag])
        found, gain = plots.gain_db(path)
        np.testing.assert_allclose(found, frequency)
        self.assertAlmostEqual(gain[-1], 40.0, places=3)
        self.assertAlmostEqual(gain[0], 40.0 + 20 * np.log10(0.01 / 0.7), places=2)

    def test_noise_in_nanovolts(self):
        frequency = np.array([1.0, 10.0, 100.0])
        path = write(self.folder.name, "noise.txt", "frequency inoise_spectrum onoise_spectrum",
                     [frequency, [1e-6, 3.14e-7, 1e-7], [1e-4, 3.1e-5, 1e-5]])
        _, noise = plots.input_noise_nv(path)
        np.testing.assert_allclose(noise, [1000.0, 314.0, 100.0])

    def test_density_follows_input(self):
        path = write(self.folder.name, "modulator.txt", "time clk up down vint vdiff", ideal_run())
        inputs, density, error = plots.pulse_density(path)
        np.testing.assert_allclose(inputs, LEVELS)
        np.testing.assert_allclose(density, LEVELS / FULL_SCALE, atol=0.01)
        self.assertLess(np.max(np.abs(error)), 0.1)

    def test_missing_and_garbled_inputs_fail(self):
        with self.assertRaises(wrdata.MeasureError):
            plots.gain_db(os.path.join(self.folder.name, "preamp_ac_100.txt"))
        garbled = os.path.join(self.folder.name, "noise.txt")
        with open(garbled, "w") as handle:
            handle.write("frequency inoise_spectrum\n1.0 1e-6\n10.0\n")
        with self.assertRaises(wrdata.MeasureError):
            plots.input_noise_nv(garbled)
        wrong = write(self.folder.name, "wrong.txt", "frequency vin vin", [[1.0], [1.0], [0.0]])
        with self.assertRaises(wrdata.MeasureError):
            plots.gain_db(wrong)


if __name__ == "__main__":
    unittest.main()


class DepthInputs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_records_by_gain(self):
        path = self.path("depth.csv", "gain_db,depth_pct,count,scaled_from_0.05pct\n40,0.05,52,52\n40,0.1,104,104\n26,0.05,10,10\n")
        records = plots.depth_records(path)
        self.assertEqual(sorted(records), [26.0, 40.0])
        self.assertEqual(list(records[40.0][1]), [52.0, 104.0])
        self.assertEqual(list(records[40.0][0]), [0.05, 0.1])

    def test_counts_by_corner(self):
        path = self.path("values.csv", "row,where,value,unit,netlist\ncount_typical,tt,52,,schematic\ncount_corners,slow,-49,,schematic\ngain_error,tt,0.05,dB,schematic\n")
        self.assertEqual(plots.channel_counts(path), {"tt": 52.0, "slow": -49.0})

    def test_garbled_or_missing_fails(self):
        garbled = self.path("depth.csv", "gain_db,depth_pct,count\n40,0.05,many\n")
        with self.assertRaises(wrdata.MeasureError):
            plots.depth_records(garbled)
        with self.assertRaises(wrdata.MeasureError):
            plots.depth_records(os.path.join(self.folder.name, "none.csv"))
        no_count = self.path("values.csv", "row,where,value,unit,netlist\ngain_error,tt,0.05,dB,schematic\n")
        with self.assertRaises(wrdata.MeasureError):
            plots.channel_counts(no_count)
