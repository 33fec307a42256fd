# THD stimulus short of 300 mVpp at slow

At slow the THD bench's output reached 294 mVpp, not the 300 mVpp that the thd row names, because its 1.5 mV input amplitude assumed the ideal gain of 100 and ignored the high-pass and the sensor source. The input is now 1.56 mV and the bench prints the swing it reached as swing_mvpp.

| Corner | thd_pct | swing_mvpp | CPU | Time points |
|---|---|---|---|---|
| tt | 0.097 | 310.0 | 10.0 s | 1,608 |
| slow | 0.119 | 310.7 | 10.9 s | 1,673 |
| fast | 0.066 | 308.7 | 9.3 s | 1,579 |

Runs: `signoff sim` of the preamp_thd bench with the grouped legs, each corner on one core, schematic.
