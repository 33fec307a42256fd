# Leg midpoints at the end of init

In the first transient runs the leg midpoints (the wells) came up near 2.1 V during the supply ramp and drained toward the plate level through legs saturated at 0.1 pA, which takes seconds. The first fix tied each section's midpoint to the node between the sections during init, but not to the plate or the summing node, so at slow a midpoint still sat at 2.38 V against a summing node at 1.50 V when init fell.

Every inner node (both midpoints and the node between the sections) is now reset to the leg's plate, and the init switch holds the plate on the summing node, so the whole leg sits at the summing node's level while init is high. The reset switches still sit on leg nodes only.

The inner nodes hold a few fF in the schematic, and a leg can move them only with its own 0.1 pA, so the charge that a reset switch leaves when it opens shows for milliseconds. A plain 0.5/0.5 um switch left the node between the sections 570 mV low and the midpoints 20 to 30 mV low 0.6 ms after init fell. Each switch now has a dummy of a third of its width on the inner node, turned on by gates in the core after the switch turns off. A slow vgs also disturbs the midpoints after init falls, because the gate steps against a well that nothing holds.

Inner nodes of the active legs against their summing node 1 ms after the start of the supply ramp, with init high to 0.4 ms and a 100 ns init edge, in the power-up transient of the preamplifier (build decks under build/legs2, 1 us maximum step), schematic. The plate column is the plate against the summing node at the same time, and the last column the rise of vcm from 0.4 to 1.2 ms.

| Corner | Gain | Inner nodes | Plate | vcm after 0.4 ms |
|---|---|---|---|---|
| tt | 40 dB | -0.1 to +2.5 mV | +9.3 mV | +9.1 mV |
| tt | 26 dB | -10.5 to +2.9 mV | +9.1 mV | +8.7 mV |
| slow | 40 dB | -5.6 to +15.4 mV | +41.9 mV | +42.6 mV |
| slow | 26 dB | -11.1 to +26.3 mV | +41.2 mV | +41.7 mV |
| fast | 40 dB | -41.7 to -31.7 mV | +0.6 mV | +0.3 mV |
| fast | 26 dB | -46.6 to +2.5 mV | +1.1 mV | +0.2 mV |

Two causes remain:
- vcm is still rising when init falls (by 9 mV at tt and 42 mV at slow), because the bias ladder settles over a few hundred microseconds. The outputs, and with them the plates, follow vcm through the CMFB, while the summing nodes keep the level they had at 0.4 ms and move only through the legs. Each leg then carries that difference, and its inner nodes lag behind the share that they should take of it. No change to the legs removes this. vcm must settle before init falls, or init must be held longer.
- At fast vgs is still 7.5% low when init falls, because the bias loop overshoots at start-up (see the note on the bias settling). The follower sinks then pull the leg gates down by about 70 mV over the next 0.3 ms, and the gates drag the midpoints with them.

Open: settle vgs at fast before 0.4 ms, and keep the inner nodes within a few mV at every corner.

## Attempts on the release residue

The leg_settling bench releases init at 0.4 ms with a 100 ns edge, as the channel bench does, and prints the largest distance of an active leg's inner node from its summing node at 1.0 ms, the earliest opening of the count window (project row leg_midpoint_settled, at most 5 mV). The first runs below were power-up transients of the preamplifier at 40 dB (build decks, 1 us maximum step), the last is the bench itself at every gain setting, all on the schematic.

| Attempt | tt | slow | fast |
|---|---|---|---|
| As landed: 1 uA ladder, 0.9 um NMOS resets with third-width dummies | 2.5 mV | 15.3 mV | 41.7 mV |
| 4 uA ladder, so vcm settles within 0.2 ms | 4.6 mV | 12.9 mV | 43.3 mV |
| 4 uA ladder, dummies of 0.45 and 0.6 um | | 72.5 and 153.5 mV | 48.0 mV (0.45 um) |
| 4 uA ladder, minimum transmission-gate resets | 3.5 mV | 3.2 mV | 20.6 mV |
| The same with init held to 0.8 ms | 2.1 mV | 16.7 mV | 22.2 mV |
| leg_settling bench, transmission gates, worst of 40, 34 and 26 dB | 10.2 mV | 6.9 mV | 42.7 mV |
| leg_settling bench, 4 uA ladder, NMOS resets with third-width dummies (the design) | 14.1 mV | 17.3 mV | 50.1 mV |
| The same, rerun after CA went back to one plate (doc/notes/preamp-ca-units.md) | 23.9 mV | 25.4 mV | 52.9 mV |

What the runs show:
- The faster ladder removed the vcm cause: at slow the summing nodes now follow the outputs within 0.2 mV at 1 ms.
- The midpoints hold only a few fF, because the follower gate on each well is bootstrapped, so the residue moved by 0.5 mV for every nanometre of dummy width. No dummy width holds at every corner.
- The transmission gates cancelled best, but their PMOS junctions sit in an avdd well, and the leg_leakage bench read 88 to 218 fA into each summing node at fast against 4 to 15 fA with the NMOS resets, above the legs' ceiling of about 91 fA. They were taken out again.
- At 26 dB the node between the sections jumps by tens of mV when init falls, at every corner, and recovers over milliseconds.
- At fast vgs is still rising when init falls (0.2506 V at 0.4 ms against 0.2725 V final), so the leg gates move by about 130 mV afterwards and drag the midpoints with them. Holding init longer does not help, because the residue of the release itself then has less time to decay before the window opens.

A transmission gate whose PMOS sits in a well tied to the leg's plate, so that no reverse-biased junction touches an inner node, was tried last. With a 0.55 um NMOS against a 0.3 um PMOS the bench read 12.1, 6.4 and 31.0 mV at tt, slow and fast, but leg_leakage read up to 21.7 fA at fast, over its 20 fA, and the NMOS width moved the residue by about 17 mV for every 0.1 um.

The design keeps the 4 uA ladder and the NMOS resets with their dummies. The row stays open. What remains is the leg-bias loop's start-up at fast (design review V1), and a reset that leaves well under a tenth of a femtocoulomb on a node of a few fF.
