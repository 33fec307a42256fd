# THD stimulus short of 300 mVpp at slow

At slow the THD bench's output reached 294 mVpp, not the 300 mVpp that the thd row names, because its 1.5 mV input amplitude assumed the ideal gain of 100 and ignored the high-pass and the sensor source. The input is now 1.56 mV and the bench prints the swing it reached as swing_mvpp.

| Corner | thd_pct | swing_mvpp | CPU | Time points |
|---|---|---|---|---|
| tt | 0.096 | 310.1 | 11.7 s | 1,595 |
| slow | 0.108 | 310.8 | 12.7 s | 1,623 |
| fast | 0.075 | 308.6 | 13.9 s | 1,608 |

Runs: `signoff sim build/legs2/legs2.toml preamp_thd --corner X`, the bench with the circuit under build/legs2 (the committed one, with the legs behind their rppd and the new bias start-up), each corner on one core, schematic.
