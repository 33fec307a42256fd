# CMFB phase margin of 12 to 19 degrees

With the probe on vc the common-mode loop crossed unity at about 130 kHz with 15.3 degrees of margin at tt, 18.5 at slow and 11.9 at fast, against a limit of 45.

The second pole is the CMFB diode node vc. The diode (20u/100u, two fingers) and the four 10u/100u load gates put about 18 pF on it (6.1 pF for the diode and 3.0 pF a load at tt), against the diode's 8.8 uS, so the pole sits near 76 kHz, below the crossing. The common-mode loop has no feedback-factor loss, so it crosses about 20 times higher than the differential loop at gain 100.

We kept the long loads, because their flicker sets a good part of the input noise, and cut the CMFB gain instead. The CMFB pair now has a 2 uA tail a side, and the two sources are joined by 1 MOhm of rhigh. The pair's 21 uS then falls to about 2 uS, and the resistor carries no DC, so it costs no headroom at 3.0 V. A first try with 390 kOhm gave 58.4, 65.6 and 47.6 degrees (tt, slow, fast), too close at fast, where rhigh is 25% low.

| Corner | pm_deg | Crossing |
|---|---|---|
| tt | 74.2 | 20 kHz |
| slow | 78.5 | 14 kHz |
| fast | 66.0 | 30 kHz |

These are preamp_cmfb runs on the schematic, `signoff sim signoff/forlock.toml preamp_cmfb --corner C --samples 0`, with the operating point from the power-up transient.
