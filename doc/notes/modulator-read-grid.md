# Pulse step read from a coarse grid

With the gate-delay phase generator the modulator bench fitted a pulse step of 0.175 V at tt, where Cref Vr/Cint is 0.331 V, and read an INL of 0.66%, 1.65% and 1.06% at tt, slow and fast. The charge packets were in fact whole. A 3.3 ms cut of the bench at tt (schematic, `signoff sim` of a copy of the deck with `save all`) moved vint by -0.267 V in a period without a pulse at -80% of full scale and by +0.064 V in a period with a down pulse, so the input moves vint by 1.01 Cs/Cint and a pulse by 1.00 Cref Vr/Cint.

The fault was in the bench. The deck linearized its vectors to a 5 us grid before wrdata, and bench/modulator.py reads vint 1 us before each clk rising edge. The edges start at 252.5 us plus whole periods, so the grid point after each read instant lies 2.5 us after the edge, and the value read held 30% of the transfer that follows it. The RC-delayed block hid this because its p2 began 3.5 us after the edge. With the gate-delay block the transfer is done about 120 ns after the edge. The same weighting applied to the ideal modulator of the measurement tests reads a pulse step of 0.177 V and an INL of 1.3%.

We now write the vectors at the solver's own time points (ngspice places one at the start of every clk ramp), and bench/modulator.py fails the run unless the sample after each read instant was taken before its clk edge started. The same change moved the supply figures from `meas` into the script, which averages the integrated supply charge over 140 to 150 ms and fails when a charge vector is missing or the window lies outside the run.
