# Pseudo-resistor bias settling

The first pseudo_bias loaded the vgs node with a diode-connected replica of 1,100 unit devices fed from 100 pA. The replica's gate charge had to come through that node, and for a unit device at the leg's current density the time constant C/gm is about 8 ms whatever the device count. In a power-up transient of the preamplifier at tt, vgs was 0.39 V at 2 ms and 0.51 V only from 60 ms, so the legs were nearly off for the first 30 to 40 ms of the count window.

The replica is now a saturated section of 110 units with source and well on vcm and its gate on a follower that copies a leg's, twenty times over. Its drain is the loop's only slow node: it integrates the replica current against itune/100, and a PMOS pair compares it with a level below vcm and steers a tail into the diode that sets vgs. The gate charge now comes from the follower at tens of nA, and the drain node holds only the replica's drain junctions, so the loop crosses over at 1.5 to 3 kHz.

Two things had to change on the way:
- At slow the leg followers' sinks took 96% of the source current, so the shift's gain from vgs was 25 times that at tt and the loop went into a limit cycle. The followers are now six times wider and carry about 23 nA, which leaves the sink at about half the source current at slow.
- At power-up the replica drains couple the drain node up with vcm, and only the 10 pA reference can pull it back. A detector first added a 50 pA sink while vgs was idle, which let vgs jump up only at 200 to 300 us and stopped long-step runs there. It now holds the drain node on vss while vgs is idle (see the note on the long-step stop).

Power-up transient of the preamplifier (preamplifier fixture with init high to 0.4 ms as in the channel bench, supply ramp of 10 us, 1 us maximum step to 1.2 ms, build decks under build/legs2), schematic:

| Corner | Gain | vgs within 1% of final from | vgs at 0.4 ms against 1.2 ms |
|---|---|---|---|
| tt | 40 dB | 172 us | +0.02% |
| tt | 26 dB | 172 us | +0.02% |
| slow | 40 dB | 165 us | +0.05% |
| slow | 26 dB | 162 us | +0.05% |
| fast | 40 dB | 677 us | -7.5% |
| fast | 26 dB | 681 us | -7.6% |

At fast the loop overshoots at start-up and its drain node winds up to vcm, which the 10 pA reference takes a few hundred microseconds to undo. pseudo_bias draws 0.58 uA at tt.
