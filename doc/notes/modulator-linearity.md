# Modulator linearity

The modulator bench holds seven static inputs from -80% to +80% of full scale for 43 clock periods each, counts up - down over 40 of them and corrects each count by the change of vint over its window in pulse steps. The pulse step is fitted from vint's move each clock against the held decision, and INL is the largest distance of a corrected count from the least-squares line, in % of the pulse limit.

## Results

Schematic, `signoff sim signoff/forlock.toml modulator --corner CORNER --samples 0` (for slow and fast, an unchanged copy of that configuration under build/, so that two corners could run at once). CPU time is ngspice's user time on one thread with five to seven other simulations on the machine. Points are the transient's data rows over the 304.5 clock periods of the run.

| Corner | inl_pct | Pulse step, V | Ideal Cref Vr/Cint, V | CPU, minutes | Points a period |
|---|---|---|---|---|---|
| tt | 0.0121 | 0.3308 | 0.331 | 25.7 | 1,013 |
| slow | 0.0088 | 0.3009 | 0.300 | 26.4 | 1,018 |
| fast | 0.0041 | 0.3609 | 0.360 | 27.0 | 1,025 |

The limit is 1%. Supply currents from the same runs (140 to 150 ms, at +80% of full scale): integrator 22.3, 20.7 and 24.2 uA at tt, slow and fast, comparators 4.09, 3.80 and 4.43 uA, phase generator 0.009, 0.007 and 0.012 uA. integrator_loop read a phase margin of 92.5 degrees at tt after the change (`signoff sim signoff/forlock.toml integrator_loop --corner tt --samples 0`), as before, since neither the integrator nor that bench holds the phase generator.

## Earlier readings

The same bench first read 0.66% at tt, 1.65% at slow and 1.06% at fast, with a pulse step of 0.175 V at tt. The charge packets were whole, and the error came from reading vint off a 5 us linearized grid (see Pulse step read from a coarse grid). Read from the solver's own time points, the phase generator without plate delay gave 0.0112% and a pulse step of 0.3308 V at tt, in 20.7 minutes of CPU and 745 points a period (a run at tt whose 10-digit time column merged 1,922 pairs of close points, dropped before the measurement; the deck now writes 15 digits).

## Run time

Neither phase generator meets the simulation budget of 15 minutes a corner and 500 points a period. The 18 ns plate delay costs a second burst of points at every clock edge, which took the run from 745 to about 1,015 points a period and from 20.7 to 25.7 minutes at tt (see Cost of the plate delay). Most of the remaining points sit in the bursts themselves, 100 to 170 points each at steps down to 5 ps, so the next saving must come from fewer gates switching on their own at each edge.
