# Integrator OTA ringing in p1 and reset

In p1 and under reset the summing node carries only Cint and switch parasitics, so the feedback factor is close to 1. With only the comparator inputs and wire on vint (about 50 fF) the unity-gain frequency sat above the folding pole, and the transient stopped with "timestep too small" at the first reset release and the first p2 edge.

We added 1 pF of cap_cmim on the OTA output inside integrator_ota. The unity-gain frequency is now 6.4 MHz with 87 degrees of margin as a follower, and the p2 loop crosses at 1.2 to 1.3 MHz with 92 to 93 degrees (integrator_loop).
