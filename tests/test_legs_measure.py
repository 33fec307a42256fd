import unittest

import numpy as np

from measure import legs
from measure.wrdata import MeasureError

TIME = np.linspace(0, 3e-3, 3001)


def record(setting, offsets):
    """Summing nodes at 1.5 V and every inner node offset by offsets[name] mV from 1 ms on."""
    vectors = {"sa": np.full_like(TIME, 1.5), "sb": np.full_like(TIME, 1.5)}
    for side in ("a", "b"):
        for unit in ("1", "2", "3"):
            for node in legs.INNER:
                name = f"{side}{unit}.{node}"
                vectors[name] = 1.5 + np.where(TIME >= 1e-3, offsets.get(name, 0.0) * 1e-3, 0.0)
    return vectors


class BiasError(unittest.TestCase):
    def test_known_answer(self):
        vgs = 0.5 - 0.05 * np.exp(-TIME / 0.2e-3)
        expected = 0.05 * np.exp(-5) / 0.5 * 100
        self.assertAlmostEqual(legs.bias_error_pct(TIME, vgs, 1e-3), expected, delta=0.01 * expected)

    def test_sign_does_not_matter(self):
        low = 0.5 - 0.01 * (TIME < 2e-3)
        high = 0.5 + 0.01 * (TIME < 2e-3)
        self.assertAlmostEqual(legs.bias_error_pct(TIME, low, 1e-3), 2.0, places=6)
        self.assertAlmostEqual(legs.bias_error_pct(TIME, high, 1e-3), 2.0, places=6)

    def test_instant_outside_record_fails(self):
        with self.assertRaises(MeasureError):
            legs.bias_error_pct(TIME, np.full_like(TIME, 0.5), 4e-3)

    def test_dead_bias_fails(self):
        with self.assertRaises(MeasureError):
            legs.bias_error_pct(TIME, np.zeros_like(TIME), 1e-3)


class WorstOffset(unittest.TestCase):
    def test_known_answer(self):
        vectors = record(40, {"a1.c": -7.0, "b1.m2": 3.0})
        self.assertAlmostEqual(legs.worst_offset_mv(TIME, vectors, 40, 1e-3), 7.0, places=6)

    def test_worst_in_either_order(self):
        first = record(40, {"a1.m1": 4.0, "b1.m1": -9.0})
        second = record(40, {"a1.m1": -9.0, "b1.m1": 4.0})
        self.assertAlmostEqual(legs.worst_offset_mv(TIME, first, 40, 1e-3), 9.0, places=6)
        self.assertAlmostEqual(legs.worst_offset_mv(TIME, second, 40, 1e-3), 9.0, places=6)

    def test_parked_legs_are_left_out(self):
        vectors = record(40, {"a3.c": 50.0})
        self.assertAlmostEqual(legs.worst_offset_mv(TIME, vectors, 40, 1e-3), 0.0, places=6)
        self.assertAlmostEqual(legs.worst_offset_mv(TIME, vectors, 26, 1e-3), 50.0, places=6)

    def test_missing_node_fails(self):
        vectors = record(34, {})
        del vectors["b2.m1"]
        with self.assertRaises(MeasureError):
            legs.worst_offset_mv(TIME, vectors, 34, 1e-3)

    def test_garbled_record_fails(self):
        vectors = record(40, {})
        with self.assertRaises(MeasureError):
            legs.worst_offset_mv(TIME[::-1], vectors, 40, 1e-3)
        with self.assertRaises(MeasureError):
            legs.worst_offset_mv(TIME, vectors, 30, 1e-3)


if __name__ == "__main__":
    unittest.main()
