# Operating points of the loop benches

Two of the small-signal loop benches found no operating point by themselves.

- preamp_loop with init high: every method failed (gmin and source stepping, then a transient op that returned an unpowered circuit near 0 V). The init-low solution as .nodeset lines did not help. A 400 us power-up with init held high, written with wrnodev and sourced again as .nodeset lines, converges when the first Newton run may take 1000 iterations (itl1=1000). Gain 20 at tt still fails that way, as did a 1 ms power-up and itl1=3000.
- preamp_loop at slow: gain 20 with init low finds no operating point from a cold start. Started from a cold-start gain-50 solution it converged in a separate run. Chained that way inside the bench, one setting then read a loop gain of 3e-8 at 1 Hz, which is not yet understood. A failed operating point prints errors that void the whole run, so the bench prints no slow figure yet.
- integrator_loop with the real bias block: the bias node xbias.sense turned NaN in gmin stepping. The same 400 us power-up as a start converges at once at tt and fast. At slow it still fails, with or without the nodeset on sense, with a 1.5 ms power-up, noopiter, more gmin steps or gshunt. ngspice's own transient operating point, the last fallback, had returned a circuit near 0 V because the supplies were held at the time-zero value of their ramps. With the ramps dropped from the start deck and the fallback run for 4 ms (`optran 1 1 1 2u 4m 0`), it gives vcm at 1.4999 V and the summing node at 1.4998 V. The output was still drifting through the weak DC path (1.525 V at 1 ms, 1.580 V at 4 ms), so the slow figure is taken about 80 mV off vcm.

In every failure with ngdebug set, the first NaN is xbias.sense, the start-up node that the detector (40u/1u, four fingers) holds at about 3 mV against the 200 um pull-up. The bias block's operating point is the common cause to look at.

The power-up runs only give the start. The AC runs still linearise a proper operating point, and each bench writes the output levels of that point so that its post refuses an operating point that did not converge.
