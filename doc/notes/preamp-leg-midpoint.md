# Leg midpoints left high at power-up

In the first transient runs the leg midpoints (the wells) came up near 2.1 V during the supply ramp and drained toward the plate level through legs saturated at 0.1 pA, which takes seconds. The step response then rose instead of decaying, and the 40 dB corner could not be read.

init now also ties each section's midpoint to the node between the two sections (one NMOS switch each), so the whole leg starts at the plate level when init is released. The switches sit on leg nodes, not on the summing node. In preamp_ac at tt, on the schematic, the 40 dB step response now decays with a 0.12 s time constant (fc 1.31 Hz).
