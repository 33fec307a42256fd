# Bias diodes on the wrong node

The first integrator and comparator netlists put their diode-connected PMOS on an internal node (vbp) instead of on the ib_int and ib_cmp pins. The bias sink then pulled the pin to ground, every mirror was off, and the operating point collapsed to nan across the whole bench.

We now connect the diode and every mirror gate straight to the pin, so the 2 uA from the bias block sets the currents. The OTA draws 22 uA and the comparator 4 uA at tt.
