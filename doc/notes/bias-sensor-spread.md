# Sensor current spread of a plain beta multiplier

A weak-inversion beta multiplier on rppd gives a PTAT current over R. Mirrored straight to the sensors it read 0.82 (slow) to 1.28 (fast) of its typical value, because the slow corner pairs cold with high rppd and the fast corner pairs hot with low rppd. That is outside the 20% that the sensor current may move.

We added a CTAT branch. A replica of the core diode, biased by the core current, has its Vgs forced across R2 by a follower, and the follower's drain current is summed with a PTAT share (about one third) in the sensor replica. The sum is flat in temperature at tt and reads 9.34, 10.03 and 10.84 uA at slow, tt and fast. Operating-point runs at the crossings (tt process with wcs rppd, ss with bcs at 0 C, ff with wcs at 70 C, ss at 70 C, ff at 0 C) stayed between 8.67 and 11.62 uA.

The start-up bench, run by hand at five crossings (ss at 70 C and 3.0 V with wcs passives, ff at 70 C and 3.0 V with bcs, tt with wcs, ss at 0 C with bcs, ff at 70 C with wcs), settled in 65 to 82 us with 8.68 to 11.64 uA in the sensors. With the kick device removed, the core still crept up from leakage during the ramp, but took 315 us at slow, so the bench's 200 us limit catches a missing start-up.
