# Preamp step response is not first order

The model's high-pass is one pole. The preamp rerun (bench/channel_preamp.sp) steps the active sensor by 0.05% at 1.0 ms, as the channel bench does, and subtracts a run without the step. At tt (schematic) the differential output settled to 49.81 mV 0.2 ms after the step and then fell to 49.44, 48.40 and 46.24 mV at 5, 10 and 20 ms. A single time constant fitted between those points ranges from 509 ms (1.2 to 5 ms) to 219 ms (10 to 20 ms), so the legs' return current builds up over the first milliseconds instead of starting at once.

A first-order fit to the start of the decay would put fc near 0.3 Hz, and one to the end near 0.7 Hz. The count sees the mean output over each half period, so the rerun runs the whole first half period (51 ms) and picks the time constant whose exponential has the same mean from the modulator's first sample (0.25 ms) to the end of the half period, and the same value 0.5 ms after the step. At tt this gave 0.651 Hz and a gain of 99.24. The model still misses the shape inside each half period and the carry of the slow part into the next one. The high-pass moves the count by about 3 counts of 50 at 0.7 Hz, so a 20% error in fc is worth about 0.6 counts.
