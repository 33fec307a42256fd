# First-stage load flicker in the input noise

The first preamp_noise run (tt, with the operating-point aid) gave 414 nV/rtHz against 400. Referred to the input, the four first-stage NMOS loads (4/40 um) gave 101 nV/rtHz each, as much as half an input device, and the input pair (2500 um2 a device) gave 162 each.

For a load at fixed current the flicker referred to the input falls as 1/L whatever its width, so the loads are now 10/100 um at the same W/L, with the CMFB diode scaled to match. The input pair is now 4000 um2 a device. The noise bench has not run since (see the operating-point note), so the new figure is not known yet.
