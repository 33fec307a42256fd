# Step response without a clean decay at 40 and 34 dB

With the grouped legs, preamp_ac at tt gave gain errors of 0.054, 0.022 and 0.032 dB (40, 34 and 26 dB) and an fc of 1.46 Hz at 26 dB, but no fc at 40 and 34 dB: the step response does not fit one exponential. At 40 dB the output stays near its 20 mV step for about 50 ms, then decays with about 0.1 s, and settles near 8 mV instead of zero.

A run of the same step with the leg's inner nodes saved shows the leg splitting its 10 mV evenly over its sections, with its gate shift and vgs steady, so the bias is not moving. The leg carries about 9 fA at this step, within ten times the benches' abstol of 1e-15, and we suspect the solver's current tolerance. The same run at abstol 1e-16 did not finish within 15 minutes, so the cause is not shown. THD at 300 mVpp, where the legs carry about 0.1 pA, is clean at every corner.

Open: find why the small-step decay stalls, and mend it in the circuit (for example with fewer junctions on the inner nodes) before the highpass_corner row is run again.
