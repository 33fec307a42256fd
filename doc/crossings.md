# Crossings of the ranges

The three corners of signoff/forlock.toml hold supply, temperature and the passives together. `make crossings` (crossings/run.py) runs each block's short benches once at the crossings below, outside CI, on the schematic with no mismatch. The results here come from one run at commit a7771b9 on 2026-12-22 (`make crossings JOBS=3`, `signoff sim` for each case), with CA as one plate and the small-signal power-ups at 1e-14 A (doc/notes/preamp-ca-units.md).

| Crossing | MOS | avdd | dvdd | Temperature | Passives |
|---|---|---|---|---|---|
| slow_cold | ss | 3.0 V | 1.08 V | 0 C | wcs (the slow corner) |
| fast_hot_low | ff | 3.0 V | 1.08 V | 70 C | bcs |
| ss_bcs | ss | 3.0 V | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 3.6 V | 1.32 V | 70 C | wcs |
| shifter_ss | ss | 3.6 V | 1.08 V | 0 C | wcs |
| shifter_ff | ff | 3.6 V | 1.08 V | 70 C | bcs |

## Results

| Bench (row) | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| bias_startup, settle_us (at most 200) | 78.2 | 72.3 | 66.4 | 82.6 |
| bias_startup, sensor current (8 to 12 uA) | 9.35 | 10.60 | 11.64 | 8.68 |
| preamp_ac, gain_error_db (at most 0.3) | 0.031 | 0.104 | 0.061 | 0.055 |
| preamp_ac, fc_hz (0.3 to 3) | 0.724 to 0.727 | 0.697 to 0.704 | 0.882 to 0.885 | 0.581 to 0.589 |
| preamp_loop, pm_deg (at least 45) | 93.5 | 93.2 | 93.8 | 92.9 |
| preamp_loop, pm_init_deg, init high | 62.5 (40 dB only) | 51.0 (40 dB only) | 51.4 to 52.8 | 60.3 to 62.3 |
| preamp_cmfb, pm_deg (at least 45) | 78.8 | 65.8 | 71.5 | 75.2 |
| integrator_loop, pm_deg (at least 45) | 93.2 | 92.5 (after the fix below) | 93.4 (after the fix below) | 91.7 |
| modulator, inl_pct (at most 1) | 0.0162 | 0.0038 | 0.0127 (ideal source resistors, see below) | 0.0035 |

The clock level shifter at dvdd 1.08 V with avdd 3.6 V ran in the modulator bench: inl_pct 0.0051 at shifter_ss and 0.0042 at shifter_ff, so clk, rst_n and chop crossed into the 3.3 V domain at both ends.

## What failed

- integrator_loop at fast_hot_low: the post stopped because the loop gain's phase at 1 Hz is 84 degrees, not a lag, so no margin is read, and at ss_bcs the operating point failed. The cause was the bench's DC path, a weakly conducting NMOS that conducted far too much at ff and 70 C. With an ideal 1e13 Ohm resistor in its place both cases read a margin (doc/notes/integrator-loop-dc-path.md, `signoff sim build/crossings/CROSSING.toml integrator_loop --corner CROSSING --samples 0` at commit 4da5caf with the fix).
- modulator at ss_bcs: the run stopped 2.8 us into the supply ramp with clk turned into nan at the bench's rppd source resistor. The bench now drives clk, rst_n and chop through ideal 2 kOhm resistors (doc/notes/modulator-ss-bcs-power-up.md), and the case run again at commit 75ceb53 read inl_pct 0.0127, pulse step 0.302 V (`signoff sim build/crossings/ss_bcs.toml modulator --corner ss_bcs --samples 0`). The other modulator cases above ran with the rppd sources.
- preamp_loop prints the init-high margin only at 40 dB at slow_cold and fast_hot_low, as at the three corners (signoff/pending, init_power_up).

Every block now gives its figure at every crossing, and every figure meets its row. The init-high margins at 34 and 26 dB stay open under init_power_up in signoff/pending.
