# CMFB phase margin of 12 to 19 degrees

With the probe on vc the common-mode loop crosses unity at about 130 kHz with 15 degrees of margin at tt, 18.5 at slow and 11.9 at fast, against a limit of 45.

The second pole is the CMFB diode node vc. The diode (20u/100u, two fingers) and the four 10u/100u load gates put about 19 pF on it (3.1 pF a load and 6.3 pF for the diode at fast), against the diode's 8.7 uS, so the pole sits near 74 kHz, below the crossing. The common-mode loop has no feedback-factor loss, so it crosses about 20 times higher than the differential loop at gain 100.

The fix is in the preamplifier. Either the CMFB gain comes down by about a factor of 6 (a longer or degenerated CMFB pair, or an attenuating sense network) so that the crossing falls below about 25 kHz, or the vc pole moves up (a diode with more current or less gate area than the long loads). The bench and probe need no change for either.
