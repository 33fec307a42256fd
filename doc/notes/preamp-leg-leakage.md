# Leakage into the summing nodes

A leg is Ix tanh(v/4Ut) and returns at most about 91 fA, so every femtoampere that leaks into or out of a summing node must come back through the legs, with a DC offset across them of 4Ut atanh(I/Ix). We hold the leakage to a fifth of the ceiling, where a leg's conductance is still within 4% of its zero-current value (project row leg_leakage, at most 20 fA).

The leg_leakage bench takes the operating point from a 400 us power-up with init falling at 0.3 ms. Without a DC path beside the legs the operating point does not converge, even from the power-up's node voltages, so each summing node gets 1e18 H to its unit-1 plate, and the bench prints the current in it. That is the current the legs must carry in its place, at a summing node within a millivolt of its working level. The operating-point aid's gshunt is left out, because it alone would add about 2 fA a node.

| Corner | 40 dB | 34 dB | 26 dB |
|---|---|---|---|
| tt | 19.2 fA | | 15.5 fA |
| slow | 18.1 fA | | 16.9 fA |
| fast | 14.8 fA | | 4.2 fA |

(leg_leakage, `signoff sim` at each corner, schematic; the bench prints both sides of each setting, which agree within 0.1 fA, and the blank cells lie between the two columns.)

The leakage does not grow with temperature, so it is not the reset switches' junctions alone. Zero-volt probes in a copy of the fast run's circuit put about 7 fA into each of the three init switches on a summing node and about 10 fA into the rppd and legs beyond it, more than the inductor carries, so the split between the sources is not settled. The inductor's current did not move when abstol, reltol and vntol were tightened by up to two decades.

A transmission gate in place of the NMOS resets (tried for the release residue, see the note on the leg midpoints) put PMOS junctions in an avdd well on every inner node, and the same bench read 88 to 218 fA at fast.
