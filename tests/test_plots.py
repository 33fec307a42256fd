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
