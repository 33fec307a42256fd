# CA as 100 kit units stalls the femtoamp benches

When the layout was merged, CA of each side went into the schematic as `cap_cmim w=l=11.55u m=100`, the unit of the drawn array. From then on the CI run timed out at 30 minutes in preamp_init at tt, leg_leakage at tt, leg_settling at fast and in the extracted core's preamp_ac at every corner.

What we ran (signoff sim, schematic, tt, `--samples 0`, this machine):

| CA in the schematic | abstol | preamp_ac | leg_leakage | leg_settling offset |
|---|---|---|---|---|
| one plate, w=l=115.5u | 1e-15 | 20 s | 19.1 fA | 23.9 mV |
| one plate | 3e-15 | | 19.1 fA | 23.8 mV |
| 100 units (m=100) | 1e-15 | 40 dB in 7 s, the 34 dB power-up past 10 minutes | past 30 minutes in CI | past 30 minutes in CI at fast |
| 100 units | 3e-15 | 20 s | 546 fA | 23.8 mV |
| 100 units, power-up at 1e-14, op at 1e-15 | | 20 s, same figures as one plate | 546 fA | |
| 10 units of w=l=36.52u | 3e-15 | 20 s | | |

The gain and corner came out the same in every case that finished, so the caps themselves are the same. Cause: the kit's cap_cmim puts a 55 mOhm resistor in series with its plate. As 100 units they put 1.8 kS on the summing node, and the current sum at that node rounds off at about 1.8 kS times 1e-16 of 1.5 V, some 0.5 pA. That is far above the current tolerance of 1e-15 A, which we take to be why the 34 and 26 dB power-ups crawl (we did not trace the iterations), and above the legs' 90 fA, so the DC current that leg_leakage reads is the rounding (546 fA), not the leakage. One plate gives 18 S and about 5 fA.

Fix:
- The schematic holds CA as one plate again. LVS merges the 100 drawn units into it (`signoff run signoff/preamp_core.toml --only lvs` matched uniquely).
- The power-up transients that only give an operating point's start (preamp_ac, preamp_noise, preamp_loop, preamp_cmfb, common_mode) run at abstol 1e-14; the circuit sourced again for op, AC and noise keeps 1e-15.
- The extracted core carries the 100 units with their resistors, so benches that resolve femtoamps (leg_leakage, leg_settling) can't be judged on it. signoff/preamp_core.toml runs the op-based preamp_ac and preamp_noise on the extracted core, and met gain_error, highpass_corner and input_noise at tt, slow and fast there (0.126 dB, 0.718 to 0.769 Hz, 392.8 nV/rtHz at worst).

The leg_settling offset reads 23.9 and 23.8 mV at abstol 1e-15 and 3e-15 on the one-plate circuit, so it does not rest on the tolerance. It misses its 5 mV either way (the 14.1 mV in doc/notes/preamp-leg-midpoint.md came from an earlier state of the circuit, and we did not trace which later change moved it).
