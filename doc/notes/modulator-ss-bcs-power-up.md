# Modulator stops at power-up with ss MOS and bcs passives

`make crossings` ran the modulator at ss MOS, 3.0 V, 0 C with bcs resistors and capacitors (crossing ss_bcs). The run stopped 2.8 us into the supply ramp with "timestep too small, trouble with node clk", and `set ngdebug` reported "node clk is nan" ten times before the stop. At that time clk's source sits at 0 V, so nothing switches on clk itself.

We copied the run's deck and changed one element at a time (ngspice on the copied deck with signoff's start-up file, to 30 us):

| clk source impedance | Result |
|---|---|
| rppd w=1u l=7.7u (as in the bench) | stops at 2.8 us, clk is nan |
| ideal 2 kOhm, the rppd left on a spare node | runs through 30 us |

The kit's rppd model carries internal nodes and warned of "V(i1,c) greater than vmax" in the same runs, and its terminal is where the nan first shows. The modulator bench now drives clk, rst_n and chop through ideal 2 kOhm resistors, a bench part, so no circuit changed. The preamplifier's output impedance on inp and inn stays rppd.

This does not explain the stops at clock edges in the channel (doc/notes/phase-generator-gate-delays.md): there, plain resistors in place of the rppd source resistors did not remove them, so the channel bench keeps its rppd sources and its four-piece edges.
