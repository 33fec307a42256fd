import unittest

import numpy as np

from measure import channel, wrdata

DVDD = 1.2


def run(count=48, valid_at=0.2015, avdd_ua=120.0, dvdd_ua=3.0, sense_ua=(10.0, 10.5), stop=0.205):
    time = np.linspace(0, stop, 41001)
    vectors = {"time": time}
    vectors["valid"] = np.where(time > valid_at, DVDD, 0.0)
    word = count & 0xFFFF
    for bit in range(16):
        level = DVDD if (word >> bit) & 1 else 0.0
        vectors[f"c{bit}"] = np.where(time > valid_at, level, 0.0)
    vectors["charge_avdd"] = (avdd_ua + sense_ua[0] + sense_ua[1]) * 1e-6 * time
    vectors["charge_dvdd"] = dvdd_ua * 1e-6 * time
    vectors["charge_sense_a"] = sense_ua[0] * 1e-6 * time
    vectors["charge_sense_b"] = sense_ua[1] * 1e-6 * time
    return vectors


class ChannelMeasure(unittest.TestCase):
    def test_known_answer(self):
        figures = channel.measure(run(), DVDD)
        self.assertEqual(figures["count"], 48)
        self.assertAlmostEqual(figures["idd_ua"], 123.0, places=3)
        self.assertAlmostEqual(figures["valid_ms"], 201.5, delta=0.01)

    def test_negative_count_keeps_sign(self):
        self.assertEqual(channel.measure(run(count=-37), DVDD)["count"], -37)

    def test_sensor_current_is_removed_whatever_its_size(self):
        small = channel.measure(run(sense_ua=(8.0, 12.0)), DVDD)["idd_ua"]
        large = channel.measure(run(sense_ua=(12.0, 8.0)), DVDD)["idd_ua"]
        self.assertAlmostEqual(small, 123.0, places=3)
        self.assertAlmostEqual(large, 123.0, places=3)

    def test_bursts_are_averaged_by_charge(self):
        vectors = run()
        vectors["charge_avdd"] = vectors["charge_avdd"] + 1e-6 * np.floor(vectors["time"] / 0.01) * 0.01
        figures = channel.measure(vectors, DVDD)
        self.assertAlmostEqual(figures["idd_ua"], 124.0, delta=0.1)

    def test_no_valid_fails(self):
        vectors = run()
        vectors["valid"] = np.zeros_like(vectors["time"])
        with self.assertRaises(wrdata.MeasureError):
            channel.measure(vectors, DVDD)

    def test_run_ending_before_the_count_is_read_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            channel.measure(run(valid_at=0.2045), DVDD)

    def test_undefined_bit_fails(self):
        vectors = run()
        vectors["c3"] = np.full_like(vectors["time"], 0.5 * DVDD)
        with self.assertRaises(wrdata.MeasureError):
            channel.measure(vectors, DVDD)

    def test_missing_vector_fails(self):
        vectors = run()
        del vectors["c0"]
        with self.assertRaises(KeyError):
            channel.measure(vectors, DVDD)


if __name__ == "__main__":
    unittest.main()
