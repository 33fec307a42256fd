import math
import os
import unittest

import numpy as np

from measure import model_runs, wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def preamp_runs(gain=99.0, fc=0.65, lag=0.0, step=0.5e-3, offset=2e-3, drift=1e-3):
    """A stepped and a still preamp run with a high-pass, its legs lagging, and a shared drift."""
    time = np.arange(0, 51.01e-3, 10e-6)
    tau = 1 / (2 * math.pi * fc)
    after = np.clip(time - model_runs.STEP_AT_S, 0, None)
    stepped_in = np.where(time >= model_runs.STEP_AT_S, step, 0.0)
    # the lagging response written from its two exponentials, not from the measure's own function
    if lag == 0:
        shape = np.exp(-after / tau)
    else:
        root = math.sqrt(1 - 4 * lag / tau)
        fast, slow = (1 + root) / (2 * lag), (1 - root) / (2 * lag)
        shape = (fast * np.exp(-slow * after) - slow * np.exp(-fast * after)) / (fast - slow)
    response = np.where(time >= model_runs.STEP_AT_S, gain * step * shape, 0.0)
    wander = offset + drift * time / time[-1]
    still = {"time": time, "input": np.full_like(time, 1e-4), "output": wander,
             "isens_a": np.full_like(time, 10.1e-6), "isens_b": np.full_like(time, 9.9e-6)}
    stepped = dict(still, input=still["input"] + stepped_in, output=wander + response)
    return stepped, still


