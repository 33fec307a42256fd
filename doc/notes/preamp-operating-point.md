# Operating point of the full preamplifier bench does not converge

The preamplifier bench (bias stand-in, pseudo_bias, preamp, loads) fails its DC operating point at tt. Direct Newton, gmin stepping and source stepping all fail, and ngspice falls back to its transient operating point. That result is only a snapshot, because the summing nodes and the pseudo_bias loop node charge through currents of 0.1 to 1 pA, and it leaves the summing nodes near 1.17 V and vgs near 0.1 V. AC figures taken from it are meaningless, so no preamp_ac figure is reported yet.

What converges on its own:
- pseudo_bias alone, with `abstol=1e-15 gmin=1e-18` (vgs 0.432 V, 91.6 fA a replica device, shift 0.247 V at tt)
- one leg between two sources (0.956 pS, so fc 0.76 Hz with one 0.2 pF unit)
- the OTA alone, open loop with its CMFB (outputs 1.6495 V)
- the OTA in its feedback network with each leg replaced by an ideal 1.1 TOhm resistor and vgs, vfp from ideal sources

What fails: the OTA with the real legs, and any case with pseudo_bias and the preamp together. The legs saturate at about 90 fA once their voltage exceeds 4 Ut, so inside the OTA loop (gain near 1e5) a Newton step that moves the outputs by tens of mV leaves the legs with almost no slope.

Tried without success: nodesets on every leg node and the summing nodes, `itl1` up to 3000, `rshunt` of 1e15 and 1e14 Ohm, `pivtol=1e-24` (ngspice crashed with it and nodesets), an `optran` pseudo-transient of 300 s (time step too small), and solving first with init high then releasing init.

Next steps to try: a DC path that is present only in the operating point run (init high with the summing node then released through `alter`, keeping the previous solution), or a larger replica current in pseudo_bias to shorten its settling.
