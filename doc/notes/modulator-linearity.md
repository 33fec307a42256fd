# Modulator linearity

The modulator bench holds seven static inputs from -80% to +80% of full scale for 43 clock periods each, counts up - down over 40 of them and corrects each count by the change of vint over its window in pulse steps. The pulse step is fitted from vint's move each clock against the held decision, and INL is the largest distance of a corrected count from the least-squares line, in % of the pulse limit.

## Results

Schematic, the gate-delay phase generator without a plate delay, `signoff sim` of the modulator bench at each corner (unchanged copies of signoff/forlock.toml under build/, so that the three corners could run at once), 2026-12-22:

| Corner | inl_pct | Pulse step, V | Ideal Cref Vr/Cint, V |
|---|---|---|---|
| tt | 0.0031 | 0.3316 | 0.331 |
| slow | 0.0162 | 0.3012 | 0.300 |
| fast | 0.0041 | 0.3622 | 0.360 |

The limit is 1%. Supply currents from the same runs (140 to 150 ms, at +80% of full scale): integrator 22.3, 20.7 and 24.2 uA at tt, slow and fast, comparators 4.09, 3.80 and 4.43 uA. integrator_loop read a phase margin of 92.5 degrees at tt, and neither the integrator nor that bench holds the phase generator.

With a plate delay of about 18 ns (see Cost of the plate delay) the same bench read 0.0121, 0.0088 and 0.0041% with pulse steps of 0.3308, 0.3009 and 0.3609 V, at 25.7 to 27.0 minutes of CPU and about 1,015 points a period.

## Earlier readings

The same bench first read 0.66% at tt, 1.65% at slow and 1.06% at fast, with a pulse step of 0.175 V at tt. The charge packets were whole, and the error came from reading vint off a 5 us linearized grid (see Pulse step read from a coarse grid). Read from the solver's own time points, the phase generator without plate delay gave 0.0112% and a pulse step of 0.3308 V at tt, in 20.7 minutes of CPU and 745 points a period (a run at tt whose 10-digit time column merged 1,922 pairs of close points, dropped before the measurement; the deck now writes 15 digits).

## Run time

Neither phase generator meets the simulation budget of 15 minutes a corner and 500 points a period. The 18 ns plate delay cost a second burst of points at every clock edge, which took the run from 745 to about 1,015 points a period and from 20.7 to 25.7 minutes at tt, so it was taken out (see Cost of the plate delay). Most of the remaining points sit in the bursts themselves, 100 to 170 points each at steps down to 5 ps, so the next saving must come from fewer gates switching on their own at each edge.
