# No operating point for the closed-loop preamplifier

ngspice finds no DC operating point for the preamplifier benches from a cold start at full supply. Direct Newton, gmin stepping and source stepping fail, and the transient operating point either stops with "timestep too small" or leaves the summing nodes near 1.17 V, where the capacitive divider put them at t = 0. In the closed loop each leg saturates at about 0.1 pA once its voltage passes about 0.1 V, so a Newton step that moves the outputs leaves the legs with no slope, and gmin stepping pulls the summing nodes to ground through more than a leg can carry.

The transient benches (preamp_thd, preamp_init, channel, modulator) start from zero supply with uic and hold init high for the first milliseconds, as the chip does at power-up, and need no operating point.

The small-signal benches take their start from a power-up transient, as described in the note on the loop benches' operating points, and keep the aid of bench/preamp_op_aid.inc: a 1e18 H inductor from each summing node to its unit-1 plate and gshunt of 1e-15 S. Each deck states the aid's impedance at its lowest analysed frequency. preamp_ac now reads the gain at 40 Hz and the -3 dB corner from AC runs at that operating point, in about 20 s a corner, where the transient version took about 90 s and lost six of eight mismatch samples to the output offset's decay.
