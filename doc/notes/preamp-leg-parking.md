# Parked legs floated

In the first landing every CB unit had its own leg, and a parked unit's leg only had its gates pulled to avdd. Its midpoints, the node between its sections and its follower source then had no DC path. At slow the operating point put the parked follower sources near 0 V against 3.0 V in the transient, and .noise read a noise gain of 5e-6.

The legs are now grouped by gain step (unit 1, unit 2, units 3 to 5), one preamp_leg subcircuit for all six, with three unit devices in parallel in each device of the 26 dB group. A parked leg keeps its gates on avdd and its inner nodes on its plate through the reset switches, and the plate sits on vcm through the gain switches, so the follower is defined too. The reset line of a group is init OR parked, so the same switches serve init. Units 3 to 5 share one plate and one set of switches three times as wide. Only the init switches and the legs' own end devices touch the summing nodes.

| MOS instances | Before | After |
|---|---|---|
| preamp_core | 234 | 182 (62 in the core, 20 in each of six legs) |
| preamp, without the core | 20 | 20 |
| pseudo_bias | 20 (1,117 unit devices with m) | 21 (247 with m) |

The legs would be smaller without the dummies on the inner resets and the unit-1 legs' park devices, which only keep the six legs alike.
