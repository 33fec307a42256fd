# Pseudo-resistor bias settling

The first pseudo_bias loaded the vgs node with a diode-connected replica of 1,100 unit devices fed from 100 pA. The replica's gate charge had to come through that node, and for a unit device at the leg's current density the time constant C/gm is about 8 ms whatever the device count. In a power-up transient of the preamplifier at tt, vgs was 0.39 V at 2 ms and 0.51 V only from 60 ms, so the legs were nearly off for the first 30 to 40 ms of the count window.

The replica is now a saturated section of 110 units with source and well on vcm and its gate on a follower that copies a leg's, twenty times over. Its drain is the loop's only slow node: it integrates the replica current against itune/100, and a PMOS pair compares it with a level below vcm and steers a tail into the diode that sets vgs. The gate charge now comes from the follower at tens of nA, and the drain node holds only the replica's drain junctions, so the loop crosses over at 1.5 to 3 kHz.

Two things had to change on the way:
- At slow the leg followers' sinks took 96% of the source current, so the shift's gain from vgs was 25 times that at tt and the loop went into a limit cycle. The followers are now six times wider and carry about 23 nA, which leaves the sink at about half the source current at slow.
- At power-up the replica drains couple the drain node up with vcm, and only the 10 pA reference can pull it back. A detector adds a 50 pA sink while vgs is idle.

Power-up transient of the preamplifier (build deck pu.sp with the preamplifier fixture, init high to 0.4 ms as in the channel bench, supply ramp of 10 us), schematic:

| Corner | Gain | vgs within 1% of final from | vgs at 1 ms against 3 ms |
|---|---|---|---|
| tt | 40 dB | 297 us | 0.00002% |
| tt | 26 dB | 298 us | 0.0000% |
| slow | 26 dB | 327 us | 0.0002% |
| fast | 40 dB | 651 us | 0.015% |
| fast | 26 dB | 654 us | 0.016% |

The slow run at 40 dB stopped at 311 us with "timestep too small" on the bias block's start-up node (xbias.sense), so it gives no figure. pseudo_bias draws 0.58 uA at tt.