def modulator_run(input_level=0.05, input_gain=1.65, pulse=0.33, leak=3e-4, periods=14,
                  up_trip=0.2, down_trip=-0.2):
    """A first-order three-level loop, written as the rerun's vectors at 1 us resolution."""
    vint, decision = 0.0, 0
    residues, decisions = [], []
    for _ in range(periods):
        residues.append(vint)
        decisions.append(decision)
        vint = (1 - leak) * vint + input_gain * input_level - pulse * decision
        decision = int(vint > up_trip) - int(vint < down_trip)
    time = np.arange(0, periods * 0.5e-3, 1e-6)
    clock = np.where((time % 0.5e-3) >= 0.25e-3, 1.2, 0.0)
    period = np.minimum((time // 0.5e-3).astype(int), periods - 1)
    # read 1 us before each clk rising edge: vint and the decision of that period
    vectors = {
        "time": time,
        "clk": clock,
        "vint": 1.65 + np.array(residues)[period],
        "vcm": np.full_like(time, 1.65),
        "up": np.where(np.array(decisions)[period] > 0, 1.2, 0.0),
        "down": np.where(np.array(decisions)[period] < 0, 1.2, 0.0),
        "vdiff": np.full_like(time, input_level),
    }
    return vectors


def staircase(levels, decide, vcm=1.65):
    """The comparator rerun: one level a 20 us period, p2 high in its first half."""
    time = np.arange(0, (len(levels) + 1) * 20e-6, 0.1e-6)
    index = np.minimum((time // 20e-6).astype(int), len(levels) - 1)
    vint = vcm + np.array(levels)[index]
    decisions = np.array([decide(level) for level in levels])[index]
    return {
        "time": time,
        "p2": np.where((time % 20e-6) < 10e-6, 3.3, 0.0),
        "up": np.where(decisions > 0, 3.3, 0.0),
        "down": np.where(decisions < 0, 3.3, 0.0),
        "vint": vint,
        "vcm": np.full_like(time, vcm),
    }


LEVELS = [0.17 + 0.003 * k for k in range(21)] + [-0.23 + 0.003 * k for k in range(21)]


class PreampStep(unittest.TestCase):
    def test_known_answer(self):
        found = model_runs.preamp_step(*preamp_runs())
        self.assertAlmostEqual(found["preamp_gain"], 99.0, places=2)
        self.assertAlmostEqual(found["highpass_hz"], 0.65, delta=0.001)
        self.assertLess(found["leg_lag"], 0.05e-3)
        self.assertAlmostEqual(found["input_step"], 0.5e-3, places=9)
        self.assertAlmostEqual(found["isens_a"], 10.1e-6, places=12)
        self.assertAlmostEqual(found["isens_b"], 9.9e-6, places=12)

    def test_lagging_legs(self):
        found = model_runs.preamp_step(*preamp_runs(fc=0.72, lag=2.5e-3))
        self.assertAlmostEqual(found["preamp_gain"], 99.0, places=2)
        self.assertAlmostEqual(found["highpass_hz"], 0.72, delta=0.002)
        self.assertAlmostEqual(found["leg_lag"], 2.5e-3, delta=0.05e-3)

    def test_drift_drops_out(self):
        calm = model_runs.preamp_step(*preamp_runs(drift=0.0))
        drifting = model_runs.preamp_step(*preamp_runs(drift=5e-3))
        self.assertAlmostEqual(calm["highpass_hz"], drifting["highpass_hz"], places=6)

    def test_inverted_output_fails(self):
        stepped, still = preamp_runs(gain=-99.0)
        with self.assertRaises(wrdata.MeasureError):
            model_runs.preamp_step(stepped, still)

    def test_no_decay_fails(self):
        stepped, still = preamp_runs()
        stepped["output"] = still["output"] + np.where(stepped["time"] > model_runs.STEP_AT_S, 0.05, 0.0)
        stepped["output"][-100:] += 0.01
        with self.assertRaises(wrdata.MeasureError):
            model_runs.preamp_step(stepped, still)

    def test_short_run_fails(self):
        stepped, still = preamp_runs()
        for run in (stepped, still):
            for name in run:
                run[name] = run[name][:2000]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.preamp_step(stepped, still)

    def test_missing_vector_fails(self):
        stepped, still = preamp_runs()
        del still["isens_b"]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.preamp_step(stepped, still)


def init_run(level=6.9e-3, stop=1.0e-3):
    """The init rerun: zero while init is high, then the released level settling in 30 us."""
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    output = np.where(time > 0.4e-3, level * (1 - np.exp(-(time - 0.4e-3) / 30e-6)), 0.0)
    return {"time": time, "output": output}


class InitOffset(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(model_runs.init_offset(init_run()), 6.9e-3, places=7)

    def test_negative_level(self):
        self.assertAlmostEqual(model_runs.init_offset(init_run(level=-3.2e-3)), -3.2e-3, places=7)

    def test_reads_before_the_step(self):
        # a step after 1.0 ms is not the release's offset
        run = init_run(stop=1.5e-3)
        run["output"] = np.where(run["time"] >= model_runs.STEP_AT_S, 0.05, run["output"])
        self.assertAlmostEqual(model_runs.init_offset(run), 6.9e-3, places=7)

    def test_short_run_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            model_runs.init_offset(init_run(stop=0.8e-3))

    def test_missing_vector_fails(self):
        run = init_run()
        del run["output"]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.init_offset(run)


class ModulatorSteps(unittest.TestCase):
    def test_known_answer(self):
        found = model_runs.modulator_steps(modulator_run(), leak=3e-4)
        self.assertAlmostEqual(found["input_gain"], 1.65, places=6)
        self.assertAlmostEqual(found["pulse_step"], 0.33, places=6)

    def test_negative_input(self):
        found = model_runs.modulator_steps(modulator_run(input_level=-0.07), leak=3e-4)
        self.assertAlmostEqual(found["input_gain"], 1.65, places=6)
        self.assertAlmostEqual(found["pulse_step"], 0.33, places=6)

    def test_wrong_loop_sign_fails(self):
        vectors = modulator_run()
        vectors["up"], vectors["down"] = vectors["down"], vectors["up"]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.modulator_steps(vectors, leak=3e-4)

    def test_no_pulses_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            model_runs.modulator_steps(modulator_run(input_level=0.005, periods=8), leak=3e-4)

    def test_missing_vector_fails(self):
        vectors = modulator_run()
        del vectors["vcm"]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.modulator_steps(vectors, leak=3e-4)


class ComparatorTrips(unittest.TestCase):
    def test_known_answer(self):
        found = model_runs.comparator_trips(staircase(LEVELS, lambda v: int(v > 0.2055) - int(v < -0.1815)))
        self.assertAlmostEqual(found["threshold_up"], 0.2055, delta=0.0016)
        self.assertAlmostEqual(found["threshold_down"], -0.1815, delta=0.0016)
        self.assertEqual(found["band_up"], 0.0)
        self.assertEqual(found["band_down"], 0.0)

    def test_unequal_offsets_in_both_orders(self):
        first = model_runs.comparator_trips(staircase(LEVELS, lambda v: int(v > 0.19) - int(v < -0.21)))
        second = model_runs.comparator_trips(staircase(LEVELS, lambda v: int(v > 0.21) - int(v < -0.19)))
        self.assertAlmostEqual(first["threshold_up"], 0.19, delta=0.0016)
        self.assertAlmostEqual(first["threshold_down"], -0.21, delta=0.0016)
        self.assertAlmostEqual(second["threshold_up"], 0.21, delta=0.0016)
        self.assertAlmostEqual(second["threshold_down"], -0.19, delta=0.0016)

    def test_mixed_band(self):
        def decide(level):
            if -0.205 < level < -0.195:
                return -1 if round(level * 1000) % 2 else 0
            return int(level > 0.2) - int(level < -0.2)
        found = model_runs.comparator_trips(staircase(LEVELS, decide))
        self.assertAlmostEqual(found["threshold_down"], -0.2, delta=0.003)
        self.assertGreater(found["band_down"], 0.002)

    def test_trip_outside_staircase_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            model_runs.comparator_trips(staircase(LEVELS, lambda v: int(v > 0.3) - int(v < -0.2)))

    def test_missing_vector_fails(self):
        vectors = staircase(LEVELS, lambda v: int(v > 0.2) - int(v < -0.2))
        del vectors["p2"]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.comparator_trips(vectors)


class OtaGain(unittest.TestCase):
    def sweep(self, gain):
        vsum = np.linspace(-5e-3, 5e-3, 5001)
        return {"vsum": vsum, "vint": 1.65 - 1.4 * np.tanh(gain * vsum / 1.4), "vcm": np.full_like(vsum, 1.65)}

    def test_known_answer(self):
        self.assertAlmostEqual(model_runs.ota_gain(self.sweep(7800)), 7800, delta=7800 * 0.03)
        self.assertAlmostEqual(model_runs.ota_gain(self.sweep(3000)), 3000, delta=3000 * 0.03)

    def test_wrong_sign_fails(self):
        vectors = self.sweep(7800)
        vectors["vint"] = 3.3 - vectors["vint"]
        with self.assertRaises(wrdata.MeasureError):
            model_runs.ota_gain(vectors)


class GarbledFiles(unittest.TestCase):
    def test_garbled_rerun_output_fails(self):
        with self.assertRaises(wrdata.MeasureError):
            wrdata.read(os.path.join(CASES, "model_rerun_garbled.txt"))


if __name__ == "__main__":
    unittest.main()
