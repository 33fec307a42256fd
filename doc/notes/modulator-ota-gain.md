# Integrator OTA gain at the edge of 70 dB

With 1 um cascodes the OTA reached only 70.2 dB at slow and 70.6 dB at tt, with the output at vcm. Swinging vint to vcm +/- 0.55 V would take it below 70 dB.

The cascodes are now 2 um long (PMOS 6/2, NMOS 4/2). The gain is 73.4 to 74.5 dB at vcm over the corners, and 71.6 dB or more at vcm +/- 0.55 V at slow. A longer input pair gave nothing more, so the pair stays at 10/1.
