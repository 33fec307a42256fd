# Via3 at the ends of the array's Metal4 strips

The first DRC run of the drawn core (`signoff run signoff/preamp_core.toml --only drc`) reported 61 errors of M4.c1, the Metal4 endcap enclosure of Via3. Each bottom-plate strip of the capacitor array ended exactly at the centre of the Via3 that lands it on its Metal3 bus, and the vss jog on the right side of the array had a Via3 with no Metal4 above it, because only the left side's vss stack continued into a riser.

Every strip now runs 0.4 um past its bus, and both vss stacks have a Metal4 segment down to the Metal3 jog. The next run gave zero errors.
