# Whole-channel run time

The channel bench needs about 20 s of CPU for each millisecond of the 205 ms run at tt in the faster ngspice build of the design machine, so about 70 minutes. The stock ngspice build that CI runs took 5 minutes for the first 3 ms against 62 s in the faster build, so the full run would take about six hours there, far past the CI limit. Each clock edge costs 100 to 250 time points for each switching event (the clock and reset shifters, the non-overlap and plate delays, the comparators), and the preamplifier's 400 devices are evaluated at every one of them.

Looser tolerances stop at the first clock edge after reset with "timestep too small" (reltol 3e-4), and a longer maximum step saves little. Until the channel runs faster, the bench is stopped at 30 minutes in CI and its rows stay open, and the count comes from the faster build (see the README).
