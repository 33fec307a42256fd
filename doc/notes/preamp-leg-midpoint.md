# Leg midpoints at the end of init

In the first transient runs the leg midpoints (the wells) came up near 2.1 V during the supply ramp and drained toward the plate level through legs saturated at 0.1 pA, which takes seconds. The first fix tied each section's midpoint to the node between the sections during init, but not to the plate or the summing node, so at slow a midpoint still sat at 2.38 V against a summing node at 1.50 V when init fell.

Every inner node (both midpoints and the node between the sections) is now reset to the leg's plate, and the init switch holds the plate on the summing node, so the whole leg sits at the summing node's level while init is high. The reset switches still sit on leg nodes only.

The inner nodes hold a few fF in the schematic, and a leg can move them only with its own 0.1 pA, so the charge that a reset switch leaves when it opens shows for milliseconds. A plain 0.5/0.5 um switch left the node between the sections 570 mV low and the midpoints 20 to 30 mV low 0.6 ms after init fell. Each switch now has a dummy of a third of its width on the inner node, turned on by gates in the core after the switch turns off. A slow vgs also disturbs the midpoints after init falls, because the gate steps against a well that nothing holds.

Inner nodes of the active legs against their summing node 1 ms after the start of the supply ramp, with init high to 0.4 ms, in the power-up transient of the preamplifier (build deck pu.sp), schematic:

| Corner | Gain | Offset range |
|---|---|---|
| tt | 40 dB | +1.7 to +4.5 mV |
| tt | 26 dB | -9.4 to +4.4 mV |
| slow | 26 dB | -20.7 to +25.7 mV |
| fast | 40 dB | -30.2 to -26.6 mV |
| fast | 26 dB | -39.0 to -7.7 mV |

Only tt meets a few mV. At fast, vgs is still moving by 7% when init falls at 0.4 ms, and at slow and fast the dummy no longer matches the switch's charge. Open: keep the inner nodes still after init falls at every corner, for example with vgs settled before 0.4 ms and a reset whose charge does not depend on the corner.
