# Long-step power-up stop blamed on the start-up node

A power-up transient of the preamplifier fixture (bench/preamp_fixture.inc at 40 dB, init high, options abstol=1e-15 gmin=1e-18, `tran 20u 1m 0 20u uic`) stopped at the slow corner at 196.7 us with "timestep too small", trouble with node xbias.sense. With `set ngdebug` every iteration reported "node xbias.sense is nan". The bias block had settled by then, and sense sat at 3.3 mV, held by the detector.

The node name is not the cause. ngspice names the first node in its node list that holds NaN, and sense is the first node after avdd because Xbias is the fixture's first instance. With Xbias moved to the end of a copy of the fixture, the same run stopped at the same time on ib_int. With the bias block replaced by ideal sources in a copy of the fixture, the fixture still stopped (at tt, 17 us and 30 us maximum step, 177 us, named on ina).

Every stop fell between 171 and 197 us, while vfp, the follower supply from pseudo_bias, falls from near avdd to its final value (2.95 V to 2.25 V at slow). That edge is slow, because it follows the tuning node that charges from 1 nA, so the step has grown to 5 to 10 us by then and vfp moves by up to 0.2 V a step at the gates of the 21 follower sources. We ran the fixture at 3 corners and 18 maximum steps from 5 to 100 us:

| Fixture copy | Runs | Stopped |
|---|---|---|
| as drawn | 54 | 6 (tt 22 and 50 us, slow 20, 25, 35 and 70 us) |
| bias block replaced by ideal sources | 54 | 2 |
| vfp held by a source at its final value | 54 | 0 |
| vfp driven by a source with the same edge (150 to 200 us) | 27 | 1 (slow, 17 us) |

The NaN therefore comes from the devices that vfp drives (pseudo_bias's follower and the preamplifier's follower sources), not from the bias block. The mend belongs there: vfp should reach its operating point during the supply ramp, or move without a fast edge.

The bias block alone powered up cleanly in every long-step run that we tried: 5, 10, 20 and 50 us maximum steps at tt, slow and fast, to 5 ms, with and without uic, with and without the fixture's options, and with supply ramps from 10 us to 1 ms. We left the circuit unchanged. The start-up bench now repeats the power-up with a 20 us maximum step to 5 ms, and its script fails unless that run reaches its end with the same sensor currents (within 1%).

Runs of the schematic with `signoff sim signoff/forlock.toml bias_startup --corner X`:

| Corner | settle_us | isens_a_ua, isens_b_ua | idd_ua | long_step_shift_pct |
|---|---|---|---|---|
| tt | 71.8 | 10.04 | 8.57 | 0 |
| slow | 76.1 | 9.35 | 7.35 | 4e-8 |
| fast | 69.1 | 10.85 | 10.41 | 2e-8 |

The same bench at eleven corner crossings, from a configuration with its own corners, settled in 64.3 to 81.0 us with sensor currents from 8.52 to 11.86 uA. These crossings were ss and ff at 0 and 70 C, 3.0 and 3.6 V, with typical, bcs or wcs passives, plus tt with bcs and wcs. The long-step run reached 5 ms at every one of them. With the start-up kick removed (tests/faults/bias_no_startup_kick.patch), the slow corner settled in 314.8 us, so the row still catches it.

A later set of runs placed the stops at the jump of vgs that followed the vfp edge, and pseudo_bias was mended there (doc/notes/preamp-bias-long-step.md).
