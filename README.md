# Forlock

Forlock is one readout channel for a resistive microbolometer on IHP SG13G2. It turns the 10 Hz lock-in amplitude of a chopped infrared signal into a signed count over two reference periods. The lock-in is done in the pulse domain: a three-level switched-capacitor modulator emits up and down pulses, and a counter adds or subtracts them according to the reference phase, so the channel has no analog demodulator or filter. The analog part runs from avdd (3.0 to 3.6 V) on 3.3 V sg13_hv MOS, and the counter is SystemVerilog for the kit's 1.2 V standard cells on dvdd.

```
  bias ── isens_a ── ina ──┐                                      up_h, down_h
       ── isens_b ── inb ──┤ preamp ── outp, outn ──► integrator ◄───────────── window_comparator ── up, down ──► lockin_counter ──► count, valid
  Ractive    Rblind        │   ▲ vgs, vfp                   │ vint ─────────────►                                  │    ▲ clk, rst_n, ref
                    pseudo_bias ◄── itune                   ▲ p1, p2, cn, cf                                      │
                                                      phase_generator ◄──────────── clk, rst_n, chop ◄─────────────┘
```

| Block | File | What it is |
|---|---|---|
| bias | spice/bias.spice | beta multiplier on rppd with start-up and a CTAT branch, two cascoded 10 uA sensor sources, 2 uA bias sinks, rhigh reference ladder |
| preamp_core | spice/preamp_core.spice | CA and CB arrays, gain and init switches, one balanced pseudo-resistor leg a gain group (unit 1, unit 2, units 3 to 5) with its followers, PMOS input pair |
| preamp | spice/preamp.spice | preamp_core with the first-stage loads, Miller second stage and continuous-time CMFB |
| pseudo_bias | spice/pseudo_bias.spice | tuning divider, and a saturated replica section in a loop with an error amplifier that sets the leg followers |
| phase_generator | spice/phase_generator.spice | clk, rst_n and chop level shifters, non-overlapping phases from gate delays, chop retimed through p2 and p1 latches, Cint orientation controls |
| integrator | spice/integrator.spice | folded-cascode OTA, Cs, Cref and Cint with the three-level Cref select |
| window_comparator | spice/window_comparator.spice | two latched comparators, SR latches, down shifters |
| lockin_counter | rtl/lockin_counter.sv | reference synchroniser, signed accumulator over two reference periods, chop |
| forlock_channel | spice/forlock_channel.spice | the whole analog channel |

At each synchronised reference edge the counter toggles chop, and the integrator reverses Cint inside the next p1, so the integrator's residue carries over with its sign and only the two end residues reach the count (doc/design_review.rst, case S1).

## Results

Every figure below comes from the CI run named under the table, on this machine: the schematic, or the extracted layout for the drawn preamp core, as the Netlist column says. Only a `signoff run` that ends SIGNOFF PASS is signed off; signoff/forlock.toml ended SIGNOFF OPEN.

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

The table above is written by doc/results_table.py from the values that a `signoff run` leaves, and the run it comes from is named under it. Rows that are not met are listed in signoff/pending with their reason.

In that CI run the channel counted 53, 52 and 53 at tt, slow and fast, and the model 51, 52 and 52 from the same runs' block reruns (3.77%, 0% and 1.89%). The model starts from the preamplifier output that the init release leaves with the integrator's Cs on one output, 6.86, 3.22 and 11.30 mV from the init rerun; without it the model counted 50, 52 and 49 in the CI run of 2026-12-22 (doc/notes/model-init-offset.md). The reruns took 109, 112 and 104 s of CPU (rerun_cpu_s).

Wall times in that CI run, one ngspice thread a run, both configurations side by side on 8 cores: channel 63.9, 66.0 and 67.6 minutes at tt, slow and fast, modulator 20.6 to 21.1 minutes, the counter's flow 1.7 minutes, and every other bench run under 3 minutes. The whole CI run took about 72 minutes; the previous one, on the same channel deck, took about 65 with the channel at 58.7 to 60.2 minutes, so the difference is the machine's load.

## Channel model

model/channel.py is a discrete-time model of the whole channel, one step a clock period. The sensor currents feed the bridge, and the active sensor steps by the modulation depth while the modulation is high. The preamplifier is a gain and a high-pass pole whose legs return the output's charge with a lag of a few milliseconds (doc/notes/model-preamp-step-shape.md), with the legs' Ix tanh(v/4Ut) law switched in only when the output swing exceeds a tenth of 8 Ut. It starts from the output that the init release leaves while the integrator's Cs hangs on one output (init_offset), and relaxes from there to its rest offset (doc/notes/model-init-offset.md). The integrator samples outp at the end of p1 and outn at the end of p2, adds the input step less one pulse step for each decision, and loses a share of its residue each clock to the OTA's finite gain. The two comparators decide at clk falling against their own trip points. The counter is modelled register for register after rtl/lockin_counter.sv, on the channel bench's clock, reset and reference, and Cint is reversed in the p1 after each chop toggle, after that clock's decision. Noise is the preamplifier's input noise density, drawn from a seeded generator once for each sample, and is off in the comparison with the transistors.

The channel bench is a command bench (bench/channel.py). It writes its decks into the run folder with the corner's header and netlist, starts the whole-channel run (bench/channel.sp), and runs the block reruns one after another while the channel runs:

