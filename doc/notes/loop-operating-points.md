# Operating points of the loop benches

Two of the small-signal loop benches found no operating point by themselves.

- preamp_loop with init high: every method failed (gmin and source stepping, then a transient op that returned an unpowered circuit near 0 V). The init-low solution as .nodeset lines did not help. A 400 us power-up with init held high, written with wrnodev and sourced again as .nodeset lines, converges when the first Newton run may take 1000 iterations (itl1=1000).
- integrator_loop with the real bias block: the bias node xbias.sense turned NaN in gmin stepping. The same 400 us power-up as a start converges at once.

The power-up runs only give the start. The AC runs still linearise a proper operating point, and each bench writes the output levels of that point so that its post refuses an operating point that did not converge.
