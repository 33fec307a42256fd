# No operating point for the closed-loop preamplifier

ngspice finds no DC operating point for the preamplifier benches at full supply. Direct Newton, gmin stepping and source stepping fail, and the transient operating point either stops with "timestep too small" or leaves the summing nodes near 1.17 V, where the capacitive divider put them at t = 0. Every block converges alone, and so do the legs between two sources. In the closed loop each leg saturates at about 0.1 pA once its voltage passes about 0.1 V, so a Newton step that moves the outputs leaves the legs with no slope. Gmin stepping pulls the summing nodes to ground through more than a leg can carry, and its path breaks there. One DC sweep even stopped on a point where a leg midpoint took 13 pA from its two devices with nothing to carry it away, so a converged flag is not proof here. `.nodeset` crashes ngspice with the kit's OSDI models, on any node.

What we do now:
- Transient benches (preamp_thd, preamp_ac, channel, modulator) start from zero supply with uic and hold init high for the first milliseconds, as the chip does at power-up. They need no operating point.
- preamp_ac reads the gain from a 40 Hz tone and the corner from a step response, both transients, instead of an AC sweep.
- The AC and noise benches carry an operating-point aid in bench/preamp_fixture.inc: a 1e18 H inductor from each summing node to its unit-1 plate and gshunt of 1e-15 S. With it the operating point was found once at 40 and 34 dB, but the same fixture failed again after unrelated changes (larger input pair and loads, the leg resets, init gating), so preamp_noise, preamp_loop, preamp_cmfb and common_mode give no figure yet. The first preamp_noise run with the aid gave 414 nV/rtHz at tt, before the load and pair changes.

Open: an operating point that holds for every analysis, for example from a homotopy that the netlist itself carries.

Under mismatch the preamplifier starts with an output offset that the high-pass removes with its own time constant, so in preamp_ac the step response rides on that decay. Six of eight mismatch samples then fail the single-exponential fit. A run with the opposite step, subtracted, would cancel the offset's decay and is the next change to this bench.
