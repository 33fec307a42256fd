# Cost of the plate delay

The gate-delay phase generator switched every phase of a clock edge within about 1 ns: p1 fell 44.5 ns after the clk crossing, p1d 0.5 ns later and p2 0.3 ns after that (tt, schematic, 3.3 ms cut of the modulator bench with `save all`). That leaves no margin for skew between the summing-node and plate switches, so we tried giving the plate phases and the second Cint orientation a delay of about 20 ns from a 0.5/10 um and 1.5/10 um inverter charging 96 fF of MIM (17.5 ns at fast, 19.4 ns at tt and 23 ns at slow for the cell with one minimum inverter behind it, in a deck of its own).

The first version delayed both edges of p1d and p2d through that cell and two inverters. In the same 3.3 ms cut it took 9,203 points against 5,830, because each edge then had three bursts (p1, then p1d with p2, then p2d), and every burst of gates costs 100 to 170 points at steps down to 5 ps however far apart the bursts lie. A cell of 7.5 ns cost the same as one of 18 ns.

The second version delayed only the falling edge: p1d = nand(p1b, p1_ramp) rises with p1 and falls about 18 ns after it, and p2 waits for p1d. Both switches of a phase close together, which bottom-plate sampling allows, and the ramp's later move reaches only a gate whose output is already held. cn and cf use the same gate, each closing about 18 ns after the other has opened. This leaves two bursts an edge, and the cut took 8,481 points, 45% more than with no delay. Over the whole modulator run at tt the cost is 36%, 1,013 points a period against 745 and 25.7 minutes of CPU against 20.7. The figures of every corner are in Modulator linearity.

That cost carries into the whole-channel bench, which holds the same phase generator and took about 58 minutes of CPU a corner without the delay, so with it the channel would take about 78 minutes against its CI limit of 80 and the budget of 35. The bench read 0.0121, 0.0088 and 0.0041% INL at tt, slow and fast with the delay, and without it the INL is within the limit as well (see Modulator linearity), because the ordering of p1 before p1d and of p1d before p2 is causal and holds at every corner. We therefore took the delay out again, and keep the order by gate delays alone. Margin against skew between the phase wires is not shown by any run, and the layout of the modulator must keep the p1 and p1d wires of equal length.
