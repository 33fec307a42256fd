# Long-step power-up stop at the leg bias start

A power-up transient of the preamplifier fixture with a long maximum step stopped with "timestep too small", and ngspice named xbias.sense, the first node of its list, as the one holding NaN. With the grouped legs the follower supply vfp has settled by 80 us at every corner, so its edge was no longer where the runs stopped. They stopped when vgs came up, at 228 us at tt and from 297 to 308 us at slow.

The cause was the start of the replica loop in pseudo_bias. The replica drains couple its drain node up with vcm, which the bias ladder brings up over a few hundred microseconds. The drain node therefore sat above its level, the pair gave the whole tail to ground, and vgs stayed near 0.1 V with every leg follower sink off. The old start-up sink (50 pA) pulled the drain node below its level only once vcm had slowed down. The tail then charged vgs by 0.5 V within a microsecond, after the step had grown to several microseconds. The stop is sensitive to any change of the matrix (a 0 V source in series with vgs alone let one failing run pass), so single passing runs prove little, and we judged the fix by a matrix of runs.

The start-up detector now holds the drain node on vss while vgs is idle, with no current limit. vgs then comes up with the follower supply at 60 to 80 us, while vcm is still rising and the steps are short, and the loop settles from above. The detector's switch is the same long device as before, so its leakage when off is unchanged.

Runs of the preamplifier fixture at 40 dB with init high to 0.4 ms, options abstol=1e-15 gmin=1e-18, `tran STEP STOP 0 STEP uic` (build decks under build/legs2), schematic:

| Circuit | Maximum steps | Stop | Runs | Stopped |
|---|---|---|---|---|
| before | 5, 10, 20, 35 us at tt, slow, fast | 1 ms | 12 | 4 (tt 10 us, slow 5, 10 and 20 us) |
| after | 5, 7, 10, 14, 20, 25, 35, 50 us at tt, slow, fast | 3 ms | 24 | 0 |

With init held to 2 ms, as in the preamplifier benches, the runs at 5, 10 and 20 us at every corner reached 3 ms as well.

At fast the loop overshoots. vgs reaches 0.47 V against 0.27 V final at 52 us, the replica pulls its drain node up to vcm, and the reference needs a few hundred microseconds to bring it back. The detector acts a second time at about 180 us. vgs is 7.5% low when init falls at 0.4 ms and within 1% of its final value only from about 680 us, so the leg midpoints at fast still move after init falls (see the note on the leg midpoints).
