# CMFB had no authority over the first-stage load

The first cut split each first-stage load into a half on the CMFB sense diode and a half on the reference diode of the same CMFB pair. The two diodes share the CMFB tail, so the total load current stayed at the pair's 2 uA whatever the sensed level, and the outputs sat at 1.37 V with the CMFB pair fully steered.

All four load gates now sit on the sense diode, and the reference side of the CMFB pair dumps into vss. The open-loop OTA then settles with its outputs at 1.6495 V against vcm at 1.65 V.

The second stage was also ten times too wide for the load's current density (W/L of 10 against the needed 1), which pulled the outputs to 1.1 V. It is now 10u/10u.