| Rerun | Deck | Parameters |
|---|---|---|
| OTA DC sweep | bench/channel_ota.sp | leak = (Cs + Cref) / (A Cint) |
| comparator staircase, 5 mV steps | bench/channel_comparator.sp | threshold_up, threshold_down |
| 0.05% sensor step at 1.0 ms, and the same run without it, 51 ms | bench/channel_preamp.sp | isens_a, isens_b, preamp_gain, highpass_hz, leg_lag, preamp_offset |
| the first millisecond with the integrator's Cs sampling the preamp outputs | bench/channel_init.sp | init_offset, the output left by the init release (doc/notes/model-init-offset.md) |
| modulator at a quarter of full scale, 8 clock periods | bench/channel_modulator.sp | input_gain, pulse_step |

The measurements are in measure/model_runs.py. The bench prints the reruns' CPU time as rerun_cpu_s, against a budget of 3 minutes a corner. The bench then runs the model with noise off and prints count, idd_ua and valid_ms from the transistors, and model_count and model_error_pct (the difference in percent of the transistor count), with the parameters. It exits non-zero when a run or a measurement fails or a parameter is missing. `python3 bench/channel.py --stop-ms 3` cuts the channel run short while working on the reruns, and then prints no channel figures.

The long records use the model and the parameters the bench wrote at tt (model/parameters_tt.json, written by bench/channel.py with the channel cut to 1.2 ms, 2026-12-23). They are written to build/records, and their results are in doc/records.md:

    make records-depth    # count against depth, 0.005% to 0.5%, at 40, 34 and 26 dB, noise off
    make records-noise    # count spread for windows of 2 to 32 reference periods, four seeds, at the noise density of the preamp_noise bench at tt
    make records-steps    # counts in 0.001% steps from 0.040% to 0.060%, noise off

## Set up and run

The project needs `signoff`, the tested sign-off command installed on the machine, together with ngspice 45, Icarus Verilog, Python 3 with NumPy, KLayout's Python module in $PYTHON_EXE (for the layout), OpenROAD-flow-scripts in $FLOW_HOME (for the counter's flow) and the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

    make build                        # the counter's co-simulation image and the preamp core's GDS
    make test                         # the measurement, model and counter tests
    make sim BENCH=preamp_ac CORNER=slow  # one bench at one corner
    make signoff                      # signoff run signoff/forlock.toml
    make flow                         # the counter through the kit's OpenROAD flow
    make layout-png                   # doc/preamp_core_layout.png from the drawn core
    make crossings                    # every block's short benches at the crossings of the ranges (outside CI)
    make sim BENCH=channel CORNER=tt  # the whole channel with the model's block reruns (about an hour)

There are two configurations. signoff/forlock.toml holds every row of the channel on the schematic, and signoff/preamp_core.toml holds the drawn preamp core: DRC, LVS, extraction and the rows gain_error, highpass_corner and input_noise on its extracted netlist, with the layout fault summing_node_via. CI (`.ci/run`) builds, runs `make test`, runs `signoff run` on both configurations side by side, prints the wall time of each bench run and then signoff/pending. The channel bench is the longest job of CI.

The counter is taken from RTL to a routed layout by the kit's OpenROAD-flow-scripts in $FLOW_HOME, with the design configuration, SDC and Tcl in flow/ and every result under build/flow. `make flow` runs it alone, and `signoff sim signoff/forlock.toml counter_flow --corner tt` runs it as the counter_flow bench. It prints three figures: the worst setup and hold slack of the routed layout over the slow and fast Liberty corners (setup_slack_ns, hold_slack_ns, extracted parasitics, 5% derate), and the router's DRC violations plus the nets that break the antenna rule (violations). The counter is clocked at 2 kHz, so setup holds by almost the whole 500 us period, and the hold slack and the routed violations are the figures that bind. A run takes about two minutes of CPU on two threads.

## Layout

The preamp core is drawn by layout/preamp_core.py, a klayout.db script that places the kit's PCells and draws straight wires: CA and CB of both sides in one common-centroid array of 0.2 pF units with a ring of dummies, the input pair as a common-centroid quad, and the legs, switches and gain decode in rows beside them. `make layout` writes build/layout/preamp_core.gds, which is never committed. The schematic holds each CA as one plate, which LVS matches to its 100 drawn units (doc/notes/preamp-ca-units.md).

![preamp core layout](doc/preamp_core_layout.png)

## Notes

- The datasheet, with pins, operating conditions, results and plots, is doc/datasheet.md.
- The design's failures and their fixes are kept in doc/notes/, the reviews in doc/design_review.rst and the crossing runs in doc/crossings.md.
- The channel costs about twice its run-time budget (doc/notes/channel-run-time.md). Its clock, reset, reference and modulation sources are written out edge by edge by bench/clock_sources.py, each 100 ns edge in four pieces, because runs stopped at clock edges with a nan iterate on one straight ramp (doc/notes/phase-generator-gate-delays.md).
- ngspice finds no DC operating point for the closed-loop preamplifier by itself. The small-signal benches take their operating point from a power-up transient, whose node voltages are applied as nodesets to the circuit sourced again, and include the operating-point aid of bench/preamp_op_aid.inc, which no transient bench includes.
