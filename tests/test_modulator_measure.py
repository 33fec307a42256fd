import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure import modulator, wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

PERIOD = 500e-6
FULL_SCALE = 0.198
STEP = 0.33
THRESHOLD = 0.2
LEVELS = np.linspace(-0.8, 0.8, 7) * FULL_SCALE
PERIODS = 40


def ideal_run(levels=LEVELS, per_level=PERIODS + 3, bow=0.0, grid=5e-6, dvdd=1.2, settle=100e-9,
              breakpoints=True):
    """Waveforms of a first-order three-level modulator, sampled as the bench writes them.

    bow adds bow * x**2 / FULL_SCALE to the integrated input, so the density is u + bow u**2.
    vint takes each transfer settle seconds after the clk rising edge. With breakpoints, a
    sample also falls where each clk ramp starts and ends, as ngspice places one at every PWL
    corner.
    """
    periods = len(levels) * per_level + 4
    edges = 252.5e-6 + PERIOD * np.arange(periods)
    level_of = np.repeat(levels, per_level)
    level_of = np.concatenate([[levels[0]], level_of, np.full(3, levels[-1])])

    held = np.zeros(periods)
    decision = np.zeros(periods, dtype=int)
    state, last = 0.013, 0
    for n in range(periods):
        x = level_of[n]
        state += STEP / FULL_SCALE * (x + bow * x * x / FULL_SCALE) - STEP * last
        held[n] = state
        last = 1 if state > THRESHOLD else (-1 if state < -THRESHOLD else 0)
        decision[n] = last

    time = np.arange(0.0, edges[-1] + PERIOD / 2, grid)
    if breakpoints:
        flips = np.concatenate([edges, edges + PERIOD / 2])
        corners = np.concatenate([flips - 50e-9, flips + 50e-9])
        time = np.union1d(time, corners[corners > 0])
    number = np.searchsorted(edges, time, side="right") - 1
    phase = time - edges[np.maximum(number, 0)]
    clock = np.where((number >= 0) & (phase < PERIOD / 2), dvdd, 0.0)
    # decisions change at clk falling, vint settles early in p2
    made = np.searchsorted(edges + PERIOD / 2, time, side="right") - 1
    current = np.where(made >= 0, decision[np.maximum(made, 0)], 0)
    up = np.where(current > 0, dvdd, 0.0)
    down = np.where(current < 0, dvdd, 0.0)
    settled = np.searchsorted(edges + settle, time, side="right") - 1
    vint = 1.65 + np.where(settled >= 0, held[np.maximum(settled, 0)], 0.0)
    # the input steps in mid-p2 of the period before the new level is first integrated
    changed = np.searchsorted(edges - PERIOD / 4, time, side="right")
    vdiff = level_of[np.clip(changed, 0, periods - 1)]
    return time, clock, up, down, vint, vdiff


SUPPLY_UA = {"idd_phase_ua": 1.0, "idd_integrator_ua": 22.0, "idd_comparator_ua": 4.0}
SUPPLY_CHARGES = {"idd_phase_ua": "charge_phase", "idd_integrator_ua": "charge_integrator",
                  "idd_comparator_ua": "charge_comparator"}

BENCH_SPEC = importlib.util.spec_from_file_location("modulator_bench", os.path.join(ROOT, "bench", "modulator.py"))
BENCH = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(BENCH)


def run_post_script(run, drop=None):
    """bench/modulator.py on a run written as the deck writes it, with constant supply currents."""
    time = run[0]
    names = ["time", "clk", "up", "down", "vint", "vdiff"]
    columns = list(run)
    for name, current in SUPPLY_UA.items():
        if SUPPLY_CHARGES[name] != drop:
            names.append(SUPPLY_CHARGES[name])
            columns.append(current * 1e-6 * time)
    with tempfile.TemporaryDirectory() as folder:
        np.savetxt(os.path.join(folder, "modulator.txt"), np.column_stack(columns),
                   header=" ".join(names), comments="")
        return subprocess.run([sys.executable, "bench/modulator.py"], cwd=ROOT, capture_output=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder), text=True)


