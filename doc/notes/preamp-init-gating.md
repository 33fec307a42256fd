# init tied the outputs to vcm through the parked units

Every CB unit had its own init switch from the summing node to its plate. A parked unit's plate sits on vcm, so with init high the outputs were tied to vcm through two switches and dragged the high-impedance ladder with them. At 40 dB vcm fell to 1.39 V during init. At 34 dB the outputs collapsed to ground and the summing nodes stayed at 0.25 V after release, so the gain read 1.4 instead of 50.

The init switches of units 2 to 5 are now gated by their unit's enable (init AND en2, init AND en3). After the change preamp_ac read gain errors of 0.11, 0.07 and 0.06 dB at tt, on the schematic.
