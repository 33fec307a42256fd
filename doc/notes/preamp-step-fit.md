# Step response without a clean decay at 40 and 34 dB

With the grouped legs, preamp_ac at tt gave no fc at 40 and 34 dB. At 40 dB the output held near its 20 mV step for tens of milliseconds, fell in steps, and stayed near 8 mV instead of decaying to zero. At 26 dB it stalled near 7 mV in the same way.

We ran the 40 dB step alone (0.2 mV at 20 ms, 0.5 ms maximum step, the bench's options) with the unit-1 legs' inner nodes saved, and with 0 V sources in series with the leg ends, the reset switches, their dummies and the follower gates to read the currents. Before the step each inner node leaks about 1.2 fA into its reset switch and dummy junctions (0.64 and 0.57 fA), and both leg ends supply it. That leakage is the same on both sides and does not reach the output.

The copy with the sources decayed cleanly with a time constant of 0.215 s (0.74 Hz) to 0.8 mV at 0.72 s, while the same circuit without them stalled as in the bench. Sources at the leg ends alone were enough, and sources at the reset switches or the follower gates alone were not. The stall is therefore numerical. We take it that with the leg's end device on the summing node, which holds 20 pF, Newton stopped while the leg current was still a few fA off, and that error, repeated at every step, is as large as the 9 fA that the leg carries. Options that we tried as a check (bypass=0, vntol=1e-8) did not change it.

The legs of each side now join the summing node through a 1 um by 4 um rppd (about 1 kOhm). That adds no junction or well to the summing node, and it is 1e-9 of a leg. With it the bench decays cleanly at every gain setting.

Runs of `signoff sim build/legs2/legs2.toml preamp_ac --corner X --samples 0` (the bench with the circuit under build/legs2, which equals the committed one), schematic:

| Corner | gain_error_db | fc_hz | CPU |
|---|---|---|---|
| tt | 0.053, 0.021, 0.032 | 0.740, 0.742, 0.738 | 80 s |
| slow | 0.032, 0.010, 0.025 | 0.724, 0.726, 0.723 | 91 s |
| fast | 0.045 to 0.101 | 0.708 to 0.717 | 90 s |

Values are for 40, 34 and 26 dB in that order. The fast run printed only its range.
