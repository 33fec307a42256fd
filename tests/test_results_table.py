import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import results_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "results_table.py")
TARGET = f"# Datasheet\n\nBefore.\n\n{results_table.BEGIN}\nold table\n{results_table.END}\n\nAfter.\n"


def row_line(text, config, name):
    """The table line of one row, split into its cells."""
    section = text.split(f"({config}):")[1]
    for line in section.splitlines():
        if line.startswith(f"| {name} |"):
            return [field.strip() for field in line.strip("|").split("|")]
    raise AssertionError(f"no line for {name}")


class ResultsTableTest(unittest.TestCase):

    def run_script(self, *values, target=TARGET):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "datasheet.md")
            with open(path, "w") as handle:
                handle.write(target)
            arguments = [sys.executable, SCRIPT, "--root", ROOT, "--write", path]
            for item in values:
                arguments += ["--values", item]
            result = subprocess.run(arguments, capture_output=True, text=True)
            with open(path) as handle:
                return result, handle.read()

    def test_known_table(self):
        result, text = self.run_script(f"forlock={CASES}/results_forlock.csv",
                                       f"preamp_core={CASES}/results_core.csv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(text.startswith("# Datasheet\n\nBefore.\n\n"))
        self.assertTrue(text.endswith("\n\nAfter.\n"))
        self.assertNotIn("old table", text)

        # Row, Figure, Limit, tt, slow, fast, Netlist
        self.assertEqual(row_line(text, "signoff/forlock.toml", "gain_error")[2:],
                         ["at most 0.3 dB", "0.02 to 0.0519", "0.032", "no figure", "schematic"])
        self.assertEqual(row_line(text, "signoff/forlock.toml", "gain_error_mismatch")[3],
                         "0.019 to 0.088")
        self.assertEqual(row_line(text, "signoff/forlock.toml", "input_noise")[3:6],
                         ["315", "no figure", "365"])
        self.assertEqual(row_line(text, "signoff/forlock.toml", "preamp_stability")[2:4],
                         ["at least 45 deg", "93.4"])
        self.assertEqual(row_line(text, "signoff/forlock.toml", "count_typical")[2:6],
                         ["35 to 65", "-50", "", ""])
        self.assertEqual(row_line(text, "signoff/forlock.toml", "thd")[3:], ["no figure"] * 3 + ["none"])
        self.assertEqual(row_line(text, "signoff/preamp_core.toml", "input_noise (project)")[3:],
                         ["329", "301", "393", "extracted"])
        self.assertIn("results_forlock.csv (written 20", text)

    def test_run_named_from_path(self):
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "build", "signoff", "forlock", "spec")
            sim = os.path.join(folder, "build", "signoff", "forlock.sim.preamp_noise", "spec")
            for path in (run, sim):
                os.makedirs(path)
                with open(os.path.join(CASES, "results_core.csv")) as source, \
                        open(os.path.join(path, "values.csv"), "w") as handle:
                    handle.write(source.read().replace(",layout", ",schematic"))
            result, text = self.run_script(f"forlock={run}/values.csv", f"forlock={sim}/values.csv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("values.csv (signoff run signoff/forlock.toml, written 20", text)
        self.assertIn("values.csv (signoff sim signoff/forlock.toml preamp_noise, written 20", text)

    def test_missing_csv_fails(self):
        result, text = self.run_script(f"forlock={CASES}/no_such_values.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no values file", result.stderr)
        self.assertEqual(text, TARGET)

    def test_garbled_csv_fails(self):
        result, _ = self.run_script(f"forlock={CASES}/results_garbled.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not finite", result.stderr)

        bad = {
            "header": "name,where,value,unit,netlist\ngain_error,tt,0.05,dB,schematic\n",
            "number": "row,where,value,unit,netlist\ngain_error,tt,0.05 dB,dB,schematic\n",
            "unit": "row,where,value,unit,netlist\ngain_error,tt,0.05,mV,schematic\n",
            "corner": "row,where,value,unit,netlist\ngain_error,hot,0.05,dB,schematic\n",
            "row": "row,where,value,unit,netlist\ngain,tt,0.05,dB,schematic\n",
            "fields": "row,where,value,unit,netlist\ngain_error,tt,0.05,dB\n",
            "empty": "row,where,value,unit,netlist\n",
        }
        corners, rows = results_table.read_config("signoff/forlock.toml", ROOT)
        with tempfile.TemporaryDirectory() as folder:
            for case, content in bad.items():
                path = os.path.join(folder, "values.csv")
                with open(path, "w") as handle:
                    handle.write(content)
                with self.subTest(case=case), self.assertRaises(results_table.TableError):
                    results_table.read_values(path, rows, corners)

    def test_target_without_markers_fails(self):
        result, text = self.run_script(f"forlock={CASES}/results_forlock.csv", target="# Datasheet\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(text, "# Datasheet\n")


if __name__ == "__main__":
    unittest.main()
