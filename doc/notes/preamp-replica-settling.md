# Pseudo-resistor bias settling in seconds

The first pseudo_bias gave its replica a thousandth of itune (1 pA) and its followers 0.5 nA. The loop node vgs then charged at about 5 V/s, so after power-up the legs had the wrong gate shift for about 0.1 s. While vgs was low the sinks were off, the off switches' leakage pulled the leg gates up, and the legs were open.

The divider now gives the replica a tenth of itune (100 pA) and the replica is 1100 unit devices, so each still carries itune/11000 as a leg device does. The followers get 4.5 nA, far above the off switches' leakage. vgs settles within about 0.1 ms of the supply ramp, and the shift is 0.25 V at tt as before.
