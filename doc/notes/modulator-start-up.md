# No operating point for the whole modulator

The DC operating point of the full modulator bench fails in gmin and source stepping, and the fallback transient operating point fails too, although each block alone converges. The chain of logic, latches and switched capacitor islands gives the solver no good path.

The modulator bench therefore ramps avdd and dvdd from zero in 10 us with rst_n held low and runs the transient with uic. The reset state defines every latch (chop latch, both SR latches, Cint shorted), so the run starts from a known state, as the chip does at power-up.
