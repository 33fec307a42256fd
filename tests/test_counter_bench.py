import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

from counter_tb import simulate

FIGURES = ("failures", "checks")


def quiet_simulate(name, sources):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        result = simulate(name, sources, FIGURES)
    return result, output.getvalue()


class Runner(unittest.TestCase):
    def test_figures_passed_on(self):
        result, output = quiet_simulate("test_talking", ["tests/cases/counter_talking.sv"])
        self.assertTrue(result)
        self.assertEqual(output.splitlines(), ["failures = 3", "checks = 1200"])

    def test_compile_error_fails(self):
        result, output = quiet_simulate("test_broken", ["tests/cases/counter_broken.sv"])
        self.assertFalse(result)
        self.assertEqual(output, "")

    def test_missing_source_fails(self):
        result, output = quiet_simulate("test_missing", ["tests/cases/counter_none.sv"])
        self.assertFalse(result)
        self.assertEqual(output, "")

    def test_missing_figures_fail(self):
        result, output = quiet_simulate("test_silent", ["tests/cases/counter_silent.sv"])
        self.assertFalse(result)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
