# Well junctions of the leg midpoints

In the first extraction Magic gave the n+ area of the ntap1 ties in each midpoint well to the reset dummy on that net, whose drain and source both sat on the midpoint: 3.47 um2 and 25.2 um of perimeter in a unit-1 leg and 6.99 um2 and 44.2 um in the unit-3 leg, against 0.10 um2 drawn. The tie lies in its own well, so that junction does not exist in silicon. With the transmission-gate resets there is no such dummy, and the extracted resets now carry their drawn 0.10 um2.

The opposite error is in both netlists. Every leg midpoint is an NWell over the substrate (142 um2 in a unit-1 leg, two wells of 213 um2 in the unit-3 legs), and neither the schematic nor the extraction models that well junction. Its leakage flows straight into the midpoint, which only the leg's own 0.1 pA can correct. Nothing has been changed for this yet. A leakage check of the legs at fast should add these well diodes to the schematic by hand.
