# Integrator loop bench lost its lag at fast

integrator_loop printed no margin at the fast corner on the schematic ("loop gain phase 78 degrees at 1 Hz is not a lag"), nor at the fast_hot_low crossing (84 degrees), and its operating point failed at ss_bcs. The bench set the integrator's operating point through a weakly conducting NMOS (0.5/10 um, gate at vdd/2 + 0.6 V) from vint to the summing node. At ff and 70 C that device conducts far more than at tt, its resistance falls well below the 2.7e11 Ohm of Cint (0.6 pF) at 1 Hz, and the loop gain at the bottom of the sweep is no longer an integrator's.

Fix: an ideal 1e13 Ohm resistor in its place, about 40 times Cint's impedance at 1 Hz at every corner. It is a part of the bench, not of the integrator.

Runs after the fix (`signoff sim`, schematic, 2026-12-22):

| Corner | pm_deg | crossing |
|---|---|---|
| tt | 92.3 | 1.29 MHz |
| slow | 93.2 | 1.17 MHz |
| fast | 91.7 | 1.41 MHz |
| fast_hot_low (crossing) | 92.5 | 1.39 MHz |
| ss_bcs (crossing) | 93.4 | 1.62 MHz |
