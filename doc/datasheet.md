# Forlock readout channel

Forlock reads one resistive microbolometer against a blind twin and turns the 10 Hz lock-in amplitude of a chopped infrared signal into a signed count over two reference periods. It is built on IHP SG13G2, with 3.3 V sg13_hv MOS for the analog part and the kit's 1.2 V standard cells for the counter.

The lock-in is done in the pulse domain. A capacitive-feedback preamplifier takes the difference of the two sensor nodes, and a three-level switched-capacitor modulator with window comparators emits up and down pulses. The counter (rtl/lockin_counter.sv) adds or subtracts them according to the reference phase, so the channel has no analog demodulator or filter. Nothing is trimmed.

## Block diagram

```
  bias ── isens_a ── ina ──┐                                      up_h, down_h
       ── isens_b ── inb ──┤ preamp ── outp, outn ──► integrator ◄───────────── window_comparator ── up, down ──► lockin_counter ──► count, valid
  Ractive    Rblind        │   ▲ vgs, vfp                   │ vint ─────────────►                                  │    ▲ clk, rst_n, ref
                    pseudo_bias ◄── itune                   ▲ p1, p2, cn, cf                                      │
                                                      phase_generator ◄──────────── clk, rst_n, chop ◄─────────────┘
```

The analog channel is the subcircuit forlock_channel (spice/forlock_channel.spice), and the counter is the module lockin_counter. The sensors are outside the IP.

## Pins

Analog channel, forlock_channel:

| Pin | Direction | Level | Function |
|---|---|---|---|
| ina | analog | avdd | Active sensor node, fed 10 uA by the bias block, sensor to vss |
| inb | analog | avdd | Blind sensor node, fed 10 uA, sensor to vss |
| itune | input | avdd | Tuning current into the pin, 1 nA nominal, sets the high-pass corner |
| gain1, gain0 | input | avdd | Static gain select (table below) |
| init | input | avdd | High closes the reset switch across every CB for a fast start after power-up |
| clk | input | dvdd | Modulator clock, 2 kHz |
| rst_n | input | dvdd | Low holds Cint shorted and clears the comparator latches |
| chop | input | dvdd | Cint orientation, from the counter |
| up, down | output | dvdd | Modulator decisions, held for one clock period |
| avdd | supply | | Analog supply |
| dvdd | supply | | Logic supply of the level shifters and the counter |
| vss | ground | | Common ground |

Counter, lockin_counter:

| Pin | Direction | Function |
|---|---|---|
| clk | input | Same clock as the channel, samples up, down and ref on its rising edge |
| rst_n | input | Asynchronous reset, active low |
| ref | input | Lock-in reference, 10 Hz (100 clock periods high, 100 low) |
| up, down | input | Decisions from the channel |
| count[15:0] | output | Signed count over two reference periods |
| valid | output | Asserted once the first count is loaded, stays high |
| chop | output | Toggles at each synchronised reference edge |

| gain1 | gain0 | CB units | Gain |
|---|---|---|---|
| 0 | 0 | 1 | 100 (40.00 dB) |
| 0 | 1 | 2 | 50 (33.98 dB) |
| 1 | x | 5 | 20 (26.02 dB) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| clk frequency | | 2 | | kHz |
| ref frequency | | 10 | | Hz |
| itune | | 1 | | nA |
| Sensor resistance, each | | 100 | | kOhm |

Every figure is held at three corners, as set in signoff/forlock.limits.toml and signoff/preamp_core.limits.toml:

