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

## Faster loop at fast

We scaled the vgs diode and the error amplifier's tail together by 4, 8 and 16 (XNm m=40, 80, 160 with XPtail m=32, 64, 128) to raise the pair's transconductance at fast, where the diode takes only a small share of the tail. Power-up transients of the preamplifier at 40 dB (build decks, 1 us maximum step, init falling at 0.4 ms), schematic:

| Scale | vgs within 1% from (tt, slow, fast) | Final vgs at fast | Worst inner node at 1 ms (tt, slow, fast) |
|---|---|---|---|
| 1 (the design) | 305, 294, 680 us | 0.2725 V | 4.6, 12.9, 43.3 mV |
| 4 | 104, 311, 430 us | 0.2747 V | 3.4, 7.1, 36.2 mV |
| 8 | 206, 331, 242 us | 0.2884 V | 1.2, 26.3, 18.7 mV |
| 16 | 292, 362, 117 us | 0.3365 V | 10.6, 53.8, 6.3 mV |

The final vgs at fast moves with the scale, so at 8 and 16 the loop no longer holds the replica at its reference there: the drain node then sits so near vcm that the replica leaves saturation. At slow the larger scales ring longer. None of them brings every corner under 5 mV, so the design keeps a scale of 1. A loop that holds the replica in saturation at fast, with its drain level set from the replica and not from vcm, is the open step (design review V1).
