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

Every figure below comes from the schematic (no block is drawn yet), from `signoff sim signoff/forlock.toml BENCH --corner C` on this machine on 2026-12-22, one ngspice run a core with up to eight runs sharing the machine. None of them is a sign-off. Rows that are not met, or that CI cannot run, are listed in signoff/pending with their reason.

<!-- results table: begin -->
| Row | Bench figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| gain_error | preamp_ac.gain_error_db (40, 34, 26 dB) | at most 0.3 dB | 0.053, 0.021, 0.032 | 0.032, 0.010, 0.025 | 0.101, 0.047, 0.045 |
| gain_error_mismatch | preamp_ac.gain_error_db, 8 samples at tt | at most 0.3 dB | 0.019 to 0.088 (24 values) | | |
| highpass_corner | preamp_ac.fc_hz (40, 34, 26 dB) | 0.3 to 3 Hz | 0.739, 0.742, 0.738 | 0.724, 0.726, 0.723 | 0.712, 0.717, 0.708 |
| input_noise | preamp_noise.noise_nv | at most 400 nV/rtHz | 315 | 290 | 365 |
| thd | preamp_thd.thd_pct | at most 0.3% | 0.096 | 0.108 | 0.075 |
| thd_swing (project) | preamp_thd.swing_mvpp | at least 300 mVpp | 310.1 | 310.8 | 308.6 |
| preamp_stability | preamp_loop.pm_deg (40, 34, 26 dB) | at least 45 deg | 93.4, 96.1, 104.3 | no figure | 93.2, 95.4, 102.3 |
| cmfb_stability | preamp_cmfb.pm_deg | at least 45 deg | 15.3 | 18.5 | 11.9 |
| integrator_stability | integrator_loop.pm_deg | at least 45 deg | 92.5 | 93.3 | 91.9 |
| modulator_linearity | modulator.inl_pct | at most 1% | 0.66 | 1.65 | 1.06 |
| bias_startup | bias_startup.settle_us | at most 200 us | 71.8 | 76.1 | 69.1 |
| sensor_current_a, _b (project) | bias_startup.isens_a_ua, isens_b_ua | 8 to 12 uA | 10.04 | 9.35 | 10.85 |
| count_typical, count_corners | channel.count | 35 to 65 at tt, 25 to 80 | 50 | 52 | 53 |
| supply_current | channel.idd_ua | at most 150 uA at tt | 71.8 | 62.2 | 85.1 |
| model_agreement | channel.model_error_pct (count 52, model 51) | at most 5% | 1.92 | | |
| counter_bench, counter_bench_checks | counter_tb.failures, counter_tb.checks | 0, at least 1000 | 0, 45426 | | |
| counter_reset | counter_reset.unknown_bits | 0 | 0 | | |
| flow_setup_slack, flow_hold_slack, flow_violations | counter_flow.setup_slack_ns, hold_slack_ns, violations | at least 0 ns, at least 0 ns, 0 | 249797.7, 0.1248, 0 | | |
<!-- results table: end -->

The table above is written by doc/results_table.py from the values that a `signoff run` leaves; the run it comes from is named under it. Rows that are not met, or that CI cannot run, are listed in signoff/pending with their reason. The channel bench with the model ran in full at tt before CI (`signoff sim`, schematic, 2026-12-22): count 52, idd_ua 74.66, valid_ms 202.25, model count 51, model_error_pct 1.92, with 94 s of CPU for the block reruns. The remaining count of difference comes from a preamplifier offset at the init release that the reruns do not show (doc/notes/model-init-offset.md).

Run times on one core, as CPU time under the shared load: preamp_ac about 90 s a corner, preamp_thd about 20 s, preamp_noise a few seconds, preamp_loop 4 to 5 minutes, modulator about 21 minutes, channel about 58 minutes (valid at 202.25 ms in the 205 ms run, at every corner).

## Channel model

model/channel.py is a discrete-time model of the whole channel, one step a clock period. The sensor currents feed the bridge, and the active sensor steps by the modulation depth while the modulation is high. The preamplifier is a gain and a high-pass pole whose legs return the output's charge with a lag of a few milliseconds (doc/notes/model-preamp-step-shape.md), with the legs' Ix tanh(v/4Ut) law switched in only when the output swing exceeds a tenth of 8 Ut. The integrator samples outp at the end of p1 and outn at the end of p2, adds the input step less one pulse step for each decision, and loses a share of its residue each clock to the OTA's finite gain. The two comparators decide at clk falling against their own trip points. The counter is modelled register for register after rtl/lockin_counter.sv, on the channel bench's clock, reset and reference, and Cint is reversed in the p1 after each chop toggle, after that clock's decision. Noise is the preamplifier's input noise density, drawn from a seeded generator once for each sample, and is off in the comparison with the transistors.

The channel bench is a command bench (bench/channel.py). It writes its decks into the run folder with the corner's header and netlist, starts the whole-channel run (bench/channel.sp), and runs the block reruns one after another while the channel runs:

| Rerun | Deck | Parameters |
|---|---|---|
| OTA DC sweep | bench/channel_ota.sp | leak = (Cs + Cref) / (A Cint) |
| comparator staircase, 5 mV steps | bench/channel_comparator.sp | threshold_up, threshold_down |
| 0.05% sensor step at 1.0 ms, and the same run without it, 51 ms | bench/channel_preamp.sp | isens_a, isens_b, preamp_gain, highpass_hz, leg_lag, preamp_offset |
| modulator at a quarter of full scale, 8 clock periods | bench/channel_modulator.sp | input_gain, pulse_step |

The measurements are in measure/model_runs.py. The reruns took 110 s of wall time at tt on a loaded machine (bench/channel.py run by hand with the corner's header and netlist and the channel cut to 0.02 ms), against a budget of 3 minutes. The bench then runs the model with noise off and prints count, idd_ua and valid_ms from the transistors, and model_count and model_error_pct (the difference in percent of the transistor count), with the parameters. It exits non-zero when a run or a measurement fails or a parameter is missing. `python3 bench/channel.py --stop-ms 3` cuts the channel run short while working on the reruns, and then prints no channel figures.

The long records use the model and the parameters the bench wrote at tt (model/parameters_tt.json, written by bench/channel.py in the run listed under Results). They are written to build/records:

    make records-depth    # count against depth, 0.005% to 0.5%, at 40, 34 and 26 dB, noise off
    make records-noise    # count spread for windows of 2 to 32 reference periods, 400 nV/rtHz, four seeds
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
