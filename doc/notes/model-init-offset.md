# Preamp offset from the init release in the channel

## Failure

In the CI run of 2026-12-22 (schematic) the transistors counted 53, 52 and 53 at tt, slow and fast, and the channel model 50, 52 and 49: 5.66% and 7.55% off at tt and fast, against 5%. The difference is at the preamplifier output. In the channel run the differential output steps as init falls at 0.4 ms and holds until the sensor step at 1.0 ms: +6.87 mV at tt, +3.23 mV at slow and +11.3 mV at fast (read at 1.0 ms from that run's channel.txt). The preamp rerun of the bench (bench/channel_preamp.sp, its outputs loaded with Cs to vcm) stays within 2 uV of zero through the release.

## Cause

The load on the outputs. In the channel the integrator's Cs hangs on outp in p1 and on outn in p2, so at the release one output carries Cs and the other does not, and the init switches' charge splits unequally between the sides. Variants of the rerun deck, run by hand at tt with the header and cells of a channel-bench run folder, to 1 to 12 ms:

| Load on the preamp outputs | Output at 1.0 ms |
|---|---|
| Cs to vcm on each side, the project's trtol | 0.000 mV |
| same, with the channel's trtol=1 and 10 us maximum step | 0.000 mV |
| one Cs switched by ideal switches between the outputs at the channel's phases | 13.10 mV |
| the integrator and phase generator, held in reset | 6.881 mV |
| the integrator, phase generator and comparators, reset released at 0.5 ms | 6.884 mV |
| the whole channel (CI run) | 6.867 mV |

So the solver options play no part, and the real sampling network gives the channel's figure, running or in reset.

The output then relaxes with the high-pass. Fitted against the model's output at every clock of the CI run at tt, the transistors' output is the model's plus 17.4 e^(-t/tau) - 10.5 mV (0.03 mV rms of residue, fc 0.735 Hz): the release level and a rest level of -10.5 mV that the running channel sets and the sampling network alone does not (the reruns above with no sensor step relax toward about +0.5 mV). A constant output offset is rejected by the lock-in: the model with -10.5 mV added as a constant counts the same as without. The release level is not rejected, because it decays during the window, and is worth two to three counts at tt and fast.

## Fix

A fifth rerun in the channel bench, bench/channel_init.sp: bias, pseudo_bias, preamplifier, phase generator and integrator, with the channel's init, clk and rst_n sequence, to 1.0 ms. measure/model_runs.py reads its output over the 0.1 ms before the sensor step as init_offset, and the model starts its preamplifier there, relative to the rest offset of the still rerun. The rerun costs about 20 s a corner.

With the reruns of `signoff sim` of the channel bench cut to 1.2 ms (bench/channel.py --stop-ms 1.2, schematic, 2026-12-23), the model counted 51, 52 and 52 at tt, slow and fast with init_offset 6.86, 3.22 and 11.30 mV, against the transistor counts 53, 52 and 53 of the CI run of 2026-12-22, whose channel deck this change leaves as it was: 3.8%, 0% and 1.9%. This is the third model version (doc/notes/model-preamp-step-shape.md has the first two). The CI run on a clean clone of commit 4a35a14 (2026-12-23) gave the same: transistors 53, 52 and 53, model 51, 52 and 52, model_agreement 3.77, 0 and 1.89%, met at every corner, with the reruns at 104 to 112 s of CPU a corner.
