# Forlock

Forlock is one readout channel for a resistive microbolometer on IHP SG13G2. It turns the 10 Hz lock-in amplitude of a chopped infrared signal into a signed count over two reference periods. The lock-in is done in the pulse domain: a three-level switched-capacitor modulator emits up and down pulses, and a counter adds or subtracts them according to the reference phase, so the channel has no analog demodulator or filter. The analog part runs from avdd (3.0 to 3.6 V) on 3.3 V sg13_hv MOS, and the counter is SystemVerilog for the kit's 1.2 V standard cells on dvdd.

```
          isens_a ──┬── ina ──┐
   bias ─           │         ├─ preamp ── outp/outn ──► integrator ── vint ──► window_comparator ── up/down ──► lockin_counter ──► count, valid
          isens_b ──┼── inb ──┘    ▲ vgs, vfp                ▲ p1, p2, cn, cf      (up_h, down_h back to the integrator)        │ ref, clk, rst_n
                 Ractive  Rblind   pseudo_bias ◄─ itune    phase_generator ◄─ clk, rst_n ◄──────────────────── chop ◄──────────────┘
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

Every figure below is from the schematic (no block is drawn yet) at the typical corner (tt, 3.3 V, 27 C), from `signoff sim signoff/forlock.toml BENCH --corner tt` in the session's ngspice build. None of them is a sign-off. Rows that are not met, or that CI cannot run, are listed in signoff/pending with their reason.

RESULTS_TABLE

## Set up and run

The project needs `signoff`, the tested sign-off command installed on the machine, together with ngspice 45, Icarus Verilog and Python 3 with NumPy, and the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

    make build                                   # the co-simulation image of the counter, from source
    make sim BENCH=channel CORNER=tt             # the whole channel, counter co-simulated
    make test                                    # the measurement and counter tests

`make sim BENCH=preamp_ac CORNER=slow` runs any other bench at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) builds, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Notes

- The design's failures and their fixes are kept in doc/notes/, and the review of the plan in doc/design_review.rst.
- The channel and modulator benches take longer than CI allows with its ngspice build (doc/notes/channel-run-time.md). CI stops them at 30 minutes, and their rows stay open.
- ngspice finds no DC operating point for the closed-loop preamplifier (doc/notes/preamp-operating-point.md). The transient benches start from a supply ramp, and the AC and noise benches carry an operating-point aid, which does not yet hold for every analysis.
