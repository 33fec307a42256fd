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

The table below is written by doc/results_table.py from the values.csv files that `signoff run` (or `signoff sim`) leaves, and from the rows of the configurations and their locked limits files. The Netlist column says where each figure comes from: the schematic, the extracted layout of the drawn preamp core, or the channel model. No figure comes from the model yet, because the model is not built.

To fill it from a whole sign-off run:

    signoff run signoff/forlock.toml
    signoff run signoff/preamp_core.toml
    python3 doc/results_table.py

The script fails on a missing or garbled values.csv and leaves its targets as they were.

<!-- results table: begin -->
The table is filled from the CI run.
<!-- results table: end -->

## Plots

All plots are drawn by doc/plots.py (`make plots`) from the tt runs of `signoff sim` left in build/signoff. They show the schematic. Each title names the bench, the corner and the date of its run.

![Preamplifier gain](preamp_gain.png)

Differential gain from the sensor-node difference to the output at the three gain settings (preamp_ac, `signoff sim signoff/forlock.toml preamp_ac --corner tt --samples 0`). The high-pass corner sits near 0.74 Hz at every setting because each gain group has its own leg.

![Input noise](preamp_noise.png)

Input-referred noise at 40 dB with both sensors in place, from one .noise sweep from 0.1 Hz to 1 kHz (bench/preamp_noise_sweep.sp, `signoff sim signoff/forlock.toml preamp_noise_sweep --corner tt`). The limit applies at 10 Hz only. The sweep reuses the power-up start of preamp_noise and reads the same figure at 10 Hz. The preamplifier is a continuous-time circuit, so .noise applies to it directly.

![Pulse density](modulator_density.png)

Pulse density of the modulator for seven static inputs from -80% to +80% of full scale, 40 clock periods each, and the error from the least-squares line in % of the pulse limit (modulator, `signoff sim signoff/forlock.toml modulator --corner tt`). Each count is corrected by the change of vint over its window, as bench/modulator.py does.

![Preamp core layout](preamp_core_layout.png)

The drawn preamp core, 243.0 by 474.7 um, from layout/preamp_core.py (drawn by layout/plot_layout.py, `make layout-png`). The CA and CB units of both sides share one common-centroid array with a ring of dummies, and the input pair is a common-centroid quad.

A plot of the count against modulation depth needs the channel model and is not included.
