# Power-up transient stalls with the Tian probes in the circuit

preamp_loop ran its power-up transient on the probed copy of the circuit, with the differential probes (two zero-volt sources and two zero-amp sources) between the OTA and the core's output pins. At gain 100 and tt the step fell from 10 us to tens of ns once the circuit had settled, from about 800 us on, and 1.2 ms took 170 s for 2,316 points. The same transient without the probes took 4 s for 2.5 ms and 708 points, and so did the CMFB bench's probed copy. ngdebug showed no non-convergence, and the node that moved most at the short steps was the floating series node xpre.xcore.reset2_mid.

The init-low power-up now runs on a plain copy of the circuit, and the probed copy is sourced with its node voltages. A probe's inner node does not exist in the plain copy, so the start deck sets it to the voltage of the node that the probe breaks.
