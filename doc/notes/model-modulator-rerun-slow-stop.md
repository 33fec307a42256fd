# Modulator rerun stopped at slow during power-up

The first modulator rerun of the channel bench put the phase generator, the integrator and the comparator on the one avdd node, with a single 25 fF load on each of up and down. At tt and fast it ran, but at slow it stopped with "Timestep too small ... trouble with node clk" 32 us into the power-up ramp, long before the first clk edge (`signoff sim` of a copy of the configuration with `python3 bench/channel.py --stop-ms 0.02`, schematic).

The modulator bench runs the same blocks at slow. Its deck feeds each block's avdd through its own 0 V source and loads up and down with 5 fF and 20 fF. We gave the rerun that same netlist, and the rerun then ran at slow (2 minutes 14 seconds for all reruns), giving a pulse step of 0.3012 V and an input gain of 1.653. The stop is a matter of the matrix rather than of the circuit, so it shows the fragile start-up of the project's open nan_node item again, and a change to the rerun's netlist should be tried at slow before it lands.
