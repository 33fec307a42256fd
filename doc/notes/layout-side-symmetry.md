# Output offset on the first extracted core

The first floorplan packed the devices row by row in schematic order: side A's switches, the gain decode and side B's switches from the left in one row, then side A's legs and below them side B's legs. DRC and LVS were clean, but preamp_ac on the extracted core at tt (`signoff sim signoff/preamp_core.toml preamp_ac --corner tt --samples 0`, transient bench, 6 min of CPU) gave no fc. Before the step at 20 ms the differential output sat at -50.6 mV at 40 dB, -16.4 mV at 34 dB and -2.7 mV at 26 dB, where the schematic reads 0.0 mV, and at 26 dB it ran away to -35 mV by 0.72 s.

The leg inner nodes hold a few fF and move only through the leg's own 0.1 pA, so a fraction of a fF of coupling from a net that switches at the end of init leaves them off for seconds. In that floorplan the couplings of the two sides differed: the extraction gave 2.3 fF from leg a2's gate node g1 to pa1 and 2.6 fF from leg a3's g1 to pa2, with no counterpart on side B, because side A's risers for pa1 to pa3 ran down past side A's legs while side B's legs lay elsewhere.

Side B is now the mirror image of side A about the core's centre line: its switches, legs and pair halves are mirrored copies, a net and its mirror share one track where each stays in its own half, and side B's risers mirror side A's. Nets that both sides use get one riser on each side. The largest remaining differences between mirrored couplings are in the capacitor array and the pair (ina to vss 312 against 274 fF, d1 to tail 33 against 53 fF), and none touches a leg node. With the mirrored floorplan and the transmission-gate resets the output sat at -0.77 mV at 40 dB and +0.64 mV at 34 dB before the step (same command, extracted).
