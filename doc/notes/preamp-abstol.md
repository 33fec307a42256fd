# Pseudo-resistor currents need a tight abstol

The pseudo-resistor devices carry about 90 fA each, and the replica loop in pseudo_bias runs on 1 pA. With the default abstol of 1 pA, a DC sweep of one unit PMOS showed the subthreshold current changing sign below about 1e-13 A, and the conductance at zero drain bias came out negative. The Newton loop had simply stopped at the current tolerance.

Every preamplifier bench therefore sets `.option abstol=1e-16`. With it the unit device's current falls smoothly down to the junction floor of about 3e-16 A.
