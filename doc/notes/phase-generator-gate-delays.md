# Gate-delay phase generator stops at clock edges

We rebuilt the phase generator without RC delays: p1 = nor(clk, p2d) and p2 = nor(clkb, p1d), each phase driving its plate phase through two inverters, a chop master latch in p2 and slave latch in p1, and a NOR pair for cn and cf. In the block alone (schematic, 3.3 ms with a 1 us maximum step) every event of an edge fell within about 65 ns of the clk crossing, the gaps were 0.3 to 4 ns, and the shifters flipped at every corner and at dvdd 1.08 V with avdd 3.0 and 3.6 V. In the modulator deck the 20 us after each edge cost about 330 points, against about 740 with the RC delays (tt, trtol=1).

The modulator transient still stops with "timestep too small", and `set ngdebug` shows a node that has turned into nan:

| Variant | Maximum step | Run (tt) | Stop |
|---|---|---|---|
| input inverter 0.5 um long, second dvdd inverter, loads 0.5/4 um | 1 us | 10 ms | 4.50 ms |
| same | 2 us | 10 ms | 2.00 ms |
| input inverter 4 um long | 10 us | 10 ms | none |
| same, the whole bench | 10 us | 152 ms | 31.25 ms |
| same, pass gates in place of the NOR stacks | 10 us | 40 ms | 6.25 ms |
| either of the last two | 1 us | 10 ms | none |

Each stop falls on a clk or rst_n edge, from the breakpoint at the start of the 100 ns ramp to 80 ns into it. After that breakpoint ngspice steps 10 ns, then 20 ns, and tries 40 ns, because a linear ramp shows no truncation error, so one step can hold the input inverter's switching point and the whole cascade behind it. The old block stopped the cascade after four gates at an RC delay, which hid this at 1 us but not at 5 us (2 us ran 6 ms, 5 us stopped at 1.00 ms, tt). Plain resistors in place of the bench's rppd source resistors did not remove the stop. A longer input inverter moved it later, and the stops at the breakpoint itself show that the long step is not the whole cause.

Looser tolerances made it worse: with a 10 us step, reltol 3e-4 stopped at 1.75 ms and reltol 1e-3 during the supply ramp. The block alone stopped at power-up in two of fifteen stressed runs with 2 um NOR gates, and once at tt with avdd 3.6 V and dvdd 1.08 V with the pass gates.

## Fix in the benches' sources

The same stops came back in the whole-channel deck with the pass-gate block, at 5 and 10 us maximum step, and with every option we tried on one failing case (tt, stop at the clk edge at 2.75 ms): reltol 1e-4 and 3e-4, maximum steps of 1, 2 and 5 us, maxord 1, trap in place of gear, itl4 50, rshunt 1e13 and 1e15, and sparse in place of KLU. A clk edge of 10 ns or of 1 us passed that edge, and clk, rst_n and ref driven through sg13g2_buf_2 cells still stopped (1.00 ms). Each stop came 0 to 80 ns into a source ramp, after the steps of 10 and 20 ns that follow the ramp's first corner.

We now write every 100 ns edge of clk, rst_n, ref and the modulation as four straight pieces, so the solver meets a corner every 25 ns and its step cannot grow across the input inverters' switching point. bench/clock_sources.py writes the sources of the channel and modulator benches edge by edge (a PWL with r= repeats its shape but dropped those corners, and the channel then stopped at the first repeated edge, 0.75 ms). With the pass-gate block and a 10 us maximum step, 6 ms of the channel deck ran through at tt, slow and fast (four pieces at tt and fast, twenty at tt and slow). Looser settings still stop: reltol 3e-4 at 2.75 ms and trtol 7 (`set xtrtol=7`) at 1.25 ms, both at tt.

The node whose iterate first turns into nan is still not found, so the fix is in the stimulus, not in the circuit.

A delay of about 18 ns on the plate phases and the second Cint orientation was tried for margin against skew, and taken out again for its cost in time points (see Cost of the plate delay).
