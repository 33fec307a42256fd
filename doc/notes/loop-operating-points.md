# Operating points of the loop benches

ngspice finds no DC operating point for the closed-loop preamplifier from a cold start. Every small-signal bench (preamp_ac, preamp_noise, preamp_loop, preamp_cmfb, common_mode) therefore runs a power-up transient first, with init high from the supply ramp to 2 ms. The node voltages at its end are written with wrnodev, turned into .nodeset lines by measure/operating_point.py, and the circuit is sourced again with them. preamp_loop runs to 2.5 ms, past the init edge. The other benches stop at 1.9 ms and leave the logic nodes without a start, as the note on the init edge explains. Each bench writes the output common mode of the operating point, and its post refuses a point outside 1.2 to 2.1 V.

- With these starts every init-low operating point converged at once, at every gain setting and corner. preamp_loop at slow now prints pm_deg at 26 dB, where the cold start had failed.
- Sourcing again keeps the mismatch draw, because the copy carries the same seed option and the devices in the same order. preamp_ac and common_mode compare delvto of an input device and of a leg follower sink in the loaded and the sourced circuit.
- With init high the probed circuit still finds no operating point at several settings, from the plain circuit's power-up or from its exact operating point, although the plain circuit converges there. A 400 us power-up of the probed circuit itself gives the start that works at some settings. pm_init_deg is printed at 40 and 34 dB at tt and fast and at 40 dB at slow; at 26 dB (all corners) and 34 dB (slow) the point fails or lands in a state with a loop gain below 1 at 1 Hz. The transient operating point (`optran`) from the probed start stopped with "timestep too small".
- integrator_loop: the bias node xbias.sense turned NaN in gmin stepping. The 400 us power-up as a start converges at tt and fast. At slow, ngspice's own transient operating point is run for 4 ms with the supply ramps dropped from the start deck (`optran 1 1 1 2u 4m 0`), and gives vcm at 1.4999 V and the summing node at 1.4998 V.
