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
| preamp_core | spice/preamp_core.spice | CA and CB arrays, gain and init switches, balanced pseudo-resistor legs with their followers, PMOS input pair |
| preamp | spice/preamp.spice | preamp_core with the first-stage loads, Miller second stage and continuous-time CMFB |
| pseudo_bias | spice/pseudo_bias.spice | tuning divider and the replica section that sets the leg followers |
| phase_generator | spice/phase_generator.spice | clk, rst_n and chop level shifters, non-overlapping phases, Cint orientation controls |
| integrator | spice/integrator.spice | folded-cascode OTA, Cs, Cref and Cint with the three-level Cref select |
| window_comparator | spice/window_comparator.spice | two latched comparators, SR latches, down shifters |
| lockin_counter | rtl/lockin_counter.sv | reference synchroniser, signed accumulator over two reference periods, chop |
| forlock_channel | spice/forlock_channel.spice | the whole analog channel |

At each synchronised reference edge the counter toggles chop, and the integrator reverses Cint inside the next p1, so the integrator's residue carries over with its sign and only the two end residues reach the count (doc/design_review.rst, case S1).

## Results

Every figure below is from the schematic (no block is drawn yet) at the typical corner (tt, 3.3 V, 27 C), from `signoff sim signoff/forlock.toml BENCH --corner tt` in the faster ngspice build of the design machine. The channel and modulator runs used a copy of the configuration whose time limit was raised to two hours (`MINUTES=120` below), because the committed one stops them at 30 minutes for CI. None of them is a sign-off. Rows that are not met, or that CI cannot run, are listed in signoff/pending with their reason.

| Row | Bench figure | Limit | tt | Run |
|---|---|---|---|---|
| gain_error | preamp_ac.gain_error_db (40, 34, 26 dB) | at most 0.3 dB | 0.106, 0.072, 0.056 | preamp_ac, transient tone at 40 Hz |
| highpass_corner | preamp_ac.fc_hz (40, 34, 26 dB) | 0.3 to 3 Hz | 1.31, 1.15, 0.995 | preamp_ac, step-response fit |
| input_noise | preamp_noise.noise_nv | at most 400 nV/rtHz | no figure (no operating point) | preamp_noise |
| thd | preamp_thd.thd_pct | at most 0.3% | 0.085 | preamp_thd |
| preamp_stability, cmfb_stability | preamp_loop.pm_deg, preamp_cmfb.pm_deg | at least 45 deg | no figure (no operating point) | preamp_loop, preamp_cmfb |
| modulator_linearity | modulator.inl_pct | at most 1% | 0.0029 | modulator, seven static inputs, about 45 min in the faster build |
| integrator_stability | integrator_loop.pm_deg | at least 45 deg | no figure with the bias block in place (92.4 with an ideal stand-in for the bias block) | integrator_loop |
| bias_startup | bias_startup.settle_us | at most 200 us | 71.8 | bias_startup |
| sensor_current_a, sensor_current_b | bias_startup.isens_a_ua, isens_b_ua | 8 to 12 uA | 10.04, 10.04 | bias_startup |
| count_typical | channel.count | 35 to 65 | 52 (valid at 202.25 ms) | channel, counter co-simulated, 65 min in the faster build |
| supply_current | channel.idd_ua | at most 150 uA | 65.8 | channel, averaged over the count window, less the two sensor currents |
| counter_bench, counter_bench_checks | counter_tb.failures, counter_tb.checks | 0, at least 1000 | 0, 45426 | counter_tb (Icarus) |
| counter_reset | counter_reset.unknown_bits | 0 | 0 | counter_reset (Icarus) |

Under mismatch (gain_error_mismatch, 8 samples at tt) two samples gave gain errors of at most 0.13 dB, and six gave no figure because their step response is not a single exponential while the high-pass still settles from its power-up offset. The rows model_agreement, count_corners and the counter's flow rows have no figure yet, and the stretch row common_rejection has none either (no operating point). In the last CI run on a clean clone (stock ngspice build), the fast corner gave gain errors of at most 0.155 dB and corners of 1.20 to 1.35 Hz, THD was 0.216% at slow, and the bias block settled in 76.1 us at slow and 69.1 us at fast with 9.35 and 10.85 uA. The slow preamp_ac run did not finish within its 60 minutes there.

## Set up and run

The project needs `signoff`, the tested sign-off command installed on the machine, together with ngspice 45, Icarus Verilog and Python 3 with NumPy, and the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

    make build                                   # the co-simulation image of the counter, from source
    make sim BENCH=channel CORNER=tt MINUTES=120 # the whole channel, counter co-simulated
    make test                                    # the measurement and counter tests

`make sim BENCH=preamp_ac CORNER=slow` runs any other bench at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Notes

- The design's failures and their fixes are kept in doc/notes/, and the review of the plan in doc/design_review.rst.
- The channel and modulator benches take longer than CI allows with its ngspice build (doc/notes/channel-run-time.md). CI stops them at 30 minutes, and their rows stay open.
- ngspice finds no DC operating point for the closed-loop preamplifier (doc/notes/preamp-operating-point.md). The transient benches start from a supply ramp, and the AC and noise benches carry an operating-point aid, which does not yet hold for every analysis.
