import os
import tempfile
import unittest

import numpy as np

from measure import wrdata


class Reader(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_real_and_complex_columns(self):
        path = self.write(" frequency v(b) v(b) v(a)\n 10 1 -2 3\n 20 4 5 6\n")
        vectors = wrdata.read(path, complex_names=("v(b)",))
        np.testing.assert_allclose(vectors["v(b)"], [1 - 2j, 4 + 5j])
        np.testing.assert_allclose(vectors["v(a)"], [3, 6])

    def test_missing_file_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            wrdata.read("/nonexistent/bench.txt")

    def test_garbled_line_fails(self):
        path = self.write(" time v(x)\n 0 1\n 1 abc\n")
        with self.assertRaises(wrdata.MeasureError):
            wrdata.read(path)

    def test_short_line_fails(self):
        path = self.write(" time v(x)\n 0 1\n 1\n")
        with self.assertRaises(wrdata.MeasureError):
            wrdata.read(path)

    def test_nan_fails(self):
        path = self.write(" time v(x)\n 0 nan\n")
        with self.assertRaises(wrdata.MeasureError):
            wrdata.read(path)

    def test_empty_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            wrdata.read(self.write(""))

    def test_missing_vector_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            wrdata.need({"time": np.zeros(2)}, "time", "v(x)")

    def test_report_refuses_nan(self):
        with self.assertRaises(wrdata.MeasureError):
            wrdata.report("pm_deg", float("nan"))


if __name__ == "__main__":
    unittest.main()