def read_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def expected_inl(bow):
    u = LEVELS / FULL_SCALE
    density = u + bow * u * u
    fit = np.polyval(np.polyfit(u, density, 1), u)
    return 100.0 * np.max(np.abs(density - fit))


class KnownAnswer(unittest.TestCase):
    def test_ideal_stream_is_linear(self):
        result = modulator.linearity(*ideal_run())
        self.assertLess(result["inl_pct"], 0.05)
        self.assertAlmostEqual(result["step_v"], STEP, delta=0.001)
        self.assertAlmostEqual(result["fullscale_v"] / FULL_SCALE, 1.0, delta=0.005)

    def test_corrected_counts_match_the_density(self):
        result = modulator.linearity(*ideal_run())
        expected = PERIODS * result["inputs"] / FULL_SCALE
        np.testing.assert_allclose(result["corrected"], expected, atol=0.02)
        # the residue correction does real work here, so a swapped sign can't pass
        self.assertGreater(np.max(np.abs(result["counts"] - expected)), 0.1)

    def test_swapped_correction_sign_is_caught(self):
        inputs, counts, starts, ends, decisions, steps = modulator.counted_windows(*ideal_run())
        step = modulator.pulse_step(decisions, steps)
        expected = PERIODS * inputs / FULL_SCALE
        right = counts + (ends - starts) / step
        wrong = counts - (ends - starts) / step
        self.assertLess(np.max(np.abs(right - expected)), 0.02)
        self.assertGreater(np.max(np.abs(wrong - expected)), 0.2)

    def test_bow_reads_its_size(self):
        for bow in (0.02, -0.02):
            with self.subTest(bow=bow):
                result = modulator.linearity(*ideal_run(bow=bow))
                self.assertAlmostEqual(result["inl_pct"] / expected_inl(bow), 1.0, delta=0.1)

    def test_level_order_does_not_matter(self):
        rising = modulator.linearity(*ideal_run(bow=0.02))
        falling = modulator.linearity(*ideal_run(levels=LEVELS[::-1], bow=0.02))
        self.assertAlmostEqual(rising["inl_pct"], falling["inl_pct"], delta=0.05 * rising["inl_pct"])

    def test_positive_input_counts_up(self):
        result = modulator.linearity(*ideal_run())
        self.assertGreater(result["counts"][-1], 0.7 * PERIODS)
        self.assertLess(result["counts"][0], -0.7 * PERIODS)

    def test_forty_periods_read_full_scale(self):
        result = modulator.linearity(*ideal_run(), windows=7)
        self.assertEqual(result["inputs"].size, 7)
        self.assertAlmostEqual(result["fullscale_v"] / FULL_SCALE, 1.0, delta=0.01)
        np.testing.assert_allclose(result["inputs"], LEVELS, rtol=1e-6)

    def test_forty_agree_with_a_hundred(self):
        short = modulator.linearity(*ideal_run(bow=0.02))
        long = modulator.linearity(*ideal_run(per_level=103, bow=0.02), periods=100)
        self.assertAlmostEqual(short["inl_pct"] / expected_inl(0.02), 1.0, delta=0.1)
        self.assertAlmostEqual(short["inl_pct"] / long["inl_pct"], 1.0, delta=0.1)
        self.assertAlmostEqual(short["fullscale_v"] / long["fullscale_v"], 1.0, delta=0.01)

    def test_uncorrected_count_is_not_enough(self):
        # without the end residue a 40-period count is off by up to a pulse
        inputs, counts, starts, ends, decisions, steps = modulator.counted_windows(*ideal_run())
        expected = PERIODS * inputs / FULL_SCALE
        self.assertGreater(np.max(np.abs(counts - expected)), 0.3)


