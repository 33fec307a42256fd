# Timestep too small at clock edges

With the project's options (gear, reltol 1e-4) and a 5 us maximum step the modulator transient stopped at random clock or reset edges with "timestep too small", reported on a bench source node that did not move. rshunt, maxord 2 and a looser reltol did not help.

A 1 us maximum step with trtol=1 runs through every edge we have tried (6 ms debug runs and the full bench). The price is CPU time: about 3 s a clock period at tt, so the 724-period linearity run takes about 37 minutes, against a target of 5. Most of the points sit in the first 5 us after each clock edge, where the level shifters, the non-overlap chain and the comparators switch.
