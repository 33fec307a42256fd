import os
import tempfile
import unittest

from measure import operating_point
from measure.wrdata import MeasureError

NODES = "* Intermediate Transient Solution\n* Recorded at simulation time: 0.0025\n.ic v(outp) = 1.6474\n.ic v(xpre.vc) = 1.04623\n"
DECK = "* run\nR1 outp 0 1k\n.control\ntran 1u 1m\n.endc\n.end\n"


class Files(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def read(self, name):
        with open(os.path.join(self.folder, name)) as handle:
            return handle.read()


class StartDeck(Files):
    def test_node_voltages_become_nodesets(self):
        deck, nodes = self.write("run.sp", DECK), self.write("nodes.txt", NODES)
        operating_point.start_deck(deck, nodes, os.path.join(self.folder, "start.sp"))
        text = self.read("start.sp")
        self.assertIn(".nodeset v(outp) = 1.6474\n", text)
        self.assertIn(".nodeset v(xpre.vc) = 1.04623\n", text)
        self.assertNotIn(".control", text)
        self.assertNotIn("tran", text)
        self.assertTrue(text.endswith(".end\n"))
        self.assertEqual(text.count(".end\n"), 1)

    def test_alias_starts_at_its_twin(self):
        deck, nodes = self.write("run.sp", DECK), self.write("nodes.txt", NODES)
        operating_point.start_deck(deck, nodes, os.path.join(self.folder, "start.sp"),
                                   aliases={"xpre.loop_c": "xpre.vc"})
        self.assertIn(".nodeset v(xpre.loop_c) = 1.04623\n", self.read("start.sp"))
        with self.assertRaises(MeasureError):
            operating_point.start_deck(deck, nodes, os.path.join(self.folder, "start.sp"),
                                       aliases={"xpre.loop_c": "xpre.cms"})

    def test_free_rails_drop_the_logic_levels(self):
        deck = self.write("run.sp", DECK)
        nodes = self.write("nodes.txt", NODES + ".ic v(avdd) = 3\n.ic v(initb) = 2.95\n.ic v(reset1) = 0.02\n")
        operating_point.start_deck(deck, nodes, os.path.join(self.folder, "start.sp"), free_rails=True)
        text = self.read("start.sp")
        self.assertIn(".nodeset v(outp) = 1.6474\n", text)
        self.assertNotIn("initb", text)
        self.assertNotIn("reset1", text)
        self.assertNotIn("v(avdd)", text)
        with self.assertRaises(MeasureError):
            operating_point.start_deck(deck, self.write("nodes.txt", NODES), os.path.join(self.folder, "start.sp"),
                                       free_rails=True)

    def test_no_node_voltages_fail(self):
        deck = self.write("run.sp", DECK)
        with self.assertRaises(MeasureError):
            operating_point.start_deck(deck, self.write("nodes.txt", "* nothing recorded\n"),
                                       os.path.join(self.folder, "start.sp"))
        with self.assertRaises(MeasureError):
            operating_point.start_deck(deck, os.path.join(self.folder, "missing.txt"),
                                       os.path.join(self.folder, "start.sp"))

    def test_garbled_node_voltage_fails(self):
        deck = self.write("run.sp", DECK)
        for line in (".ic v(outp) = nan\n", ".ic v(outp) 1.2\n", ".ic v(outp) = 1.2.3\n"):
            with self.assertRaises(MeasureError):
                operating_point.start_deck(deck, self.write("nodes.txt", NODES + line),
                                           os.path.join(self.folder, "start.sp"))

    def test_circuit_copy_drops_the_control_block(self):
        operating_point.circuit_deck(self.write("run.sp", DECK), os.path.join(self.folder, "circuit.sp"))
        self.assertEqual(self.read("circuit.sp"), "* run\nR1 outp 0 1k\n.end\n")
        with self.assertRaises(MeasureError):
            operating_point.circuit_deck(self.write("empty.sp", "* run\n.control\nop\n.endc\n.end\n"),
                                         os.path.join(self.folder, "circuit.sp"))


class Draw(Files):
    RUN = "const.const.run_pair = -1.15528e-05\nop1.start_pair = -1.15528e-05\n"

    def test_kept_draw_passes(self):
        values = operating_point.check_draw(self.write("draw.txt", self.RUN), mismatch=True)
        self.assertAlmostEqual(values["run_pair"], -1.15528e-05)

    def test_new_draw_fails_in_both_orders(self):
        for run, start in ((-1.15528e-05, 2.3e-05), (2.3e-05, -1.15528e-05)):
            path = self.write("draw.txt", f"const.run_pair = {run}\nop1.start_pair = {start}\n")
            with self.assertRaises(MeasureError):
                operating_point.check_draw(path, mismatch=True)

    def test_zero_draw_fails_only_under_mismatch(self):
        path = self.write("draw.txt", "const.run_pair = 0\nop1.start_pair = 0\n")
        operating_point.check_draw(path, mismatch=False)
        with self.assertRaises(MeasureError):
            operating_point.check_draw(path, mismatch=True)

    def test_missing_or_garbled_draw_fails(self):
        with self.assertRaises(MeasureError):
            operating_point.check_draw(os.path.join(self.folder, "missing.txt"), mismatch=False)
        for text in ("const.run_pair = -1e-5\n", "op1.start_pair = -1e-5\n", self.RUN + "run_sink = abc\n", ""):
            with self.assertRaises(MeasureError):
                operating_point.check_draw(self.write("draw.txt", text), mismatch=False)


if __name__ == "__main__":
    unittest.main()