class BadInput(unittest.TestCase):
    def test_short_windows_fail(self):
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(*ideal_run(per_level=PERIODS + 2))

    def test_missing_input_fails(self):
        time, clock, up, down, vint, vdiff = ideal_run()
        keep = time < time[-1] - 10 * PERIOD
        run = [item[keep] for item in (time, clock, up, down, vint, vdiff)]
        self.assertEqual(modulator.linearity(*run)["inputs"].size, 6)
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(*run, windows=7)

    def test_short_run_fails(self):
        run = [item[:2000] for item in ideal_run()]
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(*run)

    def test_unequal_lengths_fail(self):
        run = list(ideal_run())
        run[3] = run[3][:-1]
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(*run)

    def test_flat_clock_fails(self):
        run = list(ideal_run())
        run[1] = np.zeros_like(run[1])
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(*run)

    def test_up_and_down_together_fail(self):
        run = list(ideal_run())
        run[3] = run[2].copy() + 1.2
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(*run)

    def test_inverted_loop_fails(self):
        time, clock, up, down, vint, vdiff = ideal_run()
        with self.assertRaises(wrdata.MeasureError):
            modulator.linearity(time, clock, down, up, vint, vdiff)

    def test_post_script_fails_without_output(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, "bench/modulator.py"], cwd=ROOT, capture_output=True,
                                  env=dict(os.environ, SIGNOFF_DIR=folder))
            self.assertNotEqual(done.returncode, 0)

    def test_post_script_fails_on_garbled_output(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "modulator_garbled.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "modulator.txt"), "w") as target:
                target.write(text)
            done = subprocess.run([sys.executable, "bench/modulator.py"], cwd=ROOT, capture_output=True,
                                  env=dict(os.environ, SIGNOFF_DIR=folder))
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(b"inl_pct", done.stdout)

    def test_post_script_reads_an_ideal_run(self):
        done = run_post_script(ideal_run())
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = read_figures(done.stdout)
        self.assertLess(figures["inl_pct"], 0.05)
        self.assertAlmostEqual(figures["pulse_step_v"], STEP, delta=0.001)

    def test_post_script_fails_on_a_coarse_grid(self):
        # a 5 us grid puts a sample after each edge into the vint read before it
        run = ideal_run(breakpoints=False)
        biased = modulator.linearity(*run)
        self.assertLess(biased["step_v"], 0.8 * STEP)
        done = run_post_script(run)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no sample between", done.stderr)
        self.assertNotIn("inl_pct", done.stdout)

    def test_post_script_fails_without_a_supply(self):
        done = run_post_script(ideal_run(), drop="charge_comparator")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("idd_", done.stdout)


class Supply(unittest.TestCase):
    def test_post_script_reads_each_supply(self):
        done = run_post_script(ideal_run())
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = read_figures(done.stdout)
        for name, current in SUPPLY_UA.items():
            self.assertAlmostEqual(figures[name] / current, 1.0, delta=0.002)

    def test_ripple_averages_out(self):
        time = np.linspace(0.0, 0.152, 30001)
        current = 20e-6 + 10e-6 * np.sign(np.sin(2 * np.pi * 2000 * time))
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
        self.assertAlmostEqual(BENCH.supply_current(time, charge, 0.140, 0.150) / 20e-6, 1.0, delta=0.005)

    def test_window_outside_the_run_fails(self):
        time = np.linspace(0.0, 0.145, 1001)
        with self.assertRaises(wrdata.MeasureError):
            BENCH.supply_current(time, 1e-6 * time, 0.140, 0.150)
        with self.assertRaises(wrdata.MeasureError):
            BENCH.supply_current(time, 1e-6 * time, 0.120, 0.110)


class Sampling(unittest.TestCase):
    def test_samples_at_each_ramp_pass(self):
        time, clock = ideal_run()[:2]
        BENCH.check_sampling(time, clock)

    def test_late_sample_fails(self):
        time, clock = ideal_run(breakpoints=False)[:2]
        with self.assertRaises(wrdata.MeasureError):
            BENCH.check_sampling(time, clock)

    def test_flat_clock_fails(self):
        time = np.linspace(0.0, 0.01, 1001)
        with self.assertRaises(wrdata.MeasureError):
            BENCH.check_sampling(time, np.zeros_like(time))


if __name__ == "__main__":
    unittest.main()
