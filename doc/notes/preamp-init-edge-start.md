# Power-up start stopped at the init edge under mismatch

preamp_ac took its operating point from a 2.5 ms power-up in which init fell at 2 ms. Under mismatch (`--samples 8`, tt) samples 3 and 7 stopped at 2.005 ms, as init crossed mid-supply, with "timestep too small ... trouble with node xbias.sense". That is the bias block's start-up detector node, which sits at a few mV and is also the first node to turn NaN in the integrator loop's failed operating points. The nominal corners ran through the same edge.

The small-signal benches (preamp_ac, preamp_noise, preamp_cmfb, common_mode) now stop their power-up at 1.9 ms, with init still high, and find the init-low operating point from that state. At slow that start first collapsed every operating point to about 1 mV, because the nodesets held the logic nodes that init sets at their init levels. The start deck now leaves out every node within 0.1 V of a rail, and Newton converged at once at all three corners and in all eight samples. The figures moved by less than 0.1% against the start from 2.5 ms (preamp_ac at tt, fc at 26 dB 0.7393 Hz against 0.7392 Hz).

preamp_loop still runs its init-low power-up through the edge to 2.5 ms, because its probed circuit found no operating point at slow and 40 dB from the state before the edge. The stop at the init edge itself is left to the bias block, and the preamp_init bench runs through it at the three corners.
