* OPERATING POINT AID
* For the small-signal benches only, never a transient. ngspice finds no
* operating point of the legs inside the closed loop by itself, so each summing
* node gets a DC path to its unit-1 plate through 1e18 H, over 6e15 Ohm at
* 1 mHz and 1e4 times a leg, so no AC or noise result moves. gshunt adds
* 1e-15 S to every node, 0.1% of a leg.
Lop_a xpre.xcore.sa xpre.xcore.pa1 1e18
Lop_b xpre.xcore.sb xpre.xcore.pb1 1e18
.option gshunt=1e-15
