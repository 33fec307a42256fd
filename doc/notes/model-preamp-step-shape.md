# Preamp step response is not first order

The model's high-pass was first one pole. The preamp rerun (bench/channel_preamp.sp) steps the active sensor by 0.05% at 1.0 ms, as the channel bench does, and subtracts a run without the step. At tt (schematic) the differential output settled to 49.81 mV 0.2 ms after the step and then fell to 49.44, 48.40 and 46.24 mV at 5, 10 and 20 ms. A single time constant fitted between those points ranges from 509 ms (1.2 to 5 ms) to 219 ms (10 to 20 ms), so the legs' return current builds up over the first milliseconds instead of starting at once.

A first version matched one pole to the mean of the response over the half period, which gave 0.651 Hz at tt and a model count of 50. With the rerun's own step response put into the model by convolution, the count was 51. The legs' inner nodes and followers hold their return back, so the model now carries that as a lag: the output y and the legs' return w follow dy/dt = -w and dw/dt = (y/tau - w)/lag. The rerun fits tau, the lag and the gain by least squares over the half period from the modulator's first sample (0.25 to 50 ms after the step). At tt this gave fc = 0.722 Hz, a lag of 2.60 ms and a gain of 99.37, with 7 uV rms of residue on a 50 mV step, against 230 uV for one pole. The fc agrees with preamp_ac's 0.739 Hz at tt. The model's count at tt went from 50 to 51 with the same reruns.

The reruns take the channel bench's options, with the default abstol, not the 1e-16 of the preamplifier benches, so the legs behave as they do in the channel run.
