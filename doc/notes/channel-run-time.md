# Whole-channel run time

The first channel netlist held 523 sg13_hv MOS (preamp_core 234, phase_generator 100, window_comparator 65, integrator 60, bias 23, pseudo_bias 20, preamp 21). A 6 ms profile of it at tt (bench/channel.sp cut to 6 ms, `save all`, point_profile.py) took 398 s of CPU for 25,777 points, 15 ms a point with three other simulations on the machine. After reset each 500 us clock period took about 2,040 points: one point a microsecond from the 1 us maximum step (about 450 a period), and a burst of 750 to 1,050 points after each clock edge. The nodes that moved most at the short steps were the phase generator's RC delay nodes and their long-channel inverters (d1a_b, d2a_b, d1b_b, d2b_b), then p1d, p2d, p1dd, the clock shifter and the comparators. At that rate the 205 ms run needs about 3.5 hours, and CI stopped it at 30 minutes.

Looser tolerances, or a maximum step longer than 1 us, stopped the run with "timestep too small" at a clock edge or during power-up. The cause is in the circuit: an RC delay node crosses mid-rail into its long-channel inverter after the step has grown, so a whole cascade of gates flips in one step and a Newton iterate turns into NaN. A second such node is vfp, the followers' supply from pseudo_bias, whose slow fall 170 to 200 us after power-up stopped long-step runs of the preamplifier (doc/notes/bias-long-step.md).

## Revised netlist

The revised netlist holds 457 sg13_hv MOS: preamp_core 182 (legs grouped by gain step), phase_generator 86 (gate delays, no RC delay), window_comparator 65, integrator 60, bias 23, pseudo_bias 21 and preamp 20. With every clock, reset and reference edge given as four straight pieces (doc/notes/phase-generator-gate-delays.md), a 10 us maximum step, gear, reltol 1e-4 and trtol 1, a 6 ms profile at tt (the channel deck cut to 6 ms, `save all`, point_profile.py) took 10,735 points in 133 s of CPU, 12.4 ms a point with five to eight other runs on the machine. Each clock period after reset took 700 to 860 points: about 350 in the 200 ns after a clock edge that brings no pulse, about 470 after one that does, and two points a 10 us step between. The same cut at slow with twenty pieces an edge took 12,184 points.

The whole 205 ms run, through `signoff sim` of the channel bench with a raised time limit, then ran at every corner:

| Corner | count | idd_ua | valid_ms | Points | CPU, minutes |
|---|---|---|---|---|---|
| tt | 50 | 71.8 | 202.25 | 302,107 | 57.9 |
| slow | 52 | 62.2 | 202.25 | 304,820 | 58.2 |
| fast | 53 | 85.1 | 202.25 | 309,745 | 56.9 |

That is about 740 points a clock period and 11.5 ms a point, so the run is about twice the 25 minutes (35 at slow) of the budget, and 457 MOS against about 350. CI now gives the channel 80 minutes. Looser settings still stop at clock edges (reltol 3e-4 at 2.75 ms, trtol 7 at 1.25 ms, tt), so the next savings must come from fewer points at each edge and fewer devices.

## Attempts on the solver side

Short cuts of the channel deck at tt through `signoff sim` of the channel bench with --stop-ms (schematic, 2026-12-23), against the deck as it stands (10 us maximum step, SPARSE, trtol=1, reltol 1e-4, gear), which took 46,316 points for 30 ms (1,544 a millisecond, 22.6 s of wall time a millisecond beside four other runs):

| Change | Cut | Result |
|---|---|---|
| 25 us maximum step | 20 ms | 30,261 points (1,513 a millisecond): the points sit at the edges, so no saving |
| KLU in place of SPARSE | 20 ms | 31,330 points in 6.95 minutes of wall time, about 11% less a point; the whole run at slow then stopped at 3.3 us of the supply ramp with timestep too small, so it was not taken |
| chgtol 1e-13 | 3 ms | stopped at 2.25 ms, a clk edge, timestep too small, cause unrecorded |

A 3 ms profile with every node saved (point_profile.py) took 5,669 points: 300 to 480 in the 25 us after each clk edge and two or three in each 25 us between. The nodes that moved most at the short steps were the clock level shifter's (clk_hb, clk_h, clk_xb, clk_lb and the input inverter's gate), then the comparator's latch, the integrator OTA's folding node and the phase buffers. The shifter's input inverter is 4 um long on purpose (doc/notes/phase-generator-gate-delays.md), so the saving has to come from a shifter that flips in fewer points without the cascade that ends in a nan iterate, which is open (signoff/pending, nan_node and ci_time).