| Corner | Process | avdd (V) | dvdd (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typical |
| slow | ss | 3.0 | 1.08 | 0 | wcs |
| fast | ff | 3.6 | 1.32 | 70 | bcs |

## Operation

rst_n low resets the counter and the modulator, so the operating point is defined from the start. After rst_n rises, the counter opens its window on the first synchronised rise of ref and counts over two reference periods. It adds up minus down while the synchronised ref is high and subtracts it while ref is low. At each synchronised ref edge chop toggles, and the integrator reverses Cint in the next p1, so the integrator's residue carries over with its sign and only the two end residues reach the count. The count is loaded and valid is asserted at the rise that closes the window, and a new window starts at once.

The pulse density is Cs (outp - outn) / (Cref Vr), with Vr = 0.15 avdd, so full scale is about 0.2 V differential at the preamplifier's output and follows avdd. A 0.05% modulation of the active sensor in phase with ref gives a 0.5 mV step at ina, about 50 mV at the output at 40 dB, and about 51 counts at tt.

init is high for a short time after power-up and low in operation. The channel bench holds it high for the first 0.4 ms, and preamp_init checks the output step as it falls (rows init_release_overshoot and init_release_settling).

## Results

The table below is written by doc/results_table.py from the values.csv files that `signoff run` (or `signoff sim`) leaves, and from the rows of the configurations and their locked limits files. Every analog figure is from the schematic or, for the drawn preamp core, from its extracted layout, and the counter's figures come from its Icarus benches. model_agreement compares the transistor count with the channel model's count, which the channel bench computes from its block reruns at the same corner (README, Channel model); the figure is the difference in percent of the transistor count.

To fill it from a whole sign-off run:

    signoff run signoff/forlock.toml
    signoff run signoff/preamp_core.toml
    python3 doc/results_table.py

The script fails on a missing or garbled values.csv and leaves its targets as they were.

<!-- results table: begin -->

Channel (signoff/forlock.toml):

| Row | Figure | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|---|
| gain_error | preamp_ac.gain_error_db | at most 0.3 dB | 0.02 to 0.0519 | 0.00875 to 0.0308 | 0.0448 to 0.0997 | schematic |
| gain_error_mismatch | preamp_ac.gain_error_db | at most 0.3 dB, 8 mismatch samples | 0.00695 to 0.0603 | no figure | no figure | schematic |
| highpass_corner | preamp_ac.fc_hz | 0.3 to 3 Hz | 0.739 to 0.743 | 0.724 to 0.727 | 0.708 to 0.717 | schematic |
| input_noise | preamp_noise.noise_nv | at most 400 nV/rtHz | 314 | 289 | 363 | schematic |
| thd | preamp_thd.thd_pct | at most 0.3% | 0.096 | 0.108 | 0.0746 | schematic |
| preamp_stability | preamp_loop.pm_deg | at least 45 deg | 93.4 to 104 | 93.5 to 106 | 93.2 to 102 | schematic |
| cmfb_stability | preamp_cmfb.pm_deg | at least 45 deg | 74.4 | 78.8 | 66.1 | schematic |
| modulator_linearity | modulator.inl_pct | at most 1% | 0.00295 | 0.0163 | 0.00406 | schematic |
| integrator_stability | integrator_loop.pm_deg | at least 45 deg | 92.3 | 93.2 | 91.7 | schematic |
| bias_startup | bias_startup.settle_us | at most 200 us | 73.6 | 78.2 | 70.5 | schematic |
| count_typical | channel.count | 35 to 65 | 53 |  |  | schematic |
| count_corners | channel.count | 25 to 80 | 53 | 52 | 53 | schematic |
| model_agreement | channel.model_error_pct | at most 5% | 3.77 | 0 | 1.89 | schematic |
| supply_current | channel.idd_ua | at most 150 uA | 74.7 |  |  | schematic |
| common_rejection (stretch) | common_mode.rejection_db | at least 60 dB, 8 mismatch samples | 67.5 to 83.7 | no figure | no figure | schematic |
| counter_bench | counter_tb.failures | at most 0 | 0 |  |  | configured |
| counter_bench_checks | counter_tb.checks | at least 1000 | 45426 |  |  | configured |
| counter_reset | counter_reset.unknown_bits | at most 0 | 0 |  |  | configured |
| flow_setup_slack | counter_flow.setup_slack_ns | at least 0 ns | 249798 |  |  | configured |
| flow_hold_slack | counter_flow.hold_slack_ns | at least 0 ns | 0.125 |  |  | configured |
| flow_violations | counter_flow.violations | at most 0 | 0 |  |  | configured |
| thd_swing (project) | preamp_thd.swing_mvpp | at least 300 mVpp | 310 | 311 | 309 | schematic |
| leg_bias_settled (project) | leg_settling.vgs_error_pct | at most 1% | 1.66e-06 to 5.98e-06 | 3.48e-07 to 3.1e-06 | 0.0299 to 0.0331 | schematic |
| leg_midpoint_settled (project) | leg_settling.leg_offset_mv | at most 5 mV | 2.31 to 23.9 | 8.32 to 25.4 | 46.1 to 52.9 | schematic |
| leg_leakage (project) | leg_leakage.leak_fa | at most 20 fA | 15.5 to 19.1 | 16.9 to 18.1 | 4.26 to 14.9 | schematic |
| init_release_overshoot (project) | preamp_init.overshoot_pct | at most 10% | 0.00318 to 0.0328 | 0.0137 to 0.0853 | 0.00126 to 0.00949 | schematic |
| init_release_settling (project) | preamp_init.settle_us | at most 200 us | 24.6 to 99.5 | 26.3 to 105 | 23.4 to 96.7 | schematic |
| sensor_current_a (project) | bias_startup.isens_a_ua | 8 to 12 uA | 10 | 9.35 | 10.8 | schematic |
| sensor_current_b (project) | bias_startup.isens_b_ua | 8 to 12 uA | 10 | 9.35 | 10.8 | schematic |

Drawn preamp core (signoff/preamp_core.toml):

| Row | Figure | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|---|
| gain_error | preamp_ac.gain_error_db | at most 0.3 dB | 0.0258 to 0.0831 | 0.0176 to 0.0644 | 0.0476 to 0.126 | extracted |
| highpass_corner (project) | preamp_ac.fc_hz | 0.3 to 3 Hz | 0.74 to 0.744 | 0.718 to 0.72 | 0.758 to 0.769 | extracted |
| input_noise (project) | preamp_noise.noise_nv | at most 400 nV/rtHz | 329 | 301 | 393 | extracted |

Generated by doc/results_table.py from:

- /tmp/clean/build/signoff/forlock/spec/values.csv (CI (.ci/run) on a clean clone of commit 4a35a14, 2026-12-23, signoff run signoff/forlock.toml and signoff run signoff/preamp_core.toml)
- /tmp/clean/build/signoff/preamp_core/spec/values.csv (CI (.ci/run) on a clean clone of commit 4a35a14, 2026-12-23, signoff run signoff/forlock.toml and signoff run signoff/preamp_core.toml)

Netlist names the circuit behind each figure: schematic, extracted (the drawn core's layout), model, or configured (a command bench that brings its own design, such as the counter's Icarus benches). A range gives the least and greatest of several figures (gain settings or mismatch samples). A blank cell is a corner that the row does not cover. The verdicts are signoff's, and signoff/pending lists every row that is not met.

Both configurations ran in full in that CI run: signoff/forlock.toml ended SIGNOFF OPEN, with leg_midpoint_settled (missed at every corner) on signoff/pending, and signoff/preamp_core.toml ended SIGNOFF PASS; the faults of both passed. signoff draws the 8 mismatch samples of gain_error_mismatch and of the stretch row common_rejection at tt only, so their slow and fast cells hold no figure. The counter's flow rows come from its routed layout, timed at the flow's own slow and fast Liberty corners, and stand under tt, where the rows sit.

<!-- results table: end -->

## Plots

All plots are drawn by doc/plots.py (`make plots`). The first three come from the tt runs of `signoff sim` left in build/signoff and show the schematic, and each title names the bench, the corner and the date of its run. The count against depth comes from the channel model and the CI run's transistor counts, as its caption says.

![Preamplifier gain](preamp_gain.png)

Differential gain from the sensor-node difference to the output at the three gain settings (tt run of `signoff sim signoff/forlock.toml preamp_ac --samples 0`). The high-pass corner sits near 0.74 Hz at every setting because each gain group has its own leg.

![Input noise](preamp_noise.png)

Input-referred noise at 40 dB with both sensors in place, from one .noise sweep from 0.1 Hz to 1 kHz (bench/preamp_noise_sweep.sp, tt run of `signoff sim signoff/forlock.toml preamp_noise_sweep`). The limit applies at 10 Hz only. The sweep reuses the power-up start of preamp_noise and reads the same figure at 10 Hz. The preamplifier is a continuous-time circuit, so .noise applies to it directly.

![Pulse density](modulator_density.png)

Pulse density of the modulator for seven static inputs from -80% to +80% of full scale, 40 clock periods each, and the error from the least-squares line in % of the pulse limit (tt run of `signoff sim signoff/forlock.toml modulator`). Each count is corrected by the change of vint over its window, as bench/modulator.py does.

![Preamp core layout](preamp_core_layout.png)

The drawn preamp core, 243.0 by 474.7 um, from layout/preamp_core.py (drawn by layout/plot_layout.py, `make layout-png`). The CA and CB units of both sides share one common-centroid array with a ring of dummies, and the input pair is a common-centroid quad.

![Count against modulation depth](count_depth.png)

Count over two reference periods against modulation depth at the three gain settings, from the channel model with noise off (`make records-depth`, model/parameters_tt.json, the block parameters that the channel bench wrote at tt, 2026-12-23; doc/records.md), and the transistor counts at 0.05% and 40 dB from the CI run named under the results table (53, 52 and 53 at tt, slow and fast). The model saturates at 40 dB above about 0.45%.
