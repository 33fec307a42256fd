# Long records of the channel model

The three records of the channel model (model/channel.py, model/records.py), run with `make records` on 2026-12-23. They use model/parameters_tt.json, the block parameters that bench/channel.py wrote at tt from its reruns on the schematic (`signoff sim` of the channel bench with the whole-channel run cut to 1.2 ms by --stop-ms, 2026-12-23; the reruns are the same as in the full bench). They come from the model, not from transistor runs; the transistors counted 53 at tt, 0.05% and 40 dB in the CI run of 2026-12-22, where the model with these parameters counts 51. The files are written to build/records and are not committed.

## Count against modulation depth

`make records-depth`, noise off, 41 depths from 0.005% to 0.5% at each gain setting; a selection (the plot is doc/count_depth.png):

| Depth | 40 dB | 34 dB | 26 dB |
|---|---|---|---|
| 0.005% | 6 | 3 | 1 |
| 0.05% | 51 | 26 | 10 |
| 0.5% | 392 | 247 | 101 |

At 40 dB the count follows the depth within one count of the line through the 0.05% point up to 0.11%, and falls 2% below it at 0.2% and 5% below at 0.4% (the model's legs follow their tanh law at these swings; the record does not separate that from the modulator's approach to full scale). Above about 0.45% it stays at 392, near one pulse a clock over the window's 400 clocks, the modulator's limit. At 0.5% the 34 dB setting counts 247 against 260 scaled (5% below) and the 26 dB setting 101 against 100.

## Count noise against window length

`make records-noise`, noise on at 313.7 nV/rtHz, the preamp's input noise density at 10 Hz from `signoff sim signoff/forlock.toml preamp_noise --corner tt --samples 0` (schematic, 2026-12-23), 0.05%, 40 dB, four seeds of 64 windows of two reference periods each, summed into longer windows:

| Reference periods | Windows | Mean count | Count rms | rms |
|---|---|---|---|---|
| 2 | 256 | 46.61 | 0.775 | 1.66% |
| 4 | 128 | 93.21 | 1.175 | 1.26% |
| 8 | 64 | 186.4 | 1.917 | 1.03% |
| 16 | 32 | 372.8 | 2.616 | 0.70% |
| 32 | 16 | 745.7 | 2.869 | 0.38% |

The mean of the later windows is below the first window's 51, because the high-pass then starts each window from the previous one's state rather than from rest. The rms falls more slowly than the square root of the window at first, because the counter's quantisation of about one count a window adds to the noise.

## Counts around 0.05%

`make records-steps`, noise off, 40 dB, 0.001% steps:

| Depth | 0.040% | 0.045% | 0.050% | 0.052% | 0.053% | 0.055% | 0.060% |
|---|---|---|---|---|---|---|---|
| Count | 41 | 46 | 51 | 53 | 55 | 57 | 62 |

Every step of 0.001% moves the count by one (by two from 0.052% to 0.053%), so Cint reversal leaves no dead zone around the 0.05% point.
