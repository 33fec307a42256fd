import contextlib
import io
import os
import tempfile
import unittest

from model import channel, records

HEADER = "row,where,value,unit,netlist\n"


class NoiseDensity(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def values(self, text):
        path = os.path.join(self.folder.name, "values.csv")
        with open(path, "w") as handle:
            handle.write(HEADER + text)
        return path

    def test_known_answer(self):
        path = self.values("input_noise,slow,288.5,nV/rtHz,schematic\ninput_noise,tt,313.7,nV/rtHz,schematic\n"
                           "gain_error,tt,0.05,dB,schematic\n")
        self.assertAlmostEqual(records.noise_density(path), 313.7)
        self.assertAlmostEqual(records.noise_density(path, "slow"), 288.5)

    def test_missing_row_fails(self):
        path = self.values("gain_error,tt,0.05,dB,schematic\n")
        with self.assertRaises(channel.ModelError):
            records.noise_density(path)

    def test_garbled_value_fails(self):
        path = self.values("input_noise,tt,n/a,nV/rtHz,schematic\n")
        with self.assertRaises(channel.ModelError):
            records.noise_density(path)

    def test_wrong_unit_fails(self):
        path = self.values("input_noise,tt,3.137e-7,V/rtHz,schematic\n")
        with self.assertRaises(channel.ModelError):
            records.noise_density(path)

    def test_missing_file_fails(self):
        with self.assertRaises(channel.ModelError):
            records.noise_density(os.path.join(self.folder.name, "none.csv"))

    def test_noise_record_needs_the_values(self):
        said = io.StringIO()
        with contextlib.redirect_stderr(said):
            code = records.main(["noise", "model/parameters_tt.json", "--folder", self.folder.name])
        self.assertEqual(code, 1)
        self.assertIn("--noise-values", said.getvalue())


if __name__ == "__main__":
    unittest.main()
